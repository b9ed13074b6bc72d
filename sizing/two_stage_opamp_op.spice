* Two-stage op-amp: operating points for the hand sizing
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include ../build/netlist/two_stage_opamp.spice

* unity-gain buffer at 1.65 V, 5 pF
VDD vdd 0 {vdd}
IB vdd ib 10u
VIN inp 0 1.65
XDUT out inp out ib vdd 0 two_stage_opamp
CL out 0 5p

.control
set num_threads=1
op
print -i(vdd)
print v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.tail)
print @n.xdut.xmp2.nsg13_hv_pmos[ids] @n.xdut.xmp2.nsg13_hv_pmos[gm] @n.xdut.xmp2.nsg13_hv_pmos[gds] @n.xdut.xmp2.nsg13_hv_pmos[cgg] @n.xdut.xmp2.nsg13_hv_pmos[cdb] @n.xdut.xmp2.nsg13_hv_pmos[vds] @n.xdut.xmp2.nsg13_hv_pmos[vdss]
print @n.xdut.xmp1.nsg13_hv_pmos[ids] @n.xdut.xmp1.nsg13_hv_pmos[gm] @n.xdut.xmp1.nsg13_hv_pmos[gds] @n.xdut.xmp1.nsg13_hv_pmos[cgg] @n.xdut.xmp1.nsg13_hv_pmos[cdb] @n.xdut.xmp1.nsg13_hv_pmos[vds] @n.xdut.xmp1.nsg13_hv_pmos[vdss]
print @n.xdut.xmp5.nsg13_hv_pmos[ids] @n.xdut.xmp5.nsg13_hv_pmos[gm] @n.xdut.xmp5.nsg13_hv_pmos[gds] @n.xdut.xmp5.nsg13_hv_pmos[cgg] @n.xdut.xmp5.nsg13_hv_pmos[cdb] @n.xdut.xmp5.nsg13_hv_pmos[vds] @n.xdut.xmp5.nsg13_hv_pmos[vdss]
print @n.xdut.xmn3.nsg13_hv_nmos[ids] @n.xdut.xmn3.nsg13_hv_nmos[gm] @n.xdut.xmn3.nsg13_hv_nmos[gds] @n.xdut.xmn3.nsg13_hv_nmos[cgg] @n.xdut.xmn3.nsg13_hv_nmos[cdb] @n.xdut.xmn3.nsg13_hv_nmos[vds] @n.xdut.xmn3.nsg13_hv_nmos[vdss]
print @n.xdut.xmn4.nsg13_hv_nmos[ids] @n.xdut.xmn4.nsg13_hv_nmos[gm] @n.xdut.xmn4.nsg13_hv_nmos[gds] @n.xdut.xmn4.nsg13_hv_nmos[cgg] @n.xdut.xmn4.nsg13_hv_nmos[cdb] @n.xdut.xmn4.nsg13_hv_nmos[vds] @n.xdut.xmn4.nsg13_hv_nmos[vdss]
print @n.xdut.xmn9.nsg13_hv_nmos[ids] @n.xdut.xmn9.nsg13_hv_nmos[gm] @n.xdut.xmn9.nsg13_hv_nmos[gds] @n.xdut.xmn9.nsg13_hv_nmos[cgg] @n.xdut.xmn9.nsg13_hv_nmos[cdb] @n.xdut.xmn9.nsg13_hv_nmos[vds] @n.xdut.xmn9.nsg13_hv_nmos[vdss]
print @n.xdut.xmp8.nsg13_hv_pmos[ids] @n.xdut.xmp8.nsg13_hv_pmos[gm] @n.xdut.xmp8.nsg13_hv_pmos[gds] @n.xdut.xmp8.nsg13_hv_pmos[cgg] @n.xdut.xmp8.nsg13_hv_pmos[cdb] @n.xdut.xmp8.nsg13_hv_pmos[vds] @n.xdut.xmp8.nsg13_hv_pmos[vdss]
print @n.xdut.xmp16.nsg13_hv_pmos[ids] @n.xdut.xmp16.nsg13_hv_pmos[gm] @n.xdut.xmp16.nsg13_hv_pmos[gds] @n.xdut.xmp16.nsg13_hv_pmos[cgg] @n.xdut.xmp16.nsg13_hv_pmos[cdb] @n.xdut.xmp16.nsg13_hv_pmos[vds] @n.xdut.xmp16.nsg13_hv_pmos[vdss]
print @n.xdut.xmn17.nsg13_hv_nmos[ids] @n.xdut.xmn17.nsg13_hv_nmos[gm] @n.xdut.xmn17.nsg13_hv_nmos[gds] @n.xdut.xmn17.nsg13_hv_nmos[cgg] @n.xdut.xmn17.nsg13_hv_nmos[cdb] @n.xdut.xmn17.nsg13_hv_nmos[vds] @n.xdut.xmn17.nsg13_hv_nmos[vdss]
print @n.xdut.xmpc.nsg13_hv_pmos[ids] @n.xdut.xmpc.nsg13_hv_pmos[gm] @n.xdut.xmpc.nsg13_hv_pmos[gds] @n.xdut.xmpc.nsg13_hv_pmos[cgg] @n.xdut.xmpc.nsg13_hv_pmos[cdb] @n.xdut.xmpc.nsg13_hv_pmos[vds] @n.xdut.xmpc.nsg13_hv_pmos[vdss]
print @n.xdut.xmnc.nsg13_hv_nmos[ids] @n.xdut.xmnc.nsg13_hv_nmos[gm] @n.xdut.xmnc.nsg13_hv_nmos[gds] @n.xdut.xmnc.nsg13_hv_nmos[cgg] @n.xdut.xmnc.nsg13_hv_nmos[cdb] @n.xdut.xmnc.nsg13_hv_nmos[vds] @n.xdut.xmnc.nsg13_hv_nmos[vdss]
print @n.xdut.xmp6.nsg13_hv_pmos[ids] @n.xdut.xmp6.nsg13_hv_pmos[gm] @n.xdut.xmp6.nsg13_hv_pmos[gds] @n.xdut.xmp6.nsg13_hv_pmos[cgg] @n.xdut.xmp6.nsg13_hv_pmos[cdb] @n.xdut.xmp6.nsg13_hv_pmos[vds] @n.xdut.xmp6.nsg13_hv_pmos[vdss]
print @n.xdut.xmn7.nsg13_hv_nmos[ids] @n.xdut.xmn7.nsg13_hv_nmos[gm] @n.xdut.xmn7.nsg13_hv_nmos[gds] @n.xdut.xmn7.nsg13_hv_nmos[cgg] @n.xdut.xmn7.nsg13_hv_nmos[cdb] @n.xdut.xmn7.nsg13_hv_nmos[vds] @n.xdut.xmn7.nsg13_hv_nmos[vdss]
.endc
.end
