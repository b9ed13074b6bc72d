# Two-stage op-amp with a wide output stage (output gm/ID 16), for the predictions of narrow devices
block two_stage_opamp
topology two_stage
schematic design/two_stage_opamp.sch
limits signoff/two_stage_opamp.limits.toml

# conditions of the rows
condition load 5p
condition swing_load 10k 1.65
condition common_mode 1.65
condition bias 10u

# rows of the limits file
row gain dc_gain
row gbw gbw
row phase_margin phase_margin
row slew slew_rate
row supply supply_current
row swing_low swing_low
row swing_high swing_high
row offset offset
row noise noise at 10k

# design choices
design bias {unit 5u}
design reference {l 2 gmid 6 corner tt}
design source {l 2 gmid 7 corner tt}
design sink {l 10 gmid 4 corner tt}
design pair {l 2 gmid 10.5 finger 10 step 4 corner slow_hot}
design mirror {l 6 gmid 4.5 fingers 2 corner tt}
design control {l 1 gmid 8 corner tt}
# output at gm/ID 16; a class-AB ratio of 13 instead of 15, because at 15 the idle current of so wide an
# output stage takes the supply at fast_cold over its row
design output {l 0.5 gmid 16 gmid_max 16 ratio 13 finger_p 10 finger_n 6 drive 1.2 margin 1.5 corner tt}
# The wide output's drains load N1, so at 125 C with bcs passives the margin stays near 63 degrees; the
# crossings are held at the row's 60, as this variant serves the predictions only
design compensation {units 5 unit 17.5 rz_width 1 gbw_margin 1.1 slew_margin 1.5 p2 2.0 plateau 0.8 pm 68 crossing_pm 60 gbw_corner slow_hot pm_corner fast_cold}
design offset {margin 1.3 corner tt}
