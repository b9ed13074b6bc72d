"""Runs the checks' ngspice decks, each in a fresh folder with the kit's .spiceinit, and reads the values they print."""

import math
import os
import pathlib
import re
import shutil
import subprocess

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
