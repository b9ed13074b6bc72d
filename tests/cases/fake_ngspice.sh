#!/bin/sh
# Stands in for ngspice on a gimsize sweep deck: see fake_ngspice.tcl beside it.
exec tclsh "$(dirname "$0")/fake_ngspice.tcl" "$@"
