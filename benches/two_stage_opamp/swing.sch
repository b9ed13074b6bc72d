v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output swing: inverting amplifier of gain -1, 10 kOhm to 1.65 V} -860 -320 0 0 0.4 0.4 {}
T {Vin drives the output past both rails, and the swing is the range around mid point with the gain within 1% of its value there} -860 -280 0 0 0.3 0.3 {}
C {devices/vsource.sym} -860 0 0 0 {name=Vdd
value="CACE\{vdd=3.3\}"
savecurrent=false}
N -860 -30 -860 -50 {lab=VDD}
C {devices/lab_pin.sym} -860 -50 0 1 {name=p1 sig_type=std_logic lab=VDD}
N -860 30 -860 50 {lab=GND}
C {devices/gnd.sym} -860 50 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -740 0 0 0 {name=Ibias
value="CACE\{ibias=10u\}"}
N -740 -30 -740 -50 {lab=VDD}
C {devices/lab_pin.sym} -740 -50 0 1 {name=p3 sig_type=std_logic lab=VDD}
N -740 30 -740 50 {lab=IBIAS}
C {devices/lab_pin.sym} -740 50 0 1 {name=p4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} -620 0 0 0 {name=Vin
value="CACE\{vcm=1.65\}"}
N -620 -30 -620 -50 {lab=IN}
C {devices/lab_pin.sym} -620 -50 0 1 {name=p5 sig_type=std_logic lab=IN}
N -620 30 -620 50 {lab=GND}
C {devices/gnd.sym} -620 50 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -500 0 0 0 {name=Vref
value="CACE\{vcm=1.65\}"}
N -500 -30 -500 -50 {lab=REF}
C {devices/lab_pin.sym} -500 -50 0 1 {name=p7 sig_type=std_logic lab=REF}
N -500 30 -500 50 {lab=GND}
C {devices/gnd.sym} -500 50 0 0 {name=l8 lab=GND}
C {two_stage_opamp.sym} 0 0 0 0 {name=x1}
N -80 40 -100 40 {lab=REF}
C {devices/lab_pin.sym} -100 40 0 0 {name=p9 sig_type=std_logic lab=REF}
N 0 80 0 100 {lab=GND}
C {devices/gnd.sym} 0 100 0 0 {name=l10 lab=GND}
N 0 -80 0 -120 {lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 1 {name=p11 sig_type=std_logic lab=VDD}
N -20 -80 -20 -100 {lab=IBIAS}
N -20 -100 -80 -100 {lab=IBIAS}
C {devices/lab_pin.sym} -80 -100 0 0 {name=p12 sig_type=std_logic lab=IBIAS}
C {devices/res.sym} -200 -40 3 0 {name=Rin
value=100k
m=1}
N -230 -40 -270 -40 {lab=IN}
C {devices/lab_pin.sym} -270 -40 0 0 {name=p13 sig_type=std_logic lab=IN}
N -170 -40 -120 -40 {lab=INN}
N -120 -40 -80 -40 {lab=INN}
C {devices/res.sym} 10 -180 3 0 {name=Rfb
value=100k
m=1}
N -120 -40 -120 -180 {lab=INN}
N -120 -180 -20 -180 {lab=INN}
N 40 -180 140 -180 {lab=OUT}
N 140 -180 140 0 {lab=OUT}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p14 sig_type=std_logic lab=INN}
N 100 0 140 0 {lab=OUT}
N 140 0 280 0 {lab=OUT}
N 280 0 320 0 {lab=OUT}
C {devices/lab_pin.sym} 320 0 0 1 {name=p15 sig_type=std_logic lab=OUT}
C {devices/res.sym} 280 30 0 0 {name=Rload
value="CACE\{rload=10k\}"
m=1}
N 280 60 280 80 {lab=REF}
C {devices/lab_pin.sym} 280 80 0 1 {name=p16 sig_type=std_logic lab=REF}
C {devices/code_shown.sym} 480 -300 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_CACE\{corner=tt\}
.lib cornerRES.lib res_CACE\{res_corner=typ\}
.lib cornerCAP.lib cap_CACE\{cap_corner=typ\}
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}"}
C {devices/code_shown.sym} 480 0 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
dc Vin -1 4.5 1m
let gain = abs(deriv(v(out)))
let sweep = v(in)
let mid = floor((v(ref)[0] - sweep[0]) / (sweep[1] - sweep[0]) + 0.5)
let reference = gain[mid]
let last = length(gain) - 1
let i = mid
while i < last
  if abs(gain[i + 1] / reference - 1) > 0.01
    break
  end
  let i = i + 1
end
let low_v = v(out)[i]
let i = mid
while i > 0
  if abs(gain[i - 1] / reference - 1) > 0.01
    break
  end
  let i = i - 1
end
let high_headroom_v = v(vdd)[0] - v(out)[i]
print low_v high_headroom_v
echo $&low_v $&high_headroom_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
