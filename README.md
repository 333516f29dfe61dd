# Whasel

Whasel is a second-order, 2-bit switched-capacitor delta-sigma modulator on IHP SG13G2
for wearable biopotential and audio sensing. It samples at 640 kHz and shapes its
quantization noise out of a 10 kHz band (OSR 32), for 66 dB peak SNDR from 1.08 to
1.32 V and -20 to 85 C. The whole loop filter is one fully differential OTA in a
single-OTA resonator, which puts the NTF zero pair inside the band at 5.78 kHz instead
of at DC. A unity-STF feedforward path and a capacitive summer drive a three-comparator
flash quantizer, and a three-element capacitive DAC with data-weighted averaging closes
the loop.

```
             +--------------------------- u (feedforward, unity STF) ------------------+
             |                                                                         v
 inp/inn --->+--> resonator: w = b' H(z) (u - v) --- w (OTA out) ---> summer: y = u + w/b'
             |    one OTA, CI, Cf1, Cf2A/B, Cs1, Cs2A/B                                 |
             |            ^                                              3 StrongARM + rppd ladder
             |            | 3-element DAC on Cs1, Cs2A, Cs2B                            |
             |            +---- sel, sel_d, first <---- DWA (SystemVerilog) <---- therm[2:0]
             |                                              +----> dout[2:0], the output code
             +--> test mux (OTA outputs to atest)
```

NTF(z) = (1 - 2 cos(alpha) z^-1 + z^-2) / (1 - 0.501 z^-1 + 0.251 z^-2), with alpha =
0.0568 rad, from the l1-norm optimisation in `model/ntf.py`. The capacitor ratios of
the resonator come from that script.

## Results

Every transistor figure below is from ngspice on the kit's devices. Six cells are drawn, one
KLayout script each under `layout/`: the OTA, the capacitor bank, the switch array, the
summer, the threshold ladder and the comparator. Their extracted netlists (Magic, C only,
reduced by `layout/reduce.py` as described under the loop's CPU below) run in every bench
of `signoff/whasel.toml` and `signoff/crossed.toml`, the 256-cycle loop and the model's
block runs included; each cell's own configuration simulates Magic's netlist unreduced. The clock
buffers and the test multiplexer are schematics with estimated wire loads. The model
rows come from the behavioural model (`model/behaviour.py`), whose parameters the model bench
(`benches/model.py`) takes from block runs on that same netlist at the same corner and
mismatch sample: the bank's charge-transfer ratios element by element, the OTA's gain, its
phase-2 settling and the noise across CI from `.noise`, and the three comparators'
thresholds through the summer. The table below comes from one run of `bash .ci/run` on a
clean clone of commit 1830dc8, which ended SIGNOFF PASS on all four configurations of that
time, when only the OTA and the bank were drawn and the other cells ran as schematics with
their estimated wire loads. The figures on the whole drawn core are in the section "On the
drawn core" below the table; its loop rows are not yet measured. The
datasheet (`doc/datasheet.rst`) has the same table with the drawn cells' own rows, the
plots and the design notes.

| row | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| OTA DC gain, test mux off and on (dB) | >= 60 | 75.0 | 73.1 | 71.1 | 75.7 | transistors |
| OTA phase margin, worst phase and test-mux state (deg) | >= 60 | 79.5 | 92.3 | 84.4 | 72.0 | transistors |
| OTA common-mode phase margin (deg) | >= 45 | 94.1 | 106.9 | 98.1 | 86.4 | transistors |
| OTA input offset, mean -+ 3 sigma of 30 samples (mV) | within 6 (own row) | -1.24 to 1.22 |  | -1.23 to 1.21 |  | transistors |
| Converter offset error, 9.33 times the OTA offset, mean -+ 3 sigma of 30 samples (mV) | within 18 (own row) | -11.6 to 11.4 |  | -11.5 to 11.3 |  | transistors, model gain |
| Start-up to output CM within 30 mV (cycles) | <= 32 | 4 | 1 | 4 | 4 | transistors |
| Quantizer step, smallest until the comparators decide (mV) | >= 160 | 170.9 | 170.5 | 171.5 | 170.8 | transistors |
| Comparator offset, middle, mean -+ 3 sigma of 30 samples (mV) | within 40 |  | -15.0 to 15.2 |  |  | transistors |
| Comparator offset, upper and lower, mean -+ 3 sigma of 30 samples (mV) | within 40 (own rows) |  | -14.8 to 10.6; -9.7 to 13.5 |  |  | transistors |
| Comparator threshold shift with the others' decision timing (mV) | <= 2 (own row) | 0.31 | 0.20 | 0.10 | 0.41 | transistors |
| Loop in-band shaped error (dBFS) | <= -50 | -69.8 | -68.4 | -68.2 | -70.4 | transistors |
| Loop raw OTA output peak (V diff) | <= 0.35 | 0.287 | 0.295 | 0.290 | 0.289 | transistors |
| Loop overload ratio | <= 1 | 0.774 | 0.808 | 0.805 | 0.792 | transistors |
| Loop decisions against the sampled comparator input | 0 (own row) | 0 | 0 | 0 | 0 | transistors |
| Power at 1.2 V (uW) | <= 80 (stretch 45) | 46.53 |  |  |  | transistors |
| Model over transistor rms of w at the end of phi1 | 0.9 to 1.1 | 1.028 | 1.018 | 0.944 | 0.973 | model, transistors |
| Model one-cycle error of w over its rms (%) | <= 2 (own row) | 0.51 | 0.59 | 0.72 | 0.46 | model, transistors |
| Peak SNDR with DWA, worst of 8 mismatch samples (dB) | >= 66 (stretch 72) | 70.00 | 70.10 | 69.53 | 69.18 | model |
| Peak SNDR with DWA off, worst of 8 samples (dB) | none | 68.56 | 68.96 | 68.52 | 67.49 | model |
| Gain error, largest of 8 samples (dB) | within 0.1 (own row) | 0.0006 | 0.0006 | 0.0008 | 0.0006 | model |
| In-band thermal noise, no mismatch (dBFS) | none | -75.1 | -76.5 | -74.9 | -73.7 | model |
| NTF zero, no mismatch (kHz) | 5.40 to 6.16 (own row) | 5.72 | 5.81 | 5.97 | 5.70 | model |
| DWA testbench failures, unknowns after reset | 0, 0 | 0, 0 | | | | RTL |
| DWA flow: setup, hold slack (ns); route violations, therm timed at 765 ns | >= 0; 0 | 5.30, 0.122; 0 | | | | flow |

The power figure counts vdd, the references and ibias; the DWA runs as RTL through d_cosim
and its logic power is not included (the flow estimates 1.8 to 2.5 uW). The DWA slacks come
from the stock OpenROAD flow at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5 % derate; in that run the constraint timed the comparators at 765 ns, which
they do not meet at ss_hot, and the slack on the present constraint is under "Decision
timing" below.

Every row is met. The two stretch rows are not: power by 1.5 uW and peak SNDR by 2.8 dB.
The peak SNDR has 3.2 dB of margin at its worst sample (69.18 dB at ff_hot), and thermal
noise sets it: at the -1 dBFS peak the in-band thermal noise (-73.7 dBFS at ff_hot) is as
large as the quantization noise, and 80 % of it is the phase-2 noise across CI from the OTA
and the summing-node switches. The thermal part is an estimate: ngspice has no periodic
noise analysis and its devices are silent in transient, so the model adds a seeded sequence
sized from `.noise` and kT/C. The datasheet's design notes say what would buy the margin
back. The planted faults all failed their rows in that run: a capacitor bank without its Calpha
squares (schematic and layout alike) moved the model's NTF zero to 2.24 to 2.92 kHz, 300 fF
more on the summing nodes (0.28 Cu, the fraction that the former 100 fF was of the former Cu)
took the quantizer step to 158.6 to 159.2 mV, a shared DWA pointer gave 1289 failures in the
logic bench, and a swapped unit in the bank's layout failed LVS. With the summer drawn, the route fault
adds its 300 fF as a capacitor from each summing node in the schematic and the layout alike;
`signoff sim` runs of it on commit 774acd0 with the summer extracted gave a step of 158.06 mV at tt and
158.53 mV at ss_hot, the other cells then still schematics.

The loop runs trapezoidal at trtol 4. The comparators have crossed input pairs over mirrored
sinks, which took the shift of a threshold with the other comparators' decision timing from
4.7 to 7.2 mV down to 0.10 to 0.41 mV (`comparator_kickback`, a row of the project's own
at 2 mV, the loop's decision band, at every corner).

The loop at ss_hot with three fixed mismatch seeds (`make loop-mismatch`, extracted core,
run at trtol 2 with the switched-tail comparators and the summer of Cu 360 fF) gave, against
the nominal run of that time:

| figure | nominal | seeds 1, 2, 3 |
|---|---|---|
| raw OTA output peak (V diff) | 0.308 | 0.294 to 0.307 |
| overload ratio | 0.765 | 0.741 to 0.849 |
| decisions against the sampled comparator input | 1 | 2 to 11 |
| in-band shaped error (dBFS) | -68.7 | -41.1, -41.7, -42.1 |
| the same less the mean of v - u (dBFS) | -68.7 | -56.8, -60.8, -64.7 |

Swing and overload hold with mismatch. The shaped error misses the -50 dBFS of the nominal
row in every seed, and it is set by a DC offset: the mean of v - u is -4.69, +4.69 and
-4.69 mV (two output steps in 256 samples). The model's loop equations give the OTA offset a
gain of 9.33 to the mean of v - u (``behaviour.offset_gain``), and the OTA offsets of the
same three seeds at ss_hot (-0.595, +0.551 and -0.526 mV, ``signoff sim signoff/whasel.toml
ota_offset --corner ss_hot --samples 3``) predict -5.5, +5.1 and -4.9 mV, each within one
output step of the record. The converter's offset error is therefore stated from the OTA
offset samples (row converter_offset). Without its mean the error is -56.8 to -64.7 dBFS.
These loop runs were made on the summer and comparators of that time and were not repeated
on the present ones; ``make loop-mismatch`` now also prints the mean of v - u and the shaped
error without it. The decision count with mismatch includes the comparator
offsets (sigma 4.8 mV), because it measures against the ideal taps. These runs are records,
and no row holds them. The figures were read from the runs' waveforms with
`benches/measure.py`.

### Decision timing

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

### On the drawn core

With the switch array, summer, ladder and comparator drawn as well, the CI run of commit
1cf9f79 ran every bench of `signoff/whasel.toml` on the six cells' reduced extracted
netlists (`layout/reduce.py`), the 256-cycle loop included. Every figure below comes from
that run. The CI run of 0bc8ece (the same circuits and benches, with the layout builds'
temporary folders apart), on a clean clone with an empty HOME, gave the same 1,260 bench
figures and ended SIGNOFF OPEN for `signoff/whasel.toml`, with only the decision row below
open, and SIGNOFF PASS for every other configuration; it took 542 CPU-minutes by `times`.
The CI run of 09f16c4 (the output code taken from the DWA's decision register, and the
late_decision bench), on a clean clone with an empty HOME, repeated every loop figure
below to the printed digits and ended the same way; it took 274 CPU-minutes on a faster
machine, the loop 29.5 to 31 minutes a corner and late_decision 4.9 minutes.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA DC gain, test mux off and on (dB) | >= 60 | 75.0 | 73.1 | 71.0 | 75.7 |
| OTA phase margin, worst phase and test-mux state (deg) | >= 60 | 79.4 | 92.6 | 84.4 | 71.8 |
| OTA common-mode phase margin (deg) | >= 45 | 94.0 | 106.7 | 97.9 | 86.3 |
| OTA input offset, mean -+ 3 sigma of 30 samples (mV) | within 6 (own row) | -1.19 to 1.36 |  | -1.19 to 1.35 |  |
| Converter offset error, mean -+ 3 sigma of 30 samples (mV) | within 18 (own row) | -11.1 to 12.7 |  | -11.1 to 12.6 |  |
| Start-up to output CM within 30 mV (cycles) | <= 32 | 4 | 1 | 4 | 4 |
| Quantizer step, smallest until the comparators decide (mV) | >= 160 | 170.1 | 170.9 | 171.3 | 169.4 |
| Comparator offset, middle, mean -+ 3 sigma of 30 samples (mV) | within 40 |  | -14.4 to 13.0 |  |  |
| Comparator offset, upper and lower, mean -+ 3 sigma of 30 samples (mV) | within 40 (own rows) |  | -13.2 to 11.9; -12.4 to 15.2 |  |  |
| Comparator threshold shift with the others' decision timing (mV) | <= 2 (own row) | 0.70 | 0.78 | 0.73 | 0.70 |
| Loop in-band shaped error (dBFS) | <= -50 | -68.8 | -65.8 | -67.1 | -67.9 |
| Loop raw OTA output peak (V diff) | <= 0.35 | 0.281 | 0.292 | 0.295 | 0.282 |
| Loop overload ratio | <= 1 | 0.812 | 0.776 | 0.822 | 0.768 |
| Loop decisions against the sampled comparator input | 0 (own row) | 0 | **1** | 0 | 0 |
| Loop cycles whose output code differs from a DAC code (CI run of 09f16c4) | 0 (own row) | 0 | 0 | 0 | 0 |
| Power at 1.2 V (uW) | <= 80 (stretch 45) | 47.37 |  |  |  |
| Model over transistor rms of w at the end of phi1 | 0.9 to 1.1 | 1.019 | 0.968 | 1.007 | 0.960 |
| Model one-cycle error of w over its rms (%) | <= 2 (own row) | 0.40 | 0.62 | 0.73 | 0.43 |
| Peak SNDR with DWA, worst of 8 mismatch samples (dB) | >= 66 (stretch 72) | 69.55 | 69.95 | 69.70 | 68.14 |
| Peak SNDR with DWA off, worst of 8 samples (dB) | none | 67.97 | 68.27 | 67.80 | 67.92 |
| Gain error, largest of 8 samples (dB) | within 0.1 (own row) | 0.0005 | 0.0005 | 0.0007 | 0.0004 |
| In-band thermal noise, no mismatch (dBFS) | none | -75.1 | -76.5 | -74.9 | -73.7 |
| NTF zero, no mismatch (kHz) | 5.40 to 6.16 (own row) | 5.72 | 5.81 | 5.97 | 5.71 |

Every row holds but one: at ss_cold the loop counted one decision of 256 against the
comparator input sampled 1 ns before the latch edge. The upper comparator decided low
2.37 mV above thp - thn, outside the 2 mV band that the bench forgives (it also decided low
at 1.80 and 0.60 mV, and high from 5.30 mV, so its threshold in that loop lies between 2.4
and 5.3 mV above the tap; at tt between 0.7 and 4.5 mV). The kickback bench, with ideal
drivers on the summer, puts the same comparator 1.0 mV above its tap at ss_cold, and in the
loop the three latch edges move the summing node by 0.7 to 1.0 mV differentially within
5 ns. On the first 36 cycles of that loop, a tighter trapezoidal solver read the same cycle
at 1.96 mV with the same decision, gear integration and Magic's unreduced netlists had the
comparator decide high at 2.65 and 2.30 mV, and keeping every coupling of the comparator
and the summer changed nothing: the threshold sits 2.0 to 2.6 mV above the tap, at the
band's edge (`doc/failures.rst`). The row stands on the pending list (`signoff/pending`),
and no repair of the circuit has been run yet. Against the schematic cells, the quantizer step lost up to 1.4 mV (169.4 mV at
ff_hot, 5.9 % above the row), the kickback grew from 0.10 to 0.41 mV to 0.70 to 0.78 mV,
and the worst peak SNDR moved by -1.04 to +0.17 dB (68.14 dB at ff_hot, sample 4). The comparator
offsets are about 15 % wider than on Magic's unreduced netlist in the CI run of 6e01eca
(middle -14.4 to 13.0 mV against -11.6 to 12.3), because a matched device's two halves,
written once with m = 2, draw one width and one length deviation where two devices drew
two; the kit scales the threshold and mobility mismatch with m. The crossed corners in the
same CI run (`signoff/crossed.toml`, SIGNOFF PASS) give a quantizer step of 169.4, 170.9,
169.7 and 169.1 mV and start-up in 1, 4, 5 and 4 cycles at ss_cold_bcs, ff_hot_wcs,
ff_hot_low and ff_cold.

### Drawn core

| cell | area (um2) | wiring capacitance (fF) | DRC, LVS | figures on the extracted cell alone, tt, ss_cold, ss_hot, ff_hot |
|---|---|---|---|---|
| ota | 24292 | 741 | 0 errors, match | open-loop gain 75.25, 73.30, 71.26, 76.13 dB |
| capbank | 116364 | 3253 | 0 errors, match | zero term 0.00263, 0.00261, 0.00261, 0.00265; Cf2A/Cf2B - 1 under 6e-9 |
| switches | 25742 | 1689 | 0 errors, match | p-minus-n charge of one cycle 0.0010, 0.0009, 0.0004, 0.0064 fC (row 1.70) |
| summer | 43882 | 641 | 0 errors, match | signal gain g 0.29119, 0.29163, 0.29162, 0.29066 (row 0.28869 to 0.30042) |
| ladder | 10620 | 294 | 0 errors, match | tap step 174.65, 174.68, 174.68, 174.62 mV (row 172.76 to 176.24) |
| comparator | 2491 | 221 | 0 errors, match | systematic offset, upper connection, 0.30, 0.50, 0.70, 0.10 mV (row 4.8) |

These come from `signoff run signoff/CELL.toml` for each cell on commit f40ef33, and for the
capbank and summer on commit fa45107 (extracted); the wiring capacitance is the sum of the
capacitors that the extraction added in that run.

- OTA: the input pair and the first-stage loads are ABBA common centroids, mirrored about
  the OTA's axis.
- Capacitor bank: Cf2A with Cf2B and Cs2A with Cs2B share one common-centroid block, CI and
  Cf1 are built of the same unit, and dummy columns close the array. With the kit's
  capacitor mismatch, a 30-sample run on the extracted bank at tt spread the zero term from
  0.00179 to 0.00346 (sigma 12 %), outside the bank's nominal 0.0023 to 0.0028; the model
  carries that spread.
- Switch array: 106 by 242.5 um, to abut the bank's left edge. Every bottom-plate and
  top-plate switch sits at the height of its port on the bank, on the bank's own layers
  and pitch, the p side above the axis and the n side its mirror image, so the two sides'
  parasitics agree within 0.1 fF a pair. The select drivers and the path gating sit at the
  far edge.
- Summer: one 135 fF unit (9.44 um). Cu is 8 units, Cw 19 (Cw/Cu = 2.375) and each
  reservoir 30. Cu and Cw of both sides share one centroid, with dummy columns at both ends
  and in the middle, and the ten transmission gates are mirrored between the sides. sump
  and sumn leave on a shielded Metal5 pair that runs 60 um past the array, the route to
  the comparator row. Each summing node carries 51 to 54 fF besides its capacitors, against
  the 30 fF that the schematic estimated, because Magic charges each unit's top plate
  about 1.26 fF to the substrate, which the kit's cap_cmim model leaves out.
- Ladder: 72 equal rppd legs of 2.8 kohm, 14 of them between thp and thn (175.0 mV), each
  segment placed about one common centroid with dummy legs at both ends and in the middle.
  Each tap is decoupled by four units of the bank, and the taps leave on Metal5 tracks
  along the comparator row.
- Comparator: one layout for the three instances, 62 by 40 um, its size set by the 56 um
  reference PMOS. The input pairs and the latch NMOS are two-row cross-coupled quads with
  dummies, the two halves are mirror images, and da/db and oa/ob run on paired tracks of
  equal span with vss shields. The wiring first gave 12 mV of systematic offset and a
  decision memory of 0.2 to 0.4 mV; `doc/failures.rst` has the steps that took both away.

![OTA layout](doc/ota_layout.png) ![Capacitor bank layout](doc/capbank_layout.png)
![Switch array layout](doc/switches_layout.png) ![Summer layout](doc/summer_layout.png)
![Ladder layout](doc/ladder_layout.png) ![Comparator layout](doc/comparator_layout.png)

### Crossed corners

`signoff/crossed.toml` runs start-up and the quantizer step at the crossed corners of
`signoff/crossed.limits.toml`, ff_hot_low being fast and hot at 1.08 V. The first two rows
below come from the CI run of 1830dc8. The OTA rows come from `signoff sim
signoff/crossed.toml BENCH --corner CORNER` runs made before the summer was enlarged and were
not repeated.

| bench | ss_cold_bcs | ff_hot_wcs | ff_hot_low | ff_cold |
|---|---|---|---|---|
| Quantizer step, smallest until the comparators decide (mV) | 169.8 | 171.3 | 170.7 | 170.1 |
| Start-up (cycles) | 1 | 4 | 5 | 4 |
| OTA DC gain (dB) | 73.1 | 75.7 | 72.4 | 77.9 |
| OTA phase margin, differential, common mode (deg) | 90.3, 102.7 | 80.6, 95.7 | 75.0, 89.4 | 77.4, 93.6 |

Start-up first failed at ff_hot_wcs and ff_cold, and at ff_hot, with the common mode 49 to
50 mV above vcm. The bench held one DAC code, so the open resonator integrated it to the
rails, whose midpoint sits that far above vcm at 1.32 V. The bench now closes the loop
through the comparators. `signoff/crossed.toml` keeps start-up as the row startup_crossed,
together with the quantizer step at every crossed corner. The start-up figures above are
were first taken from `signoff sim signoff/crossed.toml startup` at each corner.

![OTA output and output code, 256 cycles at tt](doc/loop_tt.png)

The plot is made by `make loop` (`benches/plot_loop.py`) from the tt run: the raw
differential OTA output against the 0.35 V limit, and the DAC level of each decision
against the -6 dBFS, 5 kHz input.

On the schematic quantizer and switch array the 256-cycle loop took 54 to 61 minutes a
corner in the CI run of 1830dc8 (one thread each, with other runs sharing the 8 cores), and
a tt loop took 69.5 CPU-minutes on this machine while other runs shared it (`signoff sim`,
commit 419efc0: 482,836 iterations over 110,609 time points). With those cells extracted as
Magic writes them, every corner had used about 78 CPU-minutes for 88 % of its 414 us when
the 90-minute time-out stopped it in the CI run of 6e01eca: about 30 % more, where each
drawn cell may add at most 10 %. The extracted cells bring about 3,500 capacitors to the
loop: 2,121 in the switch array, 742 in the ladder, 174 in each comparator, and the
comparator's matched halves and dummies are separate devices.

`layout/reduce.py` now writes the netlist that the modulator's configurations simulate
(`extracted` keys in `signoff/whasel.toml` and `signoff/crossed.toml`, built by `make
layout` from `signoff extract` of each cell's own configuration). It drops devices whose
terminals are all one net (the dummies), writes parallel MOS devices with the same nets
and parameters once with m set to their count (the kit's models scale currents, charges
and the vth and mobility mismatch with m as for separate devices), and moves each
coupling under 100 aF to ground at both of its nets, so that every net keeps its total
capacitance. That moves 1,340 couplings (57.4 fF of 1,689) in the switch array, 425 (13.4
fF) in the ladder, 63 in the OTA and in the comparator and 43 in the summer, and merges 31
OTA and 10 comparator devices. Loops of 30 cycles at tt (9 reset and 21 running, one
thread each, four at a time on this machine, from the loop deck of the CI run of 6e01eca)
gave these CPU times:

| cells simulated | batch 1, CPU (s) | batch 2, CPU (s) |
|---|---|---|
| all six extracted as Magic writes them | 466.8 | |
| quantizer and switch array as schematics, OTA and bank as Magic writes them | 367.2 | 407.8 |
| all six reduced | | 407.6 |
| quantizer and switch array as schematics, OTA and bank reduced | | 390.8 |
| all six reduced, couplings under 50 aF moved | | 425.0 |

The same deck took 11 % longer in the second batch than in the first, so each comparison
is made within its batch: Magic's netlists cost 27 % more than the schematics, the reduced
ones 4.3 % more than the schematics with the OTA and bank reduced the same way (8.7 % with
a 50 aF threshold). Against the unreduced extracted run, the reduced one kept every decision and the sampled
OTA output within 0.13 mV over the 21 cycles. In the CI run of 1cf9f79 the whole loop on the
reduced netlists took 57.9 to 59.8 minutes a corner by ngspice's own timer (one thread
each, other runs sharing the 8 cores), with 423,819 to 443,482 iterations, where the
schematic quantizer and switch array took 54 to 61 minutes a corner in the CI run of
1830dc8. The budget is 30 CPU-minutes a corner and 200
CPU-minutes for the whole CI run, which took 501 in the run of 1830dc8 and 542 in the run of
0bc8ece. On a faster machine the CI run of 09f16c4 took 274 CPU-minutes, its loop 27.7 to
29.5 minutes a corner by ngspice's timer; the late_decision bench it added took 4.9. A profile of the
schematic loop and the cuts tried on it are in `doc/failures.rst`: 84.6 % of the time goes
to device loading, and no cut saved more than 2 % within the 0.5 mV allowed on the OTA
output. The row loop-cpu of `signoff/pending` holds these figures.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45 (with
XSPICE and d_cosim), Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`,
KLayout's Python module (in `$PYTHON_EXE`, else `python3`), Magic and Netgen for the
drawn cells' checks, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool: only a
run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on the pending list.

On a fresh machine:

```
make setup test     # Python packages, then the unit tests
make signoff        # every bench at every corner, held to the specification
```

`bash .ci/run` does both, draws the core with `make layout`, and then runs `signoff run` on
each configuration in `signoff/`. Other targets:

| target | what it does |
|---|---|
| `make model` | block runs at tt on the extracted core, then the behavioural model's figures |
| `make model-gain-sweep` | the model's peak SNDR from 55 to 80 dB of OTA gain |
| `make model-plots` | `doc/ntf.png`, `doc/spectrum.png` and `doc/sndr_amplitude.png` from the model at ss_hot, mismatch sample 1 |
| `make stability-plot` | `doc/ota_loop_gain.png`, the extracted OTA's loop gain at tt |
| `make power-plot` | `doc/power_tt.png`, power by supply in the tt loop run |
| `make plots` | every datasheet plot, the layouts included |
| `make loop` | 256-cycle loop on transistors at tt, its figures and `doc/loop_tt.png` |
| `make loop-mismatch` | the loop at ss_hot, nominal and three fixed mismatch seeds, in parallel |
| `make layout` | GDS of the six drawn cells into `build/gds/` |
| `make layout-png` | the layout plots in `doc/` |
| `make ntf` | NTF synthesis: alpha, poles, loop filter taps, capacitor ratios |
| `make dwa` | the DWA's self-checking Icarus testbench |

## Layout of the repository

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `whasel.spice` is the analog top and the network that loads the OTA |
| `layout/` | one KLayout script a drawn cell (OTA, capacitor bank, switch array, summer, ladder, comparator) |
| `rtl/dwa.sv` | decision register (the output code), data-weighted averaging with three pointers, and the first-transfer flag |
| `benches/` | ngspice decks, the loop, model and logic command benches, the DWA testbench, the loop's measurements and timing, plots of transistor runs |
| `model/` | NTF synthesis, the behavioural model of the loop, spectrum, model plots |
| `flow/dwa/` | stock OpenROAD flow set-up and timing script for the DWA |
| `signoff/` | sign-off configurations (whasel, crossed, and one for each drawn cell), the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the NTF and the bench helpers; planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, plots |
