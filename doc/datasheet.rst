Whasel datasheet
================

Whasel is a second-order, 2-bit switched-capacitor delta-sigma modulator on IHP SG13G2. It
samples at 640 kHz and shapes its quantization noise out of a 10 kHz band (OSR 32). The
whole loop filter is one fully differential two-stage Miller OTA in a single-OTA resonator,
so the NTF zero pair sits inside the band at 5.7 to 6.0 kHz instead of at DC. A unity-STF
feedforward path and a capacitive summer drive a flash quantizer of three StrongARM
comparators on an rppd ladder, and a three-element capacitive DAC with three-pointer
data-weighted averaging closes the loop. The DWA is synthesisable SystemVerilog for
sg13g2_stdcell.

Block diagram
-------------

::

              +--------------------------- u (feedforward, unity STF) -------------------+
              |                                                                          v
  inp/inn --->+--> resonator: w = b' H(z) (u - v) --- w (OTA out) ---> summer: y = u + w/b'
              |    one OTA, CI, Cf1, Cf2A/B, Cs1, Cs2A/B                                 |
              |            ^                                               3 StrongARM + rppd ladder
              |            | 3-element DAC on Cs1, Cs2A, Cs2B                            |
              |            +---- sel, sel_d, first <---- DWA (SystemVerilog) <---- therm[2:0]
              |                                              +----> dout[2:0], the output code
              +--> test mux (OTA outputs to atest)

NTF(z) = (1 - 2 cos(alpha) z^-1 + z^-2) / (1 - 0.501 z^-1 + 0.251 z^-2) with alpha =
0.0568 rad, from the l1-norm optimisation of ``model/ntf.py``. The resonator realises
CI w[n+1] = CI w[n] + Cf1 w[n] - Cf2 w[n-1] + Cs1 x[n] - Cs2 x[n-1] with x = u - v,
b' = 0.42, CI = 3 pF per side.

Pins
----

The analog top is ``whasel`` in ``cells/whasel.spice``; the DWA is ``dwa`` in
``rtl/dwa.sv``. The DWA's clk and dec take dwa_clk and dwa_dec, its therm[k] takes thermk,
and its sel, sel_d and first drive sel0..2, seld0..2 and first; en high turns the rotation
on. The converter's output code is the DWA's dout[2:0].

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - inp, inn
     - analog in
     - differential input, 0.6 V common mode, full scale +-0.9 V differential
   * - vrefp, vrefn, vcm
     - analog in
     - references 1.05, 0.15 and 0.6 V
   * - ibias
     - analog in
     - 1 uA bias current into the OTA
   * - phi1, phi1e, phi2, phi2e
     - clock
     - non-overlapping sampling and transfer phases and their early versions (table below)
   * - latch
     - clock
     - comparator evaluation, rising at 755 ns of each cycle
   * - dec
     - clock
     - the DWA's decision register, rising at 775 ns
   * - even
     - clock
     - high in cycles where the Cs2A/Cf2A path samples, toggles at 1550 ns
   * - rst_n
     - digital in
     - loop reset: CI shorted, Cf2 and Cs2 plates at vcm, summing nodes reset, DWA cleared
   * - therm0, therm1, therm2
     - digital out
     - the comparators' SR latches, thermometer code (therm0 the lowest threshold), to the
       DWA's therm inputs only. They move from a few ns after latch rises, and an input near
       a threshold can move them as late as dec or later, so they are not the output code.
   * - dout[2:0] of ``dwa``
     - digital out
     - the converter's output code, thermometer (dout[0] the lowest threshold): the register
       that takes therm on the rising edge of dwa_dec and sets sel and the next sel_d. Valid
       from 785 ns, 10 ns after dec rises, until the next rising edge of dec; 000 while rst_n
       is low. A comparator that resolves after dec is read as its previous bit, on the
       output and the DAC alike.
   * - sel0..2, seld0..2, first
     - digital in
     - DAC element levels for Cs1 and the transferring Cs2 path, from the DWA; sel0..2
       change once a cycle within 10 ns after dec rises, seld0..2 and first after phi1 rises
   * - dwa_clk, dwa_dec
     - digital out
     - buffered phi1 and dec for the DWA
   * - test_en, test_sel, atest
     - test
     - transmission-gate mux of the OTA outputs to the atest pad

Clock edges
-----------

The bench drives every clock as the loop deck does (``benches/loop.sp``), with 2 ns edges
through 200 ohm into the clock buffer. Each time is where an edge starts within the
1562.5 ns cycle; the loop depends on their order. Cs1 takes its DAC levels from sel during
phi2, so phi2 must not start before sel has settled, 10 ns after dec.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Clock
     - Rises (ns)
     - Falls (ns)
     - Note
   * - phi1
     - 0
     - 760
     - samples u on Cs1; dwa_clk, the DWA's pointer clock
   * - phi1e
     - 0
     - 750
     - early phi1, drives the top-plate switches, which open first
   * - latch
     - 755
     - 1500
     - comparators evaluate while high, reset while low
   * - dec
     - 775
     - 1540
     - dwa_dec, the DWA's decision register
   * - phi2
     - 790
     - 1540
     - transfer; DAC levels on Cs1 and the transferring Cs2 path
   * - phi2e
     - 790
     - 1530
     - early phi2, drives the top-plate switches and the summer's reset, which open first
   * - even
     - 1550
     - 1550
     - toggles at 1550 ns of every cycle
   * - rst_n
     - 1550
     -
     - released at 1550 ns of a cycle, after phi2 and before the next phi1 (the loop deck
       holds it low for nine cycles)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - Sample rate
     - 640 kHz (T = 1562.5 ns)
     - bench clocks, 2 ns edges through 200 ohm
   * - Signal band
     - 10 kHz
     - OSR 32
   * - Full scale
     - +-0.9 V differential
     - DAC step 0.6 V
   * - References
     - vrefp 1.05 V, vrefn 0.15 V, vcm 0.6 V, ibias 1 uA
     - from the bench through 50 ohm

Results
-------

Every row of the specification at every corner. The OTA, the capacitor bank, the switch
array, the summer, the threshold ladder and the comparator are drawn, and every bench
simulates their extracted netlists (Magic, C only), reduced by ``layout/reduce.py``:
dummies dropped, parallel devices of equal parameters written once with m, and couplings
under 100 aF moved to ground at both nets; each cell's own configuration simulates Magic's
netlist unreduced. On 30-cycle loops at tt the reduced netlists cost 4.3 % more CPU than
the schematics of the quantizer and switch array, Magic's 27 % more (README); the clock buffers and the test
multiplexer are schematics with estimated wire loads. Model rows come from the behavioural model
(``model/behaviour.py``) with parameters from block runs on that extracted core at the same
corner and mismatch sample (``benches/model.py``).

The table comes from one run of ``bash .ci/run`` on a clean clone of commit 1830dc8
(``signoff run signoff/whasel.toml``, every bench at every corner, SIGNOFF PASS for every
configuration of that time), when only the OTA and the bank were drawn. "Transistors"
means ngspice on the kit's devices with the OTA and the bank extracted and the other cells
as schematics; "model" means the behavioural model on
parameters from block runs on that same netlist, in the same bench run. The stretch rows
are missed: power by 1.5 uW, peak SNDR by 2.8 dB. The comparator offsets are given as
mean -+ 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
   * - OTA DC gain, test mux off and on (dB)
     - >= 60
     - 75.0
     - 73.1
     - 71.1
     - 75.7
     - transistors
   * - OTA phase margin, worst phase and mux state (deg)
     - >= 60
     - 79.5
     - 92.3
     - 84.4
     - 72.0
     - transistors
   * - OTA common-mode phase margin (deg)
     - >= 45
     - 94.1
     - 106.9
     - 98.1
     - 86.4
     - transistors
   * - OTA input offset, mean -+ 3 sigma of 30 samples (mV)
     - within 6 (own)
     - -1.24 to 1.22
     -
     - -1.23 to 1.21
     -
     - transistors
   * - Converter offset error, 9.33 times the OTA offset, mean -+ 3 sigma of 30 samples (mV)
     - within 18 (own)
     - -11.6 to 11.4
     -
     - -11.5 to 11.3
     -
     - transistors, model gain
   * - Start-up to output CM within 30 mV (cycles)
     - <= 32
     - 4
     - 1
     - 4
     - 4
     - transistors
   * - Quantizer step, smallest until the comparators decide (mV)
     - >= 160
     - 170.9
     - 170.5
     - 171.5
     - 170.8
     - transistors
   * - Comparator offset, middle, mean -+ 3 sigma of 30 samples (mV)
     - within 40
     -
     - -15.0 to 15.2
     -
     -
     - transistors
   * - Comparator offset, upper and lower, mean -+ 3 sigma of 30 samples (mV)
     - within 40 (own)
     -
     - -14.8 to 10.6; -9.7 to 13.5
     -
     -
     - transistors
   * - Comparator threshold shift with the others' decision timing (mV)
     - <= 2 (own)
     - 0.31
     - 0.20
     - 0.10
     - 0.41
     - transistors
   * - 256-cycle run: in-band shaped error (dBFS)
     - <= -50
     - -69.8
     - -68.4
     - -68.2
     - -70.4
     - transistors
   * - 256-cycle run: raw OTA output peak (V diff)
     - <= 0.35
     - 0.287
     - 0.295
     - 0.290
     - 0.289
     - transistors
   * - 256-cycle run: overload ratio
     - <= 1
     - 0.774
     - 0.808
     - 0.805
     - 0.792
     - transistors
   * - 256-cycle run: wrong decisions
     - 0 (own)
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - Power at 1.2 V, every supply and reference (uW)
     - <= 80 (stretch 45)
     - 46.53
     -
     -
     -
     - transistors
   * - Model over transistor rms of w at the end of phi1
     - 0.9 to 1.1
     - 1.028
     - 1.018
     - 0.944
     - 0.973
     - model and transistors
   * - Model one-cycle error of w over its rms (%)
     - <= 2 (own)
     - 0.51
     - 0.59
     - 0.72
     - 0.46
     - model and transistors
   * - Peak SNDR over 10 kHz with DWA, worst of 8 samples (dB)
     - >= 66 (stretch 72)
     - 70.00
     - 70.10
     - 69.53
     - 69.18
     - model
   * - Peak SNDR with DWA off, worst of 8 samples (dB)
     -
     - 68.56
     - 68.96
     - 68.52
     - 67.49
     - model
   * - Gain error, largest of 8 samples (dB)
     - within 0.1 (own)
     - 0.0006
     - 0.0006
     - 0.0008
     - 0.0006
     - model
   * - In-band thermal noise, no mismatch (dBFS)
     -
     - -75.1
     - -76.5
     - -74.9
     - -73.7
     - model
   * - NTF zero, no mismatch (kHz)
     - 5.40 to 6.16 (own)
     - 5.72
     - 5.81
     - 5.97
     - 5.70
     - model
   * - DWA testbench failures; unknowns after reset
     - 0; 0
     - 0; 0
     -
     -
     -
     - RTL, Icarus
   * - DWA setup, hold slack (ns); route violations, therm timed at 765 ns
     - >= 0; 0
     - 5.30, 0.122; 0
     -
     -
     -
     - OpenROAD flow

Decision timing
~~~~~~~~~~~~~~~

The converter's output code is the DWA's dout[2:0], the register that takes the comparator
outputs (therm0..2) on dec and also sets the Cs1 levels and the next Cs2 transfer's. At
ss_hot the comparators are slowest, and there the late_decision bench of the CI run of
09f16c4 (extracted summer, ladder and comparators, the clock buffer as a schematic, the DWA
through d_cosim) stepped the input about each threshold in 13 one-cycle bisection trials.
dwa_dec rose 21.35 ns after the bench's latch edge; a comparator 2 mV from its threshold
switched 18.17 to 18.68 ns after it, each factor e less overdrive adding 0.88 to 0.93 ns,
and inputs within 66 to 98 uV of a threshold resolved after dwa_dec. 13 of the 39 trials
did, and in none did the output code differ from either DAC code (row late_decision_codes;
the 256-cycle loop counts the same at every corner, row code_mismatches). Such a decision is
read as the comparator's previous bit, on the output and the DAC alike, so the input lands
on a neighbouring level as a threshold error under 0.1 mV would make it. The flow's
constraint times therm 2.67 ns before dec at the DWA's pin, as the 2 mV decision of that
run, and dout and sel as valid 10 ns after dec: the flow in the same CI run gave 1.61 ns of
setup slack (therm to the decision register at the slow corner), 0.098 ns of hold slack and
no route violations.

On the drawn core
~~~~~~~~~~~~~~~~~

With the switch array, summer, ladder and comparator drawn as well, the CI run of commit
1cf9f79 ran every bench on the six cells' reduced extracted netlists, the 256-cycle loop
included; every figure below comes from that run. The CI run of 0bc8ece on a clean clone
gave the same figures and ended SIGNOFF OPEN for the modulator, with only the decision row
open, and SIGNOFF PASS for every other configuration. The CI run of 09f16c4 (the output code
taken from the DWA's decision register, and the late_decision bench) repeated every loop
figure below to the printed digits and ended the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA DC gain, test mux off and on (dB)
     - >= 60
     - 75.0
     - 73.1
     - 71.0
     - 75.7
   * - OTA phase margin, worst phase and test-mux state (deg)
     - >= 60
     - 79.4
     - 92.6
     - 84.4
     - 71.8
   * - OTA common-mode phase margin (deg)
     - >= 45
     - 94.0
     - 106.7
     - 97.9
     - 86.3
   * - OTA input offset, mean -+ 3 sigma of 30 samples (mV)
     - within 6 (own row)
     - -1.19 to 1.36
     -
     - -1.19 to 1.35
     -
   * - Converter offset error, mean -+ 3 sigma of 30 samples (mV)
     - within 18 (own row)
     - -11.1 to 12.7
     -
     - -11.1 to 12.6
     -
   * - Start-up to output CM within 30 mV (cycles)
     - <= 32
     - 4
     - 1
     - 4
     - 4
   * - Quantizer step, smallest until the comparators decide (mV)
     - >= 160
     - 170.1
     - 170.9
     - 171.3
     - 169.4
   * - Comparator offset, middle, mean -+ 3 sigma of 30 samples (mV)
     - within 40
     -
     - -14.4 to 13.0
     -
     -
   * - Comparator offset, upper and lower, mean -+ 3 sigma of 30 samples (mV)
     - within 40 (own rows)
     -
     - -13.2 to 11.9; -12.4 to 15.2
     -
     -
   * - Comparator threshold shift with the others' decision timing (mV)
     - <= 2 (own row)
     - 0.70
     - 0.78
     - 0.73
     - 0.70
   * - Loop in-band shaped error (dBFS)
     - <= -50
     - -68.8
     - -65.8
     - -67.1
     - -67.9
   * - Loop raw OTA output peak (V diff)
     - <= 0.35
     - 0.281
     - 0.292
     - 0.295
     - 0.282
   * - Loop overload ratio
     - <= 1
     - 0.812
     - 0.776
     - 0.822
     - 0.768
   * - Loop decisions against the sampled comparator input
     - 0 (own row)
     - 0
     - 1
     - 0
     - 0
   * - Loop cycles whose output code differs from a DAC code (CI run of 09f16c4)
     - 0 (own row)
     - 0
     - 0
     - 0
     - 0
   * - Power at 1.2 V (uW)
     - <= 80 (stretch 45)
     - 47.37
     -
     -
     -
   * - Model over transistor rms of w at the end of phi1
     - 0.9 to 1.1
     - 1.019
     - 0.968
     - 1.007
     - 0.960
   * - Model one-cycle error of w over its rms (%)
     - <= 2 (own row)
     - 0.40
     - 0.62
     - 0.73
     - 0.43
   * - Peak SNDR with DWA, worst of 8 mismatch samples (dB)
     - >= 66 (stretch 72)
     - 69.55
     - 69.95
     - 69.70
     - 68.14
   * - Peak SNDR with DWA off, worst of 8 samples (dB)
     - none
     - 67.97
     - 68.27
     - 67.80
     - 67.92
   * - Gain error, largest of 8 samples (dB)
     - within 0.1 (own row)
     - 0.0005
     - 0.0005
     - 0.0007
     - 0.0004
   * - In-band thermal noise, no mismatch (dBFS)
     - none
     - -75.1
     - -76.5
     - -74.9
     - -73.7
   * - NTF zero, no mismatch (kHz)
     - 5.40 to 6.16 (own row)
     - 5.72
     - 5.81
     - 5.97
     - 5.71

Every row holds but one: at ss_cold the loop counted one decision of 256 against the
comparator input sampled 1 ns before the latch edge, where the upper comparator decided low
2.37 mV above thp - thn, outside the 2 mV band the bench forgives. That row is on the
pending list; the README gives the figures around it. The comparator offsets are about
15 % wider than on Magic's unreduced netlist, because a matched device's two halves,
written once with m = 2, draw one width and one length deviation where two devices drew
two. The crossed corners in the same run give a quantizer step of 169.4, 170.9, 169.7 and
169.1 mV at ss_cold_bcs, ff_hot_wcs, ff_hot_low and ff_cold.

The drawn cells alone, from ``signoff run signoff/CELL.toml`` for each of the six on
commit f40ef33, and for the capbank and summer on commit fa45107 (extracted):

.. list-table::
   :header-rows: 1
   :widths: 20 20 25 35

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - DRC, LVS
   * - ota
     - 24292
     - 741
     - 0 errors, match
   * - capbank
     - 116364
     - 3253
     - 0 errors, match
   * - switches
     - 25742
     - 1689
     - 0 errors, match
   * - summer
     - 43882
     - 641
     - 0 errors, match
   * - ladder
     - 10620
     - 294
     - 0 errors, match
   * - comparator
     - 2491
     - 221
     - 0 errors, match

The wiring capacitance is the sum of the capacitors that the extraction added. Each cell
holds one row of its own on the extracted cell alone:

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA open-loop DC gain, OTA alone (dB)
     - >= 60
     - 75.3
     - 73.3
     - 71.3
     - 76.1
   * - Bank zero term (Cf2 - Cf1)/CI, each path and side
     - 0.0023 to 0.0028
     - 0.00263
     - 0.00261
     - 0.00261
     - 0.00265
   * - abs(Cf2A/Cf2B - 1), each side
     - <= 0.0005
     - < 6e-9
     - < 6e-9
     - < 6e-9
     - < 6e-9
   * - Cf2A/CI and Cf2B/CI
     - 0.9996 to 1.0004
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
   * - Cs1/CI
     - 0.6252 to 0.6314
     - 0.6284
     - 0.6284
     - 0.6284
     - 0.6283
   * - Cs2A/CI and Cs2B/CI
     - 0.3131 to 0.3163
     - 0.3142
     - 0.3142
     - 0.3142
     - 0.3142
   * - Switch array p-minus-n charge of one cycle, every level at vcm (fC)
     - <= 1.70
     - 0.0010
     - 0.0009
     - 0.0004
     - 0.0064
   * - Summer signal gain g, summer alone
     - 0.28869 to 0.30042
     - 0.29119
     - 0.29163
     - 0.29162
     - 0.29066
   * - Ladder tap step thp - thn (mV)
     - 172.76 to 176.24
     - 174.65
     - 174.68
     - 174.68
     - 174.62
   * - Comparator systematic offset, upper connection (mV)
     - within 4.8
     - 0.30
     - 0.50
     - 0.70
     - 0.10

Every drawn cell passes DRC with no error and matches its schematic in LVS. The bounds of
the four newer rows are derived beside them in their configurations: the switches may add a
tenth of the 18 mV offset error (1.8 mV x 8.82 pF / 9.33), the summer's g must agree with
the ladder's 0.9 V x 14/72 over 0.6 V within 3 % once the comparators load it (they take up
to 2 %), one ladder leg more or less moves the step by 1.4 %, and a comparator's systematic
offset takes what half the 40 mV offset row leaves beside the widest random spread
(15.2 mV). On the drawn core the crossed corners (``signoff sim signoff/crossed.toml
quantizer``, commit f40ef33) give a quantizer step of 169.4, 170.9, 169.7 and 169.1 mV at
ss_cold_bcs, ff_hot_wcs, ff_hot_low and ff_cold. The crossed start-up was last run in the
CI run of 1830dc8, before these cells were drawn: 1, 4, 5 and 4 cycles.

Thermal noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the model adds a seeded noise sequence to w each cycle, sized as
the phase-1 kT/C of every sampling capacitor (2kT C/CI^2, differential) plus the variance
across CI that ``.noise`` of the static phase-2 network gives from 1 kHz to 1 GHz
(``benches/ota_noise.sp``). The same run checks that the kit's rppd resistor shows its
4kTR in ``.noise`` and stops the bench if it does not.

Plots
-----

Each plot is made by the command under it. The ones shown were drawn by the same scripts
from the run folders of the CI run of 1830dc8, and the layout plots by ``make layout-png``
from the present layout scripts.

.. image:: ntf.png

NTF of the model with the extracted bank's ratios and the OTA's gain at ss_hot, mismatch
sample 1, band edge and zero pair marked (``make model-plots``).

.. image:: spectrum.png

Output spectrum of the model at its peak amplitude, DWA on and off, 2^16 points, same
parameters (``make model-plots``). This sample's DAC mismatch costs 2.0 dB of peak SNDR
with DWA off.

.. image:: sndr_amplitude.png

SNDR over 10 kHz against input amplitude, DWA on and off (``make model-plots``).

.. image:: ota_loop_gain.png

Differential loop gain of the extracted OTA in its resonator at tt, phase 1 and phase 2,
test mux off (``make stability-plot``).

.. image:: power_tt.png

Power by supply in the 256-cycle run at tt (``make power-plot``).

.. image:: ota_layout.png

.. image:: capbank_layout.png

.. image:: switches_layout.png

.. image:: summer_layout.png

.. image:: ladder_layout.png

.. image:: comparator_layout.png

The drawn OTA, capacitor bank, switch array, summer, ladder and comparator (``make
layout-png``).

DWA logic
---------

The DWA keeps one pointer for Cs1 and one for each Cs2 path, each advanced by the count that
its own capacitors used. It registers the decision on ``dec`` (775 ns), sets the Cs1 levels
before phi2, and registers its pointers and ``sel_d`` on the rising edge of phi1. After
``rst_n`` rises, the first Cs2 transfer goes to vcm (``first``). The stock OpenROAD flow
(``benches/flow.py``, ``flow/dwa/``) places and routes it at 30 % core utilisation.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow corner
     - Fast corner
   * - Design area, after routing
     - 3556 um2 (42 % utilisation)
     -
   * - Power at 640 kHz, the flow's default switching activity
     - 1.80 uW
     - 2.54 uW

The area and power are read from the flow's final report in the CI run of d7481fd. The
power is OpenROAD's estimate with its default activity, not from a simulated workload, and
the 256-cycle loop runs the DWA as RTL through d_cosim, so its power is not in the power
row.

Design notes
------------

**Peak SNDR margin.** The worst of the 32 mismatch samples is 69.18 dB, at ff_hot, which is
3.2 dB above the 66 dB row. At the peak input of -1 dBFS the in-band noise of the model
has two parts of about the same size: quantization noise of the ideal loop, about -74.5
dBFS, and thermal noise, -73.7 dBFS at ff_hot. ff_hot is the worst corner for noise because
its capacitors are at their smallest (CI 2.72 pF against 3.02 pF at tt) and it is hot.

- Of the thermal variance at ff_hot, 80 % is the phase-2 noise across CI (4.4e-8 V^2), which
  comes from the OTA's input stage and the summing-node switches through a noise gain of
  about 1/beta = 4. The phase-1 kT/C of the sampling capacitors (1.07e-8 V^2) is the rest.
- For a Miller OTA in feedback, the integrated output noise goes roughly as kT/(beta Cc)
  and does not depend on the first stage's gm. A larger Cc, with the first-stage current
  raised to keep the phase-2 settling, lowers that term. Doubling both would take about
  2.5 dB off the thermal noise for roughly 10 uW more, inside the 80 uW row (46 uW now).
- Doubling every capacitor together with the OTA's currents buys 3 dB of all the thermal
  noise at about twice the OTA's power. That fits the 80 uW row but not the 45 uW stretch,
  and it is the only way here towards the 72 dB stretch.

These are hand estimates from the model's figures and were not simulated.

**DWA.** With DWA off, the same mismatch samples give 67.5 to 69.0 dB at the worst of each
corner, against 69.18 to 70.10 dB with it. The three-pointer DWA is worth 1.0 to 1.7 dB at
the worst sample of each corner, because it shapes the element mismatch of the extracted
bank out of the band.

**Zero frequency.** Without mismatch, the zero sits at 5.70 to 5.97 kHz over the corners.
The extracted bank and the OTA's gain set it, and the project's own row holds it within
5.40 to 6.16 kHz, where the in-band noise integral moves by under 0.1 dB. With the kit's
capacitor mismatch the zero spreads from 5.45 to 6.13 kHz over the 32 samples, because the
zero term is the small difference of CI and Cf1, each of ten devices.

**Quantizer.** Each comparator has crossed input pairs, one comparing sp with rp and one rn
with sn, over sinks mirrored from a reference of about 0.1 uA in each comparator. Each pair
is balanced at its own threshold, so a tail mismatch scales only a small current
difference, and a constant sink does not follow the common mode of its pair, so a
threshold no longer moves with the other comparators' decisions. The comparators draw their
gate charge from the summing nodes within a nanosecond of the latch edge, which the summer
meets with Cu 1.08 pF, Cw 2.57 pF and 4 pF bottom-plate reservoirs a side. The ladder taps
carry 1.3 pF, so that the signal and the ladder step sag alike and stay within 0.3 % of
each other while the comparators decide. The step row reads the smaller of the two over the
whole window from the latch edge to the last decision.

**Offset and gain error.** Every resonator capacitor but CI moves its top plate between vcm
and the summing node, and the in-band zero pair leaves the loop a finite gain at DC, so the
OTA's input offset reaches the output as 9.33 times itself (mean of v - u). That is the
converter's offset error, and it is stated from the OTA offset samples. Signal and DAC
charge share every Cs element, so the bank's mismatch reaches the gain only through the
OTA's finite gain, and the gain error is set by the references. Chopping or auto-zero of the
OTA would remove the offset and is not built.

**Agreement.** The model runs on the same input samples as the 256-cycle transistor run,
from the same reset state, without thermal noise, and with the parameters of block runs at
that corner. Both follow the same decisions only until one lands within the model's error
of a threshold, and from there the rms of w jumps between a few values. Drawing the model's
thresholds within 1 mV and its DAC level within 0.2 % spreads the rms ratio with a sigma of
3 %, so a single run can land 6 % off without any bias. The one-cycle prediction, which
starts each cycle from the transistor's own w and decision, holds the model's equations
alone. Its error is about 1 % of the rms of w at ff_hot, most of it from DAC charge 0.4 %
short of Cs x 0.9 V, whose mechanism is not found.
