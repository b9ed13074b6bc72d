** ac bench of the op-amp cut down, for the tests of checks/predict.py
.param vdd=3.3
Vdd VDD GND {vdd}

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* .temp 27 left to ngspice's default

* the op-amp's cell, which the variant's check replaces
.subckt two_stage_opamp INN INP OUT IBIAS VDD VSS
XMP1 N3 INN TAIL VDD sg13_hv_pmos w=160u l=2u ng=16 m=1
.ends

.control
set num_threads=1
ac dec 50 1 1e9
print gain_db gbw_mhz pm_deg
.endc
.end
