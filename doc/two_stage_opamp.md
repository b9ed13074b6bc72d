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
| MN3, MN4 | 11 / 6 | 2 | N3, N3, VSS and N1, N3, VSS | mirror load |
| MB1 | 3.98 / 2 | 2 | IBIAS, IBIAS, VSS | reference diode |
| MB2, MB3 | 3.98 / 2, 20.16 / 2 | 2 | VBP | PMOS bias line |
| MP8, MN9 | 10.08 / 2, 4 / 10 | 1 | N2 and N1 | current source into N2 and sink from N1, 5 uA |
| MP16, MN17 | 10.08 / 2, 4 / 10 | 1 | VBN | sink bias taken from the PMOS line, so that MP8 and MN9 track |
| MPC, MNC | 3.31 / 1, 0.89 / 1 | 1 | between N1 and N2 | floating class-AB control |
| MP10, MP11, MN12 | 4.67 / 0.5, 6.62 / 1, 1.99 / 2 | 1 | X1, VCP | gate bias of MPC |
| MN13, MN14, MP15 | 1.2 / 0.5, 1.78 / 1, 10.08 / 2 | 1 | Y1, VCN | gate bias of MNC |
| MP6 | 70 / 0.5 | 7 | OUT, N2, VDD | output, pull-up |
| MN7 | 18 / 0.5 | 3 | OUT, N1, VSS | output, pull-down |
| RZ | rppd, 1 / 13.86 | | OUT, NZ | nulling resistor |
| C1 to C5 | cmim, 17.5 / 17.5 | | N1 (top plate), NZ | Cc, 2.31 pF at tt |

The translinear loops VDD, MP10, MP11 against VDD, MP6, MPC and VSS, MN13, MN14 against VSS, MN7, MNC set the quiescent output current. MP10 is 1/15 of MP6 and MN13 1/15 of MN7, and each stack carries 5 uA, so the output idles near 86 uA.

A signal current into N1 moves N1 and N2 together, because MP8 feeds N2 a fixed current and the floating pair passes it on to N1. The floating pair carries 5 uA, and its conductance at N2 against MP6's gate capacitance puts a pole there that the sizing's network counts.

## Sizing

gimsize sizes the block at the corners that bind, and `doc/sizing.md` gives the procedure and the design choices. In short:

- **GBW at slow_hot.** Cc is five MIM units, 2.54 pF at the capacitor corner wcs. gm1 is sized 10% above 2 pi 10 MHz Cc, 176 uS, and the pair then runs at gm/ID 11.7 at tt. The tail is seven units of 5 uA, the count whose pair gm/ID comes nearest the design's 10.5 at slow_hot.
- **Phase margin at fast_cold.** The output devices are wide enough to put the second pole at twice gm1/(2 pi Cc) (56 MHz, gm6 + gm7 of 1.9 mS), and RZ puts the left-half-plane zero at half that pole. Of the zero's places from 0.3 to 1 of the pole, that one gave the largest least margin, with the gain above the zero at 0.73 or less. Above the zero the open-loop gain flattens near gm1 (RZ - 1/gm_out), so the unity-gain frequency is 9 to 15% above gm1/(2 pi Cc), and the prediction takes it from the whole network, mirror pole and N2 pole included.
- **Gain.** The mirror's length (6 um) and MN9's (10 um) keep the first stage's output conductance low. MN9 sinks 5 uA from N1, so its gds counts.
- **Slew rate.** The tail current charges Cc: 36 uA over 2.31 pF at tt. The output stage is class AB, so it does not limit the slew into 5 pF.
- **Swing.** At fast_cold the output must reach 3.3 V into 10 kOhm to 1.65 V, which needs 165 uA of pull-up, and 0.3 V needs 135 uA of pull-down. The sizing makes each output device carry 1.5 times that at 0.3 V across it and 1.2 V of gate drive at every corner. The idle current, not the swing, set their width here.
- **Offset.** Each matched pair adds sqrt(2) Avt / sqrt(W L) times gm/gm1 at the input, with the kit's mismatch parameters (4.5 mV um for the hv PMOS, 7 mV um for the hv NMOS) and the current-factor term. The sum is 0.63 mV, 1.9 mV at 3 sigma, against the 3 mV row; the mirror (0.44 mV) and the pair (0.36 mV) are the largest terms. The sink MN9 and the source MP8 carry equal currents, because any difference flows into N1 and reads as an offset of (I8 - I9)/gm1. MN9 takes its bias from the PMOS line through MP16 and MN17, so MP8 and MN9 follow the same bias.
- **Supply current.** The reference, the bias line, the tail, three unit sources, the two stacks and the output stage add to 159 to 170 uA, leaving 30 uA to the 200 uA row at fast_cold.

## Predicted and measured figures

Predicted figures are gimsize's (`build/sizing/two_stage_opamp.predict`). Measured figures come from `signoff run signoff/two_stage_opamp.toml` on the extracted layout with wiring R and C (`parasitics = "rc"`), as written to `build/signoff/two_stage_opamp/spec/values.csv` by the run of this release's commit. Every row holds at every corner, and the run ends in SIGNOFF PASS. `checks/predict.py` holds the two within 25% and also against the schematic's own ngspice runs (`doc/sizing.md`).

| figure | limit | tt predicted | tt measured | slow_hot predicted | slow_hot measured | fast_cold predicted | fast_cold measured |
|---|---|---|---|---|---|---|---|
| idd_ua | at most 200 | 163.7 | 162.1 | 158.7 | 158.1 | 170.2 | 167.8 |
| gain_db | at least 70 | 93.07 | 93.31 | 91.24 | 91.19 | 93.63 | 94.20 |
| gbw_mhz (predicted: unity-gain frequency of the network) | at least 10 | 17.55 | 18.62 | 12.30 | 12.50 | 23.66 | 25.67 |
| pm_deg | at least 60 | 76.2 | 76.1 | 78.4 | 78.7 | 69.5 | 70.4 |
| cmrr_db | at least 70 | | 86.7 | | 84.7 | | 87.2 |
| psrr_db | at least 60 | | 84.4 | | 80.4 | | 86.6 |
| slew_v_us | at least 5 | 15.7 | 14.7 | 14.1 | 13.1 | 17.7 | 16.6 |
| low_v | at most 0.3 | | 0.088 | | 0.114 | | 0.074 |
| high_headroom_v | at most 0.3 | | 0.039 | | 0.047 | | 0.036 |
| vn_10k_nv (stretch) | at most 40 | 23.5 | 24.1 | 29.5 | 30.8 | 18.8 | 19.4 |

| figure | limit | predicted | measured |
|---|---|---|---|
| vos_mv at tt, 40 samples | -3 to 3 | sigma 0.63, so 3 sigma 1.9 | mean - 3 sigma -1.78, mean + 3 sigma 1.16 |
| area_um2 (stretch) | at most 10000 | | 6825 |

The measured margin at fast_cold, 70.4 degrees, is the one with the least room. The 40 samples of the offset row give a sigma of 0.49 mV, inside the 99% interval that 40 samples leave around the predicted 0.63 mV; 200 samples of the schematic gave 0.63 mV.

The swing, CMRR and PSRR rows are not predicted. The swing rows follow from the output devices' drive, at least 1.5 times the current that each end of the swing needs, so the figures are set by the gain loss of the output devices leaving saturation rather than by their current.
