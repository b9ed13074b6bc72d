"""The benches' measurements, run on a stand-in op-amp whose figures are known by hand."""

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "standin_opamp.spice")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
BOLTZMANN = 1.380649e-23


def standin(**parameters):
    with open(STANDIN) as source:
        text = source.read()
    for name, value in parameters.items():
        text, count = re.subn(r"(?<=\s)%s=\S+" % name, "%s=%s" % (name, value), text, count=1)
        assert count == 1, name
    return text


def run_bench(bench, tmp_path, **parameters):
    """Runs build/benches/two_stage_opamp/BENCH.spice with the stand-in in place of the op-amp; returns its figures."""
    deck = os.path.join(ROOT, "build", "benches", "two_stage_opamp", bench + ".spice")
    with open(deck) as source:
        lines = source.read().splitlines()
    kept = []
    inside = False
    for line in lines:
        if re.match(r"\s*\.subckt\s+two_stage_opamp\b", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends\b", line, re.I):
            inside = False
            continue
        if inside or re.match(r"\s*\.lib\s", line, re.I):
            continue
        kept.append(line)
    assert not inside, "no .ends after the cell in " + deck
    kept.insert(1, standin(**parameters))
    path = tmp_path / (bench + ".spice")
    path.write_text("\n".join(kept) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_op_supply_current(tmp_path):
    figures = run_bench("op", tmp_path, iq="90u")
    assert figures["idd_ua"] == pytest.approx(100.0, rel=0.005)


def test_op_supply_current_just_past_limit(tmp_path):
    figures = run_bench("op", tmp_path, iq="190.5u")
    assert figures["idd_ua"] > 200


def test_ac_gain_bandwidth_margin(tmp_path):
    figures = run_bench("ac", tmp_path)
    # two poles at 1 kHz and 10 MHz, a0 = 1e4: unity where u^2 (1 + u^2) = 1, u = f / 10 MHz
    unity = 10e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(unity / 10e6)), abs=0.5)
    assert figures["cmrr_db"] == pytest.approx(80.0, abs=0.5)
    assert figures["psrr_db"] == pytest.approx(70.0, abs=0.5)


def test_ac_margin_falls_with_second_pole(tmp_path):
    low = run_bench("ac", tmp_path, f2="5meg")
    high = run_bench("ac", tmp_path, f2="20meg")
    assert low["pm_deg"] < high["pm_deg"]
    assert low["gbw_mhz"] < high["gbw_mhz"]


def test_ac_no_unity_crossing_gives_no_figure(tmp_path):
    figures = run_bench("ac", tmp_path, a0="0.5")
    assert "gbw_mhz" not in figures
    assert "pm_deg" not in figures


@pytest.mark.parametrize("rise, fall", [("10u", "20u"), ("20u", "10u")])
def test_step_takes_lesser_slew(tmp_path, rise, fall):
    # second pole at 100 MHz, so that the output follows the ramp within 2 ns
    figures = run_bench("step", tmp_path, a0="1e5", f2="100meg", irise=rise, ifall=fall)
    assert figures["slew_v_us"] == pytest.approx(10.0, rel=0.01)


def test_step_dead_output_gives_no_figure(tmp_path):
    figures = run_bench("step", tmp_path, a0="1e5", irise="1p", ifall="1p")
    assert "slew_v_us" not in figures


@pytest.mark.parametrize("low, high", [(0.2, 0.25), (0.25, 0.2)])
def test_swing_ends(tmp_path, low, high):
    figures = run_bench("swing", tmp_path, lo=low, hi=high)
    assert figures["low_v"] == pytest.approx(low, abs=0.005)
    assert figures["high_headroom_v"] == pytest.approx(high, abs=0.005)


def test_swing_just_past_limit(tmp_path):
    figures = run_bench("swing", tmp_path, lo=0.31, hi=0.31)
    assert figures["low_v"] > 0.3
    assert figures["high_headroom_v"] > 0.3


@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3])
def test_offset_sign_and_size(tmp_path, offset):
    figures = run_bench("offset", tmp_path, a0="1e6", vos=offset)
    # unity-gain buffer: out = (in + vos) a0 / (1 + a0)
    expected = ((1.65 + offset) * 1e6 / (1 + 1e6) - 1.65) * 1e3
    assert figures["vos_mv"] == pytest.approx(expected, rel=0.005)


def test_noise_of_input_resistor(tmp_path):
    figures = run_bench("noise", tmp_path, a0="1e6", rn="10k")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3) * 1e9
    assert figures["vn_10k_nv"] == pytest.approx(expected, rel=0.01)
