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
       reset release (loop_swing, loop_overload rows at every corner); the recorded ss_hot
       loop run with three mismatch seeds (``make loop-mismatch``, README). The model
       carries the comparator offsets but does not report the swing.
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
       at 1550 ns, later moved to 14050 ns after nine reset cycles (D5).
     - ``loop`` bench runs from reset; ``dwa`` testbench checks ``first`` every cycle and
       asserts reset in mid-run; ``tests/test_behaviour.py`` checks that the model's first
       Cs2 transfer carries no charge, against the 0.28 V it would otherwise add.
   * - R5
     - medium
     - 0.1 % settling at 60 degrees and phase-1 stability with a 6 pF load needed 71 to
       84 uW.
     - phi2 settles to 0.5 % in 650 ns at ss_hot; phase-1 stability must not set the
       second-stage current; power table 58 uW.
     - ``ota_stability`` bench (both phases, test mux off and on); ``loop`` bench
       (power row); the model takes the phase-2 settling error of
       ``benches/ota_settling.sp`` at each corner and sample.
   * - R6
     - medium
     - At 60 dB OTA gain the zeros move from 5.78 to 8.06 kHz and peak SQNR falls 3.4 dB.
     - 70 dB design target at every corner; Calpha pre-distorted for 70 dB.
     - ``ota_gain`` bench, whose gain the model takes at each corner; ``model/ntf.py``
       computes Calpha for a given gain; ``make model-gain-sweep`` runs the model from
       55 to 80 dB.
   * - R7
     - medium
     - With one DWA pointer the Cs2A/Cs2B mismatch is modulated by (-1)^n and folds the
       DAC pattern into the band (-79 dBFS).
     - Three pointers: Cs1, Cs2A and Cs2B, each advanced by the count that its own
       capacitors used.
     - ``dwa`` testbench (per-path reference and element-usage spread); planted fault
       ``dwa_shared_pointer``; the model bench prints peak SNDR with DWA on and off for
       every mismatch sample.
   * - R8
     - medium
     - rms_ratio compared sampled model values with the continuous waveform, which the
       phase transitions move by 3 to 7 %.
     - Transistor rms taken from samples at the end of phi1, after the same reset.
     - ``benches/loop.py`` samples at 759 ns; ``tests/test_loop_figures.py`` checks the
       sampler on a record with large transitions between samples; model_agreement row
       (rms_ratio of the loop bench).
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
     - ``capbank`` and ``ota`` cells; ``benches/ota_noise.sp`` (.noise across CI in
       phase 2, with the rppd check) sizes the model's thermal noise.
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
       bank at every corner (``signoff/capbank.toml``), and the model bench takes the same
       ratios, element by element, from the extracted bank in its own run.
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

Review of the first transistor loop
-----------------------------------

The first loop on transistors was read cell by cell and bench by bench, four of its
benches were rerun at ss_cold and ff_hot with variants, and the system figures were
recomputed with an independent toolbox and difference-equation model. Each finding below
came with a failing case. The before and after figures are from ``signoff sim`` runs of
the named bench on the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The loop deck's trapezoidal integration at trtol 2 with a 50 ns step limit stopped
       at a latch edge of cycle 158 at ss_cold. The comparator offset bench with the same
       settings stopped at 63.3 us (cycle 40) and moved a threshold by 1.0 mV at tt
       against a gear, reltol 1e-4 reference.
     - Wire loads on the regenerating nodes (da, db, oa, ob, tails) and a bench source
       whose breakpoints every 0.5 ns from 755.5 to 760 ns keep the step short while the
       comparators integrate and regenerate. The threshold now agrees with the reference
       within 0.25 mV at tt, ss_cold and ff_hot, and the ss_cold loop runs all 265 cycles.
       trtol 7 was rejected: it still moved a threshold by 11 mV at ff_hot.
     - ``loop`` bench at every corner; its ``decision_errors`` figure (decisions that
       disagree with the comparator input sampled at 754 ns, outside a 2 mV band) and
       row, with tests in ``tests/test_measure.py``. On the extracted core at trtol 2,
       2, 0, 1 and 2 decisions of 256 disagreed at tt, ss_cold, ss_hot and ff_hot, from
       the other comparators' kickback. At trtol 4, which checks out against trtol 2 on
       a threshold deck at ff_hot, the CI run gives 0 at every corner.
   * - D2
     - high
     - ota_stability, ota_gain and startup built their own capacitors and single-NMOS
       switches, so a drawn capbank could never reach the phase-margin row.
     - The analog top is split into the OTA and ``whasel_network`` (every other cell), and
       the OTA benches load the OTA with that network at static phases. The common-mode
       loop is broken inside the OTA's own netlist (schematic or extracted) by moving the
       sink gates behind a probe (``benches/otabench.py``). Floating plates are held by
       ``rshunt`` and by inductor anchors on the summing nodes and Miller plates only.
     - ``ota_gain``, ``ota_stability``, ``ota_offset`` and ``startup`` on the extracted OTA
       and bank. Worst phase margin 81.5 deg at tt and 74.1 deg at ff_hot (phase 2),
       against 80.1 and 74.3 with the bench's own loads; ss_cold rose from 67.4 to 91.3.
   * - D3
     - medium
     - sel was registered on phi2, so the Cs1 levels changed after the reference switches
       closed. In two 48-cycle ss_hot runs, cycles 3 and 5 had phase-2 excursions of w of
       92.8 and 97.8 mV.
     - The DWA registers the decision on a bench phase ``dec`` at 775 ns, buffered in
       clkbuf. The same cycles fell to 13.8 and 25.7 mV, and the median from 25.5 to
       20.4 mV. The largest excursion left, 94.7 mV, comes at the start of a 0.39 V
       transfer and does not depend on the clock.
     - ``dwa`` testbench and ``flow`` (setup slack 5.30 ns, hold slack 0.12 ns, no route
       violation) with the new clock; ``loop`` swing row at every corner.
   * - D4
     - medium
     - comparator, switches, clkbuf and ladder had no wire loads and the summing nodes
       6 fF; 80 fF more per summing node took the step to 159.4 mV.
     - Floorplan wire loads on every schematic cell, the summing-node route at 20 fF, Cu
       360 fF, Cw 857 fF and 500 fF tap capacitors. The quantizer bench starts its plates
       and latches from initial conditions instead of ngspice's transient fallback.
     - ``quantizer`` bench: 170.4, 170.8, 170.7 and 170.0 mV at tt, ss_cold, ss_hot and
       ff_hot. Planted fault ``summer_route_load`` gives 157.6 to 158.3 mV and fails the
       row at every corner.
   * - D5
     - low
     - After reset release the output common mode reached 1.02 V at tt and 1.04 V at
       ss_hot. The run starts from initial conditions with the OTA's internal nodes at
       0 V, and two reset cycles were too few for the common mode to settle.
     - Nine reset cycles, release at 14050 ns. At ss_cold the common mode is 0.605 V at
       release and stays within 0.554 to 0.643 V afterwards. No OTA change was needed.
     - ``loop`` bench (swing row from release); ``startup`` bench counts cycles to 30 mV
       from the supply ramp, read at the end of each phase.
   * - C1
     - low
     - Calpha = 0.0017 CI suited 66 dB of OTA gain; the OTA measures 71 to 76 dB.
     - Calpha set for the median gain of 74 dB (0.00263 CI). The drawn square is 2.185 um
       because the layout adds 0.42 fF of strap capacitance to CI and Cf2.
     - ``capbank_ratios`` on the extracted bank: zero term 0.00263 at tt, 0.00261 at ss
       and 0.00265 at ff_hot, inside its 0.0023 to 0.0028 row.

Review of the signed-off modulator
----------------------------------

The signed-off design was read cell by cell and bench by bench, with the loop waveforms of a
clean-clone CI run, and three benches were rerun with variants at ss_cold on the schematic.
Each finding came with a failing case. The figures after the fix are from ``signoff sim``
runs of the named bench (schematic comparator, summer and ladder; extracted OTA and bank)
unless the row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - ``comparator_offset.sp`` tied rp to rn, so the row saw only the middle comparator.
       With rp - rn = +171 mV, as the upper comparator is connected, mean -+ 3 sigma was
       -31.0 to +30.3 mV (sigma 10.2 mV) at ss_cold, and one 8-sample run reached
       +40.5 mV, because each pair's own weak tail moved an outer threshold one for one.
       The lower threshold also moved by 4.7 to 7.2 mV with the other comparators'
       decision timing.
     - Crossed input pairs over mirrored sinks, so each pair is balanced at its own
       threshold and works against a constant current. The offset bench drives all three
       comparators as connected, on the real ladder, and the locked row holds the one with
       the largest spread. The model's threshold staircase covers six sigma of 6 mV.
     - ``comparator_offset`` at ss_cold, 30 samples: middle -15.0 to 15.2 mV (sigma
       5.03 mV, locked row), upper -14.8 to 10.6 mV (4.23), lower -9.7 to 13.5 mV (3.86),
       own rows for the outer two. ``comparator_kickback`` (own row, 2 mV at every corner):
       0.31 and 0.20 mV at tt and ss_cold. Tests in ``tests/test_thresholds.py`` and
       ``tests/test_blocks.py``.
   * - E2
     - high
     - ``quantizer.sp`` read the step at the latch edge, before the comparators drew their
       gate charge. At ss_cold the signal step fell from 170.8 mV at the edge to 148.9 mV
       3 ns later, the ladder step to 154.9 mV, under the 160 mV of the specification.
     - The bench reads the smallest signal or ladder step from the latch edge until the last
       comparator has decided. Summer at Cu 1.08 pF and Cw 2.57 pF with 4 pF reservoirs and
       4 um switches, 1.3 pF taps, ladder step 174.5 mV. The route fault was re-derived at
       its former fraction of Cu (300 fF).
     - ``quantizer`` at every corner: 170.9, 170.5, 171.5 and 170.8 mV at tt, ss_cold,
       ss_hot and ff_hot, decided 3.5 to 4.5 ns after the edge, and 169.8 to 171.3 mV at
       the crossed corners; the route fault gives 158.6 to 158.9 mV. Tests in
       ``tests/test_quantizer_step.py``.
   * - E3
     - medium
     - Every resonator capacitor but CI swings between vcm and the summing node, so the OTA
       offset reaches the output. The three mismatch seeds of the ss_hot loop gave a mean
       of v - u of -4.69, +4.69 and -4.69 mV and a shaped error of -41 to -42 dBFS, and no
       figure stated the converter's offset.
     - Offset error as 9.33 times the OTA offset, the gain that the model's loop equations
       give at DC (``behaviour.offset_gain``), and gain error from the model with the
       extracted bank's ratios, each with a row of the project's own. The loop prints the
       mean of v - u and the shaped error without it. Chopping or auto-zero is left for a
       later mode.
     - ``converter_offset`` (30 samples, 3 sigma within 18 mV at tt and ss_hot) and
       ``gain_error`` (8 samples, within 0.1 dB) rows. The OTA offsets of seeds 1 to 3 at
       ss_hot (-0.595, +0.551, -0.526 mV, ``signoff sim ... ota_offset --samples 3``) give
       -5.5, +5.1 and -4.9 mV, against the recorded -4.69, +4.69 and -4.69 mV, which a
       256-cycle record resolves to 2.34 mV. Tests in ``tests/test_behaviour.py`` and
       ``tests/test_offset_gain.py``.
   * - E4
     - medium
     - rms_ratio was 1.009 at tt and 0.936 at ff_hot, 3.6 % from the 0.9 limit, with no
       stated cause.
     - The cause is the figure itself: model and transistors part at the first decision
       that lands within the model's error of a threshold, and from there the ratio spreads
       with a sigma of 3 % (0.936 is a 2.3 sigma draw). The model's thresholds now come from
       a 2 mV staircase. A replay that starts every cycle from the transistor's own w and
       decision measures the model's equations alone, and shows the DAC charge at ff_hot
       0.4 % short of Cs x 0.9 V, whose mechanism is not found. Every corner within 5 % of
       rms_ratio is not reached and is not a row.
     - ``model_step`` row (one-cycle error under 2 % of the rms of w at every corner):
       0.48, 0.99 and 0.72 % on the tt, ff_hot and ss_hot loop runs read while designing,
       and 0.51, 0.59, 0.72 and 0.46 % at tt, ss_cold, ss_hot and ff_hot in the CI run of
       1830dc8, where rms_ratio was 1.028, 1.018, 0.944 and 0.973; ``model_agreement`` row as
       before. Tests in ``tests/test_loop_figures.py``.
   * - E5
     - medium
     - The loop took 54 to 59 CPU-minutes a corner and CI about 400 CPU-minutes, so a
       2-core machine would not end CI inside 120 minutes.
     - Profile of a tt loop (84.6 % of the time in device loading, 4.22 Newton iterations a
       point, 331 accepted points a cycle, most after the clock and latch edges) and five
       cuts on 24-cycle runs, in ``doc/failures.rst``; none saves more than 2 % within the
       0.5 mV allowed. The comparator offset bench runs its three staircases at once (55 s a
       sample at ss_cold against 148 s).
     - CPU printed by ``times`` in ``.ci/run``: the CI run of 1830dc8 took 88 minutes and
       501 CPU-minutes, the loop 54 to 61 minutes a corner; pending row loop-cpu.
   * - E6
     - high
     - At ss_hot a comparator within 0.1 mV of its threshold resolved after dec, so dout
       showed a code the DAC never used.
     - Output from the DWA's decision register, which sets both DAC paths.
     - ``late_decision_codes``, ``code_mismatches`` rows.
