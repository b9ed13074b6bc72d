"""Runs the checks' ngspice decks, each in a fresh folder with the kit's .spiceinit, and reads the values they print."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

VALUE = re.compile(r"^(\S+) = (\S+)$")


class CheckError(Exception):
    pass


def spiceinit():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise CheckError(f"the kit's {path} is missing")
    return path


def run(rundir, text, program, timeout, reported, not_found):
    """Runs the deck TEXT with PROGRAM in a fresh RUNDIR; returns ngspice's output. REPORTED tells from the whole
    output whether ngspice reported an error, and NOT_FOUND is the message where there is no PROGRAM ({} for its
    name)."""
    try:
        if rundir.exists():
            shutil.rmtree(rundir)
        rundir.mkdir(parents=True)
        shutil.copy(spiceinit(), rundir / ".spiceinit")
        (rundir / "check.spice").write_text(text)
    except OSError as error:
        raise CheckError(f"cannot set up {rundir}: {error}")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log = rundir / "ngspice.out"
    try:
        with open(log, "w") as output:
            status = subprocess.run([program, "-b", "check.spice"], cwd=rundir, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout).returncode
    except FileNotFoundError:
        raise CheckError(not_found.format(program))
    except PermissionError:
        raise CheckError(f"cannot start {program}")
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice timed out after {timeout} s (see {log})")
    output = log.read_text(errors="replace")
    if status != 0:
        raise CheckError(f"ngspice exited {status} (see {log})")
    if reported(output):
        raise CheckError(f"ngspice reported an error (see {log})")
    return output


def run_tcl(script, program, timeout, failure):
    """Runs the Tcl SCRIPT in one PROGRAM (tclsh); returns its output. FAILURE names what failed, for the error that
    a non-zero exit raises with the script's own message."""
    try:
        result = subprocess.run([program], input=script, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CheckError(f"{program} is not installed")
    except subprocess.TimeoutExpired:
        raise CheckError(f"tclsh timed out after {timeout} s")
    if result.returncode != 0:
        raise CheckError(f"{failure}: {result.stderr.strip()}")
    return result.stdout


def parse(text, names, listed):
    """Returns the printed values of NAMES. Every name must be printed once, as a finite number. A failure for
    missing values names the first LISTED of them."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in wanted:
            continue
        match = VALUE.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"unparsed ngspice line: {line.strip()}")
        if words[0] in values:
            raise CheckError(f"ngspice printed {words[0]} twice")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"no ngspice value of {', '.join(missing[:listed])}"
                         + (" and more" if len(missing) > listed else ""))
    return values


# corners of a limits file

PROCESSES = ("tt", "ss", "ff")
RC_CORNERS = ("typ", "wcs", "bcs")


def read_limits(path):
    """Returns the corners as dicts of name, process, res, cap, vdd and temp."""
    try:
        with open(path, "rb") as file:
            limits = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")
    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise CheckError(f"{path}: no [[corner]] tables")
    corners = []
    for table in tables:
        corner = {"name": table.get("name"), "process": table.get("process"), "res": table.get("res", "typ"),
                  "cap": table.get("cap", "typ"), "vdd": table.get("vdd"), "temp": table.get("temp")}
        name = corner["name"]
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise CheckError(f"{path}: a corner named {name!r}")
        if name in (other["name"] for other in corners):
            raise CheckError(f"{path}: a second corner {name}")
        if corner["process"] not in PROCESSES:
            raise CheckError(f"{path}: corner {name} has process {corner['process']!r}")
        for part in ("res", "cap"):
            if corner[part] not in RC_CORNERS:
                raise CheckError(f"{path}: corner {name} has {part} {corner[part]!r}")
        for part in ("vdd", "temp"):
            if isinstance(corner[part], bool) or not isinstance(corner[part], (int, float)):
                raise CheckError(f"{path}: corner {name} has {part} {corner[part]!r}")
        corners.append(corner)
    return corners
