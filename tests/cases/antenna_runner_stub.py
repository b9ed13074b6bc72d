# Stands in for the kit's run_drc.py: copies ANTENNA_STUB_REPORT, if set, into the run folder, waits
# ANTENNA_STUB_SLEEP seconds in a child shell that then leaves a file "awake" there, and exits with
# ANTENNA_STUB_STATUS.

import os
import shutil
import subprocess
import sys

run_dir = next(argument.split("=", 1)[1] for argument in sys.argv[1:] if argument.startswith("--run_dir="))
report = os.environ.get("ANTENNA_STUB_REPORT")
if report:
    shutil.copy(report, os.path.join(run_dir, "stub_stub_antenna.lyrdb"))
seconds = os.environ.get("ANTENNA_STUB_SLEEP")
if seconds:
    subprocess.run(["sh", "-c", f"sleep {seconds} && touch awake"], cwd=run_dir)
sys.exit(int(os.environ.get("ANTENNA_STUB_STATUS", "0")))
