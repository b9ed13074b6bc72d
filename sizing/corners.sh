#!/usr/bin/env bash
# Runs an operating-point deck at tt, slow_hot and fast_cold: sizing/corners.sh DECK OUTDIR
set -euo pipefail
deck=$1
outdir=$2
mkdir -p "$outdir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$outdir/"
name=$(basename "$deck" .spice)
while read -r corner process rc temp vdd; do
    sed -e "s/^\.lib cornerMOShv.lib mos_tt/.lib cornerMOShv.lib mos_$process/" \
        -e "s/^\.lib cornerRES.lib res_typ/.lib cornerRES.lib res_$rc/" \
        -e "s/^\.lib cornerCAP.lib cap_typ/.lib cornerCAP.lib cap_$rc/" \
        -e "s/^\.temp 27/.temp $temp/" \
        -e "s/^\.param vdd=3.3/.param vdd=$vdd/" \
        -e "s#^\.include \.\./#.include $PWD/#" "$deck" > "$outdir/${name}_$corner.spice"
    (cd "$outdir" && PDK=ihp-sg13g2 ngspice -b "${name}_$corner.spice" > "${name}_$corner.out" 2>&1) \
        || { echo "ngspice failed: $outdir/${name}_$corner.out"; exit 1; }
    grep -q "i(v" "$outdir/${name}_$corner.out" || { echo "no operating point in $outdir/${name}_$corner.out"; exit 1; }
done <<'TABLE'
tt tt typ 27 3.3
slow_hot ss wcs 125 3.0
fast_cold ff bcs -40 3.6
TABLE
