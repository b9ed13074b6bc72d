#!/usr/bin/env python3
"""Second simulation of every quantity of the gm/ID tables.

For each table, gimsize's lookups at six fixed off-grid points are compared with fresh ngspice operating points of
the same device, corner and temperature. Each lookup is judged three ways: against the fresh grid points around it,
interpolated here as gimsize does, against the operating point at the point itself, and against the same at a second
W of 30 um in three fingers. Each table also gets two cross-checks of its own data: gm/ID in weak inversion against
the slope of ln(ID), and sid and sfl against a .noise run at one grid point. Anything that keeps a figure from being
trusted fails the check: no table, tclsh or ngspice failing or timing out, or an ngspice value that is missing or
cannot be read.

Lookup against the grid

A lookup blends the 16 grid points around it, with weights linear in VGS, VDS, VSB and log(L). The grid points of
one VDS form a group, and each group takes, for every stored quantity, the weighted mean of its logarithms (weights
renormalised within the group, exp of the mean times the group's weight) where it is positive at all of the group's
points, and the plain weighted sum elsewhere. The two groups are then added linearly, and a point exactly on one
grid point takes the stored value as it is. gm/ID, fT, gm/gds and ID/W are made from the blended values. The deck
holds the device at the 16 grid points around each point, and these are blended here by the same law, so the lookup
must match them within 0.1%, ngspice's RELTOL. The table's DC sweep and a fresh op solve the same terminal voltages,
so they agree far closer than that, while a table with VGS and VDS exchanged, a capacitance doubled or a noise
density in V^2/Hz or in A/sqrt(Hz) is off by far more.

Lookup against the direct op

The lookup's error against the operating point at the point itself is set by the grid (VGS 25 mV, VDS 0.1 V, VSB
0.5 V, L on a log scale), so it is judged against a bound taken from the table's own data at each point. Linear
interpolation of a smooth f across a cell of width h errs by f''(x) h^2 t (1 - t) / 2 at fraction t, for some x in
the cell, which is h^2 |f''| / 8 at mid-cell. A blend over four axes adds one such term per axis, because it is
exact for the mixed terms. The check takes f'' as the second divided difference over the cell's two grid lines and
the next line on each side that has one, the largest over the grid lines of the other three axes around the cell.
Along log(L), VSB and VGS f is ln q, as the lookup blends logarithms there, and along VDS f is q divided by its
linear interpolation along that line. With E the sum of the first three terms and V the VDS term, each VDS group's
blend is within a factor exp(E) of q at its VDS, and the linear sum of those true values is within V of q, so the
lookup is within (1 + V) exp(E) - 1 of q. E and V are doubled, because the curvature changes inside a cell, and 0.1%
is added for the solver. Where a quantity is not positive at every point of a group (cdb, which is cdd + cjd - cgd,
and csd change sign, cds is negative, and ID is zero at VDS = 0), the errors are added in the quantity's units
instead. A group blended plainly takes the second differences of q itself, a group blended as logarithms its blend
times exp(E) - 1, and the VDS term is taken from q itself too. The sum is then made relative to the op's value. In
saturation csd is 0.1 fF or less against tens of fF in css, and in the PMOS it changes sign there, so its error and
its bound both come out as large percentages of it, while their ratio keeps its meaning.

A ratio of two quantities that are blended as logarithms in both groups (gm/ID, fT, gm/gds) is a ratio of two linear
sums, so it lies between the ratios of the two groups, each of which is the logarithmic blend of the ratio. Its ln
is therefore off by no more than the ratio's own E, its ln interpolation error along VDS, and the change of its ln
across the VDS cell times the larger of t and 1 - t, taken on the grid lines around the point. This sum is doubled
as well. A ratio takes the smaller of that bound and the bound of its parts together, (1 + a) / (1 - b) - 1, which
alone applies where a part is blended plainly. ID/W takes the bound of id.

A cell at an end of an axis has a second difference on one side only, which misses curvature that grows towards the
end or that lies inside the cell. In weak inversion a capacitance follows the inversion charge, which rises
exponentially towards VSB = 0 and then levels off in strong inversion. At sg13_hv_pmos ss 125 C, L 1.73 um, VGS
0.4125 V, VDS 1.25 V, VSB 0.25 V, ln(cgs) curves by 22 /V^2 at VSB 0.06 V and by 1.8 /V^2 at 0.44 V, where the
largest second difference of the grid over VSB 0, 0.5 and 1 V is 4.3 /V^2, and the lookup of cgs is 39.9% high
against a bound of 32.6% from the grid alone. At ff -40 C, L 3.87 um, VGS 0.8125 V, VDS 1.85 V, VSB 0.25 V, cgs
falls from 94 fF to 13 fF between VSB 0 and 0.5 V while ln(cgs) is nearly straight over 0, 0.5 and 1 V, and the
lookup is 45% low against 27%. The deck therefore also holds the device at mid-cell along an axis wherever the
point's cell is at an end of it, on each of the cell's grid lines, and f'' is also taken over the cell's two grid
points and this mid-cell point, all three fresh from ngspice. At mid-cell this gives the interpolation error along
that line exactly. Cells inside an axis keep the grid's estimate from both sides: at the six points of the six
tables a mid-cell point raised it by 30% at most (gds, sg13_hv_pmos ss 125 C, along VSB), where at the end cells it
raised it by a factor of up to 52 (cdb, sg13_hv_nmos ff -40 C, along VSB).

Second W

At W 30 um, ng 3 the device is made of three fingers of the table's width. The width-proportional quantities are
divided by 3; vth, vdsat, fug, gm/ID, fT and gm/gds are not, and idw is taken per um of the second W. The grid's
error at the point is carried over from the table's W. The kit sets the outer fringe (cfrw/ng) and the gate-bulk
overlap per finger, not per width, so they are taken out on both sides, using the op's lp_cfr, lp_cfrd and
lp_cgbov. lp_cfr is taken out of cgs, csg and css, lp_cfrd out of cgd, cdg and cdd, all three out of cgg, and the
fringe out of fug, which PSP gives as gm / (2 pi (cgg + cgsol + cgdol)) with the fringe inside. fT is made again
from what is left. Two of the three fingers share a drain, so the kit's own drain junction would not scale with W.
The second device is therefore given the junction of the 10 um device times 3 (as, ad, ps, pd), and cdb, cjd and
cjs then scale with W.

PSP computes a device of NF fingers from one finger of W/NF (the op gives one finger and three the same weff and the
same local parameters but for the fringe and the parasitic resistances), and this card has no term that tells the
fingers apart. The stress and well-proximity terms are off (SA, SB, SCA, SCB and SCC left at 0, KUO, KVTHO, WEB and
WEC 0), and so is the edge transistor (SWEDGE 0). Of the parasitic resistances, the gate's carries no current in this
card. The kit sets the bulk and well resistances as 0.002 ng/w (rbulko, rwello), which is the same for one finger and
for three (400 ohm from the bulk pin to the inner bulk in the op of both), so three fingers carry three times the bulk
current through it. At these points that current is at most 55 nA a finger (impact ionization in the NMOS at VDS
2.45 V), which lowers the inner VSB of three fingers by 44 uV more than that of one and moves ID by a few parts in
1e5. With the per-finger parts out, one finger and three therefore differ only by that and by the second op's own
convergence, so the second W is allowed one more RELTOL, 0.2% in all.

Narrower fingers do not follow W scaling, so a table of 10 um fingers is good for devices of 10 um fingers only. An
earlier version of this check took W 3 um, ng 2 (1.5 um fingers): at sg13_hv_nmos ff -40 C, L 0.52 um and weak
inversion (VGS 0.5125 V, VDS 0.65 V, VSB 0.75 V), ID per um of W came out 2.1 times that of one 10 um finger, which
the check reported as 53% off. The card's width terms move the local parameters of a narrow finger (lp_vfb, lp_neff,
lp_dphib), and W scaling cannot hold that.

Cross-checks

In weak inversion gm/ID changes by under 1% per 25 mV step, and the central difference of ln(ID) over two steps
is the mean of gm/ID across them, so it must match the stored gm/ID within 1%. gmb stored as gm is low by the
factor 1/(n - 1), 1.6 to 3 here, and gds far more. In the .noise run the drain noise current is referred to a
current source at the drain, so inoise_spectrum is sqrt(Sid(f)) whatever the load. At 1 Hz Sid is sid + sfl,
and at a frequency a hundred times the model's fknee or more flicker is 1% of sid or less, so both are solved
from these two with the model's EF. sfl is allowed 1%, as it outweighs sid at 1 Hz by the ratio fknee/1 Hz. sid
is allowed 2%, because the run also holds the device's other noise, above all the gate resistance's thermal
noise (4kT RG gm^2, 0.3% of sid at most at this bias). EF, taken from the slope between 1 Hz and 10 Hz, must
match the model's within 0.01.
"""

import itertools
import math
import pathlib
import re
import subprocess
import sys

import numpy

import ngspice
from ngspice import CheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGSPICE = "ngspice"
TCLSH = "tclsh"
TIMEOUT = 300

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdb", "vth", "vdsat", "sid", "sfl", "fug", "cdg", "cdd",
              "cds", "csg", "csd", "css", "cjd", "cjs")
DERIVED = ("gmid", "ft", "gain", "idw")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# the quantities as PSP operating-point parameters, as gimsize tables them
EXPRESSIONS = {
    "id": "ids",
    "gm": "gm",
    "gds": "gds",
    "gmb": "gmb",
    "cgg": "cgg + cgsol + cgdol + lp_cgbov",
    "cgd": "cgd + cgdol",
    "cgs": "cgs + cgsol",
    "cdb": "cdd + cjd - cgd",
    "vth": "vth",
    "vdsat": "vdss",
    "sid": "sid",
    "sfl": "sfl",
    "fug": "fug",
    "cdg": "cdg + cgdol",
    "cdd": "cdd + cgdol",
    "cds": "cds",
    "csg": "csg + cgsol",
    "csd": "csd",
    "css": "css + cgsol",
    "cjd": "cjd",
    "cjs": "cjs",
}

# off-grid points: L (um), VGS, VDS, VSB (V, magnitudes)
POINTS = (
    (1.73, 0.4125, 1.25, 0.25),
    (0.52, 0.5125, 0.65, 0.75),
    (3.87, 0.8125, 1.85, 0.25),
    (0.89, 1.3125, 2.45, 0.25),
    (7.07, 1.6125, 1.55, 1.25),
    (0.52, 2.4125, 0.05, 0.25),
)

# widths in um and fingers
TABLE_WIDTH = (10.0, 1)
SECOND_WIDTH = (30.0, 3)

# the kit's drain and source length of a single finger (z1 of the subcircuit), in um
JUNCTION_LENGTH = 0.34

SOLVER_TOLERANCE = 1e-3
WIDTH_ALLOWANCE = SOLVER_TOLERANCE
INTERPOLATION_SAFETY = 2.0

# table axes in stored order
ORDER = ("length", "vsb", "vds", "vgs")
LOGARITHMIC_AXES = ("length", "vsb", "vgs")

# cross-checks at grid points: L, VGS, VDS, VSB
WEAK_POINT = (2.0, 0.35, 1.0, 0.0)
WEAK_TOLERANCE = 0.01
NOISE_POINT = (2.0, 0.7, 1.5, 0.0)
NOISE_FREQUENCIES = tuple(10.0 ** k for k in range(10))
SFL_TOLERANCE = 0.01
SID_TOLERANCE = 0.02
EF_TOLERANCE = 0.01

# table file

def read_table(path):
    """Returns the header (a dict of word lists), the axes and the data as an array (length, vsb, vds, vgs,
    quantity)."""
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if not raw.startswith(b"gimsize table 1\n"):
        raise CheckError(f"{path}: not a gimsize table")
    end = raw.find(b"\nend\n")
    if end < 0:
        raise CheckError(f"{path}: the header has no end")
    header = {}
    for line in raw[:end].decode("ascii", "replace").splitlines()[1:]:
        words = line.split()
        if words:
            header[words[0]] = words[1:]
    for key in ("device", "corner", "temperature", "width", "fingers", "length", "vsb", "vds", "vgs", "quantities",
                "order"):
        if key not in header:
            raise CheckError(f"{path}: the header has no {key}")
    if tuple(header["quantities"]) != QUANTITIES:
        raise CheckError(f"{path}: quantities {' '.join(header['quantities'])}")
    if header["order"] != ["length", "vsb", "vds", "vgs", "quantity"]:
        raise CheckError(f"{path}: order {' '.join(header['order'])}")
    try:
        axes = {axis: numpy.array([float(value) for value in header[axis]])
                for axis in ("length", "vsb", "vds", "vgs")}
    except ValueError as error:
        raise CheckError(f"{path}: garbled axis: {error}")
    shape = tuple(len(axes[axis]) for axis in ("length", "vsb", "vds", "vgs")) + (len(QUANTITIES),)
    body = raw[end + len(b"\nend\n"):]
    if len(body) != 8 * math.prod(shape):
        raise CheckError(f"{path}: {len(body)} bytes of data where the grid needs {8 * math.prod(shape)}")
    data = numpy.frombuffer(body, dtype="<f8").reshape(shape)
    return header, axes, data


def grid_index(axes, axis, value):
    matches = numpy.flatnonzero(numpy.abs(axes[axis] - value) < 1e-9)
    if len(matches) != 1:
        raise CheckError(f"{axis} {value} is not on the table's grid")
    return int(matches[0])


# tool lookups

def tcl_word(text):
    if re.search(r"[{}\\\s]", text):
        raise CheckError(f"cannot pass '{text}' to Tcl")
    return text


def lookups(folder, device, corner, temperature, points, timeout=TIMEOUT):
    """Returns gimsize's lookup_all at each point, as dicts, from one tclsh run."""
    point_list = " ".join("{" + " ".join(repr(value) for value in point) + "}" for point in points)
    script = "\n".join([
        f"lappend auto_path {tcl_word(str(ROOT))}",
        "package require gimsize",
        "if {[catch {",
        f"    set table [gimsize::tables::open_table {tcl_word(str(folder))} {tcl_word(device)} {tcl_word(corner)} "
        f"{tcl_word(temperature)}]",
        f"    foreach point {{{point_list}}} {{",
        "        puts \"lookup [join $point] [gimsize::gmid::lookup_all $table {*}$point]\"",
        "    }",
        "} message]} {",
        "    puts stderr $message",
        "    exit 1",
        "}",
    ]) + "\n"
    try:
        result = subprocess.run([TCLSH], input=script, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CheckError(f"{TCLSH} is not installed")
    except subprocess.TimeoutExpired:
        raise CheckError(f"tclsh timed out after {timeout} s")
    if result.returncode != 0:
        raise CheckError(f"gimsize lookup failed: {result.stderr.strip()}")

    values = []
    for line in result.stdout.splitlines():
        words = line.split()
        if not words or words[0] != "lookup":
            continue
        point = words[1:5]
        pairs = words[5:]
        index = len(values)
        if index >= len(points) or len(pairs) % 2:
            raise CheckError(f"garbled lookup line: {line}")
        try:
            if any(abs(float(got) - wanted) > 1e-9 for got, wanted in zip(point, points[index])):
                raise CheckError(f"lookup at {' '.join(point)}, expected {points[index]}")
            lookup = {key: float(value) for key, value in zip(pairs[::2], pairs[1::2])}
        except ValueError:
            raise CheckError(f"garbled lookup line: {line}")
        missing = [name for name in QUANTITIES + DERIVED if name not in lookup]
        if missing:
            raise CheckError(f"lookup at {' '.join(point)} gave no {', '.join(missing)}")
        values.append(lookup)
    if len(values) != len(points):
        raise CheckError(f"gimsize gave {len(values)} lookups for {len(points)} points")
    return values


# interpolation, as gimsize does it

def bracket(axis, value, logarithmic):
    if not axis[0] <= value <= axis[-1]:
        raise CheckError(f"{value} is outside the grid ({axis[0]} to {axis[-1]})")
    index = min(int(numpy.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    if logarithmic:
        return index, math.log(value / low) / math.log(high / low)
    return index, (value - low) / (high - low)


def brackets(axes, point):
    """The lower grid index and the fraction of POINT on each axis, by axis name; L on a log scale."""
    length, vgs, vds, vsb = point
    values = {"length": length, "vsb": vsb, "vds": vds, "vgs": vgs}
    return {name: bracket(axes[name], values[name], name == "length") for name in ORDER}


def cell(axes, point):
    """The 16 grid points around POINT, as (weight, (L, VGS, VDS, VSB), (length, vsb, vds, vgs) indexes)."""
    around = brackets(axes, point)
    names = ("length", "vgs", "vds", "vsb")
    corners = []
    for corner in range(16):
        weight = 1.0
        grid_point = []
        indexes = {}
        for bit, name in enumerate(names):
            index, fraction = around[name]
            step = (corner >> bit) & 1
            weight *= fraction if step else 1 - fraction
            grid_point.append(float(axes[name][index + step]))
            indexes[name] = index + step
        corners.append((weight, tuple(grid_point), tuple(indexes[name] for name in ORDER)))
    return corners


def blend(samples):
    """A stored quantity interpolated from SAMPLES (weight, VDS index, value) of the grid points around a point, as
    gimsize blends it."""
    used = [sample for sample in samples if sample[0] > 0]
    if len(used) == 1:
        return used[0][2]
    result = 0.0
    for group in sorted({index for _, index, _ in used}):
        members = [(weight, value) for weight, index, value in used if index == group]
        total = sum(weight for weight, _ in members)
        if all(value > 0 for _, value in members):
            result += total * math.exp(sum(weight * math.log(value) for weight, value in members) / total)
        else:
            result += sum(weight * value for weight, value in members)
    return result


def derived(values, width):
    """gm/ID, ft, gm/gds and ID per um of width from the stored quantities."""
    return {
        "gmid": values["gm"] / values["id"],
        "ft": values["gm"] / (2 * math.pi * values["cgg"]),
        "gain": values["gm"] / values["gds"],
        "idw": values["id"] / width,
    }


# interpolation error

def grid_lines(around, name, group=None):
    """The grid lines along axis NAME through a cell (AROUND as brackets gives it): the other axes' indexes in ORDER,
    those of nonzero weight, with VDS fixed at index GROUP when given."""
    others = []
    for other in ORDER:
        if other == name:
            continue
        low, fraction = around[other]
        if other == "vds" and group is not None:
            others.append([group])
        else:
            others.append([line for line, weight in ((low, 1 - fraction), (low + 1, fraction)) if weight > 0])
    return list(itertools.product(*others))


def on_line(lines, name, index):
    """The grid position of INDEX along axis NAME on grid line LINES."""
    position = list(lines)
    position.insert(ORDER.index(name), index)
    return tuple(position)


def middles(axes, point):
    """The mid-cell points of POINT's cell along each axis where the cell is at an end of the axis, on every grid
    line of grid_lines, as (position, (L, VGS, VDS, VSB)). The position holds index + 0.5 on the halved axis; L is
    halved on a log scale."""
    around = brackets(axes, point)
    results = []
    for name in ORDER:
        index, fraction = around[name]
        if fraction == 0 or 0 < index < len(axes[name]) - 2:
            continue
        for lines in grid_lines(around, name):
            position = on_line(lines, name, index + 0.5)
            values = {}
            for other, line in zip(ORDER, position):
                if other != name:
                    values[other] = float(axes[other][line])
                elif other == "length":
                    values[other] = math.sqrt(axes[other][index] * axes[other][index + 1])
                else:
                    values[other] = (axes[other][index] + axes[other][index + 1]) / 2
            results.append((position, (values["length"], values["vgs"], values["vds"], values["vsb"])))
    return results


def second_derivative(x, y, kind, reference):
    """The second divided difference of Y over X, of ln Y ("logarithm") or of Y divided by REFERENCE ("relative");
    None where it cannot be taken."""
    if not all(math.isfinite(value) for value in y):
        return None
    if kind == "logarithm":
        if min(y) <= 0:
            return None
        y = [math.log(value) for value in y]
    result = 2 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
    if kind == "relative":
        if reference <= 0:
            return None
        result /= reference
    return result


def axis_error(axes, field, point, name, kind, group=None, fresh=None):
    """The interpolation error h^2 t (1 - t) |f''| / 2 along axis NAME at POINT, without INTERPOLATION_SAFETY. f is
    FIELD (an array on the grid, indexed length, vsb, vds, vgs) as second_derivative takes it; the reference of
    "relative" is FIELD's linear interpolation along the line. f'' is the largest second difference over the grid
    lines of grid_lines, each taken over the cell's two grid points and the next one on each side that has one, and
    over the cell's two grid points and the mid-cell point where FRESH (ngspice values by position) holds all
    three."""
    around = brackets(axes, point)
    index, fraction = around[name]
    if fraction == 0:
        return 0.0
    coordinate = numpy.log(axes[name]) if name == "length" else axes[name]
    largest = None
    for lines in grid_lines(around, name, group):
        values = [float(value) for value in field[on_line(lines, name, slice(None))]]
        reference = (1 - fraction) * values[index] + fraction * values[index + 1]
        triples = [(coordinate[start:start + 3], values[start:start + 3]) for start in (index - 1, index)
                   if start >= 0 and start + 3 <= len(coordinate)]

        # the fresh cell ends and mid-cell
        keys = [on_line(lines, name, index + step) for step in (0, 0.5, 1)]
        if fresh is not None and all(key in fresh for key in keys):
            middle = (coordinate[index] + coordinate[index + 1]) / 2
            triples.append(((coordinate[index], middle, coordinate[index + 1]), [fresh[key] for key in keys]))

        for x, y in triples:
            value = second_derivative(x, y, kind, reference)
            if value is not None:
                largest = abs(value) if largest is None else max(largest, abs(value))
    if largest is None:
        raise CheckError(f"no second difference along {name} at {where(point)}")
    step = coordinate[index + 1] - coordinate[index]
    return step ** 2 * fraction * (1 - fraction) / 2 * largest


def logarithmic_error(axes, field, point, group=None, fresh=None):
    """The bound of ln FIELD's interpolation error over log(L), VSB and VGS at POINT, with INTERPOLATION_SAFETY."""
    return INTERPOLATION_SAFETY * sum(axis_error(axes, field, point, name, "logarithm", group, fresh)
                                      for name in LOGARITHMIC_AXES)


def ratio_bound(numerator, denominator):
    """The bound of a ratio from the relative bounds of its parts."""
    if denominator >= 1:
        return math.inf
    return (1 + numerator) / (1 - denominator) - 1


def ratio_error(axes, data, point, numerator, denominator, fresh=None):
    """The bound of the error of the lookup's NUMERATOR / DENOMINATOR where gimsize blends both as logarithms in
    every VDS group, relative, with INTERPOLATION_SAFETY and SOLVER_TOLERANCE."""
    with numpy.errstate(divide="ignore", invalid="ignore"):
        field = data[..., QUANTITIES.index(numerator)] / data[..., QUANTITIES.index(denominator)]
    values = None
    if fresh is not None:
        values = {position: fresh[position][numerator] / fresh[position][denominator]
                  if fresh[position][denominator] != 0 else math.nan for position in fresh}
    total = sum(axis_error(axes, field, point, name, "logarithm", fresh=values) for name in ORDER)

    # change across the VDS cell
    around = brackets(axes, point)
    index, fraction = around["vds"]
    if fraction > 0:
        change = max(abs(math.log(field[on_line(lines, "vds", index + 1)] / field[on_line(lines, "vds", index)]))
                     for lines in grid_lines(around, "vds"))
        total += max(fraction, 1 - fraction) * change
    return float(math.expm1(INTERPOLATION_SAFETY * total)) + SOLVER_TOLERANCE


def bounds(axes, data, point, direct, fresh=None):
    """The bound of each lookup's error against the direct op at POINT, relative to the op's values DIRECT. FRESH
    holds ngspice's values of the quantities by grid position, for the cell's grid points and mid-cell points."""
    groups = {}
    for weight, _, indexes in cell(axes, point):
        if weight > 0:
            groups.setdefault(indexes[2], []).append((weight, indexes))
    results = {}
    logarithmic = {}
    for quantity in QUANTITIES:
        field = data[..., QUANTITIES.index(quantity)]
        values = None if fresh is None else {position: fresh[position][quantity] for position in fresh}
        positive = {group: all(field[indexes] > 0 for _, indexes in members) for group, members in groups.items()}

        # both groups as logarithms
        logarithmic[quantity] = all(positive.values())
        if logarithmic[quantity]:
            logarithm = logarithmic_error(axes, field, point, fresh=values)
            vds = INTERPOLATION_SAFETY * axis_error(axes, field, point, "vds", "relative", fresh=values)
            results[quantity] = float((1 + vds) * math.exp(logarithm) - 1) + SOLVER_TOLERANCE
            continue

        # a group blended plainly
        total = INTERPOLATION_SAFETY * axis_error(axes, field, point, "vds", "plain", fresh=values)
        for group, members in groups.items():
            weight = sum(member_weight for member_weight, _ in members)
            if positive[group]:
                estimate = math.exp(sum(member_weight * math.log(field[indexes])
                                        for member_weight, indexes in members) / weight)
                total += weight * estimate * math.expm1(logarithmic_error(axes, field, point, group, values))
            else:
                total += weight * INTERPOLATION_SAFETY * sum(axis_error(axes, field, point, name, "plain", group,
                                                                        values) for name in LOGARITHMIC_AXES)
        if direct[quantity] == 0:
            raise CheckError(f"{quantity} is zero at {where(point)}")
        results[quantity] = float(total / abs(direct[quantity])) + SOLVER_TOLERANCE

    # derived quantities
    for quantity, denominator in (("gmid", "id"), ("ft", "cgg"), ("gain", "gds")):
        results[quantity] = ratio_bound(results["gm"], results[denominator])
        if logarithmic["gm"] and logarithmic[denominator]:
            results[quantity] = min(results[quantity], ratio_error(axes, data, point, "gm", denominator, fresh))
    results["idw"] = results["id"]
    return results


# deck

def instance_expression(path, expression):
    return re.sub(r"[a-z_]+", lambda match: f"{path}[{match.group(0)}]", expression)


def element(name, device, sign, point, width, fingers, junction=""):
    length, vgs, vds, vsb = point
    return [f"vd{name} {name}d 0 dc {sign * vds:.6g}", f"vg{name} {name}g 0 dc {sign * vgs:.6g}",
            f"vb{name} {name}b 0 dc {-sign * vsb:.6g}",
            f"x{name} {name}d {name}g 0 {name}b {device} w={width:g}u l={length:g}u ng={fingers}{junction}"]


def deck(device, corner, temperature, axes):
    """The check's deck and the names of the values it prints.

    Instance pK is point K at the table's W, qK the same at the second W, cKxJ grid point J of its cell and mKxJ
    mid-cell point J of middles. Instance n is the noise device, with its drain fed through an inductor and loaded by
    a noiseless resistor to AC ground."""
    sign = -1 if device == "sg13_hv_pmos" else 1
    width, fingers = TABLE_WIDTH
    second_width, second_fingers = SECOND_WIDTH
    scale = second_width / width
    area = width * JUNCTION_LENGTH * scale
    perimeter = 2 * (width + JUNCTION_LENGTH) * scale
    junction = f" as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u"

    lines = [f"gimsize table check: {device} {corner} {temperature} C", f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}"]
    printed = {}
    for k, point in enumerate(POINTS):
        lines += element(f"p{k}", device, sign, point, width, fingers)
        lines += element(f"q{k}", device, sign, point, second_width, second_fingers, junction)
        printed[f"p{k}"] = QUANTITIES + ("lp_cfr", "lp_cfrd", "lp_cgbov")
        printed[f"q{k}"] = QUANTITIES + ("lp_cfr", "lp_cfrd", "lp_cgbov")
        for j, (_, grid_point, _) in enumerate(cell(axes, point)):
            lines += element(f"c{k}x{j}", device, sign, grid_point, width, fingers)
            printed[f"c{k}x{j}"] = QUANTITIES
        for j, (_, middle) in enumerate(middles(axes, point)):
            lines += element(f"m{k}x{j}", device, sign, middle, width, fingers)
            printed[f"m{k}x{j}"] = QUANTITIES

    # noise device
    length, vgs, vds, vsb = NOISE_POINT
    lines += [f"vdn nf 0 dc {sign * vds:.6g}", "ln nf nd 1e9", "rn nd nx 1k noisy=0", "cn nx 0 1",
              f"vgn ng 0 dc {sign * vgs:.6g}", f"vbn nb 0 dc {-sign * vsb:.6g}", "idrive 0 nd dc 0 ac 1",
              f"xn nd ng 0 nb {device} w={width:g}u l={length:g}u ng={fingers}"]
    printed["n"] = ("fknee", "lp_ef")

    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    names = []
    for name, parameters in printed.items():
        path = f"@n.x{name}.n{device}"
        for parameter in parameters:
            vector = f"{name}_{parameter}"
            lines += [f"let {vector} = {instance_expression(path, EXPRESSIONS.get(parameter, parameter))}",
                      f"print {vector}"]
            names.append(vector)
    lines += [f"noise v(nd) idrive dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}", "setplot noise1"]
    for k in range(len(NOISE_FREQUENCIES)):
        lines += [f"let noise_frequency{k} = frequency[{k}]", f"print noise_frequency{k}",
                  f"let noise_density{k} = inoise_spectrum[{k}]", f"print noise_density{k}"]
        names += [f"noise_frequency{k}", f"noise_density{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ngspice

def output_reports_error(output):
    return re.search(r"aborted|^Error", output, re.M) is not None


def run_ngspice(rundir, text, timeout=TIMEOUT):
    """Runs the deck TEXT in a fresh RUNDIR; returns ngspice's output."""
    return ngspice.run(rundir, text, NGSPICE, timeout, output_reports_error, "{} is not installed")


def parse(text, names):
    """Returns the printed values of NAMES. Every name must be printed once, as a finite number."""
    return ngspice.parse(text, names, listed=5)


# comparison

def compare(lookup, grid, direct, tolerance):
    """Compares a lookup with the interpolation of fresh grid points (GRID) and the direct op (DIRECT).

    Returns the lookup's deviation from GRID, the lookup's and the grid's errors against DIRECT, all relative,
    and whether the deviation is within TOLERANCE."""
    if grid == 0 or direct == 0:
        raise CheckError("a zero value cannot be compared")
    deviation = (lookup - grid) / abs(grid)
    return deviation, (lookup - direct) / abs(direct), (grid - direct) / abs(direct), abs(deviation) <= tolerance


def against_direct(lookup, direct, bound):
    """The lookup's error relative to the direct op, and whether it is within BOUND."""
    if direct == 0:
        raise CheckError("a zero value cannot be compared")
    error = (lookup - direct) / abs(direct)
    return error, abs(error) <= bound


def worst(rows):
    """The row with the largest deviation against its tolerance. A row is (deviation, tolerance, ...)."""
    return max(rows, key=lambda row: abs(row[0]) / row[1])


def where(point):
    length, vgs, vds, vsb = point
    return f"L {length:g} VGS {vgs:g} VDS {vds:g} VSB {vsb:g}"


def point_values(measured, name, width):
    values = {quantity: measured[f"{name}_{quantity}"] for quantity in QUANTITIES}
    values.update(derived(values, width))
    return values


def per_width(values, measured, name, fingers, scale):
    """VALUES at instance NAME's W without the parts that the kit sets per finger, the stored quantities divided by
    SCALE where they grow with W, and the derived ones made again from these."""
    fringe = fingers * (measured[f"{name}_lp_cfr"] + measured[f"{name}_lp_cfrd"])
    source = fingers * measured[f"{name}_lp_cfr"]
    drain = fingers * measured[f"{name}_lp_cfrd"]
    parts = {"cgg": fringe + measured[f"{name}_lp_cgbov"], "cgs": source, "cgd": drain, "cdg": drain, "cdd": drain,
             "csg": source, "css": source}
    result = {quantity: values[quantity] - parts.get(quantity, 0.0) for quantity in QUANTITIES}

    # fug is gm / (2 pi C) with the fringe in C; C is taken from the instance's own op
    gate = measured[f"{name}_gm"] / (2 * math.pi * measured[f"{name}_fug"])
    if gate <= fringe:
        raise CheckError(f"instance {name}: the fringe exceeds the gate capacitance of fug")
    result["fug"] = values["fug"] * gate / (gate - fringe)

    for quantity in QUANTITIES:
        if quantity not in ("vth", "vdsat", "fug"):
            result[quantity] /= scale
    result.update(derived(result, TABLE_WIDTH[0]))
    return result


def comparisons(axes, data, tool, measured):
    """Rows (deviation, tolerance, passed, lookup error, grid error, point) by check and quantity. The checks are
    "table" (lookup against the grid points' blend), "second" (the same carried to the second W) and "direct" (lookup
    against the op at the point, where the tolerance is the interpolation bound and both errors are the lookup's)."""
    width, fingers = TABLE_WIDTH
    second_width, second_fingers = SECOND_WIDTH
    scale = second_width / width
    rows = {}
    for k, point in enumerate(POINTS):
        direct = point_values(measured, f"p{k}", width)
        second = point_values(measured, f"q{k}", second_width)
        grid = {}
        corners = cell(axes, point)
        for quantity in QUANTITIES:
            grid[quantity] = blend([(weight, indexes[2], measured[f"c{k}x{j}_{quantity}"])
                                    for j, (weight, _, indexes) in enumerate(corners)])
        grid.update(derived(grid, width))
        fresh = {indexes: {quantity: measured[f"c{k}x{j}_{quantity}"] for quantity in QUANTITIES}
                 for j, (_, _, indexes) in enumerate(corners)}
        fresh.update({position: {quantity: measured[f"m{k}x{j}_{quantity}"] for quantity in QUANTITIES}
                      for j, (position, _) in enumerate(middles(axes, point))})
        limits = bounds(axes, data, point, direct, fresh)

        # second W: per-finger parts out on both sides, the grid's error carried over
        own = {name: per_width(values, measured, f"p{k}", fingers, 1.0)
               for name, values in (("lookup", tool[k]), ("grid", grid), ("direct", direct))}
        other = per_width(second, measured, f"q{k}", second_fingers, scale)

        for quantity in QUANTITIES + DERIVED:
            deviation, lookup_error, grid_error, passed = compare(tool[k][quantity], grid[quantity],
                                                                  direct[quantity], SOLVER_TOLERANCE)
            rows.setdefault(("table", quantity), []).append(
                (deviation, SOLVER_TOLERANCE, passed, lookup_error, grid_error, point))

            error, passed = against_direct(tool[k][quantity], direct[quantity], limits[quantity])
            rows.setdefault(("direct", quantity), []).append(
                (error, limits[quantity], passed, error, error, point))

            target = other[quantity]
            if own["direct"][quantity] == 0:
                raise CheckError(f"{quantity} is zero at {where(point)}")
            expected = target * own["grid"][quantity] / own["direct"][quantity]
            tolerance = SOLVER_TOLERANCE + WIDTH_ALLOWANCE
            deviation, lookup_error, grid_error, passed = compare(own["lookup"][quantity], expected, target,
                                                                  tolerance)
            rows.setdefault(("second", quantity), []).append(
                (deviation, tolerance, passed, lookup_error, grid_error, point))
    return rows


# cross-checks

def weak_inversion(axes, data):
    """gm/ID against d ln(ID)/dVGS from the table's own ID column, at WEAK_POINT."""
    length, vgs, vds, vsb = WEAK_POINT
    sweep = data[grid_index(axes, "length", length), grid_index(axes, "vsb", vsb), grid_index(axes, "vds", vds)]
    centre = grid_index(axes, "vgs", vgs)
    if centre < 1 or centre + 1 >= len(axes["vgs"]):
        raise CheckError("the weak-inversion point has no VGS step on both sides")
    current = sweep[centre - 1:centre + 2, QUANTITIES.index("id")]
    if numpy.any(current <= 0):
        raise CheckError(f"ID is not positive around {where(WEAK_POINT)}")
    step = axes["vgs"][centre + 1] - axes["vgs"][centre - 1]
    slope = (math.log(current[2]) - math.log(current[0])) / step
    stored = sweep[centre, QUANTITIES.index("gm")] / current[1]
    error = (stored - slope) / slope
    return slope, stored, error, abs(error) <= WEAK_TOLERANCE


def noise(axes, data, measured):
    """sid, sfl and EF from the .noise run against the table at NOISE_POINT.

    Returns rows (name, table or model value, value from .noise, error, tolerance) and the high frequency."""
    frequencies = [measured[f"noise_frequency{k}"] for k in range(len(NOISE_FREQUENCIES))]
    if any(abs(got - wanted) > 1e-6 * wanted for got, wanted in zip(frequencies, NOISE_FREQUENCIES)):
        raise CheckError(f"the noise run's frequencies are {frequencies}")
    density = [measured[f"noise_density{k}"] ** 2 for k in range(len(NOISE_FREQUENCIES))]
    exponent = measured["n_lp_ef"]
    knee = measured["n_fknee"]
    high = next((k for k, frequency in enumerate(NOISE_FREQUENCIES) if frequency >= max(100 * knee, 100)), None)
    if high is None or NOISE_FREQUENCIES[high] > 1e8:
        raise CheckError(f"fknee {knee:.3g} Hz leaves no frequency where flicker is small")

    # white and flicker from 1 Hz and the high frequency
    reach = NOISE_FREQUENCIES[high] ** exponent
    white = (density[high] * reach - density[0]) / (reach - 1)
    flicker = density[0] - white
    if white <= 0 or flicker <= 0 or density[1] <= white:
        raise CheckError(f"the noise run gives no white and flicker parts: {density}")
    slope = math.log10(flicker / (density[1] - white))

    length, vgs, vds, vsb = NOISE_POINT
    index = (grid_index(axes, "length", length), grid_index(axes, "vsb", vsb), grid_index(axes, "vds", vds),
             grid_index(axes, "vgs", vgs))
    table_sid = data[index + (QUANTITIES.index("sid"),)]
    table_sfl = data[index + (QUANTITIES.index("sfl"),)]
    rows = [("sid", table_sid, white, (table_sid - white) / white, SID_TOLERANCE),
            ("sfl", table_sfl, flicker, (table_sfl - flicker) / flicker, SFL_TOLERANCE),
            ("EF", exponent, slope, exponent - slope, EF_TOLERANCE)]
    return rows, NOISE_FREQUENCIES[high]


# one table

def verdict(passed):
    return "pass" if passed else "FAIL"


def cross_checks(label, axes, data, measured):
    """The lines of the weak-inversion and noise cross-checks and whether both pass."""
    lines = []
    passed = True
    try:
        slope, stored, error, ok = weak_inversion(axes, data)
        lines.append(f"{label}, weak inversion at {where(WEAK_POINT)}: gm/ID {stored:.4g} /V, d ln(ID)/dVGS "
                     f"{slope:.4g} /V, {error:+.3%}, tolerance {WEAK_TOLERANCE:.0%}: {verdict(ok)}")
    except CheckError as error:
        lines.append(f"{label}, weak inversion: cannot check: {error}: FAIL")
        ok = False
    passed &= ok

    try:
        rows, high = noise(axes, data, measured)
    except CheckError as error:
        return lines + [f"{label}, noise: cannot check: {error}: FAIL"], False
    for name, table_value, noise_value, error, tolerance in rows:
        ok = abs(error) <= tolerance
        passed &= ok
        if name == "EF":
            lines.append(f"{label}, noise at {where(NOISE_POINT)}: EF {table_value:.4f} in the model, "
                         f"{noise_value:.4f} from 1 and 10 Hz, tolerance {tolerance:g}: {verdict(ok)}")
        else:
            lines.append(f"{label}, noise at {where(NOISE_POINT)}: {name} {table_value:.4g} A^2/Hz in the table, "
                         f"{noise_value:.4g} from .noise at 1 Hz and {high:g} Hz, {error:+.3%}, tolerance "
                         f"{tolerance:.0%}: {verdict(ok)}")
    return lines, passed


def check_table(path, outdir, timeout=TIMEOUT):
    """Returns the report lines of one table and whether it passes."""
    header, axes, data = read_table(path)
    device, corner, temperature = header["device"][0], header["corner"][0], header["temperature"][0]
    label = f"{device} {corner} {temperature} C"
    if device not in DEVICES:
        raise CheckError(f"unknown device {device}")
    if (float(header["width"][0]), int(header["fingers"][0])) != TABLE_WIDTH:
        raise CheckError(f"W {header['width'][0]} um, ng {header['fingers'][0]}; the check is set for "
                         f"W {TABLE_WIDTH[0]:g} um, ng {TABLE_WIDTH[1]}")

    tool = lookups(path.parent, device, corner, temperature, POINTS, timeout)
    text, names = deck(device, corner, temperature, axes)
    measured = parse(run_ngspice(outdir / "tables" / path.stem, text, timeout), names)

    lines = []
    passed = True
    names = {"table": f"W {TABLE_WIDTH[0]:g} um", "second": f"W {SECOND_WIDTH[0]:g} um ng {SECOND_WIDTH[1]}",
             "direct": "direct op"}
    for (check, quantity), rows in comparisons(axes, data, tool, measured).items():
        deviation, tolerance, _, lookup_error, grid_error, point = worst(rows)
        ok = all(row[2] for row in rows)
        passed &= ok
        if check == "direct":
            lines.append(f"{label}, {names[check]}, {quantity}: lookup {lookup_error:+.3%} against ngspice at "
                         f"{where(point)}, bound {tolerance:.3%}, ratio {abs(deviation) / tolerance:.3f}: "
                         f"{verdict(ok)}")
        else:
            lines.append(f"{label}, {names[check]}, {quantity}: {deviation:+.3%} beyond the grid's error at "
                         f"{where(point)} (lookup {lookup_error:+.2%}, grid {grid_error:+.2%} against ngspice), "
                         f"tolerance {tolerance:.1%}: {verdict(ok)}")
    cross_lines, cross_passed = cross_checks(label, axes, data, measured)
    return lines + cross_lines, passed and cross_passed


def main(arguments):
    outdir = ROOT / "build" / "check"
    if arguments[:1] == ["--out"] and len(arguments) >= 2:
        outdir = pathlib.Path(arguments[1])
        arguments = arguments[2:]
    if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
        print("usage: tables.py [--out DIR] [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0]) if arguments else ROOT / "build" / "tables"

    lines = []
    passed = True
    tables = sorted(folder.glob("*.tbl")) if folder.is_dir() else []
    if not tables:
        lines.append(f"tables: no table (*.tbl) in {folder}")
        print(lines[-1])
        passed = False
    for path in tables:
        try:
            table_lines, table_passed = check_table(path.resolve(), outdir)
        except CheckError as error:
            table_lines, table_passed = [f"{path.name}: cannot check: {error}: FAIL"], False
        print("\n".join(table_lines), flush=True)
        lines += table_lines
        passed &= table_passed
    lines.append(f"tables: {'PASS' if passed else 'FAIL'} ({len(tables)} tables in {folder})")
    print(lines[-1])

    try:
        outdir.mkdir(parents=True, exist_ok=True)
        (outdir / "tables.txt").write_text("\n".join(lines) + "\n")
    except OSError as error:
        print(f"tables: cannot write {outdir / 'tables.txt'}: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
