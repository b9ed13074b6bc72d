#!/usr/bin/env python3
"""Holds gimsize's predictions for the two-stage op-amp to within 25% of ngspice.

Every corner of the limits file is simulated from the schematic netlist twice: an operating point of the op-amp as a
unity-gain buffer gives each MOS device's gm and id and the supply current, and the project's ac bench gives the
gain, the unity-gain frequency and the phase margin. The ac bench also runs at one crossing of the corners (ss, 3.0 V,
125 C with bcs passives), which gimsize predicts for its phase margin. The offset bench is run for 200 seeds, and the sample sigma of
their offsets is held to the predicted sigma like any other figure. Signoff's figures of the extracted netlist are the
second source, where the predicted sigma must lie within the 99% confidence interval of the true sigma behind
signoff's few samples. A prediction fails when it is off by more than 25%, or outside that interval, or has nothing to
be compared with, and so does anything that cannot be read or run.

MNC's gm and the output devices' id are held to 10% of the operating point at every corner, because the class-AB
loop's narrow devices set the output stage's idle current. The same holds for a variant with a wide output stage
(specs/two_stage_opamp_wide_output.tcl): gimsize sizes it, writes its sizes into a copy of the schematic, and xschem
netlists the copy, whose operating point and ac bench are then compared at every corner like the op-amp's.

The auto-zeroed amplifier has no layout yet, so its one source is its schematic netlist. Its own DC operating point
defeats ngspice (the clock generator's latch), so its core is solved alone in the auto-zero phase with the block's VREF
buffer, which gives the devices of both predictions files and the buffer's current. Its amplify and cycle benches give
the gain, the bandwidth and the supply current at every corner.
"""

import argparse
import collections
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

import autozero
import ngspice
from ngspice import CheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = "two_stage_opamp"
PORTS = ("INN", "INP", "OUT", "IBIAS", "VDD", "VSS")
NGSPICE = "ngspice"
TIMEOUT = 300
TOLERANCE = 0.25
SOURCES = ("schematic", "extracted")

# The narrow devices of the class-AB loop, MNC the narrowest, set the output stage's idle current, so MNC's gm and
# the output devices' id are held to 10% at every corner of the schematic's operating point.
NARROW = (("MNC", "gm"), ("MN7", "id"), ("MP6", "id"))
NARROW_TOLERANCE = 0.10

# A variant of the op-amp with a wide output stage (output gm/ID 16), sized by gimsize into a copy of the schematic
VARIANT = "two_stage_opamp_wide_output"
GIMSIZE = ROOT / "bin" / "gimsize"
XSCHEM = "xschem"
XSCHEM_OPTIONS = ("-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschemrc"), "--tcl",
                  "set undo_type memory; set top_is_subckt 1")
VARIANT_KINDS = ("gm", "id", "gain", "ugf", "pm", "idd")
VARIANT_NOT_COMPARED = {
    "slew_v_us": "the variant has no layout, so no extracted slew rate",
    "vos_sigma_mv": "the variant's offset is not sampled; the op-amp's own offset is",
    "vn_10k_nv": "the variant has no layout, so no extracted noise",
}

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_PATTERN = re.compile(r"^sg13_\w*[np]mos$", re.I)

# The crossing of the limits' corners that the ac bench runs besides the corners: ss, 3.0 V and 125 C with bcs
# passives, where the extracted op-amp's margin was least of ten crossings. gimsize names a crossing
# PROCESS_VDDV_TEMPC_PASSIVES and predicts the AC figures alone there.
CROSSING = {"process": "ss", "vdd": 3.0, "temp": 125, "res": "bcs", "cap": "bcs"}
CROSSING_NAME = re.compile(r"^([a-z]+)_(\d+\.\d+)V_(-?\d+(?:\.\d+)?)C_([a-z]+)$")
CROSSING_FIGURES = ("gain_db", "ugf_mhz", "pm_deg")

# quantities of the predict file and their units
DEVICE_UNITS = {"gm": "S", "id": "A", "gds": "S", "gmid": "1/V"}
FIGURE_UNITS = {
    "gain_db": "dB",
    "ugf_mhz": "MHz",
    "gm1_cc_mhz": "MHz",
    "pm_deg": "deg",
    "slew_v_us": "V/us",
    "idd_ua": "uA",
    "vos_sigma_mv": "mV",
    "vn_10k_nv": "nV/rtHz",
}

# predicted quantities left out, with the reason printed
NOT_COMPARED = {
    "gm1_cc_mhz": "gm1/(2 pi Cc) is not the unity-gain frequency of the amplifier",
    "gds": "of the devices only gm and id are held to 25%",
    "gmid": "gm/ID follows from the gm and id compared",
}

# compared quantities by run
OP_QUANTITIES = ("gm", "id", "idd_ua")
AC_FIGURES = {"gain_db": "gain_db", "ugf_mhz": "gbw_mhz", "pm_deg": "pm_deg"}
SIGNOFF_ROWS = {
    "gain_db": "dc_gain",
    "ugf_mhz": "gbw",
    "pm_deg": "phase_margin",
    "slew_v_us": "slew_rate",
    "idd_ua": "supply_current",
    "vn_10k_nv": "noise",
}
OFFSET_ROW = "offset"
OFFSET_WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

KINDS = ("gm", "id", "gain", "ugf", "pm", "slew", "idd", "noise", "offset")
FIGURE_KINDS = {
    "gain_db": "gain",
    "ugf_mhz": "ugf",
    "pm_deg": "pm",
    "slew_v_us": "slew",
    "idd_ua": "idd",
    "vn_10k_nv": "noise",
    "vos_sigma_mv": "offset",
    "bandwidth_mhz": "bandwidth",
}

# auto-zeroed amplifier and its VREF buffer
AUTOZERO = autozero.BLOCK
BUFFER = "vref_buffer"
AUTOZERO_FIGURES = {
    "open_loop_db": "dB",
    "calibration_gain": "V/V",
    "gain_db": "dB",
    "bandwidth_mhz": "MHz",
    "overshoot_pct": "%",
    "gm1_cc_mhz": "MHz",
    "second_pole_mhz": "MHz",
    "az_unity_mhz": "MHz",
    "az_margin_deg": "deg",
    "vout1_mv": "mV",
    "raw_sigma_mv": "mV",
    "residual_sigma_uv": "uV",
    "buffer_left_sigma_uv": "uV",
    "ktc_uv": "uV",
    "sampled_uv": "uV",
    "injection_uv": "uV",
    "droop_uv": "uV",
    "offset_3sigma_uv": "uV",
    "hold_swing_mv": "mV",
    "compression_pct": "%",
    "idd_ua": "uA",
    "vn_100k_nv": "nV/rtHz",
}
BUFFER_FIGURES = {
    "gain_db": "dB",
    "ugf_mhz": "MHz",
    "gm1_cc_mhz": "MHz",
    "pm_deg": "deg",
    "slew_v_us": "V/us",
    "idd_ua": "uA",
    "vos_sigma_mv": "mV",
    "vn_100k_nv": "nV/rtHz",
    "zout_ohm": "Ohm",
}
AUTOZERO_KINDS = ("gm", "id", "gain", "bandwidth", "idd")

# compared quantities by part: source, deck, predictions file, quantities
AUTOZERO_PARTS = (
    ("core op", "op", AUTOZERO, ("gm", "id")),
    ("buffer op", "op", BUFFER, ("gm", "id", "idd_ua")),
    ("amplify", "amplify", AUTOZERO, ("gain_db", "bandwidth_mhz")),
    ("cycle", "cycle", AUTOZERO, ("idd_ua",)),
)
BENCH_FIGURES = {deck: quantities for _, deck, _, quantities in AUTOZERO_PARTS if deck != "op"}

# predicted quantities of the auto-zeroed amplifier left out, with the reason printed
HELD_BY_AUTOZERO = "held by checks/autozero.py in its run of the core in the auto-zero loop"
LOOP_DYNAMICS = ("a figure of the auto-zero loop's dynamics, which no bench measures yet (checks/autozero.py runs at "
                 "DC and 1 Hz)")
OFFSET_TERMS = "the offset terms wait for the cycle bench's mismatch runs"
AUTOZERO_NOT_COMPARED = {
    AUTOZERO: {
        "gds": NOT_COMPARED["gds"],
        "gmid": NOT_COMPARED["gmid"],
        "open_loop_db": HELD_BY_AUTOZERO,
        "calibration_gain": HELD_BY_AUTOZERO,
        "vout1_mv": HELD_BY_AUTOZERO,
        "overshoot_pct": "an overshoot near none makes a ratio meaningless; signoff holds its 10% limit",
        "gm1_cc_mhz": NOT_COMPARED["gm1_cc_mhz"],
        "second_pole_mhz": "a pole of the model, which no bench measures alone",
        "az_unity_mhz": LOOP_DYNAMICS,
        "az_margin_deg": LOOP_DYNAMICS,
        "raw_sigma_mv": OFFSET_TERMS,
        "residual_sigma_uv": OFFSET_TERMS,
        "buffer_left_sigma_uv": OFFSET_TERMS,
        "ktc_uv": OFFSET_TERMS,
        "sampled_uv": OFFSET_TERMS,
        "injection_uv": OFFSET_TERMS,
        "droop_uv": OFFSET_TERMS,
        "offset_3sigma_uv": OFFSET_TERMS,
        "hold_swing_mv": "the calibration pair's range, which no bench measures yet",
        "compression_pct": "the calibration pair's range, which no bench measures yet",
        "vn_100k_nv": "waits for the noise bench",
    },
    BUFFER: {
        "gds": NOT_COMPARED["gds"],
        "gmid": NOT_COMPARED["gmid"],
        **{figure: "the buffer's own figure at its own conditions, which no bench of the block measures"
           for figure in BUFFER_FIGURES if figure != "idd_ua"},
    },
}

# offset bench
OWN_SEED = re.compile(r"^[ \t]*\.options?\s.*\bseed\s*=|^[^*\n]*\bsetseed\b", re.I | re.M)
MISMATCH_LIBRARIES = {"process": r"cornerMOShv\.lib mos_(\w+)_mismatch", "res": r"cornerRES\.lib res_(\w+)_mismatch",
                      "cap": r"cornerCAP\.lib cap_(\w+)_mismatch"}
DEFAULT_TEMPERATURE = 27

# 200 seeds, none of them signoff's 1 to 40, so that the sample sigma scatters by about 5%
SEEDS = range(1001, 1201)

# standard normal quantile at 0.995, the bound of a two-sided 99% interval
NORMAL_QUANTILE = 2.5758

Row = collections.namedtuple(
    "Row", "source corner device quantity predicted simulated ratio passed samples interval tolerance",
    defaults=(None, None, TOLERANCE))


def number(text):
    """A finite float, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# predict file

def read_predict(path, figure_units=FIGURE_UNITS):
    """Returns the block and the predictions by (corner, device, quantity), the device '' for a figure."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")
    block = None
    ended = False
    predictions = {}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{count}"
        if ended:
            raise CheckError(f"{where}: a line after end: {line.strip()}")
        if block is None:
            if len(words) != 2 or words[0] != "block":
                raise CheckError(f"{where}: expected 'block NAME', found: {line.strip()}")
            block = words[1]
            continue
        if words == ["end"]:
            ended = True
            continue

        if len(words) == 6 and words[1] == "device":
            corner, _, device, quantity, value, unit = words
            units = DEVICE_UNITS
        elif len(words) == 5 and words[1] == "figure":
            corner, _, quantity, value, unit = words
            device = ""
            units = figure_units
        else:
            raise CheckError(f"{where}: unparsed line: {line.strip()}")
        if quantity not in units:
            raise CheckError(f"{where}: unknown {words[1]} quantity {quantity}")
        if unit != units[quantity]:
            raise CheckError(f"{where}: {quantity} in {unit}, expected {units[quantity]}")
        if number(value) is None:
            raise CheckError(f"{where}: unparsed value {value}")
        key = (corner, device, quantity)
        if key in predictions:
            raise CheckError(f"{where}: a second {' '.join(filter(None, key))}")
        predictions[key] = number(value)

    if block is None:
        raise CheckError(f"{path}: no block line")
    if not ended:
        raise CheckError(f"{path}: no end line (truncated)")
    return block, predictions


def crossing_name(corner):
    """gimsize's name of a crossing: ss_3.0V_125C_bcs."""
    vdd = f"{corner['vdd']:g}"
    if "." not in vdd:
        vdd += ".0"
    return f"{corner['process']}_{vdd}V_{corner['temp']:g}C_{corner['res']}"


def read_crossing(name, corners):
    """The crossing NAME of the span of CORNERS (every process, supply, temperature and passive corner that one of
    them has) as a corner, or the CheckError that says why it is none."""
    match = CROSSING_NAME.match(name)
    if not match:
        raise CheckError(f"{name} is no corner of the limits and no crossing PROCESS_VDDV_TEMPC_PASSIVES")
    process, vdd, temp, passives = match.groups()
    # a whole temperature stays whole, as in the limits, so that the deck reads .temp 125
    temperature = float(temp)
    crossing = {"name": name, "process": process, "vdd": float(vdd),
                "temp": int(temperature) if temperature.is_integer() else temperature, "res": passives, "cap": passives}
    for part in ("process", "vdd", "temp"):
        if crossing[part] not in {corner[part] for corner in corners}:
            raise CheckError(f"{name}: {part} {match.group(('process', 'vdd', 'temp').index(part) + 1)} is at no "
                             "corner of the limits")
    if (passives, passives) not in {(corner["res"], corner["cap"]) for corner in corners}:
        raise CheckError(f"{name}: passives {passives} are at no corner of the limits")
    if crossing_name(crossing) != name:
        raise CheckError(f"{name} is not written as gimsize names a crossing ({crossing_name(crossing)})")
    return crossing


def at_corner(predictions, corner, quantities):
    """The predictions of QUANTITIES at CORNER, by (device, quantity)."""
    return {(device, quantity): value for (where, device, quantity), value in predictions.items()
            if where == corner and quantity in quantities}


# limits, netlist and signoff values

read_limits = ngspice.read_limits


def read_cells(path):
    """Returns every subcircuit of the netlist by name, each as the line that opens it, its ports and its MOS devices
    as (name without the X, model)."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    # continuation lines
    lines = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((count, line))

    cells = {}
    devices = None
    for count, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and devices is None and len(words) >= 2 and words[1] not in cells:
            devices = []
            cells[words[1]] = (count, tuple(words[2:]), devices)
        elif head == ".ends" and devices is not None:
            devices = None
        elif head == ".end" and devices is None:
            continue
        elif head.startswith("x") and devices is not None:
            positional = [word for word in words if "=" not in word]
            model = positional[-1]
            if not MOS_PATTERN.match(model):
                continue
            if model.lower() not in MOS_MODELS:
                raise CheckError(f"{path}:{count}: model {model} is not simulated here")
            if len(positional) != 6:
                raise CheckError(f"{path}:{count}: a MOS device without four terminals: {line.strip()}")
            device = words[0][1:]
            if device.lower() in (other.lower() for other, _ in devices):
                raise CheckError(f"{path}:{count}: a second {words[0]}")
            devices.append((device, model.lower()))
        else:
            raise CheckError(f"{path}:{count}: unparsed line: {line.strip()}")
    if not cells:
        raise CheckError(f"{path}: no subcircuit")
    if devices is not None:
        raise CheckError(f"{path}: no .ends")
    return cells


def cell_devices(path, cells, name, ports):
    """The MOS devices of the subcircuit NAME of CELLS, which must have PORTS."""
    if name not in cells:
        raise CheckError(f"{path}: no subcircuit {name}")
    count, found, devices = cells[name]
    if found != ports:
        raise CheckError(f"{path}:{count}: ports {' '.join(found)}, expected {' '.join(ports)}")
    if not devices:
        raise CheckError(f"{path}: no MOS devices in {name}")
    return devices


def read_netlist(path):
    """Returns the one subcircuit's name and its MOS devices as (name without the X, model)."""
    cells = read_cells(path)
    if len(cells) != 1:
        raise CheckError(f"{path}: {len(cells)} subcircuits, expected one")
    name = next(iter(cells))
    return name, cell_devices(path, cells, name, PORTS)


def read_values(path):
    """Returns signoff's figures by (corner, figure) and the offset's count of samples by corner. The offset's sigma
    is (high - low) / 6 of its two rows, the mean less and plus 3 sigma."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"cannot read {path}: {error}")
    if not rows or rows[0] != VALUES_HEADER:
        raise CheckError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    figures = {row: figure for figure, row in SIGNOFF_ROWS.items()}
    values = {}
    offsets = {}
    samples = {}
    for count, row in enumerate(rows[1:], 2):
        if not row:
            continue
        where = f"{path}:{count}"
        if len(row) != len(VALUES_HEADER) or number(row[2]) is None:
            raise CheckError(f"{where}: unparsed line: {','.join(row)}")
        name, place, value, unit, netlist = row
        if name == OFFSET_ROW:
            match = OFFSET_WHERE.match(place)
            if not match:
                raise CheckError(f"{where}: offset at '{place}', expected 'CORNER, 3sigma of N samples'")
            figure, corner = "vos_sigma_mv", match.group(1)
            if samples.setdefault(corner, int(match.group(2))) != int(match.group(2)):
                raise CheckError(f"{where}: offset of {match.group(2)} samples at {corner}, the other row of "
                                 f"{samples[corner]}")
        elif name in figures:
            figure, corner = figures[name], place
        else:
            continue
        if unit != FIGURE_UNITS[figure]:
            raise CheckError(f"{where}: {name} in {unit}, expected {FIGURE_UNITS[figure]}")
        if netlist != "layout":
            raise CheckError(f"{where}: {name} of the {netlist} netlist, expected layout")
        if figure == "vos_sigma_mv":
            offsets.setdefault(corner, []).append(number(value))
            continue
        if (corner, figure) in values:
            raise CheckError(f"{where}: a second {name} at {corner}")
        values[(corner, figure)] = number(value)

    if not offsets:
        raise CheckError(f"{path}: no offset rows")
    for corner, pair in offsets.items():
        if len(pair) != 2:
            raise CheckError(f"{path}: {len(pair)} offset rows at {corner}, expected the low and the high")
        # count fit for an interval
        sigma_interval(1.0, samples[corner])
        values[(corner, "vos_sigma_mv")] = (max(pair) - min(pair)) / 6
    return values, samples


# decks

def library_lines(corner):
    return [f".lib cornerMOShv.lib mos_{corner['process']}", f".lib cornerRES.lib res_{corner['res']}",
            f".lib cornerCAP.lib cap_{corner['cap']}"]


def vector(device, model, instance="xdut"):
    return f"@n.{instance}.x{device.lower()}.n{model}"


def op_deck(netlist, name, devices, corner):
    """The op-amp as a unity-gain buffer at 1.65 V with 5 pF and 10 uA of bias, and the names it prints."""
    if re.search(r"\s", str(netlist)):
        raise CheckError(f"cannot include {netlist}, a path with a space")
    names = ["-i(vdd)"]
    lines = [f"* {name}: operating point at {corner['name']}", *library_lines(corner), f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "IB vdd ib 10u", "VIN inp 0 1.65", f"XDUT out inp out ib vdd 0 {name}",
             "CL out 0 5p", "",
             ".control", "set num_threads=1", "set numdgt=12", "op", "print -i(vdd)"]
    for device, model in devices:
        pair = [f"{vector(device, model)}[gm]", f"{vector(device, model)}[ids]"]
        lines.append("print " + " ".join(pair))
        names += pair
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def ac_deck(template, corner):
    """The ac bench with the corner's libraries, supply and temperature, and the names it prints."""
    return bench_deck(template, corner, "ac"), list(AC_FIGURES.values())


def bench_deck(template, corner, bench):
    """The bench deck TEMPLATE, built at tt, with the corner's libraries, supply and temperature."""
    lines = template.splitlines()
    replacements = dict(zip([".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
                             ".lib cornerCAP.lib cap_typ", ".param vdd=3.3"],
                            library_lines(corner) + [f".param vdd={corner['vdd']}"]))
    for old, new in replacements.items():
        places = [k for k, line in enumerate(lines) if line.strip() == old]
        if len(places) != 1:
            raise CheckError(f"the {bench} deck holds '{old}' {len(places)} times, expected once")
        lines[places[0]] = new

    # temperature, in place of the deck's comment
    temperature = f".temp {corner['temp']}"
    places = [k for k, line in enumerate(lines) if re.match(r"^\*?\s*\.temp\b", line.strip(), re.I)]
    if len(places) > 1:
        raise CheckError(f"the {bench} deck holds {len(places)} .temp lines")
    if places:
        lines[places[0]] = temperature
    else:
        lines.insert(lines.index(replacements[".lib cornerCAP.lib cap_typ"]) + 1, temperature)

    controls = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise CheckError(f"the {bench} deck has {len(controls)} control blocks, expected one")
    if not any(line.strip() == "set num_threads=1" for line in lines):
        lines.insert(controls[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def core_deck(netlist, feedback, core, buffer, corner):
    """The auto-zeroed amplifier's core in the auto-zero phase with the block's VREF buffer, and the names it prints.
    The core's output is tied to HOLDO, its inputs and HOLDR sit at the reference, R2 and R1 run from its output to
    the buffer's, and the buffer's IBIAS takes the core's BUFBIAS, as in the block."""
    if re.search(r"\s", str(netlist)):
        raise CheckError(f"cannot include {netlist}, a path with a space")
    feedback_lines = []
    series = feedback["r2"]
    nodes = ["out"] + [f"feedback_{k}" for k in range(1, len(series))] + ["tap"]
    for k, (name, parameters) in enumerate(series):
        feedback_lines.append(" ".join([name, nodes[k], nodes[k + 1], "0", "rppd", *parameters]))
    for name, parameters in feedback["r1"]:
        feedback_lines.append(" ".join([name, "tap", "bufout", "0", "rppd", *parameters]))

    names = ["-i(vbuffer)", "i(vbufbias)"]
    lines = [f"* {AUTOZERO}: core and {BUFFER} in the auto-zero phase at {corner['name']}", *library_lines(corner),
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "IBIAS vdd ibias 10u", f"VREF ref 0 {autozero.REFERENCE}",
             f"XCORE ref ref out ref out ibias bufbias vdd 0 {autozero.CORE}",
             "* the buffer's own supply and a 0 V source into its IBIAS, so that its current is told apart",
             "VBUFFER vbuffer 0 {vdd}", "VBUFBIAS bufbias buffer_bias 0",
             f"XBUF bufout ref bufout buffer_bias vbuffer 0 {BUFFER}",
             *feedback_lines, "CL out 0 1p", "",
             ".control", "set num_threads=1", "set numdgt=12", "op", *(f"print {name}" for name in names)]
    for instance, devices in (("xcore", core), ("xbuf", buffer)):
        for device, model in devices:
            pair = [f"{vector(device, model, instance)}[gm]", f"{vector(device, model, instance)}[ids]"]
            lines.append("print " + " ".join(pair))
            names += pair
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def offset_deck(template, seed):
    """The offset bench with SEED on the line after the title, as scripts/plain.sh runs it."""
    if OWN_SEED.search(template):
        raise CheckError("the offset deck carries a seed of its own")
    title, _, rest = template.partition("\n")
    return f"{title}\n.option seed={seed}\n{rest}"


def offset_corner(template, corners):
    """The corner of the limits that the offset bench is at, from its mismatch libraries, supply and temperature."""
    lines = [line.strip() for line in template.splitlines()]
    found = {}
    for part, pattern in MISMATCH_LIBRARIES.items():
        matches = [match for line in lines if (match := re.fullmatch(r"\.lib\s+" + pattern, line, re.I))]
        if len(matches) != 1:
            raise CheckError(f"the offset deck holds {len(matches)} {part} mismatch libraries, expected one")
        found[part] = matches[0].group(1).lower()
    for part, pattern, default in (("vdd", r"\.param\s+vdd\s*=\s*(\S+)", None),
                                   ("temp", r"\.temp\s+(\S+)", DEFAULT_TEMPERATURE)):
        matches = [match for line in lines if (match := re.fullmatch(pattern, line, re.I))]
        if len(matches) > 1 or (default is None and not matches):
            raise CheckError(f"the offset deck sets {part} {len(matches)} times, expected once")
        found[part] = number(matches[0].group(1)) if matches else default
        if found[part] is None:
            raise CheckError(f"the offset deck sets {part} to {matches[0].group(1)}")

    for corner in corners:
        if all(corner[part] == value for part, value in found.items()):
            return corner["name"]
    raise CheckError(f"the offset deck is at {found['process']}, res {found['res']}, cap {found['cap']}, "
                     f"{found['vdd']} V and {found['temp']} C, at no corner of the limits")


# ngspice

def reported_error(line):
    # The circuit line repeats the deck's title, which may hold any word. Notes and warnings are passed over, because
    # ngspice warns when gmin stepping fails even where source stepping then finds the operating point.
    if line.startswith("Circuit:") or line.lstrip().startswith(("Note:", "Warning:")):
        return False
    return re.search(r"error|aborted|failed|is not available|no such vector", line, re.I) is not None


def output_reports_error(output):
    return any(reported_error(line) for line in output.splitlines())


def run_ngspice(rundir, text, timeout=None):
    """Runs the deck TEXT in a fresh RUNDIR; returns ngspice's output."""
    timeout = TIMEOUT if timeout is None else timeout
    return ngspice.run(rundir, text, NGSPICE, timeout, output_reports_error, "cannot start {}")


def parse(text, names):
    """Returns the printed values of NAMES. Every name must be printed once, as a finite number."""
    return ngspice.parse(text, names, listed=3)


def device_values(values, devices, instance="xdut"):
    """The gm and id of DEVICES of INSTANCE by (device, quantity)."""
    figures = {}
    for device, model in devices:
        figures[(device, "gm")] = values[f"{vector(device, model, instance)}[gm]"]
        figures[(device, "id")] = values[f"{vector(device, model, instance)}[ids]"]
    return figures


def op_figures(values, devices):
    """The operating point's values by (device, quantity), the device '' for the supply current."""
    figures = device_values(values, devices)
    figures[("", "idd_ua")] = values["-i(vdd)"] * 1e6
    return figures


def core_figures(values, core, buffer):
    """The core deck's values by predictions file, each by (device, quantity). The buffer's supply current counts
    its IBIAS, as its prediction does."""
    figures = {AUTOZERO: device_values(values, core, "xcore"), BUFFER: device_values(values, buffer, "xbuf")}
    figures[BUFFER][("", "idd_ua")] = (values["-i(vbuffer)"] + values["i(vbufbias)"]) * 1e6
    return figures


def ac_values(values):
    return {("", figure): values[name] for figure, name in AC_FIGURES.items()}


def offsets(template, seeds, run, jobs):
    """Runs the offset bench once per seed, each in its own folder offset_SEED under RUN; returns the vos_mv or the
    error by seed."""
    def simulate(seed):
        return parse(run_ngspice(run / f"offset_{seed}", offset_deck(template, seed)), ["vos_mv"])["vos_mv"]

    return run_all(simulate, seeds, jobs)


def simulate_decks(decks, run, jobs):
    """Runs every deck of DECKS, each a (text, names) by (corner, deck), in its folder CORNER_DECK under RUN; returns
    the printed values or the CheckError by key."""
    def simulate(key):
        text, names = decks[key]
        return parse(run_ngspice(run / "_".join(key), text), names)

    return run_all(simulate, decks, jobs)


def run_all(simulate, keys, jobs):
    """SIMULATE of every key of KEYS, JOBS at once; returns its result or its CheckError by key."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(simulate, key) for key in keys}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except CheckError as error:
            results[key] = error
    return results


# confidence interval of a sigma

def chi_square_quantile(normal, degrees):
    """The quantile of the chi-square distribution of DEGREES of freedom at the probability whose standard normal
    quantile is NORMAL, by the Wilson-Hilferty approximation."""
    spread = 2 / (9 * degrees)
    return degrees * (1 - spread + normal * math.sqrt(spread)) ** 3


def sigma_interval(sigma, samples):
    """The 99% confidence interval of the true sigma, given the sample sigma of SAMPLES samples."""
    degrees = samples - 1
    lower = chi_square_quantile(-NORMAL_QUANTILE, degrees) if degrees > 0 else 0
    if lower <= 0:
        raise CheckError(f"{samples} samples are too few for a 99% interval of the sigma")
    upper = chi_square_quantile(NORMAL_QUANTILE, degrees)
    return sigma * math.sqrt(degrees / upper), sigma * math.sqrt(degrees / lower)


def within_interval(row, samples):
    """ROW, a compared sigma, with the verdict of the 99% interval in place of the 25% rule."""
    low, high = sigma_interval(row.simulated, samples)
    return row._replace(samples=samples, interval=(low, high), passed=low <= row.predicted <= high)


# comparison

def ratio(quantity, predicted, simulated):
    """PREDICTED / SIMULATED, for a gain in dB the ratio of the gains in V/V."""
    if quantity == "gain_db":
        return 10 ** ((predicted - simulated) / 20)
    if simulated == 0:
        return math.inf
    return predicted / simulated


def holds(value, tolerance=TOLERANCE):
    return abs(value - 1) <= tolerance


def compare(source, corner, predicted, simulated, required=(), tight=()):
    """One row per quantity of either side or of REQUIRED, by (device, quantity). A quantity that lacks a side
    fails. The quantities of TIGHT are held to NARROW_TOLERANCE."""
    rows = []
    for device, quantity in dict.fromkeys([*required, *simulated, *predicted]):
        mine = predicted.get((device, quantity))
        theirs = simulated.get((device, quantity))
        value = None if mine is None or theirs is None else ratio(quantity, mine, theirs)
        tolerance = NARROW_TOLERANCE if (device, quantity) in tight else TOLERANCE
        rows.append(Row(source, corner, device, quantity, mine, theirs, value,
                        value is not None and holds(value, tolerance), tolerance=tolerance))
    return rows


def kind(row):
    return row.quantity if row.device else FIGURE_KINDS[row.quantity]


def worst(rows):
    """The row whose ratio is furthest from 1, the first of equals."""
    return max(rows, key=lambda row: abs(row.ratio - 1))


def label(row):
    if row.device:
        return f"{row.quantity} {row.device}"
    if row.quantity == "ugf_mhz":
        return "ugf_mhz vs gbw"
    return row.quantity


def unit(row):
    if row.device:
        return DEVICE_UNITS[row.quantity]
    return {**AUTOZERO_FIGURES, **BUFFER_FIGURES, **FIGURE_UNITS}[row.quantity]


def verdict(passed):
    return "pass" if passed else "FAIL"


def render(row):
    where = f"{row.source}, {row.corner}, {label(row)}"
    if row.simulated is None:
        return f"{where}: predicted {row.predicted:.4g} {unit(row)}, no simulated value: FAIL"
    if row.predicted is None:
        return f"{where}: simulated {row.simulated:.4g} {unit(row)}, no prediction: FAIL"
    scale = " in V/V" if row.quantity == "gain_db" else ""
    sample = f" (sigma of {row.samples} samples)" if row.samples else ""
    interval = ""
    if row.interval:
        interval = (f", 99% interval of the true sigma {row.interval[0]:.4g} to {row.interval[1]:.4g} "
                    f"{unit(row)}")
    rule = f" (held to {row.tolerance:.0%})" if row.tolerance != TOLERANCE else ""
    return (f"{where}: predicted {row.predicted:.4g} {unit(row)}, simulated {row.simulated:.4g} {unit(row)}{sample}, "
            f"ratio {row.ratio:.3f}{scale}{interval}{rule}: {verdict(row.passed)}")


def summary(rows, kinds=KINDS, prefix=""):
    """The worst ratio of each kind and where. A kind passes when each of its rows does, so an offset held by its
    interval passes at any ratio."""
    lines = []
    for name in kinds:
        compared = [row for row in rows if row.ratio is not None and kind(row) == name]
        if not compared:
            lines.append(f"{prefix}worst {name}: none compared")
            continue
        row = worst(compared)
        lines.append(f"{prefix}worst {name}: ratio {row.ratio:.3f} at {row.source}, {row.corner}, {label(row)}: "
                     f"{verdict(all(other.passed for other in compared))}")
    narrow = [row for row in rows if row.ratio is not None and row.tolerance == NARROW_TOLERANCE]
    if narrow:
        row = worst(narrow)
        lines.append(f"{prefix}worst of the narrow devices (held to {NARROW_TOLERANCE:.0%}): ratio {row.ratio:.3f} at "
                     f"{row.source}, {row.corner}, {label(row)}: {verdict(all(other.passed for other in narrow))}")
    return lines


# sources

def schematic(options, block, corners, predictions):
    """Returns the rows and the failing lines of the op and ac runs at every corner."""
    name, devices = read_netlist(options.netlist)
    if name != block:
        raise CheckError(f"the netlist holds {name}, the predictions {block}")
    try:
        template = options.ac.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {options.ac}: {error}")

    decks = {}
    for corner in corners:
        decks[(corner["name"], "op")] = op_deck(options.netlist, name, devices, corner)
        decks[(corner["name"], "ac")] = ac_deck(template, corner)
    rows, lines = [], []
    crossings = []
    try:
        crossing = checked_crossing(corners)
        decks[(crossing["name"], "ac")] = ac_deck(template, crossing)
        crossings.append(crossing)
    except CheckError as error:
        lines.append(f"schematic ac, crossing: cannot run: {error}: FAIL")
    results = simulate_decks(decks, options.run, options.jobs)

    for deck, quantities in (("op", OP_QUANTITIES), ("ac", tuple(AC_FIGURES))):
        for corner in corners + (crossings if deck == "ac" else []):
            result = results[(corner["name"], deck)]
            if isinstance(result, CheckError):
                lines.append(f"schematic {deck}, {corner['name']}: cannot run: {result}: FAIL")
                continue
            if deck == "op":
                rows += compare("schematic op", corner["name"], at_corner(predictions, corner["name"], quantities),
                                op_figures(result, devices), NARROW, NARROW)
            else:
                rows += compare("schematic ac", corner["name"], at_corner(predictions, corner["name"], quantities),
                                ac_values(result))

    try:
        found, problems = schematic_offset(options, corners, predictions)
    except CheckError as error:
        found, problems = [], [f"schematic offset: cannot check: {error}: FAIL"]
    return rows + found, lines + problems


def schematic_offset(options, corners, predictions):
    """Returns the row of the offset's sample sigma over SEEDS at the offset bench's corner, and the failing lines.
    A prediction of the sigma at any other corner has no simulated value."""
    try:
        template = options.offset.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {options.offset}: {error}")
    where = offset_corner(template, corners)

    results = offsets(template, SEEDS, options.run, options.jobs)
    failed = [(seed, result) for seed, result in results.items() if isinstance(result, CheckError)]
    if failed:
        seed, error = failed[0]
        more = f" and {len(failed) - 1} more" if len(failed) > 1 else ""
        return [], [f"schematic offset, {where}: cannot run seed {seed}{more}: {error}: FAIL"]

    sigma = statistics.stdev(results.values())
    rows = []
    for corner in corners:
        simulated = {("", "vos_sigma_mv"): sigma} if corner["name"] == where else {}
        found = compare("schematic offset", corner["name"], at_corner(predictions, corner["name"], ("vos_sigma_mv",)),
                        simulated)
        rows += [row._replace(samples=len(results)) if row.simulated is not None else row for row in found]
    return rows, []


def extracted(options, corners, predictions):
    """Returns the rows of signoff's figures at every corner and the failing lines."""
    values, samples = read_values(options.values)
    names = [corner["name"] for corner in corners]
    lines = [f"extracted, {corner}: {figure} at a corner the limits do not hold: FAIL"
             for corner, figure in values if corner not in names]
    rows = []
    for corner in names:
        required = [("", figure) for figure in SIGNOFF_ROWS]
        if (corner, "vos_sigma_mv") in values:
            required.append(("", "vos_sigma_mv"))
        simulated = {("", figure): value for (where, figure), value in values.items() if where == corner}
        quantities = tuple(SIGNOFF_ROWS) + ("vos_sigma_mv",)
        for row in compare("extracted", corner, at_corner(predictions, corner, quantities), simulated, required):
            if row.quantity == "vos_sigma_mv" and row.ratio is not None:
                row = within_interval(row, samples[corner])
            rows.append(row)
    return rows, lines


def skipped(predictions, sources, corners):
    """Lines for the predicted quantities not compared, with the reason."""
    lines = []
    names = {corner["name"] for corner in corners}
    if "schematic" in sources:
        names.add(crossing_name(CROSSING))
    others = list(dict.fromkeys(key[0] for key in predictions if key[0] not in names))
    if others:
        lines.append(f"{', '.join(others)}: not compared: the ac bench runs at one crossing, "
                     f"{crossing_name(CROSSING)}, in the schematic source")
    predictions = {key: value for key, value in predictions.items() if key[0] in names}
    for (corner, device, quantity), value in predictions.items():
        if quantity == "gm1_cc_mhz":
            lines.append(f"{corner}, {quantity}: predicted {value:.4g} {FIGURE_UNITS[quantity]}, not compared: "
                         f"{NOT_COMPARED[quantity]}")
    for quantity in ("gds", "gmid"):
        keys = [key for key in predictions if key[2] == quantity]
        if keys:
            lines.append(f"{quantity} of {len({key[1] for key in keys})} devices at {len({key[0] for key in keys})} "
                         f"corners: not compared: {NOT_COMPARED[quantity]}")

    compared = set()
    if "schematic" in sources:
        compared |= set(OP_QUANTITIES) | set(AC_FIGURES) | {"vos_sigma_mv"}
    if "extracted" in sources:
        compared |= set(SIGNOFF_ROWS) | {"vos_sigma_mv"}
    left = [quantity for quantity in dict.fromkeys(key[2] for key in predictions)
            if quantity not in compared and quantity not in NOT_COMPARED]
    if left:
        lines.append(f"{', '.join(left)}: not compared in this run (--only {' '.join(sources)})")
    return lines


def autozero_schematic(options, corners, predictions):
    """Returns the rows of the core deck and the block's benches at every corner, and the failing lines. PREDICTIONS
    are by predictions file."""
    netlist = options.autozero_netlist
    feedback = autozero.read_netlist(netlist)
    cells = read_cells(netlist)
    core = cell_devices(netlist, cells, autozero.CORE, autozero.PORTS)
    buffer = cell_devices(netlist, cells, BUFFER, PORTS)
    templates = {}
    for bench in BENCH_FIGURES:
        try:
            templates[bench] = getattr(options, bench).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read {getattr(options, bench)}: {error}")

    decks = {}
    for corner in corners:
        decks[(corner["name"], "op")] = core_deck(netlist, feedback, core, buffer, corner)
        for bench, figures in BENCH_FIGURES.items():
            decks[(corner["name"], bench)] = bench_deck(templates[bench], corner, bench), list(figures)
    results = simulate_decks(decks, options.run / AUTOZERO, options.jobs)

    simulated, lines = {}, []
    for deck in ("op", *BENCH_FIGURES):
        for corner in corners:
            result = results[(corner["name"], deck)]
            if isinstance(result, CheckError):
                lines.append(f"{AUTOZERO} {deck}, {corner['name']}: cannot run: {result}: FAIL")
            elif deck == "op":
                simulated[(corner["name"], deck)] = core_figures(result, core, buffer)
            else:
                simulated[(corner["name"], deck)] = {AUTOZERO: {("", figure): result[figure]
                                                                for figure in BENCH_FIGURES[deck]}}

    rows = []
    for source, deck, name, quantities in AUTOZERO_PARTS:
        for corner in corners:
            if (corner["name"], deck) in simulated:
                rows += compare(f"{AUTOZERO} {source}", corner["name"],
                                at_corner(predictions[name], corner["name"], quantities),
                                simulated[(corner["name"], deck)][name])
    return rows, lines


def autozero_skipped(predictions):
    """Lines for the auto-zeroed amplifier's predicted quantities not compared, those of one reason together."""
    lines = [f"{AUTOZERO} extracted: not compared: the block has no layout yet"]
    for name, found in predictions.items():
        compared = {quantity for _, _, part, quantities in AUTOZERO_PARTS if part == name for quantity in quantities}
        groups = {}
        for corner, device, quantity in found:
            if quantity in compared:
                continue
            reason = AUTOZERO_NOT_COMPARED[name][quantity]
            group = groups.setdefault(reason, {"quantities": {}, "devices": set(), "corners": set()})
            group["quantities"][quantity] = None
            group["corners"].add(corner)
            if device:
                group["devices"].add(device)
        for reason, group in groups.items():
            devices = f" of {len(group['devices'])} devices" if group["devices"] else ""
            lines.append(f"{name} {', '.join(group['quantities'])}{devices} at {len(group['corners'])} corners: "
                         f"not compared: {reason}")
    return lines


def corner_lines(predictions, corners, prefix=""):
    """Failing lines for predictions at a corner the limits do not hold, unless it is a crossing of their corners with
    the AC figures alone, and for a corner without predictions."""
    names = [corner["name"] for corner in corners]
    lines = []
    for corner in dict.fromkeys(key[0] for key in predictions):
        if corner in names:
            continue
        try:
            read_crossing(corner, corners)
        except CheckError as error:
            lines.append(f"{prefix}predictions at {corner}, a corner the limits do not hold ({error}): FAIL")
            continue
        others = [" ".join(filter(None, key[1:])) for key in predictions
                  if key[0] == corner and (key[1] or key[2] not in CROSSING_FIGURES)]
        if others:
            lines.append(f"{prefix}{corner}: {', '.join(others)} at a crossing, which has "
                         f"{', '.join(CROSSING_FIGURES)} alone: FAIL")
    lines += [f"{prefix}{corner}: no predictions: FAIL" for corner in names
              if not any(key[0] == corner for key in predictions)]
    return lines


def checked_crossing(corners):
    """CROSSING as a corner of the span of CORNERS, or the CheckError where the span does not hold it."""
    return read_crossing(crossing_name(CROSSING), corners)


# blocks

def opamp_block(options, sources):
    """Returns the two-stage op-amp's report lines and rows."""
    try:
        block, predictions = read_predict(options.predict)
        corners = read_limits(options.limits)
    except CheckError as error:
        return [f"predict: cannot check: {error}: FAIL"], []
    lines = corner_lines(predictions, corners)

    rows = []
    for source in sources:
        try:
            if source == "schematic":
                found, problems = schematic(options, block, corners, predictions)
            else:
                found, problems = extracted(options, corners, predictions)
        except CheckError as error:
            found, problems = [], [f"{source}: cannot check: {error}: FAIL"]
        lines += [render(row) for row in found] + problems
        rows += found

    lines += skipped(predictions, sources, corners)
    lines += summary(rows)
    return lines, rows


def autozero_block(options, sources):
    """Returns the auto-zeroed amplifier's report lines and rows, its VREF buffer's included. Its one source is the
    schematic."""
    try:
        corners = read_limits(options.autozero_limits)
        predictions = {}
        for name, path, units in ((AUTOZERO, options.autozero_predict, AUTOZERO_FIGURES),
                                  (BUFFER, options.buffer_predict, BUFFER_FIGURES)):
            block, predictions[name] = read_predict(path, units)
            if block != name:
                raise CheckError(f"{path}: predictions for {block}, expected {name}")
    except CheckError as error:
        return [f"{AUTOZERO}: cannot check: {error}: FAIL"], []
    lines = []
    for name, found in predictions.items():
        lines += corner_lines(found, corners, f"{name}, ")

    try:
        rows, problems = autozero_schematic(options, corners, predictions)
    except CheckError as error:
        rows, problems = [], [f"{AUTOZERO} schematic: cannot check: {error}: FAIL"]
    lines += [render(row) for row in rows] + problems

    lines += autozero_skipped(predictions)
    lines += summary(rows, AUTOZERO_KINDS, f"{AUTOZERO} ")
    return lines, rows


def run_tool(command, what):
    """Runs COMMAND; returns its output, and fails where it cannot start, times out or exits with an error."""
    try:
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CheckError(f"cannot start {what}: {command[0]} is missing")
    except PermissionError:
        raise CheckError(f"cannot start {what}: {command[0]}")
    except subprocess.TimeoutExpired:
        raise CheckError(f"{what} timed out after {TIMEOUT} s")
    if result.returncode != 0:
        said = (result.stderr.strip() or result.stdout.strip()).splitlines()[-3:]
        raise CheckError(f"{what} exited {result.returncode}: {' / '.join(said) or 'no message'}")
    return result.stdout


def build_variant(options):
    """Sizes the variant's specification with gimsize, writes its sizes into a copy of the op-amp's schematic and its
    symbol, and netlists the copy as the Makefile does. Returns the predictions file and the netlist."""
    if not options.variant_spec.is_file():
        raise CheckError(f"cannot read {options.variant_spec}: no such file")
    folder = options.variant_build
    sizing, design, netlists = folder / "sizing", folder / "design", folder / "netlist"
    try:
        if folder.exists():
            shutil.rmtree(folder)
        for part in (sizing, design, netlists):
            part.mkdir(parents=True)
        copy = design / options.schematic.name
        shutil.copy(options.schematic, copy)
        shutil.copy(options.schematic.with_suffix(".sym"), copy.with_suffix(".sym"))
    except OSError as error:
        raise CheckError(f"cannot set up {folder}: {error}")

    run_tool([GIMSIZE, "--tables", options.tables, "--jobs", "1", "--out", sizing, "size", options.variant_spec],
             f"gimsize size {options.variant_spec.name}")
    sizes, predictions = sizing / f"{BLOCK}.sizes", sizing / f"{BLOCK}.predict"
    for path in (sizes, predictions):
        if not path.is_file():
            raise CheckError(f"gimsize size {options.variant_spec.name} wrote no {path}")
    run_tool([GIMSIZE, "write", sizes, copy], f"gimsize write {sizes.name}")
    run_tool([XSCHEM, *XSCHEM_OPTIONS, "-o", netlists, "-N", f"{BLOCK}.spice", copy], f"xschem on {copy}")
    netlist = netlists / f"{BLOCK}.spice"
    if not netlist.is_file():
        raise CheckError(f"xschem wrote no {netlist}")
    return predictions, netlist


def with_cell(template, netlist, name):
    """The bench deck TEMPLATE with its subcircuit NAME replaced by the one of the netlist's text."""
    def span(lines, where):
        opens = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(opens) != 1:
            raise CheckError(f"{where} holds the subcircuit {name} {len(opens)} times, expected once")
        ends = [k for k in range(opens[0], len(lines)) if lines[k].split()[:1] == [".ends"]]
        if not ends:
            raise CheckError(f"{where}: the subcircuit {name} has no .ends")
        return opens[0], ends[0] + 1

    lines, cell = template.splitlines(), netlist.splitlines()
    start, end = span(lines, "the ac deck")
    first, last = span(cell, "the variant's netlist")
    return "\n".join(lines[:start] + cell[first:last] + lines[end:]) + "\n"


def variant_block(options, sources):
    """Returns the report lines and rows of the op-amp with a wide output stage: its predictions against the operating
    point and the ac bench of its netlist at every corner."""
    try:
        corners = read_limits(options.limits)
        predict_path, netlist = build_variant(options)
        block, predictions = read_predict(predict_path)
        name, devices = read_netlist(netlist)
        if block != BLOCK or name != BLOCK:
            raise CheckError(f"the variant's predictions are for {block} and its netlist holds {name}, "
                             f"expected {BLOCK}")
        try:
            template = with_cell(options.ac.read_text(), netlist.read_text(), BLOCK)
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read {options.ac}: {error}")
    except CheckError as error:
        return [f"{VARIANT}: cannot check: {error}: FAIL"], []
    names = [corner["name"] for corner in corners]
    lines = corner_lines(predictions, corners, f"{VARIANT}, ")

    decks = {}
    for corner in corners:
        decks[(corner["name"], "op")] = op_deck(netlist, name, devices, corner)
        decks[(corner["name"], "ac")] = ac_deck(template, corner)
    results = simulate_decks(decks, options.run / VARIANT, options.jobs)
    rows = []
    for deck in ("op", "ac"):
        for corner in names:
            result = results[(corner, deck)]
            if isinstance(result, CheckError):
                lines.append(f"{VARIANT} {deck}, {corner}: cannot run: {result}: FAIL")
            elif deck == "op":
                rows += compare(f"{VARIANT} op", corner, at_corner(predictions, corner, OP_QUANTITIES),
                                op_figures(result, devices), NARROW, NARROW)
            else:
                rows += compare(f"{VARIANT} ac", corner, at_corner(predictions, corner, tuple(AC_FIGURES)),
                                ac_values(result))
    lines += [render(row) for row in rows]

    left = {**NOT_COMPARED, **VARIANT_NOT_COMPARED}
    for quantity in dict.fromkeys(key[2] for key in predictions):
        if quantity in left:
            lines.append(f"{VARIANT} {quantity}: not compared: {left[quantity]}")
    lines += summary(rows, VARIANT_KINDS, f"{VARIANT} ")
    return lines, rows


# blocks, each with its report and its sources
BLOCKS = {
    BLOCK: (opamp_block, SOURCES),
    AUTOZERO: (autozero_block, ("schematic",)),
    VARIANT: (variant_block, ("schematic",)),
}


def check(options):
    """Returns the report lines and whether every prediction of every block chosen holds."""
    lines, rows = [], []
    passed = True
    for block in [options.block] if options.block else BLOCKS:
        report, sources = BLOCKS[block]
        chosen = [source for source in sources if source == options.only or not options.only]
        if not chosen:
            lines.append(f"{block}: no {options.only} source: FAIL")
            continue
        found, compared = report(options, chosen)
        lines += found
        rows += compared
        passed = passed and bool(compared)
    passed = passed and not any(line.endswith(": FAIL") for line in lines)
    lines.append(f"predict: {'PASS' if passed else 'FAIL'} ({len(rows)} quantities, "
                 f"{sum(not row.passed for row in rows)} failing)")
    return lines, passed


def write_report(path, lines):
    """Writes LINES to PATH through a temporary file, so that a reader never sees half a report."""
    temporary = path.with_name(path.name + ".tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text("\n".join(lines) + "\n")
        os.replace(temporary, path)
    except OSError as error:
        raise CheckError(f"cannot write {path}: {error}")


def jobs(text):
    value = int(text) if text.isdigit() else 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive whole number")
    return value


def main(arguments):
    build = ROOT / "build"
    parser = argparse.ArgumentParser(prog="predict.py",
                                     description="Holds gimsize's predictions to within 25% of ngspice.")
    files = {
        BLOCK: (("predict", build / "sizing" / f"{BLOCK}.predict", "gimsize's predictions"),
                ("netlist", build / "netlist" / f"{BLOCK}.spice", "schematic netlist"),
                ("ac", build / "benches" / BLOCK / "ac.spice", "ac bench deck"),
                ("offset", build / "benches" / BLOCK / "offset.spice", "offset bench deck, run once per seed"),
                ("values", build / "signoff" / BLOCK / "spec" / "values.csv", "signoff's figures of the layout"),
                ("limits", ROOT / "signoff" / f"{BLOCK}.limits.toml", "corners")),
        AUTOZERO: (("autozero_predict", build / "sizing" / f"{AUTOZERO}.predict", "gimsize's predictions"),
                   ("buffer_predict", build / "sizing" / f"{BUFFER}.predict", "gimsize's predictions of the buffer"),
                   ("autozero_netlist", build / "netlist" / f"{AUTOZERO}.spice", "schematic netlist"),
                   ("amplify", build / "benches" / AUTOZERO / "amplify.spice", "amplify bench deck"),
                   ("cycle", build / "benches" / AUTOZERO / "cycle.spice", "cycle bench deck"),
                   ("autozero_limits", ROOT / "signoff" / f"{AUTOZERO}.limits.toml", "corners")),
        VARIANT: (("variant_spec", ROOT / "specs" / f"{VARIANT}.tcl", "the variant's specification"),
                  ("schematic", ROOT / "design" / f"{BLOCK}.sch", "the op-amp's schematic, copied with its symbol"),
                  ("tables", build / "tables", "gimsize's tables"),
                  ("variant_build", build / "check" / VARIANT,
                   "folder of the variant's sizing, schematic copy and netlist")),
        "": (("run", build / "check" / "predict",
              f"folder of the ngspice runs, one CORNER_DECK or offset_SEED each, and {AUTOZERO}/CORNER_DECK"),
             ("report", build / "check" / "predict.txt", "report")),
    }
    for block, group in files.items():
        section = parser.add_argument_group(block) if block else parser
        for name, default, about in group:
            section.add_argument(f"--{name.replace('_', '-')}", type=pathlib.Path, default=default,
                                 metavar="DIR" if name in ("run", "tables", "variant_build") else "FILE",
                                 help=f"{about} (default: {default.relative_to(ROOT)})")
    parser.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)), metavar="N",
                        help="ngspice runs at once (default: cores)")
    parser.add_argument("--only", choices=SOURCES, help="one source, for working; the check needs both")
    parser.add_argument("--block", choices=BLOCKS, help="one block, for working; the check needs every one")
    options = parser.parse_args(arguments)
    for group in files.values():
        for name, _, _ in group:
            setattr(options, name, getattr(options, name).resolve())

    lines, passed = check(options)
    print("\n".join(lines), flush=True)
    try:
        write_report(options.report, lines)
    except CheckError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
