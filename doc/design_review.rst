Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and
the plan. Their findings DR1 to DR8 were worked into the plan. A second reading of the plan against the
specification gave the cases R1 and R2. A design review of the first whole circuit (sign-off run of commit
793fafb) gave R3 to R8, and a review of the drawn slice (commit d93f59a) gave R9 to R11. The results of DR1
to R2 come from the schematic at the first cut. Those of R3 to R11 name their runs, and say whether each
figure comes from the schematic or from the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - DR1
     - Latency at ss_cold above 2.0 ns: a single-rail encoder, a slow SR latch and a four-stage clock tree
       add up to 2.25 to 3.0 ns.
     - high
     - Both SR rails go to the encoder, maj3 is folded into at most four levels with no maj3 cells, the SR
       latch is sized for both rails and the tree has two levels.
     - The latency bench at every corner on slices 1, 8 and 15, plus OpenSTA of the synthesised encoder
       (sign-off run of commit 793fafb): 1.706 ns at ss_cold, 0.98 ns at tt and 0.73 ns at ff_hot. The
       encoder takes 0.89 ns at ss_n40C_1v60 and 0.45 ns at tt_025C_1v80, just over its 0.42 ns share at tt.
       The SR latch needed 3 um NAND devices for the encoder's 24 fF pins (see the failure notes).
   * - DR2
     - The range muxes turn off at the lower taps at ss_cold (49 kohm at 0.9 V with standard devices).
     - high
     - lvt transmission gates, 1.5 kohm budget from 0.9 to 1.5 V at every corner.
     - ``mux_resistance``: at most 663 ohm at tt, 1396 ohm at ss_cold, 492 ohm at ff_hot and 728 ohm at
       ff_hot with 1.62 V, after the gates were widened from 10 to 11 um (see the failure notes).
       The sine at ss_cold passes (README table). The references were not probed in it. The RANGE toggle
       row gives 10 sampling edges at ss_cold, at its limit (CI run of commit f1a4529).
   * - DR3
     - The preamplifier tail is in triode at the lowest tap at ss_cold with a 1.10 V common mode.
     - medium
     - Common mode 1.20 V, VREFB 0.90 V, VREFT 1.50 V.
     - ``slice_headroom`` (comparator 1 at its threshold, 1.2 V range): the tail on the low side has
       VDS 0.202 V against a VDSAT of 0.119 V at ss_cold (margin 83 mV, 46 uA), and 0.245 V against
       0.135 V at tt. The tail on the high side has more than 0.5 V of margin.
   * - DR4
     - Gain 4 and a 600 MHz pole do not fit 40 uA tails with 8.5 um2 input devices.
     - medium
     - Gain at least 4 at tt, pole at least 450 MHz at tt and 380 MHz at ss_cold with the StrongARM
       load, loads 1.41 um wide.
     - ``preamp_ac`` with the StrongARM in reset, comparator 1 at its threshold: gain 4.06 and pole
       531 MHz at tt, gain 4.76 and pole 449 MHz at ss_cold.
   * - DR5
     - The dynamic budget was mis-scaled (1 LSB is 179 ps of timing error on the 117.5 MHz sine).
     - medium
     - A budget per threshold, and the figure taken as the integer code error at one fitted sampling
       delay.
     - ``tests/test_measure.py`` holds a known attenuated and delayed sine, and cases with twice the
       slope and the delay's sign swapped, which pass. The sine bench gives at most 1 LSB at ss_cold on
       both ranges (sign-off run of commit 793fafb).
   * - DR6
     - CI time above its limits (about 317 CPU minutes).
     - medium
     - A 10-cycle kickback deck, one linearity bench for thresholds and model, fault and build lines in
       the budget.
     - CPU time of each bench at one corner is in the table below.
   * - DR7
     - A tap moved in ``cells/blotherm.spice`` never reaches the thresholds of a one-slice deck.
     - high
     - The linearity bench puts the 15 slices on the full ladder and reads the tap map from
       ``cells/blotherm.spice``.
     - ``benches/thresholds.py`` builds its circuit from that file's slice lines. The planted fault
       ``tests/faults/moved_tap.patch`` moves comparator 14's narrow REFP tap two nodes in
       ``cells/blotherm_core.py`` and fails the sndr row, which the CI run of commit f1a4529 confirmed.
       The fault now aims at ``sndr_nominal``, the same limit on the model without mismatch from one
       linearity run at tt, which it fails at 22.66 dB (``signoff sim ... linearity --corner tt
       --samples 0`` on a patched copy of commit c94e1b9).
   * - DR8
     - Under d_cosim the encoder draws no supply current, so a power figure leaves it out.
     - low
     - The power deck uses the synthesised encoder as kit cells with 20 fF on each D.
     - ``benches/power.sp`` does so, and gives 4.21 mW at tt (sign-off run of commit 793fafb).
       ``power_encoder_nets`` and ``power_no_encoder`` at tt with the extracted slice (commit a34c008):
       4.994 mW with the encoder, as in ``power``, and 4.865 mW without it, a difference of 0.129 mW. The
       switched charge of the encoder's 84 nets in that run (rises through 40% and 60% of VDD, each drawing
       C VDD, C from the tt Liberty pins plus the 20 fF loads) gives 0.120 mW, 7% below. With the cells'
       internal and short-circuit energy from the Liberty's internal power tables (a rise and a fall per
       counted rise, 0.1 ns input slew) the estimate is 0.151 mW, 17% above. The difference agrees with the
       switched charge within 10%, so the deck sees the encoder. The rails' share falls short (0.048 mW
       drawn from VDD against 0.062 mW estimated), and the cause was not isolated.
   * - R1
     - The latency bench adds the transistor delay to OpenSTA of the unrouted encoder, while the flow
       times the routed encoder from a fixed arrival, so both rows can pass while the real path is over
       2.0 ns.
     - high
     - The latency bench times the encoder at the same corner, driven by the SR latch's measured output
       slew, on the netlist that ``flow/route_encoder.sh`` routes in the stock OpenROAD flow, with the
       flow's SPEF. The flow's SDC takes the rails' arrival and slew at ss_cold and ff_hot from the same
       bench, so ``flow_setup_slack`` is 2.0 ns less the latency at ss_cold.
     - ``signoff sim ... latency`` on the extracted slice: 1.704 ns at ss_cold (rails 0.679 ns, routed
       encoder 1.025 ns) and 0.689 ns at ff_hot (0.360 and 0.328 ns) on commit 0255a28, against 1.551 and
       0.637 ns with the synthesised encoder on commit 6fe96ab. ``flow`` on commit 0255a28: no violation,
       setup slack 0.296 ns at ss_n40C_1v60 and hold slack 1.994 ns at ff_n40C_1v95, with 5% derate.
       Of the 0.153 ns added at ss_cold, about 0.07 ns comes from the X4 gates on D, which synthesis had
       mapped at drive 2 before (0.943 against 0.872 ns unrouted), and the rest from the routed wires.
       The routed encoder is above its 0.90 ns share of the latency budget. The flow starts from the
       netlist of ``flow/synth.tcl``, because its own synthesis merged the NAND levels and missed setup
       by 0.16 ns at ss_n40C_1v60 in the flow's own report. The SPEF comes from the platform's one
       extraction corner and is used at every corner. The sine, ramp and metastability benches, whose
       strobe now stands earlier by the routed delay, were run again in the ``signoff run`` of commit bbaccd6:
       the sine is at most 1 LSB off and the ramp 0 LSB at every corner and range, and the metastability
       row finds no code more than 1 LSB off at ss_cold. The crossings were not rerun.
   * - R2
     - No bench is tied to the extracted slice, and the only configuration is of kind models, so a
       schematic latency can pass while the extracted slice misses.
     - high
     - A configuration of kind analog for the drawn slice (DRC, LVS, extraction), and the latency,
       linearity, offset, kickback, agreement and whole-circuit benches loading the extracted slice of the
       same run.
     - ``signoff/slice.toml`` (kind analog) draws, checks and extracts the slice, and
       ``signoff/blotherm.toml`` lists it as a leaf cell with its layout, so every bench that holds slices
       simulates the slice extracted in the same run (CI run of commit e8a7294: SIGNOFF PASS for the slice,
       and every built row of the whole circuit met). The agreement bench loads it too: in the CI run of
       commit f1a4529 the largest difference from the model was 0.0059 LSB.
   * - R3
     - An undecided comparator sends the DAC a far code: the NAND SR latch holds T and TB both high while
       the StrongARM decides, the encoder ORs two edge codes (15 for a true 7 or 8), and the latch's time
       constant is about 135 ps at ss_cold.
     - high
     - Matched 1 um inverters buffer ON and OP, an lvt cross-coupled pair regenerates, and push-pull
       drivers with keepers drive both rails. The encoder reads every even threshold from TB alone.
     - The ``encoder`` bench runs 20736 Icarus cases (every slice undecided both ways at every code, every
       single bubble, 20000 random array outputs) on the RTL and on the synthesised netlist, and finds no D
       outside the reference model's codes (commit a34c008). Time constant
       (``latency``): 29.2 ps at ss_cold, 18.8 ps at tt and 13.9 ps at ff_hot on the schematic (commit b736e9d);
       38.1 ps at ss_cold, 22.4 ps at tt and 22.3 ps at ff_hot with the extracted slice (CI run of commit e8a7294), and at most
       38.9 ps at the crossings. The latency is 1.551 ns at ss_cold extracted (1.444 ns schematic). ``metastability`` at ss_cold, 48 codes at 1 mV to 1 uV from slices 4, 8 and
       12 after either decision: no code off by more than 1 LSB on the schematic (commit b736e9d) or on the extracted slice
       (CI run of commit e8a7294).
   * - R4
     - The latch remembers its last decision (1.3 mV at tt, 4.15 mV at ff_hot), and the threshold search
       cannot see it.
     - medium
     - The buffers of R3. The search presets the previous decision both ways and judges the worse, and the
       latency bench takes its 8 mV from the slice's own threshold after the opposite decision.
     - ``linearity`` prints every slice's hysteresis at every corner: at most 0.0094 LSB (0.35 mV) on the schematic with the first search (commit b736e9d), and 0.0047 LSB
       (0.18 mV, ss_cold) with the extracted slice and the repaired search (CI run of commit e8a7294), against 0.05 LSB. The
       metastability bench, whose presets sit half an LSB away, finds up to 1.4 mV between its two
       thresholds of a slice (slice 8 extracted). Its presets step the input by 18.75 mV, against 2 mV in the
       threshold search, so most of that difference is the input step's residue on the references and not the
       latch's memory. The cause was not isolated further.
   * - R5
     - The sine and ramp benches give the encoder 10 ps of delay, so a rail that settles at 1.9 ns counts.
     - medium to high
     - The d_cosim encoder registers D on a strobe at the DAC's edge less the corner's OpenSTA delay (1.107
       ns after the edge at ss_cold, 1.536 ns at tt, 1.696 ns at ff_hot), and ``benches/post.py`` checks
       the strobe against the timing report.
     - Sine and ramp at every corner and both ranges: at most 1 LSB off everywhere, on the schematic (commit b736e9d) and extracted (CI run of commit e8a7294, 14 to 39 of 100
       sine samples 1 LSB off, none on the ramp). Outside CI (schematic, ss_cold, commit
       b736e9d with a copied core netlist): slice 8 clocked 0.5 ns late still gives at most 1 LSB on both
       ranges, with 19 and 22 samples 1 LSB off against 10 and 14, because the slice then holds its last
       decision and the bubble correction or the consistent reading keeps the code within 1 LSB. Slices 7
       and 8 both clocked 0.5 ns late give at most 2 LSB on both ranges, with 38 and 52 samples off, so the row fails as it should. A single late slice is therefore not seen as a
       failure by these benches, and that part of the finding's test does not hold.
   * - R6
     - The reference decoupling was one 10 by 10 um gate, with about 1 kohm of channel at the lowest taps
       at ss_cold.
     - medium
     - 0.81 pF MIM capacitors (``cap_mim_m3_1``, 20 by 20 um) on each reference and on NBIAS, and the
       kickback bench judges the 31 ladder taps as well as the 30 reference nodes.
     - ``kickback`` at every corner and both ranges: at most 0.082 LSB on the schematic (commit b736e9d) and 0.083 LSB extracted (CI run of commit e8a7294), both at ss_cold on
       the 0.6 V range and both on a reference node. The ladder taps stay within 0.035 LSB.
   * - R7
     - The dummy slice is exactly balanced and held metastable every cycle.
     - low
     - Its references are a segment either side of its inputs on ladder node 16 (taps 15 and 17).
     - ``power`` gives 4.66 mW on the schematic and 4.99 mW extracted (CI run of commit e8a7294) at tt and ``kickback`` the figures of R6, after the change.
   * - R8
     - The offset row measures only slice 8.
     - low
     - Offsets at positions 1, 8 and 15, 30 samples at tt, and the offset row at the worst.
     - Schematic, tt, 30 samples, with the latch of commit b736e9d (``offset_slice1``, ``offset_slice8`` and
       ``offset``): sigma 3.60 mV at slice 1, 2.64 mV at slice 8 and 2.74 mV at slice 15. With the first
       buffered latch (commit f56f765) the same benches gave 2.68, 3.52 and 3.54 mV, so the order moves with
       the sampling of 30 draws. The extracted slice at slice 1 gives 3.46 mV (``signoff sim ... offset``,
       commit 1d32a4b), against 3.60 mV on the schematic, so the extracted fingers with their own mismatch
       draws agree with the schematic's single devices.
       The offset rows of both configurations run at slice 1.
   * - R9
     - The agreement row compares the model with the whole circuit at tt without mismatch, where both sit
       on the ideal thresholds, so a model of ideal thresholds alone would pass it (0.046 LSB).
     - medium
     - The agreement bench runs at two mismatch samples as well, as the row ``model_agreement_mismatch``
       (0.6 V range, 0.15 LSB). Its servo, search and kickback decks draw the same per-device mismatch,
       because no device comes before the core in any of them and the split core keeps every slice in
       order, and the bench reads back the drawn ``delvto`` of one input device of slices 1, 8 and 15 from
       every deck and stops if they differ. The review bench ``agreement_sine`` runs the sine deck's own
       stimulus through the whole circuit and through the model and counts the codes that differ. For that
       comparison the model gained the preamplifier's pole and delay (an .ac of the whole core at
       117.5 MHz) and the latch's aperture (a ramp bisection of the whole core), as optional parameters.
     - ``signoff sim ... agreement --corner tt --at fullscale=0.6 --samples 2`` (extracted slice, on the
       work merged in commit 7a11c68, without the KLU solver): 0.0146 and 0.0207 LSB, against 0.1392 and
       0.1733 LSB for the ideal model, and 0.0189 LSB nominal. The CI run of commit 1243e64 gives 0.0151 and
       0.0200 LSB at the samples, and 0.0183 LSB (0.6 V) and 0.0095 LSB (1.2 V) nominal.
       ``tests/test_agreement.py`` holds sample 2's transitions from the first run and shows that the ideal
       model fails the row while the fitted model meets it. On the sine's 100 samples at tt
       (0.6 V range), 89 codes differ with the model as it was, 31 with the preamplifier's response and 19
       with the aperture as well, each by one code. 18 of the 19 are the model sampling late, which fits the
       step-dependent threshold of R10, which the model lacks. The response lowers the model's nominal SNDR
       from 25.93 to 24.16 dB, mostly because its gain of 0.932 at 117.5 MHz moves the sine to about
       -1.1 dBFS, where an ideal 4-bit quantizer gives 24.05 to 24.47 dB. The linearity bench's model does
       not include the response yet, and that stands in ``signoff/pending``.
   * - R10
     - Slice 8's threshold moves with the size of the previous input step, not only with the previous
       decision: +1.059 mV after a 0 and -0.305 mV after a 1 with the previous sample half an LSB away
       (whole circuit, ss_cold, 0.6 V range), against 0.16 to 0.18 mV in the hysteresis row, whose presets
       sit 2 mV away.
     - medium-low
     - The hysteresis row now takes the ``memory`` bench: slice 8 on the shared input, searched after a
       previous sample 2 mV, 0.5, 2 and 7 LSB below and above its threshold (clipped at full scale), and
       the worst shift at every corner. No fix has landed, and the row stands in ``signoff/pending``. A
       large step drives the preamplifier hard into one load (OUTP falls to 0.54 V, about 1 V differential),
       and its outputs recover with a time constant of about 0.6 ns extracted. The same step reaches the
       reference gates through the tails and the gate-to-drain capacitance, and they recover through the
       range mux into 0.81 pF with about 1 ns. With 2 ns from the step to the edge, the threshold keeps
       about 3% of the step. The other 14 slices add about 28% through the shared 100 ohm input.
     - ``memory`` on the extracted slice (commit e22c516): 0.383 LSB at ss_cold (14.4 mV at 7 LSB, 5.0 mV
       at 2 LSB, 1.33 mV at 0.5 LSB, 0.21 mV at 2 mV), 0.268 LSB at tt and 0.142 LSB at ff_hot, against
       0.05 LSB. The CI run of commit 1243e64, with the KLU solver and the new input lines, gives 0.377,
       0.265 and 0.139 LSB. It reproduces the review's case (+1.077 and -0.256 mV). Slice 4 shifts less at every
       corner, and the 1.2 V range less in LSB (0.227 LSB at ss_cold). The split core, where every slice
       has its own input, misses 25 to 40% of the shift, so it is kept as a review run
       (``memory_split``). Trials on slice 8 at ss_cold, shift at 7 LSB: ideal references leave 6.88 of
       11.28 mV extracted, so most of it is the preamplifier's own recovery. Range-mux gates 2 and 3 times
       wide give 2.71 and 2.27 mV on the schematic (4.61 mV before) and 8.42 mV extracted. Neutralising
       capacitors of 4 and 8 fF from each output to the opposite reference gate give 3.74 and 3.30 mV
       (schematic). Mux gates 3 times wide with the loads at 0.6 of their length give 0.045 LSB at ss_cold
       on the shared input (extracted devices scaled in the netlist, not redrawn), but the latch time
       constant rises to 44.6 ps against its 40 ps row (41.9 ps with loads at 0.7), and the gain at tt
       falls to about 2.4. These are the three recorded attempts.
   * - R11
     - In the extracted slice VINN couples 4.56 fF to NBIAS and 0.34 fF to VDD, and VINP 0.08 and
       3.64 fF, so the input swing moves the shared tail bias from one side and supply bounce enters one
       input only. Every bench drives VDD from an ideal source.
     - low
     - VINP and VINN each run between VSS lines 0.2 um away for the whole slice, and NBIAS moves right of
       the reference lines. The slice keeps its size, abutment and input row. The core carries 100 pF of
       ``nfet_01v8`` gates (32 of 100 by 4 um) from VDD to VSS, sized for the 3.4 pC that the slices draw
       each cycle, about 34 mV, with the package resonance near 356 MHz, clear of 250 and 500 MHz. It is
       not drawn yet, and would take about 16000 um2.
     - ``layout/coupling.py`` on the extracted slice, per slice: VINP and VINN couple 0.095 and 0.091 fF to
       NBIAS, 0.323 and 0.317 fF to VDD and 0.070 and 0.074 fF to CLK, and the worst imbalance is 0.151 fF
       to VSS, against 4.48 fF to NBIAS on commit d93f59a. Each input carries about 10 fF more to VSS, about
       158 fF over the column. ``signoff run signoff/slice.toml`` ends in SIGNOFF PASS with an offset
       sigma of 3.41 mV (3.41 mV on the old layout in the same bench). The ``sine_supply`` row (VDD and VSS
       each through 1 nH and 0.5 ohm, ss_cold, 1.2 V range, extracted slice) gives 1 LSB with 24 samples
       off, the same codes as with an ideal supply, and the core's supply stays within 1.600 to 1.633 V.
       Without the decoupling the row gives 1 LSB with 30 samples off, and the supply rings near 1.5 GHz
       from 1.534 to 1.755 V. The rails still move together by up to 106 mV against the bench's ground.

Drawn core: estimates beside the extracted figures
--------------------------------------------------

``layout/core.tcl`` draws the whole core, 156.0 by 969.0 um (151160 um2). From left to right: a channel of
65 metal3 tap tracks, one for each range mux input and one for the dummy's inputs, all 0.3 um wide at a
0.8 um pitch, the shortest nearest the slices; the clock zone with the H-tree on metal4 and its five
inverters; the column of 16 slices, the dummy at the bottom on ladder node 0 and a guard row above
comparator 15 (the lines run on, with a VSS plate where the next slice's reference capacitors would be and a
dummy ladder resistor tied to VSS); and four columns of eight 100 by 4 um decoupling gates. The slices stand
1 um apart, which lets the dummy's input lines stop short of comparator 1's. VINP and VINN come in on metal5
at the middle of the column and drop onto the slices' lines beside the NBIAS line. Supply straps on metal5
cross the core at every gap, VSS and VDD in turn, except the middle one, which the inputs take. The bias
master and its MIM capacitor and the RANGE inverter sit under the dummy. ``signoff run signoff/core.toml``
passes DRC in KLayout and Magic with no error and matches LVS (798 devices, 310 nets); the extraction is
capacitance only, so no wire resistance is in any figure below.

The estimates are the wire loads that ``cells/blotherm.spice`` and ``cells/clock_tree.spice`` held before the
core was drawn (the tree's are kept in ``benches/review/clock_tree_estimate.spice``, with the tree's first
sizes). The extracted capacitances come from ``layout/coupling.py --core`` on the core extracted from commit
9b55c05, each the sum of all wiring capacitance of a net. The clock figures come from ``make review`` runs on
that commit, whose branch inverters are 12/24 um (see the failure notes), and the input capacitance from the
same runs on commit 975d3c2, whose inputs are drawn alike.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Estimate
     - Drawn and extracted
   * - Clock skew between the latch clocks, tt
     - 0 ps (insertion 0.114 ns, ``clock_skew``)
     - 0.05 ps between the four branches (insertion 0.148 ns, ``clock_skew_core``)
   * - Clock skew between the latch clocks, ss_cold
     - 0 ps (insertion 0.148 ns)
     - 0.07 ps between the four branches (insertion 0.195 ns)
   * - Wiring on each branch's four latch clocks
     - 24 fF (four leaf wires of 6 fF)
     - 69.5 fF
   * - Tap wires
     - 8 fF and 89 ohm each
     - 25 to 92 fF per wire, counting each tapped node's wiring shared among its wires: 92 fF at LAD30
       and 77 to 85 fF at LAD2 to LAD6, whose wires run the length of the column; 64.8 fF between LAD2's
       and LAD30's longest wires, which run side by side
   * - Input wiring, each side
     - 40 fF
     - 309.2 fF (VINP), 313.9 fF (VINN)
   * - Input capacitance at 117.5 MHz, clock low, tt
     - 594.5 fF of devices on each side (schematic, ``input_cap --schematic``) plus 40 fF of wire
     - 900.4 fF (VINP), 899.2 fF (VINN), ``input_cap``, within the plan's 1.2 pF a side

Each tapped ladder node's wiring (``layout/coupling.py --core``, commit 9b55c05): all capacitance of the net,
which holds all of its tap wires, its stubs and its part of the ladder line, against 8 fF for each tap wire
estimated. The extraction merges a node's wires into one net, so a wire's own share is given as the node's
figure divided among its wires.

.. list-table::
   :header-rows: 1

   * - Node
     - Tap wires
     - Extracted, fF
     - Per wire, fF
     - Estimate, fF
   * - LAD2
     - 2
     - 154.89
     - 77.45
     - 16.00
   * - LAD4
     - 2
     - 171.23
     - 85.61
     - 16.00
   * - LAD6
     - 2
     - 147.51
     - 73.76
     - 16.00
   * - LAD8
     - 2
     - 114.18
     - 57.09
     - 16.00
   * - LAD9
     - 2
     - 153.96
     - 76.98
     - 16.00
   * - LAD10
     - 4
     - 220.09
     - 55.02
     - 32.00
   * - LAD11
     - 2
     - 117.09
     - 58.55
     - 16.00
   * - LAD12
     - 4
     - 165.65
     - 41.41
     - 32.00
   * - LAD13
     - 2
     - 85.94
     - 42.97
     - 16.00
   * - LAD14
     - 4
     - 101.63
     - 25.41
     - 32.00
   * - LAD15
     - 4
     - 131.79
     - 32.95
     - 32.00
   * - LAD16
     - 5
     - 178.20
     - 35.64
     - 40.00
   * - LAD17
     - 4
     - 203.03
     - 50.76
     - 32.00
   * - LAD18
     - 4
     - 109.92
     - 27.48
     - 32.00
   * - LAD19
     - 2
     - 88.11
     - 44.06
     - 16.00
   * - LAD20
     - 4
     - 159.02
     - 39.75
     - 32.00
   * - LAD21
     - 2
     - 123.58
     - 61.79
     - 16.00
   * - LAD22
     - 4
     - 233.40
     - 58.35
     - 32.00
   * - LAD23
     - 2
     - 156.13
     - 78.07
     - 16.00
   * - LAD24
     - 2
     - 115.61
     - 57.81
     - 16.00
   * - LAD26
     - 2
     - 145.07
     - 72.54
     - 16.00
   * - LAD28
     - 2
     - 164.47
     - 82.23
     - 16.00
   * - LAD30
     - 2
     - 184.31
     - 92.16
     - 16.00

In every slice the clock pin is reached along the same lengths of each level of the tree, so within a group
of four the latch clocks are one net, and the extraction, which holds no wire resistance, cannot resolve a
skew there. Across groups the four branches differ by 0.07 ps at most. The input wiring is about eight times
the estimate: each input line runs 912 um between two VSS lines 0.2 um away. It adds about 0.3 pF to each
side, and the input load stays under the 1.2 pF that the plan allows for a 0.4% loss of amplitude through the
100 ohm source. The tap wires carry three to eleven times their estimate, which adds capacitance on the
ladder's side of the range muxes, where the kick arrives only through the muxes' resistance.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs the shortest bench of each block once at the crossings, which are corners of their
own in ``design/crossings.toml``: slow and cold is the sign-off corner ss_cold (ss, 1.62 V, -20 C, passives
high), fast and hot at the low supply is ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), and passives against
transistors are ss_cold_passives_low (ss, 1.62 V, -20 C, passives low) and ff_hot_passives_high (ff, 1.98 V,
85 C, passives high). The figures below come from that target's benches, run on commit 76e7006 and, for
the latency bench after its search was repaired (see the failure notes), on commit e8a7294. The latency and
kickback benches hold the extracted slice, the others the schematic. The kit has no ff cell library at 1.62 V, so the
encoder is timed at ff_hot_1v62 with ff_n40C_1v56.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget or row
     - ss_cold
     - ff_hot_1v62
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - ``mux_resistance``, worst on-resistance (ohm)
     - at most 1500
     - 1396
     - 728
     - 1396
     - 492
   * - ``preamp_ac``, gain at comparator 1's threshold
     - 4 at tt
     - 4.76
     - 3.26
     - 3.67
     - 4.31
   * - ``preamp_ac``, pole (MHz)
     - 450 at tt, 380 at ss_cold
     - 449
     - 632
     - 627
     - 459
   * - ``clock_skew``, insertion delay (ps), nominal
     - none
     - 148
     - 122
     - 148
     - 100
   * - ``latch_tau`` (ps), worse range
     - at most 40
     - 38.1
     - 29.6
     - 38.9
     - 17.0
   * - ``latency`` (ns), worse range
     - at most 2.0
     - 1.551
     - 0.892
     - 1.494
     - 0.639
   * - ``ladder_settle`` (LSB), worse range
     - at most 0.1
     - 0.083
     - 0.057
     - 0.084
     - 0.057

The preamplifier's gain falls to 3.3 with low load resistance (3.31 at ff_hot on the sign-off corners, so the
crossing adds nothing to it). The gain of 4 is a budget at tt that sets how much of the latch's offset and
noise reaches the input, and the offset rows are judged at tt. The nominal tree has no skew, because
every leaf sees the same load. The crossings were not run again after the routed encoder, the new input
lines of the slice or the supply decoupling, so their figures hold for the commits named above only.

CPU time of each bench
----------------------

Clean-clone ``.ci/run`` on this machine, each with an empty HOME on 8 cores and no other simulation
running: commit 3943369, the review repairs, and commit 9b55c05, the drawn core. Every bench runs one ngspice
at a time, so the load stayed at the 8 cores and the time from a run's first to its last file is its CPU
time. Every transient deck uses the KLU solver (see the trials below).

- Commit 3943369, first run (07:30): 29.7 minutes and 180.5 CPU minutes (user and system time of
  ``.ci/run``). Its benches simulate the extracted slice, with the clock tree, the wires and the decoupling
  as schematic estimates.
- Commit 9b55c05 (09:37): 62.7 minutes and 368.4 CPU minutes. ``signoff/blotherm.toml`` reported 3036 s for
  its rows and 328 s for its planted faults, ``signoff/core.toml`` 343 s for its checks (extraction 46, LVS
  48, DRC 79, the kickback rows 118 and the fault 52) and ``signoff/slice.toml`` 59 s. Every bench that holds
  slices simulates the extracted core.
- Commit 3943369, second run (10:50, right after the run of commit 9b55c05): 53.0 minutes and 311.0 CPU
  minutes, with the same figures as its first run.

The machine's speed moved by about 1.7 times between the two runs of commit 3943369. Against its second run,
which followed at once, the drawn core's CI used 1.18 times the CPU minutes (368.4 against 311.0, and 1.18
in the machine's own CPU counters), within the fifth that was aimed at. The two were run one after the
other, not side by side. Side by side, each deck of both commits started at once on its own core with the 8
cores loaded (two copies each of four decks of each commit), the drawn core's decks took 1.10 times the old
ones' CPU time for the sine (tt, 0.6 V), 1.14 for the linearity search, 1.19 for the model's kickback run and
1.15 for the kickback bench; the offset bench's smaller decks took 1.6 times, from one pair run alone. The
rest is ``signoff/core.toml``. The time-outs are at least three times each bench's longest run in the
slower state of the machine (``minutes`` in ``signoff/blotherm.toml``: 25 for the sine, 30 for the supply
sine, 60 for the agreement bench, 30 by default). The first two columns of minutes below are the first run of
commit 3943369.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs in sign-off
     - Longest run, commit 3943369
     - CPU minutes, commit 3943369
     - Longest run, commit 9b55c05
     - CPU minutes, commit 9b55c05
   * - sine
     - 6
     - 4.5
     - 25.4
     - 8.0
     - 45.8
   * - linearity (thresholds and model)
     - 17 (16 samples and tt nominal)
     - 2.7
     - 40.4
     - 5.8
     - 91.4
   * - agreement
     - 4 (both ranges nominal, 2 samples at 0.6 V)
     - 8.9
     - 31.8
     - 17.5
     - 64.4
   * - latency
     - 6
     - 3.0
     - 16.7
     - 5.8
     - 32.6
   * - ramp
     - 6
     - 3.0
     - 16.2
     - 5.3
     - 29.3
   * - metastability_4, _8 and _12
     - 3, at ss_cold
     - 4.6
     - 12.7
     - 8.5
     - 25.1
   * - memory
     - 3
     - 3.5
     - 10.3
     - 7.1
     - 20.0
   * - sine_supply
     - 1, at ss_cold
     - 5.3
     - 5.3
     - 9.5
     - 9.5
   * - offset
     - 30
     - 0.1
     - 3.7
     - 0.3
     - 8.0
   * - kickback
     - 6
     - 0.5
     - 2.7
     - 0.9
     - 5.0
   * - power
     - 1
     - 2.7
     - 2.7
     - 3.4
     - 3.4
   * - range_toggle
     - 1, at ss_cold
     - 1.6
     - 1.6
     - 3.3
     - 3.3
   * - encoder, encoder_reset, flow
     - 1 each
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - offset of ``signoff/slice.toml``
     - 30
     - 0.2
     - 4.0
     - 0.2
     - 5.3
   * - kickback of ``signoff/core.toml`` (core_ladder_settle)
     - 6
     - not run
     - not run
     - 1.2
     - 6.4
   * - DRC, LVS and extraction of ``signoff/core.toml``
     - 1 each
     - not run
     - not run
     - 1.3 (DRC)
     - 2.9
   * - fault ``moved_tap`` (sndr_nominal)
     - 1 linearity run
     - 2.0
     - 2.0
     - 4.7
     - 4.7
   * - fault ``crossed_rails`` (full_swing_decisions)
     - 6 kickback runs
     - 0.4
     - 2.3
     - 1.0
     - 4.8
   * - fault ``maj3_middle`` (encoder_bench)
     - 1 encoder run, after synthesis
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - fault ``open_clock_leaf`` (LVS of ``signoff/core.toml``)
     - 1 layout build and LVS
     - not run
     - not run
     - 0.9
     - 0.9

The planted faults used to rerun the sndr row (16 mismatch samples and three nominal corners of the
linearity bench) and the latency row (six runs), about 23 minutes of CI on two cores each. Each now aims at
a short row of the project's own that its slip moves: the moved tap at ``sndr_nominal``, the same 24 dB on
the model without mismatch from the single linearity run at tt (22.71 dB under the fault), and the crossed
rails at ``full_swing_decisions``, which reads every comparator's rails at the DAC's edge in the kickback
bench (12 wrong decisions under the fault, at every corner and range). The linearity bench now runs the
model's kickback run after its search, as one run of the presets and the codes, the agreement bench runs its
servo transients, search and block runs one after another, and the metastability bench is three benches, one
a slice, each running its two decks one after the other.

The settings below were then tried on the benches that take most of that time. Each was run before and
after at tt and ss_cold with ``signoff sim signoff/blotherm.toml BENCH --corner CORNER --at fullscale=F -j 1``
on commit 2d0bc86 (linearity at 0.6 V with ``--samples 0``, sine at 1.2 V), or as the deck that such a run
wrote, changed in one line and run again with ngspice. Every figure comes from the extracted slice, which
``signoff sim`` extracted in each run, with the clock tree as schematic. The CPU time is user plus system
time, except for the search and block run of a whole bench, which take the time between their files
as the table above does. Other simulations shared the machine (load average 3 to 18), and the same
50 ps search took 117 s at light load and 151 s at heavy load, so a CPU time here is uncertain by up to
30%. Where the table says so, the two runs of a pair were started together.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU seconds before and after
     - Figures that moved
     - Kept
   * - Longest step of the linearity search, 20 to 50 ps
     - 162 and 117 at tt (search alone), 165 and 151 with both runs side by side
     - Every threshold 26 to 38 uV higher at tt (16-step search, 1.7 uV resolution). In the 10-step bench,
       13 of 30 thresholds one step (0.11 mV) higher at tt, inl_lsb 0.0023 to 0.0025 at tt, dnl_lsb 0.0059
       to 0.0029 and inl_lsb 0.0029 to 0.0015 at ss_cold.
     - no, because the shift is systematic and DNL moves toward passing
   * - Longest step of the model's block run, 20 to 50 ps
     - 68 and 46 at tt, 72 and 52 at ss_cold
     - sndr_db 25.930 to 25.931 at tt and 25.925 to 25.926 at ss_cold, model_skew_ps 0.02 to 0.03 at
       ss_cold. The kicks moved by at most 0.3 uV.
     - no, because the SNDR moves toward passing
   * - Longest step of the sine, 50 to 200 ps
     - 462 and 440 at tt, 508 and 502 at ss_cold
     - missed_samples 18 to 19 at tt, none at ss_cold
     - no
   * - Search saving only the rails it reads
     - 19.1 and 19.8 for one bisection step
     - none
     - no, because it gains nothing
   * - ``noopiter`` on the operating point of a metastability deck at ss_cold
     - 2.28 and 1.48 for the operating point alone (313 and 212 iterations)
     - node voltages of the operating point differ by up to 0.26 uV, and the bench was not rerun
     - no
   * - KLU solver (``.options klu``), kickback deck at tt, 1.2 V
     - 50.5 and 39.2
     - none: the same time points, taps within 0.3 nV
     - yes
   * - KLU solver, sine at tt, 1.2 V
     - 500.8 and 400.0
     - none: identical codes, max_error_lsb 1, missed_samples 18, tau_ps -282.0
     - yes
   * - KLU solver, linearity at tt, 0.6 V, nominal
     - 241.7 and 197.3
     - none of the printed figures; the model's kicks moved by about 1e-5 of their value
     - yes
   * - KLU solver, latency at tt, 1.2 V
     - 351.8 and 258.0
     - none (latency_ns 0.9542, tau_ps 22.44, every delay)
     - yes
   * - KLU solver, ramp at tt, 1.2 V
     - 350.9 and 254.2
     - none
     - yes
   * - KLU solver, metastability_8 at ss_cold, 0.6 V
     - 645.8 and 438.2
     - none (thresholds 1.06882 and -0.29841 mV, every code)
     - yes

The whole linearity bench took 235 s at tt and 241 s at ss_cold, of which the search took about 162 s and the
model's block run about 70 s. The sine took 462 s at tt and 508 s at ss_cold. In one bisection step of the
linearity search, 725 of the 796 time points are set by the 20 ps limit, and the operating point takes 1.8 of
the 16 s. The sine takes 21421 time points in 413 ns, so its step is set by the clock, strobe and bridge edges
rather than by the limit, which is why a longer limit gains little there. Each transient of the metastability
bench spends about 4.6 of its 16 s on the operating point. Latency, ramp, metastability, power, kickback and
range_toggle were not rerun, and no setting was kept, so the CPU time of CI is unchanged.

The ``signoff run signoff/blotherm.toml -j 6`` of commit bbaccd6, with the model, the agreement bench, the
encoder testbenches, the flow and three planted faults, took 83.0 minutes and 410 CPU minutes: 51.4 for the
rows and 31.7 for the faults. The sign-off runs the faults side by side and gives each its share of the
cores (two of six here, and two of eight in CI), so the moved-tap fault's 16 linearity runs took about 30
minutes on two cores while most of the machine was idle. At 410 CPU minutes, 8 cores need at least 51
minutes even if every core were busy throughout, so CI cannot reach 30 minutes without leaving out runs
that the specification's rows need. Two changes shortened the longest runs without moving a figure. The
servo search of the agreement bench runs as three transients of five transitions side by side (commit
bbaccd6), which gave the same transitions as the single transient (0.0059 and 0.0039 LSB) in a third of
the time. The model's kickback run of the codes starts beside the threshold search, and a short run reads
the kicks of the search's presets after it (commit 049bd1c). At tt, on the nominal run and mismatch samples
1 and 2, every printed figure and every parameter of the model came out identical, and a linearity run
took 172 s against 235 s in the trials above, both with other runs on the machine. ``.ci/run`` on a clean clone of commit f1a4529
with an empty HOME then took 71.3 minutes on 8 cores: 44.4 for the rows of ``signoff/blotherm.toml`` and
23.1 for its planted faults, against 31.7 in the run of commit bbaccd6, with every figure identical to that
run. The 30 minutes that CI aims at are out of reach for the reason above, and the item stands in
``signoff/pending``.

The KLU rows of the table above compare commit c94e1b9 with a copy of it whose transient decks leave the
KLU line out. Each pair ran one after the other on one core of this machine, with the other cores busy, as
``signoff sim signoff/blotherm.toml BENCH --corner CORNER --at fullscale=F -j 1 --samples 0`` (CPU time of
the whole command) or, for the kickback deck and the sine's KLU run, as the deck that such a run wrote, run
again with ngspice. KLU took 20 to 33% less CPU time and moved no printed figure, so every transient deck
takes it. The ``.noise`` deck of the model does not, because KLU breaks ``.noise``.

The cost of CI was measured on this machine for commit d93f59a and commit 1243e64. ``.ci/run`` of commit
d93f59a used 392.9 CPU minutes up to the end of its ``signoff run signoff/blotherm.toml``, on four cores
with every time-out raised by ``patience = 4`` and nothing else changed, because the other four cores served
other work. Its lock check then failed, because the locked limits of the drawn core were not yet in that
commit, so ``signoff run signoff/slice.toml`` was run after it on its own and added 5.4 CPU minutes: 398.3
in all. ``.ci/run`` of commit 1243e64 used 256.4 CPU minutes on 8 cores, 64% of that, and took 41.1
minutes. The rows that this round added (the agreement bench at two mismatch samples, 23 CPU minutes, the
memory bench at three corners, 12.5, and the supply sine, 6.3) and the repaired kickback run of the model,
about one minute more in each of 18 linearity runs, together take about 60 CPU minutes. Without them the
CI would use about 197 CPU minutes, half of commit d93f59a's. The half that was aimed at is missed, and the
CI time of 41.1 minutes is still above the 30 minutes that CI aims at. A second clean-clone ``.ci/run``,
of commit b6d47f7, ran the same decks and gave every figure identical, in 32.7 minutes and 198.7 CPU
minutes, 50% of commit d93f59a's. Every bench ran about a quarter faster in it than in the run of commit
1243e64, so this machine's speed moved between the runs, and none of the three was measured side by side
with another. The half is therefore not shown met. Both items stand in ``signoff/pending``.
