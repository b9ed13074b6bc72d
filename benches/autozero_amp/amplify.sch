v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Closed-loop gain, bandwidth and overshoot: 5 mV input step at 260 us, correction held} -860 -420 0 0 0.4 0.4 {}
T {VIN and VREF each through 10 kOhm, VREF 1.2 V, 1 pF load, 10 uA bias, CLK high for the auto-zero phase, 250 us period} -860 -370 0 0 0.3 0.3 {}
T {VIN stays 5 mV above VREF from 10 us to halfway through the second auto-zero phase, so that the loop must pull the output back from 0.5 V away} -860 -340 0 0 0.3 0.3 {}
T {bandwidth = ln 9 / (2 pi t_rise) of the 10 to 90% rise time, which is exact for one pole, and the closed loop's second pole lies far above its bandwidth} -860 -310 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -620 0 0 0 {name=Vref
value="\{vref\}"}
N -620 -30 -620 -50 {lab=REF}
C {devices/lab_pin.sym} -620 -50 0 1 {name=p5 sig_type=std_logic lab=REF}
N -620 30 -620 50 {lab=GND}
C {devices/gnd.sym} -620 50 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -500 0 0 0 {name=Vin
value="pwl(0 \{vref\} 10u \{vref\} 10.001u \{vref + vstep\} \{250u + az_time / 2\} \{vref + vstep\} \{250.001u + az_time / 2\} \{vref\} 260u \{vref\} 260.001u \{vref + vstep\})"}
N -500 -30 -500 -50 {lab=IN}
C {devices/lab_pin.sym} -500 -50 0 1 {name=p7 sig_type=std_logic lab=IN}
N -500 30 -500 50 {lab=GND}
C {devices/gnd.sym} -500 50 0 0 {name=l8 lab=GND}
T {CLK rises 1 ns before t = 0, so that the operating point is solved in the auto-zero phase} -420 80 0 0 0.25 0.25 {}
C {devices/vsource.sym} -380 0 0 0 {name=Vclk
value="pulse(0 CACE\{vdd=3.3\} -1n 1n 1n \{az_time\} 250u)"}
N -380 -30 -380 -50 {lab=CLK}
C {devices/lab_pin.sym} -380 -50 0 1 {name=p9 sig_type=std_logic lab=CLK}
N -380 30 -380 50 {lab=GND}
C {devices/gnd.sym} -380 50 0 0 {name=l10 lab=GND}
C {devices/res.sym} -620 200 0 0 {name=Rref
value=10k
m=1}
N -620 170 -620 150 {lab=REF}
C {devices/lab_pin.sym} -620 150 0 1 {name=p11 sig_type=std_logic lab=REF}
N -620 230 -620 250 {lab=VREF}
C {devices/lab_pin.sym} -620 250 0 1 {name=p12 sig_type=std_logic lab=VREF}
C {devices/res.sym} -500 200 0 0 {name=Rin
value=10k
m=1}
N -500 170 -500 150 {lab=IN}
C {devices/lab_pin.sym} -500 150 0 1 {name=p13 sig_type=std_logic lab=IN}
N -500 230 -500 250 {lab=VIN}
C {devices/lab_pin.sym} -500 250 0 1 {name=p14 sig_type=std_logic lab=VIN}
C {autozero_amp.sym} 0 0 0 0 {name=x1}
N -120 -40 -140 -40 {lab=VIN}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p15 sig_type=std_logic lab=VIN}
N -120 0 -140 0 {lab=VREF}
C {devices/lab_pin.sym} -140 0 0 0 {name=p16 sig_type=std_logic lab=VREF}
N -120 40 -140 40 {lab=CLK}
C {devices/lab_pin.sym} -140 40 0 0 {name=p17 sig_type=std_logic lab=CLK}
N -40 -100 -40 -120 {lab=IBIAS}
C {devices/lab_pin.sym} -40 -120 0 0 {name=p18 sig_type=std_logic lab=IBIAS}
N 0 -100 0 -120 {lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 1 {name=p19 sig_type=std_logic lab=VDD}
N 0 100 0 120 {lab=GND}
C {devices/gnd.sym} 0 120 0 0 {name=l20 lab=GND}
N 120 0 200 0 {lab=VOUT}
N 200 0 240 0 {lab=VOUT}
C {devices/lab_pin.sym} 240 0 0 1 {name=p21 sig_type=std_logic lab=VOUT}
C {devices/capa.sym} 200 30 0 0 {name=Cload
m=1
value="CACE\{cload=1p\}"}
N 200 60 200 80 {lab=GND}
C {devices/gnd.sym} 200 80 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_CACE\{corner=tt\}
.lib cornerRES.lib res_CACE\{res_corner=typ\}
.lib cornerCAP.lib cap_CACE\{cap_corner=typ\}
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}
.param vref=1.2 vstep=5m az_time=CACE\{az_time=2u\}
.csparam az_time=\{az_time\}
* Gear: trapezoidal integration rings at the switch edges (BUFOUT alternates by about 0.4 mV
* from step to step) and stopped on a too small time step at one fast_cold mismatch sample
.option method=gear"}
C {devices/code_shown.sym} 400 0 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
tran 10n 280u 0 100n
meas tran base find v(vout) at=259.9u
meas tran settled find v(vout) at=280u
meas tran peak max v(vout) from=260u to=280u
meas tran input_base find v(in) at=259.9u
meas tran input_settled find v(in) at=280u
let step = settled - base
let gain_db = 20 * log10(step / (input_settled - input_base))
let overshoot_pct = (peak - settled) / step * 100
let lower = base + 0.1 * step
let upper = base + 0.9 * step
meas tran rise_time trig v(vout) val=$&lower rise=1 td=260u targ v(vout) val=$&upper rise=1 td=260u
let bandwidth_mhz = ln(9) / (2 * pi * rise_time) / 1e6

* A failed measure leaves its figure unset, and then no figure is printed and the run exits 1.
let missing = 1
let missing = 0 * (gain_db + bandwidth_mhz + overshoot_pct)
if missing ne 0
  echo amplify: figures missing or not finite
  quit 1
end
print gain_db bandwidth_mhz overshoot_pct
echo $&gain_db $&bandwidth_mhz $&overshoot_pct > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
