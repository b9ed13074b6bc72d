"""Seeds of the built decks and of the plain runner."""

import os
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


def test_failed_operating_point_fails(tmp_path):
    # every step of the search warns and the last one is an error line, which must fail the run
    deck = tmp_path / "loop.spice"
    deck.write_text("source loop\nV1 a 0 1\nV2 a 0 2\n.control\nop\nprint v(a)\n.endc\n.end\n")
    result = plain(deck, tmp_path / "run", 7)
    assert result.returncode != 0


def fake_run(tmp_path, output):
    """plain.sh with a stand-in ngspice that prints OUTPUT and exits 0."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "output.txt").write_text(output)
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\n")
    fake.chmod(0o755)
    deck = tmp_path / "deck.spice"
    deck.write_text("stand-in deck\n.end\n")
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    return subprocess.run(["scripts/plain.sh", str(deck), str(tmp_path / "run"), "7"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=environment)


def test_search_warnings_pass(tmp_path):
    # the cycle bench's operating point: every DC search warns, the transient's own succeeds
    output = ("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Warning: source stepping failed\nNote: Transient op finished successfully\ngap_ns = 2.9\n")
    result = fake_run(tmp_path, output)
    assert result.returncode == 0, result.stderr


def test_search_error_line_fails(tmp_path):
    output = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
    result = fake_run(tmp_path, output)
    assert result.returncode != 0
    assert "reported an error" in result.stderr
