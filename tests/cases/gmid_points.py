#!/usr/bin/env python3
"""Writes gmid_points.csv beside this file: a seeded draw of gm/ID lookups for checks/lookups.py.

Each of the six sizing tables gets POINTS_PER_TABLE points at the table's 10 um finger: L log-uniform from 0.45 to
10 um, VDS uniform from 0.3 to 3 V, VSB uniform from 0 to 2 V but never within 0.05 V of a grid point, and gm/ID
uniform from 6 to 20 /V. A point whose gm/ID is above 0.85 of the peak that gimsize takes there
(gimsize::gmid::peak, the least of the peaks of the grid lines around it) is drawn again, because a lookup refuses a
gm/ID above the peak and ngspice's gm/ID near the peak is flat in VGS. The peak is read from the tables in
build/tables (or the folder given), and only decides which draws are kept.
"""

import math
import pathlib
import subprocess
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUT = HERE / "gmid_points.csv"
SEED = 14
POINTS_PER_TABLE = 15
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TABLES = (("tt", "27"), ("ss", "125"), ("ff", "-40"))
LENGTH = (0.45, 10.0)
VDS = (0.3, 3.0)
VSB = (0.0, 2.0)
VSB_GRID = (0.0, 0.5, 1.0, 1.5, 2.0)
VSB_CLEARANCE = 0.05
GMID = (6.0, 20.0)
PEAK_SHARE = 0.85


def candidate(generator):
    length = math.exp(generator.uniform(math.log(LENGTH[0]), math.log(LENGTH[1])))
    vds = generator.uniform(*VDS)
    while True:
        vsb = generator.uniform(*VSB)
        if min(abs(vsb - grid) for grid in VSB_GRID) >= VSB_CLEARANCE:
            break
    gmid = generator.uniform(*GMID)
    return round(length, 3), round(gmid, 2), round(vds, 3), round(vsb, 3)


def peaks(folder, device, corner, temperature, candidates):
    lines = [f"lappend auto_path {ROOT}", "package require gimsize",
             f"set table [gimsize::tables::open_table {folder} {device} {corner} {temperature}]"]
    for length, _, vds, vsb in candidates:
        lines.append(f"puts [lindex [gimsize::gmid::peak $table {length} {vds} {vsb}] 0]")
    result = subprocess.run(["tclsh"], input="\n".join(lines) + "\n", capture_output=True, text=True, check=False)
    if result.returncode != 0:
        sys.exit(f"gmid_points.py: gimsize failed: {result.stderr.strip()}")
    values = [float(line) for line in result.stdout.split()]
    if len(values) != len(candidates):
        sys.exit("gmid_points.py: gimsize gave the wrong number of peaks")
    return values


def main(arguments):
    folder = pathlib.Path(arguments[0]).resolve() if arguments else ROOT / "build" / "tables"
    generator = numpy.random.default_rng(SEED)
    rows = []
    for device in DEVICES:
        for corner, temperature in TABLES:
            kept = []
            while len(kept) < POINTS_PER_TABLE:
                candidates = [candidate(generator) for _ in range(POINTS_PER_TABLE)]
                for point, peak in zip(candidates, peaks(folder, device, corner, temperature, candidates)):
                    if point[1] <= PEAK_SHARE * peak and len(kept) < POINTS_PER_TABLE:
                        kept.append(point)
            rows += [(device, corner, temperature) + point for point in kept]

    lines = [f"# written by tests/cases/gmid_points.py, seed {SEED}, {POINTS_PER_TABLE} points a table",
             "device,corner,temperature,length,gmid,vds,vsb"]
    lines += [",".join(str(value) for value in row) for row in rows]
    temporary = OUTPUT.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.rename(OUTPUT)
    print(f"{OUTPUT}: {len(rows)} points")


if __name__ == "__main__":
    main(sys.argv[1:])
