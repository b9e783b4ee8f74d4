#!/usr/bin/env python3
"""Latency and latch time constant of comparators 1, 8 and 15."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import thresholds  # noqa: E402
from model import measure  # noqa: E402

SLICES = [1, 8, 15]
OVERDRIVE = 8e-3
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9

# Overdrive of each cycle, decided 1 on even cycles and 0 on odd ones. The first cycle follows
# the operating point and is not counted. The last four give the time constant.
OVERDRIVES = [OVERDRIVE] * 6 + [1e-3, 1e-3, 100e-6, 100e-6]
LATENCY_CYCLES = range(1, 6)

# The slices hold no mismatch here, so their thresholds lie within a few mV of ideal. 13 steps across
# 0.3 LSB put them within 1.4 uV, so the 100 uV cycles are known to 2%.
SEARCH_WINDOW = 0.15
SEARCH_STEPS = 13


def levels(after0, after1, overdrives=OVERDRIVES):
    """Input of each cycle, beyond the threshold that follows the opposite decision.

    Even cycles decide 1 after a 0, odd cycles 0 after a 1. Each level is set at the falling edge before.
    """
    return [after0 + overdrive if cycle % 2 == 0 else after1 - overdrive for cycle, overdrive in enumerate(overdrives)]


def time_constant(delays):
    """Regeneration time constant from the rail delays at 1 mV and 100 uV, the slower polarity.

    delays maps (overdrive, decision) to the delay in seconds.
    """
    return max((delays[(100e-6, decision)] - delays[(1e-3, decision)]) / math.log(10) for decision in (0, 1))


def test_control(slices, found):
    """Give each slice its cycle levels, then run the cycles and write the clock and rails."""
    control = [".control", "set num_threads=1"]
    for k, (after0, after1) in zip(slices, found):
        for source, sign in ((f"vp{k}", 1), (f"vn{k}", -1)):
            values = [thresholds.COMMON_MODE + sign * level / 2 for level in levels(after0, after1)]
            corners = [(0.0, values[0])]
            for cycle in range(1, len(values)):
                change = FIRST_EDGE + (cycle - 1) * PERIOD + PERIOD / 2
                corners += [(change, values[cycle - 1]), (change + 100e-12, values[cycle])]
            control.append(f"let shape = vector({2 * len(corners)})")
            for index, (time, value) in enumerate(corners):
                control += [f"let shape[{2 * index}] = {time:.4e}", f"let shape[{2 * index + 1}] = {value:.8f}"]
            control.append(f"alter @{source}[pwl] = shape")
    rails = " ".join(f"v(t{k}) v(tb{k})" for k in slices)
    control += [f"save v(clk) {rails}", f"tran 5p {FIRST_EDGE + len(OVERDRIVES) * PERIOD + 0.2e-9:.4e}",
                f"wrdata latency_rails.txt v(clk) {rails}", ".endc", ".end"]
    return control


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = measure.lsb_of(float(os.environ["SIGNOFF_FULLSCALE"]))

    # Find each slice's thresholds, with the other slices on a level half an LSB from theirs.
    # A slice that fails the search is still run, so that its wrong decisions count against it.
    after0, after1, problems = thresholds.search(SLICES, lsb, keep_others=True, unused=lsb / 2, strict=False,
                                                 steps=SEARCH_STEPS, window=SEARCH_WINDOW)
    for problem in problems:
        print(f"latency: {problem}")
    print(f"search_problems = {len(problems)}")
    for k, low, high in zip(SLICES, after0, after1):
        print(f"threshold_{k}_after0_mv = {low * 1e3:.5f}")
        print(f"threshold_{k}_after1_mv = {high * 1e3:.5f}")

    # Run the cycles
    core, ports = thresholds.split_core(thresholds.core_text(netlist), SLICES, keep_others=True)
    lines, _ = thresholds.circuit(netlist, core, ports, SLICES, lsb, vdd, lsb / 2)
    print(f"running {len(OVERDRIVES)} cycles beyond each threshold", flush=True)
    thresholds.run_ngspice(folder, "latency", "\n".join(["* latency and time constant", f'.include "{header}"', thresholds.SOLVER] + lines
                                                        + test_control(SLICES, list(zip(after0, after1)))) + "\n")

    # Time both rails of every counted cycle
    names = ["clk"] + [f"{rail}{k}" for k in SLICES for rail in ("t", "tb")]
    data = measure.read_wrdata(Path(folder) / "latency_rails.txt", names)
    edges = measure.edge_times(FIRST_EDGE, PERIOD, len(OVERDRIVES))
    worst_delay, worst_slew, wrong, worst_tau = 0.0, 0.0, 0, 0.0
    for k in SLICES:
        delays, slowest = {}, {}
        for cycle in range(1, len(OVERDRIVES)):
            clock = measure.crossing(data["time"], data["clk"], vdd / 2, edges[cycle] - 0.5e-9, True)
            if clock is None:
                raise SystemExit(f"no clock edge near {edges[cycle] * 1e9:.1f} ns")
            delay, slew = measure.rail_delay(data["time"], data[f"t{k}"], data[f"tb{k}"], clock, cycle % 2 == 0, vdd, PERIOD)
            wrong += delay is None
            delay = PERIOD if delay is None else delay
            delays[(OVERDRIVES[cycle], int(cycle % 2 == 0))] = delay
            slowest[OVERDRIVES[cycle]] = max(slowest.get(OVERDRIVES[cycle], 0.0), delay)
            if cycle in LATENCY_CYCLES:
                worst_delay, worst_slew = max(worst_delay, delay), max(worst_slew, slew or 0.0)
        tau = time_constant(delays)
        worst_tau = max(worst_tau, tau)
        print(f"tau_{k}_ps = {tau * 1e12:.2f}")

        # Slowest rail delay at each overdrive, for the datasheet's plot
        for overdrive in sorted(slowest, reverse=True):
            print(f"delay_{k}_{overdrive * 1e6:.0f}uv_ps = {slowest[overdrive] * 1e12:.1f}")
    print(f"sr_delay_ns = {worst_delay * 1e9:.4f}")
    print(f"sr_slew_ns = {worst_slew * 1e9:.4f}")
    print(f"wrong_decisions = {wrong}")
    print(f"tau_ps = {worst_tau * 1e12:.2f}")

    # Add the routed encoder, timed by OpenSTA with its SPEF at this corner and driven by the measured rail slew.
    # With no decision right there is no slew, so the encoder is timed with 100 ps.
    slew = worst_slew if worst_slew > 0 else 100e-12
    done = subprocess.run([sys.executable, str(ROOT / "flow/encoder_delay.py"), os.environ["SIGNOFF_CORNER"],
                           "--slew", f"{slew * 1e9:.4f}"], capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        raise SystemExit(f"encoder timing failed: {done.stderr.strip()}")
    encoder = measure.figure_from(done.stdout, "encoder_delay_ns")
    print(f"latency_ns = {worst_delay * 1e9 + encoder:.4f}")


if __name__ == "__main__":
    main()
