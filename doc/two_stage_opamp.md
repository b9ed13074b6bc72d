# Two-stage op-amp

`two_stage_opamp` is a Miller-compensated two-stage op-amp in the 3.3 V devices of SG13G2. The first stage is a PMOS pair (MP1, MP2) with an NMOS mirror load (MN3, MN4). The second stage is a class-AB pair of common-source devices (MP6, MN7) whose gates are held apart by a floating class-AB control (MPC, MNC). Cc is five MIM units from the first stage's output N1 to a node NZ, and the nulling resistor RZ (rppd) joins NZ to OUT. A 10 uA reference current into IBIAS biases every current source.

The sizes below are gimsize's (`bin/gimsize size specs/two_stage_opamp.tcl`, procedure in `doc/sizing.md`), written into the schematic by `gimsize write`, and `gimsize check` holds the schematic to them in CI. They replace the first release's hand sizing, which came from ngspice operating points.

## Ports

| port | direction | meaning |
|---|---|---|
| INP, INN | in | non-inverting and inverting inputs |
| OUT | out | output |
| IBIAS | in | 10 uA reference current into the block |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Devices

All devices are `sg13_hv_nmos` and `sg13_hv_pmos`. NMOS bulks are at VSS and PMOS bulks at VDD. Currents are gimsize's predictions at tt.

| device | W / L (um) | ng | drain, gate, source | role |
|---|---|---|---|---|
| MP1, MP2 | 160 / 2 | 16 | N3, INN, TAIL and N1, INP, TAIL | input pair, 19 uA each |
| MP5 | 70.56 / 2 | 7 | TAIL, VBP, VDD | tail, 36 uA |
| MN3, MN4 | 11.16 / 6 | 2 | N3, N3, VSS and N1, N3, VSS | mirror load |
| MB1 | 4.02 / 2 | 2 | IBIAS, IBIAS, VSS | reference diode |
| MB2, MB3 | 4.02 / 2, 20.16 / 2 | 2 | VBP | PMOS bias line |
| MP8, MN9 | 20.16 / 2, 8.24 / 10 | 2 | N2 and N1 | current source into N2 and sink from N1, 10 uA (two units) |
| MP16, MN17 | 10.08 / 2, 4.12 / 10 | 1 | VBN | sink bias taken from the PMOS line, so that MP8 and MN9 track |
| MPC, MNC | 6.58 / 1, 1.53 / 1 | 1 | between N1 and N2 | floating class-AB control, 5 uA each side |
| MP10, MP11, MN12 | 5.26 / 0.5, 6.58 / 1, 2.01 / 2 | 1 | X1, VCP | gate bias of MPC |
| MN13, MN14, MP15 | 0.94 / 0.5, 1.53 / 1, 10.08 / 2 | 1 | Y1, VCN | gate bias of MNC |
| MP6 | 80 / 0.5 | 8 | OUT, N2, VDD | output, pull-up |
| MN7 | 18 / 0.5 | 3 | OUT, N1, VSS | output, pull-down |
| RZ | rppd, 1 / 14.08 | | OUT, NZ | nulling resistor |
| C1 to C5 | cmim, 17.5 / 17.5 | | N1 (top plate), NZ | Cc, 2.31 pF at tt |

The translinear loops VDD, MP10, MP11 against VDD, MP6, MPC and VSS, MN13, MN14 against VSS, MN7, MNC set the quiescent output current. MP10 and MN13 are single fingers sized at their own width to carry one unit of 5 uA at the gate voltage at which MP6 and MN7 carry the idle current, so the output idles near 88 uA.

A signal current into N1 moves N1 and N2 together, because MP8 feeds N2 a fixed current and the floating pair passes it on to N1. The floating pair carries 10 uA, 5 uA each side, and its conductance at N2 against MP6's gate capacitance puts a pole there that the sizing's network counts.

## Sizing

gimsize sizes the block at the corners that bind, and `doc/sizing.md` gives the procedure and the design choices. In short:

- **GBW at slow_hot.** Cc is five MIM units, 2.54 pF at the capacitor corner wcs. gm1 is sized 10% above 2 pi 10 MHz Cc, 176 uS, and the pair then runs at gm/ID 12.5 at tt. The tail is seven units of 5 uA, the count whose pair gm/ID comes nearest the design's 10.5 at slow_hot.
- **Phase margin at fast_cold and the crossings.** The output devices are wide enough to put the second pole at twice gm1/(2 pi Cc) (56 MHz, gm6 + gm7 of 1.9 mS), and RZ puts the left-half-plane zero at 0.49 of that pole. Of the zero's places from 0.3 to 1 of the pole, that one gave the largest least margin over the three corners and nine crossings at 125 C with bcs passives, with the gain above the zero at 0.80 or less. The least is 69.0 degrees predicted at ss, 3.0 V, 125 C, bcs (70.0 degrees on the extracted netlist). The class-AB control runs at two units so that MNC is 1.53 um wide, because at one unit its narrow finger took the margin at that crossing to 65.7 degrees. Above the zero the open-loop gain flattens near gm1 (RZ - 1/gm_out), so the unity-gain frequency is above gm1/(2 pi Cc), and the prediction takes it from the whole network, mirror pole and N2 pole included.
- **Gain.** The mirror's length (6 um) and MN9's (10 um) keep the first stage's output conductance low. MN9 sinks 5 uA from N1, so its gds counts.
- **Slew rate.** The tail current charges Cc: 36 uA over 2.31 pF at tt. The output stage is class AB, so it does not limit the slew into 5 pF.
- **Swing.** At fast_cold the output must reach 3.3 V into 10 kOhm to 1.65 V, which needs 165 uA of pull-up, and 0.3 V needs 135 uA of pull-down. The sizing makes each output device carry 1.5 times that at 0.3 V across it and 1.2 V of gate drive at every corner. The idle current, not the swing, set their width here.
- **Offset.** Each matched pair adds sqrt(2) Avt / sqrt(W L) times gm/gm1 at the input, with the kit's mismatch parameters (4.5 mV um for the hv PMOS, 7 mV um for the hv NMOS) and the current-factor term. The sum is 0.65 mV, 1.9 mV at 3 sigma, against the 3 mV row, and the mirror and the pair are the largest terms. The sink MN9 and the source MP8 carry equal currents, because any difference flows into N1 and reads as an offset of (I8 - I9)/gm1. MN9 takes its bias from the PMOS line through MP16 and MN17, so MP8 and MN9 follow the same bias.
- **Supply current.** The reference, the bias line, the tail, the unit sources, the two stacks and the output stage add to 171 uA predicted at every corner (168 to 170 uA extracted), leaving 30 uA to the 200 uA row.

## Predicted and measured figures

Predicted figures are gimsize's (`build/sizing/two_stage_opamp.predict`). Measured figures come from `signoff run signoff/two_stage_opamp.toml` on the extracted layout with wiring R and C (`parasitics = "rc"`), as written to `build/signoff/two_stage_opamp/spec/values.csv` by the run of this release's commit. Every row holds at every corner, and the run ends in SIGNOFF PASS. `checks/predict.py` holds the two within 25% and also against the schematic's own ngspice runs (`doc/sizing.md`).

| figure | limit | tt predicted | tt measured | slow_hot predicted | slow_hot measured | fast_cold predicted | fast_cold measured |
|---|---|---|---|---|---|---|---|
| idd_ua | at most 200 | 171.4 | 169.6 | 171.2 | 170.0 | 170.7 | 168.0 |
| gain_db | at least 70 | 91.38 | 91.59 | 89.61 | 89.80 | 91.99 | 91.95 |
| gbw_mhz (predicted: unity-gain frequency of the network) | at least 10 | 18.02 | 18.08 | 12.68 | 12.42 | 25.06 | 23.74 |
| pm_deg | at least 60 | 79.5 | 79.3 | 81.6 | 82.3 | 71.0 | 72.9 |
| cmrr_db | at least 70 | | 86.9 | | 84.7 | | 87.4 |
| psrr_db | at least 60 | | 77.8 | | 74.6 | | 79.3 |
| slew_v_us | at least 5 | 15.8 | 14.6 | 14.1 | 13.0 | 17.9 | 16.5 |
| low_v | at most 0.3 | | 0.092 | | 0.117 | | 0.077 |
| high_headroom_v | at most 0.3 | | 0.045 | | 0.053 | | 0.041 |
| vn_10k_nv (stretch) | at most 40 | 28.5 | 28.5 | 36.0 | 36.5 | 22.2 | 23.0 |

| figure | limit | predicted | measured |
|---|---|---|---|
| vos_mv at tt, 40 samples | -3 to 3 | sigma 0.65, so 3 sigma 1.9 | mean - 3 sigma -1.96, mean + 3 sigma 1.86 |
| area_um2 (stretch) | at most 10000 | | 7526 |

The measured margin at fast_cold, 72.9 degrees, is the corner with the least room; at the crossings of 125 C and bcs passives the extracted netlist gives 70.0 to 71.2 degrees (`sizing/crossing_margins.py`). The 40 samples of the offset row give a sigma of 0.64 mV against the predicted 0.65 mV, and 200 samples of the schematic gave 0.79 mV (`doc/sizing.md`). The noise at slow_hot, 36.5 nV/rtHz, leaves 9% to the stretch row; it rose with the control's second unit.

The swing, CMRR and PSRR rows are not predicted. The swing rows follow from the output devices' drive, at least 1.5 times the current that each end of the swing needs, so the figures are set by the gain loss of the output devices leaving saturation rather than by their current.
