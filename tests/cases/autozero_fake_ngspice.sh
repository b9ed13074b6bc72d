#!/usr/bin/env bash
# Stand-in ngspice for the tests of checks/autozero.py: ngspice -b DECK prints the canned output of the deck's corner
corner=$(sed -n '1s/^\* autozero_core: phase-1 output and calibration gain at //p' "$2")
[ -z "${AUTOZERO_DELAY:-}" ] || exec sleep "$AUTOZERO_DELAY"
[ "$corner" != "${AUTOZERO_FAILING_CORNER:-}" ] || exit 1
cat "$AUTOZERO_OUTPUTS/autozero_ngspice_$corner.out"
exit "${AUTOZERO_STATUS:-0}"
