** the auto-zeroed amplifier cut down to its core's ports and its feedback units, for the tests of checks/autozero.py
.subckt autozero_amp VIN VREF CLK VOUT IBIAS VDD VSS
*.PININFO VIN:I VREF:I CLK:I IBIAS:I VOUT:O VDD:B VSS:B
xcore INPC INNC HOLDO HOLDR VOUT IBIAS BUFBIAS VDD VSS autozero_core
XS5 HOLDO PHI1E VOUT VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XCH1 HOLDO VSS cap_cmim w=25.8u l=25.8u m=1
XR1_0 BUFOUT TAP VSS rppd w=1u l=30.87u m=1 b=0
XR1_1 BUFOUT TAP VSS rppd w=1u l=30.87u m=1 b=0
XR2_0 TAP R2_1 VSS rppd w=1u l=30.87u m=1 b=0
XR2_1 R2_1 R2_2 VSS rppd w=1u l=30.87u m=1 b=0
XR2_2 R2_2 VOUT VSS rppd w=1u
+ l=30.87u m=1 b=0
.ends

.subckt autozero_core INP INN HOLDO HOLDR OUT IBIAS BUFBIAS VDD VSS
*.PININFO INP:I INN:I HOLDO:I HOLDR:I IBIAS:I OUT:O BUFBIAS:O VDD:B VSS:B
XMP2 N1 INP TAIL VDD sg13_hv_pmos w=340u l=1u ng=34 m=1
XRZ OUT NZ VSS rppd w=1u l=11.57u m=1 b=0
.ends
