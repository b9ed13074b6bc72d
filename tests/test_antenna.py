"""The antenna check, on drawn cases, on the op-amp layout and with a stand-in runner."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "checks" / "antenna.py"
OPAMP = ROOT / "build" / "gds" / "two_stage_opamp.gds"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PASSED = re.compile(r"^antenna: .*: 0 violations \((\d+) rules checked\)$", re.M)

sys.path.insert(0, str(CHECK.parent))
import antenna  # noqa: E402


def draw_long_wire(tmp_path, length):
    gds = tmp_path / f"antenna_long_wire_{length}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"length={length}", "-r",
                    str(CASES / "antenna_long_wire.py")], env=environment, check=True, timeout=60)
    return gds


def run_check(gds, rundir, **environment):
    result = subprocess.run([sys.executable, str(CHECK), str(gds), str(rundir)], capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", **environment), timeout=700)
    return result.returncode, result.stdout + result.stderr


def stand_in(tmp_path):
    """An empty GDS and a PDK_ROOT whose antenna runner is the stub of tests/cases."""
    pdk = tmp_path / "pdk"
    runner = pdk / antenna.RUNNER
    runner.parent.mkdir(parents=True)
    shutil.copy(CASES / "antenna_runner_stub.py", runner)
    gds = tmp_path / "stand_in.gds"
    gds.touch()
    return gds, str(pdk)


# kit deck
def test_long_wire_fails(tmp_path):
    gds = draw_long_wire(tmp_path, 400)
    status, output = run_check(gds, tmp_path / "run")
    assert status == 1, output
    assert f"antenna: {gds}: Ant.b_Metal1: 1" in output
    assert re.search(r"7 violations of 7 rules \(\d+ rules checked\)", output), output


def test_wire_under_limit_passes(tmp_path):
    gds = draw_long_wire(tmp_path, 199)
    status, output = run_check(gds, tmp_path / "run")
    assert status == 0, output
    assert str(gds) in output and PASSED.search(output), output


def test_opamp_passes(tmp_path):
    assert OPAMP.is_file(), "no build/gds/two_stage_opamp.gds, run make layout"
    status, output = run_check(OPAMP, tmp_path / "run")
    assert status == 0, output
    assert int(PASSED.search(output).group(1)) > 0


# failures
def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "no_such.gds"
    status, output = run_check(gds, tmp_path / "run")
    assert status == 1
    assert output.strip() == f"antenna: {gds}: no such GDS"


def test_missing_runner_fails(tmp_path):
    gds, _ = stand_in(tmp_path)
    status, output = run_check(gds, tmp_path / "run", PDK_ROOT=str(tmp_path))
    assert status == 1
    assert "no antenna runner at" in output


def test_run_without_lyrdb_fails(tmp_path):
    gds, pdk = stand_in(tmp_path)
    status, output = run_check(gds, tmp_path / "run", PDK_ROOT=pdk)
    assert status == 1
    assert "runner left no *_antenna.lyrdb" in output


def test_stale_lyrdb_is_not_counted(tmp_path):
    rundir = tmp_path / "run"
    rundir.mkdir()
    shutil.copy(CASES / "antenna_clean.lyrdb", rundir / "old_old_antenna.lyrdb")
    gds, pdk = stand_in(tmp_path)
    status, output = run_check(gds, rundir, PDK_ROOT=pdk)
    assert status == 1
    assert "runner left no *_antenna.lyrdb" in output


def test_runner_failure_fails(tmp_path):
    gds, pdk = stand_in(tmp_path)
    status, output = run_check(gds, tmp_path / "run", PDK_ROOT=pdk,
                               ANTENNA_STUB_STATUS="3")
    assert status == 1
    assert "runner exited 3" in output


def test_runner_failure_with_clean_report_fails(tmp_path):
    gds, pdk = stand_in(tmp_path)
    status, output = run_check(gds, tmp_path / "run", PDK_ROOT=pdk,
                               ANTENNA_STUB_STATUS="1", ANTENNA_STUB_REPORT=str(CASES / "antenna_clean.lyrdb"))
    assert status == 1
    assert "runner exited 1 with no violations" in output


def test_garbled_lyrdb_from_runner_fails(tmp_path):
    gds, pdk = stand_in(tmp_path)
    status, output = run_check(gds, tmp_path / "run", PDK_ROOT=pdk,
                               ANTENNA_STUB_REPORT=str(CASES / "antenna_garbled.lyrdb"))
    assert status == 1
    assert "cannot read" in output


def test_runner_time_out_fails(tmp_path, monkeypatch):
    gds, pdk = stand_in(tmp_path)
    monkeypatch.setenv("PDK_ROOT", pdk)
    monkeypatch.setenv("ANTENNA_STUB_SLEEP", "2")
    start = time.monotonic()
    with pytest.raises(antenna.AntennaError, match="timed out after 1 s"):
        antenna.check(gds, tmp_path / "run", timeout=1)

    # the runner's own children are stopped too: a survivor would wake after 2 s
    time.sleep(max(0.0, 3 - (time.monotonic() - start)))
    assert not (tmp_path / "run" / "awake").exists()


# report database
def test_items_are_counted_by_rule():
    rules, violations = antenna.count(CASES / "antenna_three_items.lyrdb")
    assert rules == ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal2"]
    assert dict(violations) == {"Ant.b_Metal1": 2, "Ant.b_Metal2": 1}


def test_clean_report_counts_nothing():
    rules, violations = antenna.count(CASES / "antenna_clean.lyrdb")
    assert len(rules) == 3 and not violations


def test_garbled_lyrdb_fails(tmp_path):
    lyrdb = tmp_path / "garbled_garbled_antenna.lyrdb"
    shutil.copy(CASES / "antenna_garbled.lyrdb", lyrdb)
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.count(lyrdb)


def test_lyrdb_without_categories_fails():
    with pytest.raises(antenna.AntennaError, match="categories"):
        antenna.count(CASES / "antenna_no_categories.lyrdb")
