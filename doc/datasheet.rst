Blotherm datasheet
==================

Blotherm is a 4-bit flash quantizer for the loop of a continuous-time delta-sigma modulator, on SKY130 at
1.8 V. It samples the loop-filter output directly, with no sample-and-hold, and its binary code reaches the
feedback DAC within 2.0 ns of the rising edge of CLK, half a period at 250 MS/s. The codes follow the input
as it stood 0.28 to 0.37 ns before that edge, and this lead adds to the loop's excess delay (see Sine
conversion). RANGE selects a full scale of 1.2 V (LSB 75 mV) or 0.6 V (LSB 37.5 mV) peak-to-peak
differential.

Fifteen comparator slices and a dummy share a 32-segment ``res_high_po`` ladder of 202 ohm segments. Each
slice selects its two references with lvt transmission gates, holds each on a 0.81 pF MIM capacitor,
compares them with the input in a four-input resistively loaded preamplifier, and decides in a StrongARM
latch whose matched output buffers and push-pull drivers move both rails of the thermometer code. A
two-level inverter tree carries CLK to the 16 latches. The encoder corrects single bubbles with a majority
of three and gives offset binary. It reads every even threshold from TB alone, so a slice that is still
deciding moves the code by at most 1 LSB.

Block diagram
-------------

::

    VINP, VINN ──100 Ω──┬──────────────┬── ... ──┬──────────────┐
                        │ slice 1      │ slice 2  │ slice 15     │ dummy
    VREFT ── ladder, 32 × 202 Ω ── VREFB   (two taps per slice, each range)
                        │              │          │
        RANGE ─> range mux (REFP, REFN, wide or narrow tap) ─> 0.81 pF MIM
                        │
                 preamplifier, two 40 uA pairs, gain 4
                        │
        CLK ─> root inverter ─> H-tree, 4 branch inverters ─> StrongARM latch
                        │
                 buffers and push-pull rail drivers ─> T[k], TB[k]
                        │
    T[15:1], TB[15:1] ─> encoder (maj3, thermometer to binary, kit cells) ─> D[3:0] ─> DAC

    IBIAS ─> bias master ─> NBIAS (MIM decoupled) ─> 32 preamplifier tails

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - VINP, VINN
     - input
     - common mode 1.20 V
     - loop-filter output, 1.2 or 0.6 V peak-to-peak differential full scale
   * - VREFT, VREFB
     - input
     - 1.50 V, 0.90 V
     - ladder ends
   * - IBIAS
     - input
     - 10 uA into the pin
     - preamplifier bias
   * - RANGE
     - input
     - CMOS, static
     - 0 selects the 1.2 V full scale, 1 selects 0.6 V
   * - CLK
     - input
     - CMOS, 250 MHz
     - the rising edge samples, the high phase evaluates, the low phase resets
   * - D[3:0]
     - output
     - CMOS, 20 fF each
     - offset binary, 0 to 15, code 8 for a small positive input

Threshold k (k = 1 to 15) lies at (k - 8) LSB of VINP - VINN, and the code is the number of thresholds
below the input. At full scale of the 1.2 V range each input swings from 0.90 to 1.50 V, which the loop
filter must deliver. The feedback DAC should latch D 2.0 ns after the rising edge of CLK, which is where every
bench of this datasheet reads it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 250 MHz, 50% duty cycle, driven through 50 ohm with 50 ps edges
   * - Input
     - each side through 100 ohm from the loop filter
   * - RANGE change
     - static in operation, codes are valid from the tenth sampling edge after a change

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors) and
ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows use the kit's mismatch models at tt
with a fixed seed.

Performance
-----------

Every figure below comes from the clean-clone ``.ci/run`` of commit 9b55c05: its ``signoff run
signoff/blotherm.toml`` ended in SIGNOFF OPEN with the hysteresis row as its only miss and its three planted
faults caught, its ``signoff run signoff/core.toml`` (the drawn core's DRC, LVS and ladder settling, with the
open clock leaf caught) in SIGNOFF PASS, and its ``signoff run signoff/slice.toml``, which gives the drawn
slice's own offset row, in SIGNOFF PASS. Every bench that holds comparator slices simulates the whole core
extracted from ``layout/core.tcl`` in the same run (capacitance only): the slices, the clock tree, the tap,
input and clock wires, the bias master, the RANGE inverter and the supply decoupling as drawn. The encoder
runs through d_cosim with Verilator and is timed by OpenSTA on its routed netlist, except in the power and
metastability benches, which simulate its kit cells. A column headed "least to greatest" spans the three
corners and both ranges, or the mismatch samples where a row has them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 24 16

   * - Row
     - Limit
     - tt
     - Least to greatest
     - Source
   * - Latency at 8 mV overdrive, CLK to D (rails plus routed encoder)
     - at most 2.0 ns
     - 0.965 ns
     - 0.694 ns (ff_hot) to 1.714 ns (ss_cold)
     - extracted core
   * - Latch regeneration time constant (project row)
     - at most 40 ps
     - 22.3 ps
     - 19.7 ps (ff_hot) to 39.47 ps (ss_cold, 1.2 V), comparator 15
     - extracted core
   * - Code error, -0.5 dBFS 117.5 MHz sine, 100 samples
     - at most 1 LSB
     - 1 LSB
     - 1 LSB at every corner and range
     - extracted core
   * - Code error on the sine with VDD and VSS each through 1 nH and 0.5 ohm (project row)
     - at most 1 LSB
     - not run
     - 1 LSB at ss_cold, 1.2 V range
     - extracted core
   * - Code error, slow full-scale ramp
     - at most 1 LSB
     - 0 LSB
     - 0 LSB at every corner and range
     - extracted core
   * - Rails not at the input's decision, 9 LSB square input, 12 edges (project row)
     - none
     - 0
     - 0 at every corner and range
     - extracted core
   * - DNL, 0.6 V range, 16 mismatch samples
     - at most 0.5 LSB
     - 0.325 LSB (worst sample)
     - 0.135 to 0.325 LSB over samples
     - extracted core
   * - INL, 0.6 V range, 16 mismatch samples
     - at most 0.5 LSB
     - 0.380 LSB (worst sample)
     - 0.106 to 0.380 LSB over samples
     - extracted core
   * - DNL stretch goal
     - at most 0.25 LSB
     - 0.325 LSB, missed
     - 5 of 16 samples above 0.25 LSB
     - extracted core
   * - Offset sigma, slice 1, 30 mismatch samples
     - at most 4.4 mV
     - 3.46 mV
     - tt only
     - extracted core
   * - Offset sigma of the drawn slice alone, 30 mismatch samples
     - at most 4.4 mV
     - 3.15 mV
     - tt only
     - extracted slice
   * - Reference and ladder taps from rest before the next edge
     - at most 0.1 LSB
     - 0.048 LSB
     - 0.023 LSB (ff_hot, 1.2 V) to 0.070 LSB (ss_cold, 0.6 V)
     - extracted core
   * - The same on the drawn core's own sign-off, ``signoff/core.toml``
     - at most 0.1 LSB
     - 0.048 LSB
     - 0.023 LSB (ff_hot, 1.2 V) to 0.070 LSB (ss_cold, 0.6 V)
     - extracted core
   * - Threshold shift with the previous sample 2 mV, 0.5, 2 and 7 LSB away (project row)
     - at most 0.05 LSB
     - 0.241 LSB, missed
     - 0.123 LSB (ff_hot) to 0.350 LSB (ss_cold), missed
     - extracted core
   * - SNDR, 0.6 V range, -0.5 dBFS, 2039 cycles in 4096 samples
     - at least 24 dB
     - fails once the preamplifier's response is included; 25.15 dB without it (worst sample)
     - 25.15 to 25.85 dB over samples, without the response
     - model
   * - SNDR without mismatch (project row)
     - at least 24 dB
     - 25.93 dB without the preamplifier's response (24.16 dB with it, on the work merged in commit 7a11c68)
     - tt only
     - model
   * - SNDR stretch goal
     - at least 25 dB
     - missed
     - as above
     - model
   * - Model against the whole circuit's transitions
     - at most 0.15 LSB
     - 0.0095 LSB (1.2 V), 0.020 LSB (0.6 V)
     - tt only
     - model and extracted core
   * - Model against the whole circuit's transitions, 2 mismatch samples (project row)
     - at most 0.15 LSB
     - 0.019 and 0.020 LSB
     - tt only, 0.6 V range
     - model and extracted core
   * - Power, 250 MS/s, 1.2 V range, ladder current included
     - at most 8 mW
     - 5.13 mW
     - tt only
     - extracted core
   * - Codes more than 1 LSB off, 1 mV to 1 uV from a threshold, slices 4, 8 and 12 (project rows)
     - none
     - not run
     - 0 at ss_cold
     - extracted core
   * - Sampling edges after a RANGE change (project row)
     - at most 10
     - not run
     - 10 at ss_cold, at the limit
     - extracted core
   * - Encoder testbench failures
     - none
     - 0 in 41472 cases
     - RTL and synthesised netlist
     - logic
   * - Unknown encoder outputs after power-up
     - none
     - 0 of 35560 bits
     - RTL and synthesised netlist
     - logic
   * - Encoder flow violations
     - none
     - 0
     - routing, DRC and antennas
     - routed encoder
   * - Encoder setup slack, 5% derate
     - at least 0
     - 0.296 ns
     - at ss_n40C_1v60
     - routed encoder
   * - Encoder hold slack, 5% derate
     - at least 0
     - 1.994 ns
     - at ff_n40C_1v95
     - routed encoder
   * - DRC errors of the drawn core, KLayout and Magic
     - none
     - 0
     - layout only
     - drawn core
   * - LVS of the drawn core
     - match
     - 798 devices and 310 nets matched
     - layout only
     - drawn core

The sine row allows 1 LSB, and every corner uses it. The miss is a sample within a fraction of an LSB of a
threshold, where the slice's aperture, the preamplifier's pole and the threshold's memory of the previous
sample decide it the other way (10 to 38 of the 100 samples differ from the ideal code by exactly 1 LSB in
the CI run of commit 513b97e, see Sine conversion).

Latency
-------

The latency is the delay from the 50% point of CLK at the pin to both SR rails, at 8 mV beyond the
slice's own threshold, plus the routed encoder's OpenSTA delay at the same corner into 20 fF, driven by the
rails' measured slew. At ss_cold the rails take 0.693 ns and the encoder 1.021 ns, which is above the
encoder's 0.90 ns share of the plan, while the total keeps 0.286 ns of the 2.0 ns (CI run of commit 9b55c05,
extracted core).

.. image:: latency.png

The plot gives the slower rail delay of comparators 1, 8 and 15 against overdrive at each corner on the
0.6 V range, with lines of slope tau through the 1 mV point. An input of ``ΔV`` beyond a threshold is
decided after about ``t(1 mV) + tau ln(1 mV / ΔV)``.

Metastability
-------------

At ss_cold the encoder needs 1.021 ns, so the rails must settle 0.979 ns after the sampling edge for D to
be final at 2.0 ns. On the 0.6 V range the slowest slice, comparator 15, reaches its rails in 0.767 ns at
1 mV with tau of 37.05 ps, so an input within about 3 uV of a threshold leaves the slice undecided when the
encoder must start. For an input spread evenly over the 0.6 V range, that happens in about 1.6 of every
10000 samples (CI run of commit 9b55c05, extracted core). The encoder then reads the slice as either decision, so the code is k - 1 or k, which is
a choice the quantizer makes anyway at that input. The metastability row checks this at ss_cold with
slices 4, 8 and 12 at 1 mV, 100 uV, 10 uV and 1 uV either side of their own thresholds, after either
previous decision, reading D at 2.0 ns through the encoder's kit cells: no code is more than 1 LSB off.

Static linearity
----------------

.. image:: linearity.png

DNL and INL of the 16 mismatch samples at tt on the 0.6 V range come from the per-slice threshold search,
after a 0 and after a 1, each preset 2 mV beyond the threshold, on the extracted core. The worst sample gives
0.325 LSB of DNL and another 0.380 LSB of INL, inside the 0.5 LSB limits but above the 0.25 LSB DNL stretch
goal (CI run of commit 9b55c05).

Threshold memory
----------------

A slice's threshold depends on where the previous sample lay, and not only on the previous decision. The
``memory`` bench searches slice 8 on the shared input after a previous sample 2 mV, 0.5, 2 and 7 LSB below
and above its threshold. At ss_cold on the 0.6 V range the thresholds after a sample below and after one
above differ by 0.21 mV, 1.23 mV, 4.61 mV and 13.13 mV at those distances, so up to 0.350 LSB, and by
0.241 LSB at tt and 0.123 LSB at ff_hot, against the project's 0.05 LSB row (CI run of commit 9b55c05,
extracted core). A large step drives the
preamplifier hard into one load and kicks the references through the tails, and neither recovers fully in
the 2 ns before the next edge. In the loop, where successive samples differ by a few LSB, this acts as a
signal-dependent threshold error of a few hundredths of an LSB for every LSB of step. The sine and ramp
rows, which include it, stay within 1 LSB at every corner.

Model and SNDR
--------------

``model/blotherm.py`` decides each slice j at sample n as
``x(t_n + tau + delta_j) > theta_j + kappa_j + e_n`` and then applies the encoder's own logic. Its
parameters come from runs of the same corner and mismatch sample: the thresholds from the linearity
bench's search, a linear ladder gradient of 1% end to end (an assumption, because the kit has no gradient
model), the clock skew and kickback from a kickback run of the 15 slices, and the noise from ``.noise`` of
slice 8's preamplifier at the latch input. The noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. It reads 0.41 mV rms input-referred at tt (0.011 LSB on
the 0.6 V range). The kickback run holds each code for a second edge and reads its kick there, with no
input step, and gives kicks of up to 0.030 LSB (CI run of commit 9b55c05).

.. image:: spectrum.png

The SNDR of an ideal 4-bit quantizer on this sine is 25.89 dB. Without the preamplifier's response, the
model gives 25.93 dB at tt without mismatch and 25.15 to 25.85 dB over the mismatch samples (CI run of commit
9b55c05). The agreement bench searches every transition of
the whole circuit at tt with a servo, which reads D at 2.0 ns and bisects each transition in eight cycles,
and compares them with the model's transitions, whose parameters come from block runs of the same sample and
never from the servo run. Every deck of the bench draws the same mismatch for each device, and the bench
checks it. The largest difference is 0.0095 LSB on the 1.2 V range and 0.020 LSB on the 0.6 V range without
mismatch, and 0.019 and 0.020 LSB at two mismatch samples (CI run of commit 9b55c05, extracted core), where a model of ideal thresholds would be off by
up to 0.17 LSB.

On the sine bench's own 100 samples at tt, the model's codes differ from the whole circuit's at 89 samples,
each by one code, because the circuit sees the input through the 100 ohm source and the preamplifier (a
gain of 0.932 and 25 degrees of lag at 117.5 MHz). With the preamplifier's pole and delay from an .ac run
and the latch's aperture from a ramp run, 19 differ (``agreement_sine``, a review bench outside sign-off, on
the work merged in commit 7a11c68). These terms are not yet in the model that gives the
SNDR rows: with them the nominal SNDR at tt reads 24.16 dB, mostly because the gain moves the sine to about
-1.1 dBFS, where an ideal 4-bit quantizer gives 24.05 to 24.47 dB. With them the SNDR row fails over the
mismatch samples. The model with the response was not run at the 16 samples, but without it mismatch costs
0.08 to 0.78 dB against the nominal figure, which takes the worst sample to about 23.4 dB, below the 24 dB
row. The sign-off's SNDR rows pass only because their model leaves the response out.

Encoder
-------

The encoder testbench runs in Icarus on the RTL and on the synthesised netlist with the kit's functional
cell models, and compares D with a reference model that applies maj3 with the fixed ends to the
thermometer code and counts the ones. A slice with both rails high or both low may be read either way, so
the reference then accepts every code from the lowest to the highest that its readings give. The testbench
runs every thermometer code, every slice undecided in both states at every code, every single bubble, and
20000 random array outputs with a fixed seed. The reset test powers up with every rail unknown, lets the
slices settle one at a time in a random order, and counts the D bits that are still X or Z. The routed
encoder comes from the stock OpenROAD flow on sky130hd (``flow/route_encoder.sh``), and its constraints give
the rails the arrival and slew that the latency bench measured at ss_cold and ff_hot.

RANGE change
------------

RANGE is static in operation. After a change, the references settle within 0.1 LSB of rest by the tenth
sampling edge at ss_cold (the edge 150 ps after the change counts as the first), which is the limit of its
row, so allow ten cycles before using the codes.

Layout
------

.. image:: core_layout.png

The quantizer core is drawn whole by ``layout/core.tcl``: 156.0 by 969.0 um (151160 um2), cell ``blotherm``.
From left to right it holds 65 metal3 tap tracks, one for each range mux input and one for the dummy's
inputs, all 0.3 um wide at a 0.8 um pitch; the clock zone with the H-tree on metal4 (the root at the middle
of the column, a trunk of equal length to each branch inverter at the middle of its group of four, leaf
wires of equal length); the column of 16 slices, 1 um apart, the dummy at the bottom on ladder node 0 and a
guard row above comparator 15; and 32 decoupling gates of 100 by 4 um in four columns. VINP and VINN enter
side by side at the middle of the column on metal5 and drop onto the slices' lines beside the NBIAS line.
Metal5 straps carry VSS and VDD in turn across the core at every gap between slices but the middle one. The
bias master, its 0.81 pF MIM capacitor and the RANGE inverter sit under the dummy. It passes DRC in KLayout
and Magic with no error and matches LVS (``signoff run signoff/core.toml``).

Pins, every one labelled on metal in the top cell at an edge (origin at the lower left corner, um):

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Pin
     - Edge
     - Metal
     - Place
   * - VSS
     - left, straps across the core
     - metal5, 1.6 um
     - y = 35.5 + 114 n, n = 0 to 8, except 491.5
   * - VDD
     - left, straps across the core
     - metal5, 1.6 um
     - y = 92.5 + 114 n, n = 0 to 7
   * - VINP, VINN
     - left
     - metal5, 1.6 um
     - y = 489.8 and 493.2
   * - CLK
     - left
     - metal5, 1.6 um
     - y = 479.0
   * - VREFT
     - left
     - metal2
     - y = 955.0
   * - VREFB, RANGE, IBIAS
     - bottom
     - metal1, metal3, metal1
     - x = 74.8, 60.36, 96.5
   * - T[k], TB[k], k = 1 to 15
     - right, facing the encoder
     - metal3
     - y = 67.6 + 57 k and 69.5 + 57 k

The wiring that the drawn core holds, beside the estimates that the schematic held before, is in
``doc/design_review.rst`` (Drawn core): each input carries about 310 fF of wiring against 40 fF estimated,
and 900 fF in all at 117.5 MHz; the tap wires 25 to 92 fF each against 8 fF; each branch's latch clocks
69.5 fF against 24 fF; and the four branches' clocks differ by 0.07 ps at ss_cold (capacitance-only
extraction, which holds no wire resistance).

.. image:: slice_layout.png

The comparator slice is 56.7 by 56.0 um, with the ladder segment entering at the bottom edge and leaving
at the top, so that 16 slices abut in a column. The preamplifier's four input devices are fingers in a
common-centroid row with dummies at both ends, the tails and loads sit side by side with dummies, and the
latch is drawn mirror-symmetric under the preamplifier. VINP and VINN each run between VSS lines for the
whole height of the slice, and NBIAS runs apart from them, so both inputs see the same neighbours: each
couples 0.09 fF to NBIAS, 0.32 fF to VDD and 0.07 fF to CLK in the extracted slice, within 0.15 fF of each
other to every net (``layout/coupling.py`` on the slice extracted from commit ea4a10f). Each input carries about 15 fF to VSS in a slice.

Supply
------

The core decouples VDD to VSS with 100 pF of ``nfet_01v8`` gates (32 of 100 by 4 um, drawn in four columns
right of the slices, 23.4 by 816 um). With VDD and VSS each fed through 1 nH and 0.5 ohm, the core's supply stays within
1.600 to 1.633 V at ss_cold on the 1.2 V range, and the sine gives 1 LSB, within its row (``sine_supply``
in the CI run of commit 9b55c05, drawn and extracted core). Both rails move together by up to 121 mV against
the board's ground, which the differential inputs reject.
Without the decoupling the core's own 6 pF rings near 1.5 GHz with 221 mV peak to peak (``sine_supply`` on
the work merged in commit ea4a10f, with the decoupling left out).

Sine conversion
---------------

.. image:: sine_tt.png

The codes of the 117.5 MHz sine at tt on both ranges, read at the DAC's edge, against the ideal code at the
fitted sampling delay.

The codes follow the input as it stood 0.28 to 0.37 ns before the 50% point of CLK at the pin, not the input
at the edge. The input reaches the latches through the 100 ohm source and the preamplifier, whose lag
(25 degrees at 117.5 MHz) is longer than the clock tree's insertion delay (0.148 ns at tt and 0.195 ns at
ss_cold, ``clock_skew_core`` on the core extracted from commit 9b55c05). The sine bench fits the sampling delay on a 1 ps grid from 0.5 ns before the edge to 1.0 ns after
it, and takes the delay with the smallest largest code error, then the smallest summed error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Fitted sampling delay, before the CLK edge
     - Samples 1 LSB off at that delay
     - Largest error against the input at the CLK edge
   * - tt
     - 1.2 V
     - 0.281 ns
     - 12
     - 2 LSB
   * - tt
     - 0.6 V
     - 0.365 ns
     - 20
     - 2 LSB
   * - ss_cold
     - 1.2 V
     - 0.280 ns
     - 27
     - 2 LSB
   * - ss_cold
     - 0.6 V
     - 0.280 ns
     - 38
     - 2 LSB
   * - ff_hot
     - 1.2 V
     - 0.281 ns
     - 10
     - 2 LSB
   * - ff_hot
     - 0.6 V
     - 0.365 ns
     - 15
     - 2 LSB

No code is more than 1 LSB off at the fitted delay. Any delay from 0.17 to 0.39 ns before the edge keeps every
code within 1 LSB at every corner and range, while against the input at the CLK edge the codes are up to
2 LSB off, and against the input at the latch clocks (0.148 ns after the edge at tt, 0.195 ns at ss_cold) up
to 3 LSB (the sine bench of the clean-clone CI run of commit 513b97e, extracted core, with its codes read
again against the input at those instants).

The sampling delay adds to the loop's excess delay. The DAC takes D 2.0 ns after the CLK edge, so 2.28 to
2.37 ns pass from the input that a code stands for to the DAC's edge, and the loop must compensate for that
delay rather than for 2.0 ns.
