# Auto-zeroed baseband amplifier (not built yet)

The auto-zeroed amplifier of the wake-up receiver is a non-inverting amplifier with a gain of about 105, set by R2/R1 and referred to VREF, so that VOUT - VREF = G (VIN - VREF). Its core is a two-stage op-amp whose first stage has a second PMOS pair, the offset-calibration port, injecting into the same mirror load. Two hold capacitors feed that port as a differential hold, so that their injection and droop are common mode. A VREF buffer inside the block drives R1, and a non-overlapping clock generator makes the switch phases from CLK. The block is not drawn yet, and every row of its specification stands in `signoff/pending`.

This page keeps the rules that the design must carry when it is drawn.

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

## VREF is buffered inside the block

R1 (2 kOhm) returns to VREF. If it returned to the pin directly, the replica detector's source resistance Rs would add to R1 and the gain would be 1 + 208k/(2k + Rs): below the 39 dB row above about 360 Ohm, and 25 dB at 10 kOhm. `sizing/autozero_vref_source.spice` runs the plan's resistors around an ideal amplifier and gives 40.4 dB with no source resistance, 39.2 dB at 300 Ohm and 25.3 dB at 10 kOhm. An ideal VREF source in a bench hides this. VREF is therefore buffered inside the block. The VREF pin feeds only gates, so no DC current flows in the detector's source resistance.

The detector's source resistance is part of the port's conditions. Every bench drives VIN and VREF each through 10 kOhm, noiseless in the noise bench (`noisy=0`) so that the figure is the block's own.

## The auto-zero short is split

The auto-zero phase shorts the non-inverting input to the VREF pin, not to the buffer's output. With both inputs on the buffer's output, the calibration loop cannot see the buffer's offset b, and the whole of b stays at the input. With the split short the loop corrects b too, and only b/G is left. The ideal-model run of the design review (b = 3 mV) left 28 uV with the split short and -2.9 mV with both inputs on the buffer. The cycle bench covers this, together with a run with the short moved to the buffer, which must show the offset.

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

The benches are transient, because the hold nodes float in the amplify phase and have no DC solution. Each bench starts in the auto-zero phase to define the operating point, amplifies a 5 mV input across the start of the next auto-zero phase, so that the loop must pull the output back from 0.5 V away, returns the input to VREF, and takes every figure in the amplify phase that follows.

| bench | figures | method |
|---|---|---|
| amplify | gain_db, bandwidth_mhz, overshoot_pct | small input step in the amplify phase |
| cycle | offset_uv, idd_ua, gap_ns | offset read 5 us into the amplify phase and just before the next auto-zero phase, the one further from zero reported; gap on PHI1, PHI1E and PHI2 |
| supply | psrr_db | AC analysis in the amplify phase with the holds pinned |
| noise | vn_100k_nv | `.noise` with the holds pinned, plus the held noise from a transient |

### Supply rejection

The 1 kHz ripple cannot be read inside one amplify phase, which covers only a quarter of its period, so a read there is 3 to 17 dB optimistic depending on the ripple's phase. The supply bench runs an AC analysis in the amplify phase with each hold node pinned at its solved value through a noiseless resistor so large that its pole lies far below 1 Hz. The correction is then held, and supply coupling into the holds still counts. A transient at tt cross-checks it once: CLK is held low for 2 ms after the auto-zero phase, and the 1 kHz amplitude is fitted over whole periods.

### Noise

ngspice devices make no noise in a transient, so a density taken from a transient's spectrum holds only the added trnoise sources (kT/C of the holds and the sampled amplifier noise). The noise bench solves the auto-zero phase, pins the two hold nodes at their solved values in its own copy of the extracted netlist, and runs `.noise` in the amplify phase. It then adds trnoise sources for kT/C and for the sampled amplifier noise, sized from the `.noise` result, and runs a transient over many auto-zero cycles.

100 kHz is the 25th harmonic of the 4 kHz clock, so any waveform that repeats each cycle puts a line there, and a spectrum read at that bin scatters by 141% in power however long the run. The bench therefore subtracts a second run of the same deck with the trnoise sources at zero, and takes the held-noise density from the variance of the per-cycle held values:

S = 2 var (T_h^2 / T) sinc^2(f T_h)

with T_h the held time and T the period. The reported figure is the root sum of squares of the input-referred `.noise` density at 100 kHz (the amplifier, the buffer and R1 in the amplify phase) and the held-noise density.

As an example, an amplifier with 40 nV/rtHz of white input noise, sampled in a 5 MHz loop, holds about 112 uV rms for 248 us of each 250 us cycle. At 100 kHz that is 18.7 nV/rtHz, so the transient alone would pass. The sum of squares gives about 44 nV/rtHz, which fails as it should. The bench is tested on such an amplifier, and the held-noise density is checked against the 18.7 nV/rtHz worked here.
