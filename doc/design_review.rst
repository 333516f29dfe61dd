Design review
=============

The plan was reviewed before design work by reviewers who had only the specification
and the plan. Each finding below was shown with a failing case and changed the plan.
Later cases, found by a second reading of the plan and by the NTF script, are added at
the end. The last column names the test or run in this project that covers the finding,
or the part not built yet that will hold it (also listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A summer adding w[n] and w[n-1] needs 1.8 times the weight on w, and then no
       reference inside 1.08 V gives a 160 mV comparator step with the OTA inside 0.35 V.
     - Both numerator taps at the resonator input (Cs1 and the two Cs2 paths), so
       w = b'(y - u) and the summer adds only u and w.
     - ``quantizer`` bench (quantizer_step row); ``loop`` bench (loop_swing row).
   * - R2
     - high
     - The swing budget held only the settled peak. Comparator offsets, OTA offset and the
       phase-2 kick took the raw peak to 0.39 V and the quantizer to 2.13 steps.
     - b' = 0.42, comparator sigma target 5 mV, OTA offset sigma target 2 mV, kick under
       0.1 step, swing budgeted and measured as the raw transient maximum.
     - ``loop`` bench prints ota_peak_v as the raw maximum over every time point after
       reset release (loop_swing, loop_overload rows at every corner). Not built yet: the
       recorded ss_hot loop run with three mismatch seeds and the model's swing with
       the comparator offsets.
   * - R3
     - high
     - The step row printed the ladder tap difference, which cannot see the summer. With
       80 fF of parasitic on a 150 fF Cu the real step is 157 mV while the ladder says 180.
     - step_mv is the smaller of the signal step through the summer (three comparators
       attached) and the ladder step; Cpar at most 0.15 Cu; ladder within 3 % of g.
     - ``quantizer`` bench; planted fault ``summer_route_load`` (100 fF more on each
       summing node) must fail the quantizer_step row.
   * - R4
     - high
     - No defined start: the first Cs2 transfer used a DAC code it never sampled and
       kicked w to 0.505 V; holding rst_n with clocks running put the poles on the unit
       circle.
     - rst_n resets the loop (CI shorted, Cf2 and Cs2 plates at vcm, pointers cleared);
       the first Cs2 transfer after release goes to vcm (the DWA's ``first``); release
       at 1550 ns.
     - ``loop`` bench runs from reset; ``dwa`` testbench checks ``first`` every cycle and
       asserts reset in mid-run. Not built yet: the model test of the reset kick.
   * - R5
     - medium
     - 0.1 % settling at 60 degrees and phase-1 stability with a 6 pF load needed 71 to
       84 uW.
     - phi2 settles to 0.5 % in 650 ns at ss_hot; phase-1 stability must not set the
       second-stage current; power table 58 uW.
     - ``ota_stability`` bench (both phases, test mux off and on); ``loop`` bench
       (power row). Not built yet: the model with the measured settling error.
   * - R6
     - medium
     - At 60 dB OTA gain the zeros move from 5.78 to 8.06 kHz and peak SQNR falls 3.4 dB.
     - 70 dB design target at every corner; Calpha pre-distorted for 70 dB.
     - ``ota_gain`` bench; ``model/ntf.py`` computes Calpha for a given gain. Not built
       yet: the model's gain sweep.
   * - R7
     - medium
     - With one DWA pointer the Cs2A/Cs2B mismatch is modulated by (-1)^n and folds the
       DAC pattern into the band (-79 dBFS).
     - Three pointers: Cs1, Cs2A and Cs2B, each advanced by the count that its own
       capacitors used.
     - ``dwa`` testbench (per-path reference and element-usage spread); planted fault
       ``dwa_shared_pointer``. Not built yet: the model's DAC error with DWA on and off.
   * - R8
     - medium
     - rms_ratio compared sampled model values with the continuous waveform, which the
       phase transitions move by 3 to 7 %.
     - Transistor rms taken from samples at the end of phi1, after the same reset.
     - ``benches/loop.py`` samples at 759 ns; ``tests/test_loop_figures.py`` checks the
       sampler on a record with large transitions between samples. The model_agreement
       row waits for the model.
   * - R9
     - low
     - even toggled on the phi1 edge and latch rose on the phi1e falling edge.
     - even toggles at 1550 ns, latch rises at 755 ns.
     - Clock sources of ``benches/loop.sp``.
   * - R10
     - low
     - OTA thermal noise was taken as half of kT/C; with Cc = 1 pF it is about equal, and
       OTA flicker sees a gain of 8.9.
     - CI = 3 pF per side, Cc at least 1.5 pF, flicker at most 7 uV rms.
     - ``capbank`` and ``ota`` cells. Not built yet: the model's thermal estimate from
       .noise.
   * - R11
     - low
     - The CI time estimate left out the mismatch samples and the planted faults.
     - Estimate restated; faults aim at short rows.
     - CI time recorded in the README.
   * - S1
     - high
     - Layout strays of 20 fF on both Cf2 paths move the zero term from 0.0032 to 0.0099
       and the zero to 10 kHz, costing about 8 dB of in-band noise, while every
       transistor row still passes and the model keeps the nominal ratios.
     - The model must take its capacitor ratios from a charge-transfer bench on the
       capbank with its switches, at each corner (extracted once the layout exists).
     - ``capbank_ratios`` bench measures each path's charge against CI on the extracted
       bank at every corner (``signoff/capbank.toml``). Not built yet: the model that
       takes those ratios.
   * - S2
     - high
     - The DWA had no output that could put a Cs2 path at vcm, and a flag cleared on the
       first phi1 edge after release was gone before the first phi2 that needs it.
     - A ``first`` output from the DWA to the switches puts the transferring Cs2 path at
       vcm; it is held through the first phi2 after release and cleared on the second
       phi1 edge.
     - ``dwa`` testbench (``first`` against its reference every cycle, reset in mid-run);
       ``loop`` bench.
   * - S3
     - low
     - The plan pre-distorts Calpha to 0.0017 CI for 70 dB, but the charge equation at
       the summing node (input capacitance 2.94 CI switched onto it in phi2) gives a
       zero-term shift of 2.94/A and a Calpha of 0.0023 CI at 70 dB.
     - ``model/ntf.py`` derives Calpha from the finite-gain charge equation for the
       gain it is given; the capbank takes the value for the OTA's measured gain.
     - ``tests/test_ntf.py`` (Calpha falls with gain and equals 2 - 2 cos(alpha) for an
       ideal OTA).
