v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed amplifier: core, VREF buffer, non-overlapping clock, input and hold switches, R2/R1 feedback} 0 -700 0 0 0.4 0.4 {}
C {autozero_core.sym} 200 -300 0 0 {name=core
spiceprefix=x}
N 80 -360 40 -360 {lab=INPC}
C {lab_pin.sym} 40 -360 0 0 {name=p1 sig_type=std_logic lab=INPC}
N 80 -320 40 -320 {lab=INNC}
C {lab_pin.sym} 40 -320 0 0 {name=p2 sig_type=std_logic lab=INNC}
N 80 -280 40 -280 {lab=HOLDO}
C {lab_pin.sym} 40 -280 0 0 {name=p3 sig_type=std_logic lab=HOLDO}
N 80 -240 40 -240 {lab=HOLDR}
C {lab_pin.sym} 40 -240 0 0 {name=p4 sig_type=std_logic lab=HOLDR}
N 320 -320 360 -320 {lab=VOUT}
C {lab_pin.sym} 360 -320 0 1 {name=p5 sig_type=std_logic lab=VOUT}
N 160 -420 160 -460 {lab=IBIAS}
C {lab_pin.sym} 160 -460 0 0 {name=p6 sig_type=std_logic lab=IBIAS}
N 320 -260 360 -260 {lab=BUFBIAS}
C {lab_pin.sym} 360 -260 0 1 {name=p7 sig_type=std_logic lab=BUFBIAS}
N 200 -420 200 -460 {lab=VDD}
C {lab_pin.sym} 200 -460 0 0 {name=p8 sig_type=std_logic lab=VDD}
N 200 -180 200 -140 {lab=VSS}
C {lab_pin.sym} 200 -140 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {vref_buffer.sym} 800 -300 0 0 {name=xbuf}
N 720 -340 680 -340 {lab=BUFOUT}
C {lab_pin.sym} 680 -340 0 0 {name=p10 sig_type=std_logic lab=BUFOUT}
N 720 -260 680 -260 {lab=VREF}
C {lab_pin.sym} 680 -260 0 0 {name=p11 sig_type=std_logic lab=VREF}
N 900 -300 940 -300 {lab=BUFOUT}
C {lab_pin.sym} 940 -300 0 1 {name=p12 sig_type=std_logic lab=BUFOUT}
N 780 -380 780 -420 {lab=BUFBIAS}
C {lab_pin.sym} 780 -420 0 0 {name=p13 sig_type=std_logic lab=BUFBIAS}
N 800 -380 800 -420 {lab=VDD}
C {lab_pin.sym} 800 -420 0 0 {name=p14 sig_type=std_logic lab=VDD}
N 800 -220 800 -180 {lab=VSS}
C {lab_pin.sym} 800 -180 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {autozero_clock.sym} 1400 -300 0 0 {name=xclock}
N 1280 -300 1240 -300 {lab=CLK}
C {lab_pin.sym} 1240 -300 0 0 {name=p16 sig_type=std_logic lab=CLK}
N 1520 -400 1560 -400 {lab=PHI1}
C {lab_pin.sym} 1560 -400 0 1 {name=p17 sig_type=std_logic lab=PHI1}
N 1520 -360 1560 -360 {lab=PHI1B}
C {lab_pin.sym} 1560 -360 0 1 {name=p18 sig_type=std_logic lab=PHI1B}
N 1520 -320 1560 -320 {lab=PHI1E}
C {lab_pin.sym} 1560 -320 0 1 {name=p19 sig_type=std_logic lab=PHI1E}
N 1520 -280 1560 -280 {lab=PHI1EB}
C {lab_pin.sym} 1560 -280 0 1 {name=p20 sig_type=std_logic lab=PHI1EB}
N 1520 -240 1560 -240 {lab=PHI2}
C {lab_pin.sym} 1560 -240 0 1 {name=p21 sig_type=std_logic lab=PHI2}
N 1520 -200 1560 -200 {lab=PHI2B}
C {lab_pin.sym} 1560 -200 0 1 {name=p22 sig_type=std_logic lab=PHI2B}
N 1400 -440 1400 -480 {lab=VDD}
C {lab_pin.sym} 1400 -480 0 0 {name=p23 sig_type=std_logic lab=VDD}
N 1400 -160 1400 -120 {lab=VSS}
C {lab_pin.sym} 1400 -120 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=S1
l=0.45u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=INPC}
C {lab_pin.sym} 20 140 0 0 {name=p25 sig_type=std_logic lab=INPC}
N 20 230 20 260 {lab=VIN}
C {lab_pin.sym} 20 260 0 0 {name=p26 sig_type=std_logic lab=VIN}
N -20 200 -60 200 {lab=PHI2}
C {lab_pin.sym} -60 200 0 0 {name=p27 sig_type=std_logic lab=PHI2}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=S2
l=0.45u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 170 260 140 {lab=INPC}
C {lab_pin.sym} 260 140 0 0 {name=p29 sig_type=std_logic lab=INPC}
N 260 230 260 260 {lab=VREF}
C {lab_pin.sym} 260 260 0 0 {name=p30 sig_type=std_logic lab=VREF}
N 220 200 180 200 {lab=PHI1}
C {lab_pin.sym} 180 200 0 0 {name=p31 sig_type=std_logic lab=PHI1}
N 260 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=S3
l=0.45u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 170 500 140 {lab=INNC}
C {lab_pin.sym} 500 140 0 0 {name=p33 sig_type=std_logic lab=INNC}
N 500 230 500 260 {lab=TAP}
C {lab_pin.sym} 500 260 0 0 {name=p34 sig_type=std_logic lab=TAP}
N 460 200 420 200 {lab=PHI2}
C {lab_pin.sym} 420 200 0 0 {name=p35 sig_type=std_logic lab=PHI2}
N 500 200 540 200 {lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=S4
l=0.45u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 170 740 140 {lab=INNC}
C {lab_pin.sym} 740 140 0 0 {name=p37 sig_type=std_logic lab=INNC}
N 740 230 740 260 {lab=BUFOUT}
C {lab_pin.sym} 740 260 0 0 {name=p38 sig_type=std_logic lab=BUFOUT}
N 700 200 660 200 {lab=PHI1}
C {lab_pin.sym} 660 200 0 0 {name=p39 sig_type=std_logic lab=PHI1}
N 740 200 780 200 {lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=S5
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 170 980 140 {lab=HOLDO}
C {lab_pin.sym} 980 140 0 0 {name=p41 sig_type=std_logic lab=HOLDO}
N 980 230 980 260 {lab=VOUT}
C {lab_pin.sym} 980 260 0 0 {name=p42 sig_type=std_logic lab=VOUT}
N 940 200 900 200 {lab=PHI1E}
C {lab_pin.sym} 900 200 0 0 {name=p43 sig_type=std_logic lab=PHI1E}
N 980 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=S6
l=0.45u
w=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 170 1220 140 {lab=HOLDR}
C {lab_pin.sym} 1220 140 0 0 {name=p45 sig_type=std_logic lab=HOLDR}
N 1220 230 1220 260 {lab=VREF}
C {lab_pin.sym} 1220 260 0 0 {name=p46 sig_type=std_logic lab=VREF}
N 1180 200 1140 200 {lab=PHI1E}
C {lab_pin.sym} 1140 200 0 0 {name=p47 sig_type=std_logic lab=PHI1E}
N 1220 200 1260 200 {lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CH1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
N 0 470 0 440 {lab=HOLDO}
C {lab_pin.sym} 0 440 0 0 {name=p49 sig_type=std_logic lab=HOLDO}
N 0 530 0 560 {lab=VSS}
C {lab_pin.sym} 0 560 0 0 {name=p50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 500 0 0 {name=CH2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
N 120 470 120 440 {lab=HOLDR}
C {lab_pin.sym} 120 440 0 0 {name=p51 sig_type=std_logic lab=HOLDR}
N 120 530 120 560 {lab=VSS}
C {lab_pin.sym} 120 560 0 0 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 360 500 0 0 {name=R1_0
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 360 470 360 440 {lab=BUFOUT}
C {lab_pin.sym} 360 440 0 0 {name=p53 sig_type=std_logic lab=BUFOUT}
N 360 530 360 560 {lab=TAP}
C {lab_pin.sym} 360 560 0 0 {name=p54 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 480 500 0 0 {name=R1_1
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 470 480 440 {lab=BUFOUT}
C {lab_pin.sym} 480 440 0 0 {name=p55 sig_type=std_logic lab=BUFOUT}
N 480 530 480 560 {lab=TAP}
C {lab_pin.sym} 480 560 0 0 {name=p56 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R1_2
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 600 470 600 440 {lab=BUFOUT}
C {lab_pin.sym} 600 440 0 0 {name=p57 sig_type=std_logic lab=BUFOUT}
N 600 530 600 560 {lab=TAP}
C {lab_pin.sym} 600 560 0 0 {name=p58 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 720 500 0 0 {name=R1_3
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 470 720 440 {lab=BUFOUT}
C {lab_pin.sym} 720 440 0 0 {name=p59 sig_type=std_logic lab=BUFOUT}
N 720 530 720 560 {lab=TAP}
C {lab_pin.sym} 720 560 0 0 {name=p60 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2_0
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 770 0 740 {lab=TAP}
C {lab_pin.sym} 0 740 0 0 {name=p61 sig_type=std_logic lab=TAP}
N 0 830 0 860 {lab=R2_1}
C {lab_pin.sym} 0 860 0 0 {name=p62 sig_type=std_logic lab=R2_1}
C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=R2_1
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 120 770 120 740 {lab=R2_1}
C {lab_pin.sym} 120 740 0 0 {name=p63 sig_type=std_logic lab=R2_1}
N 120 830 120 860 {lab=R2_2}
C {lab_pin.sym} 120 860 0 0 {name=p64 sig_type=std_logic lab=R2_2}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=R2_2
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 770 240 740 {lab=R2_2}
C {lab_pin.sym} 240 740 0 0 {name=p65 sig_type=std_logic lab=R2_2}
N 240 830 240 860 {lab=R2_3}
C {lab_pin.sym} 240 860 0 0 {name=p66 sig_type=std_logic lab=R2_3}
C {sg13g2_pr/rppd.sym} 360 800 0 0 {name=R2_3
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 360 770 360 740 {lab=R2_3}
C {lab_pin.sym} 360 740 0 0 {name=p67 sig_type=std_logic lab=R2_3}
N 360 830 360 860 {lab=R2_4}
C {lab_pin.sym} 360 860 0 0 {name=p68 sig_type=std_logic lab=R2_4}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=R2_4
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 770 480 740 {lab=R2_4}
C {lab_pin.sym} 480 740 0 0 {name=p69 sig_type=std_logic lab=R2_4}
N 480 830 480 860 {lab=R2_5}
C {lab_pin.sym} 480 860 0 0 {name=p70 sig_type=std_logic lab=R2_5}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R2_5
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 600 770 600 740 {lab=R2_5}
C {lab_pin.sym} 600 740 0 0 {name=p71 sig_type=std_logic lab=R2_5}
N 600 830 600 860 {lab=R2_6}
C {lab_pin.sym} 600 860 0 0 {name=p72 sig_type=std_logic lab=R2_6}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=R2_6
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 770 720 740 {lab=R2_6}
C {lab_pin.sym} 720 740 0 0 {name=p73 sig_type=std_logic lab=R2_6}
N 720 830 720 860 {lab=R2_7}
C {lab_pin.sym} 720 860 0 0 {name=p74 sig_type=std_logic lab=R2_7}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=R2_7
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 840 770 840 740 {lab=R2_7}
C {lab_pin.sym} 840 740 0 0 {name=p75 sig_type=std_logic lab=R2_7}
N 840 830 840 860 {lab=R2_8}
C {lab_pin.sym} 840 860 0 0 {name=p76 sig_type=std_logic lab=R2_8}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=R2_8
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 960 770 960 740 {lab=R2_8}
C {lab_pin.sym} 960 740 0 0 {name=p77 sig_type=std_logic lab=R2_8}
N 960 830 960 860 {lab=R2_9}
C {lab_pin.sym} 960 860 0 0 {name=p78 sig_type=std_logic lab=R2_9}
C {sg13g2_pr/rppd.sym} 1080 800 0 0 {name=R2_9
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1080 770 1080 740 {lab=R2_9}
C {lab_pin.sym} 1080 740 0 0 {name=p79 sig_type=std_logic lab=R2_9}
N 1080 830 1080 860 {lab=R2_10}
C {lab_pin.sym} 1080 860 0 0 {name=p80 sig_type=std_logic lab=R2_10}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R2_10
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1200 770 1200 740 {lab=R2_10}
C {lab_pin.sym} 1200 740 0 0 {name=p81 sig_type=std_logic lab=R2_10}
N 1200 830 1200 860 {lab=R2_11}
C {lab_pin.sym} 1200 860 0 0 {name=p82 sig_type=std_logic lab=R2_11}
C {sg13g2_pr/rppd.sym} 1320 800 0 0 {name=R2_11
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1320 770 1320 740 {lab=R2_11}
C {lab_pin.sym} 1320 740 0 0 {name=p83 sig_type=std_logic lab=R2_11}
N 1320 830 1320 860 {lab=R2_12}
C {lab_pin.sym} 1320 860 0 0 {name=p84 sig_type=std_logic lab=R2_12}
C {sg13g2_pr/rppd.sym} 1440 800 0 0 {name=R2_12
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1440 770 1440 740 {lab=R2_12}
C {lab_pin.sym} 1440 740 0 0 {name=p85 sig_type=std_logic lab=R2_12}
N 1440 830 1440 860 {lab=R2_13}
C {lab_pin.sym} 1440 860 0 0 {name=p86 sig_type=std_logic lab=R2_13}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=R2_13
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1560 770 1560 740 {lab=R2_13}
C {lab_pin.sym} 1560 740 0 0 {name=p87 sig_type=std_logic lab=R2_13}
N 1560 830 1560 860 {lab=R2_14}
C {lab_pin.sym} 1560 860 0 0 {name=p88 sig_type=std_logic lab=R2_14}
C {sg13g2_pr/rppd.sym} 1680 800 0 0 {name=R2_14
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1680 770 1680 740 {lab=R2_14}
C {lab_pin.sym} 1680 740 0 0 {name=p89 sig_type=std_logic lab=R2_14}
N 1680 830 1680 860 {lab=R2_15}
C {lab_pin.sym} 1680 860 0 0 {name=p90 sig_type=std_logic lab=R2_15}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R2_15
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1800 770 1800 740 {lab=R2_15}
C {lab_pin.sym} 1800 740 0 0 {name=p91 sig_type=std_logic lab=R2_15}
N 1800 830 1800 860 {lab=R2_16}
C {lab_pin.sym} 1800 860 0 0 {name=p92 sig_type=std_logic lab=R2_16}
C {sg13g2_pr/rppd.sym} 1920 800 0 0 {name=R2_16
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1920 770 1920 740 {lab=R2_16}
C {lab_pin.sym} 1920 740 0 0 {name=p93 sig_type=std_logic lab=R2_16}
N 1920 830 1920 860 {lab=R2_17}
C {lab_pin.sym} 1920 860 0 0 {name=p94 sig_type=std_logic lab=R2_17}
C {sg13g2_pr/rppd.sym} 2040 800 0 0 {name=R2_17
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2040 770 2040 740 {lab=R2_17}
C {lab_pin.sym} 2040 740 0 0 {name=p95 sig_type=std_logic lab=R2_17}
N 2040 830 2040 860 {lab=R2_18}
C {lab_pin.sym} 2040 860 0 0 {name=p96 sig_type=std_logic lab=R2_18}
C {sg13g2_pr/rppd.sym} 2160 800 0 0 {name=R2_18
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2160 770 2160 740 {lab=R2_18}
C {lab_pin.sym} 2160 740 0 0 {name=p97 sig_type=std_logic lab=R2_18}
N 2160 830 2160 860 {lab=R2_19}
C {lab_pin.sym} 2160 860 0 0 {name=p98 sig_type=std_logic lab=R2_19}
C {sg13g2_pr/rppd.sym} 2280 800 0 0 {name=R2_19
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2280 770 2280 740 {lab=R2_19}
C {lab_pin.sym} 2280 740 0 0 {name=p99 sig_type=std_logic lab=R2_19}
N 2280 830 2280 860 {lab=R2_20}
C {lab_pin.sym} 2280 860 0 0 {name=p100 sig_type=std_logic lab=R2_20}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=R2_20
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2400 770 2400 740 {lab=R2_20}
C {lab_pin.sym} 2400 740 0 0 {name=p101 sig_type=std_logic lab=R2_20}
N 2400 830 2400 860 {lab=R2_21}
C {lab_pin.sym} 2400 860 0 0 {name=p102 sig_type=std_logic lab=R2_21}
C {sg13g2_pr/rppd.sym} 2520 800 0 0 {name=R2_21
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2520 770 2520 740 {lab=R2_21}
C {lab_pin.sym} 2520 740 0 0 {name=p103 sig_type=std_logic lab=R2_21}
N 2520 830 2520 860 {lab=R2_22}
C {lab_pin.sym} 2520 860 0 0 {name=p104 sig_type=std_logic lab=R2_22}
C {sg13g2_pr/rppd.sym} 2640 800 0 0 {name=R2_22
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2640 770 2640 740 {lab=R2_22}
C {lab_pin.sym} 2640 740 0 0 {name=p105 sig_type=std_logic lab=R2_22}
N 2640 830 2640 860 {lab=R2_23}
C {lab_pin.sym} 2640 860 0 0 {name=p106 sig_type=std_logic lab=R2_23}
C {sg13g2_pr/rppd.sym} 2760 800 0 0 {name=R2_23
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2760 770 2760 740 {lab=R2_23}
C {lab_pin.sym} 2760 740 0 0 {name=p107 sig_type=std_logic lab=R2_23}
N 2760 830 2760 860 {lab=R2_24}
C {lab_pin.sym} 2760 860 0 0 {name=p108 sig_type=std_logic lab=R2_24}
C {sg13g2_pr/rppd.sym} 2880 800 0 0 {name=R2_24
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2880 770 2880 740 {lab=R2_24}
C {lab_pin.sym} 2880 740 0 0 {name=p109 sig_type=std_logic lab=R2_24}
N 2880 830 2880 860 {lab=R2_25}
C {lab_pin.sym} 2880 860 0 0 {name=p110 sig_type=std_logic lab=R2_25}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=R2_25
w=1u
l=30.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3000 770 3000 740 {lab=R2_25}
C {lab_pin.sym} 3000 740 0 0 {name=p111 sig_type=std_logic lab=R2_25}
N 3000 830 3000 860 {lab=VOUT}
C {lab_pin.sym} 3000 860 0 0 {name=p112 sig_type=std_logic lab=VOUT}
C {ipin.sym} -300 -600 0 0 {name=p_VIN lab=VIN}
C {ipin.sym} -300 -560 0 0 {name=p_VREF lab=VREF}
C {ipin.sym} -300 -520 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -300 -480 0 0 {name=p_IBIAS lab=IBIAS}
C {opin.sym} -300 -440 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p_VSS lab=VSS}
