# Blotherm

Blotherm is a 4-bit flash quantizer for the loop of a continuous-time delta-sigma modulator, on SKY130 at
1.8 V. It samples the loop-filter output directly on the rising edge of CLK, with no sample-and-hold, and its
binary code reaches the feedback DAC within 2.0 ns, half a period at 250 MS/s. RANGE selects a full scale of
1.2 V (LSB 75 mV) or 0.6 V (LSB 37.5 mV) peak-to-peak differential.

Fifteen comparator slices and a dummy share a 32-segment res_high_po ladder of 200 ohm segments. Each slice
selects its two references with lvt transmission gates, compares them with the input in a four-input
resistively loaded preamplifier (two 40 uA pairs, gain 4), and decides in a StrongARM latch whose NAND SR
latch drives both rails of the thermometer code. A two-level inverter tree carries CLK to the 16 latches. The
SystemVerilog encoder corrects single bubbles with a majority of three, folded into four NAND and NOR levels
that read both rails, and gives offset binary. It reads every even threshold from TB alone, so a slice that
is still deciding, with both rails high or both low, moves the code by at most 1 LSB.

```
VINP,VINN --100R--> 16 slices: range mux -> preamp -> StrongARM -> SR latch -> T[15:1], TB[15:1]
VREFT -- ladder, 32 x 200R -- VREFB            (taps to the range muxes)
CLK -> root inverter -> 4 branch inverters -> 16 latch clocks
IBIAS -> bias master -> NBIAS (decoupled) -> 32 preamp tails
T, TB -> encoder (maj3, thermometer to binary) -> D[3:0] -> feedback DAC
```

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

Every figure below comes from one run, `signoff run signoff/blotherm.toml` on commit 793fafb, and from the
schematic: no block is drawn yet, so nothing is extracted. The sign-off verdict of that run was SIGNOFF OPEN,
because the rows in `signoff/pending` are not built yet. The schematic is simulated with junction areas and
estimated wire loads, and the encoder runs in ngspice through d_cosim with Verilator.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Latency at 8 mV overdrive (SR latch plus encoder in OpenSTA) | at most 2.0 ns | 1.706 ns (0.98 at tt, 0.73 at ff_hot) | ss_cold, 0.6 V range | schematic |
| Code error, -0.5 dBFS 117.5 MHz sine, 100 samples | at most 1 LSB | 1 LSB | every corner, both ranges | schematic |
| Code error, slow ramp of 72 samples | at most 1 LSB | 0 LSB | every corner, both ranges | schematic |
| DNL, 0.6 V range, 16 mismatch samples | at most 0.5 LSB | 0.388 LSB | tt | schematic |
| INL, 0.6 V range, 16 mismatch samples | at most 0.5 LSB | 0.293 LSB | tt | schematic |
| Offset sigma of one slice, 30 mismatch samples | at most 4.4 mV | 3.30 mV | tt | schematic |
| Ladder taps from rest before the next edge | at most 0.1 LSB | 0.082 LSB | ss_cold, 0.6 V range | schematic |
| Sampling edges after a RANGE change until every reference is within 0.1 LSB of rest | at most 10 | 9 (7 at tt, 6 at ff_hot) | ss_cold, RANGE 0 to 1 | schematic |
| Power at 250 MS/s, 1.2 V range, ladder current counted from VDD | at most 8 mW | 4.21 mW | tt | schematic, encoder as kit cells |
| DNL stretch goal | at most 0.25 LSB | 0.388 LSB, missed | tt | schematic |
| SNDR, model agreement, encoder bench and reset, flow | see the specification | not built yet | | listed in `signoff/pending` |

The latency row adds the encoder's OpenSTA delay at the same corner (0.45 ns at tt_025C_1v80, 0.89 ns at
ss_n40C_1v60 and 0.29 ns at ff_n40C_1v95 with 5% derate into 20 fF), driven by the SR latch's measured output
slew, to the transistor delay from the clock pin to both SR rails. The encoder is not routed yet, so its
wires are not in that figure.

The RANGE toggle row was added after that run, and its figures come from `signoff sim signoff/blotherm.toml
range_toggle` at each corner on commit dca14c7. The row is judged at ss_cold only. RANGE changes 150 ps before
a sampling edge, which counts as the first edge after the change, and the rest values are operating points of
the whole circuit on each range with the clock stopped.

![Codes of the 117.5 MHz sine at tt](doc/sine_tt.png)

The plot shows the codes of that run's sine bench at tt on both ranges against the ideal code at the fitted
sampling delay (schematic).

## Open items

`signoff/pending` lists every row, block and planted fault of the specification that is not built or not met
yet, with its reason, and `make test` prints it. Not built yet: the Python model and SNDR, the agreement
bench, the encoder's sign-off testbench, reset test and OpenROAD flow, the drawn and extracted slice,
and three of the four planted faults. The one planted fault so far crosses the inputs
of the SR latch's NAND stacks (`tests/faults/crossed_sr_inputs.patch`), and the latency bench catches it.
The unit tests already run an Icarus testbench of the encoder (`tests/cases/encoder_tb.sv`) on the RTL and on
the synthesised netlist, with every undecided slice and every single bubble, but it gives no sign-off figure.

## Known simulator limitation

ngspice's d_cosim can drop an output's change when several queued input times are run in one call and
another output changes later in the same call. The d_cosim wrapper therefore retimes D on the falling edge of
CLK, as the feedback DAC does, and the sine and ramp benches read D 1 ns after that edge. The encoder's own
timing is taken from OpenSTA in the latency bench, not from d_cosim.

## Getting started

You need the tools of this machine image on PATH: ngspice 45 with d_cosim and its `vlnggen` script, Verilator,
Yosys, OpenSTA (`sta`), Icarus Verilog, Python 3 with NumPy, and the sky130A PDK under `PDK_ROOT`. You also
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
source first. `make review` repeats the design review runs, and `make tables` rebuilds the sizing tables.
`make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, which
are corners of their own in `design/crossings.toml`, so CI never runs them.

## Repository

| Folder | Content |
|---|---|
| `cells/` | the analog blocks, one hand-written SPICE subcircuit a file, and `blotherm_core.py`, which types out the core `blotherm.spice` |
| `rtl/` | the encoder and its d_cosim wrapper |
| `flow/` | encoder synthesis, its kit-cell netlist and OpenSTA timing |
| `benches/` | ngspice decks, the threshold search and the figures of each bench |
| `model/` | the measurement code |
| `design/` | the gm/ID, inverter and resistor tables the cells are sized from |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests, test cases and the planted faults |
| `doc/` | design review, failure notes and plots |
