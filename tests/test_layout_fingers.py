"""The op-amp layout takes its finger counts from the netlist, and refuses counts that its patterns cannot hold."""

import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "layout" / "two_stage_opamp.py"
CASES = HERE / "cases"
GROWN = CASES / "layout_opamp_grown.spice"
ODD = CASES / "layout_opamp_odd.spice"
sys.path.insert(0, str(HERE.parent / "layout"))

import netlist  # noqa: E402


def klayout(*arguments):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz"]
    for key, value in arguments[:-1]:
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(arguments[-1])]
    return subprocess.run(command, capture_output=True, text=True, timeout=300, env=environment)


def draw(netlist_path, folder):
    return klayout(("netlist", netlist_path), ("gds", folder / "out.gds"), ("lef", folder / "out.lef"), SCRIPT)


def census(netlist_path, folder):
    """Transistor arrays by row from the bottom up, left to right, with Cc units and resistors."""
    result = draw(netlist_path, folder)
    assert result.returncode == 0, result.stderr
    result = klayout(("gds", folder / "out.gds"), CASES / "layout_census.py")
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    rows = {}
    for array in found["transistors"]:
        rows.setdefault(array["y"], []).append(array)
    found["rows"] = [sorted(rows[y], key=lambda array: array["x"]) for y in sorted(rows)]
    return found


def resized(folder, sizes):
    """The grown case with other sizes: sizes maps a device to its new parameters."""
    text = GROWN.read_text()
    for name, parameters in sizes.items():
        for key, value in parameters.items():
            text, count = re.subn(rf"^(X{name} .*?) {key}=\S+", rf"\1 {key}={value}", text, count=1, flags=re.M)
            assert count == 1, (name, key)
    path = folder / "resized.spice"
    path.write_text(text)
    return path


def refused(tmp_path, sizes, *words):
    result = draw(resized(tmp_path, sizes), tmp_path)
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["resized.spice"]


def test_grown_netlist_fingers_follow_ng(tmp_path):
    ng = {name: device.fingers for name, device in netlist.read(GROWN).devices.items()}
    found = census(GROWN, tmp_path)
    nmos, bias, pair = ([array["fingers"] for array in row] for row in found["rows"])

    # dummies have one finger
    assert nmos == [1, ng["MN3"] + ng["MN4"], 1, ng["MN17"] + ng["MN9"], ng["MN12"] + ng["MB1"] + ng["MB2"], ng["MN7"]]
    assert bias == [ng["MP16"] + ng["MB3"] + ng["MP5"] + ng["MP8"], ng["MP15"], ng["MP6"], ng["MP10"], ng["MP11"],
                    ng["MPC"], ng["MN13"], ng["MN14"], ng["MNC"]]
    assert pair == [1, ng["MP1"] + ng["MP2"], 1]
    assert (ng["MP1"], ng["MN3"], ng["MP5"], ng["MP6"], ng["MN7"]) == (20, 4, 8, 7, 3)

    # MP1 takes its gate INN from above, MP2 its gate INP from below
    centroid = found["rows"][2][1]
    assert centroid["gates"] == "uudddduu" * 5
    assert (centroid["gates"].count("u"), centroid["gates"].count("d")) == (ng["MP1"], ng["MP2"])
    assert (centroid["widths"], centroid["lengths"]) == ([10.0], [2.0])
    output = found["rows"][1][2]
    assert (output["fingers"], output["widths"], output["lengths"]) == (7, [10.0], [0.5])

    assert found["capacitors"] == 7
    assert found["resistors"] == [{"width": 1.0, "length": 12.0}]


def test_odd_counts_start_a_new_diffusion(tmp_path):
    circuit = netlist.read(ODD)
    found = census(ODD, tmp_path)
    nmos, bias, pair = ([array["fingers"] for array in row] for row in found["rows"])

    # MB1 ends on IBIAS where MB2 needs VSS, and MB3 ends on VBP where MP5 needs VDD
    assert nmos == [1, 12, 1, 4, 2, 3, 5]
    assert bias == [5, 7, 1, 3, 1, 1, 1, 1, 1, 1]
    assert pair == [1, 16, 1]
    dummies = 2 + 2
    transistors = sum(device.fingers for device in circuit.devices.values() if device.kind in ("nmos", "pmos"))
    assert sum(nmos + bias + pair) == transistors + dummies
    assert found["rows"][2][1]["gates"] == "uudddduu" * 2
    assert found["capacitors"] == 3
    assert found["resistors"] == [{"width": 1.0, "length": 20.0}]


@pytest.mark.parametrize("count", [18, 10, 2])
def test_pair_not_a_multiple_of_four_is_refused(tmp_path, count):
    sizes = {name: {"w": f"{10 * count}u", "ng": count} for name in ("MP1", "MP2")}
    refused(tmp_path, sizes, "MP1 and MP2 form a common centroid", "a multiple of 4", f"MP1 ng={count} and MP2 ng={count}")


def test_unequal_pair_is_refused(tmp_path):
    sizes = {"MP1": {"w": "200u", "ng": 20}, "MP2": {"w": "160u", "ng": 16}}
    refused(tmp_path, sizes, "row pmos_pair", "need equal ng that is a multiple of 4", "MP1 ng=20 and MP2 ng=16")


def test_odd_mirror_is_refused(tmp_path):
    sizes = {name: {"w": "12u", "ng": 3} for name in ("MN3", "MN4")}
    refused(tmp_path, sizes, "row nmos", "MN3 and MN4", "a multiple of 2", "MN3 ng=3 and MN4 ng=3")


def test_other_finger_width_in_a_shared_array_is_refused(tmp_path):
    refused(tmp_path, {"MP5": {"w": "60u"}}, "row pmos_bias", "MB3 MP16 MP5 MP8 differ in finger width or length")
