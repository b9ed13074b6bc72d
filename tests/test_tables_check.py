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
    return {line.split(", ")[2].split(":")[0]: line for line in output.splitlines() if ", W 10 um, " in line}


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


def test_blend_matches_gimsize(tmp_path):
    assert TABLE.is_file(), MISSING_TABLE
    raw = TABLE.read_bytes()
    header = raw[:raw.index(b"\nend\n") + len(b"\nend\n")]
    _, axes, data = tables.read_table(TABLE)

    # random values, a tenth of them negative but for id and gds, which the derived quantities divide by
    generator = numpy.random.default_rng(7)
    values = numpy.exp(generator.normal(-30, 3, data.shape))
    sign = numpy.where(generator.random(data.shape) < 0.1, -1.0, 1.0)
    sign[..., [tables.QUANTITIES.index("id"), tables.QUANTITIES.index("gds")]] = 1.0
    values *= sign
    (tmp_path / TABLE.name).write_bytes(header + values.astype("<f8").tobytes())

    points = tables.POINTS + ((1.0, 0.5, 1.0, 0.5), (1.73, 0.4125, 1.2, 0.25))
    looked_up = tables.lookups(tmp_path, "sg13_hv_nmos", "tt", "27", points)
    plain = 0
    for point, lookup in zip(points, looked_up):
        corners = tables.cell(axes, point)
        for column, quantity in enumerate(tables.QUANTITIES):
            samples = [(weight, indexes[2], values[indexes + (column,)]) for weight, _, indexes in corners]
            assert lookup[quantity] == pytest.approx(tables.blend(samples), rel=1e-12), (point, quantity)
            plain += any(weight > 0 and value <= 0 for weight, _, value in samples)
    assert plain > 0


# interpolation bound on tables where the error is known
def small_table(values):
    """A table of ones on a small grid, the quantities of VALUES set from their functions of (length, vsb, vds,
    vgs)."""
    axes = {"length": numpy.array([0.5, 1.0, 3.0, 5.0]), "vsb": numpy.array([0.0, 0.5, 1.0]),
            "vds": numpy.array([0.0, 0.025, 0.1, 0.2]), "vgs": numpy.array([0.0, 0.025, 0.05, 0.075])}
    data = numpy.ones(tuple(len(axes[name]) for name in tables.ORDER) + (len(tables.QUANTITIES),))
    grid = numpy.meshgrid(*(axes[name] for name in tables.ORDER), indexing="ij")
    for quantity, function in values.items():
        data[..., tables.QUANTITIES.index(quantity)] = function(*grid)
    return axes, data


def at(function, point):
    length, vgs, vds, vsb = point
    return float(function(length, vsb, vds, vgs))


def lookup_of(axes, data, quantity, point):
    column = tables.QUANTITIES.index(quantity)
    return tables.blend([(weight, indexes[2], data[indexes + (column,)])
                         for weight, _, indexes in tables.cell(axes, point)])


def bound_of(axes, data, quantity, point, direct, fresh=None):
    values = dict.fromkeys(tables.QUANTITIES, 1.0)
    values[quantity] = direct
    return tables.bounds(axes, data, point, values, fresh)[quantity]


def exact(length, vsb, vds, vgs):
    return (2e-7 + 3e-6 * vds) * numpy.exp(12 * vgs - 0.8 * vsb + 0.6 * numpy.log(length))


@pytest.mark.parametrize("quantity", ["id", "cgg", "vth"])
def test_law_is_exact_for_its_own_functions(quantity):
    axes, data = small_table({quantity: exact})
    point = (1.7, 0.0375, 0.06, 0.3)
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
    "cgg": (lambda length, vsb, vds, vgs: 1e-15 * numpy.exp(QUADRATIC * vgs ** 2), (1.0, 0.0375, 0.1, 0.5),
            0.025 ** 2 / 8 * 2 * QUADRATIC),
    "id": (lambda length, vsb, vds, vgs: 1e-6 * numpy.exp(CURVATURE * numpy.log(length) ** 2),
           (3.0 ** (1 / 3), 0.025, 0.1, 0.5), math.log(3.0) ** 2 * (1 / 3) * (2 / 3) / 2 * 2 * CURVATURE),
    "gds": (lambda length, vsb, vds, vgs: 1e-6 * (1 + PARABOLA * vds ** 2), (1.0, 0.025, 0.05, 0.5),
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
    assert bound_of(axes, data, "cgg", (1.0, 0.05, 0.1, 0.5), 1.0) == tables.SOLVER_TOLERANCE


def test_bound_where_one_vds_is_blended_plainly():
    # cdb linear in VDS from -1 fF at 0.025 V to ln-quadratic in VGS at 0.1 V: plain at 0.025 V and exact there
    def cdb(length, vsb, vds, vgs):
        return -1e-15 + (1e-15 * numpy.exp(QUADRATIC * vgs ** 2) + 1e-15) * (vds - 0.025) / 0.075

    axes, data = small_table({"cdb": cdb})
    point = (1.0, 0.0375, 0.05, 0.5)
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
    point = (1.0, 0.0375, 0.05, 0.5)
    direct = dict.fromkeys(tables.QUANTITIES, 1.0)
    direct.update(id=at(current, point), gm=at(transconductance, point))
    limits = tables.bounds(axes, data, point, direct)
    assert tables.ratio_bound(limits["gm"], limits["id"]) > 0.1
    assert limits["gmid"] == pytest.approx(tables.SOLVER_TOLERANCE, abs=1e-12)
    assert lookup_of(axes, data, "gm", point) / lookup_of(axes, data, "id", point) == pytest.approx(20)


def test_gmid_bound_holds_its_change_across_the_vds_cell():
    slope = 0.5
    axes, data, current, transconductance = ratio_table(slope)
    point = (1.0, 0.0375, 0.05, 0.5)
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
    middles = tables.middles(axes, (0.7, 0.0375, 0.05, 0.25))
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
    point = (1.0, 0.05, 0.1, 0.25)
    direct = at(cgs, point)
    error = lookup_of(axes, data, "cgs", point) / direct - 1
    assert bound_of(axes, data, "cgs", point, direct) == tables.SOLVER_TOLERANCE
    assert abs(error) > tables.SOLVER_TOLERANCE

    column = tables.QUANTITIES.index("cgs")
    fresh = {indexes: dict(zip(tables.QUANTITIES, data[indexes])) for _, _, indexes in tables.cell(axes, point)}
    for position, middle in tables.middles(axes, point):
        fresh[position] = dict.fromkeys(tables.QUANTITIES, 1.0)
        fresh[position]["cgs"] = at(cgs, middle)
    assert all(fresh[indexes]["cgs"] == data[indexes + (column,)] for _, _, indexes in tables.cell(axes, point))
    term = scale * 0.25 * 0.25 * 0.75
    assert math.log(direct / 1e-14) == pytest.approx(term)
    bound = bound_of(axes, data, "cgs", point, direct, fresh)
    assert bound == pytest.approx(math.expm1(tables.INTERPOLATION_SAFETY * term) + tables.SOLVER_TOLERANCE)
    assert tables.against_direct(direct * (1 + error), direct, bound)[1]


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
    second = [line for line in output.splitlines() if ", W 30 um ng 3, " in line]
    assert len(second) == len(lines) and all(line.endswith(": pass") for line in second), output
    cross = [line for line in output.splitlines() if "weak inversion" in line or ", noise " in line]
    assert len(cross) == 4 and all(line.endswith(": pass") for line in cross), output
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
    return b"\n".join(lines), data.transpose(0, 1, 3, 2, 4)


@pytest.mark.parametrize("fault, failing, cross_failing", [
    (double_cgd, {"cgd"}, set()),
    (swap_gm_gmb, {"gm", "gmb", "gmid", "ft", "gain"}, {"weak inversion"}),
    (sid_as_root, {"sid"}, {": sid "}),
    (negate_cds_csd, {"cds", "csd"}, set()),
    (exchange_drain_source, {"cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs"}, set()),
    (exchange_vgs_vds, None, {"weak inversion", ": sid ", ": sfl "}),
], ids=lambda value: getattr(value, "__name__", None))
def test_planted_fault_fails(tmp_path, fault, failing, cross_failing):
    assert TABLE.is_file(), MISSING_TABLE
    raw = TABLE.read_bytes()
    end = raw.index(b"\nend\n") + len(b"\nend\n")
    header, data = fault(raw[:end], tables.read_table(TABLE)[2].copy())
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / TABLE.name).write_bytes(header + data.astype("<f8").tobytes())

    status, output = run_check(tmp_path / "tables", tmp_path / "out")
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
