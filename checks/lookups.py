#!/usr/bin/env python3
"""gimsize's lookups against ngspice at points off the grid: a seeded draw of gm/ID lookups, and lookups by VGS in
leakage at high VSB.

For each point of the draw (tests/cases/gmid_points.csv) gimsize gives VGS and ID/W at the gm/ID asked for, and a
fresh device at the same L, VDS and VSB is swept in VGS by 1 mV. The sweep gives the VGS where ngspice's gm/ID equals
the target, above its peak, and the ID/W and vth at the VGS that gimsize returned. Between sweep points gm/ID and vth
are taken as linear and ln(ID) as linear in VGS. ln(ID) curves by d(gm/ID)/dVGS, at most 1.7e3 /V^2 in these sweeps
where gm/ID is 5 to 25 /V, so over 1 mV ID is off by 0.02% at most. The draw passes where the median of the ID/W
errors' magnitudes is within 1%, the median of the VGS errors (gimsize less ngspice) within 0.5 mV and the median of
the vth errors' magnitudes within 0.1%. vth falls with VSB along a concave curve, so a blend that leaves the curve out
reads it low at nearly every point between VSB grid points (0.33% at the median before the cubic).

A leakage point is looked up by VGS (lookup_all) and compared with a fresh op at the point. Its gm/ID must not exceed
q/kT at the table's temperature and must be within 25% of ngspice's, and gm and fug within a factor of 2. The factor
is the lookup's ID error in weak inversion between two VSB points, up to +62% in the table check of the first
release, times the gm/ID tolerance (1.62 times 1.25). Anything that keeps a figure from being trusted fails: a
missing or garbled points file, tclsh or ngspice failing, or an ngspice value that is missing or cannot be read.
"""

import csv
import math
import pathlib
import re
import sys

import numpy

import ngspice
from ngspice import CheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGSPICE = "ngspice"
TCLSH = "tclsh"
TIMEOUT = 600

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TABLES = (("tt", "27"), ("ss", "125"), ("ff", "-40"))
POINTS_FILE = ROOT / "tests" / "cases" / "gmid_points.csv"
FIELDS = ("device", "corner", "temperature", "length", "gmid", "vds", "vsb")
FIRST_LINE = re.compile(r"^# written by tests/cases/gmid_points\.py\b")

# the table's finger
WIDTH = 10.0
FINGERS = 1

# sweep
SWEEP_STOP = 3.3
SWEEP_STEP = 0.001

# limits of the draw
IDW_LIMIT = 0.01
VGS_LIMIT = 0.5e-3
VTH_LIMIT = 0.001
MODERATE = (10.0, 20.0)

# leakage points: device, corner, temperature, L (um), VGS, VDS, VSB (V, magnitudes)
LEAKAGE_POINTS = (
    ("sg13_hv_pmos", "ff", "-40", 1.4, 0.63, 1.83, 1.35),
    ("sg13_hv_pmos", "tt", "27", 6.3, 0.384, 1.42, 1.42),
    ("sg13_hv_pmos", "ss", "125", 8.9, 0.142, 1.23, 1.37),
    ("sg13_hv_nmos", "ff", "-40", 1.4, 0.2, 1.83, 1.85),
    ("sg13_hv_nmos", "ss", "125", 8.9, 0.1, 1.23, 1.85),
)
LEAKAGE_GMID = 0.25
LEAKAGE_FACTOR = 2.0

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def thermal_limit(temperature):
    """q/kT in 1/V at TEMPERATURE in C."""
    return CHARGE / (BOLTZMANN * (float(temperature) + 273.15))


# points file

def read_points(path=None):
    """The points of the draw as dicts of FIELDS, numbers as floats and the temperature as its text."""
    path = POINTS_FILE if path is None else path
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    lines = text.splitlines()
    if not lines or not FIRST_LINE.match(lines[0]):
        raise CheckError(f"{path}: the first line does not name tests/cases/gmid_points.py")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != FIELDS:
        raise CheckError(f"{path}: the header is not {','.join(FIELDS)}")
    points = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(FIELDS):
            raise CheckError(f"{path}:{number}: {len(row)} fields where {len(FIELDS)} are needed")
        point = dict(zip(FIELDS, row))
        if point["device"] not in DEVICES or (point["corner"], point["temperature"]) not in TABLES:
            raise CheckError(f"{path}:{number}: no table of {point['device']} {point['corner']} "
                             f"{point['temperature']}")
        try:
            for field in ("length", "gmid", "vds", "vsb"):
                point[field] = float(point[field])
        except ValueError:
            raise CheckError(f"{path}:{number}: garbled number in {','.join(row)}")
        if not all(math.isfinite(point[field]) and point[field] >= 0 for field in ("length", "gmid", "vds", "vsb")) \
                or point["length"] == 0 or point["gmid"] == 0:
            raise CheckError(f"{path}:{number}: a value out of range in {','.join(row)}")
        points.append(point)
    if not points:
        raise CheckError(f"{path}: no points")
    return points


def by_table(points):
    """The points grouped by (device, corner, temperature), in the order of DEVICES and TABLES."""
    groups = {}
    for device in DEVICES:
        for corner, temperature in TABLES:
            members = [point for point in points
                       if (point["device"], point["corner"], point["temperature"]) == (device, corner, temperature)]
            if members:
                groups[(device, corner, temperature)] = members
    return groups


# gimsize

def tcl_word(text):
    if re.search(r"[{}\\\s\[\]$\"]", text):
        raise CheckError(f"cannot pass '{text}' to Tcl")
    return text


def tcl_session(folder, device, corner, temperature, calls, timeout=TIMEOUT):
    """Runs the Tcl commands CALLS (each with $table for the open table) in one tclsh; returns the result of each as
    a dict of the name-value pairs it gives."""
    body = "\n".join(f"    puts \"result [llength $results] [{call}]\"\n    lappend results {index}"
                     for index, call in enumerate(calls))
    script = "\n".join([
        f"lappend auto_path {tcl_word(str(ROOT))}",
        "package require gimsize",
        "set results {}",
        "if {[catch {",
        f"    set table [gimsize::tables::open_table {tcl_word(str(folder))} {tcl_word(device)} {tcl_word(corner)} "
        f"{tcl_word(temperature)}]",
        body,
        "} message]} {",
        "    puts stderr $message",
        "    exit 1",
        "}",
    ]) + "\n"
    stdout = ngspice.run_tcl(script, TCLSH, timeout, "gimsize failed")

    values = []
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) < 2 or words[1] != str(len(values)) or len(words) % 2:
            raise CheckError(f"garbled gimsize line: {line}")
        try:
            values.append({key: float(value) for key, value in zip(words[2::2], words[3::2])})
        except ValueError:
            raise CheckError(f"garbled gimsize line: {line}")
    if len(values) != len(calls):
        raise CheckError(f"gimsize gave {len(values)} results for {len(calls)} calls")
    return values


def at_gmid(folder, device, corner, temperature, points, timeout=TIMEOUT):
    """gimsize's quantities at the gm/ID of each point."""
    calls = [f"gimsize::gmid::at_gmid_all $table {point['length']!r} {point['gmid']!r} {point['vds']!r} "
             f"{point['vsb']!r}" for point in points]
    values = tcl_session(folder, device, corner, temperature, calls, timeout)
    for point, value in zip(points, values):
        missing = [name for name in ("vgs", "idw", "id", "gm", "vth") if name not in value]
        if missing:
            raise CheckError(f"gimsize gave no {', '.join(missing)} at {where(point)}")
    return values


def at_vgs(folder, device, corner, temperature, points, timeout=TIMEOUT):
    """gimsize's lookup_all at each (L, VGS, VDS, VSB)."""
    calls = [f"gimsize::gmid::lookup_all $table {length!r} {vgs!r} {vds!r} {vsb!r}"
             for length, vgs, vds, vsb in points]
    return tcl_session(folder, device, corner, temperature, calls, timeout)


# ngspice

def instance(name, device):
    return f"@n.x{name}.n{device}"


def element(name, device, length, vds, vsb, gate):
    sign = -1 if device == "sg13_hv_pmos" else 1
    return [f"vd{name} {name}d 0 dc {sign * vds:.6g}", f"vb{name} {name}b 0 dc {-sign * vsb:.6g}",
            f"x{name} {name}d {gate} 0 {name}b {device} w={WIDTH:g}u l={length:g}u ng={FINGERS}"]


def sweep_deck(device, corner, temperature, points):
    """A deck sweeping the common gate of one device per point from 0 to SWEEP_STOP in SWEEP_STEP, writing VGS and
    each device's ids, gm and vth to sweep.txt."""
    sign = -1 if device == "sg13_hv_pmos" else 1
    lines = [f"gimsize gm/ID points: {device} {corner} {temperature} C", f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}", "vg g 0 dc 0"]
    saves = ["v(g)"]
    vectors = ["v(g)"]
    for k, point in enumerate(points):
        lines += element(f"p{k}", device, point["length"], point["vds"], point["vsb"], "g")
        saves += [f"{instance(f'p{k}', device)}[{name}]" for name in ("ids", "gm", "vth")]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=15", f"dc vg 0 {sign * SWEEP_STOP:g} {sign * SWEEP_STEP:g}"]
    for k in range(len(points)):
        lines += [f"let id{k} = {instance(f'p{k}', device)}[ids]", f"let gm{k} = {instance(f'p{k}', device)}[gm]",
                  f"let vth{k} = {instance(f'p{k}', device)}[vth]"]
        vectors += [f"id{k}", f"gm{k}", f"vth{k}"]
    lines += [f"wrdata sweep.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_reports_error(output):
    return re.search(r"aborted|^Error", output, re.M) is not None


def run_ngspice(rundir, text, timeout=TIMEOUT):
    return ngspice.run(rundir, text, NGSPICE, timeout, output_reports_error, "{} is not installed")


def read_sweep(path, count):
    """VGS (magnitude) and the ids, gm and vth of COUNT devices from a wrdata file, as arrays."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    names = lines[0].split() if lines else []
    wanted = ["v-sweep", "v(g)"] + [name for k in range(count) for name in (f"id{k}", f"gm{k}", f"vth{k}")]
    if names != wanted:
        raise CheckError(f"{path}: columns {' '.join(names)}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CheckError(f"{path}: garbled line")
    expected = round(SWEEP_STOP / SWEEP_STEP) + 1
    if table.ndim != 2 or table.shape != (expected, len(wanted)) or not numpy.all(numpy.isfinite(table)):
        raise CheckError(f"{path}: {table.shape} values where {expected} rows of {len(wanted)} are needed")
    vgs = numpy.abs(table[:, 1])
    return vgs, table[:, 2::3], table[:, 3::3], table[:, 4::3]


def crossing(vgs, gm, current, target):
    """The VGS where gm/ID equals TARGET above the peak of gm/ID, linear between sweep points; None where it does not
    cross."""
    ratio = numpy.where((current > 0) & (gm > 0), gm / numpy.where(current > 0, current, 1.0), 0.0)
    peak = int(numpy.argmax(ratio))
    if ratio[peak] < target:
        return None
    for k in range(peak, len(vgs) - 1):
        if ratio[k + 1] <= target:
            return float(vgs[k] + (ratio[k] - target) / (ratio[k] - ratio[k + 1]) * (vgs[k + 1] - vgs[k]))
    return None


def current_at(vgs, current, value):
    """ID at VALUE, with ln(ID) linear between sweep points."""
    k = int(numpy.searchsorted(vgs, value, side="right")) - 1
    if k < 0 or k + 1 >= len(vgs) or current[k] <= 0 or current[k + 1] <= 0:
        raise CheckError(f"VGS {value} V is outside the sweep or ID is not positive there")
    fraction = (value - vgs[k]) / (vgs[k + 1] - vgs[k])
    return float(math.exp((1 - fraction) * math.log(current[k]) + fraction * math.log(current[k + 1])))


# the draw

def where(point):
    return (f"{point['device']} {point['corner']} {point['temperature']} C, L {point['length']:g} um, gm/ID "
            f"{point['gmid']:g} /V, VDS {point['vds']:g} V, VSB {point['vsb']:g} V")


def draw_rows(points, tool, vgs, current, gm, threshold):
    """Rows (point, gimsize VGS, ngspice VGS at the target, VGS error, ID/W error and vth error at gimsize's VGS)."""
    rows = []
    for k, (point, value) in enumerate(zip(points, tool)):
        target = crossing(vgs, gm[:, k], current[:, k], point["gmid"])
        if target is None:
            raise CheckError(f"ngspice's gm/ID does not reach {point['gmid']:g} /V at {where(point)}")
        measured = current_at(vgs, current[:, k], value["vgs"]) / WIDTH
        vth = float(numpy.interp(value["vgs"], vgs, numpy.abs(threshold[:, k])))
        rows.append((point, value["vgs"], target, value["vgs"] - target, value["idw"] / measured - 1,
                     value["vth"] / vth - 1))
    return rows


def summary(rows):
    """The lines of the draw's figures and whether they are within the limits."""
    vgs_errors = numpy.array([row[3] for row in rows])
    idw_errors = numpy.array([row[4] for row in rows])
    median_vgs = float(numpy.median(vgs_errors))
    median_idw = float(numpy.median(numpy.abs(idw_errors)))
    signed_idw = float(numpy.median(idw_errors))
    low = sum(error < 0 for error in vgs_errors)
    vth_errors = numpy.array([row[5] for row in rows])
    median_vth = float(numpy.median(numpy.abs(vth_errors)))
    vgs_ok = abs(median_vgs) <= VGS_LIMIT
    idw_ok = median_idw <= IDW_LIMIT
    vth_ok = median_vth <= VTH_LIMIT
    lines = [
        f"draw: {len(rows)} points, VGS error (gimsize less ngspice) median {median_vgs * 1e3:+.3f} mV, {low} of "
        f"{len(rows)} low, limit {VGS_LIMIT * 1e3:g} mV: {'pass' if vgs_ok else 'FAIL'}",
        f"draw: ID/W error at gimsize's VGS median magnitude {median_idw:.3%} (signed median {signed_idw:+.3%}, "
        f"{sum(idw_errors > 0)} of {len(rows)} high), limit {IDW_LIMIT:.0%}: {'pass' if idw_ok else 'FAIL'}",
        f"draw: vth error at gimsize's VGS median magnitude {median_vth:.3%} (signed median "
        f"{float(numpy.median(vth_errors)):+.3%}, {sum(vth_errors < 0)} of {len(rows)} low), limit {VTH_LIMIT:.1%}: "
        f"{'pass' if vth_ok else 'FAIL'}",
    ]
    moderate = [row for row in rows if MODERATE[0] <= row[0]["gmid"] <= MODERATE[1]]
    if moderate:
        largest = max(moderate, key=lambda row: abs(row[4]))
        lines.append(f"draw: largest ID/W error in moderate inversion (gm/ID {MODERATE[0]:g} to {MODERATE[1]:g} /V): "
                     f"{largest[4]:+.3%} at {where(largest[0])}")
    largest = max(rows, key=lambda row: abs(row[3]))
    lines.append(f"draw: largest VGS error {largest[3] * 1e3:+.3f} mV at {where(largest[0])}")
    return lines, vgs_ok and idw_ok and vth_ok


def check_draw(tables, outdir, path=None, timeout=TIMEOUT):
    """The draw's point lines and summary lines, and whether it passes."""
    points = read_points(POINTS_FILE if path is None else path)
    rows = []
    for (device, corner, temperature), members in by_table(points).items():
        tool = at_gmid(tables, device, corner, temperature, members, timeout)
        rundir = outdir / "draw" / f"{device}_{corner}_{temperature}"
        run_ngspice(rundir, sweep_deck(device, corner, temperature, members), timeout)
        vgs, current, gm, threshold = read_sweep(rundir / "sweep.txt", len(members))
        rows += draw_rows(members, tool, vgs, current, gm, threshold)
    lines = [f"{where(point)}: VGS {value * 1e3:.2f} mV, ngspice {target * 1e3:.2f} mV, {vgs_error * 1e3:+.3f} mV, "
             f"ID/W {idw_error:+.3%}, vth {vth_error:+.3%}" for point, value, target, vgs_error, idw_error, vth_error
             in rows]
    summary_lines, passed = summary(rows)
    return lines + summary_lines, passed, rows


# leakage points

def leakage_rows(tables, outdir, points=LEAKAGE_POINTS, timeout=TIMEOUT):
    """Rows (point, gimsize lookup_all, ngspice values) of the leakage points."""
    rows = []
    for key in dict.fromkeys(point[:3] for point in points):
        members = [point for point in points if point[:3] == key]
        tool = at_vgs(tables, *key, [point[3:] for point in members], timeout)
        device, corner, temperature = key
        lines = [f"gimsize leakage points: {device} {corner} {temperature} C", f".lib cornerMOShv.lib mos_{corner}",
                 f".temp {temperature}"]
        names = []
        for k, point in enumerate(members):
            length, vgs, vds, vsb = point[3:]
            sign = -1 if device == "sg13_hv_pmos" else 1
            lines.append(f"vg{k} p{k}g 0 dc {sign * vgs:.6g}")
            lines += element(f"p{k}", device, length, vds, vsb, f"p{k}g")
        lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
        for k in range(len(members)):
            for quantity, parameter in (("id", "ids"), ("gm", "gm"), ("gmb", "gmb"), ("fug", "fug")):
                lines += [f"let p{k}_{quantity} = {instance(f'p{k}', device)}[{parameter}]", f"print p{k}_{quantity}"]
                names.append(f"p{k}_{quantity}")
        lines += [".endc", ".end"]
        rundir = outdir / "leakage" / f"{device}_{corner}_{temperature}"
        measured = ngspice.parse(run_ngspice(rundir, "\n".join(lines) + "\n", timeout), names, listed=5)
        for k, (point, value) in enumerate(zip(members, tool)):
            fresh = {quantity: measured[f"p{k}_{quantity}"] for quantity in ("id", "gm", "gmb", "fug")}
            if fresh["id"] <= 0:
                raise CheckError(f"ngspice's ID is not positive at {leakage_where(point)}")
            fresh["gmid"] = fresh["gm"] / fresh["id"]
            rows.append((point, value, fresh))
    return rows


def leakage_where(point):
    device, corner, temperature, length, vgs, vds, vsb = point
    return f"{device} {corner} {temperature} C, L {length:g} um, VGS {vgs:g} V, VDS {vds:g} V, VSB {vsb:g} V"


def factor(got, wanted):
    """How many times GOT is off WANTED, 1 or more; infinite where the signs differ or one is zero."""
    if got == 0 or wanted == 0 or (got > 0) != (wanted > 0):
        return math.inf
    return max(got / wanted, wanted / got)


def leakage_verdicts(row):
    """The line of one leakage point and whether it passes."""
    point, tool, fresh = row
    limit = thermal_limit(point[2])
    gmid = tool.get("gmid")
    failures = []
    if gmid is None or gmid > limit:
        failures.append("gm/ID above q/kT")
    if gmid is None or abs(gmid / fresh["gmid"] - 1) > LEAKAGE_GMID:
        failures.append("gm/ID")
    for quantity in ("gm", "fug"):
        if factor(tool[quantity], fresh[quantity]) > LEAKAGE_FACTOR:
            failures.append(quantity)
    shown = "none" if gmid is None else f"{gmid:.4g}"
    line = (f"leakage at {leakage_where(point)}: gm/ID {shown} /V against {fresh['gmid']:.4g} /V (q/kT "
            f"{limit:.4g} /V), gm {tool['gm']:.4g} S against {fresh['gm']:.4g} S, fug {tool['fug']:.4g} Hz against "
            f"{fresh['fug']:.4g} Hz, id {tool['id']:.4g} A against {fresh['id']:.4g} A: "
            + (f"FAIL ({', '.join(failures)})" if failures else "pass"))
    return line, not failures


def main(arguments):
    outdir = ROOT / "build" / "check"
    tables = ROOT / "build" / "tables"
    while arguments[:1] in (["--out"], ["--tables"]) and len(arguments) >= 2:
        if arguments[0] == "--out":
            outdir = pathlib.Path(arguments[1])
        else:
            tables = pathlib.Path(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 1 or arguments[0] not in ("draw", "leakage"):
        print("usage: lookups.py [--out DIR] [--tables DIR] draw|leakage", file=sys.stderr)
        return 2
    mode = arguments[0]
    tables = tables.resolve()
    outdir = outdir.resolve() / "lookups"
    try:
        if mode == "draw":
            lines, passed, _ = check_draw(tables, outdir)
        else:
            lines = []
            passed = True
            for row in leakage_rows(tables, outdir):
                line, ok = leakage_verdicts(row)
                lines.append(line)
                passed &= ok
    except CheckError as error:
        lines, passed = [f"{mode}: cannot check: {error}: FAIL"], False
    lines.append(f"lookups {mode}: {'PASS' if passed else 'FAIL'}")
    print("\n".join(lines))
    try:
        outdir.mkdir(parents=True, exist_ok=True)
        temporary = outdir / f".{mode}.txt.tmp"
        temporary.write_text("\n".join(lines) + "\n")
        temporary.rename(outdir / f"{mode}.txt")
    except OSError as error:
        print(f"lookups: cannot write {outdir / f'{mode}.txt'}: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
