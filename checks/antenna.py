#!/usr/bin/env python3
"""Runs the kit's antenna rule deck on one GDS and counts what it reports.

The kit's run_drc.py runs the deck in KLayout and leaves a report database (*_antenna.lyrdb) in the run folder,
whose items are counted here by category. Any violation fails the check, and so does anything that stops the
count from being trusted: a missing GDS or runner, a runner that fails or times out, or a report that is absent
or unreadable.
"""

import collections
import os
import pathlib
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

TIMEOUT = 600
RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(Exception):
    pass


def count(lyrdb):
    """Returns the deck's rule names and the number of items of each rule that has any."""
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"cannot read {lyrdb}: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise AntennaError(f"{lyrdb} is not a report database with categories and items")

    rules = [(category.findtext("name") or "").strip() for category in categories.findall("category")]
    if not rules or "" in rules:
        raise AntennaError(f"{lyrdb} names no rules")

    # items give the category quoted, as 'Ant.b_Metal1'
    violations = collections.Counter()
    for item in items.findall("item"):
        violations[(item.findtext("category") or "").strip().strip("'")] += 1
    return rules, violations


def clear(rundir):
    """Removes what an earlier run left, so that a stale report is never counted."""
    try:
        rundir.mkdir(parents=True, exist_ok=True)
        for path in rundir.iterdir():
            if path.is_file() and path.suffix in (".lyrdb", ".log"):
                path.unlink()
    except OSError as error:
        raise AntennaError(f"cannot clear run folder {rundir}: {error}")


def run(gds, rundir, timeout=TIMEOUT):
    """Runs the deck on GDS in RUNDIR; returns the runner's exit status."""
    if not gds.is_file():
        raise AntennaError("no such GDS")
    runner = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RUNNER
    if not runner.is_file():
        raise AntennaError(f"no antenna runner at {runner}")
    python = os.environ.get("PYTHON_EXE", "python3")
    clear(rundir)

    # --density_thr=1 holds KLayout to one thread, as the runner otherwise gives it one per CPU.
    command = [python, str(runner), f"--path={gds}", "--antenna_only", f"--run_dir={rundir}", "--mp=1",
               "--density_thr=1"]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = rundir / "runner.log"
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                       start_new_session=True)
        except OSError as error:
            raise AntennaError(f"cannot start {python}: {error}")

        # The runner starts KLayout through a shell, so the whole process group is stopped on a time-out.
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise AntennaError(f"runner timed out after {timeout} s (see {log})")


def check(gds, rundir, timeout=TIMEOUT):
    """Returns the lines to print and whether the GDS passes."""
    status = run(gds, rundir, timeout)
    reports = sorted(rundir.glob("*_antenna.lyrdb"))
    if status != 0 and not reports:
        raise AntennaError(f"runner exited {status} (see {rundir / 'runner.log'})")
    if not reports:
        raise AntennaError(f"runner left no *_antenna.lyrdb in {rundir}")
    if len(reports) > 1:
        raise AntennaError(f"{len(reports)} *_antenna.lyrdb in {rundir}, expected one")

    rules, violations = count(reports[0])
    total = sum(violations.values())
    if total == 0 and status != 0:
        raise AntennaError(f"runner exited {status} with no violations (see {rundir / 'runner.log'})")
    if total == 0:
        return [f"antenna: {gds}: 0 violations ({len(rules)} rules checked)"], True

    order = rules + sorted(set(violations) - set(rules))
    lines = [f"antenna: {gds}: {rule}: {violations[rule]}" for rule in order if violations[rule]]
    lines.append(f"antenna: {gds}: {total} violations of {len(lines)} rules ({len(rules)} rules checked)")
    return lines, False


def main(arguments):
    if len(arguments) != 2:
        print("usage: antenna.py GDS RUNDIR", file=sys.stderr)
        return 2
    gds, rundir = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    try:
        lines, passed = check(gds, rundir)
    except AntennaError as error:
        print(f"antenna: {gds}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), file=sys.stdout if passed else sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
