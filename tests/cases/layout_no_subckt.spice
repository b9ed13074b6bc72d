** devices with no subcircuit around them
XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
