v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset of one mismatch sample: unity-gain buffer at 1.65 V} -620 -320 0 0 0.4 0.4 {}
C {devices/vsource.sym} -620 0 0 0 {name=Vdd
value="CACE\{vdd=3.3\}"
savecurrent=false}
N -620 -30 -620 -50 {lab=VDD}
C {devices/lab_pin.sym} -620 -50 0 1 {name=p1 sig_type=std_logic lab=VDD}
N -620 30 -620 50 {lab=GND}
C {devices/gnd.sym} -620 50 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -500 0 0 0 {name=Ibias
value="CACE\{ibias=10u\}"}
N -500 -30 -500 -50 {lab=VDD}
C {devices/lab_pin.sym} -500 -50 0 1 {name=p3 sig_type=std_logic lab=VDD}
N -500 30 -500 50 {lab=IBIAS}
C {devices/lab_pin.sym} -500 50 0 1 {name=p4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} -380 0 0 0 {name=Vcm
value="CACE\{vcm=1.65\}"}
N -380 -30 -380 -50 {lab=IN}
C {devices/lab_pin.sym} -380 -50 0 1 {name=p5 sig_type=std_logic lab=IN}
N -380 30 -380 50 {lab=GND}
C {devices/gnd.sym} -380 50 0 0 {name=l6 lab=GND}
C {two_stage_opamp.sym} 0 0 0 0 {name=x1}
N -80 40 -100 40 {lab=IN}
C {devices/lab_pin.sym} -100 40 0 0 {name=p7 sig_type=std_logic lab=IN}
N 0 80 0 100 {lab=GND}
C {devices/gnd.sym} 0 100 0 0 {name=l8 lab=GND}
N 0 -80 0 -120 {lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 1 {name=p9 sig_type=std_logic lab=VDD}
N -20 -80 -20 -100 {lab=IBIAS}
N -20 -100 -80 -100 {lab=IBIAS}
C {devices/lab_pin.sym} -80 -100 0 0 {name=p10 sig_type=std_logic lab=IBIAS}
N 100 0 140 0 {lab=OUT}
N 140 0 240 0 {lab=OUT}
C {devices/lab_pin.sym} 240 0 0 1 {name=p11 sig_type=std_logic lab=OUT}
N -80 -40 -120 -40 {lab=OUT}
N -120 -40 -120 -180 {lab=OUT}
N -120 -180 140 -180 {lab=OUT}
N 140 -180 140 0 {lab=OUT}
C {devices/capa.sym} 280 30 0 0 {name=Cload
m=1
value="CACE\{cload=5p\}"}
N 280 0 280 -20 {lab=OUT}
C {devices/lab_pin.sym} 280 -20 0 1 {name=p12 sig_type=std_logic lab=OUT}
N 280 60 280 80 {lab=GND}
C {devices/gnd.sym} 280 80 0 0 {name=l13 lab=GND}
C {devices/code_shown.sym} 480 -300 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_CACE\{corner=tt\}_mismatch
.lib cornerRES.lib res_CACE\{res_corner=typ\}_mismatch
.lib cornerCAP.lib cap_CACE\{cap_corner=typ\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}
* CACE's seed for each sample; a plain deck drops it, and signoff or the plain runner gives its own
.option seed=CACE\{iterations=1\}"}
C {devices/code_shown.sym} 480 0 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
op
let vos_mv = (v(out) - v(in)) * 1e3
print vos_mv
echo $&vos_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
