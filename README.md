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
             |            +---- sel, sel_d, first <---- DWA (SystemVerilog) <---- dout[2:0]
             +--> test mux (OTA outputs to atest)
```

NTF(z) = (1 - 2 cos(alpha) z^-1 + z^-2) / (1 - 0.501 z^-1 + 0.251 z^-2), with alpha =
0.0568 rad, from the l1-norm optimisation in `model/ntf.py`. The capacitor ratios of
the resonator come from that script.

## Results

All figures are from ngspice on the kit's devices with estimated wire loads (schematic),
made by `signoff sim signoff/whasel.toml BENCH --corner CORNER`, one bench at one corner.
Nothing is drawn or extracted yet, and the behavioural model is not built.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA DC gain (dB) | >= 60 | 75.0 | 73.1 | 71.0 | 75.7 |
| OTA phase margin, worst phase and test-mux state (deg) | >= 60 | 80.1 | 67.4 | 81.9 | 74.3 |
| OTA common-mode phase margin (deg) | >= 45 | 101.7 | 117.8 | 106.6 | 91.5 |
| Start-up to output CM within 30 mV (cycles) | <= 32 | 7 | 2 | 5 | 10 |
| Quantizer step (mV) | >= 160 | 170.8 | 170.8 | 170.7 | 170.7 |
| Comparator offset, 3 sigma of 30 samples (mV) | <= 40 | | 15.3 | | |
| Loop in-band shaped error (dBFS) | <= -50 | -71.7 | no figure | -70.3 | -76.2 |
| Loop raw OTA output peak (V diff) | <= 0.35 | 0.278 | no figure | 0.308 | 0.294 |
| Loop overload ratio | <= 1 | 0.777 | no figure | 0.781 | 0.778 |
| Power at 1.2 V (uW) | <= 80 (stretch 45) | 45.9 | | | |
| DWA testbench failures, unknowns after reset | 0, 0 | 0, 0 | | | |
| DWA flow: setup, hold slack (ns); route violations | >= 0; 0 | 7.25, 0.117; 0 | | | |

At ss_cold the 256-cycle run stops in ngspice with 'timestep too small' at the latch edge
of cycle 158, after converting normally up to there, so the loop rows print no figure at
that corner. The power figure counts vdd, the references and ibias; the DWA runs as RTL
through d_cosim and its logic power is not included. The DWA slacks come from the stock
OpenROAD flow at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a
5 % derate.

![OTA output and output code, 256 cycles at tt](doc/loop_tt.png)

The plot is made by `make loop` (`model/plot_loop.py`) from the tt run above: the raw
differential OTA output against the 0.35 V limit, and the DAC level of each decision
against the -6 dBFS, 5 kHz input.

The 256-cycle loop takes 25 to 34 minutes of CPU at each corner (tt 33.6 minutes), over
the 15 minutes that the plan allowed, and is listed as open.

Rows not met, and parts not built, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45 (with
XSPICE and d_cosim), Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 and the `signoff` command. `signoff` is the project's sign-off tool: only a
run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on the pending list.

On a fresh machine:

```
make setup test     # Python packages, then the unit tests
make signoff        # every bench at every corner, held to the specification
```

`bash .ci/run` does both and then runs `signoff run` on each configuration in
`signoff/`. Other targets:

| target | what it does |
|---|---|
| `make loop` | 256-cycle loop on transistors at tt, its figures and `doc/loop_tt.png` |
| `make ntf` | NTF synthesis: alpha, poles, loop filter taps, capacitor ratios |
| `make dwa` | the DWA's self-checking Icarus testbench |

## Layout of the repository

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `whasel.spice` is the analog top |
| `rtl/dwa.sv` | data-weighted averaging, three pointers and the first-transfer flag |
| `benches/` | ngspice decks, the loop and logic command benches, the DWA testbench |
| `model/` | NTF synthesis, difference-equation loop, measurements, plots |
| `flow/dwa/` | stock OpenROAD flow set-up and timing script for the DWA |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the NTF; planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |
