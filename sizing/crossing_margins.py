#!/usr/bin/env python3
"""Phase margin of the op-amp's ac bench at the nine crossings that the sizing holds (every process and supply at
125 C with bcs passives), on the netlist given: the schematic's or the one that signoff extracted.

usage: build/venv/bin/python sizing/crossing_margins.py NETLIST RUNDIR
"""

import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import predict  # noqa: E402

CORNERS = [dict(name=f"{process}_{vdd}V_125C_bcs", process=process, vdd=vdd, temp=125, res="bcs", cap="bcs")
           for process in ("tt", "ss", "ff") for vdd in (3.0, 3.3, 3.6)]


def deck(template, corner, netlist):
    # the schematic's subcircuit out, the netlist given in its place
    text = re.sub(r"(?ms)^\.subckt two_stage_opamp .*?^\.ends\n", "", template)
    if ".subckt two_stage_opamp" in text:
        raise SystemExit("the ac deck holds the op-amp twice")
    lines = predict.bench_deck(text, corner, "ac").rstrip("\n").splitlines()
    if lines[-1].strip().lower() != ".end":
        raise SystemExit("the ac deck does not end in .end")
    return "\n".join(lines[:-1] + [f".include {netlist}", ".end"]) + "\n"


def run(template, corner, netlist, rundir):
    folder = rundir / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")).read_text())
    (folder / "ac.spice").write_text(deck(template, corner, netlist))
    result = subprocess.run(["ngspice", "-b", "ac.spice"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={"PDK": "ihp-sg13g2", "PDK_ROOT": "/opt/pdk", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = re.search(r"^pm_deg\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise SystemExit(f"{corner['name']}: no pm_deg (see {folder})")
    return corner["name"], float(found.group(1))


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    netlist = pathlib.Path(arguments[0]).resolve()
    rundir = pathlib.Path(arguments[1])
    template = (ROOT / "build" / "benches" / "two_stage_opamp" / "ac.spice").read_text()
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        margins = list(pool.map(lambda corner: run(template, corner, netlist, rundir), CORNERS))
    for name, margin in margins:
        print(f"{name:18s} {margin:7.2f} deg")
    name, margin = min(margins, key=lambda pair: pair[1])
    print(f"least: {margin:.2f} deg at {name}")


if __name__ == "__main__":
    main(sys.argv[1:])
