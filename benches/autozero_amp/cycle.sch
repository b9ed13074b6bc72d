v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residual offset, supply current and phase gap over two auto-zero cycles} -860 -420 0 0 0.4 0.4 {}
T {VIN and VREF each through 10 kOhm, VREF 1.2 V, 1 pF load, 10 uA bias, CLK high for the auto-zero phase, 250 us period} -860 -370 0 0 0.3 0.3 {}
T {VIN stays 5 mV above VREF from 10 us to halfway through the second auto-zero phase, so that the loop must pull the output back from 0.5 V away} -860 -340 0 0 0.3 0.3 {}
T {offset = (VOUT - VREF) / G read 5 us into the next amplify phase and just before the third auto-zero phase, the one further from zero, with G from the first amplify phase} -860 -310 0 0 0.3 0.3 {}
T {gap = on-edge minus off-edge of the same transition at VDD / 2, so that an overlap reads negative, the least over both transitions and over PHI1 and PHI1E against PHI2} -860 -280 0 0 0.3 0.3 {}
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
value="pwl(0 \{vref\} 10u \{vref\} 10.001u \{vref + vstep\} \{250u + az_time / 2\} \{vref + vstep\} \{250.001u + az_time / 2\} \{vref\})"}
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
tran 10n 500u 0 100n

* gain of the first amplify phase
meas tran before find v(vout) at=9.9u
meas tran amplified find v(vout) at=30u
meas tran input_before find v(in) at=9.9u
meas tran input_amplified find v(in) at=30u
let gain = (amplified - before) / (input_amplified - input_before)

* offset early and late in the amplify phase after the second auto-zero phase
let early_time = 255u + az_time
meas tran early find v(vout) at=$&early_time
meas tran late find v(vout) at=499.9u
meas tran reference find v(ref) at=499.9u
let offset_early = (early - reference) / gain * 1e6
let offset_late = (late - reference) / gain * 1e6
let offset_uv = offset_early
if abs(offset_late) > abs(offset_early)
  let offset_uv = offset_late
end

* whole cycle, the bias reference included
meas tran supply avg i(vdd) from=250u to=500u
let idd_ua = -supply * 1e6

* phase gap at the second auto-zero phase's two transitions
* A time measured by when is rounded to 7 digits, 0.1 ns at 250 us, so each gap is a trig-targ difference.
let half = v(vdd)[0] / 2
meas tran gap_phi1_on trig v(x1.phi2) val=$&half fall=1 td=249u targ v(x1.phi1) val=$&half rise=1 td=249u
meas tran gap_phi1e_on trig v(x1.phi2) val=$&half fall=1 td=249u targ v(x1.phi1e) val=$&half rise=1 td=249u
meas tran gap_phi1_off trig v(x1.phi1) val=$&half fall=1 td=249u targ v(x1.phi2) val=$&half rise=1 td=249u
meas tran gap_phi1e_off trig v(x1.phi1e) val=$&half fall=1 td=249u targ v(x1.phi2) val=$&half rise=1 td=249u
let gap = gap_phi1_on
if gap_phi1e_on < gap
  let gap = gap_phi1e_on
end
if gap_phi1_off < gap
  let gap = gap_phi1_off
end
if gap_phi1e_off < gap
  let gap = gap_phi1e_off
end
let gap_ns = gap * 1e9

* A failed measure leaves its vector unset, which an if above would pass over, so every measured term
* is checked here. If one is unset or not finite, no figure is printed and the run exits 1.
let missing = 1
let missing = 0 * (offset_early + offset_late + idd_ua + gap_phi1_on + gap_phi1e_on + gap_phi1_off + gap_phi1e_off)
if missing ne 0
  echo cycle: figures missing or not finite
  quit 1
end
print offset_uv idd_ua gap_ns
echo $&offset_uv $&idd_ua $&gap_ns > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
