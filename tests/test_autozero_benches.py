"""The auto-zeroed amplifier's amplify and cycle benches at tt on the built cell: the figures, a short auto-zero
phase (R3), the split auto-zero short against the VREF buffer's offset (V1, S1), the step's bandwidth against an
AC run with the holds pinned, and decks that must fail."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "build" / "benches" / "autozero_amp"
NETLIST = ROOT / "build" / "netlist" / "autozero_amp.spice"
RUNS = ROOT / "build" / "test" / "autozero_benches"
FIGURES = {
    "amplify": ("gain_db", "bandwidth_mhz", "overshoot_pct"),
    "cycle": ("offset_uv", "idd_ua", "gap_ns"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^(\w+)\s*=\s*(%s)\s*$" % NUMBER, re.M)
BUFFER_OFFSET = 3e-3

# the amplify phase after the second auto-zero phase, before the bench's step at 260 us
HELD_AT = "253u"

# The buffer's output is read as an average over an amplify phase, never at one time point: under the trapezoidal
# integration BUFOUT swings about 0.4 mV either side of its level from one 100 ns step to the next, where VOUT stays
# within a few microvolts.
AMPLIFY_BEFORE_STEP = ("255u", "259.9u")
AMPLIFY_LAST = ("260u", "499.9u")


class Run:
    def __init__(self, result, folder):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.folder = folder
        self.values = {}
        for name, value in PRINTED.findall(result.stdout):
            self.values.setdefault(name, []).append(float(value))

    def figures(self, bench):
        """The bench's figures, each of which must be printed exactly once."""
        assert self.returncode == 0, self.stdout[-3000:] + self.stderr[-3000:]
        for name in FIGURES[bench]:
            assert len(self.values.get(name, [])) == 1, (name, self.values.get(name))
        return {name: self.values[name][0] for name in FIGURES[bench]}


def run(name, text):
    """Runs a deck with the plain runner in its own folder under build/test."""
    RUNS.mkdir(parents=True, exist_ok=True)
    deck = RUNS / (name + ".spice")
    deck.write_text(text)
    folder = RUNS / name
    result = subprocess.run(["scripts/plain.sh", str(deck), str(folder), "1"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    return Run(result, folder)


def bench(name):
    path = BENCHES / (name + ".spice")
    assert path.is_file(), "%s is not built: make %s" % (path, path.relative_to(ROOT))
    return path.read_text()


def netlist():
    assert NETLIST.is_file(), "%s is not built: make %s" % (NETLIST, NETLIST.relative_to(ROOT))
    return NETLIST.read_text()


def replace_once(text, pattern, new, flags=re.M):
    text, count = re.subn(pattern, new, text, count=1, flags=flags)
    assert count == 1, pattern
    return text


def with_condition(text, name, value):
    return replace_once(text, r"^(\.param\s.*\b%s=)\S+" % name, r"\g<1>" + value)


def with_cell(text, cell):
    """The bench deck with its own copy of the cell's subcircuits replaced by CELL."""
    kept = []
    inside = False
    for line in text.splitlines():
        if re.match(r"\s*\.subckt\s", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends\b", line, re.I):
            inside = False
            continue
        if not inside:
            kept.append(line)
    assert not inside, "no .ends after a subcircuit of the bench"
    kept.insert(1, cell)
    return "\n".join(kept) + "\n"


def with_measures(text, lines):
    """LINES added to the control block after its transient."""
    return replace_once(text, r"^tran\s.*$", lambda found: "\n".join([found.group(0)] + lines))


def subcircuits(text):
    """Each subcircuit's pins and the places of its lines, by lower-case name."""
    found = {}
    lines = text.splitlines()
    name = None
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            pins = [word for word in words[2:] if "=" not in word]
            found[name] = {"pins": pins, "lines": []}
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and words and not line.lstrip().startswith("*"):
            found[name]["lines"].append(number)
    return lines, found


def instance(lines, places, name):
    """The place and words of the cell's instance NAME."""
    hits = [number for number in places if lines[number].split()[0].lower() == name.lower()]
    assert len(hits) == 1, "no single instance %s in autozero_amp" % name
    return hits[0], lines[hits[0]].split()


def buffer_offset(text, volts):
    """The cell with a source of VOLTS in series with the VREF buffer's non-inverting input."""
    lines, cells = subcircuits(text)
    number, words = instance(lines, cells["autozero_amp"]["lines"], "xbuf")
    nodes = [word for word in words[1:] if "=" not in word]
    model = nodes.pop().lower()
    assert model in cells, "the buffer's cell %s is not in the netlist" % model
    pins = [pin.upper() for pin in cells[model]["pins"]]
    assert "INP" in pins and len(pins) == len(nodes), (model, pins, nodes)
    position = pins.index("INP")
    nodes_before = nodes[position]
    words[1 + position] = "BUFFER_INP"
    lines[number] = " ".join(words) + "\nVbuffer_offset BUFFER_INP %s %g" % (nodes_before, volts)
    return "\n".join(lines) + "\n"


def short_on_buffer(text):
    """The cell with the auto-zero switch S2 of the core's non-inverting input moved from VREF to BUFOUT."""
    lines, cells = subcircuits(text)
    number, words = instance(lines, cells["autozero_amp"]["lines"], "XS2")
    places = [k for k in range(1, 5) if words[k].upper() == "VREF"]
    assert len(places) == 1, words
    words[places[0]] = "BUFOUT"
    lines[number] = " ".join(words)
    return "\n".join(lines) + "\n"


def hold_capacitors(text):
    """The places and nodes of the hold capacitors, the capacitors from a net of autozero_amp to VSS."""
    lines, cells = subcircuits(text)
    holds = {}
    for number in cells["autozero_amp"]["lines"]:
        words = lines[number].split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim" and words[2].upper() == "VSS":
            holds.setdefault(words[1].upper(), []).append(number)
    assert len(holds) == 2, "hold capacitors: %s" % sorted(holds)
    return lines, holds


def holds_pinned(text, volts):
    """The cell with each hold capacitor replaced by a DC source at its held voltage."""
    lines, holds = hold_capacitors(text)
    for node, places in holds.items():
        lines[places[0]] = "Vpinned_%s %s VSS dc %.9g" % (node, node, volts[node])
        for number in places[1:]:
            lines[number] = "* hold capacitor replaced by the pinned source"
    return "\n".join(lines) + "\n"


def phases_fixed(text):
    """The cell with its clock generator replaced by its phases held in the amplify phase: PHI2 high, PHI1 and
    PHI1E low, and each complement (a name ending in B) the other way."""
    lines, cells = subcircuits(text)
    clocks = []
    for number in cells["autozero_amp"]["lines"]:
        nodes = [word for word in lines[number].split() if "=" not in word]
        if nodes[-1].lower() in cells and "CLK" in (node.upper() for node in nodes[1:-1]):
            clocks.append((number, nodes[1:-1]))
    assert len(clocks) == 1, "no single clock generator on CLK in autozero_amp"
    number, nodes = clocks[0]
    held = []
    for node in nodes:
        name = node.upper()
        if name in ("CLK", "VDD", "VSS"):
            continue
        match = re.fullmatch(r"PHI(1E|1|2)(B?)", name)
        assert match, "clock output %s is no phase" % node
        high = (match.group(1) == "2") != (match.group(2) == "B")
        held.append("Vfixed_%s %s %s 0" % (name, node, "VDD" if high else "VSS"))
    lines[number] = "\n".join(held)
    return "\n".join(lines) + "\n"


def ac_deck(cell):
    """The amplify phase at tt with the bench's sources and load, in AC."""
    return "\n".join([
        "autozero_amp: amplify phase in AC, holds pinned",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        cell,
        "Vdd VDD 0 3.3",
        "Ibias VDD IBIAS 10u",
        "Vref REF 0 1.2",
        "Rref REF VREF 10k",
        "Vin IN 0 dc 1.2 ac 1",
        "Rin IN VIN 10k",
        "Vclk CLK 0 0",
        "Cload VOUT 0 1p",
        "x1 VIN VREF CLK VOUT IBIAS VDD 0 autozero_amp",
        ".control",
        "set num_threads=1",
        "ac dec 100 1k 100meg",
        "meas ac low find vdb(vout) at=1k",
        "let corner_level = low - 10 * log10(2)",
        "meas ac corner when vdb(vout)=$&corner_level fall=1",
        "let ac_gain_db = low",
        "let ac_bandwidth_mhz = corner / 1e6",
        "print ac_gain_db ac_bandwidth_mhz",
        ".endc",
        ".end",
        "",
    ])


_runs = {}


def cached(name, make):
    if name not in _runs:
        _runs[name] = run(name, make())
    return _runs[name]


@pytest.fixture(scope="module")
def cycle():
    return cached("cycle", lambda: bench("cycle"))


@pytest.fixture(scope="module")
def amplify():
    """The amplify bench, which also reads the held voltages after the second auto-zero phase and the VREF buffer's
    output before the step."""
    def make():
        _, holds = hold_capacitors(netlist())
        lines = ["meas tran held_%s find v(x1.%s) at=%s" % (node.lower(), node.lower(), HELD_AT) for node in holds]
        lines += buffer_measures(*AMPLIFY_BEFORE_STEP)
        return with_measures(bench("amplify"), lines)
    return cached("amplify", make)


def test_cycle_figures(cycle):
    figures = cycle.figures("cycle")
    assert -200 <= figures["offset_uv"] <= 200
    assert figures["gap_ns"] >= 1
    assert 10 < figures["idd_ua"] < 1000

    # what CACE reads: one line, the figures in the bench's order
    data = (cycle.folder / "cycle_0.data").read_text().split()
    assert [float(value) for value in data] == pytest.approx([figures[name] for name in FIGURES["cycle"]], rel=1e-5)


def test_short_auto_zero_phase_leaves_offset():
    # 20 ns from 0.5 V away: the loop cannot pull the output and the hold back
    figures = cached("cycle_20ns", lambda: with_condition(bench("cycle"), "az_time", "20n")).figures("cycle")
    assert abs(figures["offset_uv"]) > 1000


def buffer_measures(start, end):
    # an averaging measure prints its window on the same line, so the values are printed again on their own
    return ["meas tran buffer_output avg v(x1.bufout) from=%s to=%s" % (start, end),
            "meas tran buffer_input avg v(ref) from=%s to=%s" % (start, end),
            "print buffer_output buffer_input"]


def buffer_reading(result):
    for name in ("buffer_output", "buffer_input"):
        assert len(result.values.get(name, [])) == 1, name
    return result.values["buffer_output"][0] - result.values["buffer_input"][0]


def buffer_run(name, cell):
    """The cycle bench on CELL, which also reads the buffer's output against VREF over its last amplify phase."""
    result = cached(name, lambda: with_measures(with_cell(bench("cycle"), cell), buffer_measures(*AMPLIFY_LAST)))
    return result.figures("cycle"), buffer_reading(result)


def test_split_short_corrects_buffer_offset(cycle, amplify):
    nominal = cycle.figures("cycle")["offset_uv"]
    figures, buffer = buffer_run("cycle_buffer_offset", buffer_offset(netlist(), BUFFER_OFFSET))
    assert buffer - buffer_reading(amplify) == pytest.approx(BUFFER_OFFSET, abs=0.2e-3)

    # b/G less b/(1 + B), as the hold loop's finite B takes part of b back out
    assert abs(figures["offset_uv"] - nominal) < 2 * BUFFER_OFFSET / 105 * 1e6


def test_short_on_buffer_keeps_buffer_offset():
    # The buffer's own offset stays whole too, so the 3 mV is taken against a run without it.
    alone, own = buffer_run("cycle_short_on_buffer_alone", short_on_buffer(netlist()))
    figures, buffer = buffer_run("cycle_short_on_buffer", short_on_buffer(buffer_offset(netlist(), BUFFER_OFFSET)))
    assert buffer - own == pytest.approx(BUFFER_OFFSET, abs=0.2e-3)

    # The correction sees neither input of the buffer, so the output sits (G - 1) b below VREF + G offset.
    shift = figures["offset_uv"] - alone["offset_uv"]
    assert shift == pytest.approx(-(buffer - own) * 104 / 105 * 1e6, rel=0.1)
    assert alone["offset_uv"] == pytest.approx(-own * 104 / 105 * 1e6, rel=0.1, abs=50)


def test_amplify_against_ac(amplify):
    step = amplify.figures("amplify")
    assert 0 <= step["overshoot_pct"] < 100
    held = {}
    for node in hold_capacitors(netlist())[1]:
        values = amplify.values.get("held_" + node.lower(), [])
        assert len(values) == 1, node
        held[node] = values[0]

    ac = cached("ac_holds_pinned", lambda: ac_deck(phases_fixed(holds_pinned(netlist(), held))))
    assert ac.returncode == 0, ac.stdout[-3000:] + ac.stderr[-3000:]
    assert len(ac.values.get("ac_gain_db", [])) == 1 and len(ac.values.get("ac_bandwidth_mhz", [])) == 1, ac.stdout
    assert step["gain_db"] == pytest.approx(ac.values["ac_gain_db"][0], abs=0.2)
    assert step["bandwidth_mhz"] == pytest.approx(ac.values["ac_bandwidth_mhz"][0], rel=0.1)


def test_garbled_figure_fails():
    text = replace_once(bench("amplify"), r"^let gain_db = .*$", "let gain_db = 20 * log10(step_garbled / 5m)")
    result = run("amplify_garbled", text)
    assert result.returncode != 0
    assert not set(result.values) & set(FIGURES["amplify"]), result.stdout


def test_missing_node_fails():
    text = bench("cycle")
    assert "v(x1.phi1e)" in text
    result = run("cycle_missing_node", text.replace("v(x1.phi1e)", "v(x1.phi1e_absent)"))
    assert result.returncode != 0
    assert not set(result.values) & set(FIGURES["cycle"]), result.stdout
