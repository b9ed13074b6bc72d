"""Seeds of the built decks and of the plain runner."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "build" / "benches").glob("*/*.spice"))
OFFSET = ROOT / "build" / "benches" / "two_stage_opamp" / "offset.spice"
SEED = re.compile(r"^\s*\.options?\s.*\bseed\s*=|^[^*]*\bsetseed\b", re.I | re.M)
FIGURE = re.compile(r"^vos_mv\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def plain(deck, run, seed):
    return subprocess.run(["scripts/plain.sh", str(deck), str(run), str(seed)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def offset(tmp_path, seed, name):
    result = plain(OFFSET, tmp_path / name, seed)
    assert result.returncode == 0, result.stderr
    values = FIGURE.findall(result.stdout)
    assert len(values) == 1, result.stdout
    return float(values[0])


def test_decks_are_built():
    assert len(DECKS) >= 6


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: "/".join(path.parts[-2:]))
def test_deck_has_no_seed(deck):
    assert not SEED.search(deck.read_text())


def test_two_seeds_differ(tmp_path):
    assert offset(tmp_path, 7, "a") != offset(tmp_path, 8, "b")


def test_one_seed_repeats(tmp_path):
    assert offset(tmp_path, 7, "a") == offset(tmp_path, 7, "b")


def test_deck_with_own_seed_fails(tmp_path):
    deck = tmp_path / "seeded.spice"
    text = OFFSET.read_text().splitlines()
    deck.write_text("\n".join([text[0], ".option seed=3"] + text[1:]) + "\n")
    result = plain(deck, tmp_path / "run", 7)
    assert result.returncode != 0
    assert "carries a seed of its own" in result.stderr


def test_missing_deck_fails(tmp_path):
    result = plain(tmp_path / "absent.spice", tmp_path / "run", 7)
    assert result.returncode != 0
    assert "no such deck" in result.stderr


def test_bad_seed_fails(tmp_path):
    result = plain(OFFSET, tmp_path / "run", "x")
    assert result.returncode != 0
    assert "not a positive whole number" in result.stderr


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    result = plain(deck, tmp_path / "run", 7)
    assert result.returncode != 0


def test_title_words_do_not_fail(tmp_path):
    deck = tmp_path / "titled.spice"
    deck.write_text("error and failed in the title only\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    result = plain(deck, tmp_path / "run", 7)
    assert result.returncode == 0, result.stderr
