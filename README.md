# Blotherm

Blotherm is a 4-bit flash quantizer for the loop of a continuous-time delta-sigma modulator, on SKY130 at
1.8 V. It samples the loop-filter output directly on the rising edge of CLK, with no sample-and-hold, and its
binary code reaches the feedback DAC within 2.0 ns, half a period at 250 MS/s. RANGE selects a full scale of
1.2 V (LSB 75 mV) or 0.6 V (LSB 37.5 mV) peak-to-peak differential.

Fifteen comparator slices and a dummy share a 32-segment res_high_po ladder of 202 ohm segments. Each slice
selects its two references with lvt transmission gates, holds each on a 0.81 pF MIM capacitor, compares them
with the input in a four-input resistively loaded preamplifier (two 40 uA pairs, gain 4 at tt), and decides in
a StrongARM latch with an lvt cross-coupled pair. Matched 1 um inverters buffer the latch outputs, so the
latch sees the same load whatever it decided last, and push-pull drivers move both rails of the thermometer
code at once, with small keepers holding them through reset. A two-level inverter tree carries CLK to the 16
latches. The SystemVerilog encoder corrects single bubbles with a majority of three, folded into four NAND and
NOR levels that read both rails, and gives offset binary. It reads every even threshold from TB alone, so a
slice that is still deciding, with both rails high or both low, moves the code by at most 1 LSB.

```
VINP,VINN --100R--> 16 slices: range mux -> preamp -> StrongARM -> buffers -> rail drivers -> T[15:1], TB[15:1]
VREFT -- ladder, 32 x 202R -- VREFB            (taps to the range muxes)
CLK -> root inverter -> 4 branch inverters -> 16 latch clocks
IBIAS -> bias master -> NBIAS (MIM decoupled) -> 32 preamp tails
T, TB -> encoder (maj3, thermometer to binary) -> D[3:0] -> feedback DAC
```

The comparator slice is drawn by `layout/slice.tcl` with Magic's sky130 device generators: 56.7 by 56.0 um,
ladder in at the bottom edge and out at the top, so that 16 slices abut in a column. The preamplifier's four
input devices are fingers in a common-centroid row with dummies at both ends, the tails and the loads sit
side by side with dummies, and the latch is drawn mirror-symmetric under the preamplifier.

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

## Results

The schematic column comes from `signoff sim signoff/blotherm.toml BENCH --schematic` of every row's bench
at every corner on commit b736e9d, with the offset row at slice 1 from the same command on commit 76e7006.
The extracted column comes from `.ci/run` on a clean clone of commit e8a7294 (`signoff run signoff/blotherm.toml` and `signoff run signoff/slice.toml`), in which every bench that holds slices simulates the slice
extracted from `layout/slice.tcl` in that run (capacitance only). Wires between slices, the clock tree and
the encoder stay estimated in both. The encoder runs in ngspice through d_cosim with Verilator, except in the
power and metastability benches, which use its kit cells. The schematic column predates the repair of the
threshold search (see `doc/failures.rst`), which moved the extracted time constant at ss_cold from 36.5 to
38.1 ps, so its time constants and hysteresis may read slightly low.

| Row | Limit | Schematic | Extracted slice | Worst corner |
|---|---|---|---|---|
| Latency at 8 mV overdrive (rails plus encoder in OpenSTA) | at most 2.0 ns | 1.444 ns | 1.551 ns (0.880 at tt, 0.637 at ff_hot) | ss_cold |
| Latch time constant (project row) | at most 40 ps | 29.2 ps | 38.1 ps (22.4 at tt, 22.3 at ff_hot) | ss_cold |
| Code error, -0.5 dBFS 117.5 MHz sine, 100 samples, read at the DAC's edge | at most 1 LSB | 1 LSB | 1 LSB | every corner, both ranges |
| Code error, slow ramp of 72 samples, read at the DAC's edge | at most 1 LSB | 0 LSB | 0 LSB | every corner, both ranges |
| DNL, 0.6 V range, 16 mismatch samples, worse previous decision | at most 0.5 LSB | 0.294 LSB | 0.326 LSB | tt |
| INL, 0.6 V range, 16 mismatch samples, worse previous decision | at most 0.5 LSB | 0.247 LSB | 0.306 LSB | tt |
| Offset sigma at slice 1, 30 mismatch samples | at most 4.4 mV | 3.60 mV | 3.46 mV | tt |
| Offset sigma of the drawn slice alone (`signoff/slice.toml`) | at most 4.4 mV | 3.60 mV (same bench) | 3.46 mV | tt |
| Reference and ladder taps from rest before the next edge | at most 0.1 LSB | 0.082 LSB | 0.083 LSB | ss_cold, 0.6 V range |
| Threshold shift with the previous decision (project row) | at most 0.05 LSB | 0.0094 LSB | 0.0047 LSB | ss_cold |
| Codes more than 1 LSB off at 1 mV to 1 uV from a threshold (project row) | none | 0 | 0 | ss_cold |
| Sampling edges after a RANGE change until every reference is within 0.1 LSB (project row) | at most 10 | 9 | 10, at the limit | ss_cold, RANGE 0 to 1 |
| Power at 250 MS/s, 1.2 V range, ladder current counted from VDD | at most 8 mW | 4.66 mW | 4.99 mW | tt |
| DNL stretch goal | at most 0.25 LSB | 0.294 LSB, missed | 0.326 LSB, missed | tt |
| SNDR at the 0.6 V range, model with mismatch | at least 24 dB | 25.38 to 25.62 dB over 2 samples (model, thresholds of the extracted slice) | not yet run in CI | tt, `signoff sim linearity --samples 2` on commit 8976fea |
| Model agreement | see the specification | not built yet | not built yet | listed in `signoff/pending` |

The latency row adds the encoder's OpenSTA delay at the same corner (0.46 ns at tt_025C_1v80, 0.89 ns at
ss_n40C_1v60 and 0.30 ns at ff_n40C_1v95 with 5% derate into 20 fF, driven by the SR rails' measured slew) to
the transistor delay from the clock pin to both rails. Those encoder figures are for the synthesised netlist.
The bench now times the netlist routed by the stock OpenROAD flow with its SPEF, which gave 1.704 ns at
ss_cold and 0.689 ns at ff_hot on the extracted slice (`signoff sim` on commit 0255a28, see R1 of the design
review). On the same commit the `flow` bench finds no violation in the routed encoder, 0.296 ns of setup
slack at ss_n40C_1v60 and 1.994 ns of hold slack at ff_n40C_1v95.
The sine and ramp benches register D on a strobe at the DAC's edge less that delay, so they read
the code that the DAC latches 2.0 ns after the sampling edge.

The metastability row finds the thresholds of slices 4, 8 and 12 after a preset decision half an LSB away,
then reads D at the DAC's edge through the encoder's kit cells with the input 1 mV, 100 uV, 10 uV and 1 uV
either side, after either previous decision. The RANGE toggle row changes RANGE 150 ps before a sampling
edge, which counts as the first edge after the change, and takes the rest values as operating points of the
whole circuit on each range with the clock stopped.

The encoder rows come from Icarus, which runs each testbench on the RTL and on the synthesised netlist with the
kit's functional cell models. The testbench compares D with a reference model that applies maj3 with the fixed
ends to the thermometer code and counts the ones. A slice with both rails high or both low may be read either
way, so the model then accepts every code from the lowest to the highest that its readings give. A vector that
maj3 leaves with a bubble under some reading has no promised code and is checked for a known D only. The
testbench runs every thermometer code, every slice undecided in both states at every code, every single
bubble, and 20000 random array outputs (seed 1), in which each slice trips at its own threshold plus a normal
error of 0.5 LSB sigma and stays undecided within 0.15 LSB of it. The reset test powers up with every rail
unknown, lets the slices settle one at a time in a random order, each low, high or undecided with both rails
high, and counts the D bits that are still X or Z. On commit a34c008 (`signoff sim signoff/blotherm.toml
encoder` and `encoder_reset`) the testbench found no code outside the model's in 20736 cases, none of them
without a promised code, and the reset test no unknown bit in 17780 checks, on each of the two designs.

![Codes of the 117.5 MHz sine at tt](doc/sine_tt.png)

The plot shows the codes of the sine bench at tt on both ranges against the ideal code at the fitted sampling
delay, from the extracted slice in the CI run of commit e8a7294.

## Open items

`signoff/pending` lists every row, block and planted fault of the specification that is not built or not met
yet, with its reason, and `make test` prints it. The model (`model/blotherm.py`) takes its thresholds from
the linearity bench's own search, its kickback and clock skew from a kickback run of the 15 slices, and its
noise from .noise of the preamplifier at the latch input, which is an estimate because ngspice has no
periodic noise analysis. A linear sheet-resistance gradient of 1% along the ladder is an assumption, and it
cancels on the symmetric tap pairs. Not built yet: the agreement bench, the encoder's sign-off testbench,
reset test and OpenROAD flow, and the maj3 fault. The planted faults so far are
`tests/faults/moved_tap.patch`, which moves comparator 14's narrow REFP tap two nodes up and fails the sndr
row (22.18 dB in a 2-sample `signoff sim linearity` of the patched copy), `tests/faults/crossed_rails.patch`, which crosses comparator 8's rails where
the core netlist joins them to T8 and TB8 and which the latency bench catches, and `tests/faults/cut_tail.patch`, which cuts the tail
connection in the layout script and which LVS catches. The unit tests run an Icarus testbench of the encoder
(`tests/cases/encoder_tb.sv`) on the RTL and on the synthesised netlist, with every slice undecided in both
states and every single bubble, and fail on an error above 1 LSB. It gives no sign-off figure yet. CI takes about 35 minutes on 8 cores, over
the 30 minutes it aims at, and that too stands in `signoff/pending`.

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
source first. `make layout` draws the slice into `build/layout/slice.gds` and `make layout-plot` redraws
`doc/slice_layout.png`. `make review` repeats the design review runs, and `make tables` rebuilds the sizing
tables.
`make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, which
are corners of their own in `design/crossings.toml`, so CI never runs them.

## Repository

| Folder | Content |
|---|---|
| `layout/` | the slice's layout script and its plot |
| `cells/` | the analog blocks, one hand-written SPICE subcircuit a file, and `blotherm_core.py`, which types out the core `blotherm.spice` |
| `rtl/` | the encoder and its d_cosim wrapper |
| `flow/` | encoder synthesis, its kit-cell netlist, its OpenROAD flow and OpenSTA timing |
| `benches/` | ngspice decks, the threshold search and the figures of each bench |
| `model/` | the measurement code |
| `design/` | the gm/ID, inverter and resistor tables the cells are sized from |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests, test cases and the planted faults |
| `doc/` | design review, failure notes and plots |
