# Auto-zeroed baseband amplifier (not built yet)

The auto-zeroed amplifier of the wake-up receiver is a non-inverting amplifier with a gain of about 105, referred to VREF, around a two-stage core whose first stage has a second PMOS pair as the offset-calibration port. Two hold capacitors feed that port. In the auto-zero phase (CLK high) the core's inputs are shorted to VREF and the holds sample the output and VREF; in the amplify phase the core amplifies with the correction held. The block is not drawn yet, and every row of its specification stands in `signoff/pending`.

This page keeps the rules that the design must carry when it is drawn.

## Ports

| port | direction | meaning |
|---|---|---|
| VIN | in | signal from the envelope detector |
| VREF | in | reference level from the replica detector, 1.2 V, with the detector's source resistance |
| VOUT | out | VREF + G (VIN - VREF) in the amplify phase |
| CLK | in | 3.3 V logic; high is the auto-zero phase |
| IBIAS | in | 10 uA reference current into the block |
| VDD, VSS | supply | 3.0 to 3.6 V |

## VREF is buffered inside the block

R1 (2 kOhm) returns to VREF. If it returned to the pin directly, the replica detector's source resistance Rs would add to R1 and the gain would be 1 + 208k/(2k + Rs): below the 39 dB row above about 360 Ohm, and 25 dB at 10 kOhm. `sizing/autozero_vref_source.spice` runs the plan's resistors around an ideal amplifier and gives 40.4 dB with no source resistance, 39.2 dB at 300 Ohm and 25.3 dB at 10 kOhm. An ideal VREF source in a bench hides this. VREF is therefore buffered inside the block, and the buffer drives both R1 and the inverting input's auto-zero short, so that auto-zero also removes the buffer's own offset. A buffer outside the block would add an offset that auto-zero cannot see.

The detector's source resistance is part of the port's conditions, and every bench places it in series with VREF.

## The noise figure counts the amplifier's continuous noise

ngspice devices make no noise in a transient, so a density taken from a transient's spectrum holds only the added trnoise sources (kT/C of the holds and the sampled amplifier noise). The amplifier's own noise in the amplify phase, which `.noise` gives, must be added. The noise bench reports the root sum of squares of the input-referred `.noise` density at 100 kHz and the transient's held-noise density at 100 kHz. It is tested with an amplifier whose `.noise` density alone is above 30 nV/rtHz, which must fail the row.

As an example, an amplifier with 40 nV/rtHz of white input noise, sampled in a 5 MHz loop, holds about 112 uV rms for 248 us of each 250 us cycle. At 100 kHz, the 25th harmonic of the 4 kHz clock and near a null of the held spectrum, that is about 19 nV/rtHz, so the transient alone would pass. The sum of squares gives about 44 nV/rtHz, which fails as it should.
