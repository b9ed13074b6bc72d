# Two-stage op-amp

`two_stage_opamp` is a Miller-compensated two-stage op-amp in the 3.3 V devices of SG13G2. The first stage is a PMOS pair (MP1, MP2) with an NMOS mirror load (MN3, MN4). The second stage is a class-AB pair of common-source devices (MP6, MN7) whose gates are held apart by a floating class-AB control (MPC, MNC). Cc is five MIM units from the first stage's output N1 to a node NZ, and the nulling resistor RZ (rppd) joins NZ to OUT. A 10 uA reference current into IBIAS biases every current source.

The sizes below were found by hand from ngspice operating points of the kit's devices. gimsize will size the block from its gm/ID tables in a later release, and `gimsize check` will then hold the schematic to that sizing.

## Ports

| port | direction | meaning |
|---|---|---|
| INP, INN | in | non-inverting and inverting inputs |
| OUT | out | output |
| IBIAS | in | 10 uA reference current into the block |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Devices

All devices are `sg13_hv_nmos` and `sg13_hv_pmos`. NMOS bulks are at VSS and PMOS bulks at VDD.

| device | W / L (um) | ng | drain, gate, source | role |
|---|---|---|---|---|
| MP1, MP2 | 160 / 2 | 16 | N3, INN, TAIL and N1, INP, TAIL | input pair, 15.6 uA each |
| MP5 | 60 / 2 | 6 | TAIL, VBP, VDD | tail, 31 uA |
| MN3, MN4 | 8 / 6 | 2 | N3, N3, VSS and N1, N3, VSS | mirror load |
| MB1 | 4 / 2 | 2 | IBIAS, IBIAS, VSS | reference diode |
| MB2, MB3 | 4 / 2, 20 / 2 | 2 | VBP | PMOS bias line |
| MP8, MN9 | 10 / 2, 4 / 10 | 1 | N2 and N1 | current source into N2 and sink from N1, 5 uA |
| MP16, MN17 | 10 / 2, 4 / 10 | 1 | VBN | sink bias taken from the PMOS line, so that MP8 and MN9 track |
| MPC, MNC | 2 / 1 | 1 | between N1 and N2 | floating class-AB control |
| MP10, MP11, MN12 | 4 / 0.5, 4 / 1, 2 / 2 | 1 | X1, VCP | gate bias of MPC |
| MN13, MN14, MP15 | 0.8 / 0.5, 4 / 1, 10 / 2 | 1 | Y1, VCN | gate bias of MNC |
| MP6 | 60 / 0.5 | 6 | OUT, N2, VDD | output, pull-up |
| MN7 | 12 / 0.5 | 2 | OUT, N1, VSS | output, pull-down |
| RZ | rppd, 1 / 15.5 | | OUT, NZ | nulling resistor, 4.06 kOhm at tt |
| C1 to C5 | cmim, 17.5 / 17.5 | | N1 (top plate), NZ | Cc, 2.31 pF at tt |

The translinear loops VDD, MP10, MP11 against VDD, MP6, MPC and VSS, MN13, MN14 against VSS, MN7, MNC set the quiescent output current. MP10 is 1/15 of MP6 and MN13 1/15 of MN7, and each stack carries 5 uA, so the output idles near 80 uA.

A signal current into N1 moves N1 and N2 together, because MP8 feeds N2 a fixed current and the floating pair passes it on to N1. The floating pair carries 5 uA, and its conductance at N2 (about 47 uS at tt) against MP6's gate capacitance (84 fF) puts the N2 pole near 80 MHz.

## Sizing

The operating points come from `sizing/two_stage_opamp_op.spice`, a unity-gain buffer at 1.65 V with 5 pF, run at the three corners of the specification by `sizing/corners.sh sizing/two_stage_opamp_op.spice build/sizing`. The output devices' drive comes from `sizing/two_stage_opamp_output.spice`, run the same way. The capacitor and resistor corners follow the specification: wcs at slow_hot (Cc 10% high, RZ 10% high) and bcs at fast_cold.

### GBW at slow_hot

gm1/(2 pi Cc) must stay above 10 MHz at ss and 125 C with Cc 10% high. A PMOS pair of 160/2 um at 15.4 uA gives gm1 = 163 uS there (gm/ID 10.6), and five MIM units of 0.46 pF give 2.54 pF at wcs, so gm1/(2 pi Cc) = 10.2 MHz. The tail current (31 uA, three times the reference) and the five units of Cc were chosen together for this row and the margin row below.

### Phase margin at fast_cold

The second pole is

p2 = gm_out Cc / (C1 CL + Cc (C1 + CL)),

with gm_out = gm6 + gm7, because both output devices carry signal, and C1 = 133 fF at N1 (the drains of MP2, MN4, MN9, MPC and MNC and the gate of MN7). At fast_cold gm_out = 1.56 mS, so p2 = 46 MHz against gm1/(2 pi Cc) = 19 MHz. RZ places a left-half-plane zero at 1/(2 pi Cc (RZ - 1/gm_out)), about 26 MHz at fast_cold. The mirror pole gm3/C3 (MN3 and MN4 gates and the drains on N3, 30 MHz at fast_cold, with its zero at twice that) and the N2 pole on half of gm_out (91 MHz) are counted too.

Above the zero, RZ takes over from Cc and the open-loop gain flattens near gm1 (RZ - 1/gm_out), which is 0.7 to 0.8. The unity-gain frequency therefore moves a long way for a small change in that level, and the hand model puts it 18 to 28% below ngspice. The hand model gives 83 to 86 degrees of margin; ngspice gives 69 to 85, least at fast_cold, so the margin row is judged on the simulation.

### Gain

A1 = gm1 / (gds2 + gds4 + gds9) and A2 = (gm6 + gm7) / (gds6 + gds7). At tt, A1 = 55.7 dB and A2 = 38.8 dB. The mirror's length (6 um) and MN9's (10 um) keep the first stage's output conductance low. MN9 sinks 5 uA from N1, so its gds counts in A1.

### Slew rate

The tail current charges Cc: 31.3 uA / 2.31 pF = 13.5 V/us at tt, 12.1 at slow_hot. The output stage is class AB, so it does not limit the slew into 5 pF.

### Swing

At fast_cold the output must reach 3.3 V into 10 kOhm to 1.65 V, which needs 165 uA of pull-up, and 0.3 V needs 135 uA of pull-down. N1 can swing from about 0.3 V to 2.4 V, and N2 follows it, so each output device sees a gate drive well above 1.2 V at the ends of the swing. With 0.3 V across it and 1.2 V of gate drive, MP6 sources 448 to 687 uA and MN7 sinks 253 to 592 uA over the three corners (`sizing/two_stage_opamp_output.spice`), at least 1.5 times what the rows need. The quiescent output current therefore stays near 80 uA.

### Offset

The kit's mismatch file gives Avt = 4.5 mV um for the hv PMOS and 7 mV um for the hv NMOS. Referred to the input, each pair of matched devices adds sqrt(2) Avt / sqrt(W L) times gm/gm1:

| pair | sigma of Vt (mV) | gm / gm1 | at the input (mV) |
|---|---|---|---|
| MP1, MP2 (160 x 2) | 0.252 | 1 | 0.356 |
| MN3, MN4 (8 x 6) | 1.010 | 0.307 | 0.439 |
| MP8, MP16 (10 x 2) | 1.006 | 0.173 | 0.246 |
| MN9, MN17 (4 x 10) | 1.107 | 0.098 | 0.153 |
| sum of squares | | | 0.635 |

That is 1.9 mV at 3 sigma, against the 3 mV row. The sink MN9 and the source MP8 must carry equal currents, because any difference flows into N1 and reads as an offset of (I8 - I9)/gm1. An earlier cut biased MN9 straight from IBIAS, which let VDD reach N1 through MB2's output conductance and cost PSRR. MN9 now takes its bias from the PMOS line through MP16 and MN17, so MP8 and MN9 follow the same bias, and MN9 and MN17 are long (10 um) to keep their share of the offset small.

### Supply current

The reference (10 uA), the PMOS bias line (10 uA), the tail (31 uA), MP8 and MP16 (10 uA), the two stacks (10 uA) and the output stage (80 uA) add to about 153 uA at every corner, because every current is mirrored from IBIAS. That leaves 47 uA to the 200 uA row at fast_cold.

## Predicted and measured figures

Predicted figures are the hand calculation above, from `build/sizing/two_stage_opamp_op_CORNER.out`. Measured figures come from `signoff run signoff/two_stage_opamp.toml` on the extracted layout with wiring R and C (`parasitics = "rc"`), as written to `build/signoff/two_stage_opamp/spec/values.csv` by the run of this release's commit. Every row holds at every corner, and the run ends in SIGNOFF PASS.

| figure | limit | tt predicted | tt measured | slow_hot predicted | slow_hot measured | fast_cold predicted | fast_cold measured |
|---|---|---|---|---|---|---|---|
| idd_ua | at most 200 | 153 | 152.8 | 152 | 151.6 | 153 | 152.4 |
| gain_db | at least 70 | 94.6 | 95.6 | 93.0 | 93.8 | 94.9 | 95.9 |
| gbw_mhz | at least 10 | 14.7 | 19.6 | 10.4 | 12.7 | 19.0 | 26.4 |
| pm_deg | at least 60 | 86 | 78.7 | 86 | 84.7 | 83 | 68.8 |
| cmrr_db | at least 70 | | 86.8 | | 84.7 | | 87.1 |
| psrr_db | at least 60 | | 83.4 | | 79.5 | | 85.8 |
| slew_v_us | at least 5 | 13.5 | 12.8 | 12.1 | 11.4 | 15.3 | 14.4 |
| low_v | at most 0.3 | | 0.105 | | 0.135 | | 0.088 |
| high_headroom_v | at most 0.3 | | 0.044 | | 0.054 | | 0.039 |
| vn_10k_nv (stretch) | at most 40 | | 25.1 | | 32.1 | | 20.2 |

| figure | limit | predicted | measured |
|---|---|---|---|
| vos_mv at tt, 40 samples | -3 to 3 | sigma 0.64, so 3 sigma 1.9 | mean - 3 sigma -1.77, mean + 3 sigma 1.66 |
| area_um2 (stretch) | at most 10000 | | 6776 |

The hand model is 18 to 28% low on the unity-gain frequency, for the reason given under "Phase margin at fast_cold", and 14 degrees high on the margin at fast_cold. The measured margin at fast_cold, 68.8 degrees, is the one with the least room.

The swing, CMRR, PSRR and noise rows were not predicted by hand. The swing rows follow from the output devices' drive, which is at least 1.5 times the current that each end of the swing needs, so the figures are set by the gain loss of the output devices leaving saturation rather than by their current.
