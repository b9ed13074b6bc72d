v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage op-amp: PMOS pair, NMOS mirror, class-AB output with floating control, Miller Cc with nulling resistor} 0 -500 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN12
l=2u
w=2.01u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 170 500 140 {lab=VCP}
C {lab_pin.sym} 500 140 0 0 {name=p9 sig_type=std_logic lab=VCP}
N 500 230 500 260 {lab=VSS}
C {lab_pin.sym} 500 260 0 0 {name=p10 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=IBIAS}
C {lab_pin.sym} 420 200 0 0 {name=p11 sig_type=std_logic lab=IBIAS}
N 500 200 540 200 {lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN17
l=10u
w=4.12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 170 740 140 {lab=VBN}
C {lab_pin.sym} 740 140 0 0 {name=p13 sig_type=std_logic lab=VBN}
N 740 230 740 260 {lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=p14 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=VBN}
C {lab_pin.sym} 660 200 0 0 {name=p15 sig_type=std_logic lab=VBN}
N 740 200 780 200 {lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN9
l=10u
w=8.24u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 170 980 140 {lab=N1}
C {lab_pin.sym} 980 140 0 0 {name=p17 sig_type=std_logic lab=N1}
N 980 230 980 260 {lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=p18 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=VBN}
C {lab_pin.sym} 900 200 0 0 {name=p19 sig_type=std_logic lab=VBN}
N 980 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN3
l=6u
w=11.16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 170 1220 140 {lab=N3}
C {lab_pin.sym} 1220 140 0 0 {name=p21 sig_type=std_logic lab=N3}
N 1220 230 1220 260 {lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=p22 sig_type=std_logic lab=VSS}
N 1180 200 1140 200 {lab=N3}
C {lab_pin.sym} 1140 200 0 0 {name=p23 sig_type=std_logic lab=N3}
N 1220 200 1260 200 {lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MN4
l=6u
w=11.16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 170 1460 140 {lab=N1}
C {lab_pin.sym} 1460 140 0 0 {name=p25 sig_type=std_logic lab=N1}
N 1460 230 1460 260 {lab=VSS}
C {lab_pin.sym} 1460 260 0 0 {name=p26 sig_type=std_logic lab=VSS}
N 1420 200 1380 200 {lab=N3}
C {lab_pin.sym} 1380 200 0 0 {name=p27 sig_type=std_logic lab=N3}
N 1460 200 1500 200 {lab=VSS}
C {lab_pin.sym} 1500 200 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MN13
l=0.5u
w=0.94u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 170 1700 140 {lab=Y1}
C {lab_pin.sym} 1700 140 0 0 {name=p29 sig_type=std_logic lab=Y1}
N 1700 230 1700 260 {lab=VSS}
C {lab_pin.sym} 1700 260 0 0 {name=p30 sig_type=std_logic lab=VSS}
N 1660 200 1620 200 {lab=Y1}
C {lab_pin.sym} 1620 200 0 0 {name=p31 sig_type=std_logic lab=Y1}
N 1700 200 1740 200 {lab=VSS}
C {lab_pin.sym} 1740 200 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 200 0 0 {name=MN14
l=1u
w=1.53u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 170 1940 140 {lab=VCN}
C {lab_pin.sym} 1940 140 0 0 {name=p33 sig_type=std_logic lab=VCN}
N 1940 230 1940 260 {lab=Y1}
C {lab_pin.sym} 1940 260 0 0 {name=p34 sig_type=std_logic lab=Y1}
N 1900 200 1860 200 {lab=VCN}
C {lab_pin.sym} 1860 200 0 0 {name=p35 sig_type=std_logic lab=VCN}
N 1940 200 1980 200 {lab=VSS}
C {lab_pin.sym} 1980 200 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 200 0 0 {name=MNC
l=1u
w=1.53u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 170 2180 140 {lab=N2}
C {lab_pin.sym} 2180 140 0 0 {name=p37 sig_type=std_logic lab=N2}
N 2180 230 2180 260 {lab=N1}
C {lab_pin.sym} 2180 260 0 0 {name=p38 sig_type=std_logic lab=N1}
N 2140 200 2100 200 {lab=VCN}
C {lab_pin.sym} 2100 200 0 0 {name=p39 sig_type=std_logic lab=VCN}
N 2180 200 2220 200 {lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN7
l=0.5u
w=18u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 170 2420 140 {lab=OUT}
C {lab_pin.sym} 2420 140 0 0 {name=p41 sig_type=std_logic lab=OUT}
N 2420 230 2420 260 {lab=VSS}
C {lab_pin.sym} 2420 260 0 0 {name=p42 sig_type=std_logic lab=VSS}
N 2380 200 2340 200 {lab=N1}
C {lab_pin.sym} 2340 200 0 0 {name=p43 sig_type=std_logic lab=N1}
N 2420 200 2460 200 {lab=VSS}
C {lab_pin.sym} 2460 200 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MB3
l=2u
w=20.16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -170 20 -140 {lab=VBP}
C {lab_pin.sym} 20 -140 0 0 {name=p45 sig_type=std_logic lab=VBP}
N 20 -230 20 -260 {lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=p46 sig_type=std_logic lab=VDD}
N -20 -200 -60 -200 {lab=VBP}
C {lab_pin.sym} -60 -200 0 0 {name=p47 sig_type=std_logic lab=VBP}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=MP5
l=2u
w=70.56u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -170 260 -140 {lab=TAIL}
C {lab_pin.sym} 260 -140 0 0 {name=p49 sig_type=std_logic lab=TAIL}
N 260 -230 260 -260 {lab=VDD}
C {lab_pin.sym} 260 -260 0 0 {name=p50 sig_type=std_logic lab=VDD}
N 220 -200 180 -200 {lab=VBP}
C {lab_pin.sym} 180 -200 0 0 {name=p51 sig_type=std_logic lab=VBP}
N 260 -200 300 -200 {lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP1
l=2u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -170 500 -140 {lab=N3}
C {lab_pin.sym} 500 -140 0 0 {name=p53 sig_type=std_logic lab=N3}
N 500 -230 500 -260 {lab=TAIL}
C {lab_pin.sym} 500 -260 0 0 {name=p54 sig_type=std_logic lab=TAIL}
N 460 -200 420 -200 {lab=INN}
C {lab_pin.sym} 420 -200 0 0 {name=p55 sig_type=std_logic lab=INN}
N 500 -200 540 -200 {lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=MP2
l=2u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -170 740 -140 {lab=N1}
C {lab_pin.sym} 740 -140 0 0 {name=p57 sig_type=std_logic lab=N1}
N 740 -230 740 -260 {lab=TAIL}
C {lab_pin.sym} 740 -260 0 0 {name=p58 sig_type=std_logic lab=TAIL}
N 700 -200 660 -200 {lab=INP}
C {lab_pin.sym} 660 -200 0 0 {name=p59 sig_type=std_logic lab=INP}
N 740 -200 780 -200 {lab=VDD}
C {lab_pin.sym} 780 -200 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP8
l=2u
w=20.16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 -170 980 -140 {lab=N2}
C {lab_pin.sym} 980 -140 0 0 {name=p61 sig_type=std_logic lab=N2}
N 980 -230 980 -260 {lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=p62 sig_type=std_logic lab=VDD}
N 940 -200 900 -200 {lab=VBP}
C {lab_pin.sym} 900 -200 0 0 {name=p63 sig_type=std_logic lab=VBP}
N 980 -200 1020 -200 {lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP16
l=2u
w=10.08u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -170 1220 -140 {lab=VBN}
C {lab_pin.sym} 1220 -140 0 0 {name=p65 sig_type=std_logic lab=VBN}
N 1220 -230 1220 -260 {lab=VDD}
C {lab_pin.sym} 1220 -260 0 0 {name=p66 sig_type=std_logic lab=VDD}
N 1180 -200 1140 -200 {lab=VBP}
C {lab_pin.sym} 1140 -200 0 0 {name=p67 sig_type=std_logic lab=VBP}
N 1220 -200 1260 -200 {lab=VDD}
C {lab_pin.sym} 1260 -200 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -200 0 0 {name=MP15
l=2u
w=10.08u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 -170 1460 -140 {lab=VCN}
C {lab_pin.sym} 1460 -140 0 0 {name=p69 sig_type=std_logic lab=VCN}
N 1460 -230 1460 -260 {lab=VDD}
C {lab_pin.sym} 1460 -260 0 0 {name=p70 sig_type=std_logic lab=VDD}
N 1420 -200 1380 -200 {lab=VBP}
C {lab_pin.sym} 1380 -200 0 0 {name=p71 sig_type=std_logic lab=VBP}
N 1460 -200 1500 -200 {lab=VDD}
C {lab_pin.sym} 1500 -200 0 1 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MP10
l=0.5u
w=5.26u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 -170 1700 -140 {lab=X1}
C {lab_pin.sym} 1700 -140 0 0 {name=p73 sig_type=std_logic lab=X1}
N 1700 -230 1700 -260 {lab=VDD}
C {lab_pin.sym} 1700 -260 0 0 {name=p74 sig_type=std_logic lab=VDD}
N 1660 -200 1620 -200 {lab=X1}
C {lab_pin.sym} 1620 -200 0 0 {name=p75 sig_type=std_logic lab=X1}
N 1700 -200 1740 -200 {lab=VDD}
C {lab_pin.sym} 1740 -200 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -200 0 0 {name=MP11
l=1u
w=6.58u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1940 -170 1940 -140 {lab=VCP}
C {lab_pin.sym} 1940 -140 0 0 {name=p77 sig_type=std_logic lab=VCP}
N 1940 -230 1940 -260 {lab=X1}
C {lab_pin.sym} 1940 -260 0 0 {name=p78 sig_type=std_logic lab=X1}
N 1900 -200 1860 -200 {lab=VCP}
C {lab_pin.sym} 1860 -200 0 0 {name=p79 sig_type=std_logic lab=VCP}
N 1940 -200 1980 -200 {lab=VDD}
C {lab_pin.sym} 1980 -200 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -200 0 0 {name=MPC
l=1u
w=6.58u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -170 2180 -140 {lab=N1}
C {lab_pin.sym} 2180 -140 0 0 {name=p81 sig_type=std_logic lab=N1}
N 2180 -230 2180 -260 {lab=N2}
C {lab_pin.sym} 2180 -260 0 0 {name=p82 sig_type=std_logic lab=N2}
N 2140 -200 2100 -200 {lab=VCP}
C {lab_pin.sym} 2100 -200 0 0 {name=p83 sig_type=std_logic lab=VCP}
N 2180 -200 2220 -200 {lab=VDD}
C {lab_pin.sym} 2220 -200 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MP6
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2420 -170 2420 -140 {lab=OUT}
C {lab_pin.sym} 2420 -140 0 0 {name=p85 sig_type=std_logic lab=OUT}
N 2420 -230 2420 -260 {lab=VDD}
C {lab_pin.sym} 2420 -260 0 0 {name=p86 sig_type=std_logic lab=VDD}
N 2380 -200 2340 -200 {lab=N2}
C {lab_pin.sym} 2340 -200 0 0 {name=p87 sig_type=std_logic lab=N2}
N 2420 -200 2460 -200 {lab=VDD}
C {lab_pin.sym} 2460 -200 0 1 {name=p88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RZ
w=1u
l=14.08u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2880 -30 2880 -60 {lab=OUT}
C {lab_pin.sym} 2880 -60 0 0 {name=p89 sig_type=std_logic lab=OUT}
N 2880 30 2880 60 {lab=NZ}
C {lab_pin.sym} 2880 60 0 0 {name=p90 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C1
model=cap_cmim
w=17.5u
l=17.5u
m=1
spiceprefix=X}
N 3000 -30 3000 -60 {lab=N1}
C {lab_pin.sym} 3000 -60 0 0 {name=p91 sig_type=std_logic lab=N1}
N 3000 30 3000 60 {lab=NZ}
C {lab_pin.sym} 3000 60 0 0 {name=p92 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C2
model=cap_cmim
w=17.5u
l=17.5u
m=1
spiceprefix=X}
N 3100 -30 3100 -60 {lab=N1}
C {lab_pin.sym} 3100 -60 0 0 {name=p93 sig_type=std_logic lab=N1}
N 3100 30 3100 60 {lab=NZ}
C {lab_pin.sym} 3100 60 0 0 {name=p94 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C3
model=cap_cmim
w=17.5u
l=17.5u
m=1
spiceprefix=X}
N 3200 -30 3200 -60 {lab=N1}
C {lab_pin.sym} 3200 -60 0 0 {name=p95 sig_type=std_logic lab=N1}
N 3200 30 3200 60 {lab=NZ}
C {lab_pin.sym} 3200 60 0 0 {name=p96 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=C4
model=cap_cmim
w=17.5u
l=17.5u
m=1
spiceprefix=X}
N 3300 -30 3300 -60 {lab=N1}
C {lab_pin.sym} 3300 -60 0 0 {name=p97 sig_type=std_logic lab=N1}
N 3300 30 3300 60 {lab=NZ}
C {lab_pin.sym} 3300 60 0 0 {name=p98 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=C5
model=cap_cmim
w=17.5u
l=17.5u
m=1
spiceprefix=X}
N 3400 -30 3400 -60 {lab=N1}
C {lab_pin.sym} 3400 -60 0 0 {name=p99 sig_type=std_logic lab=N1}
N 3400 30 3400 60 {lab=NZ}
C {lab_pin.sym} 3400 60 0 0 {name=p100 sig_type=std_logic lab=NZ}
C {ipin.sym} -300 -400 0 0 {name=p_INP lab=INP}
C {ipin.sym} -300 -360 0 0 {name=p_INN lab=INN}
C {ipin.sym} -300 -320 0 0 {name=p_IBIAS lab=IBIAS}
C {opin.sym} -300 -280 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -300 -240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p_VSS lab=VSS}
