"""The predict check: its 25% and 10% rules, its reading of each file, whole runs of every block on hand-made inputs
with a stand-in ngspice, gimsize and xschem, one real operating point, eight real offset runs and one real sizing and
netlist of the wide-output variant."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "checks" / "predict.py"
NETLIST = ROOT / "build" / "netlist" / "two_stage_opamp.spice"
OFFSET = ROOT / "build" / "benches" / "two_stage_opamp" / "offset.spice"
LIMITS = ROOT / "signoff" / "two_stage_opamp.limits.toml"

GOOD = CASES / "predict_good.predict"
VALUES = CASES / "predict_values.csv"
CASE_NETLIST = CASES / "predict_netlist.spice"
CASE_AC = CASES / "predict_ac.spice"
CASE_OFFSET = CASES / "predict_offset.spice"
CASE_LIMITS = CASES / "predict_limits.toml"
FAKE = CASES / "predict_fake_ngspice.sh"
FAKE_GIMSIZE = CASES / "predict_fake_gimsize.sh"
FAKE_XSCHEM = CASES / "predict_fake_xschem.sh"
VARIANT_PREDICT = CASES / "predict_variant.predict"
VARIANT_SCHEMATIC = CASES / "predict_variant.sch"

AUTOZERO_GOOD = CASES / "predict_autozero_good.predict"
AUTOZERO_BUFFER = CASES / "predict_autozero_buffer.predict"
AUTOZERO_NETLIST = CASES / "predict_autozero_netlist.spice"
AUTOZERO_AMPLIFY = CASES / "predict_autozero_amplify.spice"
AUTOZERO_CYCLE = CASES / "predict_autozero_cycle.spice"

OPAMP_FILES = {"predict": GOOD, "values": VALUES, "netlist": CASE_NETLIST, "ac": CASE_AC, "offset": CASE_OFFSET,
               "limits": CASE_LIMITS}
AUTOZERO_FILES = {"autozero_predict": AUTOZERO_GOOD, "buffer_predict": AUTOZERO_BUFFER,
                  "autozero_netlist": AUTOZERO_NETLIST, "amplify": AUTOZERO_AMPLIFY, "cycle": AUTOZERO_CYCLE,
                  "autozero_limits": CASE_LIMITS}
VARIANT_FILES = {"variant_spec": ROOT / "specs" / "two_stage_opamp_wide_output.tcl", "schematic": VARIANT_SCHEMATIC,
                 "tables": CASES}

sys.path.insert(0, str(CHECK.parent))
import predict  # noqa: E402

SEEDS = predict.SEEDS
HAND_MADE_CROSSING = {"process": "ss", "vdd": 3.3, "temp": 125, "res": "wcs", "cap": "wcs"}


def variant(tmp_path, source, old, new):
    """A copy of SOURCE with the one line that begins with OLD replaced by NEW (dropped when NEW is None). OLD ends
    where a word or a CSV field ends."""
    lines = source.read_text().splitlines(keepends=True)
    places = [k for k, line in enumerate(lines) if line.startswith(old) and line[len(old)] in " ,\n"]
    assert len(places) == 1, old
    lines[places[0]:places[0] + 1] = [] if new is None else [new + "\n"]
    path = tmp_path / source.name
    path.write_text("".join(lines))
    return path


def row(ratio, corner="tt", device="MP1", quantity="gm"):
    return predict.Row("schematic op", corner, device, quantity, ratio, 1.0, ratio, predict.holds(ratio))


def offset_values(tmp_path, rows):
    """A copy of the values file with its offset rows replaced by ROWS, each a (where, value)."""
    lines = [line for line in VALUES.read_text().splitlines() if not line.startswith("offset,")]
    lines += [f'offset,"{where}",{value},mV,layout' for where, value in rows]
    path = tmp_path / VALUES.name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(predict, "NGSPICE", str(FAKE))
    monkeypatch.setenv("PREDICT_OP_OUTPUT", str(CASES / "predict_ngspice_op.out"))
    monkeypatch.setenv("PREDICT_AC_OUTPUT", str(CASES / "predict_ngspice_ac.out"))
    monkeypatch.setenv("PREDICT_CORE_OUTPUT", str(CASES / "predict_autozero_op.out"))
    monkeypatch.setenv("PREDICT_AMPLIFY_OUTPUT", str(CASES / "predict_autozero_amplify.out"))
    monkeypatch.setenv("PREDICT_CYCLE_OUTPUT", str(CASES / "predict_autozero_cycle.out"))
    monkeypatch.setattr(predict, "GIMSIZE", FAKE_GIMSIZE)
    monkeypatch.setattr(predict, "XSCHEM", str(FAKE_XSCHEM))
    monkeypatch.setenv("PREDICT_VARIANT_PREDICT", str(VARIANT_PREDICT))
    monkeypatch.setenv("PREDICT_VARIANT_NETLIST", str(CASE_NETLIST))

    # Whole runs take four seeds of the offset bench to stay short, and the offset's own tests take every seed.
    monkeypatch.setattr(predict, "SEEDS", SEEDS[:4])

    # the hand-made limits have no bcs corner, so the ac bench's crossing is one of their own span
    monkeypatch.setattr(predict, "CROSSING", HAND_MADE_CROSSING)
    return monkeypatch


@pytest.fixture
def every_seed(fake):
    fake.setattr(predict, "SEEDS", SEEDS)


@pytest.fixture
def check_all(tmp_path, capsys):
    """Runs the check on the hand-made inputs of both blocks, with any of them replaced; returns the exit status and
    output."""
    def run(*arguments, **files):
        paths = {**OPAMP_FILES, **AUTOZERO_FILES, **VARIANT_FILES, "variant_build": tmp_path / "variant", **files}
        options = [word for name, path in paths.items() for word in (f"--{name.replace('_', '-')}", str(path))]
        status = predict.main(options + ["--run", str(tmp_path / "run"), "--report", str(tmp_path / "predict.txt"),
                                         "--jobs", "2", *arguments])
        return status, capsys.readouterr().out
    return run


@pytest.fixture
def check(check_all):
    """The check of the op-amp alone."""
    def run(*arguments, **files):
        return check_all("--block", "two_stage_opamp", *arguments, **files)
    return run


@pytest.fixture
def variant_check(check_all):
    """The check of the op-amp with a wide output stage alone."""
    def run(*arguments, **files):
        return check_all("--block", "two_stage_opamp_wide_output", *arguments, **files)
    return run


@pytest.fixture
def autozero_check(check_all):
    """The check of the auto-zeroed amplifier alone."""
    def run(*arguments, **files):
        return check_all("--block", "autozero_amp", *arguments, **files)
    return run


# 25% rule
@pytest.mark.parametrize("factor, passes", [(1.26, False), (0.74, False), (1.24, True), (0.76, True)])
def test_ratio_at_the_tolerance(factor, passes):
    [compared] = predict.compare("extracted", "tt", {("", "slew_v_us"): 12.5 * factor}, {("", "slew_v_us"): 12.5})
    assert compared.ratio == pytest.approx(factor)
    assert compared.passed is passes


@pytest.mark.parametrize("factor, passes", [(1.26, False), (0.74, False), (1.24, True), (0.76, True)])
def test_gain_is_compared_in_volts_per_volt(factor, passes):
    predicted = 95.0 + 20 * math.log10(factor)
    [compared] = predict.compare("extracted", "tt", {("", "gain_db"): predicted}, {("", "gain_db"): 95.0})
    assert compared.ratio == pytest.approx(factor)
    assert compared.passed is passes


def test_zero_simulated_value_fails():
    [compared] = predict.compare("schematic op", "tt", {("MP1", "gm"): 1e-4}, {("MP1", "gm"): 0.0})
    assert not compared.passed


def test_one_sided_quantities_fail():
    rows = predict.compare("extracted", "tt", {("", "pm_deg"): 70.0}, {("", "slew_v_us"): 12.0},
                           [("", "vn_10k_nv")])
    assert [(compared.quantity, compared.ratio, compared.passed) for compared in rows] == [
        ("vn_10k_nv", None, False), ("slew_v_us", None, False), ("pm_deg", None, False)]


# 99% interval of a sigma
def test_chi_square_quantiles_of_39_degrees():
    lower = predict.chi_square_quantile(-predict.NORMAL_QUANTILE, 39)
    upper = predict.chi_square_quantile(predict.NORMAL_QUANTILE, 39)

    # by hand, 39 (1 - 2/351 - 2.5758 sqrt(2/351))^3 and the same with + 2.5758
    assert lower == pytest.approx(19.958, abs=1e-3)
    assert upper == pytest.approx(65.512, abs=1e-3)

    # tabulated quantiles
    assert lower == pytest.approx(19.996, rel=0.01)
    assert upper == pytest.approx(65.476, rel=0.01)


def test_interval_of_40_samples():
    # by hand, 0.6 sqrt(39 / 65.512) and 0.6 sqrt(39 / 19.958)
    assert predict.sigma_interval(0.6, 40) == pytest.approx((0.46294, 0.83874), rel=1e-4)


@pytest.mark.parametrize("end, factor, passes", [(0, 0.999, False), (0, 1.001, True), (1, 0.999, True),
                                                 (1, 1.001, False)],
                         ids=["below the low end", "above the low end", "below the high end", "above the high end"])
def test_offset_at_the_ends_of_the_interval(end, factor, passes):
    predicted = predict.sigma_interval(0.6, 40)[end] * factor
    [compared] = predict.compare("extracted", "tt", {("", "vos_sigma_mv"): predicted}, {("", "vos_sigma_mv"): 0.6})
    held = predict.within_interval(compared, 40)
    assert held.passed is passes
    assert held.ratio == pytest.approx(predicted / 0.6)


def test_too_few_samples_for_an_interval():
    with pytest.raises(predict.CheckError, match="2 samples are too few"):
        predict.sigma_interval(0.6, 2)


# worst ratio
@pytest.mark.parametrize("ratios, expected", [
    ((1.2, 0.7), 0.7),
    ((0.7, 1.2), 0.7),
    ((1.3, 0.8), 1.3),
    ((0.8, 1.3), 1.3),
], ids=["low after high", "low before high", "high before low", "high after low"])
def test_worst_is_furthest_from_one(ratios, expected):
    assert predict.worst([row(ratio) for ratio in ratios]).ratio == expected


def test_summary_names_the_worst_and_where():
    rows = [row(1.2, "tt", "MP1"), row(0.7, "slow_hot", "MN3"), row(1.1, "tt", "", "pm_deg")]
    lines = predict.summary(rows)
    assert "worst gm: ratio 0.700 at schematic op, slow_hot, gm MN3: FAIL" in lines
    assert "worst pm: ratio 1.100 at schematic op, tt, pm_deg: pass" in lines
    assert "worst slew: none compared" in lines


@pytest.mark.parametrize("schematic, expected", [(0.95, "pass"), (1.27, "FAIL")])
def test_summary_of_an_offset_held_by_its_interval(schematic, expected):
    [extracted] = predict.compare("extracted", "tt", {("", "vos_sigma_mv"): 0.6328}, {("", "vos_sigma_mv"): 0.4906})
    rows = [predict.within_interval(extracted, 40),
            predict.Row("schematic offset", "tt", "", "vos_sigma_mv", schematic, 1.0, schematic,
                        predict.holds(schematic), 200)]
    assert predict.summary(rows)[-1] == f"worst offset: ratio 1.290 at extracted, tt, vos_sigma_mv: {expected}"


# predict file
def test_reads_the_predict_file():
    block, predictions = predict.read_predict(GOOD)
    assert block == "two_stage_opamp"
    assert predictions[("tt", "MP1", "gm")] == 2.48e-4
    assert predictions[("tt", "", "ugf_mhz")] == 24.8
    assert predictions[("slow_hot", "MN3", "gmid")] == 6.7
    assert predictions[("ss_3.3V_125C_wcs", "", "pm_deg")] == 78.0
    assert len(predictions) == 59


@pytest.mark.parametrize("old, new, message", [
    ("tt figure pm_deg", "tt figure pm_deg 60.8", "unparsed line"),
    ("tt figure pm_deg", "tt figure pm_deg sixty deg", "unparsed value"),
    ("tt figure pm_deg", "tt figure phase_deg 60.8 deg", "unknown figure quantity phase_deg"),
    ("tt device MP1 gm", "tt device MP1 gm 2.48e-04 mS", "gm in mS, expected S"),
    ("tt figure pm_deg", "tt figure slew_v_us 15.5 V/us", "a second tt slew_v_us"),
    ("end", None, "no end line"),
    ("block", None, "expected 'block NAME'"),
], ids=["short line", "value", "unknown quantity", "unit", "twice", "truncated", "no block"])
def test_faulty_predict_file(tmp_path, old, new, message):
    with pytest.raises(predict.CheckError, match=message):
        predict.read_predict(variant(tmp_path, GOOD, old, new))


# crossings
def test_crossing_of_the_op_amps_limits():
    corners = predict.read_limits(LIMITS)
    crossing = predict.checked_crossing(corners)
    assert crossing == {"name": "ss_3.0V_125C_bcs", "process": "ss", "vdd": 3.0, "temp": 125, "res": "bcs",
                        "cap": "bcs"}
    assert crossing["name"] not in [corner["name"] for corner in corners]


@pytest.mark.parametrize("name", ["ss_3.3V_125C_wcs", "tt_3.0V_27C_typ", "ss_3.0V_125C_typ"])
def test_crossings_of_the_span(name):
    crossing = predict.read_crossing(name, predict.read_limits(CASE_LIMITS))
    assert predict.crossing_name(crossing) == name


@pytest.mark.parametrize("name, message", [
    ("ss_3.3V_125_wcs", "no corner of the limits and no crossing"),
    ("ss_3V_125C_wcs", "no corner of the limits and no crossing"),
    ("ss_3.30V_125C_wcs", "not written as gimsize names a crossing (ss_3.3V_125C_wcs)"),
    ("ff_3.3V_125C_wcs", "process ff is at no corner"),
    ("ss_3.6V_125C_wcs", "vdd 3.6 is at no corner"),
    ("ss_3.3V_-40C_wcs", "temp -40 is at no corner"),
    ("ss_3.3V_125C_bcs", "passives bcs are at no corner"),
], ids=["no C", "supply without a decimal", "supply written long", "process", "supply", "temperature", "passives"])
def test_crossing_outside_the_span_or_garbled(name, message):
    with pytest.raises(predict.CheckError, match=re.escape(message)):
        predict.read_crossing(name, predict.read_limits(CASE_LIMITS))


def test_ac_deck_at_the_crossing():
    crossing = predict.read_crossing("ss_3.0V_125C_bcs", predict.read_limits(LIMITS))
    lines = predict.ac_deck(CASE_AC.read_text(), crossing)[0].splitlines()
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs",
                 ".temp 125", ".param vdd=3.0"):
        assert lines.count(line) == 1


# signoff values
def test_offset_sigma_is_a_sixth_of_the_spread():
    values, samples = predict.read_values(VALUES)
    assert values[("tt", "vos_sigma_mv")] == pytest.approx(0.6)
    assert samples == {"tt": 40}
    assert values[("slow_hot", "ugf_mhz")] == 16.0
    assert ("slow_hot", "vos_sigma_mv") not in values


@pytest.mark.parametrize("old, new, message", [
    ("noise,tt", "noise,tt,25 nV,nV/rtHz,layout", "unparsed line"),
    ("noise,tt", "noise,tt,25,nV/rtHz", "unparsed line"),
    ("area", "area,the bounding box of two_stage_opamp,,um2,layout", "unparsed line"),
    ("noise,tt", "noise,tt,25,uV/rtHz,layout", "expected nV/rtHz"),
    ("noise,tt", "noise,tt,25,nV/rtHz,schematic", "expected layout"),
    ('offset,"tt, 3sigma of 40 samples",1.7', None, "1 offset rows at tt"),
    ("row,where", "row,place,value,unit,netlist", "header"),
], ids=["value", "short row", "row not compared", "unit", "netlist", "one offset row", "header"])
def test_faulty_values_file(tmp_path, old, new, message):
    with pytest.raises(predict.CheckError, match=message):
        predict.read_values(variant(tmp_path, VALUES, old, new))


@pytest.mark.parametrize("low, high, message", [
    ("tt, 3sigma of samples", "tt, 3sigma of samples", "expected 'CORNER, 3sigma of N samples'"),
    ("tt, 3sigma of forty samples", "tt, 3sigma of forty samples", "expected 'CORNER, 3sigma of N samples'"),
    ("tt, 3sigma of 40 samples", "tt, 3sigma of 39 samples", "offset of 39 samples at tt, the other row of 40"),
    ("tt, 3sigma of 2 samples", "tt, 3sigma of 2 samples", "2 samples are too few"),
], ids=["no count", "count in words", "two counts", "too few"])
def test_faulty_count_of_samples(tmp_path, low, high, message):
    with pytest.raises(predict.CheckError, match=message):
        predict.read_values(offset_values(tmp_path, [(low, -1.9), (high, 1.7)]))


# netlist
def test_reads_the_mos_devices():
    assert predict.read_netlist(CASE_NETLIST) == ("two_stage_opamp", [
        ("MP1", "sg13_hv_pmos"), ("MN3", "sg13_hv_nmos"), ("MNC", "sg13_hv_nmos"), ("MN7", "sg13_hv_nmos"),
        ("MP6", "sg13_hv_pmos")])


@pytest.mark.parametrize("old, new, message", [
    ("XRZ", "R1 OUT NZ 10k", "unparsed line"),
    (".subckt", ".subckt two_stage_opamp INP INN OUT IBIAS VDD VSS", "ports INP INN"),
    ("XMN3", "XMN3 N3 N3 VSS VSS sg13_lv_nmos w=8u l=6u ng=2 m=1", "sg13_lv_nmos is not simulated here"),
    (".ends", None, "no .ends"),
], ids=["element", "port order", "model", "no end"])
def test_faulty_netlist(tmp_path, old, new, message):
    with pytest.raises(predict.CheckError, match=message):
        predict.read_netlist(variant(tmp_path, CASE_NETLIST, old, new))


# decks
def test_op_deck_at_a_corner():
    corner = predict.read_limits(CASE_LIMITS)[1]
    text, names = predict.op_deck(CASE_NETLIST, "two_stage_opamp", [("MP1", "sg13_hv_pmos")], corner)
    lines = text.splitlines()
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.0", f".include {CASE_NETLIST}", "set num_threads=1",
                 "XDUT out inp out ib vdd 0 two_stage_opamp"):
        assert line in lines
    assert names == ["-i(vdd)", "@n.xdut.xmp1.nsg13_hv_pmos[gm]", "@n.xdut.xmp1.nsg13_hv_pmos[ids]"]


def test_ac_deck_takes_the_corner():
    corner = predict.read_limits(CASE_LIMITS)[1]
    text, names = predict.ac_deck(CASE_AC.read_text(), corner)
    lines = text.splitlines()
    assert lines[0] == CASE_AC.read_text().splitlines()[0]
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.0"):
        assert lines.count(line) == 1
    assert not any("mos_tt" in line or "typ" in line or "3.3" in line for line in lines)
    assert names == ["gain_db", "gbw_mhz", "pm_deg"]


def test_ac_deck_without_a_corner_line_fails(tmp_path):
    template = variant(tmp_path, CASE_AC, ".lib cornerRES.lib", None).read_text()
    with pytest.raises(predict.CheckError, match="res_typ' 0 times"):
        predict.ac_deck(template, predict.read_limits(CASE_LIMITS)[0])


def test_offset_deck_takes_the_seed_after_the_title():
    template = CASE_OFFSET.read_text()
    lines = predict.offset_deck(template, 1001).splitlines()
    assert lines[1] == ".option seed=1001"
    assert [lines[0]] + lines[2:] == template.splitlines()


@pytest.mark.parametrize("old, new", [
    (".param vdd=3.3", ".param vdd=3.3\n.option seed=7"),
    ("op", "setseed 7\nop"),
], ids=["option", "setseed"])
def test_offset_deck_with_a_seed_of_its_own_fails(tmp_path, old, new):
    with pytest.raises(predict.CheckError, match="carries a seed of its own"):
        predict.offset_deck(variant(tmp_path, CASE_OFFSET, old, new).read_text(), 1001)


def test_offset_deck_is_at_the_typical_corner():
    assert predict.offset_corner(CASE_OFFSET.read_text(), predict.read_limits(CASE_LIMITS)) == "tt"


@pytest.mark.parametrize("old, new, message", [
    (".lib cornerMOShv.lib", ".lib cornerMOShv.lib mos_ss_mismatch",
     "at ss, res typ, cap typ, 3.3 V and 27 C, at no corner"),
    (".lib cornerMOShv.lib", ".lib cornerMOShv.lib mos_tt", "0 process mismatch libraries"),
    ("* .temp", ".temp 125", "3.3 V and 125.0 C, at no corner"),
    (".param", None, "sets vdd 0 times"),
], ids=["process", "no mismatch", "temperature", "no supply"])
def test_offset_deck_at_no_corner_fails(tmp_path, old, new, message):
    template = variant(tmp_path, CASE_OFFSET, old, new).read_text()
    with pytest.raises(predict.CheckError, match=message):
        predict.offset_corner(template, predict.read_limits(CASE_LIMITS))


# ngspice output
def test_parses_the_operating_point():
    _, devices = predict.read_netlist(CASE_NETLIST)
    names = predict.op_deck(CASE_NETLIST, "two_stage_opamp", devices, predict.read_limits(CASE_LIMITS)[0])[1]
    values = predict.parse((CASES / "predict_ngspice_op.out").read_text(), names)
    assert predict.op_figures(values, devices) == {("MP1", "gm"): 2e-4, ("MP1", "id"): 1.5e-5, ("MN3", "gm"): 1e-4,
                                                   ("MN3", "id"): 1.5e-5, ("MNC", "gm"): 2.5e-5, ("MNC", "id"): 3e-6,
                                                   ("MN7", "gm"): 8e-4, ("MN7", "id"): 8.5e-5, ("MP6", "gm"): 7.5e-4,
                                                   ("MP6", "id"): 8.5e-5, ("", "idd_ua"): pytest.approx(150.0)}


def test_garbled_ngspice_output_fails():
    names = ["-i(vdd)", "@n.xdut.xmp1.nsg13_hv_pmos[gm]", "@n.xdut.xmp1.nsg13_hv_pmos[ids]"]
    with pytest.raises(predict.CheckError, match="unparsed ngspice line"):
        predict.parse((CASES / "predict_ngspice_garbled.out").read_text(), names)


def test_missing_ngspice_value_fails():
    with pytest.raises(predict.CheckError, match=r"no ngspice value of gain_db"):
        predict.parse((CASES / "predict_ngspice_op.out").read_text(), ["gain_db"])


@pytest.mark.parametrize("line, error", [
    ("Error: no such vector gain_10", True),
    ("doAnalyses: iteration limit reached; op simulation(s) aborted", True),
    ("Circuit: * error budget of the op-amp", False),
    ("Warning: Dynamic gmin stepping failed", False),
])
def test_error_lines(line, error):
    assert predict.reported_error(line) is error


# whole check on the hand-made inputs
def test_hand_made_inputs_pass(fake, every_seed, check, tmp_path):
    status, output = check()
    assert status == 0, output
    lines = output.splitlines()
    assert "schematic op, tt, gm MP1: predicted 0.000248 S, simulated 0.0002 S, ratio 1.240: pass" in lines
    assert "schematic ac, slow_hot, ugf_mhz vs gbw: predicted 17 MHz, simulated 20 MHz, ratio 0.850: pass" in lines
    assert "extracted, tt, gain_db: predicted 96.8 dB, simulated 95 dB, ratio 1.230 in V/V: pass" in lines
    assert ("extracted, tt, vos_sigma_mv: predicted 0.744 mV, simulated 0.6 mV (sigma of 40 samples), ratio 1.240, "
            "99% interval of the true sigma 0.4629 to 0.8387 mV: pass") in lines
    assert ("schematic offset, tt, vos_sigma_mv: predicted 0.744 mV, simulated 0.6516 mV (sigma of 200 samples), "
            "ratio 1.142: pass") in lines
    assert ("tt, gm1_cc_mhz: predicted 21 MHz, not compared: gm1/(2 pi Cc) is not the unity-gain frequency of the "
            "amplifier") in lines
    assert "worst gm: ratio 1.240 at schematic op, tt, gm MP1: pass" in lines
    assert "worst id: ratio 0.760 at schematic op, tt, id MN3: pass" in lines
    assert ("schematic op, tt, gm MNC: predicted 2.4e-05 S, simulated 2.5e-05 S, ratio 0.960 (held to 10%): pass"
            in lines)
    assert "worst of the narrow devices (held to 10%): ratio 1.047 at schematic op, slow_hot, id MP6: pass" in lines
    assert lines[-1] == "predict: PASS (45 quantities, 0 failing)"
    assert (tmp_path / "predict.txt").read_text() == output
    assert (tmp_path / "run" / "slow_hot_ac" / "check.spice").is_file()
    for seed in (1001, 1200):
        assert (tmp_path / "run" / f"offset_{seed}" / "check.spice").read_text().splitlines()[1] == \
            f".option seed={seed}"


def test_crossing_is_compared(fake, check, tmp_path):
    status, output = check()
    assert status == 0, output
    lines = output.splitlines()
    assert "schematic ac, ss_3.3V_125C_wcs, pm_deg: predicted 78 deg, simulated 80 deg, ratio 0.975: pass" in lines
    assert ("schematic ac, ss_3.3V_125C_wcs, ugf_mhz vs gbw: predicted 21 MHz, simulated 20 MHz, ratio 1.050: pass"
            in lines)
    assert ("tt_3.0V_125C_wcs: not compared: the ac bench runs at one crossing, ss_3.3V_125C_wcs, in the schematic "
            "source") in lines
    deck = (tmp_path / "run" / "ss_3.3V_125C_wcs_ac" / "check.spice").read_text().splitlines()
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp 125", ".param vdd=3.3"):
        assert line in deck


@pytest.mark.parametrize("margin, ratio, passes", [(100.8, "1.260", False), (59.2, "0.740", False),
                                                   (99.2, "1.240", True), (60.8, "0.760", True)])
def test_crossing_margin_at_the_tolerance(fake, check, tmp_path, margin, ratio, passes):
    status, output = check(predict=variant(tmp_path, GOOD, "ss_3.3V_125C_wcs figure pm_deg",
                                           f"ss_3.3V_125C_wcs figure pm_deg {margin} deg"))
    assert status == (0 if passes else 1), output
    assert (f"schematic ac, ss_3.3V_125C_wcs, pm_deg: predicted {margin:g} deg, simulated 80 deg, ratio {ratio}: "
            f"{'pass' if passes else 'FAIL'}") in output.splitlines()


@pytest.mark.parametrize("old, new, expected", [
    ("ss_3.3V_125C_wcs figure pm_deg", None,
     "schematic ac, ss_3.3V_125C_wcs, pm_deg: simulated 80 deg, no prediction: FAIL"),
    ("ss_3.3V_125C_wcs figure pm_deg", "ss_3.3V_125C_wcs figure pm_deg seventy deg", "unparsed value seventy: FAIL"),
    ("tt_3.0V_125C_wcs figure pm_deg", "tt_3.0V_125_wcs figure pm_deg 75 deg",
     "predictions at tt_3.0V_125_wcs, a corner the limits do not hold (tt_3.0V_125_wcs is no corner of the limits "
     "and no crossing PROCESS_VDDV_TEMPC_PASSIVES): FAIL"),
    ("tt_3.0V_125C_wcs figure pm_deg", "ff_3.0V_125C_wcs figure pm_deg 75 deg",
     "predictions at ff_3.0V_125C_wcs, a corner the limits do not hold (ff_3.0V_125C_wcs: process ff is at no "
     "corner of the limits): FAIL"),
    ("tt_3.0V_125C_wcs figure pm_deg", "tt_3.0V_125C_wcs device MP1 gm 2e-04 S",
     "tt_3.0V_125C_wcs: MP1 gm at a crossing, which has gain_db, ugf_mhz, pm_deg alone: FAIL"),
    ("tt_3.0V_125C_wcs figure pm_deg", "tt_3.0V_125C_wcs figure idd_ua 150 uA",
     "tt_3.0V_125C_wcs: idd_ua at a crossing, which has gain_db, ugf_mhz, pm_deg alone: FAIL"),
], ids=["missing", "garbled value", "garbled name", "outside the span", "device", "figure"])
def test_faulty_crossing_predictions_fail(fake, check, tmp_path, old, new, expected):
    status, output = check(predict=variant(tmp_path, GOOD, old, new))
    assert status == 1
    assert expected in output


def test_crossing_outside_the_limits_is_not_run(fake, check, tmp_path):
    fake.setattr(predict, "CROSSING", {"process": "ss", "vdd": 3.0, "temp": 125, "res": "bcs", "cap": "bcs"})
    status, output = check()
    assert status == 1
    assert ("schematic ac, crossing: cannot run: ss_3.0V_125C_bcs: passives bcs are at no corner of the limits: FAIL"
            in output.splitlines())
    assert not (tmp_path / "run" / "ss_3.0V_125C_bcs_ac").exists()


def test_past_the_tolerance_fails(fake, check, tmp_path):
    predictions = variant(tmp_path, GOOD, "tt figure slew_v_us", "tt figure slew_v_us 15.75 V/us")
    (tmp_path / "low").mkdir()
    predictions = variant(tmp_path / "low", predictions, "tt figure vn_10k_nv", "tt figure vn_10k_nv 18.5 nV/rtHz")
    status, output = check(predict=predictions)
    assert status == 1
    lines = output.splitlines()
    assert "extracted, tt, slew_v_us: predicted 15.75 V/us, simulated 12.5 V/us, ratio 1.260: FAIL" in lines
    assert "extracted, tt, vn_10k_nv: predicted 18.5 nV/rtHz, simulated 25 nV/rtHz, ratio 0.740: FAIL" in lines
    assert "worst slew: ratio 1.260 at extracted, tt, slew_v_us: FAIL" in lines
    assert lines[-1] == "predict: FAIL (45 quantities, 2 failing)"


@pytest.mark.parametrize("spread, simulated, ratio, interval, status", [
    (1.71, 0.57, 1.305, "0.4398 to 0.7968", "pass"),
    (1.0, 0.3333, 2.232, "0.2572 to 0.466", "FAIL"),
], ids=["past 25% within the interval", "outside the interval"])
def test_extracted_offset_is_held_by_its_interval(fake, check, tmp_path, spread, simulated, ratio, interval, status):
    where = "tt, 3sigma of 40 samples"
    code, output = check(values=offset_values(tmp_path, [(where, -spread), (where, spread)]))
    assert code == (0 if status == "pass" else 1), output
    lines = output.splitlines()
    assert (f"extracted, tt, vos_sigma_mv: predicted 0.744 mV, simulated {simulated} mV (sigma of 40 samples), "
            f"ratio {ratio}, 99% interval of the true sigma {interval} mV: {status}") in lines
    assert f"worst offset: ratio {ratio} at extracted, tt, vos_sigma_mv: {status}" in lines


def test_garbled_count_of_samples_fails(fake, check, tmp_path):
    where = "tt, 3sigma of some samples"
    status, output = check(values=offset_values(tmp_path, [(where, -1.9), (where, 1.7)]))
    assert status == 1
    assert "extracted: cannot check: " in output
    assert "expected 'CORNER, 3sigma of N samples': FAIL" in output


@pytest.mark.parametrize("old, new, expected", [
    ("slow_hot figure pm_deg", None, "schematic ac, slow_hot, pm_deg: simulated 80 deg, no prediction: FAIL"),
    ("tt device MN3 gm", None, "schematic op, tt, gm MN3: simulated 0.0001 S, no prediction: FAIL"),
    ("tt figure vos_sigma_mv", None, "extracted, tt, vos_sigma_mv: simulated 0.6 mV, no prediction: FAIL"),
    ("tt device MN3 gds", "tt device MP9 gm 1e-4 S",
     "schematic op, tt, gm MP9: predicted 0.0001 S, no simulated value: FAIL"),
    ("slow_hot figure gm1_cc_mhz", "slow_hot figure vos_sigma_mv 0.6 mV",
     "extracted, slow_hot, vos_sigma_mv: predicted 0.6 mV, no simulated value: FAIL"),
    ("tt figure pm_deg", "tt figure pm_deg", "predict: cannot check: "),
    ("tt device MP1 id", "fast_cold device MP1 id 1.5e-05 A",
     "predictions at fast_cold, a corner the limits do not hold (fast_cold is no corner of the limits and no crossing "
     "PROCESS_VDDV_TEMPC_PASSIVES): FAIL"),
], ids=["figure", "device", "offset", "device not in the netlist", "offset at another corner", "unparsed line",
        "corner not in the limits"])
def test_faulty_predictions_fail(fake, check, tmp_path, old, new, expected):
    status, output = check(predict=variant(tmp_path, GOOD, old, new))
    assert status == 1
    assert expected in output


def test_corner_missing_from_the_predictions_fails(fake, check, tmp_path):
    kept = [line for line in GOOD.read_text().splitlines(keepends=True) if not line.startswith("slow_hot ")]
    (tmp_path / "tt_only.predict").write_text("".join(kept))
    status, output = check(predict=tmp_path / "tt_only.predict")
    assert status == 1
    assert "slow_hot: no predictions: FAIL" in output.splitlines()


@pytest.mark.parametrize("old, new, expected", [
    ("noise,slow_hot", None, "extracted, slow_hot, vn_10k_nv: predicted 30 nV/rtHz, no simulated value: FAIL"),
    ("gbw,tt", "gbw,tt,20 MHz,MHz,layout", "extracted: cannot check: "),
    ("cmrr,tt", "dc_gain,fast_cold,96,dB,layout",
     "extracted, fast_cold: gain_db at a corner the limits do not hold: FAIL"),
], ids=["row", "unparsed line", "corner not in the limits"])
def test_faulty_values_fail(fake, check, tmp_path, old, new, expected):
    status, output = check(values=variant(tmp_path, VALUES, old, new))
    assert status == 1
    assert expected in output


def test_corner_missing_from_the_values_fails(fake, check, tmp_path):
    kept = [line for line in VALUES.read_text().splitlines(keepends=True) if ",slow_hot," not in line]
    (tmp_path / "values.csv").write_text("".join(kept))
    status, output = check(values=tmp_path / "values.csv")
    assert status == 1
    assert "extracted, slow_hot, gain_db: predicted 93 dB, no simulated value: FAIL" in output.splitlines()


@pytest.mark.parametrize("variable, error", [
    ("PREDICT_FAILING_SEED", "ngspice exited 1"),
    ("PREDICT_SILENT_SEED", "no ngspice value of vos_mv"),
], ids=["exit", "no value"])
def test_offset_seed_that_fails(fake, every_seed, check, variable, error):
    fake.setenv(variable, "1117")
    status, output = check()
    assert status == 1
    assert f"schematic offset, tt: cannot run seed 1117: {error}" in output
    assert "schematic offset, tt, vos_sigma_mv" not in output
    assert "worst offset: ratio 1.240 at extracted, tt, vos_sigma_mv: pass" in output


def test_offset_deck_with_a_seed_of_its_own_is_not_run(fake, every_seed, check, tmp_path):
    status, output = check(offset=variant(tmp_path, CASE_OFFSET, ".param vdd=3.3", ".param vdd=3.3\n.option seed=7"))
    assert status == 1
    assert ("schematic offset, tt: cannot run seed 1001 and 199 more: the offset deck carries a seed of its own: "
            "FAIL") in output.splitlines()
    assert not (tmp_path / "run" / "offset_1001").exists()


def test_garbled_ngspice_run_fails(fake, check):
    fake.setenv("PREDICT_OP_OUTPUT", str(CASES / "predict_ngspice_garbled.out"))
    status, output = check()
    assert status == 1
    assert ("schematic op, tt: cannot run: unparsed ngspice line: @n.xdut.xmp1.nsg13_hv_pmos[gm] = "
            "2.0000@n.xdut.xmp1.nsg13_hv_pmos[ids] = 1.500000000000e-05: FAIL") in output.splitlines()


def test_ngspice_crash_fails(fake, check):
    fake.setenv("PREDICT_STATUS", "1")
    status, output = check()
    assert status == 1
    assert "schematic ac, tt: cannot run: ngspice exited 1" in output


def test_ngspice_time_out_fails(fake, check):
    fake.setenv("PREDICT_DELAY", "30")
    fake.setattr(predict, "TIMEOUT", 1)
    status, output = check("--only", "schematic")
    assert status == 1
    assert "schematic op, slow_hot: cannot run: ngspice timed out after 1 s" in output


def test_missing_ngspice_fails(fake, check, tmp_path):
    fake.setattr(predict, "NGSPICE", str(tmp_path / "ngspice"))
    status, output = check()
    assert status == 1
    assert f"schematic op, tt: cannot run: cannot start {tmp_path / 'ngspice'}: FAIL" in output


@pytest.mark.parametrize("name", ["predict", "values", "netlist", "ac", "offset", "limits"])
def test_missing_file_fails(fake, check, tmp_path, name):
    status, output = check(**{name: tmp_path / "missing"})
    assert status == 1
    assert f"cannot read {tmp_path / 'missing'}" in output


def test_one_source_for_working(fake, check):
    status, output = check("--only", "schematic")
    assert status == 0, output
    assert "slew_v_us, vn_10k_nv: not compared in this run (--only schematic)" in output
    assert "extracted" not in output


def test_jobs_must_be_positive(check):
    with pytest.raises(SystemExit) as stop:
        check("--jobs", "0")
    assert stop.value.code == 2


# auto-zeroed amplifier: files and decks
def test_every_predicted_figure_is_compared_or_has_a_reason():
    for name, units in ((predict.AUTOZERO, predict.AUTOZERO_FIGURES), (predict.BUFFER, predict.BUFFER_FIGURES)):
        compared = {quantity for _, _, part, quantities in predict.AUTOZERO_PARTS if part == name
                    for quantity in quantities}
        reasons = predict.AUTOZERO_NOT_COMPARED[name]
        assert set(units) | {"gds", "gmid"} == compared - {"gm", "id"} | set(reasons), name
        assert not compared & set(reasons), name


@pytest.mark.parametrize("name, units", [("autozero_amp", "AUTOZERO_FIGURES"), ("vref_buffer", "BUFFER_FIGURES")])
def test_reads_the_built_predictions(name, units):
    built = ROOT / "build" / "sizing" / f"{name}.predict"
    assert built.is_file(), f"no {built.relative_to(ROOT)}: build it with 'make sizing'"
    block, predictions = predict.read_predict(built, getattr(predict, units))
    assert block == name
    corners = predict.read_limits(ROOT / "signoff" / "autozero_amp.limits.toml")
    names = {key[0] for key in predictions}
    assert names >= {"tt", "slow_hot", "fast_cold"}
    if name == "autozero_amp":
        assert names == {"tt", "slow_hot", "fast_cold"}
    else:
        assert "ss_3.0V_125C_bcs" in names
        assert predict.corner_lines(predictions, corners) == []


def test_unit_of_another_block_fails(tmp_path):
    faulty = variant(tmp_path, AUTOZERO_BUFFER, "tt figure zout_ohm", "tt figure bandwidth_mhz 2.2 MHz")
    with pytest.raises(predict.CheckError, match="unknown figure quantity bandwidth_mhz"):
        predict.read_predict(faulty, predict.BUFFER_FIGURES)


def test_reads_the_cells_of_the_block():
    cells = predict.read_cells(AUTOZERO_NETLIST)
    assert list(cells) == ["autozero_amp", "autozero_core", "vref_buffer"]
    assert predict.cell_devices(AUTOZERO_NETLIST, cells, "autozero_core", predict.autozero.PORTS) == [
        ("MP1", "sg13_hv_pmos"), ("MN6", "sg13_hv_nmos")]
    assert predict.cell_devices(AUTOZERO_NETLIST, cells, "vref_buffer", predict.PORTS) == [
        ("MP1", "sg13_hv_pmos"), ("MN7", "sg13_hv_nmos")]


def test_netlist_of_several_cells_is_not_the_op_amp():
    with pytest.raises(predict.CheckError, match="3 subcircuits, expected one"):
        predict.read_netlist(AUTOZERO_NETLIST)


def test_core_deck_at_a_corner():
    corner = predict.read_limits(CASE_LIMITS)[1]
    cells = predict.read_cells(AUTOZERO_NETLIST)
    core = predict.cell_devices(AUTOZERO_NETLIST, cells, "autozero_core", predict.autozero.PORTS)
    buffer = predict.cell_devices(AUTOZERO_NETLIST, cells, "vref_buffer", predict.PORTS)
    feedback = predict.autozero.read_netlist(AUTOZERO_NETLIST)
    text, names = predict.core_deck(AUTOZERO_NETLIST, feedback, core, buffer, corner)
    lines = text.splitlines()
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.0", f".include {AUTOZERO_NETLIST}", "set num_threads=1",
                 "IBIAS vdd ibias 10u", "VREF ref 0 1.2", "XCORE ref ref out ref out ibias bufbias vdd 0 autozero_core",
                 "VBUFFER vbuffer 0 {vdd}", "VBUFBIAS bufbias buffer_bias 0",
                 "XBUF bufout ref bufout buffer_bias vbuffer 0 vref_buffer",
                 "XR2_0 out feedback_1 0 rppd w=1u l=30.87u m=1 b=0",
                 "XR2_1 feedback_1 tap 0 rppd w=1u l=30.87u m=1 b=0",
                 "XR1_0 tap bufout 0 rppd w=1u l=30.87u m=1 b=0", "XR1_1 tap bufout 0 rppd w=1u l=30.87u m=1 b=0"):
        assert line in lines
    assert names == ["-i(vbuffer)", "i(vbufbias)", "@n.xcore.xmp1.nsg13_hv_pmos[gm]",
                     "@n.xcore.xmp1.nsg13_hv_pmos[ids]", "@n.xcore.xmn6.nsg13_hv_nmos[gm]",
                     "@n.xcore.xmn6.nsg13_hv_nmos[ids]", "@n.xbuf.xmp1.nsg13_hv_pmos[gm]",
                     "@n.xbuf.xmp1.nsg13_hv_pmos[ids]", "@n.xbuf.xmn7.nsg13_hv_nmos[gm]",
                     "@n.xbuf.xmn7.nsg13_hv_nmos[ids]"]
    printed = [word for line in lines if line.startswith("print ") for word in line.split()[1:]]
    assert printed == names


def test_buffer_current_counts_its_bias():
    cells = predict.read_cells(AUTOZERO_NETLIST)
    core = predict.cell_devices(AUTOZERO_NETLIST, cells, "autozero_core", predict.autozero.PORTS)
    buffer = predict.cell_devices(AUTOZERO_NETLIST, cells, "vref_buffer", predict.PORTS)
    names = predict.core_deck(AUTOZERO_NETLIST, predict.autozero.read_netlist(AUTOZERO_NETLIST), core, buffer,
                              predict.read_limits(CASE_LIMITS)[0])[1]
    values = predict.parse((CASES / "predict_autozero_op.out").read_text(), names)
    figures = predict.core_figures(values, core, buffer)
    assert figures["vref_buffer"][("", "idd_ua")] == pytest.approx(50.0)
    assert figures["autozero_amp"] == {("MP1", "gm"): 7e-4, ("MP1", "id"): 4.8e-5, ("MN6", "gm"): 3.2e-4,
                                       ("MN6", "id"): 4e-5}


@pytest.mark.parametrize("bench", ["amplify", "cycle"])
def test_bench_deck_takes_the_corner(bench):
    template = (CASES / f"predict_autozero_{bench}.spice").read_text()
    lines = predict.bench_deck(template, predict.read_limits(CASE_LIMITS)[1], bench).splitlines()
    assert lines[0] == template.splitlines()[0]
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.0", "set num_threads=1"):
        assert lines.count(line) == 1
    assert "Vclk CLK GND pulse(0 {vdd} -1n 1n 1n 2u 250u)" in lines
    assert not any("mos_tt" in line or "typ" in line or "3.3" in line for line in lines)


def test_bench_deck_without_a_corner_line_fails(tmp_path):
    template = variant(tmp_path, AUTOZERO_AMPLIFY, ".param vdd=3.3", None).read_text()
    with pytest.raises(predict.CheckError, match="the amplify deck holds '.param vdd=3.3' 0 times"):
        predict.bench_deck(template, predict.read_limits(CASE_LIMITS)[0], "amplify")


def test_warnings_on_the_way_to_the_operating_point_are_no_error():
    output = (CASES / "predict_autozero_amplify.out").read_text()
    assert "Warning: source stepping failed" in output
    assert not predict.output_reports_error(output)
    assert predict.output_reports_error((CASES / "predict_autozero_error.out").read_text())


# auto-zeroed amplifier: whole check on the hand-made inputs
def test_autozero_inputs_pass(fake, autozero_check, tmp_path):
    status, output = autozero_check()
    assert status == 0, output
    lines = output.splitlines()
    for line in (
            "autozero_amp core op, tt, gm MP1: predicted 0.00077 S, simulated 0.0007 S, ratio 1.100: pass",
            "autozero_amp core op, slow_hot, id MN6: predicted 4.2e-05 A, simulated 4e-05 A, ratio 1.050: pass",
            "autozero_amp buffer op, tt, gm MN7: predicted 0.00024 S, simulated 0.0003 S, ratio 0.800: pass",
            "autozero_amp buffer op, tt, idd_ua: predicted 52.5 uA, simulated 50 uA, ratio 1.050: pass",
            "autozero_amp amplify, tt, gain_db: predicted 40.5 dB, simulated 40 dB, ratio 1.059 in V/V: pass",
            "autozero_amp amplify, slow_hot, bandwidth_mhz: predicted 1.7 MHz, simulated 2 MHz, ratio 0.850: pass",
            "autozero_amp cycle, slow_hot, idd_ua: predicted 213 uA, simulated 220 uA, ratio 0.968: pass",
            "autozero_amp extracted: not compared: the block has no layout yet",
            "autozero_amp gds of 2 devices at 2 corners: not compared: of the devices only gm and id are held to 25%",
            "autozero_amp open_loop_db, calibration_gain, vout1_mv at 2 corners: not compared: held by "
            "checks/autozero.py in its run of the core in the auto-zero loop",
            "autozero_amp offset_3sigma_uv at 2 corners: not compared: the offset terms wait for the cycle bench's "
            "mismatch runs",
            "autozero_amp vn_100k_nv at 2 corners: not compared: waits for the noise bench",
            "vref_buffer ugf_mhz, zout_ohm at 2 corners: not compared: the buffer's own figure at its own conditions, "
            "which no bench of the block measures",
            "autozero_amp worst gm: ratio 0.800 at autozero_amp buffer op, tt, gm MN7: pass",
            "autozero_amp worst bandwidth: ratio 0.850 at autozero_amp amplify, slow_hot, bandwidth_mhz: pass",
            "autozero_amp worst idd: ratio 1.050 at autozero_amp buffer op, tt, idd_ua: pass"):
        assert line in lines
    assert not any("overshoot_pct:" in line or "ugf_mhz:" in line for line in lines)
    assert lines[-1] == "predict: PASS (24 quantities, 0 failing)"
    assert (tmp_path / "predict.txt").read_text() == output
    for deck in ("op", "amplify", "cycle"):
        assert (tmp_path / "run" / "autozero_amp" / f"slow_hot_{deck}" / "check.spice").is_file()
    assert ".lib cornerMOShv.lib mos_ss" in \
        (tmp_path / "run" / "autozero_amp" / "slow_hot_cycle" / "check.spice").read_text().splitlines()


@pytest.mark.parametrize("old, new, expected, worst", [
    ("tt device MP1 gm", "tt device MP1 gm 8.82e-04 S",
     "autozero_amp core op, tt, gm MP1: predicted 0.000882 S, simulated 0.0007 S, ratio 1.260: FAIL",
     "autozero_amp worst gm: ratio 1.260 at autozero_amp core op, tt, gm MP1: FAIL"),
    ("tt device MN6 id", "tt device MN6 id 2.96e-05 A",
     "autozero_amp core op, tt, id MN6: predicted 2.96e-05 A, simulated 4e-05 A, ratio 0.740: FAIL",
     "autozero_amp worst id: ratio 0.740 at autozero_amp core op, tt, id MN6: FAIL"),
    ("tt figure bandwidth_mhz", "tt figure bandwidth_mhz 2.52 MHz",
     "autozero_amp amplify, tt, bandwidth_mhz: predicted 2.52 MHz, simulated 2 MHz, ratio 1.260: FAIL",
     "autozero_amp worst bandwidth: ratio 1.260 at autozero_amp amplify, tt, bandwidth_mhz: FAIL"),
    ("tt figure idd_ua", "tt figure idd_ua 162.8 uA",
     "autozero_amp cycle, tt, idd_ua: predicted 162.8 uA, simulated 220 uA, ratio 0.740: FAIL",
     "autozero_amp worst idd: ratio 0.740 at autozero_amp cycle, tt, idd_ua: FAIL"),
    ("slow_hot figure gain_db", "slow_hot figure gain_db 42.0074 dB",
     "autozero_amp amplify, slow_hot, gain_db: predicted 42.01 dB, simulated 40 dB, ratio 1.260 in V/V: FAIL",
     "autozero_amp worst gain: ratio 1.260 at autozero_amp amplify, slow_hot, gain_db: FAIL"),
    ("slow_hot figure gain_db", "slow_hot figure gain_db 37.3846 dB",
     "autozero_amp amplify, slow_hot, gain_db: predicted 37.38 dB, simulated 40 dB, ratio 0.740 in V/V: FAIL",
     "autozero_amp worst gain: ratio 0.740 at autozero_amp amplify, slow_hot, gain_db: FAIL"),
], ids=["device high", "device low", "figure high", "figure low", "gain high", "gain low"])
def test_autozero_past_the_tolerance_fails(fake, autozero_check, tmp_path, old, new, expected, worst):
    status, output = autozero_check(autozero_predict=variant(tmp_path, AUTOZERO_GOOD, old, new))
    assert status == 1
    lines = output.splitlines()
    assert expected in lines
    assert worst in lines
    assert lines[-1] == "predict: FAIL (24 quantities, 1 failing)"


@pytest.mark.parametrize("old, new, expected", [
    ("tt device MN7 gm", "tt device MN7 gm 3.78e-04 S",
     "autozero_amp buffer op, tt, gm MN7: predicted 0.000378 S, simulated 0.0003 S, ratio 1.260: FAIL"),
    ("tt figure idd_ua", "tt figure idd_ua 37 uA",
     "autozero_amp buffer op, tt, idd_ua: predicted 37 uA, simulated 50 uA, ratio 0.740: FAIL"),
], ids=["device high", "current low"])
def test_buffer_past_the_tolerance_fails(fake, autozero_check, tmp_path, old, new, expected):
    status, output = autozero_check(buffer_predict=variant(tmp_path, AUTOZERO_BUFFER, old, new))
    assert status == 1
    assert expected in output.splitlines()


# The core's rows come before the buffer's, so each order of the two gm ratios is tried.
@pytest.mark.parametrize("core, buffer, expected", [
    (1.2, 0.7, "ratio 0.700 at autozero_amp buffer op, tt, gm MN7"),
    (0.7, 1.2, "ratio 0.700 at autozero_amp core op, tt, gm MP1"),
    (1.3, 0.8, "ratio 1.300 at autozero_amp core op, tt, gm MP1"),
    (0.8, 1.3, "ratio 1.300 at autozero_amp buffer op, tt, gm MN7"),
], ids=["low after high", "low before high", "high before low", "high after low"])
def test_autozero_worst_is_furthest_from_one(fake, autozero_check, tmp_path, core, buffer, expected):
    (tmp_path / "core").mkdir()
    (tmp_path / "buffer").mkdir()
    status, output = autozero_check(
        autozero_predict=variant(tmp_path / "core", AUTOZERO_GOOD, "tt device MP1 gm",
                                 f"tt device MP1 gm {7e-4 * core!r} S"),
        buffer_predict=variant(tmp_path / "buffer", AUTOZERO_BUFFER, "tt device MN7 gm",
                               f"tt device MN7 gm {3e-4 * buffer!r} S"))
    assert status == 1
    assert f"autozero_amp worst gm: {expected}: FAIL" in output.splitlines()


@pytest.mark.parametrize("option, source, old, new, expected", [
    ("autozero_predict", AUTOZERO_GOOD, "tt device MN6 id", None,
     "autozero_amp core op, tt, id MN6: simulated 4e-05 A, no prediction: FAIL"),
    ("autozero_predict", AUTOZERO_GOOD, "slow_hot figure bandwidth_mhz", None,
     "autozero_amp amplify, slow_hot, bandwidth_mhz: simulated 2 MHz, no prediction: FAIL"),
    ("autozero_predict", AUTOZERO_GOOD, "tt device MN6 gds", "tt device MP9 gm 5e-05 S",
     "autozero_amp core op, tt, gm MP9: predicted 5e-05 S, no simulated value: FAIL"),
    ("buffer_predict", AUTOZERO_BUFFER, "tt figure idd_ua", None,
     "autozero_amp buffer op, tt, idd_ua: simulated 50 uA, no prediction: FAIL"),
    ("buffer_predict", AUTOZERO_BUFFER, "slow_hot device MP1 gm", None,
     "autozero_amp buffer op, slow_hot, gm MP1: simulated 0.0002 S, no prediction: FAIL"),
    ("buffer_predict", AUTOZERO_BUFFER, "tt device MP1 id", "fast_cold device MP1 id 1e-05 A",
     "vref_buffer, predictions at fast_cold, a corner the limits do not hold (fast_cold is no corner of the limits "
     "and no crossing PROCESS_VDDV_TEMPC_PASSIVES): FAIL"),
    ("autozero_predict", AUTOZERO_GOOD, "tt figure bandwidth_mhz", "tt figure bandwidth_mhz 2.2",
     "autozero_amp: cannot check: "),
    ("autozero_predict", AUTOZERO_GOOD, "tt figure bandwidth_mhz", "tt figure bandwidth_mhz two MHz",
     "unparsed value two: FAIL"),
    ("buffer_predict", AUTOZERO_BUFFER, "end", None, "no end line (truncated): FAIL"),
    ("buffer_predict", AUTOZERO_BUFFER, "block", "block two_stage_opamp",
     "predictions for two_stage_opamp, expected vref_buffer: FAIL"),
], ids=["device", "figure", "device not in the netlist", "buffer current", "buffer device", "corner not in the limits",
        "short line", "value", "truncated", "other block"])
def test_autozero_faulty_predictions_fail(fake, autozero_check, tmp_path, option, source, old, new, expected):
    status, output = autozero_check(**{option: variant(tmp_path, source, old, new)})
    assert status == 1
    assert expected in output


def test_autozero_corner_missing_from_the_buffer_fails(fake, autozero_check, tmp_path):
    kept = [line for line in AUTOZERO_BUFFER.read_text().splitlines(keepends=True) if not line.startswith("slow_hot ")]
    (tmp_path / "buffer.predict").write_text("".join(kept))
    status, output = autozero_check(buffer_predict=tmp_path / "buffer.predict")
    assert status == 1
    lines = output.splitlines()
    assert "vref_buffer, slow_hot: no predictions: FAIL" in lines
    assert "autozero_amp buffer op, slow_hot, gm MN7: simulated 0.0003 S, no prediction: FAIL" in lines


@pytest.mark.parametrize("variable, output, expected", [
    ("PREDICT_CORE_OUTPUT", "predict_ngspice_op.out",
     "autozero_amp op, tt: cannot run: no ngspice value of -i(vbuffer), i(vbufbias), "
     "@n.xcore.xmp1.nsg13_hv_pmos[gm] and more: FAIL"),
    ("PREDICT_CYCLE_OUTPUT", "predict_autozero_amplify.out",
     "autozero_amp cycle, tt: cannot run: no ngspice value of idd_ua: FAIL"),
    ("PREDICT_AMPLIFY_OUTPUT", "predict_autozero_garbled.out",
     "autozero_amp amplify, tt: cannot run: unparsed ngspice line: bandwidth_mhz = 2.0000gain_db = 4.000000e+01: FAIL"),
    ("PREDICT_AMPLIFY_OUTPUT", "predict_autozero_error.out",
     "autozero_amp amplify, slow_hot: cannot run: ngspice reported an error"),
], ids=["missing core values", "missing figure", "garbled", "error line"])
def test_autozero_faulty_ngspice_output_fails(fake, autozero_check, variable, output, expected):
    fake.setenv(variable, str(CASES / output))
    status, found = autozero_check()
    assert status == 1
    assert expected in found
    assert found.splitlines()[-1].startswith("predict: FAIL")


def test_autozero_ngspice_exit_fails(fake, autozero_check):
    fake.setenv("PREDICT_STATUS", "1")
    status, output = autozero_check()
    assert status == 1
    lines = output.splitlines()
    for deck in ("op", "amplify", "cycle"):
        assert any(line.startswith(f"autozero_amp {deck}, tt: cannot run: ngspice exited 1") for line in lines)
    assert lines[-1] == "predict: FAIL (0 quantities, 0 failing)"


@pytest.mark.parametrize("name", ["autozero_predict", "buffer_predict", "autozero_netlist", "amplify", "cycle",
                                  "autozero_limits"])
def test_autozero_missing_file_fails(fake, autozero_check, tmp_path, name):
    status, output = autozero_check(**{name: tmp_path / "missing"})
    assert status == 1
    assert f"cannot read {tmp_path / 'missing'}" in output
    assert output.splitlines()[-1] == "predict: FAIL (0 quantities, 0 failing)"


@pytest.mark.parametrize("old, new, message", [
    (".subckt vref_buffer", ".subckt vref_buffer INP INN OUT IBIAS VDD VSS", "ports INP INN OUT"),
    (".subckt autozero_core", ".subckt autozero_core INP INN HOLDO HOLDR OUT IBIAS VDD VSS",
     "autozero_core has the ports"),
    (".subckt vref_buffer", ".subckt buffer INN INP OUT IBIAS VDD VSS", "no subcircuit vref_buffer"),
    ("XR2_0", "XR2_0 TAP R2_1 VSS rhigh w=1u l=30.87u m=1 b=0", "a feedback unit that is no rppd"),
], ids=["buffer ports", "core ports", "no buffer", "feedback unit"])
def test_autozero_faulty_netlist_fails(fake, autozero_check, tmp_path, old, new, message):
    status, output = autozero_check(autozero_netlist=variant(tmp_path, AUTOZERO_NETLIST, old, new))
    assert status == 1
    assert f"autozero_amp schematic: cannot check: {tmp_path / AUTOZERO_NETLIST.name}" in output
    assert message in output


def test_core_deck_takes_the_feedback_units_of_the_netlist(fake, autozero_check, tmp_path):
    status, output = autozero_check(autozero_netlist=variant(tmp_path, AUTOZERO_NETLIST, "XR1_0", None))
    assert status == 0, output
    deck = (tmp_path / "run" / "autozero_amp" / "tt_op" / "check.spice").read_text().splitlines()
    assert [line.split()[0] for line in deck if line.startswith("XR")] == ["XR2_0", "XR2_1", "XR1_1"]


def test_no_extracted_source_of_the_autozero_amplifier(fake, autozero_check):
    status, output = autozero_check("--only", "extracted")
    assert status == 1
    assert output.splitlines() == ["autozero_amp: no extracted source: FAIL", "predict: FAIL (0 quantities, 0 failing)"]


# both blocks in one report
def test_both_blocks_in_one_report(fake, check, check_all, tmp_path):
    _, alone = check()
    status, output = check_all()
    assert status == 0, output
    lines = output.splitlines()
    opamp = alone.splitlines()[:-1]
    assert lines[:len(opamp)] == opamp
    assert lines[len(opamp)].startswith("autozero_amp core op, tt, gm MP1: ")
    assert lines[-1] == "predict: PASS (97 quantities, 0 failing)"
    assert sum(line.startswith("predict: ") for line in lines) == 1
    assert (tmp_path / "predict.txt").read_text() == output


def test_one_failing_block_fails_both(fake, check_all, tmp_path):
    status, output = check_all(amplify=tmp_path / "missing")
    assert status == 1
    lines = output.splitlines()
    assert "schematic op, tt, gm MP1: predicted 0.000248 S, simulated 0.0002 S, ratio 1.240: pass" in lines
    assert lines[-1] == "predict: FAIL (73 quantities, 0 failing)"


def test_block_for_working(check):
    with pytest.raises(SystemExit) as stop:
        check("--block", "nokit")
    assert stop.value.code == 2


# real operating point at tt: a stand-in prediction of ngspice's own values holds, one gm 1.3 times off does not
def test_operating_point_of_the_netlist(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: build it with 'make netlists'"
    name, devices = predict.read_netlist(NETLIST)
    corner = predict.read_limits(LIMITS)[0]
    assert corner["name"] == "tt"
    text, names = predict.op_deck(NETLIST, name, devices, corner)
    simulated = predict.op_figures(predict.parse(predict.run_ngspice(tmp_path / "tt_op", text), names), devices)

    def held(scale):
        lines = ["block two_stage_opamp"]
        for (device, quantity), value in simulated.items():
            factor = scale if (device, quantity) == ("MP1", "gm") else 1.0
            if device:
                lines.append(f"tt device {device} {quantity} {value * factor!r} {predict.DEVICE_UNITS[quantity]}")
            else:
                lines.append(f"tt figure {quantity} {value!r} {predict.FIGURE_UNITS[quantity]}")
        (tmp_path / "standin.predict").write_text("\n".join(lines + ["end"]) + "\n")
        _, predictions = predict.read_predict(tmp_path / "standin.predict")
        return predict.compare("schematic op", "tt", predict.at_corner(predictions, "tt", predict.OP_QUANTITIES),
                               simulated)

    rows = held(1.0)
    assert len(rows) == 2 * len(devices) + 1
    assert all(compared.passed and compared.ratio == 1.0 for compared in rows)
    failing = [(compared.device, compared.quantity, compared.ratio) for compared in held(1.3) if not compared.passed]
    assert failing == [("MP1", "gm", pytest.approx(1.3))]


# real offset bench: eight seeds run apart, and the first as scripts/plain.sh runs it
def test_offset_bench_for_eight_seeds(tmp_path):
    assert OFFSET.is_file(), f"no {OFFSET.relative_to(ROOT)}: build it with 'make netlists'"
    results = predict.offsets(OFFSET.read_text(), range(1001, 1009), tmp_path / "run", 4)
    assert all(isinstance(value, float) for value in results.values()), results
    assert len(set(results.values())) == 8

    plain = subprocess.run(["bash", str(ROOT / "scripts" / "plain.sh"), str(OFFSET), str(tmp_path / "plain"), "1001"],
                           capture_output=True, text=True, timeout=60)
    assert plain.returncode == 0, plain.stderr
    assert predict.parse(plain.stdout, ["vos_mv"])["vos_mv"] == results[1001]


# narrow devices: 10% for MNC's gm and the output devices' id
@pytest.mark.parametrize("device, quantity, factor, passes", [
    ("MNC", "gm", 1.11, False), ("MNC", "gm", 0.89, False), ("MNC", "gm", 1.09, True), ("MNC", "gm", 0.91, True),
    ("MN7", "id", 1.11, False), ("MP6", "id", 0.89, False), ("MN7", "id", 0.91, True), ("MP6", "id", 1.09, True),
    ("MNC", "id", 1.11, True), ("MN7", "gm", 0.89, True),
])
def test_narrow_devices_at_their_tolerance(device, quantity, factor, passes):
    [compared] = predict.compare("schematic op", "tt", {(device, quantity): 2e-5 * factor},
                                 {(device, quantity): 2e-5}, tight=predict.NARROW)
    assert compared.passed is passes
    assert compared.ratio == pytest.approx(factor)


def test_narrow_device_missing_on_both_sides_fails():
    rows = predict.compare("schematic op", "tt", {("MP1", "gm"): 2e-4}, {("MP1", "gm"): 2e-4}, predict.NARROW,
                           predict.NARROW)
    assert [(row.device, row.quantity, row.passed) for row in rows] == [
        ("MNC", "gm", False), ("MN7", "id", False), ("MP6", "id", False), ("MP1", "gm", True)]


@pytest.mark.parametrize("ratios, expected", [
    ((0.93, 1.08), "ratio 1.080 at schematic op, slow_hot, id MN7: pass"),
    ((1.08, 0.93), "ratio 1.080 at schematic op, tt, id MN7: pass"),
    ((0.89, 1.05), "ratio 0.890 at schematic op, tt, id MN7: FAIL"),
    ((1.05, 0.89), "ratio 0.890 at schematic op, slow_hot, id MN7: FAIL"),
], ids=["high last", "high first", "failing first", "failing last"])
def test_worst_of_the_narrow_devices(ratios, expected):
    rows = []
    for corner, factor in zip(("tt", "slow_hot"), ratios):
        rows += predict.compare("schematic op", corner, {("MN7", "id"): factor, ("MP1", "gm"): 1.2},
                                {("MN7", "id"): 1.0, ("MP1", "gm"): 1.0}, tight=predict.NARROW)
    lines = predict.summary(rows)
    assert lines[-1] == f"worst of the narrow devices (held to 10%): {expected}"
    assert "worst gm: ratio 1.200 at schematic op, tt, gm MP1: pass" in lines


def test_narrow_device_past_its_tolerance_fails_the_op_amp(fake, check, tmp_path):
    status, output = check(predict=variant(tmp_path, GOOD, "tt device MN7 id", "tt device MN7 id 9.4e-05 A"))
    assert status == 1
    lines = output.splitlines()
    assert ("schematic op, tt, id MN7: predicted 9.4e-05 A, simulated 8.5e-05 A, ratio 1.106 (held to 10%): FAIL"
            in lines)
    assert "worst of the narrow devices (held to 10%): ratio 1.106 at schematic op, tt, id MN7: FAIL" in lines
    assert "worst id: ratio 1.106 at schematic op, tt, id MN7: FAIL" not in lines


def test_op_amp_without_mnc_fails(fake, check, tmp_path):
    status, output = check(netlist=variant(tmp_path, CASE_NETLIST, "XMNC", None))
    assert status == 1
    assert "schematic op, tt, gm MNC: predicted 2.4e-05 S, no simulated value: FAIL" in output.splitlines()


# the op-amp with a wide output stage
def test_variant_inputs_pass(fake, variant_check, tmp_path):
    status, output = variant_check()
    assert status == 0, output
    lines = output.splitlines()
    assert ("two_stage_opamp_wide_output op, tt, gm MNC: predicted 2.3e-05 S, simulated 2.5e-05 S, ratio 0.920 "
            "(held to 10%): pass") in lines
    assert ("two_stage_opamp_wide_output op, tt, id MP6: predicted 7.9e-05 A, simulated 8.5e-05 A, ratio 0.929 "
            "(held to 10%): pass") in lines
    assert ("two_stage_opamp_wide_output ac, slow_hot, ugf_mhz vs gbw: predicted 18 MHz, simulated 20 MHz, "
            "ratio 0.900: pass") in lines
    assert ("two_stage_opamp_wide_output slew_v_us: not compared: the variant has no layout, so no extracted slew "
            "rate") in lines
    assert ("two_stage_opamp_wide_output worst of the narrow devices (held to 10%): ratio 0.920 at "
            "two_stage_opamp_wide_output op, tt, gm MNC: pass") in lines
    assert "two_stage_opamp_wide_output worst gm: ratio 1.100 at two_stage_opamp_wide_output op, tt, gm MN3: pass" \
        in lines
    assert lines[-1] == "predict: PASS (28 quantities, 0 failing)"

    # the copy of the schematic with its symbol, the netlist and the ac deck with the variant's cell
    build = tmp_path / "variant"
    assert (build / "design" / "predict_variant.sym").is_file()
    assert (build / "netlist" / "two_stage_opamp.spice").read_text() == CASE_NETLIST.read_text()
    deck = (tmp_path / "run" / "two_stage_opamp_wide_output" / "tt_ac" / "check.spice").read_text()
    assert "XMP6 OUT N2 VDD VDD sg13_hv_pmos w=70u l=0.5u ng=7 m=1" in deck.splitlines()
    assert deck.count(".subckt two_stage_opamp ") == 1


@pytest.mark.parametrize("old, new, expected", [
    ("tt device MNC gm", "tt device MNC gm 2.23e-05 S",
     "two_stage_opamp_wide_output op, tt, gm MNC: predicted 2.23e-05 S, simulated 2.5e-05 S, ratio 0.892 "
     "(held to 10%): FAIL"),
    ("slow_hot device MP6 id", "slow_hot device MP6 id 9.4e-05 A",
     "two_stage_opamp_wide_output op, slow_hot, id MP6: predicted 9.4e-05 A, simulated 8.5e-05 A, ratio 1.106 "
     "(held to 10%): FAIL"),
    ("tt device MP1 gm", "tt device MP1 gm 2.52e-04 S",
     "two_stage_opamp_wide_output op, tt, gm MP1: predicted 0.000252 S, simulated 0.0002 S, ratio 1.260: FAIL"),
    ("tt figure pm_deg", "tt figure pm_deg 59 deg",
     "two_stage_opamp_wide_output ac, tt, pm_deg: predicted 59 deg, simulated 80 deg, ratio 0.738: FAIL"),
    ("tt device MN7 id", None,
     "two_stage_opamp_wide_output op, tt, id MN7: simulated 8.5e-05 A, no prediction: FAIL"),
], ids=["MNC gm low", "MP6 id high", "other device past 25%", "figure past 25%", "narrow quantity missing"])
def test_variant_past_the_tolerance_fails(fake, variant_check, tmp_path, old, new, expected):
    fake.setenv("PREDICT_VARIANT_PREDICT", str(variant(tmp_path, VARIANT_PREDICT, old, new)))
    status, output = variant_check()
    assert status == 1
    assert expected in output.splitlines()


@pytest.mark.parametrize("variable, value, expected", [
    ("PREDICT_GIMSIZE_FAILURE", "the specification is not met",
     "gimsize size two_stage_opamp_wide_output.tcl exited 1: gimsize: the specification is not met"),
    ("PREDICT_GIMSIZE_SILENT", "1", "gimsize size two_stage_opamp_wide_output.tcl wrote no "),
    ("PREDICT_XSCHEM_SILENT", "1", "xschem wrote no "),
], ids=["gimsize fails", "no sizing files", "no netlist"])
def test_variant_tool_that_fails(fake, variant_check, variable, value, expected):
    fake.setenv(variable, value)
    status, output = variant_check()
    assert status == 1
    assert output.startswith(f"two_stage_opamp_wide_output: cannot check: {expected}")
    assert output.splitlines()[0].endswith(": FAIL")


@pytest.mark.parametrize("tool", ["GIMSIZE", "XSCHEM"])
def test_variant_missing_tool_fails(fake, variant_check, tmp_path, tool):
    fake.setattr(predict, tool, tmp_path / "missing")
    status, output = variant_check()
    assert status == 1
    assert f"cannot start {'gimsize' if tool == 'GIMSIZE' else 'xschem'}" in output
    assert f"{tmp_path / 'missing'} is missing: FAIL" in output


@pytest.mark.parametrize("name, expected", [
    ("variant_spec", "cannot read "),
    ("schematic", "cannot set up "),
    ("limits", "cannot read "),
    ("ac", "cannot read "),
])
def test_variant_missing_file_fails(fake, variant_check, tmp_path, name, expected):
    status, output = variant_check(**{name: tmp_path / "missing.sch"})
    assert status == 1
    assert output.startswith(f"two_stage_opamp_wide_output: cannot check: {expected}")


def test_variant_without_its_symbol_fails(fake, variant_check, tmp_path):
    schematic = tmp_path / "alone.sch"
    schematic.write_text(VARIANT_SCHEMATIC.read_text())
    status, output = variant_check(schematic=schematic)
    assert status == 1
    assert "alone.sym" in output


@pytest.mark.parametrize("old, new, expected", [
    ("tt figure pm_deg", "tt figure pm_deg 78", "unparsed line"),
    ("block", "block two_stage_opamp_wide_output", "predictions are for two_stage_opamp_wide_output"),
    ("end", None, "no end line"),
], ids=["unparsed line", "other block", "truncated"])
def test_variant_garbled_predictions_fail(fake, variant_check, tmp_path, old, new, expected):
    fake.setenv("PREDICT_VARIANT_PREDICT", str(variant(tmp_path, VARIANT_PREDICT, old, new)))
    status, output = variant_check()
    assert status == 1
    assert output.startswith("two_stage_opamp_wide_output: cannot check: ")
    assert expected in output


def test_variant_garbled_netlist_fails(fake, variant_check, tmp_path):
    fake.setenv("PREDICT_VARIANT_NETLIST", str(variant(tmp_path, CASE_NETLIST, ".ends", None)))
    status, output = variant_check()
    assert status == 1
    assert "no .ends: FAIL" in output


def test_variant_garbled_ngspice_output_fails(fake, variant_check):
    fake.setenv("PREDICT_OP_OUTPUT", str(CASES / "predict_ngspice_garbled.out"))
    status, output = variant_check()
    assert status == 1
    assert "two_stage_opamp_wide_output op, tt: cannot run: " in output


def test_ac_deck_takes_the_variant_cell():
    template = CASE_AC.read_text()
    deck = predict.with_cell(template, CASE_NETLIST.read_text(), "two_stage_opamp").splitlines()
    assert "XMNC N2 VCN N1 VSS sg13_hv_nmos w=0.89u l=1u ng=1 m=1" in deck
    assert deck.count(".ends") == 1
    assert deck[:9] == template.splitlines()[:9]
    assert deck[-5:] == template.splitlines()[-5:]


@pytest.mark.parametrize("source, old, new, expected", [
    (CASE_AC, ".subckt", "* no cell", "the ac deck holds the subcircuit two_stage_opamp 0 times"),
    (CASE_AC, ".ends", "* no end", "the ac deck: the subcircuit two_stage_opamp has no .ends"),
    (CASE_NETLIST, ".subckt", ".subckt other INN INP OUT IBIAS VDD VSS", "the variant's netlist holds the subcircuit"),
], ids=["deck without the cell", "deck without .ends", "netlist of another cell"])
def test_ac_deck_without_the_cell_fails(tmp_path, source, old, new, expected):
    texts = {CASE_AC: CASE_AC.read_text(), CASE_NETLIST: CASE_NETLIST.read_text()}
    texts[source] = variant(tmp_path, source, old, new).read_text()
    with pytest.raises(predict.CheckError, match=expected):
        predict.with_cell(texts[CASE_AC], texts[CASE_NETLIST], "two_stage_opamp")


# real gimsize and xschem: the variant's sizes reach its netlist
def test_variant_is_sized_written_and_netlisted(tmp_path):
    options = argparse.Namespace(variant_spec=ROOT / "specs" / "two_stage_opamp_wide_output.tcl",
                                 schematic=ROOT / "design" / "two_stage_opamp.sch", tables=ROOT / "build" / "tables",
                                 variant_build=tmp_path / "variant")
    predictions, netlist = predict.build_variant(options)
    sizes = {line.split()[1]: dict(pair.split("=") for pair in line.split()[2:])
             for line in (tmp_path / "variant" / "sizing" / "two_stage_opamp.sizes").read_text().splitlines()
             if line.startswith("instance ")}
    drawn = {words[0][1:]: dict(word.split("=") for word in words[6:] if "=" in word)
             for words in (line.split() for line in netlist.read_text().splitlines()) if words and words[0] in
             ("XMNC", "XMN7", "XMP6")}
    for device in ("MNC", "MN7", "MP6"):
        assert {key: drawn[device][key] for key in ("w", "l", "ng")} == sizes[device], device
    assert predict.read_predict(predictions)[0] == "two_stage_opamp"
    assert predict.read_netlist(netlist)[0] == "two_stage_opamp"
    assert (ROOT / "design" / "two_stage_opamp.sch").read_text() != (tmp_path / "variant" / "design" /
                                                                      "two_stage_opamp.sch").read_text()
