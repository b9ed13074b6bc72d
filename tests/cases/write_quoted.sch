v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a note that reads C \{x.sym\} 0 0 0 0 \{name=MX w=9u\}} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w="2u" l=\{0.5u\} ng = 1
model=sg13_hv_nmos note="keeps \{braces\} and spaces"
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 sig_type=std_logic lab=D}
