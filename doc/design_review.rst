Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and
the plan. Their findings DR1 to DR8 were worked into the plan. A second reading of the plan against the
specification gave the cases R1 and R2. The results below come from the schematic at the first cut,
with the run that made each. No layout exists yet, so nothing here is extracted.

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
       The sine at ss_cold passes (README table). The references were not probed in it, and the RANGE
       toggle count is not run yet.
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
     - ``benches/thresholds.py`` builds its circuit from that file's slice lines. The planted tap fault
       and the model are not built yet, and stand in ``signoff/pending``.
   * - DR8
     - Under d_cosim the encoder draws no supply current, so a power figure leaves it out.
     - low
     - The power deck uses the synthesised encoder as kit cells with 20 fF on each D.
     - ``benches/power.sp`` does so, and gives 4.21 mW at tt (sign-off run of commit 793fafb). The run
       with and without the encoder is not made yet.
   * - R1
     - The latency bench adds the transistor delay to OpenSTA of the unrouted encoder, while the flow
       times the routed encoder from a fixed arrival, so both rows can pass while the real path is over
       2.0 ns.
     - high
     - The latency bench times the encoder at the same corner, driven by the SR latch's measured output
       slew. Once the flow exists, it must time the routed netlist with its parasitics in this bench.
     - The slew is passed today. The routed netlist is not built yet, so the case is still open and
       listed in ``signoff/pending``.
   * - R2
     - No bench is tied to the extracted slice, and the only configuration is of kind models, so a
       schematic latency can pass while the extracted slice misses.
     - high
     - A configuration of kind analog for the drawn slice (DRC, LVS, extraction), and the latency,
       linearity, offset, kickback, agreement and whole-circuit benches loading the extracted slice of the
       same run.
     - Not built yet: the slice layout and its configuration are listed in ``signoff/pending``.

CPU time of each bench
----------------------

Taken from the sign-off run of commit 793fafb with ``signoff run -j 8`` on 8 cores. Each ngspice run uses one
thread, so the time from a run's first to its last file is used as its CPU time. The whole run took 11.0
minutes and 71.4 CPU minutes, and the planted fault took 80 s of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - Minutes a run at tt
     - CPU minutes in all
   * - sine
     - 6
     - 4.3 (1.2 V range)
     - 23.2
   * - ramp
     - 6
     - 2.7 (1.2 V range)
     - 15.1
   * - latency
     - 6
     - 1.3 (1.2 V range)
     - 8.1
   * - kickback
     - 6
     - 0.9 (1.2 V range)
     - 5.2
   * - power
     - 1
     - 2.6
     - 2.5
   * - linearity
     - 16
     - 0.6 (sample 1)
     - 8.7
   * - offset
     - 30
     - 0.06 (sample 1)
     - 1.7
