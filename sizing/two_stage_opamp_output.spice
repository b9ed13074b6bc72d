* Two-stage op-amp: output devices at 0.3 V across them, for the swing rows
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3

* MP6 and MN7 as drawn, 0.3 V from drain to source
VDD vdd 0 {vdd}
VDP vdd dp 0.3
VGP vdd gp 1.2
XMP6 dp gp vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6 m=1
VDN dn 0 0.3
VGN gn 0 1.2
XMN7 dn gn 0 0 sg13_hv_nmos w=12u l=0.5u ng=2 m=1

.control
set num_threads=1
* source and sink current at a gate drive of 1.2 V, then 1.8 V
op
print abs(i(vdp)) abs(i(vdn))
alter VGP dc = 1.8
alter VGN dc = 1.8
op
print abs(i(vdp)) abs(i(vdn))
.endc
.end
