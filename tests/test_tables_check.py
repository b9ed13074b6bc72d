"""The table check: its comparison, its interpolation and bound, its reading of ngspice, the real tt 27 NMOS table
and planted faults."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "checks" / "tables.py"
TABLE = ROOT / "build" / "tables" / "sg13_hv_nmos_tt_27.tbl"
MISSING_TABLE = f"no {TABLE.relative_to(ROOT)}: build it with 'bin/gimsize tables sg13_hv_nmos tt 27'"
NAMES = ["p0_id", "p0_gm", "p0_gds"]
TOLERANCE = 0.01

sys.path.insert(0, str(CHECK.parent))
import tables  # noqa: E402


def run_check(folder, out):
    result = subprocess.run([sys.executable, str(CHECK), "--out", str(out), str(folder)], capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def table_lines(output):
    return {line.split(", ")[2].split(":")[0]: line for line in output.splitlines() if ", lookup, " in line}


# comparison
@pytest.mark.parametrize("factor, passes", [
    (1 + 0.999 * TOLERANCE, True),
    (1 + 1.001 * TOLERANCE, False),
    (1 - 0.999 * TOLERANCE, True),
    (1 - 1.001 * TOLERANCE, False),
], ids=["just inside above", "just outside above", "just inside below", "just outside below"])
def test_compare_at_the_tolerance(factor, passes):
    grid, direct = 2.0e-6, 1.6e-6
    deviation, lookup_error, grid_error, passed = tables.compare(grid * factor, grid, direct, TOLERANCE)
    assert passed is passes
    assert deviation == pytest.approx(factor - 1)
    assert lookup_error == pytest.approx(grid * factor / direct - 1)
    assert grid_error == pytest.approx(0.25)


def test_lookup_equal_to_direct_op_fails_where_the_grid_errs():
    direct = 1.6e-6
    assert not tables.compare(direct, 2.0e-6, direct, TOLERANCE)[3]


def test_zero_cannot_be_compared():
    with pytest.raises(tables.CheckError, match="zero"):
        tables.compare(1.0, 0.0, 1.0, TOLERANCE)


def test_worst_in_both_orders():
    small = (0.002, TOLERANCE, True, "small")
    large = (-0.008, TOLERANCE, True, "large")
    assert tables.worst([small, large]) is large
    assert tables.worst([large, small]) is large


def test_worst_against_its_tolerance():
    loose = (0.03, 0.041, True, "loose")
    tight = (0.002, 0.001, False, "tight")
    assert tables.worst([loose, tight]) is tight
    assert tables.worst([tight, loose]) is tight


# interpolation as gimsize blends it
def test_blend_takes_logarithms_within_one_vds():
    samples = [(0.25, 1, 1e-9), (0.75, 1, 1e-7)]
    assert tables.blend(samples) == pytest.approx(1e-9 ** 0.25 * 1e-7 ** 0.75)


def test_blend_adds_the_two_vds_linearly():
    samples = [(0.1, 1, 1e-9), (0.3, 1, 4e-9), (0.15, 2, 2e-8), (0.45, 2, 5e-8)]
    low = 0.4 * math.exp((0.1 * math.log(1e-9) + 0.3 * math.log(4e-9)) / 0.4)
    high = 0.6 * math.exp((0.15 * math.log(2e-8) + 0.45 * math.log(5e-8)) / 0.6)
    assert tables.blend(samples) == pytest.approx(low + high)


def test_blend_is_plain_in_one_vds_where_one_is_not_positive():
    samples = [(0.25, 1, -1e-9), (0.25, 1, 3e-9), (0.25, 2, 1e-9), (0.25, 2, 4e-9)]
    assert tables.blend(samples) == pytest.approx(0.25 * -1e-9 + 0.25 * 3e-9 + 0.5 * 2e-9)


def test_blend_of_one_grid_point_is_the_stored_value():
    assert tables.blend([(1.0, 1, -3e-9), (0.0, 2, 5e-9)]) == -3e-9


def random_table(tmp_path, negative=0.1):
    """A copy of the real table's header over random values, a share NEGATIVE of them negative but for id and gds,
    which the derived quantities divide by. gm and gmb are id times a ratio from -20 to 30 /V and from -5 to 10 /V, so
    that gm/ID stays below q/kT at 27 C (38.7 /V) but where the cubic VSB weights reach past it."""
    assert TABLE.is_file(), MISSING_TABLE
    raw = TABLE.read_bytes()
    header = raw[:raw.index(b"\nend\n") + len(b"\nend\n")]
    _, axes, data = tables.read_table(TABLE)
    generator = numpy.random.default_rng(7)
    values = numpy.exp(generator.normal(-30, 3, data.shape))
    sign = numpy.where(generator.random(data.shape) < negative, -1.0, 1.0)
    sign[..., [tables.QUANTITIES.index("id"), tables.QUANTITIES.index("gds")]] = 1.0
    values *= sign
    current = values[..., tables.QUANTITIES.index("id")]
    values[..., tables.QUANTITIES.index("gm")] = current * generator.uniform(-20, 30, current.shape)
    values[..., tables.QUANTITIES.index("gmb")] = current * generator.uniform(-5, 10, current.shape)
    (tmp_path / TABLE.name).write_bytes(header + values.astype("<f8").tobytes())
    return axes, values


# points off every axis, on grid points of VSB and width, at the ends of VSB and at a finger width between grid widths
LAW_POINTS = tables.POINTS + ((1.0, 0.5, 1.0, 0.5, 10.0), (1.73, 0.4125, 1.2, 0.25, 1.0), (2.2, 0.9, 1.2, 1.9, 0.7),
                              (0.6, 1.1, 0.3, 0.1, 4.0), (3.0, 0.7, 2.0, 1.0, 12.0))


def mirror(axes, values, points):
    return [tables.law(axes, point, tables.table_values(values), tables.thermal_limit("27"))[0] for point in points]


def test_blend_matches_gimsize(tmp_path):
    axes, values = random_table(tmp_path)
    looked_up = tables.lookups(tmp_path, "sg13_hv_nmos", "tt", "27", LAW_POINTS)
    plain = 0
    for point, lookup, expected in zip(LAW_POINTS, looked_up, mirror(axes, values, LAW_POINTS)):
        for quantity in tables.QUANTITIES:
            assert lookup[quantity] == pytest.approx(expected[quantity], rel=1e-12, abs=0), (point, quantity)
        plain += any(values[indexes + (tables.QUANTITIES.index("gm"),)] <= 0
                     for _, _, indexes in tables.cell(axes, point))
    assert plain > 0


def linear_vsb(original):
    return lambda axes, name, value, linear=False: original(axes, name, value, True)


def unscaled(values, width, grid_width):
    return dict(values)


def plain_ratios(samples, quantity, thermal):
    return tables.blend([(weight, index, values[quantity]) for weight, index, values in samples])


@pytest.mark.parametrize("change", ["linear VSB weights", "width scaling left out", "gm blended as itself"])
def test_law_differences_part_from_gimsize(tmp_path, monkeypatch, change):
    axes, values = random_table(tmp_path)
    looked_up = tables.lookups(tmp_path, "sg13_hv_nmos", "tt", "27", LAW_POINTS)
    if change == "linear VSB weights":
        monkeypatch.setattr(tables, "axis_weights", linear_vsb(tables.axis_weights))
    elif change == "width scaling left out":
        monkeypatch.setattr(tables, "scaled", unscaled)
    else:
        monkeypatch.setattr(tables, "ratio_blend", plain_ratios)
    differing = []
    for point, lookup in zip(LAW_POINTS, looked_up):
        try:
            expected = mirror(axes, values, [point])[0]["gm"]
        except tables.CheckError:
            expected = None
        if expected is None or lookup["gm"] != pytest.approx(expected, rel=1e-3, abs=0):
            differing.append(point)
    assert differing


# weights of the law
def flat(pairs):
    return [value for pair in pairs for value in pair]


FIVE_VSB = (0.0, 0.5, 1.0, 1.5, 2.0)

# q/kT at 27 C
LIMIT = tables.thermal_limit("27")


@pytest.mark.parametrize("vsb, expected", [
    (0.25, [(0, 0.3125), (1, 0.9375), (2, -0.3125), (3, 0.0625)]),
    (0.75, [(0, -0.0625), (1, 0.5625), (2, 0.5625), (3, -0.0625)]),
    (1.25, [(1, -0.0625), (2, 0.5625), (3, 0.5625), (4, -0.0625)]),
    (1.75, [(1, 0.0625), (2, -0.3125), (3, 0.9375), (4, 0.3125)]),
    (1.0, [(2, 1.0)]),
    (2.0, [(4, 1.0)]),
], ids=["first cell", "second cell", "third cell", "last cell", "on a grid point", "at the end"])
def test_vsb_weights_are_cubic_with_the_stencil_inside_the_axis(vsb, expected):
    axes, _ = small_table({}, FIVE_VSB)
    weights = tables.axis_weights(axes, "vsb", vsb)
    assert [index for index, _ in weights] == [index for index, _ in expected]
    assert [weight for _, weight in weights] == pytest.approx([weight for _, weight in expected], abs=1e-15)


def test_vsb_weights_are_linear_on_three_points_and_where_asked():
    axes, _ = small_table({})
    assert flat(tables.axis_weights(axes, "vsb", 0.25)) == pytest.approx([0, 0.5, 1, 0.5])
    axes, _ = small_table({}, FIVE_VSB)
    assert flat(tables.axis_weights(axes, "vsb", 0.6, linear_vsb=True)) == pytest.approx([1, 0.8, 2, 0.2])


@pytest.mark.parametrize("width, expected", [
    (10.0, [(2, 1.0)]),
    (12.0, [(2, 1.0)]),
    (3.0, [(1, 1.0)]),
    (2.0, [(0, 0.25), (1, 0.75)]),
    (1.0, [(0, 1.0)]),
], ids=["widest", "above the widest", "on a grid width", "between", "narrowest"])
def test_width_weights_are_linear_in_the_inverse(width, expected):
    axes, _ = small_table({})
    assert flat(tables.axis_weights(axes, "width", width)) == pytest.approx(flat(expected))


def test_width_below_the_narrowest_fails():
    axes, _ = small_table({})
    assert tables.axis_weights(axes, "width", 1.0) == [(0, 1.0)]
    with pytest.raises(tables.CheckError, match="below the table's narrowest"):
        tables.axis_weights(axes, "width", 0.999)


def test_lookup_scales_with_the_finger_width():
    # per um the table is the same at every width, so a lookup at any finger is the per-um value times its width
    axes, data = small_table({"id": exact, "cgg": exact, "vth": exact})
    for width in (1.0, 2.0, 7.0, 10.0, 20.0):
        point = (1.7, 0.0375, 0.06, 0.3, width)
        values, linear = tables.law(axes, point, tables.table_values(data), tables.thermal_limit("27"))
        assert not linear
        assert values["id"] == pytest.approx(width * at(exact, point), rel=1e-12)
        assert values["cgg"] == pytest.approx(width * at(exact, point), rel=1e-12)
        assert values["vth"] == pytest.approx(at(exact, point), rel=1e-12)


def test_gm_is_id_times_its_plain_held_ratio_where_a_gm_is_negative():
    # the negative ratio is held at zero
    samples = [(0.25, 1, {"id": 1e-9, "gm": -1e-9}), (0.75, 1, {"id": 4e-9, "gm": 8e-8})]
    current = 1e-9 ** 0.25 * 4e-9 ** 0.75
    assert tables.ratio_blend(samples, "gm", LIMIT) == pytest.approx(current * (0.25 * 0 + 0.75 * 20))


def test_gm_ratio_held_at_thermal_limit():
    samples = [(0.25, 1, {"id": 1e-9, "gm": -1e-9}), (0.75, 1, {"id": 4e-9, "gm": 4e-9 * 60})]
    current = 1e-9 ** 0.25 * 4e-9 ** 0.75
    assert tables.ratio_blend(samples, "gm", LIMIT) == pytest.approx(current * 0.75 * LIMIT)


def test_fug_ratio_held_only_at_zero():
    samples = [(0.25, 1, {"id": 1e-9, "fug": -1.0}), (0.75, 1, {"id": 4e-9, "fug": 4e-9 * 1e12})]
    current = 1e-9 ** 0.25 * 4e-9 ** 0.75
    assert tables.ratio_blend(samples, "fug", LIMIT) == pytest.approx(current * 0.75 * 1e12)


def test_gm_is_its_logarithmic_blend_where_every_gm_is_positive():
    samples = [(0.25, 1, {"id": 1e-9, "gm": 2e-8}), (0.75, 1, {"id": 4e-9, "gm": 8e-8}),
               (0.5, 2, {"id": 3e-9, "gm": 1e-8}), (0.5, 2, {"id": 5e-9, "gm": 1e-7})]
    assert tables.ratio_blend(samples, "gm", LIMIT) == pytest.approx(
        tables.blend([(weight, index, values["gm"]) for weight, index, values in samples]))


def test_gm_takes_its_own_blend_where_an_id_is_not_positive():
    samples = [(0.25, 1, {"id": -1e-12, "gm": 1e-9}), (0.75, 1, {"id": 4e-9, "gm": 8e-8})]
    assert tables.ratio_blend(samples, "gm", LIMIT) == pytest.approx(math.exp(0.25 * math.log(1e-9) + 0.75 * math.log(8e-8)))
    samples = [(0.25, 1, {"id": -1e-12, "gm": -1e-9}), (0.75, 1, {"id": 4e-9, "gm": 8e-8})]
    assert tables.ratio_blend(samples, "gm", LIMIT) == pytest.approx(0.25 * -1e-9 + 0.75 * 8e-8)


def thermal_table(ratio, outer=-1.0):
    """gm/id of RATIO /V everywhere but at VSB 2 V, where it is OUTER (held at zero when negative). At VSB 1.25 V the
    cubic weight of 2 V is -0.0625, so 38 /V gives 40.4 /V with cubic weights, above q/kT at 27 C (38.66 /V), and
    38 /V with linear ones; 30 /V gives 31.9 /V."""
    def current(length, vsb, vds, vgs):
        return 1e-6 + 0 * vsb

    def transconductance(length, vsb, vds, vgs):
        return 1e-6 * numpy.where(vsb == 2.0, outer, ratio)

    return small_table({"id": current, "gm": transconductance}, FIVE_VSB)


@pytest.mark.parametrize("ratio, linear", [(38.0, True), (30.0, False)], ids=["above q/kT", "below"])
def test_lookup_above_thermal_limit_takes_linear_vsb_weights(ratio, linear):
    axes, data = thermal_table(ratio)
    limit = tables.thermal_limit("27")
    values, fallback = tables.law(axes, (1.0, 0.05, 0.1, 1.25, 10.0), tables.table_values(data), limit)
    assert fallback is linear
    assert values["gm"] / values["id"] <= limit


def test_lookup_on_a_grid_point_above_thermal_limit_fails():
    # a grid point keeps its own values, so a table above q/kT there fails
    axes, data = thermal_table(48.5)
    with pytest.raises(tables.CheckError, match="above q/kT"):
        tables.law(axes, (1.0, 0.05, 0.1, 1.5, 10.0), tables.table_values(data), tables.thermal_limit("27"))


def test_lookup_off_the_grid_holds_ratios_above_thermal_limit():
    axes, data = thermal_table(48.5, 48.5)
    limit = tables.thermal_limit("27")
    values, _ = tables.law(axes, (1.0, 0.05, 0.1, 1.4, 10.0), tables.table_values(data), limit)
    assert values["gm"] / values["id"] == pytest.approx(limit)


def test_thermal_limit():
    assert tables.thermal_limit("27") == pytest.approx(38.6624, rel=1e-5)
    assert tables.thermal_limit("-40") == pytest.approx(49.7728, rel=1e-5)
    assert tables.thermal_limit("125") == pytest.approx(29.1461, rel=1e-5)


# interpolation bound on tables where the error is known
def small_table(values, vsb=(0.0, 0.5, 1.0)):
    """A table of ones per um of finger width on a small grid, the quantities of VALUES set from their functions of
    (length, vsb, vds, vgs) per um of finger width. VSB of three points is blended linearly."""
    axes = {"width": numpy.array([1.0, 3.0, 10.0]), "length": numpy.array([0.5, 1.0, 3.0, 5.0]),
            "vsb": numpy.array(vsb), "vds": numpy.array([0.0, 0.025, 0.1, 0.2]),
            "vgs": numpy.array([0.0, 0.025, 0.05, 0.075])}
    data = numpy.ones(tuple(len(axes[name]) for name in tables.ORDER) + (len(tables.QUANTITIES),))
    grid = numpy.meshgrid(*(axes[name] for name in tables.ORDER), indexing="ij")
    for quantity, function in values.items():
        data[..., tables.QUANTITIES.index(quantity)] = function(*grid[1:])
    for column, quantity in enumerate(tables.QUANTITIES):
        if quantity not in tables.INTENSIVE:
            data[..., column] *= grid[0]
    return axes, data


def at(function, point):
    length, vgs, vds, vsb, _ = point
    return float(function(length, vsb, vds, vgs))


def lookup_of(axes, data, quantity, point):
    """The law's value per um of finger width."""
    value = tables.law(axes, point, tables.table_values(data), LIMIT)[0][quantity]
    return value if quantity in tables.INTENSIVE else value / point[4]


def bound_of(axes, data, quantity, point, direct, fresh=None):
    values = dict.fromkeys(tables.QUANTITIES, 1.0)
    values[quantity] = direct
    return tables.bounds(axes, tables.per_finger_width(axes, data), point, values, fresh)[quantity]


def exact(length, vsb, vds, vgs):
    return (2e-7 + 3e-6 * vds) * numpy.exp(12 * vgs - 0.8 * vsb + 0.6 * numpy.log(length))


@pytest.mark.parametrize("quantity", ["id", "cgg", "vth"])
def test_law_is_exact_for_its_own_functions(quantity):
    axes, data = small_table({quantity: exact})
    point = (1.7, 0.0375, 0.06, 0.3, 10.0)
    direct = at(exact, point)
    assert lookup_of(axes, data, quantity, point) == pytest.approx(direct, rel=1e-12)
    assert bound_of(axes, data, quantity, point, direct) == pytest.approx(tables.SOLVER_TOLERANCE, abs=1e-12)


# Error terms h^2 t (1 - t) f'' / 2 of three quadratics: ln(cgg) in VGS at mid-cell, ln(id) in log(L) at a third of
# an uneven cell, and gds in VDS at a third of the cell from 0.025 to 0.1 V. The first two are errors of ln q, the
# last of q itself, and each interpolation errs by exactly its term.
QUADRATIC = 200.0
CURVATURE = 0.3
PARABOLA = 40.0
CASES_OF_BOUND = {
    "cgg": (lambda length, vsb, vds, vgs: 1e-15 * numpy.exp(QUADRATIC * vgs ** 2), (1.0, 0.0375, 0.1, 0.5, 10.0),
            0.025 ** 2 / 8 * 2 * QUADRATIC),
    "id": (lambda length, vsb, vds, vgs: 1e-6 * numpy.exp(CURVATURE * numpy.log(length) ** 2),
           (3.0 ** (1 / 3), 0.025, 0.1, 0.5, 10.0), math.log(3.0) ** 2 * (1 / 3) * (2 / 3) / 2 * 2 * CURVATURE),
    "gds": (lambda length, vsb, vds, vgs: 1e-6 * (1 + PARABOLA * vds ** 2), (1.0, 0.025, 0.05, 0.5, 10.0),
            0.075 ** 2 * (1 / 3) * (2 / 3) / 2 * 2 * PARABOLA * 1e-6),
}


def expected_bound(quantity, lookup):
    _, _, term = CASES_OF_BOUND[quantity]
    if quantity == "gds":
        return tables.INTERPOLATION_SAFETY * term / lookup + tables.SOLVER_TOLERANCE
    return math.expm1(tables.INTERPOLATION_SAFETY * term) + tables.SOLVER_TOLERANCE


@pytest.mark.parametrize("quantity", sorted(CASES_OF_BOUND))
def test_interpolation_error_of_a_quadratic_is_the_error_term(quantity):
    function, point, term = CASES_OF_BOUND[quantity]
    axes, data = small_table({quantity: function})
    direct = at(function, point)
    lookup = lookup_of(axes, data, quantity, point)
    if quantity == "gds":
        assert lookup - direct == pytest.approx(term)
    else:
        assert math.log(lookup / direct) == pytest.approx(term)


@pytest.mark.parametrize("quantity", sorted(CASES_OF_BOUND))
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)], ids=["just inside", "just outside"])
def test_bound_of_a_quadratic(quantity, factor, passes):
    function, point, _ = CASES_OF_BOUND[quantity]
    axes, data = small_table({quantity: function})
    direct = at(function, point)
    bound = bound_of(axes, data, quantity, point, direct)
    assert bound == pytest.approx(expected_bound(quantity, lookup_of(axes, data, quantity, point)))
    error, passed = tables.against_direct(direct * (1 + factor * bound), direct, bound)
    assert error == pytest.approx(factor * bound)
    assert passed is passes


def test_bound_is_zero_on_a_grid_point():
    function, _, _ = CASES_OF_BOUND["cgg"]
    axes, data = small_table({"cgg": function})
    assert bound_of(axes, data, "cgg", (1.0, 0.05, 0.1, 0.5, 10.0), 1.0) == tables.SOLVER_TOLERANCE


def test_bound_where_one_vds_is_blended_plainly():
    # cdb linear in VDS from -1 fF at 0.025 V to ln-quadratic in VGS at 0.1 V: plain at 0.025 V and exact there
    def cdb(length, vsb, vds, vgs):
        return -1e-15 + (1e-15 * numpy.exp(QUADRATIC * vgs ** 2) + 1e-15) * (vds - 0.025) / 0.075

    axes, data = small_table({"cdb": cdb})
    point = (1.0, 0.0375, 0.05, 0.5, 10.0)
    direct = at(cdb, point)
    term = 0.025 ** 2 / 8 * 2 * QUADRATIC
    high = 1e-15 * math.exp(QUADRATIC * (0.025 ** 2 + 0.05 ** 2) / 2)
    assert lookup_of(axes, data, "cdb", point) - direct == pytest.approx(
        (high - 1e-15 * math.exp(QUADRATIC * 0.0375 ** 2)) / 3)
    expected = high / 3 * math.expm1(tables.INTERPOLATION_SAFETY * term) / abs(direct)
    assert bound_of(axes, data, "cdb", point, direct) == pytest.approx(expected + tables.SOLVER_TOLERANCE)


# gm/ID and its parts
def ratio_table(slope):
    """id ln-quadratic in VGS, gm that times 20 exp(SLOPE VDS)."""
    def current(length, vsb, vds, vgs):
        return 1e-6 * numpy.exp(QUADRATIC * vgs ** 2)

    def transconductance(length, vsb, vds, vgs):
        return 20 * numpy.exp(slope * vds) * current(length, vsb, vds, vgs)

    return small_table({"id": current, "gm": transconductance}) + (current, transconductance)


def test_gmid_bound_is_its_own_where_gm_and_id_curve_together():
    axes, data, current, transconductance = ratio_table(0.0)
    point = (1.0, 0.0375, 0.05, 0.5, 10.0)
    direct = dict.fromkeys(tables.QUANTITIES, 1.0)
    direct.update(id=at(current, point), gm=at(transconductance, point))
    limits = tables.bounds(axes, data, point, direct)
    assert tables.ratio_bound(limits["gm"], limits["id"]) > 0.1
    assert limits["gmid"] == pytest.approx(tables.SOLVER_TOLERANCE, abs=1e-12)
    assert lookup_of(axes, data, "gm", point) / lookup_of(axes, data, "id", point) == pytest.approx(20)


def test_gmid_bound_holds_its_change_across_the_vds_cell():
    slope = 0.5
    axes, data, current, transconductance = ratio_table(slope)
    point = (1.0, 0.0375, 0.05, 0.5, 10.0)
    direct = dict.fromkeys(tables.QUANTITIES, 1.0)
    direct.update(id=at(current, point), gm=at(transconductance, point))
    bound = tables.bounds(axes, data, point, direct)["gmid"]
    assert bound == pytest.approx(math.expm1(tables.INTERPOLATION_SAFETY * 2 / 3 * slope * 0.075)
                                  + tables.SOLVER_TOLERANCE)
    ratio = lookup_of(axes, data, "gm", point) / lookup_of(axes, data, "id", point)
    assert tables.against_direct(ratio, direct["gm"] / direct["id"], bound)[1]


# mid-cell points at the ends of an axis
def test_mid_cell_points_only_in_end_cells():
    axes, _ = small_table({})
    middles = tables.middles(axes, (0.7, 0.0375, 0.05, 0.25, 10.0))
    halved = {}
    for position, point in middles:
        axis = next(name for name, index in zip(tables.ORDER, position) if index % 1)
        halved.setdefault(axis, []).append(point)
    assert sorted(halved) == ["length", "vsb"]
    assert len(halved["length"]) == len(halved["vsb"]) == 8
    assert all(point[0] == pytest.approx(math.sqrt(0.5)) for point in halved["length"])
    assert all(point[3] == 0.25 for point in halved["vsb"])


def test_mid_cell_point_finds_curvature_the_grid_misses():
    # ln(cgs) cubic in VSB and zero on the grid: the grid sees no curvature, the mid-cell point the whole error
    scale = 4.0

    def cgs(length, vsb, vds, vgs):
        return 1e-14 * numpy.exp(scale * vsb * (vsb - 0.5) * (vsb - 1.0))

    axes, data = small_table({"cgs": cgs})
    point = (1.0, 0.05, 0.1, 0.25, 10.0)
    direct = at(cgs, point)
    error = lookup_of(axes, data, "cgs", point) / direct - 1
    assert bound_of(axes, data, "cgs", point, direct) == tables.SOLVER_TOLERANCE
    assert abs(error) > tables.SOLVER_TOLERANCE

    column = tables.QUANTITIES.index("cgs")
    fresh = {indexes: tables.per_um(dict(zip(tables.QUANTITIES, data[indexes])), point[4])
             for _, _, indexes in tables.cell(axes, point)}
    for position, middle in tables.middles(axes, point):
        fresh[position] = dict.fromkeys(tables.QUANTITIES, 1.0)
        fresh[position]["cgs"] = at(cgs, middle)
    assert all(fresh[indexes]["cgs"] == pytest.approx(data[indexes + (column,)] / point[4])
               for _, _, indexes in tables.cell(axes, point))
    term = scale * 0.25 * 0.25 * 0.75
    assert math.log(direct / 1e-14) == pytest.approx(term)
    bound = bound_of(axes, data, "cgs", point, direct, fresh)
    assert bound == pytest.approx(math.expm1(tables.INTERPOLATION_SAFETY * term) + tables.SOLVER_TOLERANCE)
    assert tables.against_direct(direct * (1 + error), direct, bound)[1]


# the cubic VSB blend and its bound
QUARTIC = 3.0


def quartic(length, vsb, vds, vgs):
    return 1e-15 * numpy.exp(QUARTIC * vsb ** 4)


@pytest.mark.parametrize("vsb, nodes", [(0.75, (0.0, 0.5, 1.0, 1.5)), (0.2, (0.0, 0.5, 1.0, 1.5)),
                                        (1.8, (0.5, 1.0, 1.5, 2.0))], ids=["inside", "first cell", "last cell"])
def test_cubic_error_of_a_quartic_is_its_error_term(vsb, nodes):
    # ln q = c VSB^4 has the fourth divided difference c everywhere, so the cubic errs by c (x - x0) .. (x - x3)
    axes, data = small_table({"cgg": quartic}, FIVE_VSB)
    point = (1.0, 0.05, 0.1, vsb, 10.0)
    term = QUARTIC * math.prod(vsb - node for node in nodes)
    assert math.log(lookup_of(axes, data, "cgg", point) / at(quartic, point)) == pytest.approx(-term)
    assert bound_of(axes, data, "cgg", point, at(quartic, point)) == pytest.approx(
        math.expm1(tables.INTERPOLATION_SAFETY * abs(term)) + tables.SOLVER_TOLERANCE)


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)], ids=["just inside", "just outside"])
def test_cubic_bound_of_a_quartic(factor, passes):
    axes, data = small_table({"cgg": quartic}, FIVE_VSB)
    point = (1.0, 0.05, 0.1, 0.75, 10.0)
    direct = at(quartic, point)
    bound = bound_of(axes, data, "cgg", point, direct)
    assert tables.against_direct(direct * (1 + factor * bound), direct, bound)[1] is passes


def test_cubic_bound_takes_the_mid_cell_point():
    # ln q a fifth-degree polynomial that is zero on the five grid points: the grid sees no curvature
    def steep(length, vsb, vds, vgs):
        return 1e-15 * numpy.exp(20 * vsb * (vsb - 0.5) * (vsb - 1) * (vsb - 1.5) * (vsb - 2))

    axes, data = small_table({"cgs": steep}, FIVE_VSB)
    point = (1.0, 0.05, 0.1, 0.75, 10.0)
    direct = at(steep, point)
    assert bound_of(axes, data, "cgs", point, direct) == tables.SOLVER_TOLERANCE
    fresh = {indexes: tables.per_um(dict(zip(tables.QUANTITIES, data[indexes])), point[4])
             for _, _, indexes in tables.cell(axes, point)}
    for position, middle in tables.middles(axes, point):
        fresh[position] = dict.fromkeys(tables.QUANTITIES, 1.0)
        fresh[position]["cgs"] = at(steep, middle)
    bound = bound_of(axes, data, "cgs", point, direct, fresh)
    error = lookup_of(axes, data, "cgs", point) / direct - 1
    assert abs(error) > 0.1
    assert tables.against_direct(direct * (1 + error), direct, bound)[1]


def test_mid_cell_points_along_vsb_in_every_cell():
    axes, _ = small_table({}, FIVE_VSB)
    halved = {tables.ORDER[next(k for k, index in enumerate(position) if index % 1)]
              for position, _ in tables.middles(axes, (2.0, 0.0375, 0.05, 1.25, 10.0))}
    assert halved == {"vsb"}


def test_mid_cell_points_along_the_width():
    axes, _ = small_table({})
    points = [point for position, point in tables.middles(axes, (2.0, 0.0375, 0.05, 0.5, 2.0)) if position[0] % 1]
    assert points and all(point[4] == pytest.approx(1.5) for point in points)


# reading a table
def table_text(axes, data, first=b"gimsize table 2", order="width length vsb vds vgs quantity", width=None):
    lines = [first.decode(), "device sg13_hv_nmos", "corner tt", "temperature 27",
             "width " + (" ".join(f"{value:g}" for value in axes["width"]) if width is None else width), "fingers 1"]
    lines += [f"{name} " + " ".join(f"{value:g}" for value in axes[name]) for name in tables.ORDER[1:]]
    lines += ["quantities " + " ".join(tables.QUANTITIES), f"order {order}", "end"]
    return "\n".join(lines).encode() + b"\n" + data.astype("<f8").tobytes()


def test_table_reads(tmp_path):
    axes, data = small_table({"id": exact})
    path = tmp_path / "sg13_hv_nmos_tt_27.tbl"
    path.write_bytes(table_text(axes, data))
    _, read_axes, read_data = tables.read_table(path)
    assert all(numpy.array_equal(read_axes[name], axes[name]) for name in tables.ORDER)
    assert numpy.array_equal(read_data, data)


@pytest.mark.parametrize("change, message", [
    ({"first": b"gimsize table 1"}, "not a gimsize table of format 2"),
    ({"order": "length vsb vds vgs quantity"}, "order"),
    ({"order": "length width vsb vds vgs quantity"}, "order"),
    ({"width": "1 3 ten"}, "garbled axis"),
    ({"width": "1 10 3"}, "width axis is not a rising list"),
    ({"width": "1 1 10"}, "width axis is not a rising list"),
    ({"width": ""}, "width axis is not a rising list"),
    ({"width": "0 3 10"}, "width axis holds 0"),
    ({"width": "1 3 10 30"}, "bytes of data"),
    ({"width": "1 10"}, "bytes of data"),
], ids=["format 1", "format 1 order", "axes exchanged", "garbled width", "width not rising", "width repeated",
        "no width", "zero width", "one width too many", "one width too few"])
def test_bad_table_fails(tmp_path, change, message):
    axes, data = small_table({"id": exact})
    path = tmp_path / "sg13_hv_nmos_tt_27.tbl"
    path.write_bytes(table_text(axes, data, **change))
    with pytest.raises(tables.CheckError, match=message):
        tables.read_table(path)


# ngspice output
def test_output_parses():
    values = tables.parse((CASES / "tables_ngspice.out").read_text(), NAMES)
    assert values == {"p0_id": 6.297969891745e-10, "p0_gm": 1.855757746342e-08, "p0_gds": 5.109044865717e-11}


def test_missing_value_fails():
    with pytest.raises(tables.CheckError, match="no ngspice value of p0_gds"):
        tables.parse((CASES / "tables_ngspice_missing.out").read_text(), NAMES)


def test_unparsed_line_fails():
    with pytest.raises(tables.CheckError, match="unparsed ngspice line: p0_gm = 1.855757746342e-08,0"):
        tables.parse((CASES / "tables_ngspice_garbled.out").read_text(), NAMES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "NGSPICE", "no-such-ngspice")
    with pytest.raises(tables.CheckError, match="no-such-ngspice is not installed"):
        tables.run_ngspice(tmp_path / "run", "missing ngspice\n.end\n")


def test_failing_ngspice_fails(tmp_path):
    deck = "wrong library\n.lib nokit.lib mos_tt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(tables.CheckError, match="ngspice"):
        tables.run_ngspice(tmp_path / "run", deck)


def test_ngspice_time_out_fails(tmp_path):
    with pytest.raises(tables.CheckError, match="timed out"):
        tables.run_ngspice(tmp_path / "run", "time-out\n.end\n", timeout=0.001)


def test_tcl_error_fails(tmp_path):
    with pytest.raises(tables.CheckError, match="gimsize lookup failed: .*no such table"):
        tables.lookups(tmp_path, "sg13_hv_nmos", "tt", "27", tables.POINTS)


def test_no_table_fails(tmp_path):
    (tmp_path / "tables").mkdir()
    status, output = run_check(tmp_path / "tables", tmp_path / "out")
    assert status == 1
    assert f"tables: no table (*.tbl) in {tmp_path / 'tables'}" in output
    assert output.splitlines()[-1] == f"tables: FAIL (0 tables in {tmp_path / 'tables'})"
    assert (tmp_path / "out" / "tables.txt").read_text() == output


# the real tt 27 NMOS table
@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    assert TABLE.is_file(), MISSING_TABLE
    folder = tmp_path_factory.mktemp("real")
    (folder / "tables").mkdir()
    (folder / "tables" / TABLE.name).symlink_to(TABLE)
    status, output = run_check(folder / "tables", folder / "out")
    return status, output, folder


def test_real_table_matches_the_model(real_run):
    status, output, folder = real_run
    lines = table_lines(output)
    assert sorted(lines) == sorted(tables.QUANTITIES + tables.DERIVED), output
    assert all(line.endswith(": pass") for line in lines.values()), output
    second = [line for line in output.splitlines() if ", 3 fingers, " in line]
    assert len(second) == len(lines) and all(line.endswith(": pass") for line in second), output
    cross = [line for line in output.splitlines() if "weak inversion" in line or ", noise " in line]
    assert len(cross) == 4 and all(line.endswith(": pass") for line in cross), output
    assert sum(", VSB blend at 9 points between VSB grid points" in line for line in output.splitlines()) == 1, output
    assert (folder / "out" / "tables" / TABLE.stem / ".spiceinit").is_file()
    assert (folder / "out" / "tables.txt").read_text() == output


def test_real_table_passes(real_run):
    status, output, _ = real_run
    assert status == 0, output


# faults planted in copies of the real table
def double_cgd(header, data):
    data[..., tables.QUANTITIES.index("cgd")] *= 2
    return header, data


def swap_gm_gmb(header, data):
    gm, gmb = tables.QUANTITIES.index("gm"), tables.QUANTITIES.index("gmb")
    data[..., [gm, gmb]] = data[..., [gmb, gm]]
    return header, data


def sid_as_root(header, data):
    data[..., tables.QUANTITIES.index("sid")] **= 0.5
    return header, data


def negate_cds_csd(header, data):
    data[..., [tables.QUANTITIES.index("cds"), tables.QUANTITIES.index("csd")]] *= -1
    return header, data


def exchange_drain_source(header, data):
    drain = [tables.QUANTITIES.index(name) for name in ("cdg", "cdd", "cds", "cjd")]
    source = [tables.QUANTITIES.index(name) for name in ("csg", "css", "csd", "cjs")]
    data[..., drain + source] = data[..., source + drain]
    return header, data


def exchange_vgs_vds(header, data):
    lines = header.split(b"\n")
    vds = next(i for i, line in enumerate(lines) if line.startswith(b"vds "))
    vgs = next(i for i, line in enumerate(lines) if line.startswith(b"vgs "))
    lines[vds], lines[vgs] = b"vds " + lines[vgs][4:], b"vgs " + lines[vds][4:]
    return b"\n".join(lines), data.transpose(0, 1, 2, 4, 3, 5)


def narrow_unscaled(header, data):
    data[:-1] = data[-1]
    return header, data


def width_axis_shifted(header, data):
    lines = header.split(b"\n")
    width = next(i for i, line in enumerate(lines) if line.startswith(b"width "))
    lines[width] = lines[width].replace(b" 3.0 ", b" 2.0 ").replace(b" 3 ", b" 2 ")
    assert lines[width] != header.split(b"\n")[width]
    return b"\n".join(lines), data


def check_faulted(tmp_path, fault):
    """The check's status and output on a copy of the tt 27 NMOS table with FAULT(header, data) applied."""
    assert TABLE.is_file(), MISSING_TABLE
    raw = TABLE.read_bytes()
    end = raw.index(b"\nend\n") + len(b"\nend\n")
    header, data = fault(raw[:end], tables.read_table(TABLE)[2].copy())
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / TABLE.name).write_bytes(header + data.astype("<f8").tobytes())
    return run_check(tmp_path / "tables", tmp_path / "out")


@pytest.mark.parametrize("fault", [narrow_unscaled, width_axis_shifted], ids=lambda value: value.__name__)
def test_planted_width_fault_fails(tmp_path, fault):
    status, output = check_faulted(tmp_path, fault)
    assert status == 1, output
    failed = [line for line in table_lines(output).values() if line.endswith(": FAIL")]
    assert failed and all(" W 10" not in line for line in failed), output


@pytest.mark.parametrize("fault, failing, cross_failing", [
    (double_cgd, {"cgd"}, set()),
    (swap_gm_gmb, {"gm", "gmb", "gmid", "ft", "gain"}, {"weak inversion"}),
    (sid_as_root, {"sid"}, {": sid "}),
    (negate_cds_csd, {"cds", "csd"}, set()),
    (exchange_drain_source, {"cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs"}, set()),
    (exchange_vgs_vds, None, {"weak inversion", ": sid ", ": sfl "}),
], ids=lambda value: getattr(value, "__name__", None))
def test_planted_fault_fails(tmp_path, fault, failing, cross_failing):
    status, output = check_faulted(tmp_path, fault)
    assert status == 1, output
    lines = table_lines(output)
    failed = {quantity for quantity, line in lines.items() if line.endswith(": FAIL")}
    if failing is None:
        assert len(failed) >= len(tables.QUANTITIES), output
    else:
        assert failed == failing, output
    cross = [line for line in output.splitlines() if "weak inversion" in line or ", noise" in line]
    assert {label for label in cross_failing if any(label in line and line.endswith("FAIL") for line in cross)} \
        == cross_failing, output
    assert sum(line.endswith("FAIL") for line in cross) == len(cross_failing), output
