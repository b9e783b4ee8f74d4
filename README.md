# Blotherm

Blotherm is a 4-bit flash quantizer for the loop of a continuous-time delta-sigma modulator, on SKY130 at
1.8 V. It samples the loop-filter output directly, with no sample-and-hold, and its binary code reaches the
feedback DAC within 2.0 ns of the rising edge of CLK, half a period at 250 MS/s. The codes follow the input as
it stood 0.28 to 0.37 ns before that edge, because the preamplifier lags the input by more than the clock tree
delays CLK (the sine bench's fitted sampling delay at every corner and on both ranges, clean-clone CI run of
commit 513b97e, extracted core). That lead adds to the loop's excess delay, which is about 2.3 ns from the
input that a code stands for to the DAC's edge. RANGE selects a full scale of 1.2 V (LSB 75 mV) or 0.6 V
(LSB 37.5 mV) peak-to-peak differential.

Fifteen comparator slices and a dummy share a 32-segment res_high_po ladder of 202 ohm segments. Each slice
selects its two references with lvt transmission gates, holds each on a 0.81 pF MIM capacitor, compares them
with the input in a four-input resistively loaded preamplifier (two 40 uA pairs, gain 4 at tt), and decides in
a StrongARM latch with an lvt cross-coupled pair. Matched 1 um inverters buffer the latch outputs, so the
latch sees the same load whatever it decided last, and push-pull drivers move both rails of the thermometer
code at once, with small keepers holding them through reset. A two-level inverter tree carries CLK to the 16
latches. The SystemVerilog encoder corrects single bubbles with a majority of three, folded into four NAND and
NOR levels that read both rails, and gives offset binary. It reads every even threshold from TB alone, so a
slice that is still deciding, with both rails high or both low, moves the code by at most 1 LSB. The core
decouples its supply with 100 pF of thin-oxide gates, so that it converts through a package of 1 nH and
0.5 ohm in each rail.

```
VINP,VINN --100R--> 16 slices: range mux -> preamp -> StrongARM -> buffers -> rail drivers -> T[15:1], TB[15:1]
VREFT -- ladder, 32 x 202R -- VREFB            (65 tap tracks to the range muxes)
CLK -> root inverter -> trunk -> 4 branch inverters -> leaf wires -> 16 latch clocks   (H-tree)
IBIAS -> bias master -> NBIAS (MIM decoupled) -> 32 preamp tails
VDD, VSS -> metal5 straps at every gap, 100 pF of gate decoupling
T, TB -> encoder (maj3, thermometer to binary) -> D[3:0] -> feedback DAC
```

The quantizer core is drawn whole by `layout/core.tcl`, 156.0 by 969.0 um, and every bench that holds
comparator slices simulates it extracted. From left to right: 65 metal3 tap tracks, one for each range mux
input and one for the dummy's inputs, all of one width and pitch; the clock zone with an H-tree on metal4,
whose root sits at the middle of the column and whose every latch clock sees the same length of each level;
the column of 16 slices, the dummy at the bottom on ladder node 0 and a guard row above comparator 15; and
four columns of decoupling gates. VINP and VINN enter at the middle of the column on metal5, and metal5
straps carry VDD and VSS across the core at every gap between slices. The bias master with its MIM
capacitor and the RANGE inverter sit under the dummy. The encoder, outside the core, faces its right edge.

![The drawn quantizer core, 156 by 969 um: tap tracks (cyan, left), clock tree, slices, decoupling (right), metal5 straps (yellow)](doc/core_layout.png)

The comparator slice is drawn by `layout/slice.tcl` with Magic's sky130 device generators: 56.7 by 56.0 um,
ladder in at the bottom edge and out at the top. The preamplifier's four input devices are fingers in a
common-centroid row with dummies at both ends, the tails and the loads sit side by side with dummies, and
the latch is drawn mirror-symmetric under the preamplifier.

![The drawn comparator slice](doc/slice_layout.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| VINP, VINN | input | common mode 1.20 V | loop-filter output |
| VREFT, VREFB | input | 1.50 V, 0.90 V | ladder ends |
| IBIAS | input | 10 uA into the pin | preamplifier bias |
| RANGE | input | CMOS, static | 0 selects 1.2 V full scale, 1 selects 0.6 V |
| CLK | input | CMOS, 250 MHz | rising edge samples, high phase evaluates, low phase resets |
| T[15:1], TB[15:1] | output of the core | CMOS | thermometer code on both rails, into the encoder |
| D[3:0] | output | CMOS, 20 fF each | offset binary, 0 to 15, code 8 for a small positive input |

Pin map of the drawn core (cell `blotherm` in `build/layout/blotherm.gds`, 156.0 by 969.0 um, origin at its
lower left corner). Every pin is labelled on metal in the top cell at an edge of the macro:

| Pin | Edge | Metal | Place, um |
|---|---|---|---|
| VSS | left, and along the whole width | metal5, 1.6 um straps | y = 35.5 + 114 n for n = 0 to 8, except 491.5 |
| VDD | left, and along the whole width | metal5, 1.6 um straps | y = 92.5 + 114 n for n = 0 to 7 |
| VINP, VINN | left | metal5, 1.6 um | y = 489.8, 493.2, side by side at the middle of the column |
| CLK | left | metal5, 1.6 um | y = 479.0 |
| VREFT | left | metal2 | y = 955.0 |
| VREFB | bottom | metal1, 2 um | x = 74.8 |
| RANGE | bottom | metal3 | x = 60.36 |
| IBIAS | bottom | metal1 | x = 96.5 |
| T[k], TB[k], k = 1 to 15 | right, facing the encoder | metal3 | y = 67.6 + 57 k and 69.5 + 57 k, in order from T1 at the bottom |

## Results

The figures come from the clean-clone `.ci/run` of commit 9b55c05. Its `signoff run signoff/blotherm.toml`
ended in SIGNOFF OPEN with the hysteresis row as its only miss and its three planted faults caught, its
`signoff run signoff/core.toml` in SIGNOFF PASS (DRC in KLayout and Magic, LVS, the drawn core's ladder
settling, the open clock leaf caught) and its `signoff run signoff/slice.toml` in SIGNOFF PASS.
`doc/datasheet.rst` gives each row at tt and over corners and samples, with its plots. Every bench that holds
comparator slices simulates the whole core extracted from `layout/core.tcl` in that run (capacitance only):
its slices, clock tree, tap, input and clock wires, bias master, RANGE inverter and decoupling. The encoder
is simulated from its netlists.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Latency at 8 mV overdrive, CLK to D (rails plus routed encoder) | at most 2.0 ns | 1.714 ns | ss_cold | extracted core |
| Latch time constant (project row) | at most 40 ps | 39.47 ps | ss_cold, 1.2 V | extracted core |
| Code error, -0.5 dBFS 117.5 MHz sine, 100 samples | at most 1 LSB | 1 LSB | every corner and range | extracted core |
| Code error on the sine through a package supply, 1 nH and 0.5 ohm a rail (project row) | at most 1 LSB | 1 LSB | ss_cold, 1.2 V | extracted core |
| Code error, slow full-scale ramp | at most 1 LSB | 0 LSB | every corner and range | extracted core |
| Rails not at the input's decision on a 9 LSB square input (project row) | none | 0 | every corner and range | extracted core |
| DNL, 0.6 V range, 16 mismatch samples | at most 0.5 LSB | 0.325 LSB | tt | extracted core |
| INL, 0.6 V range, 16 mismatch samples | at most 0.5 LSB | 0.380 LSB | tt | extracted core |
| DNL stretch goal | at most 0.25 LSB | 0.325 LSB, missed | tt | extracted core |
| Offset sigma, slice 1, 30 mismatch samples | at most 4.4 mV | 3.46 mV | tt | extracted core |
| Offset sigma of the drawn slice alone (`signoff/slice.toml`) | at most 4.4 mV | 3.15 mV | tt | extracted slice |
| Reference and ladder taps from rest before the next edge | at most 0.1 LSB | 0.070 LSB | ss_cold, 0.6 V | extracted core |
| The same, on the drawn core's own sign-off (`signoff/core.toml`) | at most 0.1 LSB | 0.070 LSB | ss_cold, 0.6 V | extracted core |
| Threshold shift with the previous sample 2 mV to 7 LSB away (project row) | at most 0.05 LSB | 0.350 LSB, missed | ss_cold, 0.6 V | extracted core |
| SNDR, 0.6 V range, 16 mismatch samples | at least 24 dB | fails once the preamplifier's response is included; 25.15 dB without it | tt | model |
| SNDR without mismatch (project row) | at least 24 dB | 25.93 dB without the preamplifier's response (24.16 dB with it, extracted slice, on the work merged in commit 7a11c68) | tt | model |
| SNDR stretch goal | at least 25 dB | missed | tt | model |
| Model against the whole circuit's transitions | at most 0.15 LSB | 0.020 LSB | tt, 0.6 V | model and extracted core |
| Model against the whole circuit's transitions, 2 mismatch samples (project row) | at most 0.15 LSB | 0.020 LSB | tt, 0.6 V | model and extracted core |
| Power, 250 MS/s, 1.2 V range | at most 8 mW | 5.13 mW | tt | extracted core |
| Codes more than 1 LSB off, 1 mV to 1 uV from a threshold, slices 4, 8 and 12 (project rows) | none | 0 | ss_cold | extracted core |
| Sampling edges after a RANGE change (project row) | at most 10 | 10, at the limit | ss_cold | extracted core |
| Encoder testbench failures | none | 0 in 41472 cases | RTL and netlist | logic |
| Unknown encoder outputs after power-up | none | 0 of 35560 bits | RTL and netlist | logic |
| Encoder flow violations | none | 0 | routed | routed encoder |
| Encoder setup and hold slack, 5% derate | at least 0 | 0.296 ns setup, 1.994 ns hold | ss_n40C_1v60, ff_n40C_1v95 | routed encoder |
| DRC errors of the drawn core, KLayout and Magic | none | 0 | layout | drawn core |
| LVS of the drawn core | match | 798 devices, 310 nets matched | layout | drawn core |

The planted faults are entries of `signoff/blotherm.toml`, `signoff/core.toml` and `signoff/slice.toml`, each
a patch that the sign-off applies to a copy of the project. `tests/faults/crossed_rails.patch` crosses
comparator 8's rails into T8 and TB8, in the core's schematic and its layout alike, and the kickback bench,
which reads every comparator's rails at the DAC's edge, catches it (row `full_swing_decisions`).
`tests/faults/moved_tap.patch` moves comparator 14's narrow REFP tap two nodes up, again in both, and the
model's SNDR without mismatch falls below 24 dB (row `sndr_nominal`). `tests/faults/maj3_middle.patch`
reduces the encoder's maj3 to its middle input, and the encoder testbench catches it.
`tests/faults/cut_tail.patch` cuts the tail connection in the slice's layout script, and
`tests/faults/open_clock_leaf.patch` stops the clock tree's leaf wire short of slice 5's clock pin in the
core's; LVS catches both.

## Open items

`signoff/pending` lists every row, block and planted fault that is not built or not met yet, with its
reason, and `make test` prints it. Every row of the specification is built and met on the drawn and
extracted core, except the SNDR row, which fails once the model carries the preamplifier's response, and the
DNL stretch goal, which gates nothing. The SNDR stretch goal of 25 dB is missed as well. The sign-off's SNDR
rows still pass, because the model that they run carries no preamplifier response. The project's hysteresis
row is missed: a slice's threshold moves by up to 0.35 LSB with the size of the previous input step, and its
fix lies in the slice's own devices. The latch's time constant meets its project row with 1% to spare, at
comparator 15. CI takes longer than the 30 minutes it aims at; with the drawn core it used 1.18 times the
CPU minutes of the review repairs' CI run right after it on this machine (see `doc/design_review.rst`, CPU
time of each bench). The 5-bit version is not built. Each of these stands in `signoff/pending`.

## Known simulator limitation

ngspice's d_cosim can drop an output's change when several queued input times are run in one call and
another output changes later in the same call. The d_cosim wrapper therefore registers D on the DAC strobe,
so its outputs move only at that edge. The encoder's own timing is taken from OpenSTA, not from d_cosim.
ngspice 45 also crashes when a circuit holds two d_cosim instances, so the servo search compiles its
controller and the encoder's wrapper into one model (`benches/servo_cosim.sv`).

## Getting started

You need the tools of this machine image on PATH: ngspice 45 with d_cosim and its `vlnggen` script, Verilator,
Yosys, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow),
Icarus Verilog, Magic, KLayout, Python 3 with NumPy, and the sky130A PDK under `PDK_ROOT`. You also
need `signoff`, the sign-off command installed on this machine, which judges every figure against the
specification. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the main job, the 117.5 MHz sine at typical on both ranges, with its codes and a plot:

```
make sine
```

The codes are written to `build/signoff/blotherm.sim.sine/spec/sine/*/sine_codes.csv` and the plot to
`doc/sine_tt.png`.

Run the tests, the whole sign-off and the list of open items (this is what CI runs):

```
make test
```

Both commands install the Python packages that they import (pytest, matplotlib) and build the encoder from
source first. `make layout` draws the slice into `build/layout/slice.gds` and the core that places it into
`build/layout/blotherm.gds`, and `make layout-plot` redraws `doc/slice_layout.png` and `doc/core_layout.png`. After `make test`, `make plots` redraws the datasheet's plots from its sign-off run
(or from another run folder given as `RUN`). `make review` repeats the design review runs, and `make tables`
rebuilds the sizing tables.
`make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, which
are corners of their own in `design/crossings.toml`, so CI never runs them.

## Repository

| Folder | Content |
|---|---|
| `layout/` | the slice's and the core's layout scripts, their shared drawing helpers, the plot and the coupling report |
| `cells/` | the analog blocks, one hand-written SPICE subcircuit a file, and `blotherm_core.py`, which types out the core `blotherm.spice` |
| `rtl/` | the encoder and its d_cosim wrapper |
| `flow/` | encoder synthesis, its kit-cell netlist, its OpenROAD flow and OpenSTA timing |
| `benches/` | ngspice decks, the threshold search and the figures of each bench |
| `model/` | the behavioural model of the quantizer and the measurement code |
| `design/` | the gm/ID, inverter and resistor tables the cells are sized from |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests, test cases and the planted faults |
| `doc/` | datasheet, design review, failure notes and plots |
