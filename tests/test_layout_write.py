"""A failed layout run leaves no half-written view, and an older view stays as it was."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "two_stage_opamp.spice"
SCRIPT = ROOT / "layout" / "two_stage_opamp.py"


def draw(netlist, gds, lef):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    return subprocess.run(["klayout", "-zz", "-rd", f"netlist={netlist}", "-rd", f"gds={gds}", "-rd", f"lef={lef}",
                           "-r", str(SCRIPT)], capture_output=True, text=True, timeout=300, env=environment)


def uneven_capacitors(tmp_path):
    text, count = re.subn(r"^(XC3 .*?)w=17\.5u", r"\1w=17u", NETLIST.read_text(), count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "uneven.spice"
    path.write_text(text)
    return path


def test_good_netlist_writes_both(tmp_path):
    result = draw(NETLIST, tmp_path / "out.gds", tmp_path / "out.lef")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.gds", "out.lef"]


def test_failed_run_writes_nothing(tmp_path):
    netlist = uneven_capacitors(tmp_path)
    result = draw(netlist, tmp_path / "out.gds", tmp_path / "out.lef")
    assert result.returncode != 0
    assert "capacitor units differ" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["uneven.spice"]


def test_failed_run_keeps_older_views(tmp_path):
    netlist = uneven_capacitors(tmp_path)
    gds, lef = tmp_path / "out.gds", tmp_path / "out.lef"
    gds.write_bytes(b"older gds")
    lef.write_text("older lef")
    result = draw(netlist, gds, lef)
    assert result.returncode != 0
    assert (gds.read_bytes(), lef.read_text()) == (b"older gds", "older lef")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.gds", "out.lef", "uneven.spice"]
