** two_stage_opamp with odd finger counts and three Cc units, for the layout tests
.subckt two_stage_opamp INN INP OUT IBIAS VDD VSS
*.PININFO INP:I INN:I IBIAS:I OUT:O VDD:B VSS:B
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMB2 VBP IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=3 m=1
XMN12 VCP IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMN17 VBN VBN VSS VSS sg13_hv_nmos w=8u l=10u ng=2 m=1
XMN9 N1 VBN VSS VSS sg13_hv_nmos w=8u l=10u ng=2 m=1
XMN3 N3 N3 VSS VSS sg13_hv_nmos w=12u l=6u ng=6 m=1
XMN4 N1 N3 VSS VSS sg13_hv_nmos w=12u l=6u ng=6 m=1
XMN13 Y1 Y1 VSS VSS sg13_hv_nmos w=0.8u l=0.5u ng=1 m=1
XMN14 VCN VCN Y1 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMNC N2 VCN N1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMN7 OUT N1 VSS VSS sg13_hv_nmos w=30u l=0.5u ng=5 m=1
XMB3 VBP VBP VDD VDD sg13_hv_pmos w=30u l=2u ng=3 m=1
XMP5 TAIL VBP VDD VDD sg13_hv_pmos w=50u l=2u ng=5 m=1
XMP1 N3 INN TAIL VDD sg13_hv_pmos w=80u l=3u ng=8 m=1
XMP2 N1 INP TAIL VDD sg13_hv_pmos w=80u l=3u ng=8 m=1
XMP8 N2 VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
XMP16 VBN VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
XMP15 VCN VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1
XMP10 X1 X1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP11 VCP VCP X1 VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPC N1 VCP N2 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP6 OUT N2 VDD VDD sg13_hv_pmos w=30u l=0.5u ng=3 m=1
XRZ OUT NZ VSS rppd w=1u l=20u m=1 b=0
XC1 N1 NZ cap_cmim w=17.5u l=17.5u m=1
XC2 N1 NZ cap_cmim w=17.5u l=17.5u m=1
XC3 N1 NZ cap_cmim w=17.5u l=17.5u m=1
.ends
