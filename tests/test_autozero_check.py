"""The auto-zero check: its 25% and 3% rules, its reading of each file, whole runs on hand-made inputs with a
stand-in ngspice, and one real run of the core at tt."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "checks" / "autozero.py"
NETLIST = ROOT / "build" / "netlist" / "autozero_amp.spice"
LIMITS = ROOT / "signoff" / "autozero_amp.limits.toml"

GOOD = CASES / "autozero_good.predict"
CASE_NETLIST = CASES / "autozero_netlist.spice"
CASE_LIMITS = CASES / "autozero_limits.toml"
FAKE = CASES / "autozero_fake_ngspice.sh"
CORNERS = ("tt", "slow_hot", "fast_cold")

sys.path.insert(0, str(CHECK.parent))
import autozero  # noqa: E402

# the report of the hand-made inputs
GOOD_LINES = [
    "PASS vout1 tt: predicted -160 mV, ngspice -151.5 mV (ratio 1.056)",
    "PASS B tt: predicted 210, ngspice 199 (ratio 1.055)",
    "PASS equation tt: ngspice -151.5 mV, -A/(1+B) vn -150 mV from ngspice's A 10000 (80.00 dB, predicted 80.00 dB) "
    "and B 199 (ratio 1.010)",
    "PASS vout1 slow_hot: predicted -140 mV, ngspice -148.5 mV (ratio 0.943)",
    "PASS B slow_hot: predicted 190, ngspice 179 (ratio 1.061)",
    "PASS equation slow_hot: ngspice -148.5 mV, -A/(1+B) vn -150 mV from ngspice's A 9000 (79.08 dB, predicted "
    "79.00 dB) and B 179 (ratio 0.990)",
    "PASS vout1 fast_cold: predicted -145 mV, ngspice -153 mV (ratio 0.948)",
    "PASS B fast_cold: predicted 230, ngspice 239 (ratio 0.962)",
    "PASS equation fast_cold: ngspice -153 mV, -A/(1+B) vn -150 mV from ngspice's A 12000 (81.58 dB, predicted "
    "81.60 dB) and B 239 (ratio 1.020)",
    "autozero: PASS (9 quantities)",
]


def variant(tmp_path, source, old, new):
    """A copy of SOURCE with the one line that begins with OLD replaced by NEW (dropped when NEW is None). OLD ends
    where a word ends."""
    lines = source.read_text().splitlines(keepends=True)
    places = [k for k, line in enumerate(lines) if line.startswith(old) and line[len(old)] in " \n"]
    assert len(places) == 1, old
    lines[places[0]:places[0] + 1] = [] if new is None else [new + "\n"]
    path = tmp_path / source.name
    path.write_text("".join(lines))
    return path


@pytest.fixture
def outputs(tmp_path):
    """A folder of the canned ngspice outputs, to be changed by a test."""
    folder = tmp_path / "outputs"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / f"autozero_ngspice_{corner}.out", folder)
    return folder


@pytest.fixture
def fake(monkeypatch, outputs):
    monkeypatch.setattr(autozero, "NGSPICE", str(FAKE))
    monkeypatch.setenv("AUTOZERO_OUTPUTS", str(outputs))
    return monkeypatch


@pytest.fixture
def check(tmp_path, capsys):
    """Runs the check on the hand-made inputs, with any of them replaced; returns the exit status and output lines."""
    def run(*arguments, **files):
        paths = {"predict": GOOD, "netlist": CASE_NETLIST, "limits": CASE_LIMITS, "run": tmp_path / "run",
                 "report": tmp_path / "autozero.txt"}
        paths.update(files)
        options = [word for name, path in paths.items() for word in (f"--{name}", str(path))]
        status = autozero.main(options + ["--jobs", "2", *arguments])
        return status, capsys.readouterr().out.splitlines()
    return run


def printed(outputs, corner, name, value):
    """Sets one printed value of CORNER's canned output."""
    variant(outputs, outputs / f"autozero_ngspice_{corner}.out", f"{name} =", f"{name} = {value}")


# whole check on the hand-made inputs
def test_hand_made_inputs_pass(fake, check, tmp_path):
    status, lines = check()
    assert status == 0, lines
    assert lines == GOOD_LINES
    assert (tmp_path / "autozero.txt").read_text().splitlines() == GOOD_LINES
    assert not (tmp_path / "autozero.txt.tmp").exists()
    for corner in CORNERS:
        assert (tmp_path / "run" / corner / "check.spice").is_file()
        assert (tmp_path / "run" / corner / ".spiceinit").is_file()


# 25% on Vout(1), tt at -151.5 mV
@pytest.mark.parametrize("value, ratio, passes", [
    ("-189.2235", "1.249", True), ("-189.5265", "1.251", False),
    ("-113.7765", "0.751", True), ("-113.4735", "0.749", False),
], ids=["inside over", "past over", "inside under", "past under"])
def test_vout1_at_the_tolerance(fake, check, tmp_path, value, ratio, passes):
    status, lines = check(predict=variant(tmp_path, GOOD, "tt figure vout1_mv", f"tt figure vout1_mv {value} mV"))
    verdict = "PASS" if passes else "FAIL"
    assert f"{verdict} vout1 tt: predicted {float(value):.4g} mV, ngspice -151.5 mV (ratio {ratio})" in lines
    assert status == (0 if passes else 1)
    assert lines[-1] == ("autozero: PASS (9 quantities)" if passes else "autozero: FAIL (1 of 9 quantities failing)")


# 25% on B, tt at 199
@pytest.mark.parametrize("value, ratio, passes", [
    ("248.551", "1.249", True), ("248.949", "1.251", False),
    ("149.449", "0.751", True), ("149.051", "0.749", False),
], ids=["inside over", "past over", "inside under", "past under"])
def test_calibration_gain_at_the_tolerance(fake, check, tmp_path, value, ratio, passes):
    status, lines = check(predict=variant(tmp_path, GOOD, "tt figure calibration_gain",
                                          f"tt figure calibration_gain {value} V/V"))
    verdict = "PASS" if passes else "FAIL"
    assert f"{verdict} B tt: predicted {float(value):.4g}, ngspice 199 (ratio {ratio})" in lines
    assert status == (0 if passes else 1)


# 3% on ngspice's Vout(1) against -A/(1+B) vn = -150 mV at tt
@pytest.mark.parametrize("offset, vout1, ratio, passes", [
    ("1.045515", "-154.5", "1.030", True), ("1.045485", "-154.5", "1.030", False),
    ("1.054485", "-145.5", "0.970", True), ("1.054515", "-145.5", "0.970", False),
], ids=["inside over", "past over", "inside under", "past under"])
def test_equation_at_its_tolerance(fake, check, outputs, offset, vout1, ratio, passes):
    printed(outputs, "tt", "vout_offset", offset)
    status, lines = check()
    verdict = "PASS" if passes else "FAIL"
    assert (f"{verdict} equation tt: ngspice {vout1} mV, -A/(1+B) vn -150 mV from ngspice's A 10000 (80.00 dB, "
            f"predicted 80.00 dB) and B 199 (ratio {ratio})") in lines
    assert any(line.startswith(f"PASS vout1 tt: predicted -160 mV, ngspice {vout1} mV") for line in lines)
    assert status == (0 if passes else 1)


# signs
def test_predicted_sign_flip_fails(fake, check, tmp_path):
    status, lines = check(predict=variant(tmp_path, GOOD, "tt figure vout1_mv", "tt figure vout1_mv 151.5 mV"))
    assert status == 1
    assert "FAIL vout1 tt: predicted 151.5 mV, ngspice -151.5 mV (ratio -1.000, opposite sign)" in lines


def test_positive_loop_fails(fake, check, outputs):
    printed(outputs, "slow_hot", "gain_hold", "-1.790000000000e+02")
    status, lines = check()
    assert status == 1
    assert "FAIL B slow_hot: predicted 190, ngspice -179 (ratio -1.061, ngspice's loop is not negative)" in lines
    assert ("FAIL equation slow_hot: ngspice -148.5 mV, no -A/(1+B) vn from ngspice's A 9000 (79.08 dB, predicted "
            "79.00 dB) and B -179, 1+B at or below zero") in lines
    assert lines[-1] == "autozero: FAIL (2 of 9 quantities failing)"


def test_zero_simulated_vout1_fails(fake, check, outputs):
    printed(outputs, "tt", "vout_offset", "1.200000000000e+00")
    status, lines = check()
    assert status == 1
    assert "FAIL vout1 tt: predicted -160 mV, ngspice 0 mV (ratio inf)" in lines


# one failing corner fails the check wherever it stands
@pytest.mark.parametrize("corner, line", [
    ("tt", "tt figure vout1_mv -200 mV"),
    ("fast_cold", "fast_cold figure vout1_mv -200 mV"),
], ids=["first corner", "last corner"])
def test_one_corner_off_fails(fake, check, tmp_path, corner, line):
    status, lines = check(predict=variant(tmp_path, GOOD, line.rsplit(" ", 2)[0], line))
    assert status == 1
    assert [text.split(":")[0] for text in lines if text.startswith("FAIL")] == [f"FAIL vout1 {corner}"]
    assert lines[-1] == "autozero: FAIL (1 of 9 quantities failing)"


# predict file
def test_reads_the_predict_file():
    figures, corners = autozero.read_predict(GOOD)
    assert len(figures) == 9
    assert figures[("tt", "vout1_mv")] == -160.0
    assert figures[("fast_cold", "calibration_gain")] == 230.0
    assert corners == list(CORNERS)
    assert autozero.predicted_at(GOOD, autozero.read_limits(CASE_LIMITS))["slow_hot"] == {
        "vout1_mv": -140.0, "calibration_gain": 190.0, "open_loop_db": 79.0}


@pytest.mark.parametrize("old, new, message", [
    ("slow_hot figure calibration_gain", None, "no calibration_gain at slow_hot"),
    ("tt figure open_loop_db", None, "no open_loop_db at tt"),
    ("tt figure vout1_mv", "tt figure vout1_mv -15x.7 mV", "unparsed value -15x.7"),
    ("tt device MP2 gm", "tt device MP2 gm 7.12e-O4 S", "unparsed value 7.12e-O4"),
    ("tt figure gain_db", "tt figure gain_db nan dB", "unparsed value nan"),
    ("tt figure vout1_mv", "tt figure vout1_mv -160", "unparsed line"),
    ("tt figure vout1_mv", "tt figure vout1_mv -0.16 V", "vout1_mv in V, expected mV"),
    ("tt figure gain_db", "tt figure vout1_mv -160 mV", "a second vout1_mv at tt"),
    ("tt figure gain_db", "typical figure gain_db 40.34 dB", "predictions at typical, a corner the limits do not hold"),
    ("end", None, "no end line"),
    ("block", None, "expected 'block NAME'"),
    ("block", "block two_stage_opamp", "predictions for two_stage_opamp, expected autozero_amp"),
    ("end", "end\ntt figure vout1_mv -160 mV", "a line after end"),
], ids=["missing B", "missing A", "garbled figure", "garbled device value", "not finite", "short line", "unit",
        "twice", "other corner", "truncated", "no block", "other block", "after end"])
def test_faulty_predictions_fail(fake, check, tmp_path, old, new, message):
    status, lines = check(predict=variant(tmp_path, GOOD, old, new))
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("autozero: FAIL (cannot check: ")
    assert message in lines[0]
    assert not (tmp_path / "run").exists()


def test_corner_missing_from_the_predictions_fails(fake, check, tmp_path):
    kept = [line for line in GOOD.read_text().splitlines(keepends=True) if not line.startswith("fast_cold ")]
    (tmp_path / "no_fast_cold.predict").write_text("".join(kept))
    status, lines = check(predict=tmp_path / "no_fast_cold.predict")
    assert status == 1
    assert lines == [f"autozero: FAIL (cannot check: {tmp_path / 'no_fast_cold.predict'}: no predictions at "
                     f"fast_cold)"]


@pytest.mark.parametrize("name", ["predict", "netlist", "limits"])
def test_missing_file_fails(fake, check, tmp_path, name):
    status, lines = check(**{name: tmp_path / "missing"})
    assert status == 1
    assert lines[0].startswith(f"autozero: FAIL (cannot check: cannot read {tmp_path / 'missing'}")


def test_empty_predict_file_fails(fake, check, tmp_path):
    (tmp_path / "empty.predict").write_text("")
    status, lines = check(predict=tmp_path / "empty.predict")
    assert status == 1
    assert "no block line" in lines[0]


# netlist
def test_reads_the_feedback_units():
    feedback = autozero.read_netlist(CASE_NETLIST)
    assert [name for name, _ in feedback["r1"]] == ["XR1_0", "XR1_1"]
    assert feedback["r2"][2] == ("XR2_2", ["w=1u", "l=30.87u", "m=1", "b=0"])


@pytest.mark.parametrize("old, new, message", [
    (".subckt autozero_core", ".subckt autozero_core INP INN HOLDO HOLDR OUT IBIAS VDD VSS BUFBIAS",
     "autozero_core has the ports INP INN HOLDO HOLDR OUT IBIAS VDD VSS BUFBIAS, expected"),
    (".subckt autozero_core", ".subckt az_core INP INN HOLDO HOLDR OUT IBIAS BUFBIAS VDD VSS",
     "no subcircuit autozero_core"),
    (".subckt autozero_amp", ".subckt az_amp VIN VREF CLK VOUT IBIAS VDD VSS", "no subcircuit autozero_amp"),
    ("XR2_0", "XR2_0 TAP R2_1 rppd w=1u l=30.87u m=1 b=0", "a feedback unit that is no rppd of three pins"),
    ("XR2_1", "XR2_1 R2_1 R2_2 VSS res_typ w=1u l=30.87u m=1 b=0", "a feedback unit that is no rppd of three pins"),
], ids=["port order", "no core", "no block", "two pins", "model"])
def test_faulty_netlist(tmp_path, old, new, message):
    with pytest.raises(autozero.CheckError, match=message):
        autozero.read_netlist(variant(tmp_path, CASE_NETLIST, old, new))


def test_netlist_without_r1_fails(fake, check, tmp_path):
    kept = [line for line in CASE_NETLIST.read_text().splitlines(keepends=True) if not line.startswith("XR1_")]
    (tmp_path / "netlist.spice").write_text("".join(kept))
    status, lines = check(netlist=tmp_path / "netlist.spice")
    assert status == 1
    assert lines == [f"autozero: FAIL (cannot check: {tmp_path / 'netlist.spice'}: no R1_k feedback units in "
                     f"autozero_amp)"]


# deck
def test_deck_at_slow_hot():
    corner = autozero.read_limits(CASE_LIMITS)[1]
    text, names = autozero.deck(CASE_NETLIST, autozero.read_netlist(CASE_NETLIST), corner)
    lines = text.splitlines()
    assert lines[0] == "* autozero_core: phase-1 output and calibration gain at slow_hot"
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.0", f".include {CASE_NETLIST}", "set num_threads=1",
                 "VOFFSET inn ref dc 0.003", "VSIGNAL inp ref dc 0 ac 0", "VREF ref 0 1.2", "VHOLDR holdr ref 0",
                 "LLOOP out holdo 1e12", "CLOOP holdo drive 1", "CL out 0 1p",
                 "XR2_0 out feedback_1 0 rppd w=1u l=30.87u m=1 b=0",
                 "XR2_1 feedback_1 feedback_2 0 rppd w=1u l=30.87u m=1 b=0",
                 "XR2_2 feedback_2 tap 0 rppd w=1u l=30.87u m=1 b=0",
                 "XR1_0 tap ref 0 rppd w=1u l=30.87u m=1 b=0", "XR1_1 tap ref 0 rppd w=1u l=30.87u m=1 b=0",
                 "XDUT inp inn holdo holdr out ibias bufbias vdd 0 autozero_core",
                 "let gain_signal = real(v(out) / (v(inp) - v(inn)))", "let gain_hold = -real(v(out) / v(holdo))"):
        assert lines.count(line) == 1, line
    assert lines.index("alter voffset dc=0") < lines.index("alter vsignal acmag=1")
    assert names == ["vout_offset", "vout_zero", "gain_signal", "gain_hold"]


def test_netlist_path_with_a_space_fails(tmp_path):
    folder = tmp_path / "a b"
    folder.mkdir()
    shutil.copy(CASE_NETLIST, folder)
    with pytest.raises(autozero.CheckError, match="a path with a space"):
        autozero.read_netlist(folder / CASE_NETLIST.name)


# ngspice
@pytest.mark.parametrize("line, error", [
    ("Error: no such vector gain_hold", True),
    ("doAnalyses: iteration limit reached; op simulation(s) aborted", True),
    ("Circuit: * autozero_core: phase-1 output and calibration gain at tt", False),
    ("Warning: Dynamic gmin stepping failed", False),
])
def test_error_lines(line, error):
    assert autozero.reported_error(line) is error


def test_ngspice_failing_everywhere(fake, check):
    fake.setenv("AUTOZERO_STATUS", "1")
    status, lines = check()
    assert status == 1
    assert len(lines) == 10 and all(line.startswith("FAIL ") for line in lines[:-1])
    assert lines[0].startswith("FAIL vout1 tt: no ngspice value: ngspice exited 1 (see ")
    assert lines[-1] == "autozero: FAIL (9 of 9 quantities failing)"


def test_ngspice_failing_at_one_corner(fake, check):
    fake.setenv("AUTOZERO_FAILING_CORNER", "slow_hot")
    status, lines = check()
    assert status == 1
    assert [line.split(":")[0] for line in lines if line.startswith("FAIL")] == [
        "FAIL vout1 slow_hot", "FAIL B slow_hot", "FAIL equation slow_hot"]
    assert lines[-1] == "autozero: FAIL (3 of 9 quantities failing)"


def test_ngspice_error_line_fails(fake, check, outputs):
    with open(outputs / "autozero_ngspice_fast_cold.out", "a") as output:
        output.write("Error: no such vector gain_hold\n")
    status, lines = check()
    assert status == 1
    assert any(line.startswith("FAIL B fast_cold: no ngspice value: ngspice reported an error") for line in lines)


def test_garbled_ngspice_output_fails(fake, check, outputs):
    shutil.copy(CASES / "autozero_ngspice_garbled.out", outputs / "autozero_ngspice_tt.out")
    status, lines = check()
    assert status == 1
    assert ("FAIL vout1 tt: no ngspice value: unparsed ngspice line: gain_signal = "
            "1.000000000000e+04,-1.5400000e+00") in lines


def test_missing_ngspice_value_fails(fake, check, outputs):
    variant(outputs, outputs / "autozero_ngspice_tt.out", "gain_hold =", None)
    status, lines = check()
    assert status == 1
    assert "FAIL equation tt: no ngspice value: no ngspice value of gain_hold" in lines


def test_missing_ngspice_fails(fake, check, tmp_path):
    fake.setattr(autozero, "NGSPICE", str(tmp_path / "ngspice"))
    status, lines = check()
    assert status == 1
    assert f"FAIL vout1 tt: no ngspice value: cannot start {tmp_path / 'ngspice'}" in lines


def test_ngspice_time_out_fails(fake, check):
    fake.setenv("AUTOZERO_DELAY", "30")
    fake.setattr(autozero, "TIMEOUT", 1)
    status, lines = check("--jobs", "3")
    assert status == 1
    assert lines[0].startswith("FAIL vout1 tt: no ngspice value: ngspice timed out after 1 s")


def test_unwritable_report_fails(fake, check, tmp_path):
    (tmp_path / "file").write_text("")
    status, lines = check(report=tmp_path / "file" / "autozero.txt")
    assert status == 1
    assert lines[-1] == "autozero: PASS (9 quantities)"


def test_jobs_must_be_positive(check):
    with pytest.raises(SystemExit) as stop:
        check("--jobs", "0")
    assert stop.value.code == 2


# one real run of the block's core at tt: the deck runs and its loop and signs are as the reference notes have them
def test_core_of_the_netlist_at_tt(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: build it with 'make netlists'"
    corner = autozero.read_limits(LIMITS)[0]
    assert corner["name"] == "tt"
    [result] = autozero.simulate_all(NETLIST, autozero.read_netlist(NETLIST), [corner], tmp_path, 1).values()
    assert not isinstance(result, autozero.CheckError), result
    assert result["A"] > 1000
    assert 1 < result["B"] < result["A"]
    assert result["vout1_mv"] < 0
    assert abs(result["vout1_mv"] / (-result["A"] / (1 + result["B"]) * 3) - 1) < 0.1
