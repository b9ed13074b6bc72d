# Auto-zeroed baseband amplifier as gimsize sizes it
block autozero_amp
topology autozero
schematic design/autozero_amp.sch
subcell core design/autozero_core.sch
buffer specs/vref_buffer.tcl
limits signoff/autozero_amp.limits.toml

# conditions of the rows
condition load 1p
condition common_mode 1.2
condition bias 10u

# rows of the limits file
row gain gain
row bandwidth bandwidth
row overshoot overshoot
row offset offset
row supply supply_current
row noise noise at 100k

# design choices
design bias {unit 5u}
design reference {l 2 gmid 6 corner tt}
design source {l 2 gmid 5 corner tt}
design feedback {gain 105 parallel 4 unit 8k width 1}
design compensation {units 2 unit 12.9 margin 1.5 corner slow_hot zero_corner tt}
design pair {l 1 gmid 12 finger 10 step 2 corner slow_hot}
# The systematic offset that the holds must carry besides 4 sigma: the buffer's own, -1.2 to -2.4 mV in
# ngspice at the three corners, which the two-stage model does not predict.
design calibration {ratio 40 l 5 units 2 margin 45 compression 0.05 systematic 2.5m corner tt}
design mirror {l 2 gmid 8 fingers 4 corner tt}
design second {units 8}
design input {l 0.45 ron 1k w_min 1 corner slow_hot}
design hold {side 25.8 l 0.45 ron 3k w_min 1 corner slow_hot source 10k edge 1n period 250u time 2u}
