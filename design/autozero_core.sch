v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zero core: PMOS pair and calibration pair on one NMOS mirror, Miller Cc with nulling resistor} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB1
l=2u
w=4.02u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=IBIAS}
C {lab_pin.sym} 20 140 0 0 {name=p1 sig_type=std_logic lab=IBIAS}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=p2 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=IBIAS}
C {lab_pin.sym} -60 200 0 0 {name=p3 sig_type=std_logic lab=IBIAS}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MB2
l=2u
w=4.02u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 170 260 140 {lab=VBP}
C {lab_pin.sym} 260 140 0 0 {name=p5 sig_type=std_logic lab=VBP}
N 260 230 260 260 {lab=VSS}
C {lab_pin.sym} 260 260 0 0 {name=p6 sig_type=std_logic lab=VSS}
N 220 200 180 200 {lab=IBIAS}
C {lab_pin.sym} 180 200 0 0 {name=p7 sig_type=std_logic lab=IBIAS}
N 260 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MB3
l=2u
w=9.46u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -170 20 -140 {lab=VBP}
C {lab_pin.sym} 20 -140 0 0 {name=p9 sig_type=std_logic lab=VBP}
N 20 -230 20 -260 {lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=p10 sig_type=std_logic lab=VDD}
N -20 -200 -60 -200 {lab=VBP}
C {lab_pin.sym} -60 -200 0 0 {name=p11 sig_type=std_logic lab=VBP}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=MP5
l=2u
w=85.14u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -170 260 -140 {lab=TAIL}
C {lab_pin.sym} 260 -140 0 0 {name=p13 sig_type=std_logic lab=TAIL}
N 260 -230 260 -260 {lab=VDD}
C {lab_pin.sym} 260 -260 0 0 {name=p14 sig_type=std_logic lab=VDD}
N 220 -200 180 -200 {lab=VBP}
C {lab_pin.sym} 180 -200 0 0 {name=p15 sig_type=std_logic lab=VBP}
N 260 -200 300 -200 {lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP1
l=1u
w=320u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -170 500 -140 {lab=N3}
C {lab_pin.sym} 500 -140 0 0 {name=p17 sig_type=std_logic lab=N3}
N 500 -230 500 -260 {lab=TAIL}
C {lab_pin.sym} 500 -260 0 0 {name=p18 sig_type=std_logic lab=TAIL}
N 460 -200 420 -200 {lab=INN}
C {lab_pin.sym} 420 -200 0 0 {name=p19 sig_type=std_logic lab=INN}
N 500 -200 540 -200 {lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=MP2
l=1u
w=320u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -170 740 -140 {lab=N1}
C {lab_pin.sym} 740 -140 0 0 {name=p21 sig_type=std_logic lab=N1}
N 740 -230 740 -260 {lab=TAIL}
C {lab_pin.sym} 740 -260 0 0 {name=p22 sig_type=std_logic lab=TAIL}
N 700 -200 660 -200 {lab=INP}
C {lab_pin.sym} 660 -200 0 0 {name=p23 sig_type=std_logic lab=INP}
N 740 -200 780 -200 {lab=VDD}
C {lab_pin.sym} 780 -200 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP9
l=2u
w=9.46u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 -170 980 -140 {lab=TAILC}
C {lab_pin.sym} 980 -140 0 0 {name=p25 sig_type=std_logic lab=TAILC}
N 980 -230 980 -260 {lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=p26 sig_type=std_logic lab=VDD}
N 940 -200 900 -200 {lab=VBP}
C {lab_pin.sym} 900 -200 0 0 {name=p27 sig_type=std_logic lab=VBP}
N 980 -200 1020 -200 {lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP3
l=5u
w=3.57u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -170 1220 -140 {lab=N3}
C {lab_pin.sym} 1220 -140 0 0 {name=p29 sig_type=std_logic lab=N3}
N 1220 -230 1220 -260 {lab=TAILC}
C {lab_pin.sym} 1220 -260 0 0 {name=p30 sig_type=std_logic lab=TAILC}
N 1180 -200 1140 -200 {lab=HOLDO}
C {lab_pin.sym} 1140 -200 0 0 {name=p31 sig_type=std_logic lab=HOLDO}
N 1220 -200 1260 -200 {lab=TAILC}
C {lab_pin.sym} 1260 -200 0 1 {name=p32 sig_type=std_logic lab=TAILC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -200 0 0 {name=MP4
l=5u
w=3.57u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 -170 1460 -140 {lab=N1}
C {lab_pin.sym} 1460 -140 0 0 {name=p33 sig_type=std_logic lab=N1}
N 1460 -230 1460 -260 {lab=TAILC}
C {lab_pin.sym} 1460 -260 0 0 {name=p34 sig_type=std_logic lab=TAILC}
N 1420 -200 1380 -200 {lab=HOLDR}
C {lab_pin.sym} 1380 -200 0 0 {name=p35 sig_type=std_logic lab=HOLDR}
N 1460 -200 1500 -200 {lab=TAILC}
C {lab_pin.sym} 1500 -200 0 1 {name=p36 sig_type=std_logic lab=TAILC}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN3
l=2u
w=41.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 170 500 140 {lab=N3}
C {lab_pin.sym} 500 140 0 0 {name=p37 sig_type=std_logic lab=N3}
N 500 230 500 260 {lab=VSS}
C {lab_pin.sym} 500 260 0 0 {name=p38 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=N3}
C {lab_pin.sym} 420 200 0 0 {name=p39 sig_type=std_logic lab=N3}
N 500 200 540 200 {lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN4
l=2u
w=41.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 170 740 140 {lab=N1}
C {lab_pin.sym} 740 140 0 0 {name=p41 sig_type=std_logic lab=N1}
N 740 230 740 260 {lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=p42 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=N3}
C {lab_pin.sym} 660 200 0 0 {name=p43 sig_type=std_logic lab=N3}
N 740 200 780 200 {lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MP7
l=2u
w=37.84u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 -170 1700 -140 {lab=OUT}
C {lab_pin.sym} 1700 -140 0 0 {name=p45 sig_type=std_logic lab=OUT}
N 1700 -230 1700 -260 {lab=VDD}
C {lab_pin.sym} 1700 -260 0 0 {name=p46 sig_type=std_logic lab=VDD}
N 1660 -200 1620 -200 {lab=VBP}
C {lab_pin.sym} 1620 -200 0 0 {name=p47 sig_type=std_logic lab=VBP}
N 1700 -200 1740 -200 {lab=VDD}
C {lab_pin.sym} 1740 -200 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN6
l=2u
w=33u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 170 980 140 {lab=OUT}
C {lab_pin.sym} 980 140 0 0 {name=p49 sig_type=std_logic lab=OUT}
N 980 230 980 260 {lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=p50 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=N1}
C {lab_pin.sym} 900 200 0 0 {name=p51 sig_type=std_logic lab=N1}
N 980 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RZ
w=1u
l=11.54u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2880 -30 2880 -60 {lab=OUT}
C {lab_pin.sym} 2880 -60 0 0 {name=p53 sig_type=std_logic lab=OUT}
N 2880 30 2880 60 {lab=NZ}
C {lab_pin.sym} 2880 60 0 0 {name=p54 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C1
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
N 3000 -30 3000 -60 {lab=N1}
C {lab_pin.sym} 3000 -60 0 0 {name=p55 sig_type=std_logic lab=N1}
N 3000 30 3000 60 {lab=NZ}
C {lab_pin.sym} 3000 60 0 0 {name=p56 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=C2
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
N 3120 -30 3120 -60 {lab=N1}
C {lab_pin.sym} 3120 -60 0 0 {name=p61 sig_type=std_logic lab=N1}
N 3120 30 3120 60 {lab=NZ}
C {lab_pin.sym} 3120 60 0 0 {name=p62 sig_type=std_logic lab=NZ}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -200 0 0 {name=MP11
l=2u
w=4.73u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1940 -170 1940 -140 {lab=BUFBIAS}
C {lab_pin.sym} 1940 -140 0 0 {name=p57 sig_type=std_logic lab=BUFBIAS}
N 1940 -230 1940 -260 {lab=VDD}
C {lab_pin.sym} 1940 -260 0 0 {name=p58 sig_type=std_logic lab=VDD}
N 1900 -200 1860 -200 {lab=VBP}
C {lab_pin.sym} 1860 -200 0 0 {name=p59 sig_type=std_logic lab=VBP}
N 1940 -200 1980 -200 {lab=VDD}
C {lab_pin.sym} 1980 -200 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {ipin.sym} -300 -600 0 0 {name=p_INP lab=INP}
C {ipin.sym} -300 -560 0 0 {name=p_INN lab=INN}
C {ipin.sym} -300 -520 0 0 {name=p_HOLDO lab=HOLDO}
C {ipin.sym} -300 -480 0 0 {name=p_HOLDR lab=HOLDR}
C {ipin.sym} -300 -440 0 0 {name=p_IBIAS lab=IBIAS}
C {opin.sym} -300 -400 0 0 {name=p_OUT lab=OUT}
C {opin.sym} -300 -360 0 0 {name=p_BUFBIAS lab=BUFBIAS}
C {iopin.sym} -300 -320 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p_VSS lab=VSS}
