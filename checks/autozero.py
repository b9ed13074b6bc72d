#!/usr/bin/env python3
"""Holds gimsize's phase-1 output Vout(1) and calibration gain B of the auto-zeroed amplifier's core to ngspice.

At every corner of the limits file the core of the block's netlist runs in the auto-zero loop, its output tied to the
calibration port and loaded by the block's feedback resistors as in the auto-zero phase. Vout(1) is the output with a
known offset of 3 mV in series with INN less the output without it, and an AC run at 1 Hz with the loop opened for AC
only gives A from INP and B from HOLDO, at the operating point of half the offset. The predicted Vout(1) and B must
lie within 25% of ngspice, and ngspice's own Vout(1) within 3% of -A/(1+B) vn from its A and B.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import ngspice
from ngspice import CheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = "autozero_amp"
CORE = "autozero_core"
PORTS = ("INP", "INN", "HOLDO", "HOLDR", "OUT", "IBIAS", "BUFBIAS", "VDD", "VSS")
NGSPICE = "ngspice"
TIMEOUT = 120
TOLERANCE = 0.25
EQUATION_TOLERANCE = 0.03

# the known offset, as gimsize predicts vout1_mv for it
OFFSET = 3e-3
REFERENCE = 1.2


# predicted figures used here and their units
FIGURES = {"vout1_mv": "mV", "calibration_gain": "V/V", "open_loop_db": "dB"}

PRINTED = ("vout_offset", "vout_zero", "gain_signal", "gain_hold")
FEEDBACK = re.compile(r"^x(r[12])_\d+$", re.I)


def number(text):
    """A finite float, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# predict file

def read_predict(path):
    """Returns the predicted figures used here by (corner, figure), and every corner named. Every line must parse,
    the device lines included."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")
    block = None
    ended = False
    figures = {}
    corners = {}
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
            if block != BLOCK:
                raise CheckError(f"{where}: predictions for {block}, expected {BLOCK}")
            continue
        if words == ["end"]:
            ended = True
            continue

        if len(words) == 6 and words[1] == "device":
            value = words[4]
        elif len(words) == 5 and words[1] == "figure":
            corner, _, figure, value, unit = words
            if figure in FIGURES:
                if unit != FIGURES[figure]:
                    raise CheckError(f"{where}: {figure} in {unit}, expected {FIGURES[figure]}")
                if (corner, figure) in figures:
                    raise CheckError(f"{where}: a second {figure} at {corner}")
                figures[(corner, figure)] = number(value)
        else:
            raise CheckError(f"{where}: unparsed line: {line.strip()}")
        if number(value) is None:
            raise CheckError(f"{where}: unparsed value {value}")
        corners[words[0]] = None

    if block is None:
        raise CheckError(f"{path}: no block line")
    if not ended:
        raise CheckError(f"{path}: no end line (truncated)")
    return figures, list(corners)


def predicted_at(path, corners):
    """The predicted figures by corner. Every corner of the limits needs every figure, and no other corner may
    appear."""
    figures, named = read_predict(path)
    names = [corner["name"] for corner in corners]
    for corner in named:
        if corner not in names:
            raise CheckError(f"{path}: predictions at {corner}, a corner the limits do not hold")
    result = {}
    for corner in names:
        if corner not in named:
            raise CheckError(f"{path}: no predictions at {corner}")
        missing = [figure for figure in FIGURES if (corner, figure) not in figures]
        if missing:
            raise CheckError(f"{path}: no {', '.join(missing)} at {corner}")
        result[corner] = {figure: figures[(corner, figure)] for figure in FIGURES}
    return result


# limits and netlist

read_limits = ngspice.read_limits


def read_netlist(path):
    """Checks the core's ports and returns the block's feedback units: R1 and R2 as lists of (name, parameters)."""
    if re.search(r"\s", str(path)):
        raise CheckError(f"cannot include {path}, a path with a space")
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

    cell = None
    ports = {}
    feedback = {"r1": [], "r2": []}
    for count, line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            cell = words[1]
            if cell in ports:
                raise CheckError(f"{path}:{count}: a second subcircuit {cell}")
            ports[cell] = tuple(word.upper() for word in words[2:])
        elif head == ".ends":
            cell = None
        elif cell == BLOCK and (match := FEEDBACK.match(words[0])):
            positional = [word for word in words if "=" not in word]
            if positional != words[:5] or positional[4].lower() != "rppd":
                raise CheckError(f"{path}:{count}: a feedback unit that is no rppd of three pins: {line.strip()}")
            feedback[match.group(1).lower()].append((words[0], words[5:]))

    if CORE not in ports:
        raise CheckError(f"{path}: no subcircuit {CORE}")
    if ports[CORE] != PORTS:
        raise CheckError(f"{path}: {CORE} has the ports {' '.join(ports[CORE])}, expected {' '.join(PORTS)}")
    if BLOCK not in ports:
        raise CheckError(f"{path}: no subcircuit {BLOCK}")
    for unit in ("r1", "r2"):
        if not feedback[unit]:
            raise CheckError(f"{path}: no {unit.upper()}_k feedback units in {BLOCK}")
    return feedback


# deck

def library_lines(corner):
    return [f".lib cornerMOShv.lib mos_{corner['process']}", f".lib cornerRES.lib res_{corner['res']}",
            f".lib cornerCAP.lib cap_{corner['cap']}"]


def deck(netlist, feedback, corner):
    """The core in the auto-zero loop at CORNER, and the names it prints."""
    # R2 in series from OUT to the tap and R1 in parallel from the tap to VREF, the load on OUT in the auto-zero
    # phase that the predicted A counts
    feedback_lines = []
    series = feedback["r2"]
    nodes = ["out"] + [f"feedback_{k}" for k in range(1, len(series))] + ["tap"]
    for k, (name, parameters) in enumerate(series):
        feedback_lines.append(" ".join([name, nodes[k], nodes[k + 1], "0", "rppd", *parameters]))
    for name, parameters in feedback["r1"]:
        feedback_lines.append(" ".join([name, "tap", "ref", "0", "rppd", *parameters]))

    lines = [f"* {CORE}: phase-1 output and calibration gain at {corner['name']}", *library_lines(corner),
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "IBIAS vdd ibias 10u",
             "* the buffer's bias input, a diode of about its level",
             "XBIAS bufbias bufbias 0 0 sg13_hv_nmos w=2u l=2u ng=4 m=1",
             f"VREF ref 0 {REFERENCE}", "VSIGNAL inp ref dc 0 ac 0", f"VOFFSET inn ref dc {OFFSET:g}",
             "VHOLDR holdr ref 0",
             "* The loop is closed at DC and open at 1 Hz: OUT reaches HOLDO through 1e12 H, and VLOOP drives HOLDO",
             "* through 1 F.",
             "LLOOP out holdo 1e12", "CLOOP holdo drive 1", "VLOOP drive 0 dc 0 ac 0", "CL out 0 1p",
             *feedback_lines,
             f"XDUT inp inn holdo holdr out ibias bufbias vdd 0 {CORE}", "",
             ".control", "set num_threads=1", "set numdgt=12",
             "op", "let vout_offset = v(out)", "print vout_offset",
             "alter voffset dc=0", "op", "let vout_zero = v(out)", "print vout_zero",
             "* A from INP and B from HOLDO, each alone, at half the offset: the secant of the step, since the",
             "* calibration pair compresses a little over the hold's swing",
             f"alter voffset dc={OFFSET / 2:g}", "op",
             "alter vsignal acmag=1", "ac lin 1 1 1", "let gain_signal = real(v(out) / (v(inp) - v(inn)))",
             "print gain_signal",
             "alter vsignal acmag=0", "alter vloop acmag=1", "ac lin 1 1 1",
             "let gain_hold = -real(v(out) / v(holdo))", "print gain_hold",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", list(PRINTED)


# ngspice

def reported_error(line):
    # The circuit line repeats the deck's title. Notes and warnings are passed over, because ngspice warns when
    # gmin stepping fails even where source stepping then finds the operating point.
    if line.startswith("Circuit:") or line.lstrip().startswith(("Note:", "Warning:")):
        return False
    return re.search(r"error|aborted|failed|is not available|no such vector", line, re.I) is not None


def output_reports_error(output):
    return any(reported_error(line) for line in output.splitlines())


def run_ngspice(rundir, text):
    return ngspice.run(rundir, text, NGSPICE, TIMEOUT, output_reports_error, "cannot start {}")


def simulated(values):
    """Vout(1) in mV, A and B from ngspice's printed values."""
    return {"vout1_mv": (values["vout_offset"] - values["vout_zero"]) * 1e3, "A": values["gain_signal"],
            "B": values["gain_hold"]}


def simulate_all(netlist, feedback, corners, run, jobs):
    """The simulated figures or the CheckError by corner, JOBS runs at once."""
    def simulate(corner):
        text, names = deck(netlist, feedback, corner)
        return simulated(ngspice.parse(run_ngspice(run / corner["name"], text), names, listed=4))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(simulate, corner) for corner in corners}
    results = {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except CheckError as error:
            results[name] = error
    return results


# judgement

def within(ratio, tolerance):
    return math.isfinite(ratio) and abs(ratio - 1) <= tolerance


def ratio_of(first, second):
    return first / second if second != 0 else math.inf


def sign_note(first, second):
    return ", opposite sign" if first * second < 0 else ""


def judge(corner, predicted, result):
    """The lines of CORNER, each a (passed, text)."""
    if isinstance(result, CheckError):
        return [(False, f"FAIL {quantity} {corner}: no ngspice value: {result}")
                for quantity in ("vout1", "B", "equation")]
    lines = []

    vout1, simulated_vout1 = predicted["vout1_mv"], result["vout1_mv"]
    ratio = ratio_of(vout1, simulated_vout1)
    passed = vout1 * simulated_vout1 > 0 and within(ratio, TOLERANCE)
    lines.append((passed, f"{'PASS' if passed else 'FAIL'} vout1 {corner}: predicted {vout1:.4g} mV, ngspice "
                          f"{simulated_vout1:.4g} mV (ratio {ratio:.3f}{sign_note(vout1, simulated_vout1)})"))

    gain, simulated_gain = predicted["calibration_gain"], result["B"]
    ratio = ratio_of(gain, simulated_gain)
    passed = simulated_gain > 0 and gain > 0 and within(ratio, TOLERANCE)
    loop = ", ngspice's loop is not negative" if simulated_gain <= 0 else ""
    lines.append((passed, f"{'PASS' if passed else 'FAIL'} B {corner}: predicted {gain:.4g}, ngspice "
                          f"{simulated_gain:.4g} (ratio {ratio:.3f}{loop})"))

    A, B = result["A"], result["B"]
    decibels = f"{20 * math.log10(A):.2f} dB" if A > 0 else "no dB"
    source = (f"from ngspice's A {A:.5g} ({decibels}, predicted {predicted['open_loop_db']:.2f} dB) and "
              f"B {B:.4g}")
    if 1 + B <= 0:
        lines.append((False, f"FAIL equation {corner}: ngspice {simulated_vout1:.4g} mV, no -A/(1+B) vn {source}, "
                             f"1+B at or below zero"))
    else:
        equation = -A / (1 + B) * OFFSET * 1e3
        ratio = ratio_of(simulated_vout1, equation)
        passed = simulated_vout1 * equation > 0 and within(ratio, EQUATION_TOLERANCE)
        lines.append((passed, f"{'PASS' if passed else 'FAIL'} equation {corner}: ngspice {simulated_vout1:.4g} mV, "
                              f"-A/(1+B) vn {equation:.4g} mV {source} (ratio {ratio:.3f}"
                              f"{sign_note(simulated_vout1, equation)})"))
    return lines


def check(options):
    """Returns the report lines and whether every quantity holds."""
    try:
        corners = read_limits(options.limits)
        predicted = predicted_at(options.predict, corners)
        feedback = read_netlist(options.netlist)
    except CheckError as error:
        return [f"autozero: FAIL (cannot check: {error})"], False

    results = simulate_all(options.netlist, feedback, corners, options.run, options.jobs)
    judged = []
    for corner in corners:
        judged += judge(corner["name"], predicted[corner["name"]], results[corner["name"]])
    lines = [text for _, text in judged]
    failing = sum(not passed for passed, _ in judged)
    if failing:
        lines.append(f"autozero: FAIL ({failing} of {len(judged)} quantities failing)")
    else:
        lines.append(f"autozero: PASS ({len(judged)} quantities)")
    return lines, not failing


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
    parser = argparse.ArgumentParser(prog="autozero.py",
                                     description="Holds gimsize's Vout(1) and B of the auto-zeroed core to ngspice.")
    files = (("predict", build / "sizing" / f"{BLOCK}.predict", "gimsize's predictions"),
             ("netlist", build / "netlist" / f"{BLOCK}.spice", "the block's netlist"),
             ("limits", ROOT / "signoff" / f"{BLOCK}.limits.toml", "corners"),
             ("run", build / "check" / "autozero", "folder of the ngspice runs, one a corner"),
             ("report", build / "check" / "autozero.txt", "report"))
    for name, default, about in files:
        parser.add_argument(f"--{name}", type=pathlib.Path, default=default, metavar="DIR" if name == "run" else "FILE",
                            help=f"{about} (default: {default.relative_to(ROOT)})")
    parser.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)), metavar="N",
                        help="ngspice runs at once (default: cores)")
    options = parser.parse_args(arguments)
    for name, _, _ in files:
        setattr(options, name, getattr(options, name).resolve())

    lines, passed = check(options)
    print("\n".join(lines), flush=True)
    try:
        write_report(options.report, lines)
    except CheckError as error:
        print(f"autozero: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
