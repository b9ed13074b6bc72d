Design review
=============

This table keeps the findings of the design review of the plan (R1 to R11, and P1 to P3 from the transistor-level probe of the auto-zeroed amplifier), the cases of the second review of the plan (S1, S2), the review of the changed plan with the VREF buffer (V1 to V5), W6 from the review runs of the amplifier's schematic, and D1 from a reading of the amplifier's document. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where the part is not built yet, the row names the part that will cover it, and the item stands in ``signoff/pending``. Where a row is covered only in part, it says what is left.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A class-A output sourcing 80 uA into 10 kOhm to 1.65 V stops near 2.45 V, and idling at the 165 uA that fast_cold needs puts the supply near 205 uA against 200 uA.
     - blocker
     - Class-AB output (MP6, MN7) with a floating class-AB control (MPC, MNC) and translinear bias stacks (MP10, MP11, MN13, MN14). It idles near 86 uA, and gimsize sizes the output devices to drive 1.5 times the swing rows' currents with 0.3 V across them. The supply is 158 to 168 uA over the corners in this release's sign-off run.
     - ``swing``, ``op`` and ``ac`` benches at tt, slow_hot and fast_cold in ``signoff run signoff/two_stage_opamp.toml``.
   * - R2
     - Sized at tt, GBW falls to the limit at slow_hot and the margin falls below 60 degrees at fast_cold.
     - major
     - ``gimsize size`` sizes gm1 at slow_hot with the capacitor corner wcs (Cc 10% high) and places RZ's left-half-plane zero for the margin at fast_cold with bcs (Cc 10% low). The margin is taken from the whole small-signal network with each device's full charge matrix, so the mirror pole, the class-AB control and the N2 pole count. The procedure is in ``doc/sizing.md``.
     - ``ac`` bench at the three corners in ``signoff run signoff/two_stage_opamp.toml``; ``checks/predict.py`` holds the predicted unity-gain frequency and margin within 25% of the schematic's ``ac`` bench and of the extracted figures; ``tests/test_gimsize_sizing.tcl`` checks the network's unity-gain frequency and margin against hand calculations.
   * - R3
     - The offset bench of the auto-zeroed amplifier started from a settled hold, so a 20 ns auto-zero phase read as well as a 2 us one.
     - major
     - The cycle bench amplifies a 5 mV input across the start of the auto-zero phase and reads the offset in the next amplify phase.
     - The ``cycle`` bench of ``autozero_amp`` in the ``offset`` and ``offset_corners`` rows of ``signoff run signoff/autozero_amp.toml``, on the schematic's netlist until the layout exists (``autozero_amp:spec:offset`` and ``autozero_amp:spec:offset_corners`` in pending); ``tests/test_autozero_benches.py::test_short_auto_zero_phase_leaves_offset``, the cycle bench with a 20 ns auto-zero phase, which must read more than 1000 uV.
   * - R4
     - The phase nets were not labelled in the top cell, so a layout fault could not be measured, and removing only the delay did not make the phases overlap.
     - major
     - PHI1, PHI1E and PHI2 labelled on metal at the switch gates; the gap is the on-edge minus the off-edge of the same transition; the fault bypasses the latch feedback in schematic and layout.
     - The ``[[fault]]`` entry of ``signoff/autozero_amp.toml`` with ``tests/faults/overlapping_phases.patch`` (the latch feedback cut in ``design/autozero_clock.sch``), rebuilt with ``make netlists``, which must fail ``spec:phase_gap``. The cycle bench probes ``v(x1.phi1)``, ``v(x1.phi1e)`` and ``v(x1.phi2)`` over both transitions, and ``tests/test_autozero_benches.py::test_missing_node_fails`` holds that a deck probing a missing phase net fails. Not covered yet: the labels on metal and the fault in the layout, which wait for the block's layout (``autozero_amp:spec:phase_gap``).
   * - R5
     - Sizes had two sources, and CI lacked the tables that sizing reads.
     - major
     - The committed schematic is the one source of sizes. ``gimsize write`` sets them from the sizing, the layout script reads W, L and ng (finger counts included) from the schematic's netlist, and ``gimsize check`` sizes again and fails on a difference over 1%.
     - LVS in ``signoff run signoff/two_stage_opamp.toml``; ``tests/test_layout_netlist.py`` and ``tests/test_layout_fingers.py``. ``.ci/run`` builds the ten tables that sizing reads (``make tables``) before anything else and runs ``make sizing sizing-check``. ``tests/test_gimsize_sizing.tcl`` and ``tests/test_gimsize_write.tcl`` cover the check and the write.
   * - R6
     - Halving the main pair's W lowers gm by 23%, inside the 25% prediction window.
     - major
     - The fault is rebuilt with ``make netlists`` only, so LVS catches it, with ``gimsize check`` as a second entry.
     - The two ``[[fault]]`` entries of ``signoff/two_stage_opamp.toml`` with ``tests/faults/halved_input_pair.patch``: one rebuilt with ``make netlists`` that must fail ``lvs``, one running ``bin/gimsize check`` that must fail. The entries of ``autozero_amp`` come with its layout (``gimsize:fault:autozero_amp``).
   * - R7
     - With gm_aux = gm1/20 and 2 pF on the output, the auto-zero loop margin falls near 47 degrees before the hold switch's pole.
     - minor
     - gm_aux = gm1/40, C_H = 1 pF, input switches below 1 kOhm and hold switches below 3 kOhm at slow_hot with the hold switch's pole counted, and a 45 degree floor at every corner in the tool.
     - ``tests/test_gimsize_autozero.tcl``: ``loop-margin-one-pole``, ``loop-margin-pole-at-unity``, ``loop-margin-orders``, ``loop-margin-zero``, ``loop-margin-no-crossing``, ``auto-zero-poles``, ``check-margin-pass`` and ``check-margin-fail`` (45.1 and 44.9 degrees against the floor); ``tests/test_gimsize_amplifier.tcl``: ``block-meets`` and ``refused-margin``. The ``cycle`` bench runs at fast_cold in the ``offset_corners`` row of ``signoff run signoff/autozero_amp.toml``. Not covered: no ngspice run measures the auto-zero loop's margin, so the predicted margin is not compared with a simulation.
   * - R8
     - The table grid stopped at VSB 1 V, short of the PMOS pairs' 1.2 to 1.5 V.
     - minor
     - VSB from 0 to 2 V, and a lookup outside the grid is an error naming device, table and coordinate.
     - ``tests/test_gimsize_tables.tcl``: a lookup just past each edge of every axis, on both sides, fails with the device, the table and the coordinate, and one on each edge passes.
   * - R9
     - gm/ID is not monotonic in VGS, so bisection over the whole range fails near the peak.
     - minor
     - The lookup searches the branch above the peak and refuses a target above it.
     - ``tests/test_gimsize_tables.tcl``: gm/ID at the peak of the tt and ss tables passes, and just above it fails.
   * - R10
     - The noise bench's ``.noise`` ran with a floating hold node at a leakage-set operating point.
     - minor
     - A command bench solves the auto-zero phase, pins the hold nodes in its own copy of the netlist and runs ``.noise`` there.
     - Not built yet: the ``noise`` bench of ``autozero_amp`` and its check against a hand calculation.
   * - R11
     - The plan's first-cut GBW, margin and supply did not follow from its own numbers.
     - minor
     - The first cut was replaced by a hand sizing on ngspice operating points, and that by gimsize's sizing, whose predictions stand beside the measured figures in ``doc/two_stage_opamp.md``.
     - ``doc/two_stage_opamp.md`` and ``doc/sizing.md`` against the runs they name; ``checks/predict.py`` in CI.
   * - P1
     - At fast_cold the two holds took different charge, leaving 46 to 48 uV at the input against 19 uV for vn/(1+B).
     - major
     - The tool models each hold's injection and sizes and balances the hold switches for it.
     - ``tests/test_gimsize_autozero.tcl``: ``channel-charge``, ``hold-share-ideal-source``, ``hold-share-open``, ``hold-share-equal``, ``hold-share-unequal``, ``hold-share-resistive``, ``injection-step`` and ``injection-step-overlap``; ``tests/test_gimsize_amplifier.tcl``: ``block-hold-switches-equal`` and ``check-narrow-switch``; the ``cycle`` bench at slow_hot and fast_cold with 40 mismatch samples in the ``offset_corners`` row of ``signoff run signoff/autozero_amp.toml``, on the schematic's netlist (``autozero_amp:spec:offset_corners``). Not covered: the predicted injection difference is not compared with an ngspice run by itself.
   * - P2
     - A 3 mV offset needs 110 mV on the holds, where a 6 uA calibration pair already compresses by 2 to 3%.
     - minor
     - The tool checks the range at 4 sigma of raw offset plus the systematic offset, with compression below 5%.
     - ``tests/test_gimsize_autozero.tcl``: ``hold-swing``, ``hold-swing-orders``, ``compression-square-below`` and ``compression-square-above`` (4.9% and 5.1% at gm/ID 10), ``compression-square-sign``, ``compression-square-switched``, ``pair-compression-square``, ``pair-compression-tanh`` and ``pair-compression-no-balance``; ``tests/test_gimsize_amplifier.tcl``: ``block-meets`` and ``refused-compression``; the ``cycle`` bench's 40 mismatch samples in the ``offset`` and ``offset_corners`` rows. Not covered: the compression at the hold swing is predicted from the tables and measured by no ngspice run, and the systematic offset in the sum (2.5 mV in ``specs/autozero_amp.tcl``) is a design allowance taken from ngspice runs of the buffer at the three corners, not a checked figure.
   * - P3
     - gm1/(2 pi Cc) is about 200 MHz, but the core crosses unity at 70 to 97 MHz.
     - minor
     - ``checks/predict.py`` names the quantity it compares, and the tool predicts both: ``ugf_mhz`` from the whole transfer function, compared with ``gbw_mhz``, and ``gm1_cc_mhz``, printed and never compared.
     - ``tests/test_predict.py``; the op-amp's ``.predict`` in CI. The auto-zeroed core's prediction comes with ``gimsize/autozero.tcl``.
   * - S1
     - R1 of the auto-zeroed amplifier (2 kOhm) returns to the VREF pin, so the replica detector's source resistance Rs adds to R1. The gain is 1 + 208k/(2k + Rs), below 39 dB above about 360 Ohm, and 25 dB at 10 kOhm (``sizing/autozero_vref_source.spice``, an ideal amplifier with the plan's resistors: 40.4 dB at 0 Ohm, 39.2 dB at 300 Ohm, 25.3 dB at 10 kOhm). With an ideal VREF source every bench passes.
     - major
     - VREF is buffered inside the block for R1 and for the inverting input's auto-zero short, so auto-zero also removes the buffer's offset. The detector's source resistance is stated in the port table and stands in series with VREF in every bench.
     - The ``amplify`` and ``cycle`` benches (``benches/autozero_amp/amplify.sch`` and ``cycle.sch``) drive VIN and VREF each through 10 kOhm, and the ``gain`` row of ``signoff run signoff/autozero_amp.toml`` holds the schematic's netlist through them (``autozero_amp:spec:gain`` until the layout exists); ``tests/test_autozero_benches.py::test_amplify_against_ac`` keeps both sources in its AC deck. Not built yet: the ``supply`` and ``noise`` benches (``autozero_amp:spec:psrr`` and ``autozero_amp-stretch:noise`` in pending). The rule is in ``doc/autozero_amp.md``.
   * - S2
     - The noise bench took the density from the transient's spectrum, where devices make no noise, so only kT/C and the sampled noise counted. An amplifier with 40 nV/rtHz of white noise would read about 19 nV/rtHz at 100 kHz and pass.
     - major
     - The reported figure is the root sum of squares of the input-referred ``.noise`` density at 100 kHz and the transient's held-noise density.
     - Not built yet: the ``noise`` bench of ``autozero_amp``, tested with an amplifier whose ``.noise`` density alone exceeds 30 nV/rtHz, which must fail (``autozero_amp-stretch:noise`` in pending). The rule is in ``doc/autozero_amp.md``.
   * - V1
     - With both core inputs shorted to the VREF buffer's output in the auto-zero phase, the calibration loop cannot see the buffer's offset b. In the review's ideal-model run, b = 3 mV left -2.9 mV at the input.
     - major
     - The auto-zero short is split: the non-inverting input goes to the VREF pin and the inverting input to the buffer's output. The same run left 28 uV, which is b/G.
     - ``tests/test_autozero_benches.py::test_split_short_corrects_buffer_offset`` (3 mV in series with the buffer's input moves the cycle bench's offset by less than 2 b/105) and ``tests/test_autozero_benches.py::test_short_on_buffer_keeps_buffer_offset`` (with the short moved to the buffer's output, (G - 1)/G b stays at the input within 10%, for the buffer's own offset and for 3 mV more); the ``cycle`` bench in the ``offset`` and ``offset_corners`` rows. The rule and the figures are in ``doc/autozero_amp.md``.
   * - V2
     - At ss and 125 C a 50 uA PMOS pair alone gives 9.9 nV/rtHz at 100 kHz, so a 10 nV/rtHz buffer needs an 80 uA tail, and the block then draws 303 to 320 uA against 300 uA. A 100 Ohm output impedance at 2 MHz also missed with the signed-off op-amp's own figures.
     - major
     - The buffer's targets are 20 nV/rtHz at 100 kHz at slow_hot, 200 Ohm up to 1 MHz with the core's inverting input as its auto-zero-phase load, and about 50 uA. The whole block's supply is an input of the sizing.
     - ``tests/test_gimsize_sizing.tcl``: ``buffer-spec``, ``buffer-gbw-derived``, ``buffer-noise-floor``, ``buffer-sizing`` (margin, output impedance, noise and supply at every corner), ``buffer-refused-noise``, ``buffer-refused-output-impedance``, ``buffer-refused-output-impedance-derived``, ``buffer-refused-supply`` and ``buffer-refused-budget``; ``tests/test_gimsize_amplifier.tcl``: ``block-supply-sum`` and ``refused-supply``; the ``cycle`` bench's ``supply_current`` row at the three corners in ``signoff run signoff/autozero_amp.toml``. Not covered: the buffer's noise and output impedance are predictions only. No bench of the block measures them (the noise bench is ``autozero_amp-stretch:noise`` in pending), and the output impedance counts only through the ``amplify`` bench's gain and bandwidth.
   * - V3
     - A 1 kHz ripple read inside one 248 us amplify phase sees a quarter of a period, so the row reads 3.1 to 16.8 dB better than true, and a 50 dB core could pass.
     - major
     - The ``supply`` bench is an AC analysis in the amplify phase with each hold pinned through a noiseless resistor whose pole lies far below 1 Hz, cross-checked once at tt by a transient with CLK held low for 2 ms and the amplitude fitted over whole periods.
     - Not built yet: the ``supply`` bench and its cross-check (``autozero_amp:spec:psrr``). The method is in ``doc/autozero_amp.md``.
   * - V4
     - 100 kHz is the 25th harmonic of the 4 kHz clock, so a 2 mV phase-1 step each cycle reads 20 to 32 nV/rtHz there from no noise at all, and the bin's power scatters by 141% at any run length.
     - minor
     - The ``noise`` bench subtracts a run of the same deck with the trnoise sources at zero and takes the held-noise density from the variance of the per-cycle held values.
     - Not built yet: the ``noise`` bench, checked against 18.7 nV/rtHz worked by hand for 40 nV/rtHz of white amplifier noise (``autozero_amp-stretch:noise``).
   * - V5
     - The correction range left out the buffer's offset. With sigmas of 1 mV and 0.64 mV the 4 sigma sum is 4.75 mV, 171 mV on the holds at gm1/gm_aux = 36, and about 6% compression against 5%.
     - minor
     - The range check counts b, and the calibration pair gets the overdrive that the swing needs.
     - ``tests/test_gimsize_autozero.tcl``: ``hold-swing`` (171 mV from sigmas of 1 mV and 0.64 mV at gm1/gm_aux = 36) and ``hold-swing-orders`` (the core's and the buffer's sigmas in both orders, a systematic offset of either sign); ``tests/test_gimsize_amplifier.tcl``: ``block-meets`` and ``refused-compression``; the ``cycle`` bench's 40 mismatch samples in the ``offset`` and ``offset_corners`` rows, which draw the buffer's mismatch too. Not covered: as for P2, the compression is predicted and not measured.
   * - W6
     - The signed-off op-amp's extracted netlist met every row at ten corner crossings, but its phase margin fell to 66.0 degrees at ss, 3.0 V, 125 C with bcs passives and 66.6 degrees at ff, 3.0 V, 125 C with bcs, below the sizing's 68 degree aim (70.4 at fast_cold, where the aim was set), because low Cc and RZ were never paired with slow or hot devices in the sizing.
     - minor
     - The sizing predicts the margin at nine crossings (every process and supply at 125 C with bcs passives, where the review's lowest margins lay) and holds its aim at the worst. The VREF buffer holds 56 degrees there, its own crossing aim, against 63 degrees at its corners.
     - ``checks/predict.py`` (``make check``), which holds the predicted margin at ``ss_3.0V_125C_bcs`` to an ngspice run of the ``ac`` bench there, with its tests ``test_crossing_is_compared`` and ``test_crossing_margin_at_the_tolerance`` in ``tests/test_predict.py``; ``crossings-aim-held`` and ``sizing-refused-margin-and-supply`` in ``tests/test_gimsize_sizing.tcl``. The op-amp's extracted netlist at the crossings is run only through signoff's corners, which are not crossings.
   * - D1
     - The amplifier's document took the 100 ns step's bandwidth and overshoot for the circuit's, its sampled noise for the whole loop's, and the supply and noise benches for built.
     - minor
     - Each passage says what holds.
     - No test covers the text.
