v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open-loop gain, CMRR and PSRR, 5 pF, 10 uA bias, input common mode 1.65 V} -620 -420 0 0 0.4 0.4 {}
T {open loop: 1e9 H and 1 F open the loop for AC and keep the buffer's operating point} -260 -300 0 0 0.3 0.3 {}
T {CMRR: buffer with the same AC source in INP and in the feedback, vout / vac = Acm / Adm} 500 -300 0 0 0.3 0.3 {}
T {PSRR: buffer with ripple on VDD} 1420 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} -620 0 0 0 {name=Vdd
value="CACE\{vdd=3.3\}"
savecurrent=false}
N -620 -30 -620 -50 {lab=VDD}
C {devices/lab_pin.sym} -620 -50 0 1 {name=p1 sig_type=std_logic lab=VDD}
N -620 30 -620 50 {lab=GND}
C {devices/gnd.sym} -620 50 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -500 0 0 0 {name=Ibias1
value="CACE\{ibias=10u\}"}
N -500 -30 -500 -50 {lab=VDD}
C {devices/lab_pin.sym} -500 -50 0 1 {name=p3 sig_type=std_logic lab=VDD}
N -500 30 -500 50 {lab=IBIAS1}
C {devices/lab_pin.sym} -500 50 0 1 {name=p4 sig_type=std_logic lab=IBIAS1}
C {devices/vsource.sym} -380 0 0 0 {name=Vcm
value="CACE\{vcm=1.65\}"}
N -380 -30 -380 -50 {lab=VCM}
C {devices/lab_pin.sym} -380 -50 0 1 {name=p5 sig_type=std_logic lab=VCM}
N -380 30 -380 50 {lab=GND}
C {devices/gnd.sym} -380 50 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -260 0 0 0 {name=Vac
value="dc 0 ac 1"}
N -260 -30 -260 -50 {lab=OL_INP}
C {devices/lab_pin.sym} -260 -50 0 1 {name=p7 sig_type=std_logic lab=OL_INP}
N -260 30 -260 50 {lab=VCM}
C {devices/lab_pin.sym} -260 50 0 1 {name=p8 sig_type=std_logic lab=VCM}
C {two_stage_opamp.sym} 0 0 0 0 {name=x1}
N -80 40 -100 40 {lab=OL_INP}
C {devices/lab_pin.sym} -100 40 0 0 {name=p9 sig_type=std_logic lab=OL_INP}
N 0 80 0 100 {lab=GND}
C {devices/gnd.sym} 0 100 0 0 {name=l10 lab=GND}
N 0 -80 0 -120 {lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 1 {name=p11 sig_type=std_logic lab=VDD}
N -20 -80 -20 -100 {lab=IBIAS1}
N -20 -100 -80 -100 {lab=IBIAS1}
C {devices/lab_pin.sym} -80 -100 0 0 {name=p12 sig_type=std_logic lab=IBIAS1}
N 100 0 140 0 {lab=OL_OUT}
N 140 0 240 0 {lab=OL_OUT}
C {devices/lab_pin.sym} 240 0 0 1 {name=p13 sig_type=std_logic lab=OL_OUT}
N -80 -40 -120 -40 {lab=OL_INN}
C {devices/ind.sym} 10 -180 3 0 {name=Lopen
value=1e9
m=1}
N -120 -40 -120 -180 {lab=OL_INN}
N -120 -180 -20 -180 {lab=OL_INN}
N 40 -180 140 -180 {lab=OL_OUT}
N 140 -180 140 0 {lab=OL_OUT}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p14 sig_type=std_logic lab=OL_INN}
C {devices/capa.sym} -200 80 0 0 {name=Copen
value=1
m=1}
N -200 50 -200 30 {lab=OL_INN}
C {devices/lab_pin.sym} -200 30 0 1 {name=p15 sig_type=std_logic lab=OL_INN}
N -200 110 -200 130 {lab=GND}
C {devices/gnd.sym} -200 130 0 0 {name=l16 lab=GND}
C {devices/capa.sym} 280 30 0 0 {name=Cload1
m=1
value="CACE\{cload=5p\}"}
N 280 0 280 -20 {lab=OL_OUT}
C {devices/lab_pin.sym} 280 -20 0 1 {name=p17 sig_type=std_logic lab=OL_OUT}
N 280 60 280 80 {lab=GND}
C {devices/gnd.sym} 280 80 0 0 {name=l18 lab=GND}
C {devices/isource.sym} 500 0 0 0 {name=Ibias2
value="CACE\{ibias=10u\}"}
N 500 -30 500 -50 {lab=VDD}
C {devices/lab_pin.sym} 500 -50 0 1 {name=p19 sig_type=std_logic lab=VDD}
N 500 30 500 50 {lab=IBIAS2}
C {devices/lab_pin.sym} 500 50 0 1 {name=p20 sig_type=std_logic lab=IBIAS2}
C {devices/vsource.sym} 620 0 0 0 {name=Vcmp
value="dc 0 ac 1"}
N 620 -30 620 -50 {lab=CM_INP}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p21 sig_type=std_logic lab=CM_INP}
N 620 30 620 50 {lab=VCM}
C {devices/lab_pin.sym} 620 50 0 1 {name=p22 sig_type=std_logic lab=VCM}
C {two_stage_opamp.sym} 1000 0 0 0 {name=x2}
N 920 40 900 40 {lab=CM_INP}
C {devices/lab_pin.sym} 900 40 0 0 {name=p23 sig_type=std_logic lab=CM_INP}
N 1000 80 1000 100 {lab=GND}
C {devices/gnd.sym} 1000 100 0 0 {name=l24 lab=GND}
N 1000 -80 1000 -120 {lab=VDD}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=p25 sig_type=std_logic lab=VDD}
N 980 -80 980 -100 {lab=IBIAS2}
N 980 -100 920 -100 {lab=IBIAS2}
C {devices/lab_pin.sym} 920 -100 0 0 {name=p26 sig_type=std_logic lab=IBIAS2}
N 1100 0 1140 0 {lab=CM_OUT}
N 1140 0 1240 0 {lab=CM_OUT}
C {devices/lab_pin.sym} 1240 0 0 1 {name=p27 sig_type=std_logic lab=CM_OUT}
N 920 -40 880 -40 {lab=CM_INN}
C {devices/vsource.sym} 1010 -180 3 0 {name=Vcmn
value="dc 0 ac 1"}
N 880 -40 880 -180 {lab=CM_INN}
N 880 -180 980 -180 {lab=CM_INN}
N 1040 -180 1140 -180 {lab=CM_OUT}
N 1140 -180 1140 0 {lab=CM_OUT}
C {devices/lab_pin.sym} 880 -40 0 0 {name=p28 sig_type=std_logic lab=CM_INN}
C {devices/capa.sym} 1280 30 0 0 {name=Cload2
m=1
value="CACE\{cload=5p\}"}
N 1280 0 1280 -20 {lab=CM_OUT}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=p29 sig_type=std_logic lab=CM_OUT}
N 1280 60 1280 80 {lab=GND}
C {devices/gnd.sym} 1280 80 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} 1420 0 0 0 {name=Vripple
value="dc CACE\{vdd=3.3\} ac 1"
savecurrent=false}
N 1420 -30 1420 -50 {lab=VDD_RIPPLE}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=p31 sig_type=std_logic lab=VDD_RIPPLE}
N 1420 30 1420 50 {lab=GND}
C {devices/gnd.sym} 1420 50 0 0 {name=l32 lab=GND}
C {devices/isource.sym} 1540 0 0 0 {name=Ibias3
value="CACE\{ibias=10u\}"}
N 1540 -30 1540 -50 {lab=VDD_RIPPLE}
C {devices/lab_pin.sym} 1540 -50 0 1 {name=p33 sig_type=std_logic lab=VDD_RIPPLE}
N 1540 30 1540 50 {lab=IBIAS3}
C {devices/lab_pin.sym} 1540 50 0 1 {name=p34 sig_type=std_logic lab=IBIAS3}
C {two_stage_opamp.sym} 1800 0 0 0 {name=x3}
N 1720 40 1700 40 {lab=VCM}
C {devices/lab_pin.sym} 1700 40 0 0 {name=p35 sig_type=std_logic lab=VCM}
N 1800 80 1800 100 {lab=GND}
C {devices/gnd.sym} 1800 100 0 0 {name=l36 lab=GND}
N 1800 -80 1800 -120 {lab=VDD_RIPPLE}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=p37 sig_type=std_logic lab=VDD_RIPPLE}
N 1780 -80 1780 -100 {lab=IBIAS3}
N 1780 -100 1720 -100 {lab=IBIAS3}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=p38 sig_type=std_logic lab=IBIAS3}
N 1900 0 1940 0 {lab=PS_OUT}
N 1940 0 2040 0 {lab=PS_OUT}
C {devices/lab_pin.sym} 2040 0 0 1 {name=p39 sig_type=std_logic lab=PS_OUT}
N 1720 -40 1680 -40 {lab=PS_OUT}
N 1680 -40 1680 -180 {lab=PS_OUT}
N 1680 -180 1940 -180 {lab=PS_OUT}
N 1940 -180 1940 0 {lab=PS_OUT}
C {devices/capa.sym} 2080 30 0 0 {name=Cload3
m=1
value="CACE\{cload=5p\}"}
N 2080 0 2080 -20 {lab=PS_OUT}
C {devices/lab_pin.sym} 2080 -20 0 1 {name=p40 sig_type=std_logic lab=PS_OUT}
N 2080 60 2080 80 {lab=GND}
C {devices/gnd.sym} 2080 80 0 0 {name=l41 lab=GND}
C {devices/code_shown.sym} -620 260 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_CACE\{corner=tt\}
.lib cornerRES.lib res_CACE\{res_corner=typ\}
.lib cornerCAP.lib cap_CACE\{cap_corner=typ\}
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}"}
C {devices/code_shown.sym} 200 260 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
ac dec 50 1 1e9
let phase = 180 / pi * cph(v(ol_out))
meas ac gain_10 find vdb(ol_out) at=10
meas ac unity when vdb(ol_out)=0
meas ac phase_unity find phase at=$&unity
meas ac common_1k find vdb(cm_out) at=1k
meas ac supply_1k find vdb(ps_out) at=1k
let gain_db = gain_10
let gbw_mhz = unity / 1e6
let pm_deg = 180 + phase_unity
let cmrr_db = -common_1k
let psrr_db = -supply_1k
print gain_db gbw_mhz pm_deg cmrr_db psrr_db
echo $&gain_db $&gbw_mhz $&pm_deg $&cmrr_db $&psrr_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
