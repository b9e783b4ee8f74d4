Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was made.
The runs are the design review benches of ``signoff/blotherm.toml`` (``make review``) on the schematic.

Range mux above its on-resistance budget at ss_cold
---------------------------------------------------

With 10 um lvt gates (``nfet_01v8_lvt`` at L 0.5 um, ``pfet_01v8_lvt`` at L 0.35 um) the wide tap's
transmission gate reached 1538 ohm near mid-range at ss_cold, against the 1.5 kohm budget from 0.9 to
1.5 V. The on-resistance peaks where neither device is strongly on, and at -20 C and 1.62 V both
thresholds are at their highest. Both devices were widened to 11 um, which gives at most 1396 ohm at
ss_cold, 663 ohm at tt and 492 ohm at ff_hot (``mux_resistance``).

Preamplifier gain below 4 at tt
-------------------------------

The first loads were 40 um of ``res_high_po`` at 1.41 um, estimated at 10.3 kohm. The kit's model gives
325 ohm a square plus 278 ohm of ends at that width, so the loads were 9.5 kohm and the gain at
comparator 1's threshold was 3.45 (``preamp_ac`` at tt). The loads were lengthened to 48 um (11.3 kohm),
which gives a gain of 4.06 and a pole of 474 MHz at tt, and 392 MHz at ss_cold with the StrongARM in reset.

Offset sigma at its ceiling
---------------------------

With 4 um StrongARM input devices the offset bench gave a sigma of 4.37 mV over 30 samples at tt, just under
the 4.4 mV ceiling and well above the 3.0 mV budget. The same bench with the latch inputs doubled gave
3.83 mV, which puts about 3.0 mV on the latch and 3.2 mV on the preamplifier, against 1.5 and 2.6 mV
planned. The latch inputs were doubled to 8 um. That lowered the preamplifier pole to 433 MHz at tt and
361 MHz at ss_cold, below its budget, so the input devices' junctions were given as two fingers on a shared
drain (half the drain area on each output), which restores 531 and 449 MHz (``preamp_ac``).

SR latch slowed by the encoder's pin load
-----------------------------------------

The synthesised encoder puts up to 24 fF of Liberty pin capacitance on one T or TB rail, against a few
femtofarads assumed when the SR latch was sized with 1.5 um NAND devices. With that load the SR outputs
settled 0.96 ns after the sampling edge at ss_cold, and the latency bench read 1.90 ns against the 2.0 ns
limit. The NAND devices were widened to 3 um, which gives 0.79 ns and a latency of 1.68 ns at ss_cold on
the 1.2 V range (``latency``).

Stale codes from the d_cosim encoder
------------------------------------

The first sine run on the 0.6 V range at tt read code 6 at sample 67, while every T and TB rail held a clean
code 2 from 0.6 ns after the edge to the read 1.4 ns later. The same rails replayed from their waveforms into
the encoder in a deck without transistors gave code 2, so the lost update came from d_cosim and not from the
encoder. ngspice's d_cosim can run several queued input times in one call, and each run that changes an
output rewrites the change flags of every output, so a bit that moved in an earlier run of the same call is
never posted. Building one single-bit model per output failed too, because the four Verilator libraries
share their symbol names once loaded. The d_cosim wrapper (``rtl/encoder_cosim.sv``) now retimes D on the
falling edge of CLK, as the feedback DAC does, so the outputs move only at that edge and the benches read D
1 ns after it. The encoder itself is unchanged.

Latch memory at ff_hot
----------------------

The first whole sign-off run found every latency decision at ff_hot stuck at the previous cycle's value,
although the preamplifier outputs moved the right way by 28 mV. The StrongARM outputs ON and OP drove the
top device of the SR latch's NAND stacks. On the side that holds the latch that device is fully inverted,
while on the other side its source floats up and it is nearly off, so the node that must fall to change the
state carried about 3 fF more. The latch then kept its last decision, and at ff_hot this memory exceeded the
8 mV overdrive. ON and OP now drive the bottom device of each stack, where both see the same load in either
state. The latency bench then gave 0.73 ns at ff_hot, 0.98 ns at tt and 1.70 ns at ss_cold. The crossed
order is kept as the planted fault ``tests/faults/crossed_sr_inputs.patch``.

Ladder taps unsettled before the next edge
------------------------------------------

The kickback bench drives the input with full-swing steps of 100 ps at every falling edge, so every
comparator flips each cycle. At ss_cold on the 0.6 V range the reference at comparator 8's preamplifier was
still 4.5 mV (0.12 LSB) from rest before the next edge, against 0.1 LSB. A full-scale sine at half the sample
rate, peaking on the sampling edges, gave 0.17 LSB. Most of the disturbance is the input's swing, which
reaches the reference gates through the preamplifier tails, and the shared ladder spreads it with a time
constant near 1.3 ns at ss_cold. Each slice now holds its two references on about 0.8 pF of nfet gate
capacitance behind the range mux. The step bench then gives at most 0.082 LSB (ss_cold, 0.6 V range) and the
half-rate sine 0.083 LSB. The added capacitance slows a RANGE change, whose time constant is estimated at
2.4 ns at ss_cold (1.4 kohm of mux and about 1.6 kohm of ladder on 0.8 pF). That is within the 10 cycles
allowed, but no RANGE toggle bench has been run yet.

Slow regeneration at ss_cold
----------------------------

The design review of the first landing measured a latch time constant of about 135 ps at ss_cold, so a
slice within 0.16 mV of its threshold had not decided when the encoder had to start. ON and OP hang near
0.69 V at the metastable point at ss_cold, where the standard cross-coupled devices are barely on
(``nfet_01v8`` needs 0.91 V and ``pfet_01v8`` 1.05 V at gm/ID of 10 in the sizing tables), and they also
carried the 3 um gates of the NAND SR latch. A first fix with matched buffers but standard devices still gave
104 ps. The cross-coupled pair is now ``nfet_01v8_lvt`` at L 0.15 um and ``pfet_01v8_lvt`` at L 0.35 um (its
shortest model), and ON and OP drive only 1 um buffers, which gives 29.2 ps at ss_cold on the schematic
(``latency``, 0.6 V range, commit b736e9d) and 38.1 ps on the extracted slice (CI run of commit e8a7294).

Latch memory of its last decision
---------------------------------

The threshold search of the first landing started each step from a fresh operating point, so it could not
see that the NAND SR latch loaded ON and OP differently in its two states. Searched after a preset decision,
the thresholds moved by 1.3 mV at tt and 4.15 mV at ff_hot towards the last decision. The buffers of the
previous note give ON and OP the same load in either state, and the search now presets the previous
decision both ways and judges the worse. The search now finds at most 0.35 mV on the schematic (``linearity``,
commit b736e9d) and 0.18 mV on the extracted slice (CI run of commit e8a7294).

Drawn wiring made the latch too slow
------------------------------------

The first drawn slice carried 7.5 fF of wiring on each of ON and OP and about 15 fF on each of OUTP and OUTN.
Extracted, the latch's time constant was 43.5 ps at ss_cold against the 40 ps row, and the latency 1.822 ns
on the 0.6 V range (``latency`` with the slice drawn at commit 2ec62fa). The rail latch, whose second rail waited for the first, was replaced by push-pull
drivers that move both rails at once, the lvt pair was widened to 4 um so that the wiring adds less than a
fifth to its capacitance, and the clock tree's inverters were doubled (insertion delay 301 to 164 ps at
ss_cold). The schematic then gives 1.444 ns and 29.2 ps at ss_cold (``latency``, commit b736e9d).

Ladder resistor refused by Magic
--------------------------------

Magic's sky130 rules flagged the 0.5 um ``res_high_po`` ladder segments under P+ poly rule poly.1a, while
KLayout's deck passed them. The segments were lengthened to 0.52 um (202 ohm), which both decks accept.

Slices above 9 lost their wires in the threshold search
-------------------------------------------------------

``benches/thresholds.py`` cuts the core netlist down to the slices that it searches. Its pattern for a
slice's wire resistors matched ``xslice1`` as the prefix of ``xslice10`` to ``xslice15``, so searching slice 1
dropped the reference wires of those six slices, which then floated. The pattern now ends at the slice number.

Preset edge failures read as a crash
------------------------------------

With the planted fault ``crossed_set_reset``, the latency bench's preset edges could not force a decision,
and the bench stopped with an error. signoff counts a crash as no catch, so the fault seemed to pass. The
latency search now reports a failed preset as a search problem and goes on, so the fault shows as a
failing latency (4.46 ns on the schematic, ``latency`` at commit e7317e5) rather than a crash.

ngspice measurements in control loops
-------------------------------------

Inside a ``.control`` loop, ``meas`` cannot take ``par()`` expressions, and a ``meas ... at=`` at the very end
of a transient is outside its interval and fails. The benches compute such values into vectors first and
read rails only at times inside the run.

Stale d_cosim library
---------------------

After the d_cosim wrapper was changed to register D on the DAC strobe, a sine run read codes up to 14 LSB off,
because it loaded the library built from the previous wrapper. The benches take the library from
``build/encoder``, and every make target that runs a bench depends on ``all``, which rebuilds it.

Kit-cell encoder without its cells
----------------------------------

The first metastability run stopped at once, because the synthesised encoder's SPICE netlist instantiates
``sky130_fd_sc_hd`` cells and a command bench gets no kit cells from signoff. The bench now includes the
kit's ``sky130_fd_sc_hd.spice`` itself.

Reset clock shorted to VDD in the redrawn latch
-----------------------------------------------

LVS of the redrawn latch found CLK joined to VDD. The reset switches' clock lane runs on metal1 through their
gate contacts, and it crossed the metal1 strip that the generator draws on each device's guard ring when
asked for ring contacts. The reset switches are now generated without ring metal1, and their well is tied
through one nwell joined with the cross-coupled pmos and the buffer rings.

Metal2 spacing at the top input lanes
-------------------------------------

The via2 on each upper gate lane of the latch's input pair has a wider metal2 pad than the lane, and it came
within 0.14 um of the REFP and REFN gate tracks (met2.2 in both decks). The input row is placed lower, which
leaves room for the pad.

Metal2 spacing at the keepers
-----------------------------

The two diffusion strips of a 0.42 um keeper finger are only 0.44 um apart, and the usual via1 with its metal2
stretched along x left 0.08 um between the pads. The keeper strips take a via1 whose metal2 is stretched along
y instead.

Latch wiring above its aim
--------------------------

The redrawn latch was aimed at 4 fF of wiring on ON and OP and 8 fF on OUTP and OUTN, and the extraction gives
6.8 and 11.3 fF (``signoff run signoff/slice.toml`` at commit 91b3b89). Each interior strip of the preamplifier's input row carries 2.7 fF of its own, and OUTP and
OUTN each have two, while the device terminals on ON and OP add about 4 fF before any wire. Spreading the OUTP
and OUTN straps from 0.2 to 1.4 um apart saved 0.5 fF each, and moving the cross-coupled columns 1 um closer
to the axis would save only 0.17 fF. The aims were the layout's own, and the extracted time constant meets
its 40 ps row (38.1 ps at ss_cold, CI run of commit e8a7294), so the wiring stands as drawn.

Planted fault out of reach of the extracted slice
-------------------------------------------------

The planted fault ``crossed_set_reset`` wired the latch's rail drivers to the opposite rails in
``cells/strongarm.spice``. Once every bench took the slice from its layout, the patched schematic no longer
reached any simulation, and the first whole run on the extracted slice (``signoff run``, commit 76e7006)
passed the latency row under the fault (1.55 ns at ss_cold). The fault now crosses comparator 8's rails in the core netlist
(``tests/faults/crossed_rails.patch``), which every bench still reads from ``cells/blotherm.spice``, while a
change inside the slice is left to LVS, as the planted ``cut_tail`` fault shows.

Threshold search biased by its own presets
------------------------------------------

The first whole run on the extracted slice (``signoff run``, commit 76e7006) found several thresholds exactly
at the ideal value, within one
search step (for example slice 15 at 525.001 mV on the 1.2 V range at every corner, and slice 8 after a 1 at
-0.0007 mV at ss_cold, against 0.48 mV after a 0). Each preset sat 2 mV beyond the search window, so the
first step moved the input by up to 47 mV just before its test edge. The kickback bench leaves up to 0.9% of
a full input step on the references at the next edge at ss_cold, which would put about 0.4 mV of that step
on them. The first step then took the wrong side of a threshold within about 0.5 mV of ideal, and the
bisection closed on the ideal value. The latency bench set
its 1 mV and 100 uV cycles from those thresholds, so its time constant read low (36.5 ps at ss_cold against
38.1 ps with the repaired search, in the CI run of commit e8a7294). Every preset now lies 2 mV from its own test level, which forces the
previous decision whenever it matters, and a failed preset is counted only in the steps where the interval
is within 4 mV.

Failed presets never counted
----------------------------

The threshold search counts a preset that failed to force its decision, but its two comparisons were
written as ``let near0 = ... < 0.004``, which ngspice reads as input redirection from a file named
``0.004``. Both vectors stayed unset, every search log said so 300 times, and no failed preset was ever
counted. The comparisons now use ``lt``, and a unit test refuses a ``<`` or ``>`` on a ``let`` line
(commit 6abdc53). The logs of the ``signoff run`` of commit bbaccd6, read again with the repaired rule, hold
no failed preset in any linearity, offset, latency or agreement search, so no figure of that run changes.

The model's kickback run applied no input
-----------------------------------------

The model's kickback and clock tree run built an ``alter`` line for every input source but left those lines
out of its control section, from the model's first commit. Every pattern therefore ran at zero differential
input, each kick per previous code came out at tens of microvolts, and the model's kickback term was close to
zero in every SNDR and agreement figure until now. Once the patterns ran, a second fault showed: each kick was
read at the next edge, whose own input step (1 LSB between codes, up to 14.5 LSB after the search's presets)
also reaches the references, and the nominal agreement moved to 0.053 LSB. The control section now applies
the patterns, each preset is followed by its own 2 mV step to the test level as in the search, and each code
is held for a second edge at which its kick is read with no input step. The nominal agreement at tt on the
0.6 V range is 0.0189 LSB, the largest kick 0.029 LSB, and the nominal SNDR at tt 25.931 dB against 25.930 dB
(``agreement`` and a kickback run outside sign-off, extracted slice, on the work merged in commit 7a11c68).

Model codes apart from the circuit's on the sine
------------------------------------------------

The model sampled the input at the clock leaf, while the whole circuit sees it through the 100 ohm source and
the preamplifier, with a gain of 0.932 and 25 degrees of lag at 117.5 MHz, and decides a ramp about 350 ps
before the edge. On the sine bench's own stimulus at tt (0.6 V range), 89 of the 100 codes differed from the
circuit's by one code (``agreement_sine``, extracted slice, on the work merged in commit 7a11c68). The model takes the preamplifier's pole and
delay from an .ac run and the latch's aperture from a ramp run, which leaves 19. Most of the rest follow the
step-dependent threshold below. The linearity bench's model does not take the response yet.

Core supply rang through the package
------------------------------------

With VDD and VSS each fed through 1 nH and 0.5 ohm and no decoupling, the core's own rail capacitance (about
6 pF) rang near 1.5 GHz with 221 mV peak to peak, the supply fell to 1.534 V during the latch's decision, and
six more sine samples came out 1 LSB off than with an ideal supply (``sine_supply``, ss_cold, 1.2 V range,
extracted slice, on the work merged in commit ea4a10f). The core now carries 100 pF of ``nfet_01v8`` gates from VDD to VSS, which holds the supply
within 33 mV and gives the same codes as the ideal supply.

Threshold memory of the previous input step
-------------------------------------------

After a previous sample 7 LSB away, slice 8's thresholds after a 0 and after a 1 differ by 14.4 mV (0.383 LSB)
at ss_cold on the 0.6 V range, against 0.21 mV when the previous sample lies 2 mV away (``memory``, extracted
slice, shared input, commit e22c516, merged in commit 7bb1c20). A large step drives the preamplifier hard into one load, about 1 V differential, and
its outputs recover with a time constant of about 0.6 ns. The same step reaches the reference gates through
the tails and the gate-to-drain capacitance, and they recover through the range mux into 0.81 pF with about
1 ns. With 2 ns from the step to the edge, about 3% of the step is left, and the other slices add about 28%
through the shared input. Wider mux gates and shorter loads together bring it to 0.045 LSB, but the latch's
time constant then rises to 44.6 ps, over its 40 ps row. The fix is still open and stands in
``signoff/pending``.

Review bench's sine deck lost its stimulus
------------------------------------------

The sine stimulus moved out of ``benches/sine.sp`` into ``benches/sine_stimulus.spice``, which the deck
includes by a relative name, while the agreement bench's review run with the sine (``agreement_sine``)
copies the deck into its own run folder, where that name resolves to no file. Its unit test still passed,
because the stimulus lines that it looked for in the deck had moved too. Found by reading the change, not
by a run. The bench now includes the stimulus by its path in ``benches/``, and the test requires that no
relative include is left (commit de2c02e). The review run itself has not been run again since.

Untapped ladder nodes have no name in the extracted core
--------------------------------------------------------

The first kickback run on the drawn and extracted core (``signoff sim signoff/core.toml kickback``, tt, on the
layout as first drawn, before commit 1540a37) stopped with "no such vector xcore.lad1". The layout
comparison merges resistors in series, so the eight ladder nodes that only join the two segments of one slice
(1, 3, 5, 7, 25, 27, 29 and 31) keep Magic's own names once extracted. Labels on them in the layout did not
help, because the sign-off names nets after the match. No range mux and no input takes those nodes, so the
kickback bench now reads the 23 tapped nodes (``tapped_nodes`` in ``cells/blotherm_core.py``), which gave
0.0483 LSB at tt on the 0.6 V range.

Decoupling rows joined to VSS only through the substrate
--------------------------------------------------------

LVS of the core as first drawn, before commit 1540a37, refused two of the 32 decoupling gates: their channel and ring reached VSS only
through the substrate. The rings' metal1 stopped at each cell's end, so only the cells that a VSS strap
crossed were joined in metal. Each ring side now runs on in metal1 from cell to cell, the whole height of its
column, and LVS matches.

Metal1 and metal3 below their minimum area in the core
------------------------------------------------------

The core as first drawn, before commit 1540a37, had 22 metal1 and 105 metal3 minimum-area errors in KLayout's deck (66 and 315 in
Magic's). The clock tree's inverters left the gate contacts on the far side of each device alone, each
0.29 by 0.23 um, and every via stack up to the supply straps landed on metal3 only as large as its vias. The
far gate contacts are now joined by a bar of their own, and every stack carries a 0.52 um square of metal3;
both checks then pass with no error.

Latch time constant over its row on the drawn core
--------------------------------------------------

On the first drawn core (``signoff run signoff/blotherm.toml`` of commit 975d3c2) the latency bench gave a
regeneration time constant of 40.11 ps at ss_cold on the 1.2 V range, over the project's 40 ps row; it had
been 34.7 ps with the extracted slice alone. The rise is comparator 15's alone: slices 1 and 8 gave 34.4 and
35.0 ps, as before. The drawn leaf wires carry 66 fF a branch against the 24 fF estimated, so the first fix
tried was the tree's drive: branches of 12/24 um for 8/16 and a root of 8/16 um for 6/12. That gave 39.47 ps
(``signoff sim ... latency --corner ss_cold`` on commit 9b55c05), under the row, with slices 1 and 8 at 34.4
and 35.0 ps again, so the drive explains only part of it. Comparator 15 sits under the guard row and takes
REFN from the longest tap wire; which of the two holds the rest was not found.

SNDR row missed with the preamplifier's response
------------------------------------------------

The preamplifier passes the 117.5 MHz sine with a gain of 0.932 and 25 degrees of lag (an .ac run of the
whole core, extracted slice, on the work merged in commit 7a11c68), while the references reach it at DC, so
the sine meets the thresholds near -1.1 dBFS and the quantization error stays where it was. With the pole
and delay in the model, the nominal SNDR at tt fell from 25.93 to 24.16 dB. Mismatch cost 0.08 to 0.78 dB
without the response (CI run of commit 9b55c05), which takes the worst of the 16 samples to about 23.4 dB,
below the 24 dB row. The sign-off's SNDR rows run the model without the response and pass. No fix has been
made, and the row stands in ``signoff/pending`` as not met.
