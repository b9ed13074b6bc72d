.subckt pair_probe INP OUT VDD VSS
XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=two ng=2 m=1
.ends
