** the auto-zeroed amplifier cut down, for the tests of checks/predict.py
.subckt autozero_amp VIN VREF CLK VOUT IBIAS VDD VSS
*.PININFO VIN:I VREF:I CLK:I IBIAS:I VOUT:O VDD:B VSS:B
xcore INPC INNC HOLDO HOLDR VOUT IBIAS BUFBIAS VDD VSS autozero_core
xbuf BUFOUT VREF BUFOUT BUFBIAS VDD VSS vref_buffer
XS4 INNC PHI1 BUFOUT VSS sg13_hv_nmos w=4.7u l=0.45u ng=1 m=1
XCH1 HOLDO VSS cap_cmim w=25.8u l=25.8u m=1
XR1_0 BUFOUT TAP VSS rppd w=1u l=30.87u m=1 b=0
XR1_1 BUFOUT TAP VSS rppd w=1u l=30.87u m=1 b=0
XR2_0 TAP R2_1 VSS rppd w=1u l=30.87u m=1 b=0
XR2_1 R2_1 VOUT VSS rppd w=1u l=30.87u m=1 b=0
.ends

.subckt autozero_core INP INN HOLDO HOLDR OUT IBIAS BUFBIAS VDD VSS
*.PININFO INP:I INN:I HOLDO:I HOLDR:I IBIAS:I OUT:O BUFBIAS:O VDD:B VSS:B
XMP1 N3 INN TAIL VDD sg13_hv_pmos w=340u l=1u ng=34 m=1
XMN6 OUT N1 VSS VSS sg13_hv_nmos w=33u l=2u ng=3 m=1
XC1 N1 NZ cap_cmim w=12.9u l=12.9u m=1
.ends

.subckt vref_buffer INN INP OUT IBIAS VDD VSS
*.PININFO INP:I INN:I IBIAS:I OUT:O VDD:B VSS:B
XMP1 N3 INN TAIL VDD sg13_hv_pmos w=200u l=1u ng=20 m=1
XMN7 OUT N1 VSS VSS sg13_hv_nmos w=12.24u l=0.5u ng=12 m=1
.ends
