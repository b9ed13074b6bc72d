** offset bench of the op-amp cut down, for the tests of checks/predict.py
.param vdd=3.3
Vdd VDD GND {vdd}
Ibias VDD IBIAS 10u
Vcm IN GND 1.65
x1 OUT IN OUT IBIAS VDD GND two_stage_opamp

.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
* .temp 27 left to ngspice's default

.control
set num_threads=1
op
let vos_mv = (v(out) - v(in)) * 1e3
print vos_mv
.endc
.end
