#!/usr/bin/env bash
# Stand-in xschem for the tests of checks/predict.py: -o DIR -N NAME SCHEMATIC writes a canned netlist as DIR/NAME
while [ $# -gt 1 ]; do
    case $1 in
        -o) folder=$2; shift ;;
        -N) name=$2; shift ;;
    esac
    shift
done
[ -f "$1" ] || exit 1
[ -n "${PREDICT_XSCHEM_SILENT:-}" ] || cp "$PREDICT_VARIANT_NETLIST" "$folder/$name"
