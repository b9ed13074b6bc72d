v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slew rate: unity-gain buffer, 1 V step centred on 1.65 V, 5 pF} -620 -320 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -380 0 0 0 {name=Vin
value="pulse(\{vcm - vstep / 2\} \{vcm + vstep / 2\} 1u 1n 1n 4u 8u)"}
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
value=".lib cornerMOShv.lib mos_CACE\{corner=tt\}
.lib cornerRES.lib res_CACE\{res_corner=typ\}
.lib cornerCAP.lib cap_CACE\{cap_corner=typ\}
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}
.param vcm=CACE\{vcm=1.65\} vstep=CACE\{vstep=1\}"}
C {devices/code_shown.sym} 480 0 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
tran 1n 8u 0 2n
meas tran out_low find v(out) at=0.95u
meas tran out_high find v(out) at=4.95u
let lower = out_low + 0.2 * (out_high - out_low)
let upper = out_low + 0.8 * (out_high - out_low)
meas tran rise_lower when v(out)=$&lower rise=1
meas tran rise_upper when v(out)=$&upper rise=1
meas tran fall_upper when v(out)=$&upper fall=1
meas tran fall_lower when v(out)=$&lower fall=1
let rising = (upper - lower) / (rise_upper - rise_lower) / 1e6
let falling = (upper - lower) / (fall_lower - fall_upper) / 1e6
let slew_v_us = rising
if falling < rising
  let slew_v_us = falling
end
print slew_v_us
echo $&slew_v_us > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
