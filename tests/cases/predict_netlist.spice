** five devices of the op-amp, for the tests of checks/predict.py
.subckt two_stage_opamp INN INP OUT IBIAS VDD VSS
*.PININFO INP:I INN:I IBIAS:I OUT:O VDD:B VSS:B
XMP1 N3 INN TAIL VDD sg13_hv_pmos w=160u l=2u ng=16 m=1
XMN3 N3 N3 VSS VSS sg13_hv_nmos w=8u l=6u ng=2 m=1
XMNC N2 VCN N1 VSS sg13_hv_nmos w=0.89u l=1u ng=1 m=1
XMN7 OUT N1 VSS VSS sg13_hv_nmos w=18u l=0.5u ng=3 m=1
XMP6 OUT N2 VDD VDD sg13_hv_pmos w=70u l=0.5u ng=7 m=1
XRZ OUT NZ VSS rppd w=1u l=15.5u m=1 b=0
XC1 N1 NZ cap_cmim w=17.5u l=17.5u m=1
.ends
