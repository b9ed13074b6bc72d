#!/bin/sh
# Stands in for ngspice on a gimsize sweep deck: answers -v, and writes each wrdata file of the deck with the
# rows of the dc sweeps in ngspice's order, where quantity Q (1 to the number that wrdata names) is Q + 10 L +
# 100 VSB + 1000 |VDS| + 10000 |VGS|.
[ "$1" = -v ] && echo 'ngspice-45 : fake' && exit 0
exec awk '
function magnitude(x) { return x < 0 ? -x : x }

/^gimsize sweep:/ {
    for (i = 1; i <= NF; i++) {
        if ($i == "L") len = $(i + 1)
        if ($i == "VSB") vsb = $(i + 1)
    }
}

/^alter vd / { split($3, part, "="); drain = part[2] }

/^dc / {
    gate_start = $3; gate_stop = $4; gate_step = $5
    if (NF >= 9) { drain_start = $7; drain_stop = $8; drain_step = $9 }
    else { drain_start = drain; drain_stop = drain; drain_step = 1 }
}

/^wrdata / {
    file = $2
    line = "v-sweep"
    for (i = 3; i <= NF; i++) line = line " " $i
    print line > file
    drains = int((drain_stop - drain_start) / drain_step + 0.5)
    gates = int((gate_stop - gate_start) / gate_step + 0.5)
    for (j = 0; j <= drains; j++) {
        vd = drain_start + j * drain_step
        for (i = 0; i <= gates; i++) {
            vg = gate_start + i * gate_step
            line = sprintf("%.15e %.15e %.15e", vg, vg, vd)
            for (q = 1; q <= NF - 4; q++) {
                line = line sprintf(" %.15e", q + 10 * len + 100 * vsb + 1000 * magnitude(vd) + 10000 * magnitude(vg))
            }
            print line > file
        }
    }
    close(file)
}
' "$2"
