** amplify bench of the auto-zeroed amplifier cut down, for the tests of checks/predict.py
.param vdd=3.3
Vdd VDD GND {vdd}
Vclk CLK GND pulse(0 {vdd} -1n 1n 1n 2u 250u)

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* cell under test: its subcircuit follows
* .temp 27 left to ngspice's default

.control
set num_threads=1
tran 10n 280u 0 100n
print gain_db bandwidth_mhz overshoot_pct
.endc
.end
