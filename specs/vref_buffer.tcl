# VREF buffer of the auto-zeroed amplifier: the two-stage op-amp's topology in unity gain, sized for its own figures
block vref_buffer
topology two_stage
schematic design/vref_buffer.sch

# the auto-zeroed amplifier's corners
corner tt process tt vdd 3.3 temp 27
corner slow_hot process ss vdd 3.0 temp 125 res wcs cap wcs
corner fast_cold process ff vdd 3.6 temp -40 res bcs cap bcs

# The load is the core's inverting input and R1's side in the auto-zero phase, taken as one capacitance.
# IBIAS takes 5 uA from a PMOS mirror output of the amplifier's bias, which leaves the buffer more of its
# budget than 10 uA would.
condition load 1p
condition common_mode 1.2
condition bias 5u
condition swing_load 10k 1.2

# The GBW is the buffer's own: with the output's idle current it holds the output impedance, where the
# estimate from the impedance alone asks about 20 MHz and a tail beyond the budget. The offset is 3 sigma
# (0.8 mV at one sigma), and the swing rows are mild ones, since the output sits at 1.2 V.
limit gbw min 14 MHz
limit output_impedance max 200 Ohm up_to 1meg
limit noise max 20 nV/rtHz at 100k
limit phase_margin min 60 deg
limit offset max 2.4 mV
limit swing_low max 1.0 V
limit swing_high max 1.8 V
supply_budget 55u

# The bias line and the sources of VBN and VCN run at one unit of 1.25 uA, and the class-AB control at
# two, which moves N2's pole above 40 MHz. The pair's noise margin covers the devices other than the pair
# and the mirror. The output is matched (MP10 and MN13 are one finger of MP6 and MN7), because narrow
# stack devices set a lower idle current than the tables predict. The margin aim of 63 degrees is 3 above
# the row, as the sizing read the margin 3 to 6 degrees below the schematic's. At the crossings at 125 C
# with bcs passives the margin is 55 to 58 degrees, because 1/gm_out at 15 uA of idle current is close to
# RZ there, and no higher second pole lifts it within the budget, so the crossings are held at 54. The
# block's overshoot row, which the amplify bench measures with the buffer in the loop, is what binds.
design bias {unit 1.25u line 1}
design reference {l 5 gmid 6 corner tt}
design source {l 3 gmid 5 corner tt}
design sink {l 10 gmid 3 corner tt}
design pair {l 1 gmid 16 finger 10 step 4 noise_margin 1.3 corner slow_hot}
design mirror {l 8 gmid 3 fingers 2 corner tt}
design control {l 1 gmid 15 units 2 corner tt}
design output {l 0.5 gmid 8 gmid_max 16 ratio 12 match 1 drive 1.2 margin 1.5 corner tt}
design compensation {units 3 unit 17 rz_width 1 gbw_margin 1.1 slew_margin 1.5 p2 2.0 plateau 0.8 pm 63 crossing_pm 54 gbw_corner slow_hot pm_corner fast_cold}
design offset {margin 1.25 corner tt}
