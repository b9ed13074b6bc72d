#!/usr/bin/env python3
"""Second simulation of every quantity of the gm/ID tables.

For each table, gimsize's lookups at nine fixed off-grid points are compared with fresh ngspice operating points of
the same device, corner and temperature. Seven points are at the table's own finger of 10 um, two at narrower fingers
(0.89 um and 2 um, both between grid widths), and every point lies midway between two VSB grid points. Each lookup
is judged three ways: against the fresh grid points around it, interpolated here as gimsize does, against the
operating point at the point itself, and against the same device in three fingers. Each table also gets two
cross-checks of its own data: gm/ID in weak inversion against the slope of ln(ID), and sid and sfl against a .noise
run at one grid point. Anything that keeps a figure from being trusted fails the check: no table, a table that is not
of format 2 or has a garbled axis, tclsh or ngspice failing or timing out, or an ngspice value that is missing or
cannot be read.

Lookup against the grid

A table holds one finger of each grid width (0.5 to 10 um), and a lookup gives the quantities of one finger of the
width asked for. It blends the grid points around the point with weights linear in 1/W, log(L), VDS and VGS, and
along VSB with the cubic Lagrange weights of four grid points, the cell's two and one more on each side, shifted
inside the axis at its ends. These weights can be negative. A finger at or above the widest grid width takes the
widest alone. Every quantity that grows with W is first scaled from its grid width to the width asked for. The
grid points of one VDS form a group. Each group takes, for every stored quantity but gm, gmb and fug, the weighted
mean of its logarithms (exp of the mean times the group's weight) where it is positive at all of the group's points,
and the plain weighted sum elsewhere. gm, gmb and fug are blended as id times their ratio to id, where id is positive
at every point of the group, so that where gm is at or below zero at one of them (PSP gives that in leakage) the
group's gm/ID stays a mean of the points' own. The groups are then added linearly. A blend whose gm/ID exceeds q/kT
is made again with linear VSB weights, and a lookup still above q/kT fails. gm/ID, fT, gm/gds and ID/W are made
from the blended values. The deck holds the device at every grid point that a lookup blends (up to 64), and these
are blended here by the same law, so the lookup must match them within 0.1%, ngspice's RELTOL. The table's DC sweep
and a fresh op solve the same terminal voltages, so they agree far closer than that, while a table with VGS and VDS
exchanged, a capacitance doubled, a noise density in V^2/Hz or in A/sqrt(Hz), a narrow width that holds another
width's data, or a law that differs (linear VSB weights, width scaling left out) is off by far more.

Lookup against the direct op

The lookup's error against the operating point at the point itself is set by the grid (VGS 25 mV, VDS 0.1 V, VSB
0.5 V, L on a log scale, W on a scale of 1/W), so it is judged against a bound taken from the table's own data at
each point. The bound works on each quantity per um of finger width, so that W scaling drops out. Linear
interpolation of a smooth f across a cell [x0, x1] errs by (x - x0)(x - x1) f[x0, x1, x], and the second divided
difference f[x0, x1, x] is f''/2 somewhere in the cell, which is h^2 |f''| / 8 at mid-cell. A blend over five axes
adds one such term per axis, because it is exact for the mixed terms. The check takes f[x0, x1, x] as the largest
second divided difference over the cell's two grid lines and the next line on each side that has one, over the grid
lines of the other axes around the cell. Along 1/W, log(L), VSB and VGS f is ln q, as the lookup blends logarithms
there, and along VDS f is q divided by its linear interpolation along that line. With E the sum of the first four
terms and V the VDS term, each VDS group's blend is within a factor exp(E) of q at its VDS, and the linear sum of
those true values is within V of q, so the lookup is within (1 + V) exp(E) - 1 of q. E and V are doubled, because
the curvature changes inside a cell, and 0.1% is added for the solver. Where a quantity is not positive at every
point of a group (cdb, which is cdd + cjd - cgd, and csd change sign, cds is negative, and ID is zero at VDS = 0),
the errors are added in the quantity's units instead. A group blended plainly takes the differences of q itself, a
group blended as logarithms its blend times exp(E) - 1, and the VDS term is taken from q itself too. A group where gm
is blended as id times a plain mean of its ratio r to id takes id's blend I and error E_id and the plain error R of r,
I ((exp(E_id) - 1) |r| + exp(E_id) R). The sum is then made relative to the op's value. In saturation csd is 0.1 fF
or less against tens of fF in css, and in the PMOS it changes sign there, so its error and its bound both come out as
large percentages of it, while their ratio keeps its meaning.

The cubic blend along VSB over x0 .. x3 errs by (x - x0)(x - x1)(x - x2)(x - x3) f[x0, x1, x2, x3, x], exactly as
the linear one does with two points, and f[x0, .., x3, x] is f''''/24 somewhere in the span. The check takes the
largest fourth divided difference over five grid points that hold the four (the five VSB points of the grid), and
over the four and the mid-cell point, fresh from ngspice, on each grid line around the cell. At mid-cell the second
gives the cubic's error along that line exactly, as the mid-cell point does for a linear end cell. For VSB steps of
h the product is 9 h^4 / 16 at the middle of an inner cell and 15 h^4 / 16 at the middle of an end cell, against
h^2 / 4 for the linear blend, so with h = 0.5 V the cubic term is below the linear one wherever |f''''| / 24 is less
than 1.8 times |f''| / 2 in an inner cell (1.07 times in an end cell). Each table's report gives the median ratio of
the two VSB terms and the errors of the cubic lookup and of the same law with linear VSB weights at its points.
Where a lookup has fallen back to linear VSB weights, the bound is the linear one.

A ratio of two quantities that are blended as logarithms in both groups (gm/ID, fT, gm/gds) is a ratio of two linear
sums, so it lies between the ratios of the two groups, each of which is the logarithmic blend of the ratio. Its ln
is therefore off by no more than the ratio's own E, its ln interpolation error along VDS, and the change of its ln
across the VDS cell times the larger of t and 1 - t, taken on the grid lines around the point. This sum is doubled
as well. A ratio takes the smaller of that bound and the bound of its parts together, (1 + a) / (1 - b) - 1, which
alone applies where a part is blended otherwise. ID/W takes the bound of id.

A cell at an end of an axis has a second difference on one side only, which misses curvature that grows towards the
end or that lies inside the cell. In weak inversion a capacitance follows the inversion charge, which rises
exponentially towards VSB = 0 and then levels off in strong inversion. At sg13_hv_pmos ss 125 C, L 1.73 um, VGS
0.4125 V, VDS 1.25 V, VSB 0.25 V, ln(cgs) curves by 22 /V^2 at VSB 0.06 V and by 1.8 /V^2 at 0.44 V, where the
largest second difference of the grid over VSB 0, 0.5 and 1 V is 4.3 /V^2, and the linear lookup of cgs was 39.9%
high against a bound of 32.6% from the grid alone. The deck therefore also holds the device at mid-cell along an
axis wherever the point's cell is at an end of it, and along VSB in every cell, on each of the cell's grid lines.
Along W a mid-cell point is at the mean of the two 1/W, and every cell of the PMOS width axis (0.5, 1, 10 um) is an
end cell.

Three fingers

The second device is made of three fingers of the point's finger width. The width-proportional quantities are
divided by 3; vth, vdsat, fug, gm/ID, fT and gm/gds are not, and idw is taken per um of one finger. The grid's error
at the point is carried over from the single finger. The kit sets the outer fringe (cfrw/ng) and the gate-bulk
overlap per finger, not per width, so they are taken out on both sides, using the op's lp_cfr, lp_cfrd and
lp_cgbov. lp_cfr is taken out of cgs, csg and css, lp_cfrd out of cgd, cdg and cdd, all three out of cgg, and the
fringe out of fug, which PSP gives as gm / (2 pi (cgg + cgsol + cgdol)) with the fringe inside. fT is made again
from what is left. Two of the three fingers share a drain, so the kit's own drain junction would not scale with W.
The second device is therefore given the junction of one finger times 3 (as, ad, ps, pd), and cdb, cjd and cjs then
scale with W.

PSP computes a device of NF fingers from one finger of W/NF (the op gives one finger and three the same weff and the
same local parameters but for the fringe and the parasitic resistances), and this card has no term that tells the
fingers apart. The stress and well-proximity terms are off (SA, SB, SCA, SCB and SCC left at 0, KUO, KVTHO, WEB and
WEC 0), and so is the edge transistor (SWEDGE 0). Of the parasitic resistances, the gate's carries no current in this
card. The kit sets the bulk and well resistances as 0.002 ng/w (rbulko, rwello), which is the same for one finger and
for three (400 ohm from the bulk pin to the inner bulk in the op of both at 10 um), so three fingers carry three times
the bulk current through it. At the 10 um points that current is at most 55 nA a finger (impact ionization in the
NMOS at VDS 2.45 V), which lowers the inner VSB of three fingers by 44 uV more than that of one and moves ID by a few
parts in 1e5. With the per-finger parts out, one finger and three therefore differ only by that and by the second
op's own convergence, so the second device is allowed one more RELTOL, 0.2% in all.

A narrow finger does not follow W scaling from a wide one: the card's width terms move the local parameters of a
narrow finger (lp_vfb, lp_neff, lp_dphib), and with 1.5 um fingers an earlier version of this check found 2.1 times
the ID per um of a 10 um finger (sg13_hv_nmos ff -40 C, L 0.52 um, weak inversion). This is why the table holds
fingers of several widths, and a lookup scales only from the grid widths on either side of the finger asked for.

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

# off-grid points: L (um), VGS, VDS, VSB (V, magnitudes), finger width (um)
POINTS = (
    (1.73, 0.4125, 1.25, 0.25, 10.0),
    (0.52, 0.5125, 0.65, 0.75, 10.0),
    (3.87, 0.8125, 1.85, 0.25, 10.0),
    (0.89, 1.3125, 2.45, 0.25, 10.0),
    (7.07, 1.6125, 1.55, 1.25, 10.0),
    (0.52, 2.4125, 0.05, 0.25, 10.0),
    (2.6, 1.0125, 1.05, 1.75, 10.0),
    (1.73, 0.8125, 1.25, 0.75, 0.89),
    (0.89, 1.3125, 2.45, 1.25, 2.0),
)

# the table's finger (the widest of its width axis) and the fingers of the second device
TABLE_WIDTH = 10.0
TABLE_FINGERS = 1
SECOND_FINGERS = 3

# the kit's drain and source length of a single finger (z1 of the subcircuit), in um
JUNCTION_LENGTH = 0.34

SOLVER_TOLERANCE = 1e-3
WIDTH_ALLOWANCE = SOLVER_TOLERANCE
INTERPOLATION_SAFETY = 2.0

# table axes in stored order
FORMAT = b"gimsize table 2\n"
ORDER = ("width", "length", "vsb", "vds", "vgs")
LOGARITHMIC_AXES = ("width", "length", "vsb", "vgs")
VDS = ORDER.index("vds")

# quantities that a lookup does not scale with the finger width, and those blended as ratios to id
INTENSIVE = ("vth", "vdsat", "fug")
RATIOS = ("gm", "gmb", "fug")

# q/k in K/V
THERMAL = 1.602176634e-19 / 1.380649e-23

# cross-checks at grid points of the table's finger: L, VGS, VDS, VSB
WEAK_POINT = (2.0, 0.35, 1.0, 0.0)
WEAK_TOLERANCE = 0.01
NOISE_POINT = (2.0, 0.7, 1.5, 0.0)
NOISE_FREQUENCIES = tuple(10.0 ** k for k in range(10))
SFL_TOLERANCE = 0.01
SID_TOLERANCE = 0.02
EF_TOLERANCE = 0.01

# table file

def read_table(path):
    """Returns the header (a dict of word lists), the axes and the data as an array (width, length, vsb, vds, vgs,
    quantity)."""
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if not raw.startswith(FORMAT):
        raise CheckError(f"{path}: not a gimsize table of format 2")
    end = raw.find(b"\nend\n")
    if end < 0:
        raise CheckError(f"{path}: the header has no end")
    header = {}
    for line in raw[:end].decode("ascii", "replace").splitlines()[1:]:
        words = line.split()
        if words:
            header[words[0]] = words[1:]
    for key in ("device", "corner", "temperature", "fingers", "quantities", "order") + ORDER:
        if key not in header:
            raise CheckError(f"{path}: the header has no {key}")
    if tuple(header["quantities"]) != QUANTITIES:
        raise CheckError(f"{path}: quantities {' '.join(header['quantities'])}")
    if header["order"] != list(ORDER) + ["quantity"]:
        raise CheckError(f"{path}: order {' '.join(header['order'])}")
    try:
        axes = {axis: numpy.array([float(value) for value in header[axis]]) for axis in ORDER}
    except ValueError as error:
        raise CheckError(f"{path}: garbled axis: {error}")
    for axis, values in axes.items():
        least = 1 if axis == "width" else 2
        if len(values) < least or not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.diff(values) > 0):
            raise CheckError(f"{path}: the {axis} axis is not a rising list of numbers")
        if axis in ("width", "length") and values[0] <= 0:
            raise CheckError(f"{path}: the {axis} axis holds {values[0]:g}")
    shape = tuple(len(axes[axis]) for axis in ORDER) + (len(QUANTITIES),)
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


def thermal_limit(temperature):
    """q/kT in 1/V at TEMPERATURE in C."""
    return THERMAL / (float(temperature) + 273.15)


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
    stdout = ngspice.run_tcl(script, TCLSH, timeout, "gimsize lookup failed")

    values = []
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "lookup":
            continue
        index = len(values)
        if index >= len(points):
            raise CheckError(f"garbled lookup line: {line}")
        size = len(points[index])
        point = words[1:1 + size]
        pairs = words[1 + size:]
        if len(pairs) % 2:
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


def values_of(point):
    length, vgs, vds, vsb, width = point
    return {"width": width, "length": length, "vsb": vsb, "vds": vds, "vgs": vgs}


def cell_of(axes, name, value):
    """The lower grid index of the cell around VALUE on axis NAME and the fraction in it (1/W on the width axis, log L
    on the length axis); None on the width axis at or above its widest."""
    axis = axes[name]
    if name != "width":
        return bracket(axis, value, name == "length")
    if value >= axis[-1]:
        return None
    if value < axis[0]:
        raise CheckError(f"finger width {value:g} um is below the table's narrowest of {axis[0]:g} um")
    index = min(int(numpy.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (1 / value - 1 / axis[index]) / (1 / axis[index + 1] - 1 / axis[index])


def axis_weights(axes, name, value, linear_vsb=False):
    """The grid indexes and weights of VALUE along axis NAME as gimsize takes them, zero weights left out: linear in
    1/W, log L, VDS and VGS, and cubic Lagrange along VSB over the cell's two grid points and one more on each side,
    the four shifted inside the axis at its ends. LINEAR_VSB takes VSB linearly too."""
    axis = axes[name]
    place = cell_of(axes, name, value)
    if place is None:
        return [(len(axis) - 1, 1.0)]
    index, fraction = place
    if name == "vsb" and not linear_vsb and len(axis) >= 4 and 0 < fraction < 1:
        start = min(max(index - 1, 0), len(axis) - 4)
        stencil = range(start, start + 4)
        pairs = [(k, math.prod((value - axis[j]) / (axis[k] - axis[j]) for j in stencil if j != k)) for k in stencil]
    else:
        pairs = [(index, 1 - fraction), (index + 1, fraction)]
    return [(k, float(weight)) for k, weight in pairs if weight != 0]


def around(axes, point, linear_vsb=False):
    values = values_of(point)
    return {name: axis_weights(axes, name, values[name], linear_vsb) for name in ORDER}


def cell(axes, point, linear_vsb=False):
    """The grid points that a lookup at POINT blends, as (weight, (L, VGS, VDS, VSB, W), indexes in ORDER)."""
    corners = []
    for combination in itertools.product(*around(axes, point, linear_vsb).values()):
        weight = math.prod(weight for _, weight in combination)
        if weight == 0:
            continue
        indexes = tuple(index for index, _ in combination)
        grid = {name: float(axes[name][index]) for name, index in zip(ORDER, indexes)}
        corners.append((weight, (grid["length"], grid["vgs"], grid["vds"], grid["vsb"], grid["width"]), indexes))
    return corners


def group_blend(members):
    """The blend of one VDS group's (weight, value) pairs: the group's weight times the exp of the weighted mean of the
    logarithms where the value is positive at every point, else the plain weighted sum."""
    total = sum(weight for weight, _ in members)
    if all(value > 0 for _, value in members):
        return total * math.exp(sum(weight * math.log(value) for weight, value in members) / total)
    return sum(weight * value for weight, value in members)


def blend(samples):
    """A quantity interpolated from SAMPLES (weight, VDS index, value) of the grid points around a point: each VDS
    group by group_blend, the groups added linearly. A single grid point takes the stored value as it is."""
    used = [sample for sample in samples if sample[0] != 0]
    if len(used) == 1:
        return used[0][2]
    return sum(group_blend([(weight, value) for weight, index, value in used if index == group])
               for group in sorted({index for _, index, _ in used}))


def held_ratio(quantity, value, thermal):
    """A grid point's ratio of QUANTITY to id as a lookup blends it: gm/id and gmb/id within zero and q/kT, fug/id
    above zero."""
    ceiling = thermal if quantity in ("gm", "gmb") else math.inf
    return min(max(value, 0.0), ceiling)


def ratio_blend(samples, quantity, thermal):
    """gm, gmb or fug from SAMPLES (weight, VDS index, values by quantity): in a VDS group where id is positive at
    every point, id's blend times the blend of the held ratios to id (of their logarithms where every ratio is
    positive, else plain, as a weighted mean); elsewhere by group_blend of the quantity itself."""
    used = [sample for sample in samples if sample[0] != 0]
    if len(used) == 1:
        return used[0][2][quantity]
    result = 0.0
    for group in sorted({index for _, index, _ in used}):
        members = [(weight, values) for weight, index, values in used if index == group]
        if not all(values["id"] > 0 for _, values in members):
            result += group_blend([(weight, values[quantity]) for weight, values in members])
            continue
        total = sum(weight for weight, _ in members)
        ratios = [(weight, held_ratio(quantity, values[quantity] / values["id"], thermal))
                  for weight, values in members]
        current = group_blend([(weight, values["id"]) for weight, values in members])
        result += current * group_blend(ratios) / total
    return result


def scaled(values, width, grid_width):
    """VALUES of a finger of GRID_WIDTH made those of a finger of WIDTH, as a lookup scales them."""
    return {quantity: value if quantity in INTENSIVE else value * width / grid_width
            for quantity, value in values.items()}


def law(axes, point, values_at, limit, linear_vsb=None):
    """The stored quantities at POINT blended by gimsize's law from VALUES_AT(indexes), the unscaled values by quantity
    at a grid point, and whether VSB was blended linearly. LIMIT is q/kT at the table's temperature. Where LINEAR_VSB
    is None, a blend whose gm/ID exceeds LIMIT is made again with linear VSB weights, and one still above fails."""
    tries = (False, True) if linear_vsb is None else (linear_vsb,)
    for linear in tries:
        samples = [(weight, indexes[VDS], scaled(values_at(indexes), point[4], axes["width"][indexes[0]]))
                   for weight, _, indexes in cell(axes, point, linear)]
        result = {quantity: blend([(weight, index, values[quantity]) for weight, index, values in samples])
                  for quantity in QUANTITIES if quantity not in RATIOS}
        result.update({quantity: ratio_blend(samples, quantity, limit) for quantity in RATIOS})
        if linear_vsb is not None or not (result["id"] > 0 and result["gm"] / result["id"] > limit):
            return result, linear
    raise CheckError(f"gm/ID is above q/kT at {where(point)}")


def table_values(data):
    return lambda indexes: dict(zip(QUANTITIES, (float(value) for value in data[indexes])))


def derived(values, width):
    """gm/ID, ft, gm/gds and ID per um of finger width from the stored quantities."""
    return {
        "gmid": values["gm"] / values["id"],
        "ft": values["gm"] / (2 * math.pi * values["cgg"]),
        "gain": values["gm"] / values["gds"],
        "idw": values["id"] / width,
    }


def per_finger_width(axes, data):
    """The table's data with every quantity that grows with W divided by its grid width: the field that the bound
    takes its differences of."""
    result = data / axes["width"][:, None, None, None, None, None]
    for quantity in INTENSIVE:
        column = QUANTITIES.index(quantity)
        result[..., column] = data[..., column]
    return result


def per_um(values, width):
    return {quantity: value if quantity in INTENSIVE else value / width for quantity, value in values.items()}


# interpolation error

def coordinate(axes, name):
    if name == "length":
        return numpy.log(axes[name])
    if name == "width":
        return 1 / axes[name]
    return axes[name]


def grid_lines(weights, name, group=None):
    """The grid lines along axis NAME through a lookup's cell (WEIGHTS as around gives them): the other axes' indexes
    in ORDER, with VDS fixed at index GROUP when given."""
    others = [[group] if other == "vds" and group is not None else [index for index, _ in weights[other]]
              for other in ORDER if other != name]
    return list(itertools.product(*others))


def on_line(lines, name, index):
    """The grid position of INDEX along axis NAME on grid line LINES."""
    position = list(lines)
    position.insert(ORDER.index(name), index)
    return tuple(position)


def interpolated(axes, point, name):
    """The cell's lower index on axis NAME where POINT lies inside a cell, else None."""
    place = cell_of(axes, name, values_of(point)[name])
    if place is None or place[1] in (0, 1):
        return None
    return place[0]


def middles(axes, point, linear_vsb=False):
    """The mid-cell points of POINT's cell along VSB and along each other axis where the cell is at an end of it, on
    every grid line of grid_lines, as (position, (L, VGS, VDS, VSB, W)). The position holds index + 0.5 on the halved
    axis; L is halved on a log scale and W on a scale of 1/W."""
    weights = around(axes, point, linear_vsb)
    results = []
    for name in ORDER:
        index = interpolated(axes, point, name)
        if index is None or (name != "vsb" and 0 < index < len(axes[name]) - 2):
            continue
        low, high = axes[name][index], axes[name][index + 1]
        if name == "length":
            middle = math.sqrt(low * high)
        elif name == "width":
            middle = 2 / (1 / low + 1 / high)
        else:
            middle = (low + high) / 2
        for lines in grid_lines(weights, name):
            position = on_line(lines, name, index + 0.5)
            values = {other: float(axes[other][line]) if other != name else float(middle)
                      for other, line in zip(ORDER, position)}
            results.append((position, (values["length"], values["vgs"], values["vds"], values["vsb"],
                                       values["width"])))
    return results


def position_width(axes, position):
    """The finger width of a grid or mid-cell position."""
    index = position[0]
    if index % 1:
        low, high = axes["width"][int(index)], axes["width"][int(index) + 1]
        return 2 / (1 / low + 1 / high)
    return float(axes["width"][index])


def divided_difference(x, y, kind, reference=None):
    """The divided difference of Y over X of the order len(X) - 1, of ln Y ("logarithm"), Y ("plain") or Y divided by
    REFERENCE ("relative"); None where it cannot be taken."""
    if not all(math.isfinite(value) for value in y):
        return None
    if kind == "logarithm":
        if min(y) <= 0:
            return None
        y = [math.log(value) for value in y]
    table = list(y)
    for order in range(1, len(x)):
        table = [(table[k + 1] - table[k]) / (x[k + order] - x[k]) for k in range(len(table) - 1)]
    result = table[0]
    if kind == "relative":
        if reference is None or reference <= 0:
            return None
        result /= reference
    return result


def axis_error(axes, field, point, name, kind, group=None, fresh=None, linear_vsb=False):
    """The interpolation error along axis NAME at POINT, without INTERPOLATION_SAFETY, of f, FIELD (an array on the
    grid, indexed in ORDER) as divided_difference takes it; the reference of "relative" is FIELD's linear
    interpolation along the line.

    Linear between grid points x0 and x1 the error is (x - x0)(x - x1) f[x0, x1, x], and f[x0, x1, x] is taken as the
    largest second divided difference over the grid lines of grid_lines, each over the cell's two grid points and the
    next one on each side that has one, and over the cell's two grid points and the mid-cell point where FRESH
    (ngspice values by position) holds all three. The cubic blend along VSB over x0 .. x3 errs by
    (x - x0) .. (x - x3) f[x0, .., x3, x], and f[x0, .., x3, x] is taken as the largest fourth divided difference over
    five grid points that hold the four, and over the four and the mid-cell point where FRESH holds all five."""
    index = interpolated(axes, point, name)
    if index is None:
        return 0.0
    value = values_of(point)[name]
    weights = around(axes, point, linear_vsb)
    stencil = [k for k, _ in weights[name]]
    cubic = len(stencil) == 4
    x = coordinate(axes, name)
    at = {"length": math.log(value), "width": 1 / value}.get(name, value)
    middle = (x[index] + x[index + 1]) / 2
    fraction = (at - x[index]) / (x[index + 1] - x[index])

    largest = None
    for lines in grid_lines(weights, name, group):
        values = [float(entry) for entry in field[on_line(lines, name, slice(None))]]
        reference = (1 - fraction) * values[index] + fraction * values[index + 1]
        if cubic:
            sets = [list(range(start, start + 5)) for start in range(len(x) - 4)
                    if start <= stencil[0] and stencil[-1] <= start + 4]
            candidates = [([x[k] for k in members], [values[k] for k in members]) for members in sets]
            keys = [on_line(lines, name, k) for k in stencil] + [on_line(lines, name, index + 0.5)]
            nodes = [x[k] for k in stencil] + [middle]
        else:
            candidates = [(x[start:start + 3], values[start:start + 3]) for start in (index - 1, index)
                          if start >= 0 and start + 3 <= len(x)]
            keys = [on_line(lines, name, index + step) for step in (0, 0.5, 1)]
            nodes = [x[index], middle, x[index + 1]]
        if fresh is not None and all(key in fresh for key in keys):
            candidates.append((nodes, [fresh[key] for key in keys]))
        for xs, ys in candidates:
            difference = divided_difference(list(xs), list(ys), kind, reference)
            if difference is not None:
                largest = abs(difference) if largest is None else max(largest, abs(difference))
    if largest is None:
        raise CheckError(f"no divided difference along {name} at {where(point)}")
    nodes = [x[k] for k in stencil] if cubic else [x[index], x[index + 1]]
    return abs(math.prod(at - node for node in nodes)) * largest


def logarithmic_error(axes, field, point, group=None, fresh=None, linear_vsb=False):
    """The bound of ln FIELD's interpolation error over 1/W, log(L), VSB and VGS at POINT, with
    INTERPOLATION_SAFETY."""
    return INTERPOLATION_SAFETY * sum(axis_error(axes, field, point, name, "logarithm", group, fresh, linear_vsb)
                                      for name in LOGARITHMIC_AXES)


def plain_error(axes, field, point, group, fresh=None, linear_vsb=False):
    return INTERPOLATION_SAFETY * sum(axis_error(axes, field, point, name, "plain", group, fresh, linear_vsb)
                                      for name in LOGARITHMIC_AXES)


def ratio_bound(numerator, denominator):
    """The bound of a ratio from the relative bounds of its parts."""
    if denominator >= 1:
        return math.inf
    return (1 + numerator) / (1 - denominator) - 1


def ratio_field(data, numerator, denominator):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return data[..., QUANTITIES.index(numerator)] / data[..., QUANTITIES.index(denominator)]


def ratio_fresh(fresh, numerator, denominator):
    if fresh is None:
        return None
    return {position: values[numerator] / values[denominator] if values[denominator] != 0 else math.nan
            for position, values in fresh.items()}


def ratio_error(axes, data, point, numerator, denominator, fresh=None, linear_vsb=False):
    """The bound of the error of the lookup's NUMERATOR / DENOMINATOR where gimsize blends both as logarithms in
    every VDS group, relative, with INTERPOLATION_SAFETY and SOLVER_TOLERANCE."""
    field = ratio_field(data, numerator, denominator)
    values = ratio_fresh(fresh, numerator, denominator)
    total = sum(axis_error(axes, field, point, name, "logarithm", fresh=values, linear_vsb=linear_vsb)
                for name in ORDER)

    # change across the VDS cell
    index = interpolated(axes, point, "vds")
    if index is not None:
        fraction = cell_of(axes, "vds", values_of(point)["vds"])[1]
        change = max(abs(math.log(field[on_line(lines, "vds", index + 1)] / field[on_line(lines, "vds", index)]))
                     for lines in grid_lines(around(axes, point, linear_vsb), "vds"))
        total += max(fraction, 1 - fraction) * change
    return float(math.expm1(INTERPOLATION_SAFETY * total)) + SOLVER_TOLERANCE


def group_kind(field, current, quantity, members):
    """How gimsize blends QUANTITY in one VDS group: "logarithm", "ratio" (id as logarithms times the plain mean of
    the ratio to id) or "plain"."""
    positive = all(field[indexes] > 0 for _, indexes in members)
    if quantity not in RATIOS:
        return "logarithm" if positive else "plain"
    if not all(current[indexes] > 0 for _, indexes in members):
        return "logarithm" if positive else "plain"
    return "logarithm" if positive else "ratio"


def bounds(axes, data, point, direct, fresh=None, linear_vsb=False):
    """The bound of each lookup's error against the direct op at POINT, relative. DATA is the table's data per um of
    finger width (per_finger_width), DIRECT the op's values and FRESH ngspice's values by grid position for the
    cell's grid points and mid-cell points, both per um of finger width too."""
    groups = {}
    for weight, _, indexes in cell(axes, point, linear_vsb):
        groups.setdefault(indexes[VDS], []).append((weight, indexes))
    current = data[..., QUANTITIES.index("id")]
    fresh_current = None if fresh is None else {position: values["id"] for position, values in fresh.items()}
    results = {}
    logarithmic = {}
    for quantity in QUANTITIES:
        field = data[..., QUANTITIES.index(quantity)]
        values = None if fresh is None else {position: fresh[position][quantity] for position in fresh}
        kinds = {group: group_kind(field, current, quantity, members) for group, members in groups.items()}

        # every group as logarithms
        logarithmic[quantity] = all(kind == "logarithm" for kind in kinds.values())
        if logarithmic[quantity]:
            logarithm = logarithmic_error(axes, field, point, fresh=values, linear_vsb=linear_vsb)
            vds = INTERPOLATION_SAFETY * axis_error(axes, field, point, "vds", "relative", fresh=values,
                                                    linear_vsb=linear_vsb)
            results[quantity] = float((1 + vds) * math.exp(logarithm) - 1) + SOLVER_TOLERANCE
            continue

        # a group blended otherwise
        total = INTERPOLATION_SAFETY * axis_error(axes, field, point, "vds", "plain", fresh=values,
                                                  linear_vsb=linear_vsb)
        for group, members in groups.items():
            weight = sum(member_weight for member_weight, _ in members)
            if kinds[group] == "logarithm":
                estimate = math.exp(sum(member_weight * math.log(field[indexes])
                                        for member_weight, indexes in members) / weight)
                total += weight * estimate * math.expm1(logarithmic_error(axes, field, point, group, values,
                                                                          linear_vsb))
            elif kinds[group] == "ratio":
                estimate = math.exp(sum(member_weight * math.log(current[indexes])
                                        for member_weight, indexes in members) / weight)
                error = logarithmic_error(axes, current, point, group, fresh_current, linear_vsb)
                ratios = ratio_field(data, quantity, "id")
                mean = sum(member_weight * ratios[indexes] for member_weight, indexes in members) / weight
                spread = plain_error(axes, ratios, point, group, ratio_fresh(fresh, quantity, "id"), linear_vsb)
                total += weight * estimate * (math.expm1(error) * abs(mean) + math.exp(error) * spread)
            else:
                total += weight * plain_error(axes, field, point, group, values, linear_vsb)
        if direct[quantity] == 0:
            raise CheckError(f"{quantity} is zero at {where(point)}")
        results[quantity] = float(total / abs(direct[quantity])) + SOLVER_TOLERANCE

    # derived quantities
    for quantity, denominator in (("gmid", "id"), ("ft", "cgg"), ("gain", "gds")):
        results[quantity] = ratio_bound(results["gm"], results[denominator])
        if logarithmic["gm"] and logarithmic[denominator]:
            results[quantity] = min(results[quantity], ratio_error(axes, data, point, "gm", denominator, fresh,
                                                                   linear_vsb))
    results["idw"] = results["id"]
    return results


# deck

def element(name, device, sign, point, fingers=1, junction=""):
    length, vgs, vds, vsb, width = point
    return [f"vd{name} {name}d 0 dc {sign * vds:.6g}", f"vg{name} {name}g 0 dc {sign * vgs:.6g}",
            f"vb{name} {name}b 0 dc {-sign * vsb:.6g}",
            f"x{name} {name}d {name}g 0 {name}b {device} w={width:.6g}u l={length:g}u ng={fingers}{junction}"]


def second_device(point):
    """POINT with the width of SECOND_FINGERS fingers, and the junction of one finger times SECOND_FINGERS."""
    finger = point[4]
    area = finger * JUNCTION_LENGTH * SECOND_FINGERS
    perimeter = 2 * (finger + JUNCTION_LENGTH) * SECOND_FINGERS
    return point[:4] + (finger * SECOND_FINGERS,), \
        f" as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u"


def point_plan(axes, data, point, limit):
    """Whether the lookup at POINT blends VSB linearly (the q/kT guard), its grid points and its mid-cell points."""
    _, linear_vsb = law(axes, point, table_values(data), limit)
    return linear_vsb, cell(axes, point, linear_vsb), middles(axes, point, linear_vsb)


def deck(device, corner, temperature, axes, plans):
    """The check's deck and the names of the values it prints.

    Instance pK is point K at its finger width, qK the same in SECOND_FINGERS fingers, cKxJ grid point J of its cell
    and mKxJ mid-cell point J of middles, each from PLANS (point_plan of each point). Instance n is the noise device,
    with its drain fed through an inductor and loaded by a noiseless resistor to AC ground."""
    sign = -1 if device == "sg13_hv_pmos" else 1
    lines = [f"gimsize table check: {device} {corner} {temperature} C", f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}"]
    printed = {}
    for k, (point, (_, corners, mids)) in enumerate(zip(POINTS, plans)):
        second, junction = second_device(point)
        lines += element(f"p{k}", device, sign, point)
        lines += element(f"q{k}", device, sign, second, SECOND_FINGERS, junction)
        printed[f"p{k}"] = QUANTITIES + ("lp_cfr", "lp_cfrd", "lp_cgbov")
        printed[f"q{k}"] = QUANTITIES + ("lp_cfr", "lp_cfrd", "lp_cgbov")
        for j, (_, grid_point, _) in enumerate(corners):
            lines += element(f"c{k}x{j}", device, sign, grid_point)
            printed[f"c{k}x{j}"] = QUANTITIES
        for j, (_, middle) in enumerate(mids):
            lines += element(f"m{k}x{j}", device, sign, middle)
            printed[f"m{k}x{j}"] = QUANTITIES

    # noise device
    length, vgs, vds, vsb = NOISE_POINT
    lines += [f"vdn nf 0 dc {sign * vds:.6g}", "ln nf nd 1e9", "rn nd nx 1k noisy=0", "cn nx 0 1",
              f"vgn ng 0 dc {sign * vgs:.6g}", f"vbn nb 0 dc {-sign * vsb:.6g}", "idrive 0 nd dc 0 ac 1",
              f"xn nd ng 0 nb {device} w={TABLE_WIDTH:g}u l={length:g}u ng={TABLE_FINGERS}"]
    printed["n"] = ("fknee", "lp_ef")

    # every operating-point parameter is saved and printed at once, as a let of each one takes ngspice about 6 ms
    saved = sorted({instance_parameter(device, name, parameter) for name, parameters in printed.items()
                    for quantity in parameters for parameter in parameters_of(quantity)})
    lines += [".save " + " ".join(saved + ["inoise_spectrum"]), ".control", "set num_threads=1", "set numdgt=12", "op",
              "print all"]
    names = []
    lines += [f"noise v(nd) idrive dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}", "setplot noise1"]
    for k in range(len(NOISE_FREQUENCIES)):
        lines += [f"let noise_frequency{k} = frequency[{k}]", f"print noise_frequency{k}",
                  f"let noise_density{k} = inoise_spectrum[{k}]", f"print noise_density{k}"]
        names += [f"noise_frequency{k}", f"noise_density{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed, names


def instance_parameter(device, name, parameter):
    return f"@n.x{name}.n{device}[{parameter}]"


def parameters_of(quantity):
    return re.findall(r"[a-z_]+", EXPRESSIONS.get(quantity, quantity))


def evaluate(expression, values):
    """A sum and difference of operating-point parameters, VALUES by parameter name."""
    total = 0.0
    sign = 1.0
    for token in re.findall(r"[a-z_]+|[+-]", expression):
        if token in "+-":
            sign = 1.0 if token == "+" else -1.0
        else:
            total += sign * values[token]
    return total


def measure(text, device, printed, names):
    """The values of the deck's output: NAME_QUANTITY of each instance of PRINTED made from its parameters, and
    NAMES as they are printed."""
    wanted = sorted({instance_parameter(device, name, parameter) for name, quantities in printed.items()
                     for quantity in quantities for parameter in parameters_of(quantity)})
    raw = ngspice.parse(text, wanted + list(names), listed=5)
    measured = {name: raw[name] for name in names}
    for name, quantities in printed.items():
        values = {parameter: raw[instance_parameter(device, name, parameter)]
                  for quantity in quantities for parameter in parameters_of(quantity)}
        for quantity in quantities:
            measured[f"{name}_{quantity}"] = evaluate(EXPRESSIONS.get(quantity, quantity), values)
    return measured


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
    length, vgs, vds, vsb = point[:4]
    width = point[4] if len(point) > 4 else TABLE_WIDTH
    return f"L {length:g} VGS {vgs:g} VDS {vds:g} VSB {vsb:g} W {width:g}"


def point_values(measured, name, width):
    values = {quantity: measured[f"{name}_{quantity}"] for quantity in QUANTITIES}
    values.update(derived(values, width))
    return values


def per_width(values, measured, name, fingers, scale, width):
    """VALUES at instance NAME's W without the parts that the kit sets per finger, the stored quantities divided by
    SCALE where they grow with W, and the derived ones made again from these with the finger width WIDTH."""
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
        if quantity not in INTENSIVE:
            result[quantity] /= scale
    result.update(derived(result, width))
    return result


def fresh_values(measured, axes, k, plan):
    """ngspice's values of point K's grid points and mid-cell points by position, per um of finger width."""
    _, corners, mids = plan
    fresh = {indexes: {quantity: measured[f"c{k}x{j}_{quantity}"] for quantity in QUANTITIES}
             for j, (_, _, indexes) in enumerate(corners)}
    fresh.update({position: {quantity: measured[f"m{k}x{j}_{quantity}"] for quantity in QUANTITIES}
                  for j, (position, _) in enumerate(mids)})
    return {position: per_um(values, position_width(axes, position)) for position, values in fresh.items()}


def comparisons(axes, data, tool, measured, plans, limit):
    """Rows (deviation, tolerance, passed, lookup error, grid error, point) by check and quantity, and rows of the
    VSB blend of the quantities positive at every grid point (point, quantity, error of the lookup, error of the same
    law with linear VSB weights, VSB term of the bound, the same for linear weights), all against the op at the
    point. The checks are "table" (lookup against the
    grid points' blend), "second" (the same carried to the second W) and "direct" (lookup against the op at the
    point, where the tolerance is the interpolation bound and both errors are the lookup's)."""
    rows = {}
    vsb_rows = []
    density = per_finger_width(axes, data)
    for k, (point, plan) in enumerate(zip(POINTS, plans)):
        width = point[4]
        linear_vsb, corners, _ = plan
        direct = point_values(measured, f"p{k}", width)
        second = point_values(measured, f"q{k}", width * SECOND_FINGERS)
        fresh = {indexes: {quantity: measured[f"c{k}x{j}_{quantity}"] for quantity in QUANTITIES}
                 for j, (_, _, indexes) in enumerate(corners)}
        grid, _ = law(axes, point, fresh.__getitem__, limit, linear_vsb=linear_vsb)
        grid.update(derived(grid, width))
        fresh_per_um = fresh_values(measured, axes, k, plan)
        direct_per_um = per_um({quantity: direct[quantity] for quantity in QUANTITIES}, width)
        limits = bounds(axes, density, point, direct_per_um, fresh_per_um, linear_vsb)

        # second W: per-finger parts out on both sides, the grid's error carried over
        own = {name: per_width(values, measured, f"p{k}", 1, 1.0, width)
               for name, values in (("lookup", tool[k]), ("grid", grid), ("direct", direct))}
        other = per_width(second, measured, f"q{k}", SECOND_FINGERS, SECOND_FINGERS, width)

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

        # the cubic VSB blend against a linear one
        if not linear_vsb and interpolated(axes, point, "vsb") is not None:
            linear, _ = law(axes, point, table_values(data), limit, linear_vsb=True)
            for quantity in QUANTITIES:
                field = density[..., QUANTITIES.index(quantity)]
                if not all(field[indexes] > 0 for _, _, indexes in corners):
                    continue
                values = {position: fresh_per_um[position][quantity] for position in fresh_per_um}
                terms = []
                for flag in (False, True):
                    try:
                        terms.append(INTERPOLATION_SAFETY * axis_error(axes, field, point, "vsb", "logarithm",
                                                                       fresh=values, linear_vsb=flag))
                    except CheckError:
                        terms.append(math.nan)
                vsb_rows.append((point, quantity, (tool[k][quantity] - direct[quantity]) / abs(direct[quantity]),
                                 (linear[quantity] - direct[quantity]) / abs(direct[quantity]), *terms))
    return rows, vsb_rows


def vsb_summary(label, vsb_rows):
    """One line of how the cubic VSB blend and its bound compare with a linear one at the points off the VSB grid."""
    if not vsb_rows:
        return f"{label}, VSB blend: no point between VSB grid points"
    cubic = numpy.array([abs(row[2]) for row in vsb_rows])
    linear = numpy.array([abs(row[3]) for row in vsb_rows])
    terms = numpy.array([(row[4], row[5]) for row in vsb_rows if math.isfinite(row[4]) and math.isfinite(row[5])
                         and row[5] > 0])
    ratio = float(numpy.median(terms[:, 0] / terms[:, 1])) if len(terms) else math.nan
    points = len({row[0] for row in vsb_rows})
    return (f"{label}, VSB blend at {points} points between VSB grid points, {len(vsb_rows)} positive quantities: "
            f"error against ngspice median {numpy.median(cubic):.3%}, largest {cubic.max():.3%} (cubic), median "
            f"{numpy.median(linear):.3%}, largest {linear.max():.3%} (linear weights); VSB term of the bound, cubic "
            f"against linear, median ratio {ratio:.3g}")


# cross-checks

def weak_inversion(axes, data):
    """gm/ID against d ln(ID)/dVGS from the table's own ID column, at WEAK_POINT."""
    length, vgs, vds, vsb = WEAK_POINT
    sweep = data[len(axes["width"]) - 1, grid_index(axes, "length", length), grid_index(axes, "vsb", vsb),
                 grid_index(axes, "vds", vds)]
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
    index = (len(axes["width"]) - 1, grid_index(axes, "length", length), grid_index(axes, "vsb", vsb),
             grid_index(axes, "vds", vds),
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
    if axes["width"][-1] != TABLE_WIDTH or header["fingers"] != [str(TABLE_FINGERS)]:
        raise CheckError(f"widest finger {axes['width'][-1]:g} um, ng {' '.join(header['fingers'])}; the check is set "
                         f"for fingers of {TABLE_WIDTH:g} um, ng {TABLE_FINGERS}")

    limit = thermal_limit(temperature)
    plans = [point_plan(axes, data, point, limit) for point in POINTS]
    tool = lookups(path.parent, device, corner, temperature, POINTS, timeout)
    text, printed, names = deck(device, corner, temperature, axes, plans)
    measured = measure(run_ngspice(outdir / "tables" / path.stem, text, timeout), device, printed, names)

    lines = []
    passed = True
    names = {"table": "lookup", "second": f"{SECOND_FINGERS} fingers", "direct": "direct op"}
    rows, vsb_rows = comparisons(axes, data, tool, measured, plans, limit)
    for (check, quantity), check_rows in rows.items():
        deviation, tolerance, _, lookup_error, grid_error, point = worst(check_rows)
        ok = all(row[2] for row in check_rows)
        passed &= ok
        if check == "direct":
            lines.append(f"{label}, {names[check]}, {quantity}: lookup {lookup_error:+.3%} against ngspice at "
                         f"{where(point)}, bound {tolerance:.3%}, ratio {abs(deviation) / tolerance:.3f}: "
                         f"{verdict(ok)}")
        else:
            lines.append(f"{label}, {names[check]}, {quantity}: {deviation:+.3%} beyond the grid's error at "
                         f"{where(point)} (lookup {lookup_error:+.2%}, grid {grid_error:+.2%} against ngspice), "
                         f"tolerance {tolerance:.1%}: {verdict(ok)}")
    lines.append(vsb_summary(label, vsb_rows))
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
