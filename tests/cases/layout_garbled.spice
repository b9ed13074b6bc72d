.subckt pair_probe INP OUT VDD VSS
XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
M2 OUT INP VSS VSS sg13_hv_nmos
.ends
