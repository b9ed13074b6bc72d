# Sizing from the tables

`gimsize size specs/two_stage_opamp.tcl` sizes every device of the two-stage op-amp from the gm/ID tables, writes `build/sizing/two_stage_opamp.sizes` and `build/sizing/two_stage_opamp.predict`, and prints a report of the devices and of the predicted figures at each corner against the limits (`gimsize --out DIR size` writes the two files to DIR instead). `gimsize write build/sizing/two_stage_opamp.sizes` then sets W, L and ng in `design/two_stage_opamp.sch`, and `gimsize check specs/two_stage_opamp.tcl` sizes again and fails where the committed schematic differs by more than 1%. The op-amp signed off in this release is the one that gimsize sized (`doc/two_stage_opamp.md`).

In xschem, the menu entry gimsize > Size from specification sizes the open schematic from `specs/NAME.tcl` and reloads it. It refuses a schematic with unsaved changes.

## The specification file

A specification file is a Tcl script, run in a safe interpreter that knows only the commands below. The rows and their limits come from the locked limits file by name, so no limit is typed twice. A block without a limits file of its own, such as the VREF buffer of the auto-zeroed amplifier, gives its corners and limits in the file.

| command | example | meaning |
|---|---|---|
| `block` | `block two_stage_opamp` | the cell, which must match the sizes file and the schematic |
| `topology` | `topology two_stage` | the sizing procedure |
| `schematic` | `schematic design/two_stage_opamp.sch` | the schematic that `gimsize write` and `gimsize check` use |
| `limits` | `limits signoff/two_stage_opamp.limits.toml` | the locked specification: corners and rows |
| `corner` | `corner slow_hot process ss vdd 3.0 temp 125 res wcs cap wcs` | a corner, where there is no limits file |
| `condition` | `condition load 5p`, `condition swing_load 10k 1.65`, `condition common_mode 1.65`, `condition bias 10u` | the conditions of the rows |
| `row` | `row noise noise at 10k` | a figure that the sizing meets, from the limits file's row of that name |
| `limit` | `limit output_impedance max 200 Ohm up_to 1meg` | a figure given in the file |
| `input_load` | `input_load INN 0.5p` | a capacitance on an input, counted on the output in unity gain |
| `supply_budget` | `supply_budget 50u` | the current that the block may draw at every corner |
| `design` | `design pair {l 2 gmid 10.5 finger 10 step 4 corner slow_hot}` | the choices of one device group |

The figures are gain, gbw, phase_margin, slew, supply, swing_low, swing_high, offset, noise and output_impedance. Values take SPICE suffixes.

## Design choices

These are the decisions that a designer makes before sizing. The values are those of `specs/two_stage_opamp.tcl`.

| group | devices | choices |
|---|---|---|
| bias | all current sources | a unit of 5 uA, one finger of a mirror |
| reference | MB1, MB2, MN12 | L 2 um, gm/ID 6 at tt |
| source | MB3, MP5, MP8, MP16, MP15 | L 2 um, gm/ID 7 at tt, one unit a finger |
| sink | MN17, MN9 | L 10 um, gm/ID 4 at tt |
| pair | MP1, MP2 | L 2 um, gm/ID 10.5 at slow_hot, 10 um fingers in steps of 4 |
| mirror | MN3, MN4 | L 6 um, gm/ID 4.5 at tt, two fingers |
| control | MPC, MNC, MP11, MN14 | L 1 um, gm/ID 8 at tt, two units through MPC and MNC |
| output | MP6, MN7, MP10, MN13 | L 0.5 um, gm/ID 8 at tt (16 at most), class-AB ratio 15, fingers of 10 um (MP6) and 6 um (MN7), 1.5 times the swing current at 1.2 V of gate drive |
| compensation | C1 to C5, RZ | five MIM units of 17.5 um, rppd 1 um wide, gm1 10% above the GBW row, tail 1.5 times the slew row's current, second pole at twice gm1/(2 pi Cc), gain above the zero at most 0.8, margin aim 68 degrees at the corners and the crossings, GBW at slow_hot and second pole at fast_cold |
| offset | | 3 sigma 1.3 times inside the row, at tt |

Two units through the control keep the pole at N2, which MPC's and MNC's gm set against MP6's gate capacitance, above the crossing at fast_cold. At one unit, MNC sized at its own finger width (0.69 um) left 66.6 degrees at fast_cold.

The margin aim of 68 degrees is 8 above the row, for the extracted wiring and the corners that a review adds. The finger arrays of the layout share finger width and L between the devices of a group (the bias line MP16, MB3, MP5 and MP8, for instance), so a group gets one finger width.

## Procedure

The sizing runs three passes. Each pass sizes every device at a bias point, and the next pass takes each device's VDS and VSB from the operating point that the pass before reached.

1. The unit current gives the finger width of the reference, source and sink groups from the current density at their gm/ID and L, at that finger's own width (see below).
2. Cc is five units at the GBW corner (slow_hot, cap wcs, 10% high). gm1 = 2 pi GBW Cc with the margin, and the tail takes the whole number of units whose pair gm/ID comes nearest the design's, but no fewer than the slew row needs. The pair's W comes from the current density at that gm/ID at its corner, in steps of four 10 um fingers, so that the layout's common centroid holds.
3. The mirror's W comes from the current density at its gm/ID, and the class-AB control devices from their share of the control units at theirs, MP11 and MN14 from a whole unit at the same gm/ID.
4. The output devices take the widest of three widths: the idle current (15 units through the translinear loops) at the design's gm/ID, the gm/ID at which gm6 + gm7 puts the second pole at twice gm1/(2 pi Cc) at fast_cold (with N1's capacitance and the load of the pass before), and the swing currents at VDS 0.3 V and 1.2 V of gate drive at every corner, with the current density of their own fingers (10 um for MP6, 6 um for MN7). MP10 and MN13 are single fingers that carry one unit at the VGS and VDS at which their output device carries the idle current. Where the output is matched (`match 1`, the VREF buffer), each output finger is as wide as its stack device instead.
5. RZ puts the left-half-plane zero at a fraction of the second pole. From 0.3 to 1 in steps of 0.05, and then in steps of 0.01 around the best of them, the tool takes the fraction with the largest least phase margin over the three corners and the crossings (below), as long as the gain above the zero, gm1 (RZ - 1/gm_out), stays at 0.8 or less at every corner. The least margin has one peak over the fraction, so the coarse steps stop after two falls in a row. Where the gain above the zero binds, the margin falls by about 0.4 degrees for each 0.01 of the fraction, which is why the finer steps are taken.
6. The offset sigma must fit the row with its margin. The largest term is enlarged until it does: the pair by four more fingers, the mirror by a longer L at the same gm/ID.
7. If the unity-gain frequency of the whole transfer function misses the GBW row at slow_hot, gm1's margin rises by 10% and the block is sized again.
8. If the least margin over the corners and the crossings is below the aim, the second pole's multiple rises by 10% and the block is sized again, so that the output devices take a higher gm/ID and the zero can sit lower under the same gain above it. A round that lowers the least margin (wider output devices load N1 more than their gm gains) is undone and ends the search. Steps 7 and 8 share five rounds.

The sizing then predicts every corner and crossing and refuses the specification where a prediction misses a row or the margin aim. The refusal lists every miss, each with its figure at the corner or crossing where it misses, so a specification refused for its margin also names its supply or any other row that misses. The whole report follows, with every figure at every corner. A fraction that no RZ keeps below the gain above the zero is such a miss too (`phase_margin (gain above the zero)`). A tail current that alone takes the supply over its row is refused before the rest is sized.

### The margin at the crossings

The corners of a limits file pair their extremes. slow_hot has slow devices at 125 C and 3.0 V with wcs passives (high RZ and Cc), and fast_cold has fast devices at -40 C and 3.6 V with bcs passives. The margin is least where low Cc and RZ meet hot devices, a pairing that no corner holds. bcs passives lower Cc, which raises the unity-gain frequency, and lower RZ, which takes the zero up. At 125 C gm_out falls, so 1/gm_out rises and takes the zero, at 1/(2 pi Cc (RZ - 1/gm_out)), further up. The op-amp of the previous release was sized for 68 degrees at fast_cold (70.4 degrees extracted there) and fell to 66.0 degrees extracted at ss, 3.0 V, 125 C with bcs passives.

The sizing therefore also predicts gain, unity-gain frequency and margin at crossings of the span of the corners, that is, of the processes, supplies, temperatures and passive corners that the corners have. It takes every process and every supply at the hottest temperature, with the passive corner whose Cc unit is smallest (bcs). For the op-amp these are nine crossings, named like `ss_3.0V_125C_bcs`, and a crossing that is one of the corners is left out. The aim holds at the crossings as at the corners, unless the specification gives the crossings an aim of their own (`crossing_pm` in the compensation group).

The set comes from `tclsh sizing/margin_crossings.tcl SPEC`, which sizes a block and predicts its margin at all 81 crossings of its span. On the previous release's sizes (predicted with this release's operating point), the nine crossings at 125 C with bcs passives had the nine least margins of the 81, 65.5 to 67.1 degrees. The least of the others was 68.2 degrees (ff, 3.0 V, 27 C, bcs), and every crossing with typ or wcs passives had 72.3 degrees or more. Process and supply moved the margin at 125 C by 1.6 degrees at most and not in step. For the op-amp 3.3 V gave the most margin, and for the VREF buffer the least, so every process and supply is kept. On this release's sizes the same run gives the table below.

| where | op-amp, previous sizes | op-amp, this sizing | VREF buffer, this sizing |
|---|---|---|---|
| least of the nine crossings | 65.54 (tt, 3.0 V) | 69.00 (ss, 3.0 V) | 55.05 (ss, 3.0 V) |
| ss, 3.0 V, 125 C, bcs | 65.57 | 69.00 | 55.05 |
| most of the nine crossings | 67.09 | 70.31 (ff, 3.6 V) | 57.31 (ff, 3.3 V) |

The first column is the sweep of the previous release's sizes (`/tmp/margin`), the other two are from `make sizing` on this release's tables and code (the report of `bin/gimsize size`). The op-amp holds its aim at the crossings with the class-AB control at two units (next section) and the output at gm/ID 9.9 for the second pole, with the zero at 0.49 of the second pole (RZ 14.08 um). On the extracted netlist that signoff wrote for this release, `build/venv/bin/python sizing/crossing_margins.py build/signoff/two_stage_opamp/netlists/two_stage_opamp.spice RUNDIR` gave 70.03 degrees at ss, 3.0 V, 125 C, bcs, the least of the nine (70.03 to 71.22), where the review found 66.0 degrees on the previous release.

Each pair of process and temperature needs its two tables, so `make tables` (`gimsize::grid::sizing`) also builds tt and ff at 125 C, ten tables in place of six.

The pair's tail node is solved by secant steps. The tail sets the pair's VSB, and at ss and -40 C the pair's VSG moves back by about 0.6 of each step of the tail, so the five plain passes of the earlier release swung about the solution and left MP1 and MP2 about 20% apart there. At the three corners the change moved the predictions little, but it moved the VREF buffer's output devices by 5% (their gm/ID for the second pole at fast_cold).

### Finger widths

The tables hold single fingers of several widths (NMOS 0.5, 1, 3 and 10 um, PMOS 0.5, 1 and 10 um, `doc/tables.md`), because the current per um of the hv devices rises steeply below a few um. At ff -40 C and L 1 um an NMOS finger of 1 um carries 2.16 times the current per um of a 10 um finger at the same gm/ID, and one of 3 um 1.16 times. Where a device's width follows from a current density, that density depends on the width it gives, so the width is iterated. The first width comes from the 10 um density, and each step takes the density at the last width, until a step moves the width by 5 nm or less (half the 10 nm step of the drawn widths). The card's width dependence has steps (the NMOS carries about the same current at 1.25 and 1.5 um), and there the steps can swing between two widths. After eight steps the width is therefore bisected between the last two, and a device is refused, with the widths tried, where no width between them carries its current within 1%. A finger narrower than 0.5 um is refused as well.

With MNC sized at its own finger width the committed specification's control at one unit gave a 0.69 um MNC and held only 65.7 degrees at ss, 3.0 V, 125 C, bcs (66.6 degrees at fast_cold before the crossings were sized), because the narrow MNC carries less gm than its gm/ID at 10 um fingers implied. At two units (`design control {... units 2 ...}`) MNC is 1.53 um wide, the margin holds at 69.0 degrees, and the block draws about 5 uA more and 1.6 dB less gain. The noise at 10 kHz rises with the control's current, to 36.5 nV/rtHz extracted at slow_hot against the stretch row's 40.

## Predictions

The operating point is solved from the tables for the block as a unity-gain buffer at 1.65 V with no output current: the reference and bias line, the stacks, the pair's tail node with its VSB, and N1 and N2 of the output stage, where MP6 and MN7 carry equal currents and MPC and MNC share MP8's current. Every device's quantities are then looked up at its own VGS, VDS and VSB for one finger of its own width W/ng and multiplied by ng, with the drain and source junctions scaled to the drain and source areas of its finger count.

Gain, unity-gain frequency and phase margin come from the small-signal network of the nodes N3, N1, N2, NZ, OUT and TAIL, solved at each frequency. Each device enters with gm, gmb, gds and its full charge matrix. A reciprocal model (cgs, cgd and cdb alone) read the margin of the hand-sized op-amp 8 to 13 degrees high, because the drain's charge follows the gate far more than the gate's follows the drain in saturation. With the full matrix of ngspice's own operating points the network gave 79.7 and 69.9 degrees at tt and fast_cold against ngspice's 79.8 and 70.0. The tool reports both the unity-gain frequency of the whole transfer function (`ugf_mhz`) and gm1/(2 pi Cc) (`gm1_cc_mhz`), and only the first is the figure that the `ac` bench measures.

| figure | from |
|---|---|
| gain_db | the network at 10 Hz |
| ugf_mhz | the network's first crossing of unity, found by a sweep of six points a decade and bisection |
| pm_deg | 180 degrees plus the phase there, followed continuously from 10 Hz |
| slew_v_us | the tail current over Cc |
| idd_ua | the bias current, the bias line, the tail, the three unit sources, the stack and MP6 |
| vos_sigma_mv | each matched pair (MP1/MP2, MN3/MN4, MP8/MP16, MN9/MN17) from the kit's mismatch parameters (delvto and factuo), referred through gm/gm1 |
| vn_10k_nv | the network's output noise from each device's sid and sfl, with the kit's flicker exponent (1.15 for the hv PMOS), and RZ's thermal noise, over the gain |
| zout_ohm | the network in unity gain with a current into OUT, for a block with an output impedance row |

At a crossing the predictions file holds gain_db, ugf_mhz and pm_deg alone.

The flicker exponent matters: sfl is the density at 1 Hz, and sfl/f read the noise at 10 kHz 26 to 31% high against the extracted figures.

## Predicted and simulated

`checks/predict.py` (`make check`, run by CI after sign-off) holds every prediction within 25% of ngspice. It runs the schematic's netlist at the three corners (operating points for every device, the `ac` bench, and 200 offset samples with seeds 1001 to 1200) and the `ac` bench at the crossing ss, 3.0 V, 125 C with bcs passives, and reads signoff's extracted figures from `build/signoff/two_stage_opamp/spec/values.csv`. The other crossings are listed as not compared, and a crossing in the predictions that is not one of the limits' span fails the check. The extracted offset is 40 samples, whose sigma scatters by about 11%, so the prediction is held to the 99% interval of the true sigma that those samples give.

The figures below are from the run of `make check` on this release's commit, with the extracted figures of the `signoff run signoff/two_stage_opamp.toml` before it (`/tmp/lead/check.txt` of that run).

| figure | corner | predicted | schematic | extracted |
|---|---|---|---|---|
| gain_db | tt | 91.38 | 91.61 | 91.59 |
| | slow_hot | 89.61 | 89.83 | 89.80 |
| | fast_cold | 91.99 | 91.97 | 91.95 |
| ugf_mhz (against gbw_mhz) | tt | 18.02 | 17.98 | 18.08 |
| | slow_hot | 12.68 | 12.39 | 12.42 |
| | fast_cold | 25.06 | 23.63 | 23.74 |
| pm_deg | tt | 79.47 | 79.71 | 79.29 |
| | slow_hot | 81.56 | 82.69 | 82.33 |
| | fast_cold | 70.98 | 73.22 | 72.85 |
| pm_deg | ss, 3.0 V, 125 C, bcs | 69.00 | 70.34 | 70.03 (`sizing/crossing_margins.py`) |
| slew_v_us | tt | 15.79 | | 14.62 |
| | slow_hot | 14.12 | | 13.04 |
| | fast_cold | 17.87 | | 16.52 |
| idd_ua | tt | 171.4 | 170.1 | 169.6 |
| | slow_hot | 171.2 | 170.3 | 170.0 |
| | fast_cold | 170.7 | 168.6 | 168.0 |
| vn_10k_nv | tt | 28.45 | | 28.52 |
| | slow_hot | 35.98 | | 36.47 |
| | fast_cold | 22.17 | | 23.03 |
| vos_sigma_mv | tt | 0.645 | 0.785 (200 samples) | 0.635 (40 samples; 99% interval 0.490 to 0.888) |

gm1/(2 pi Cc) is 15.82, 11.50 and 21.97 MHz at tt, slow_hot and fast_cold, below the predicted unity-gain frequency, because above RZ's zero the open-loop gain flattens near gm1 (RZ - 1/gm_out), up to 0.80 here, instead of falling on Cc's slope. The schematic's offset sigma over 200 samples reads 22% above the prediction, where the previous release's read within 0.3%; its cause is not yet found, and the extracted 40 samples agree with the prediction.

Worst ratio of predicted to simulated for each kind of figure, over both sources, from the same run:

| kind | worst ratio | where |
|---|---|---|
| gm of a device | 1.045 | MP2 at fast_cold, schematic |
| id of a device | 1.027 | MN7 at fast_cold, schematic |
| gain (V/V) | 0.974 | tt, schematic |
| unity-gain frequency | 1.061 | fast_cold, schematic |
| phase margin | 0.969 | fast_cold, schematic |
| slew rate | 1.083 | slow_hot, extracted |
| supply current | 1.016 | fast_cold, extracted |
| noise at 10 kHz | 0.963 | fast_cold, extracted |
| offset sigma | 0.822 | tt, schematic, 200 samples |

### Narrow devices

The narrow devices of the translinear loops (MP10, MN13, MPC and MNC) set the output stage's idle current, and so the supply current. The check therefore holds MNC's gm and the id of MN7 and MP6 within 10% of the schematic's operating point at every corner, and fails where one of them is missing. It also checks a variant with a wide output stage, `specs/two_stage_opamp_wide_output.tcl` (output gm/ID 16, class-AB ratio 13, control at one unit, so MNC is a single finger of 0.69 um). gimsize sizes the variant into `build/check/two_stage_opamp_wide_output`, writes its sizes into a copy of `design/two_stage_opamp.sch` and its symbol, and xschem netlists the copy as the Makefile does. Its operating point and `ac` bench are then held at every corner like the op-amp's, with the same 10% for MNC, MN7 and MP6. Its slew rate, offset and noise have no simulated figure, because the variant has no layout or offset run.

The table below gives the worst ratio of predicted to ngspice over the three corners, with tables of 10 um fingers alone (before) and with the finger widths (after). The wide output stage of 15 units (MP6 350 um, MN7 78 um, MNC 0.89 um) is the sizing of the variant at a ratio of 15 by the tool with 10 um tables, and both columns predict those sizes. The figures come from operating points of the schematic copies at each corner, run through `checks/predict.py`'s own decks.

| design | quantity | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| committed op-amp, before | gm of MNC | 0.897 | 0.967 | 0.797 |
| | id of MN7 and MP6 | 1.018 | 1.007 | 1.028 |
| committed op-amp, after | gm of MNC | 1.017 | 1.009 | 1.028 |
| | id of MN7 and MP6 | 1.031 | 1.019 | 1.054 |
| wide output stage of 15 units, before | gm of MNC | 0.854 | 0.947 | 0.730 |
| | id of MN7 and MP6 | 0.827 | 0.918 | 0.705 |
| | supply current | 0.895 | 0.953 | 0.804 |
| wide output stage of 15 units, after | gm of MNC | 1.009 | 1.008 | 1.011 |
| | id of MN7 and MP6 | 1.007 | 1.007 | 0.992 |
| | supply current | 1.004 | 1.004 | 0.995 |
| variant as sized now (ratio 13), `checks/predict.py --block two_stage_opamp_wide_output` | gm of MNC | 1.015 | 1.012 | 1.013 |
| | id of MN7 and MP6 | 1.019 | 1.015 | 1.012 |

With 10 um tables the stage of 15 units read 184 uA of supply at fast_cold against 229 uA in ngspice, so its supply failure went unreported. With the finger widths the tool predicts 227 uA there and refuses a ratio of 15, which is why the variant takes 13.

## Known limits

- The tables hold fingers of 0.5 to 10 um (`doc/tables.md`). A finger narrower than 0.5 um is refused, and one wider than 10 um takes the 10 um values per um.
- The phase margin reads 0.7 to 2.9 degrees high on the hand-sized op-amp and between 0.9 degrees low and 0.1 degrees high on this one, against the schematic. The unity-gain frequency reads 1 to 8% low.
- The noise counts the drain current noise of every device on the solved nodes. The bias lines VBP, VBN, VCP and VCN are taken as AC grounds, so their own noise is left out.
- The offset counts the threshold and current-factor mismatch of four matched pairs. The systematic offset (-0.25 mV mean over 900 schematic samples) is not predicted.
- The swing rows are met by the output devices' drive (1.5 times the swing current at 0.3 V), not predicted as the 1% gain-loss figure that the `swing` bench measures.
- The VREF buffer holds only 54 degrees at its crossings (`crossing_pm 54` in `specs/vref_buffer.tcl`), below its own 60-degree row. At 125 C with bcs passives its least predicted margin is 55.05 degrees (ss, 3.0 V; 57.2 degrees at ss, 3.3 V before the finger widths), because at its 15 uA of output idle current 1/gm_out is close to RZ and the zero rises far. A higher second pole found nothing at its most output gm/ID of 16, and trial sizings with a most gm/ID of 20 gave 54.9 degrees, and 56.0 with a gain above the zero of up to 0.9 besides (an earlier state of this change's code, run folder `/tmp/margin/buf`). The sizing read the buffer's margin 3 to 6 degrees below the schematic's at its corners, and no bench measures the buffer alone at a crossing yet.
- The second pole's multiple lifts the margin only where the second pole sizes the output devices. With the pair sized at tt (a variant in `tests/test_gimsize_sizing.tcl`) the output devices are sized at the design's gm/ID, a higher multiple did not lift the crossings' 67.8 degrees, and the variant holds its crossings at the row.

## Benchmark

Measured on this machine (AMD EPYC, 8 cores, Tcl 8.6.16, ngspice-45).

| what | time | command |
|---|---|---|
| one sizing with the tables built | 9.2 to 15.5 s (three runs of this release, while a CI run used cores 4 and 5; 10.7 to 11.1 s before the finger widths, 3.1 to 3.5 s before the crossings) | `taskset -c 2 bin/gimsize --jobs 1 --out DIR size` |
| first use, building the ten tables it needs on two cores | the table build of `doc/tables.md` (118 s), then one sizing | `taskset -c 0,1 bin/gimsize --jobs 2 size` |

Most of a sizing is the operating-point solves (about 1,000 VGS solves of 30 ID lookups each, each lookup now blending up to 64 grid points for the cubic along VSB and the finger widths) and the network sweeps of the zero's placement (up to 23 fractions at three corners and nine crossings), and the op-amp is now sized three times, at the second pole's multiples 2.0, 2.2 and 2.42. A sweep assembles the network once as A + f B and solves it at each frequency, which halved its time.
