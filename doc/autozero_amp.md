# Auto-zeroed baseband amplifier

The auto-zeroed amplifier of the wake-up receiver is a non-inverting amplifier with a gain of 105, set by R2/R1 and referred to VREF, so that VOUT - VREF = G (VIN - VREF). Its core is a two-stage op-amp (PMOS pair, NMOS mirror, class-A second stage, Miller Cc with RZ) whose first stage has a second PMOS pair, the offset-calibration port, injecting into the same mirror. Two 1 pF hold capacitors feed that port as a differential hold, so that their injection and droop are common mode. A VREF buffer inside the block drives R1, and a non-overlapping clock generator makes the switch phases from CLK. gimsize sizes the core, the switches, the holds, the feedback resistors and the buffer (`specs/autozero_amp.tcl`, `specs/vref_buffer.tcl`), and `gimsize write` puts the sizes into `design/autozero_amp.sch`, `design/autozero_core.sch` and `design/vref_buffer.sch`. The clock generator (`design/autozero_clock.sch`) is drawn by hand. The block has no layout yet, so `signoff run signoff/autozero_amp.toml` holds the schematic's netlist to the specification.

## Ports

| port | direction | meaning |
|---|---|---|
| VIN | in | signal from the envelope detector, 10 kOhm source |
| VREF | in | reference level from the replica detector, 1.2 V, 10 kOhm source |
| VOUT | out | VREF + G (VIN - VREF) in the amplify phase |
| CLK | in | 3.3 V logic; high is the auto-zero phase |
| IBIAS | in | 10 uA reference current into the block |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Operation

In the auto-zero phase (CLK high, PHI1) the core's inputs are disconnected from VIN and from the feedback tap. The non-inverting input is shorted to the VREF pin and the inverting input to the buffer's output. One hold capacitor samples the output and the other samples the VREF pin, which closes the calibration loop with gain B = A gm_aux/gm1. The phase-1 output is -A/(1+B) vn, and the correction holds the core's offset and the buffer's offset b together.

In the amplify phase (PHI2) the hold switches open a little before the input switches change (the early phase PHI1E), and the core amplifies with the correction held. The datasheet timing is a 2 us auto-zero phase at 4 kHz.

## Clock generator

Two NOR gates cross-coupled through delay chains make PHI1 and PHI2 from CLK and its complement. PHI1E is PHI1 taken before its last delay, so that it falls first and the holds open before the input switches change. Each delay is a weak long-channel PMOS (0.5/1.8 or 0.5/2.25 um) loaded by PMOS gate capacitors. An earlier version used stacks of 0.45 um devices, whose inner nodes float when the stack is off; ngspice then found no operating point in 15 of 40 mismatch samples. The generator draws about 12 nA averaged over a cycle. The nets PHI1, PHI1E and PHI2 are named at the switch gates in the top cell.

## Sizing

gm1 comes from the bandwidth row at slow_hot with Cc at its wcs value and a margin of 1.5, since the loop crosses near gm1/(2 pi Cc G). The tail is the whole number of 5 uA units nearest the pair's gm/ID. The calibration pair takes gm_aux = gm1/40 on a 10 uA tail, with its well on its own source so that its low gm/ID leaves the tail source room at slow_hot. The mirror carries both pairs, and the second stage sits at the mirror's current density so that N1 rests at N3. RZ is 1/gm6 at tt. The switches take the least width whose on-resistance meets 1 kOhm (input) or 3 kOhm (hold) at slow_hot, the least width being the least channel charge. The two hold switches are equal. R1 is four 8 kOhm rppd units in parallel and R2 26 in series.

The sizing refuses a design whose auto-zero loop margin falls below 45 degrees at any corner (with the hold on the output and the hold switch's pole counted), or whose calibration pair compresses by more than 5% at the hold swing, which is 40 times 4 sigma of the core's and buffer's offsets plus 2.5 mV for the buffer's systematic offset. The buffer's systematic offset (-1.2 to -2.4 mV in ngspice) is not predicted by the two-stage model, so it enters as this design allowance. With the well on the common source and a 5 uA tail, the compression was 10% and the sizing refused it.

| device | W/L (um), fingers | device | W/L (um), fingers |
|---|---|---|---|
| MP1, MP2 (pair) | 320/1, 32 | MP3, MP4 (calibration) | 3.57/5, 1 |
| MN3, MN4 (mirror) | 41.24/2, 4 | MN6 (second stage) | 33/2, 3 |
| MP5 (tail, 90 uA) | 85.14/2, 18 | MP7 (second stage, 40 uA) | 37.84/2, 8 |
| MP9 (calibration tail) | 9.46/2, 2 | MP11 (buffer bias, 5 uA) | 4.73/2, 1 |
| Cc | 2 cmim units of 12.9 um | RZ | rppd 1/11.54 |
| S1 to S4 | 4.7/0.45 | S5, S6 (holds) | 1.6/0.45 |
| CH1, CH2 | cmim 25.8 by 25.8 | R1, R2 units | rppd 1/30.87 |

## Predicted and simulated

Predictions are from `bin/gimsize size specs/autozero_amp.tcl` on this release's tables, whose finger widths and cubic along VSB moved the pair from 34 to 32 fingers a side. The simulated figures are from `signoff run signoff/autozero_amp.toml` on the schematic's netlist of this release, with the benches integrating by Gear, and from `checks/predict.py` and `checks/autozero.py` on the same netlist.

| figure | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| gain, predicted / simulated (dB) | 40.33 / 40.31 | 40.32 / 40.24 | 40.34 / 40.32 | 39 to 41 |
| bandwidth, predicted / simulated from the step's 10-90% rise time (MHz) | 2.27 / 2.39 | 1.63 / 1.55 | 3.07 / 3.50 | at least 1 |
| supply current, predicted / simulated (uA) | 216.6 / 218.8 | 212.6 / 213.9 | 221.6 / 224.9 | at most 300 |
| B, predicted / ngspice | 201.8 / 201.2 | 181.2 / 182.4 | 202.8 / 203.0 | |
| Vout(1) for 3 mV, predicted / ngspice (mV) | -151.0 / -149.8 | -149.6 / -147.5 | -154.9 / -151.5 | |
| auto-zero loop margin, predicted (deg) | 73.5 | 73.2 | 72.5 | at least 45 |
| offset, 3 sigma with bounds and the core's sampled noise, predicted (uV) | 84.5 | 86.2 | 87.7 | |

The amplify bench limits its time step to 100 ns, which leaves four or five points on the step's rise, so its bandwidth reads high, and the sign-off run's overshoot (at most 2.05%, at fast_cold) comes from that coarse time step. The same run gave a least phase gap of 2.33 ns (fast_cold, 5.21 ns at most). The offset over 40 mismatch samples (mean plus and minus 3 sigma, the worse of the early and late reads) lies between -24.4 and +10.2 uV at tt, and between -27.1 and +18.7 uV over slow_hot and fast_cold, against 200 uV. With trapezoidal integration one of the 80 samples of slow_hot and fast_cold (fast_cold, sample 20) stopped on a too small time step at the 250 us clock edge, with the trouble at node ibias, and Gear ran it through, so the amplify and cycle benches integrate by Gear. The predicted 3 sigma is larger because it adds bounds of the injection and droop and the sampled amplifier noise, which a transient does not simulate. That noise term is about 20 uV rms per cycle from the core alone. The VREF buffer's noise, which the loop also samples through the split short, is not counted. Every core device's gm is within 3% of ngspice (MP1 at fast_cold, 1.027), and the buffer's within 10% (MP1 at fast_cold, 0.902; the previous release's worst was MN7 at fast_cold, 0.768).

## VREF is buffered inside the block

R1 (2 kOhm) returns to VREF. If it returned to the pin directly, the replica detector's source resistance Rs would add to R1 and the gain would be 1 + 208k/(2k + Rs): below the 39 dB row above about 360 Ohm, and 25 dB at 10 kOhm. `sizing/autozero_vref_source.spice` runs the plan's resistors around an ideal amplifier and gives 40.4 dB with no source resistance, 39.2 dB at 300 Ohm and 25.3 dB at 10 kOhm. An ideal VREF source in a bench hides this. VREF is therefore buffered inside the block. The VREF pin feeds only gates, so no DC current flows in the detector's source resistance.

The detector's source resistance is part of the port's conditions. Every bench drives VIN and VREF each through 10 kOhm, noiseless in the noise bench (`noisy=0`) so that the figure is the block's own.

## The auto-zero short is split

The auto-zero phase shorts the non-inverting input to the VREF pin, not to the buffer's output. With both inputs on the buffer's output, the calibration loop cannot see the buffer's offset b, and the whole of b stays at the input. With the split short the loop corrects b too, and only b/G is left. The ideal-model run of the design review (b = 3 mV) left 28 uV with the split short and -2.9 mV with both inputs on the buffer. The cycle bench covers this, together with a run with the short moved to the buffer, which must show the offset.

`tests/test_autozero_benches.py` makes both runs at tt on the schematic's netlist (plain ngspice, seed 1). With the split short the cycle bench reads -11.7 uV, and 3 mV in series with the buffer's input moves that by 16.1 uV, near b/G - b/(1 + B) = 13.8 uV. With the short on the buffer's output the input offset is -(G - 1)/G b: 1376.0 uV for the buffer's own offset of -1.390 mV (1376.8 uV expected), and a shift of -2971.5 uV when the 3 mV source raises b by 2.992 mV (-2963.5 uV expected). The core's finite gain leaves about 16 uV between its inputs there, but the bench divides by the gain it measures, which carries the same loss, so the two cancel.

The buffer's offset is read as its average over an amplify phase. Under ngspice's default trapezoidal integration at the benches' 100 ns step, BUFOUT, TAP, VIN and the VREF pin alternate from one time step to the next, BUFOUT by about 0.4 mV either side of its level, while VOUT moves by a few microvolts. Read at one time point (499.9 us), BUFOUT gave -1.133 mV, and the expectation came to 1122 uV against the 1376 uV measured. With `.option method=gear` added to the same decks the alternation is gone, BUFOUT reads -1.390 mV throughout, and the cycle bench's offset moves by 3 to 4 uV (-7.9 uV with the split short, 1378.9 uV with the short on the buffer).

## VREF buffer

The buffer is the two-stage op-amp's topology in unity gain, sized by gimsize for its own targets. Its noise reaches the input one to one, and its output impedance adds to R1.

| target | value | reason |
|---|---|---|
| noise at 100 kHz, slow_hot | 20 nV/rtHz or less | with the core near 8.5, R1 and R2 at 6.6 and the held term near 9 nV/rtHz, the total stays near 25 nV/rtHz against the 30 nV/rtHz stretch row |
| output impedance | 200 Ohm or less up to 1 MHz | 10% of R1, with the core's inverting input as its load in the auto-zero phase |
| current | about 50 uA | the whole block, buffer included, must stay at 300 uA or less at every corner |

A 10 nV/rtHz buffer would need an 80 uA tail at ss and 125 C, and the block would then draw 303 to 320 uA. The buffer's output impedance is mostly inductive and adds to R1 in quadrature, so the amplify bench, not the 200 Ohm figure, decides the gain and bandwidth. For scale, the signed-off op-amp at 153 uA gives 33 to 79 Ohm at 1 MHz and 12.7 to 20.7 nV/rtHz at 100 kHz as a unity-gain buffer, so the buffer is a design of its own within the same topology, not a scaled copy. The whole block's supply (core, buffer, clock generator and bias reference) is an input of the sizing.

## Correction range

The holds must carry (gm1/gm_aux) times the raw offset at 4 sigma plus the systematic offset, with the calibration pair's compression below 5%. The raw offset includes the buffer's offset b, because the split short makes the loop correct it. With sigmas of 1 mV for the core and 0.64 mV for the buffer, the 4 sigma sum is 4.75 mV, which puts 171 mV on the holds at gm1/gm_aux = 36. The calibration pair gets the overdrive that this swing needs.

## Benches

The amplify and cycle benches are transient, because the hold nodes float in the amplify phase and have no DC solution. Each bench starts in the auto-zero phase to define the operating point, amplifies a 5 mV input across the start of the next auto-zero phase, so that the loop must pull the output back from 0.5 V away, returns the input to VREF, and takes every figure in the amplify phase that follows.

| bench | figures | method |
|---|---|---|
| amplify | gain_db, bandwidth_mhz, overshoot_pct | small input step in the amplify phase |
| cycle | offset_uv, idd_ua, gap_ns | offset read 5 us into the amplify phase and just before the next auto-zero phase, the one further from zero reported; gap on PHI1, PHI1E and PHI2 |
| supply (not built yet, listed in `signoff/pending`) | psrr_db | AC analysis in the amplify phase with the holds pinned |
| noise (not built yet, listed in `signoff/pending`) | vn_100k_nv | `.noise` with the holds pinned, plus the held noise from a transient |

### Supply rejection

The supply bench (not built yet, listed in `signoff/pending`) is to run an AC analysis in the amplify phase with each hold node pinned at its solved value through a noiseless resistor so large that its pole lies far below 1 Hz. The correction is then held, and supply coupling into the holds still counts. The 1 kHz ripple cannot be read inside one amplify phase, which covers only a quarter of its period, so a read there is 3 to 17 dB optimistic depending on the ripple's phase. A transient at tt is to cross-check the AC figure once, with CLK held low for 2 ms after the auto-zero phase and the 1 kHz amplitude fitted over whole periods.

### Noise

The noise bench (not built yet, listed in `signoff/pending`) is to solve the auto-zero phase, pin the two hold nodes at their solved values in its own copy of the extracted netlist, and run `.noise` in the amplify phase. It then adds trnoise sources for kT/C and for the sampled amplifier noise, sized from the `.noise` result, and runs a transient over many auto-zero cycles. Both runs are needed because ngspice devices make no noise in a transient, so a density taken from a transient's spectrum holds only the added trnoise sources.

100 kHz is the 25th harmonic of the 4 kHz clock, so any waveform that repeats each cycle puts a line there, and a spectrum read at that bin scatters by 141% in power however long the run. The bench therefore subtracts a second run of the same deck with the trnoise sources at zero, and takes the held-noise density from the variance of the per-cycle held values:

S = 2 var (T_h^2 / T) sinc^2(f T_h)

with T_h the held time and T the period. The reported figure is the root sum of squares of the input-referred `.noise` density at 100 kHz (the amplifier, the buffer and R1 in the amplify phase) and the held-noise density.

As an example, an amplifier with 40 nV/rtHz of white input noise, sampled in a 5 MHz loop, holds about 112 uV rms for 248 us of each 250 us cycle. At 100 kHz that is 18.7 nV/rtHz, so the transient alone would pass. The sum of squares gives about 44 nV/rtHz, which fails as it should. Only gimsize's held-density formula is tested on this example (`held-density` in `tests/test_gimsize_autozero.tcl`).
