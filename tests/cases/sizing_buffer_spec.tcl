# A unity-gain buffer with its own figures, in the form of the auto-zeroed amplifier's VREF buffer
block vref_buffer
topology two_stage
schematic design/vref_buffer.sch
corner tt process tt vdd 3.3 temp 27
corner slow_hot process ss vdd 3.0 temp 125 res wcs cap wcs
corner fast_cold process ff vdd 3.6 temp -40 res bcs cap bcs
condition load 1p
condition common_mode 1.2
condition bias 10u
limit noise max 20 nV/rtHz at 100k
limit output_impedance max 200 Ohm up_to 1meg
input_load INN 0.5p
supply_budget 50u
