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
that read both rails, and gives offset binary.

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

RESULTS_TABLE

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
