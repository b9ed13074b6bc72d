v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock: NOR latch with delayed cross feedback, early auto-zero phase PHI1E} 0 -500 0 0 0.4 0.4 {}
T {Auto-zero phase} -60 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -230 20 -260 {lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=p1 sig_type=std_logic lab=VDD}
N 20 -170 20 -140 {lab=CLKB}
C {lab_pin.sym} 20 -140 0 0 {name=p2 sig_type=std_logic lab=CLKB}
N -20 -200 -60 -200 {lab=CLK}
C {lab_pin.sym} -60 -200 0 0 {name=p3 sig_type=std_logic lab=CLK}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=CLKB}
C {lab_pin.sym} 20 140 0 0 {name=p5 sig_type=std_logic lab=CLKB}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=p6 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=CLK}
C {lab_pin.sym} -60 200 0 0 {name=p7 sig_type=std_logic lab=CLK}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=MP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -230 260 -260 {lab=VDD}
C {lab_pin.sym} 260 -260 0 0 {name=p9 sig_type=std_logic lab=VDD}
N 260 -170 260 -140 {lab=NOR1S}
C {lab_pin.sym} 260 -140 0 0 {name=p10 sig_type=std_logic lab=NOR1S}
N 220 -200 180 -200 {lab=CLKB}
C {lab_pin.sym} 180 -200 0 0 {name=p11 sig_type=std_logic lab=CLKB}
N 260 -200 300 -200 {lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 170 260 140 {lab=NOR1}
C {lab_pin.sym} 260 140 0 0 {name=p13 sig_type=std_logic lab=NOR1}
N 260 230 260 260 {lab=VSS}
C {lab_pin.sym} 260 260 0 0 {name=p14 sig_type=std_logic lab=VSS}
N 220 200 180 200 {lab=CLKB}
C {lab_pin.sym} 180 200 0 0 {name=p15 sig_type=std_logic lab=CLKB}
N 260 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -230 500 -260 {lab=NOR1S}
C {lab_pin.sym} 500 -260 0 0 {name=p17 sig_type=std_logic lab=NOR1S}
N 500 -170 500 -140 {lab=NOR1}
C {lab_pin.sym} 500 -140 0 0 {name=p18 sig_type=std_logic lab=NOR1}
N 460 -200 420 -200 {lab=PHI2D}
C {lab_pin.sym} 420 -200 0 0 {name=p19 sig_type=std_logic lab=PHI2D}
N 500 -200 540 -200 {lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 170 500 140 {lab=NOR1}
C {lab_pin.sym} 500 140 0 0 {name=p21 sig_type=std_logic lab=NOR1}
N 500 230 500 260 {lab=VSS}
C {lab_pin.sym} 500 260 0 0 {name=p22 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=PHI2D}
C {lab_pin.sym} 420 200 0 0 {name=p23 sig_type=std_logic lab=PHI2D}
N 500 200 540 200 {lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=MP4
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -230 740 -260 {lab=VDD}
C {lab_pin.sym} 740 -260 0 0 {name=p25 sig_type=std_logic lab=VDD}
N 740 -170 740 -140 {lab=PHI1EB}
C {lab_pin.sym} 740 -140 0 0 {name=p26 sig_type=std_logic lab=PHI1EB}
N 700 -200 660 -200 {lab=NOR1}
C {lab_pin.sym} 660 -200 0 0 {name=p27 sig_type=std_logic lab=NOR1}
N 740 -200 780 -200 {lab=VDD}
C {lab_pin.sym} 780 -200 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 170 740 140 {lab=PHI1EB}
C {lab_pin.sym} 740 140 0 0 {name=p29 sig_type=std_logic lab=PHI1EB}
N 740 230 740 260 {lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=p30 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=NOR1}
C {lab_pin.sym} 660 200 0 0 {name=p31 sig_type=std_logic lab=NOR1}
N 740 200 780 200 {lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP5
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 -230 980 -260 {lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=p33 sig_type=std_logic lab=VDD}
N 980 -170 980 -140 {lab=PHI1E}
C {lab_pin.sym} 980 -140 0 0 {name=p34 sig_type=std_logic lab=PHI1E}
N 940 -200 900 -200 {lab=PHI1EB}
C {lab_pin.sym} 900 -200 0 0 {name=p35 sig_type=std_logic lab=PHI1EB}
N 980 -200 1020 -200 {lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 170 980 140 {lab=PHI1E}
C {lab_pin.sym} 980 140 0 0 {name=p37 sig_type=std_logic lab=PHI1E}
N 980 230 980 260 {lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=p38 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=PHI1EB}
C {lab_pin.sym} 900 200 0 0 {name=p39 sig_type=std_logic lab=PHI1EB}
N 980 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP6
l=1.8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -230 1220 -260 {lab=VDD}
C {lab_pin.sym} 1220 -260 0 0 {name=p41 sig_type=std_logic lab=VDD}
N 1220 -170 1220 -140 {lab=PHI1LB}
C {lab_pin.sym} 1220 -140 0 0 {name=p42 sig_type=std_logic lab=PHI1LB}
N 1180 -200 1140 -200 {lab=PHI1E}
C {lab_pin.sym} 1140 -200 0 0 {name=p43 sig_type=std_logic lab=PHI1E}
N 1220 -200 1260 -200 {lab=VDD}
C {lab_pin.sym} 1260 -200 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 170 1220 140 {lab=PHI1LB}
C {lab_pin.sym} 1220 140 0 0 {name=p57 sig_type=std_logic lab=PHI1LB}
N 1220 230 1220 260 {lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=p58 sig_type=std_logic lab=VSS}
N 1180 200 1140 200 {lab=PHI1E}
C {lab_pin.sym} 1140 200 0 0 {name=p59 sig_type=std_logic lab=PHI1E}
N 1220 200 1260 200 {lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -200 0 0 {name=MP10
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -230 2180 -260 {lab=VDD}
C {lab_pin.sym} 2180 -260 0 0 {name=p61 sig_type=std_logic lab=VDD}
N 2180 -170 2180 -140 {lab=VDD}
C {lab_pin.sym} 2180 -140 0 0 {name=p62 sig_type=std_logic lab=VDD}
N 2140 -200 2100 -200 {lab=PHI1LB}
C {lab_pin.sym} 2100 -200 0 0 {name=p63 sig_type=std_logic lab=PHI1LB}
N 2180 -200 2220 -200 {lab=VDD}
C {lab_pin.sym} 2220 -200 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MP11
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2420 -230 2420 -260 {lab=VDD}
C {lab_pin.sym} 2420 -260 0 0 {name=p65 sig_type=std_logic lab=VDD}
N 2420 -170 2420 -140 {lab=PHI1L}
C {lab_pin.sym} 2420 -140 0 0 {name=p66 sig_type=std_logic lab=PHI1L}
N 2380 -200 2340 -200 {lab=PHI1LB}
C {lab_pin.sym} 2340 -200 0 0 {name=p67 sig_type=std_logic lab=PHI1LB}
N 2420 -200 2460 -200 {lab=VDD}
C {lab_pin.sym} 2460 -200 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 170 2420 140 {lab=PHI1L}
C {lab_pin.sym} 2420 140 0 0 {name=p69 sig_type=std_logic lab=PHI1L}
N 2420 230 2420 260 {lab=VSS}
C {lab_pin.sym} 2420 260 0 0 {name=p70 sig_type=std_logic lab=VSS}
N 2380 200 2340 200 {lab=PHI1LB}
C {lab_pin.sym} 2340 200 0 0 {name=p71 sig_type=std_logic lab=PHI1LB}
N 2420 200 2460 200 {lab=VSS}
C {lab_pin.sym} 2460 200 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -200 0 0 {name=MP12
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2660 -230 2660 -260 {lab=VDD}
C {lab_pin.sym} 2660 -260 0 0 {name=p73 sig_type=std_logic lab=VDD}
N 2660 -170 2660 -140 {lab=PHI1B}
C {lab_pin.sym} 2660 -140 0 0 {name=p74 sig_type=std_logic lab=PHI1B}
N 2620 -200 2580 -200 {lab=PHI1L}
C {lab_pin.sym} 2580 -200 0 0 {name=p75 sig_type=std_logic lab=PHI1L}
N 2660 -200 2700 -200 {lab=VDD}
C {lab_pin.sym} 2700 -200 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 200 0 0 {name=MN8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2660 170 2660 140 {lab=PHI1B}
C {lab_pin.sym} 2660 140 0 0 {name=p77 sig_type=std_logic lab=PHI1B}
N 2660 230 2660 260 {lab=VSS}
C {lab_pin.sym} 2660 260 0 0 {name=p78 sig_type=std_logic lab=VSS}
N 2620 200 2580 200 {lab=PHI1L}
C {lab_pin.sym} 2580 200 0 0 {name=p79 sig_type=std_logic lab=PHI1L}
N 2660 200 2700 200 {lab=VSS}
C {lab_pin.sym} 2700 200 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -200 0 0 {name=MP13
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2900 -230 2900 -260 {lab=VDD}
C {lab_pin.sym} 2900 -260 0 0 {name=p81 sig_type=std_logic lab=VDD}
N 2900 -170 2900 -140 {lab=PHI1}
C {lab_pin.sym} 2900 -140 0 0 {name=p82 sig_type=std_logic lab=PHI1}
N 2860 -200 2820 -200 {lab=PHI1B}
C {lab_pin.sym} 2820 -200 0 0 {name=p83 sig_type=std_logic lab=PHI1B}
N 2900 -200 2940 -200 {lab=VDD}
C {lab_pin.sym} 2940 -200 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 200 0 0 {name=MN9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 170 2900 140 {lab=PHI1}
C {lab_pin.sym} 2900 140 0 0 {name=p85 sig_type=std_logic lab=PHI1}
N 2900 230 2900 260 {lab=VSS}
C {lab_pin.sym} 2900 260 0 0 {name=p86 sig_type=std_logic lab=VSS}
N 2860 200 2820 200 {lab=PHI1B}
C {lab_pin.sym} 2820 200 0 0 {name=p87 sig_type=std_logic lab=PHI1B}
N 2900 200 2940 200 {lab=VSS}
C {lab_pin.sym} 2940 200 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -200 0 0 {name=MP14
l=2.25u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3140 -230 3140 -260 {lab=VDD}
C {lab_pin.sym} 3140 -260 0 0 {name=p89 sig_type=std_logic lab=VDD}
N 3140 -170 3140 -140 {lab=PHI1DB}
C {lab_pin.sym} 3140 -140 0 0 {name=p90 sig_type=std_logic lab=PHI1DB}
N 3100 -200 3060 -200 {lab=PHI1}
C {lab_pin.sym} 3060 -200 0 0 {name=p91 sig_type=std_logic lab=PHI1}
N 3140 -200 3180 -200 {lab=VDD}
C {lab_pin.sym} 3180 -200 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 200 0 0 {name=MN10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3140 170 3140 140 {lab=PHI1DB}
C {lab_pin.sym} 3140 140 0 0 {name=p109 sig_type=std_logic lab=PHI1DB}
N 3140 230 3140 260 {lab=VSS}
C {lab_pin.sym} 3140 260 0 0 {name=p110 sig_type=std_logic lab=VSS}
N 3100 200 3060 200 {lab=PHI1}
C {lab_pin.sym} 3060 200 0 0 {name=p111 sig_type=std_logic lab=PHI1}
N 3140 200 3180 200 {lab=VSS}
C {lab_pin.sym} 3180 200 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -200 0 0 {name=MP19
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4340 -230 4340 -260 {lab=VDD}
C {lab_pin.sym} 4340 -260 0 0 {name=p113 sig_type=std_logic lab=VDD}
N 4340 -170 4340 -140 {lab=VDD}
C {lab_pin.sym} 4340 -140 0 0 {name=p114 sig_type=std_logic lab=VDD}
N 4300 -200 4260 -200 {lab=PHI1DB}
C {lab_pin.sym} 4260 -200 0 0 {name=p115 sig_type=std_logic lab=PHI1DB}
N 4340 -200 4380 -200 {lab=VDD}
C {lab_pin.sym} 4380 -200 0 1 {name=p116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 -200 0 0 {name=MP20
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4580 -230 4580 -260 {lab=VDD}
C {lab_pin.sym} 4580 -260 0 0 {name=p117 sig_type=std_logic lab=VDD}
N 4580 -170 4580 -140 {lab=VDD}
C {lab_pin.sym} 4580 -140 0 0 {name=p118 sig_type=std_logic lab=VDD}
N 4540 -200 4500 -200 {lab=PHI1DB}
C {lab_pin.sym} 4500 -200 0 0 {name=p119 sig_type=std_logic lab=PHI1DB}
N 4580 -200 4620 -200 {lab=VDD}
C {lab_pin.sym} 4620 -200 0 1 {name=p120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -200 0 0 {name=MP21
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4820 -230 4820 -260 {lab=VDD}
C {lab_pin.sym} 4820 -260 0 0 {name=p121 sig_type=std_logic lab=VDD}
N 4820 -170 4820 -140 {lab=PHI1D}
C {lab_pin.sym} 4820 -140 0 0 {name=p122 sig_type=std_logic lab=PHI1D}
N 4780 -200 4740 -200 {lab=PHI1DB}
C {lab_pin.sym} 4740 -200 0 0 {name=p123 sig_type=std_logic lab=PHI1DB}
N 4820 -200 4860 -200 {lab=VDD}
C {lab_pin.sym} 4860 -200 0 1 {name=p124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=MN11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4820 170 4820 140 {lab=PHI1D}
C {lab_pin.sym} 4820 140 0 0 {name=p125 sig_type=std_logic lab=PHI1D}
N 4820 230 4820 260 {lab=VSS}
C {lab_pin.sym} 4820 260 0 0 {name=p126 sig_type=std_logic lab=VSS}
N 4780 200 4740 200 {lab=PHI1DB}
C {lab_pin.sym} 4740 200 0 0 {name=p127 sig_type=std_logic lab=PHI1DB}
N 4820 200 4860 200 {lab=VSS}
C {lab_pin.sym} 4860 200 0 1 {name=p128 sig_type=std_logic lab=VSS}
T {Amplify phase} -60 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP22
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 770 20 740 {lab=VDD}
C {lab_pin.sym} 20 740 0 0 {name=p129 sig_type=std_logic lab=VDD}
N 20 830 20 860 {lab=NOR2S}
C {lab_pin.sym} 20 860 0 0 {name=p130 sig_type=std_logic lab=NOR2S}
N -20 800 -60 800 {lab=CLK}
C {lab_pin.sym} -60 800 0 0 {name=p131 sig_type=std_logic lab=CLK}
N 20 800 60 800 {lab=VDD}
C {lab_pin.sym} 60 800 0 1 {name=p132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1170 20 1140 {lab=NOR2}
C {lab_pin.sym} 20 1140 0 0 {name=p133 sig_type=std_logic lab=NOR2}
N 20 1230 20 1260 {lab=VSS}
C {lab_pin.sym} 20 1260 0 0 {name=p134 sig_type=std_logic lab=VSS}
N -20 1200 -60 1200 {lab=CLK}
C {lab_pin.sym} -60 1200 0 0 {name=p135 sig_type=std_logic lab=CLK}
N 20 1200 60 1200 {lab=VSS}
C {lab_pin.sym} 60 1200 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=MP23
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 770 260 740 {lab=NOR2S}
C {lab_pin.sym} 260 740 0 0 {name=p137 sig_type=std_logic lab=NOR2S}
N 260 830 260 860 {lab=NOR2}
C {lab_pin.sym} 260 860 0 0 {name=p138 sig_type=std_logic lab=NOR2}
N 220 800 180 800 {lab=PHI1D}
C {lab_pin.sym} 180 800 0 0 {name=p139 sig_type=std_logic lab=PHI1D}
N 260 800 300 800 {lab=VDD}
C {lab_pin.sym} 300 800 0 1 {name=p140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1200 0 0 {name=MN13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 1170 260 1140 {lab=NOR2}
C {lab_pin.sym} 260 1140 0 0 {name=p141 sig_type=std_logic lab=NOR2}
N 260 1230 260 1260 {lab=VSS}
C {lab_pin.sym} 260 1260 0 0 {name=p142 sig_type=std_logic lab=VSS}
N 220 1200 180 1200 {lab=PHI1D}
C {lab_pin.sym} 180 1200 0 0 {name=p143 sig_type=std_logic lab=PHI1D}
N 260 1200 300 1200 {lab=VSS}
C {lab_pin.sym} 300 1200 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=MP24
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 770 500 740 {lab=VDD}
C {lab_pin.sym} 500 740 0 0 {name=p145 sig_type=std_logic lab=VDD}
N 500 830 500 860 {lab=PHI2B}
C {lab_pin.sym} 500 860 0 0 {name=p146 sig_type=std_logic lab=PHI2B}
N 460 800 420 800 {lab=NOR2}
C {lab_pin.sym} 420 800 0 0 {name=p147 sig_type=std_logic lab=NOR2}
N 500 800 540 800 {lab=VDD}
C {lab_pin.sym} 540 800 0 1 {name=p148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MN14
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1170 500 1140 {lab=PHI2B}
C {lab_pin.sym} 500 1140 0 0 {name=p149 sig_type=std_logic lab=PHI2B}
N 500 1230 500 1260 {lab=VSS}
C {lab_pin.sym} 500 1260 0 0 {name=p150 sig_type=std_logic lab=VSS}
N 460 1200 420 1200 {lab=NOR2}
C {lab_pin.sym} 420 1200 0 0 {name=p151 sig_type=std_logic lab=NOR2}
N 500 1200 540 1200 {lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=p152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MP25
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 770 740 740 {lab=VDD}
C {lab_pin.sym} 740 740 0 0 {name=p153 sig_type=std_logic lab=VDD}
N 740 830 740 860 {lab=PHI2}
C {lab_pin.sym} 740 860 0 0 {name=p154 sig_type=std_logic lab=PHI2}
N 700 800 660 800 {lab=PHI2B}
C {lab_pin.sym} 660 800 0 0 {name=p155 sig_type=std_logic lab=PHI2B}
N 740 800 780 800 {lab=VDD}
C {lab_pin.sym} 780 800 0 1 {name=p156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MN15
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 1170 740 1140 {lab=PHI2}
C {lab_pin.sym} 740 1140 0 0 {name=p157 sig_type=std_logic lab=PHI2}
N 740 1230 740 1260 {lab=VSS}
C {lab_pin.sym} 740 1260 0 0 {name=p158 sig_type=std_logic lab=VSS}
N 700 1200 660 1200 {lab=PHI2B}
C {lab_pin.sym} 660 1200 0 0 {name=p159 sig_type=std_logic lab=PHI2B}
N 740 1200 780 1200 {lab=VSS}
C {lab_pin.sym} 780 1200 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MP26
l=2.25u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 770 980 740 {lab=VDD}
C {lab_pin.sym} 980 740 0 0 {name=p161 sig_type=std_logic lab=VDD}
N 980 830 980 860 {lab=PHI2DB}
C {lab_pin.sym} 980 860 0 0 {name=p162 sig_type=std_logic lab=PHI2DB}
N 940 800 900 800 {lab=PHI2}
C {lab_pin.sym} 900 800 0 0 {name=p163 sig_type=std_logic lab=PHI2}
N 980 800 1020 800 {lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=p164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MN16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 1170 980 1140 {lab=PHI2DB}
C {lab_pin.sym} 980 1140 0 0 {name=p181 sig_type=std_logic lab=PHI2DB}
N 980 1230 980 1260 {lab=VSS}
C {lab_pin.sym} 980 1260 0 0 {name=p182 sig_type=std_logic lab=VSS}
N 940 1200 900 1200 {lab=PHI2}
C {lab_pin.sym} 900 1200 0 0 {name=p183 sig_type=std_logic lab=PHI2}
N 980 1200 1020 1200 {lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=p184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 800 0 0 {name=MP31
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 770 2180 740 {lab=VDD}
C {lab_pin.sym} 2180 740 0 0 {name=p185 sig_type=std_logic lab=VDD}
N 2180 830 2180 860 {lab=VDD}
C {lab_pin.sym} 2180 860 0 0 {name=p186 sig_type=std_logic lab=VDD}
N 2140 800 2100 800 {lab=PHI2DB}
C {lab_pin.sym} 2100 800 0 0 {name=p187 sig_type=std_logic lab=PHI2DB}
N 2180 800 2220 800 {lab=VDD}
C {lab_pin.sym} 2220 800 0 1 {name=p188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MP32
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2420 770 2420 740 {lab=VDD}
C {lab_pin.sym} 2420 740 0 0 {name=p189 sig_type=std_logic lab=VDD}
N 2420 830 2420 860 {lab=VDD}
C {lab_pin.sym} 2420 860 0 0 {name=p190 sig_type=std_logic lab=VDD}
N 2380 800 2340 800 {lab=PHI2DB}
C {lab_pin.sym} 2340 800 0 0 {name=p191 sig_type=std_logic lab=PHI2DB}
N 2420 800 2460 800 {lab=VDD}
C {lab_pin.sym} 2460 800 0 1 {name=p192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 800 0 0 {name=MP33
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2660 770 2660 740 {lab=VDD}
C {lab_pin.sym} 2660 740 0 0 {name=p193 sig_type=std_logic lab=VDD}
N 2660 830 2660 860 {lab=PHI2D}
C {lab_pin.sym} 2660 860 0 0 {name=p194 sig_type=std_logic lab=PHI2D}
N 2620 800 2580 800 {lab=PHI2DB}
C {lab_pin.sym} 2580 800 0 0 {name=p195 sig_type=std_logic lab=PHI2DB}
N 2660 800 2700 800 {lab=VDD}
C {lab_pin.sym} 2700 800 0 1 {name=p196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1200 0 0 {name=MN17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2660 1170 2660 1140 {lab=PHI2D}
C {lab_pin.sym} 2660 1140 0 0 {name=p197 sig_type=std_logic lab=PHI2D}
N 2660 1230 2660 1260 {lab=VSS}
C {lab_pin.sym} 2660 1260 0 0 {name=p198 sig_type=std_logic lab=VSS}
N 2620 1200 2580 1200 {lab=PHI2DB}
C {lab_pin.sym} 2580 1200 0 0 {name=p199 sig_type=std_logic lab=PHI2DB}
N 2660 1200 2700 1200 {lab=VSS}
C {lab_pin.sym} 2700 1200 0 1 {name=p200 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -400 0 0 {name=p_CLK lab=CLK}
C {opin.sym} -300 -360 0 0 {name=p_PHI1 lab=PHI1}
C {opin.sym} -300 -320 0 0 {name=p_PHI1B lab=PHI1B}
C {opin.sym} -300 -280 0 0 {name=p_PHI1E lab=PHI1E}
C {opin.sym} -300 -240 0 0 {name=p_PHI1EB lab=PHI1EB}
C {opin.sym} -300 -200 0 0 {name=p_PHI2 lab=PHI2}
C {opin.sym} -300 -160 0 0 {name=p_PHI2B lab=PHI2B}
C {iopin.sym} -300 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p_VSS lab=VSS}
