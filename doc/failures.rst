Design failures
===============

Each failure met while the blocks and benches were brought up, with its cause and
the fix that was kept.

OTA
---

- **DC state latched with the outputs near 0 V.** The CMFB acted on the first-stage
  loads through a replica, and the summing-node common mode, the tail and a
  high-impedance first-stage common mode formed a positive loop above unity gain.
  The first-stage common mode was made low impedance (a diode for common mode through
  a sense node), the CMFB was moved to the output sinks alone and the tail made
  composite.
- **Gain 67 to 68 dB.** A plain sg13_lv NMOS has an intrinsic gain of only 30 to 60.
  The input pair, tail and output sinks became composite devices (a long bottom device
  under a wide top one), giving 71 to 77 dB.
- **Input flicker noise 26 uV rms.** It came from 10 um2 PMOS loads. The loads grew to
  160 um2 and the input bottom devices with them.
- **Phase-1 margin 62 degrees at ss_cold.** The on-resistance of a small transmission
  gate cut the phase-1 compensation capacitor out near crossover. The gates were widened
  to 10 and 20 um (67.6 degrees).
- **Output common mode 31 mV low.** The switched-capacitor CMFB has unity gain, so any
  sink-to-driver mismatch shows directly. The sinks were resized to 8 units (6 mV).
- **No DC solution at ss_cold.** The triode PMOS sense resistors turn off when the
  first-stage output falls below the threshold, which could also lock start-up. Long
  NMOS triode devices were added in parallel.
- **Power 44.7 uW.** The second stage was trimmed to 9 uA per side (about 37 uW).
- **CMFB output switch off at ss_cold.** A lone NMOS barely conducts with the output at
  0.78 V. It became a transmission gate.

OTA benches
-----------

- **Bench latched at DC.** Tying the summing nodes to the outputs let the solver find
  inputs and outputs both near 0 V. The summing nodes are anchored at vcm +- vdiff/2.
- **False DC solution in phase 2.** The CMFB node settled at -1.4 V and the ideal anchor
  supplied 61 mA through an off switch. Every anchor has 1 Mohm in series.
- **Phase-2 DC solution failed.** The disconnected Miller plates float. A bench-side
  inductor anchor holds them in phase 2 only.
- **A failed analysis printed a passing margin.** The margin was initialised to 1000.
  Margins now start at 0 and need a valid crossing and DC point.

Switches, clock buffer and capacitor bank
-----------------------------------------

- **Complement skew of 143 ps at tt and 244 ps at ss_cold.** A 0.5/1 um re-buffer drove
  the 4/8 um driver. It was upsized to 2/4 um (51 ps), and after the gated phases became
  NAND2 outputs the true-phase inverter was widened to 3/6 um (78 ps at tt, 123 ps at
  ss_cold).
- **Unit capacitor sized with the wrong perimeter term** (0.08 s instead of 0.16 s for a
  square). It was caught by recomputing the capacitance before any netlist was written.
- **Charge-check bench did not converge.** Its integrator had 1 pF with 1e15 ohm across
  it. It now uses 100 pF with 1 Gohm, which droops by less than 0.1 fC per window.

Comparator, summer and ladder
-----------------------------

- **A NAND SR latch hung directly on the StrongARM outputs decided wrong at +2 mV.** Its
  load depended on the stored state. Inverters now isolate the outputs and a NOR SR latch
  follows them.
- **Offset sigma 10.6 mV.** It was dominated by minimum-length latch NMOS. Latch NMOS of
  2/0.5 um and input devices of 3/1.6 um brought it to about 5 mV.
- **The outer comparators did not flip 57 mV past their tap.** The summing node sits
  behind the tracking switches and sagged by half the signal when the comparators drew
  their kickback charge, while the decoupled taps sagged 11 %. Each summer bottom plate
  got a 1 pF reservoir, and the tap capacitors were sized to compress the same way.
- **A floating tail crept up after p2e released the summing node**, a 21 mV common-mode
  shift and a -19 mV threshold error at ss_cold. The tail is precharged to vdd and the
  p2e switch is 2 um wide.
- **One shared tail steered current between the two pairs** when their common modes
  differed: 15 mV of difference scaled the threshold by 14 %. Each pair has its own tail
  (3.6 %).
- **A strong tail gave too little integration gain** (sigma 8.7 mV at ff_hot). A weak
  0.5/1 um tail brought it to about 6 mV.
- **'Timestep too small' at a latch edge** in some mismatch samples of the offset bench.
  The bench limits the step to 10 ns and the latch net carries its 20 fF wire load.
- **Step read before the comparators drew their gate charge.** The quantizer bench read
  the step at the latch edge. Read from the edge until the last comparator has decided, the
  summer of Cu 360 fF with 1 pF reservoirs gave 150.8 mV at ss_cold (signal 150.8, ladder
  155.1, decided 2.74 ns after the edge), because the comparators' input capacitance, about
  118 fF per summing node with switched tails, took 13 % of the step. The bench now reports
  the smallest signal or ladder step over that window. Attempts at ss_cold:

  - 100 pF reservoirs: the tracking switches could not charge them, and the step fell to
    0.92 of its edge value at best;
  - summer twice as large with 2 pF reservoirs: 161.4 mV; three times with 3 pF: 166.3 mV;
  - four times with 4 pF and 1.3 pF taps: signal 170.1 mV, but the ladder held the step to
    163.6 mV (162.2 at ss_cold_bcs);
  - crossed-pair comparator (about 58 fF a summing node) on the old summer: 160.2 mV
    (157.5 at ss_cold_bcs); with a summer twice as large, 162.3 mV, held by the 500 fF taps.

  Kept: the crossed-pair comparator with Cu 1.08 pF, Cw 2.57 pF, 4 pF reservoirs, 4 um
  switches, 1.3 pF taps and the ladder step at 174.5 mV, which gives 169.8 to 171.5 mV at the
  eight corners of the quantizer bench, with signal and ladder within 0.3 % of each other
  at the decision.
- **Route fault no longer caught.** On the three-times summer, 100 fF more on each summing
  node moved the step by only 4 mV (166.6 mV at ss_cold, 165.6 at ss_cold_bcs). No summer
  that keeps 168 mV during the decision leaves 100 fF visible: Cu 720 fF with 6 pF
  reservoirs gave 167.5 mV and still 161.4 mV with the slip. The planted fault was
  re-derived at the fraction of Cu it had before (0.28 Cu, 300 fF), which gives 158.6 to
  158.9 mV at ss_cold, tt and ff_hot.

Whole loop
----------

- **No operating point for the whole modulator.** The idle capacitor plates and the CMFB
  node have no DC path, and ngspice ended in NaN. The loop deck starts the transient from
  initial conditions on the references, inputs and OTA terminals (``uic``), and the reset
  cycle settles the rest.
- **256-cycle run estimated at over an hour.** The XSPICE bridges of the DWA cut trtol to
  1 for the whole circuit, giving about 900 time points a cycle. The deck sets
  ``xtrtol=7`` and reltol 1e-3, and the count fell to about 220 a cycle.
- **Comparators decided at random in the loop.** At trtol 7 the trapezoidal integrator
  stepped over the whole regeneration (0.35 ns steps against time constants of tens of
  ps) and 43 of 256 decisions disagreed with the comparator input. Gear at the same
  tolerance stopped with 'timestep too small' at a latch edge. The loop deck runs
  trapezoidal at trtol 2, which resolves the decisions, at about 25 minutes a corner.
- **The DWA sometimes advanced twice in a cycle.** The bridges read 0.5 to 0.6 V as X, and
  a clock passing 0 to X to 1 is two rising edges in Verilog, so one Cs2 path took a
  wrong code and w jumped by 0.19 V. The bridges now have one threshold at vdd/2.
- **The DAC took a code that the comparators never gave.** The three comparator outputs
  settle within a fraction of a ns of each other. When two of them reached d_cosim 0.3 ns
  apart, the combinational sel output stopped on the intermediate code (110 for 111)
  while Icarus held the right one, so one Cs1 element went to the wrong reference and w
  jumped by 0.38 V. The DWA now takes the decision on the rising edge of phi2, and every
  output changes once a cycle, on a clock edge.
- **The output code and the DAC code differed at ss_hot.** The output pins dout0..2 came
  straight from the comparators' SR latches, while the DWA registered the same signals on
  dec for the DAC. The tail sinks of about 2.4 uA a pair make the latch slow at ss_hot, and
  a comparator whose input lay within tens of uV of its threshold resolved after dwa_dec:
  the DAC levels of Cs1 and of the next Cs2 transfer came from the previous bit, the output
  from the new one, an unshaped step the loop never fed back. In a 256-cycle loop at ss_hot
  (mismatch sample 1) one such cycle took the in-band error of v - u from -64.8 to
  -36.7 dBFS, and the behavioural model with a 14 uV window of late decisions lost 14 dB of
  peak SNDR in 2^16 cycles. The 256-cycle benches held no decision that close to a
  threshold, the decision row compared dout with the comparator input and not with the DAC
  code, and the flow's constraint timed the comparators at 765 ns, 10 ns after latch. The
  ``late_decision`` bench now steps the quantizer input (summer, ladder, the three
  comparators, the clock buffer and the DWA through d_cosim, one cycle a trial) about each
  threshold by bisection and compares the output code with the Cs1 code and the next Cs2
  code; the loop counts the same mismatches every cycle. The output is now the DWA's
  decision register, which also sets sel and the next sel_d, and the comparator outputs
  are pins therm0..2 into the DWA alone. ``signoff sim signoff/whasel.toml late_decision
  --corner ss_hot`` with the extracted summer, ladder and comparators: 13 of 39 trials
  resolved after dwa_dec (21.35 ns after the bench's latch edge), the latest decisions at
  2 mV of overdrive came 18.17 to 18.68 ns after it with 0.88 to 0.93 ns per factor e of
  overdrive, and inputs within 66 to 98 uV of a threshold resolved late. With the planted
  patch ``tests/faults/dwa_output_from_comparators.patch`` (the old wiring) the same run
  counted 13 mismatching codes, and the DWA testbench 3997 failures in 4000 cycles; with
  the register, none and none. The flow's constraint now times therm 2.67 ns before dec
  at the DWA's pin, as the 2 mV decision of that run, and dout as valid 10 ns after dec.
  The first cut of the register left the Cs1 pointer on phi1, so sel, now decoded from the
  register, changed a second time at the start of phi1 and the reference drivers switched
  while Cs1 sampled. The 256-cycle loop at ff_hot then drifted from the run before by 8 to
  18 uV of w in its first ten cycles, one decision 0.17 mV from the middle threshold went
  the other way at cycle 115, and the record's figures moved (shaped error -70.5 against
  -67.9 dBFS, rms_ratio 0.924 against 0.960; CI run of 7e7a88a against ``signoff sim`` of
  25ee832 on the same machine, both on the extracted core), while tt, ss_cold and ss_hot
  repeated every printed digit.
  The pointer now advances on dec by the previous code, so sel changes once a cycle, on
  dec, as before; the DWA testbench checks sel through phi1 and counted 1907 failures on
  that first cut. In the CI run of 09f16c4 the ff_hot loop gave -67.9 dBFS and rms_ratio
  0.960 again, and the tt power fell from 47.389 to 47.374 uW, as a second switching of the
  reference drivers each cycle would explain (not measured apart).

OTA layout
----------

- **Metal1 notches at the taps (M1.b).** Each tap stub started at the tap's active edge,
  0.11 um short of the tap's Metal1. The stubs now start 0.3 um inside the tap.
- **Two vias of one net on one track (M1.b, V1.b).** An up-stub and a down-stub of the
  same net landed 0.38 um apart, each with its own via. Stubs within 0.7 um are joined on
  Metal1 and share one via.
- **Track pads too close to the taps in the row of 0.15 um devices (M1.b).** The taps stood
  taller than the 0.3 um row. A row is now at least as tall as a tap.
- **Metal2 ending on the via at the rppd heads (M2.c1).** The bar is extended by 0.25 um.
- **Open-loop bench at ss_cold in a second state.** With unity feedback from each output to
  the opposite input, the input common mode followed the outputs and the operating point
  fell back to a transient with the input pair off. Anchors now keep the input common mode
  at vcm, as in ``ota_gain``.
- **No operating point with the extracted OTA at ss_cold.** Magic extracts each rppd body
  as a node reached only by capacitors. The OTA decks set ``rshunt=1e12``, which gives
  every node 1 Tohm to ground (1 pA at 1 V).

Capacitor bank layout
---------------------

- **Wire loads in a drawn cell.** LVS refused ``cparasitic`` as an element it cannot draw.
  The bank's wire loads were deleted, because the extraction brings its own.
- **Off-grid shapes.** PCell origins and half-unit offsets were off the 5 nm grid, and the
  two vias of a stub rounded apart (TopVia1 spacing 0.415 um). Every coordinate is
  snapped, and a stub centre is snapped before its vias are placed.
- **Strays moved the zero term.** The first drawing put 2.3 fF more on Cf2A than on Cf1,
  and the zero term read 0.00337 against 0.0023 to 0.0028. Top-plate tracks ran beside
  the bottom plates of row 0 and lanes coupled to the next column's top strap. Grounded
  shield tracks and covered vss lines now make the CI, Cf2A and Cf2B paths equal within
  0.001 fF, and the Calpha square was shrunk from 2.24 to 2.185 um to absorb the 0.42 fF
  of strap and lane capacitance that CI and Cf2 carry and Cf1 does not.
- **TopMetal1 spacing and width.** The shield covers came within 1.565 um of the PCell's
  TopMetal1, and the smaller Calpha left its strap 1.585 um wide. The covers were
  narrowed and the strap inset reduced to 0.27 um.
- **Units left floating at the track ends.** The tracks were cut at the last lane drawn
  rather than the farthest one, so two units of the rightmost column floated and LVS
  failed. The cut now takes the farthest lane.
- **TopVia1 partly outside TopMetal1 (TV1.d).** The via joining each covered vss line to
  the vss track sat at the shield's centre, 0.11 um beyond the right edge of the
  TopMetal1 cover. The kit's TV1.d rule, a distance check between the via's edges and the
  metal's, gave no marker for an edge outside the metal. The via now sits at the middle of the cover, 2.04 um from each edge.

Ladder and summer layout
------------------------

- **Substrate taps against the end dummies (pSD.b, EXTB.c).** The ladder's substrate-tap
  strips sat within 0.31 um of the end dummies' implant and EXTBlock. They were moved 2 um
  further out.
- **vrefn shorted to vss.** The vrefn track ran outward across the Metal3 vss bar, and LVS
  found the two nets joined. Both reference tracks now turn inward, each on its own level.
- **Ladder step ahead of the signal at ss_cold.** With 62 legs (12 in the middle, 174.2 mV)
  the taps sagged more than the summing node while the comparators decided, and the step
  became ladder-limited at 169.84 mV at ss_cold (170.25 at tt), 1.1 % above the 168 mV that
  keeps 5 % margin. With 72 legs and 14 in the middle (175.0 mV) the signal is the limit
  again, at 170.31 mV at ss_cold.
- **Gate contact on the wrong side (Cnt.g).** The summer's NMOS gate-contact poly was
  extended on the wrong side of the contact. The extension was flipped.
- **TopVia1 outside the riser pads (TV1.c).** Each bottom-plate riser's Metal5 pad was
  1.0 um square under two 0.42 um cuts 0.84 um apart, so each cut stood 0.13 um out of it,
  and TV1.c gave no marker, as TV1.d gave none in the bank. The pad is now 1.6
  by 1.0 um, 0.17 um beyond both cuts.
- **Wide plates near the vss track (M5.f).** The summer's Metal5 plates were 0.5 um from
  the vss track, under the 0.6 um spacing of wide metal. The track was moved up 0.3 um.
- **Summing-node parasitic above its estimate.** sump first carried 46.4 fF to vss; moving
  the sump and sumn drops under the middle dummy column took off 3.8 fF, and three further
  variants saved 0.6 to 1.8 fF each and were not kept. Each summing node now carries 43 to
  46 fF to vss and 6 fF to the other, against the 30 fF that the schematic estimated.
  Magic gives each unit's top plate about 1.26 fF to the substrate (a lone unit was
  extracted to check), 34 fF for 27 units, which the kit's cap_cmim model leaves out and
  the estimate did not count. The loaded gain still agrees with the ladder within 1 %, and
  the step keeps its margin.
- **Route fault on a drawn summer.** The fault patched the summer's wire-load lines, which
  the drawn summer no longer has. It now adds a 300 fF capacitor from each summing node to
  vss in the schematic and the layout alike, and its entry rebuilds the summer's GDS.

- **Kickback bench out of its window on the drawn quantizer.** With the ladder, summer and
  comparators all extracted, the upper comparator's threshold stood at 176.0 mV of y at
  ss_cold, 3.3 mV above the y that 0.6 V of u gives through the loaded summer (172.7 mV),
  and the bisection, 3.2 mV of y wide on either side, never bracketed it. The outer taps
  are 175.0 mV apart (14 of 72 legs), 1.3 % above the loaded signal step, and the middle
  comparator reads 1.5 mV through the summer. The bisection now spans 6.4 mV of y on
  either side in seven steps, with the same 0.1 mV last bracket; the kickback then reads
  0.81 mV at ss_cold and 0.80 mV at ff_hot.

- **Quantizer step not measured at ss_hot on the drawn comparator.** The step bench took a
  comparator output still low 10 ns after the latch edge as a failed run, and at ss_hot the
  extracted comparators decide in 10.6 to 12.0 ns (8.6 ns at tt, 9.8 ns at ff_hot): the
  drawn da, db, oa and ob carry more capacitance than their wire loads did, and the 2.4 uA
  tails integrate it more slowly when hot. The decision only has to stand when dec
  registers it, 20 ns after the latch edge, so the bench now waits that long, and the deck's
  latch-edge time points reach 775 ns. The step at ss_hot is 171.35 mV, read until the last
  comparator has decided (first CI attempt of the drawn quantizer, commit 6e01eca).

- **Loop time-out on the drawn core.** In the first CI run with the four cells drawn
  (commit 6e01eca) every corner of the 256-cycle loop was stopped by the bench's 90-minute
  time-out at about 88 % of its 414 us, after about 78 CPU-minutes; on the schematics the tt
  loop took 69.5 CPU-minutes for all of it. The extracted cells bring about 3,500 capacitors
  to the loop, where their schematics carried 89 wire loads. The time-out is now 150
  minutes, and the loop's CPU stays on the pending list.

- **Decision error at ss_cold on the drawn core.** The CI run of 1cf9f79 counted one loop
  decision of 256 at ss_cold outside the 2 mV band: in cycle 14 the upper comparator
  decided low 2.37 mV above thp - thn, sampled 1 ns before the latch edge. It also decided
  low at 1.80 and 0.60 mV and high from 5.30 mV, so in the loop its threshold lies about
  2 mV or more above the tap, where the kickback bench, whose summer sees ideal drivers,
  puts it 1.0 mV above; at tt the loop brackets it between 0.7 and 4.5 mV. The three latch
  edges pull sump - sumn down by 0.7 to 1.0 mV within 5 ns while the comparators
  integrate. Runs of the first 36 cycles of the ss_cold loop from the same deck (one thread
  each, other runs on the machine) reproduced the error and tried:

  - trapezoidal integration at trtol 1 and reltol 1e-4: every decision the same, but the
    sampled input of cycle 14 read 1.96 mV, inside the band, and the OTA output differed by
    up to 0.70 mV; 1649 s of CPU against 593 s;
  - gear integration at trtol 2 and reltol 1e-4: cycle 14 decided high at 2.65 mV, and the
    run diverged from there; 1804 s;
  - the comparator and the summer with every coupling kept (only dummies dropped and
    parallel devices merged): the same error at 2.37 mV; 594 s;
  - Magic's netlists unreduced: cycle 14 decided high at 2.30 mV (the OTA output within
    0.07 mV of the reduced run until then), no error in the 36 cycles; 721 s.

  The upper comparator's threshold in the loop thus sits at 2.0 to 2.6 mV above its tap at
  ss_cold, and whether a cycle falls outside the band turns on 0.4 mV of integration error
  in the sampled input. No repair of the circuit has been tried yet; the row is on the
  pending list. Lowering the common shift of the three thresholds (1.1 to 1.5 mV at the
  middle comparator in the kickback bench) or the differential kick of the latch edges on
  the summing node is where a repair would start. The kickback deck of that CI run, cut to
  the middle comparator latching with the others at tt, splits its 1.19 mV: 0.45 mV with
  the summer replaced by a stiff source of the same gain through 200 ohm and the other two
  comparators removed (the comparator's own offset in that connection), 0.55 mV with them
  back, 0.67 mV with the real summer and the middle comparator alone. The other two
  comparators' latch edges thus add about 0.5 mV through the summer's source impedance.
  The same cut for the upper comparator at ss_cold (CI run of 0bc8ece) puts its threshold
  1.1 mV above the tap with everything connected, 0.5 mV with the real summer and the
  upper comparator alone, 0.2 mV with a stiff source alone, and 1.0 mV below the tap with
  a stiff source and all three comparators: the other two comparators' kick changes sign
  with the summer's impedance. The loop puts the threshold 0.9 to 1.5 mV higher still than
  this bench, whose summer sees ideal sources through 200 ohm in place of the OTA output
  and the input, so the bench that holds the threshold shift does not yet drive the summer
  as connected.

- **Route fault's build failed on a shared temporary file.** In the CI run of 1cf9f79 the
  summer_route_load fault's build stopped in the kit's PCell library, which writes
  via_stack_code_pre.py into the temporary folder when it loads and deletes it after: a
  second layout build running at the same moment had deleted it first. Fix: ``make cell``
  gives each layout build a temporary folder of its own (TMPDIR).

- **Loop CPU on the extracted cells.** Loops of 30 cycles at tt (the CI deck of 6e01eca
  cut to 9 reset and 21 running cycles, one thread each, four to six at a time on this
  machine) put the cost of Magic's netlists at 27 % over the schematics (466.8 against
  367.2 s). Swapping one cell at a time back to its schematic saved 40 s for the switch
  array, 32 s for the comparator, 16 s for the ladder and 5 s for the summer: the switch
  array has the schematic's 240 devices but 2,121 couplings, and each comparator's matched
  halves and four dummies are separate devices. ngspice's rusage gave 20.1 s of LU solve
  against 10.3 and about 117 s outside load and solve against 58, besides 28 s more
  loading. Attempts, each compared within its batch with the decisions and the sampled
  OTA output of the unreduced run:

  - the dummies dropped alone: 465.6 s, no saving;
  - couplings under 50 aF dropped: 429.1 s, 17 % over the schematics, OTA output within
    0.37 mV, no decision moved;
  - couplings under 100 aF dropped, dummies dropped and parallel devices merged, with
    their ad and as taken from the first: 362.7 s, level with the schematics, OTA output
    within 0.23 mV;
  - kept (``layout/reduce.py``): dummies dropped, only parallel devices with equal
    parameters merged, with m, and couplings under 100 aF moved to ground at both nets
    rather than dropped: 407.6 s against 390.8 s for the schematics with the OTA and bank
    reduced the same way, 4.3 % more, OTA output within 0.13 mV and no decision moved; the
    same with 50 aF took 8.7 % more.

- **Kickback bench unresolved at ss_hot on the drawn comparators.** In the CI run of
  6e01eca the bisection of the upper comparator with the other two latching late reached a
  trial 0.01 mV of y from its threshold, whose decision stood at 0.32 V of 1.08 V when it
  was read 19 ns after the latch edge, and two neighbouring trials sampled y in the wrong
  order at the 10 uV level. The bench stopped, and the row stands on the pending list with
  the other corners' 0.70, 0.81 and 0.80 mV. Fix: each threshold is now bracketed in u,
  the input the bisection sets and which rises monotonically, and carried to y along the
  least-squares line of y on u through that case's trials; a trial not resolved at the
  read instant, 1 ns before dec registers it, is taken to sit on the threshold, is left out
  of the bracket and must lie inside it, so that a comparator slow away from its
  threshold still fails the bench. ``signoff sim signoff/whasel.toml comparator_kickback
  --corner ss_hot`` on commit 0b79ebe, with Magic's unreduced netlists, then gave 0.53 mV,
  and the same reading of the 6e01eca trials at tt, ss_cold and ff_hot 0.70, 0.78 and
  0.80 mV. On the reduced netlists the CI runs of 1cf9f79 and 0bc8ece gave 0.70, 0.78,
  0.73 and 0.70 mV at tt, ss_cold, ss_hot and ff_hot.

Switch array layout
-------------------

- **Gating trunks between the middle ports.** The first placement ran the A and B gating
  trunks between the middle ports, where bs2bp2 coupled 6.7 fF to b2ref and bs2bn2 the same
  to a2ref, one side each. The gating moved to the far edge with its trunks in the empty
  band, and the p and n nodes of every pair now agree within 0.1 fF.
- **outp and outn unequal to vcm.** The track order gave outp 8.5 fF to vcm and outn 16.0 fF.
  The order is now inp, outp, vcm, outn, inn, which gives 15.96 and 15.92 fF.
- **Cell taller than the bank.** Outer taps and a well edge were taken from mirrored part
  origins, and the cell came out 250 um tall against the bank's 242 um. They were removed
  and the well is computed from the parts, which gives 242.5 um.
- **Floating plates in the injection bench.** Path B's plates had no DC path at the
  operating point (tbp settled at 0.541 V), and the schematic run showed 47 pC moved. Both
  paths now sample in phase 1 of the bench cycle.
- **Integrators at 256 V.** The bench integrates each source's current on a capacitor with
  a 1e15 ohm DC path, which leakage charged to 256 V. They are now 1 fF with 1e12 ohm.
- **False trunk overlap.** Trunks at 0.6 um pitch tripped the script's own overlap check on
  float rounding. The check now compares with 0.59 um.

Comparator layout
-----------------

- **Latch-up distance (LU.a).** The P+ of the 56 um reference PMOS lay more than 20 um from
  a well tie. Three ntaps now sit under the device.
- **Notches at the gate pads (M1.b).** 0.16 um stubs joining 0.31 um gate and via pads left
  notches. Gate stubs are now 0.31 um wide.
- **Overlapping Via2 (V2.a).** The capacitor's vss stack sat 0.1 um off the vss trunk. The
  stack was moved onto it.
- **Floating dummies in LVS.** The dummies' tie bar stopped at the gate contact, so their
  strips floated and LVS found extra devices. The bar now covers both strips.
- **Contradictory track orders.** With the two quad rows facing one channel, the mirrored
  halves needed opposite track orders. Both rows now send source and drain down and gates up.
- **Mirrored parts with source and drain swapped.** The strip order of the mirrored parts
  was reversed. It was found in the stub listing before DRC and corrected.
- **12 mV of systematic offset from the wiring.** In the first cut taila ran beside da only,
  the paired tracks covered half their spans, and the latch trunk ran beside unequal oa and
  ob trunks (1.37 against 1.22 fF). A vss shield in the channel gave 8.2 mV, the tails moved
  to the channel tops with their trunks off oa and da gave 1.8 to 2.9 mV over the corners,
  and paired trunks that span both their levels gave 0.3 to 0.6 mV. On that netlist,
  making every wire capacitance mirror-symmetric gave -0.1 mV.
- **Decision memory.** q ran next to ob and qb next to oa (4.7 fF), so a change of state
  of the SR latch kicked the regenerating nodes and moved the next threshold by 0.2 to
  0.4 mV. At ss_cold the 30-sample offset run then lost 10 to 16 samples to staircases that
  flipped twice. q and qb now keep away from oa and ob (0.2 fF), and oa and ob are shielded
  by vss in the top channel. The systematic offset after a low and after a high decision
  is now the same at every corner.

Corners of the loop
-------------------

- **Loop stopped at a latch edge at ss_cold, and the solver moved comparator
  thresholds.** The regenerating nodes (da, db, oa, ob and the tails) had no wire load, so
  trapezoidal steps spanned the regeneration. They got floorplan wire loads, and a bench
  source with breakpoints every 0.5 ns from 755.5 to 760 ns keeps the step short there.
- **DAC level changed after phi2 closed the reference switches.** sel was registered on
  phi2. The decision is now registered on a bench phase ``dec`` at 775 ns, buffered in
  clkbuf.
- **Quantizer operating point needed the transient fallback.** With every phase low the
  summer plates float and the SR latches can hold either state. The bench starts the
  plates at vcm and each latch in a reset state.
- **Step margin lost to a realistic summing-node route.** The 20 fF route estimate, Cu
  360 fF, Cw 857 fF and 500 fF taps keep the step at 170.0 mV or more.
- **Output common mode at 1.02 V after release.** The run starts with the OTA's internal
  nodes at 0 V, and at ss_cold the common mode needs about five cycles to come within
  40 mV of vcm. Reset is held for nine cycles.
- **Thresholds moved by the other comparators' decisions.** In the loop the lower
  comparator decided high for inputs 0.15, 0.97 and 2.43 mV below its threshold and low for
  one 5.69 mV below, and on the extracted core 2, 0, 1 and 2 decisions of 256 disagreed with
  the sampled input by more than 2 mV at tt, ss_cold, ss_hot and ff_hot at trtol 2. A threshold deck
  (summer, ladder and the three comparators, the lower one's input ramped in 0.1 mV steps)
  measures the shift F of its threshold when the other two latch 20 ns later instead of on
  the same edge: 4.7, 7.2, 4.8 and 4.8 mV at tt, ss_cold, ss_hot and ff_hot, the same with
  gear. The threshold follows the common mode of the summing node against the taps by
  0.45 mV per mV, because each switched tail's current follows the common mode of its pair,
  and the other comparators' input devices pull that common mode as they enter triode.
  Attempts, with F at tt (and ss_cold where it was run):

  - input pairs 6/0.8 um at the same area: 4.0 mV (over 9 at ss_cold);
  - weaker tails (L of 3 and 6 um): 4.5 and 4.9 mV;
  - cross-coupled dummy devices on the opposite drains: 5.8 and 6.6 mV, worse, because they
    add compression of the same sign;
  - mirrored sinks under the tail switches, pairs as before: 3.3 mV (4.9);
  - pairs crossed so that each works against a tap at the outer thresholds, switched tails:
    3.1 mV (5.2);
  - crossed pairs over mirrored sinks of 4 uA from a local reference in each comparator:
    1.6, 2.6, 1.9 and 1.4 mV at tt, ss_cold, ss_hot and ff_hot, with the comparator offset
    at ss_cold -14.3 to 14.5 mV (sigma 4.79 mV, 30 samples), the quantizer step unchanged,
    decisions within 6.6 ns of the latch edge at ss_cold and 1.9 uW more for the three;
  - the same with 1.5/1.2 um input devices: 0.8 and 1.3 mV, but an offset sigma of 7.76 mV.

  With ideal current sinks under crossed pairs F is 0.9 mV (1.3), which is the compression
  of the summing node by the other comparators' gate charge. The cells now have crossed
  pairs over mirrored sinks, with one reference of about 0.1 uA a comparator mirrored 24 to
  1 (0.38 uW more for the three at tt). The ``comparator_kickback`` bench (real summer,
  ladder and three comparators, each threshold bisected to 0.1 mV with all latching
  together and with the other two 20 ns late) gives 1.49, 1.49, 1.20 and 1.39 mV at tt,
  ss_cold, ss_hot and ff_hot on the summer of Cu 360 fF, against its 2 mV row. The first
  sinks, 40 to 1 at about 10 uA, pulled the tail of the low-common-mode pair to 40 mV at
  ss_cold and left the sink in triode; 2.4 uA and a 2 um latch switch leave about 100 mV.
- **Kickback bench read the wrong thresholds.** A trial of one cycle from reset put the old
  cell's outer threshold at -171.6 mV, where a 70-cycle ramp gives -169.3 mV; two cycles a
  trial reproduce the ramp for the old and the new cell. Late latches that also fell 20 ns
  late left their gate charge on the summing node when p2e opened, which inflated the shift,
  so they rise late but fall on time.
- **Offset bench of the three comparators on one input.** With sp and sn shared behind one
  200 ohm source, as on the summing node, the outer comparators sat 2.0 mV inside their taps
  at ss_cold without mismatch, from the other comparators' kickback on a node of 20 fF, and
  the three windows ran one after the other: 74 CPU-minutes for 30 samples. Each comparator
  now has its own staircase source, the three windows run at once (55 s a sample at ss_cold
  against 148 s), and the outer comparators sit 1.0 mV inside their taps. The coupling
  through the real summing node is held by the kickback bench.
- **Loop run time doubled.** The latch-edge time points and wire loads raised the run to
  about 423 time points a cycle, 55 to 63 CPU-minutes a corner on the schematic core and
  about 80 on the extracted core. On 24-cycle runs at tt the clock edges cost 25 to 40
  points each, because ngspice cuts the step to a tenth after every ramp end, and 122 of
  545 tried points a cycle were rejected on truncation error. Attempts:

  - KLU instead of the default sparse solver: 4 % faster, not kept;
  - no latch-edge time points: 0.8 % fewer iterations, not kept;
  - clock sources without breakpoints at the ramp ends: 8 % fewer iterations, but the OTA
    output drifted by 5.7 mV in 24 cycles, not kept;
  - trtol 7: 42 % fewer iterations, but the middle comparator decided the wrong way over a
    2 mV ramp at ff_hot, not kept;
  - trtol 5: 30 % fewer, but the OTA output drifted by 7 mV in 24 cycles, not kept;
  - trtol 4: 24 to 29 % fewer at tt and ss_cold, no decision moved, the OTA output within
    0.44 mV of trtol 2, and every comparator flipped at the same input in the threshold deck
    at ff_hot. Kept. The CI run took 51 to 57 CPU-minutes a corner, still over the budget
    of 30.

- **Where the loop's time goes.** ngspice's rusage on the full tt loop (extracted OTA and
  bank, with other runs on the machine): 110,658 time points, of which 23,020 (20.8 %) were
  rejected, 466,745 Newton iterations (4.22 a point), and 84.6 % of the 4219 s in device
  loading against 9.2 % in LU factoring. About 331 points are accepted a converting cycle,
  most right after the clock and latch edges (53 from 755 to 760.5 ns, 32 from 775 to
  790 ns, 28 from 1540 to 1550 ns) and about 27 in the quiet stretches under the 50 ns step
  limit. The cost is device evaluation times iterations, which follow the real transients
  after each edge. Attempts on 24-cycle tt runs from the same reset (baseline 55,188
  iterations):

  - adc_bridge delays from 1 ns to 10 ps: 0.4 % fewer iterations, no decision moved, w within
    0.024 mV;
  - dac_bridge edges from 1 ns to 0.2 ns: 1.6 % fewer, no decision moved, w within 0.081 mV;
  - saved vectors cut to those the figures use: no change, because saving costs nothing;
  - five reset cycles instead of nine: 10 % fewer on the short run, about 1.5 % on a full
    run, but w moved by 0.527 mV, over the 0.5 mV allowed;
  - 100 ns step limit: 1.0 % fewer, w moved by 0.419 mV.

  The two bridge changes pass the short run but together save about 2 %, and their full
  256-cycle check did not finish, so the deck keeps its settings. The loop stays near 55
  CPU-minutes a corner against the budget of 30.

OTA benches on the real cells
-----------------------------

- **No phase-2 operating point with the whole network.** The disconnected phase-1 Miller
  plates float. The stability bench holds them at their phase-1 voltage with 1e12 H
  inductors in phase 2 only.
- **No operating point in some mismatch samples.** The quantizer's summing nodes float
  while phi2e is low, and the comparators in reset left the DC solution undecided, and
  with 1 Tohm of rshunt the other floating plates were held only by switch leakage. The
  summing nodes got inductor anchors at vcm, and rshunt is 10 Gohm (under 0.12 nA at
  1.2 V).
- **Start-up counted edge kicks.** In the whole modulator the switch edges kick the output
  common mode by more than 30 mV for a few ns every phase, so the last exit from the band
  came at the end of the run (42 cycles at tt). The common mode is now read at the end of
  phi1 and of phi2. At gear and reltol 1e-4 the 75 us run took 27 CPU-minutes; the bench
  runs trapezoidal at reltol 1e-3 (about 5 minutes), because start-up needs no accurate
  decision.
- **Output common mode 45 to 50 mV above vcm at 1.32 V.** At ff_hot, ff_hot_wcs and ff_cold
  the start-up bench never saw the common mode within 30 mV (+49 mV at the end). The bench
  held one DAC code with the comparators in reset, so the open resonator integrated that
  code until the outputs sat at the rails (outp at 1.29 V and outn near 0 V at ff_hot). At
  1.32 V the rails' midpoint is 45 to 50 mV above the 0.6 V vcm, while at 1.2 and 1.08 V it
  happened to fall inside the band. A DC sweep of the OTA alone with an ideal CMFB moved the
  output common mode by 0.01 V per volt of input common mode (-5 mV at ff_hot, 1.32 V),
  which ruled out a common-mode loop through the resonator. The bench now closes the loop
  through the comparators, with bench-side track-and-holds in place of the DWA, and the
  OTA stays in its linear range.

Behavioural model and its block runs
------------------------------------

- **Outer comparator thresholds 16 mV inside their taps.** The first threshold deck drove
  each comparator from its own input ramp. At tt with no mismatch the outer thresholds
  came out 16.8 and -15.8 mV inside the taps, where the 256-cycle loop shows them within
  5 mV. The kickback of the three comparators on the shared summing nodes and on the
  ladder taps is sized to cancel, and with one comparator on each input it no longer did.
  The deck now drives the real summer with an input staircase, so the three comparators
  share its nodes as in the loop.
- **Staircase run of 215 s.** Without a step limit, ngspice held the step to the 1 ns
  print interval over 62 cycles. A 50 ns limit gave the same thresholds in 66 s.
- **Settling run left its operating point.** With the stability bench's 1e12 H anchors, the
  transient lost the DC point within femtoseconds (outp at -1.9 V), and 1e3 H anchors
  moved w by 3e-4 of the step in 0.5 us. Each anchor is now a conductance that opens when
  the transient starts, with a current source holding its operating-point current.
- **Noise analysis skipped.** Without an AC value on the input source, ngspice reported no
  convergence and skipped `.noise`, and a figure then read the plot of the analysis before
  it. The source has an AC value, and each figure is read in its own analysis's plot.
- **Phase-2 noise taken on w.** The first noise figure integrated the OTA output, 236 uV rms
  at tt. When phi2 opens, the loop keeps the charge on CI, and the voltage across CI
  carries (1 - beta) of the OTA's output noise, 178 uV rms. The deck now integrates the
  noise across CI.
- **Error filter caught a figure.** The block runner rejected any log line containing
  "rror", which matched the figure settling_error. It now looks for the word error on lines
  that are not figures.
- **Model thresholds off by up to 5 mV.** The 10 mV staircase read the outer thresholds at
  +-0.600 V of y at tt and +-0.610 V at ff_hot, where the loop's own decisions bracket the
  upper one between 0.6028 and 0.6105 V (tt) and 0.6006 and 0.6082 V (ff_hot). The staircase
  now runs a 20 mV pass through six sigma of comparator offset and a 2 mV pass through its
  bracket (+-0.604 and +-0.606 V). In one tt mismatch sample the lower comparator decided
  000000101111 in 2 mV steps, so the fine pass counts the low decisions instead of asking
  for one flip.
- **rms_ratio at ff_hot 6.4 % low.** A rerun of the CI loop at tt and ff_hot gave 1.0085
  and 0.9357. The model and the transistors take the same decisions only until one lands
  within the model's error of a threshold (cycle 3 at tt, where the upper comparator's input
  was 0.27 mV below its tap, and cycle 50 at ff_hot). From there the model's rms jumps
  between a few values (103.4, 106.8 or 113.8 mV with the ff_hot parameters) when a
  threshold moves by 2 to 5 mV. Drawing the model's thresholds within 1 mV and its DAC level
  within 0.2 % (300 draws each) gave a mean ratio of 1.022 and 1.007 with a sigma of 3.0 %,
  so 0.936 is a 2.3 sigma draw and not a bias, and no model change can hold every corner
  within 5 % on one 256-cycle run. What the model does leave out shows when each cycle
  starts from the transistor's own w and decision: the one-cycle error is 0.53 mV rms at tt
  and 1.10 mV at ff_hot, and at ff_hot the DAC charge through Cs1 and Cs2 is 0.33 and 0.42 %
  short of Cs x 0.9 V (within 0.2 % at tt), which alone accounts for most of it. Its
  mechanism (the charge split when phi2e opens, or the 0.47 % of w still settling at the end
  of phi1) was not found, and no scale factor was added. The loop bench prints that
  one-cycle error over the rms of w as ``model_step_error``, with a 2 % row of its own.
- **Staircase stopped at a latch edge at ss_cold.** With the crossed-pair comparators and the
  larger summer, the threshold staircase of the loop's block runs stopped with 'timestep too
  small' at 756.2 ns of cycle 28 at ss_cold (first CI attempt of this design). The deck now
  carries the loop deck's latch-edge time points; the model bench at ss_cold then passed its
  nominal run and all eight samples.
