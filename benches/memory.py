#!/usr/bin/env python3
"""Threshold shift with the previous input step."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import thresholds  # noqa: E402
from benches.make_probes import encoder_input  # noqa: E402
from model import measure  # noqa: E402

COMMON_MODE = thresholds.COMMON_MODE

# Distances of the previous sample from the test level: the search's own 2 mV, then in LSB
PRESET_VOLTS = thresholds.PRESET_DISTANCE
DISTANCES_LSB = (0.5, 2, 7)

# Slices searched on the shared input, one deck each. Giving every slice its own input in the split core
# leaves 25 to 40% of the shift out at 2 and 7 LSB. Slice 4 (and its mirror, slice 12) shifted less than
# slice 8 at every corner, and the split core shifts least toward the ends.
SHARED_SLICES = (8,)

# A previous sample never lies beyond the full scale, so a far preset of an end slice is clipped there
FULL_SCALE_LSB = 8

# The window holds a threshold 0.2 LSB from ideal after a 7 LSB step, as the extracted slice gives at
# ss_cold. 8 steps across 0.7 LSB end within 0.0014 LSB of each threshold, so a shift is known to 0.003 LSB.
STEPS = 8
WINDOW = 0.35

# One sampling edge every period from 0.5 ns. The input moves 2 ns after each edge and each
# decision is read 1.9 ns after its edge, before the input moves again.
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
MOVE = 2e-9
RAMP = 100e-12
READ = 1.9e-9

# A 50 ps print step moves both thresholds of a pair alike, so the shift stays within 0.15 mV of the
# shift with 20 ps (extracted slice 8 at ss_cold) in two thirds of the time.
TRAN_STEP = "50p"


def distances(lsb):
    return [PRESET_VOLTS] + [distance * lsb for distance in DISTANCES_LSB]


def cycle_levels(distance_count):
    """Names of the level of each sampled cycle: a lead-in at the first test level, then per distance
    a preset below, its test, a preset above and its test."""
    names = [("test0", 0)]
    for j in range(distance_count):
        names += [("below", j), ("test0", j), ("above", j), ("test1", j)]
    return names


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def shared_circuit(netlist, core, ports, k, lsb, vdd):
    """The whole core with its shared input driven by the search source of slice k."""
    nodes = {port: port.lower() for port in ports}
    nodes.update({"VDD": "vdd", "VSS": "0", "VINP": f"vinp{k}", "VINN": f"vinn{k}"})
    lines, schematic = thresholds.core_includes(netlist)
    lines += [core] + thresholds.sources(vdd, lsb)
    lines += [f"vp{k} vp_source{k} 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", f"rp{k} vp_source{k} vinp{k} 100",
              f"vn{k} vn_source{k} 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", f"rn{k} vn_source{k} vinn{k} 100"]
    lines.append("xcore " + " ".join(nodes[port] for port in ports) + " blotherm_split")
    load = encoder_input()
    lines += [f"c{port.lower()}_encoder {port.lower()} 0 {load}" for port in ports if re.fullmatch(r"TB?\d+", port)]
    return lines, schematic


def memory_control(slices, lsb, steps=STEPS, window=WINDOW, spans=None):
    """Bisect every slice after a previous sample below and above, at every distance, in one transient a step.

    The thresholds of slice i at distance j sit at index i * len(spans) + j of the vectors.
    """
    spans = distances(lsb) if spans is None else spans
    limit = FULL_SCALE_LSB * lsb
    count = len(slices) * len(spans)
    levels = cycle_levels(len(spans))
    control = [".control", "set num_threads=1"]
    for name in ("low0", "high0", "low1", "high1", "mid0", "mid1", "preset_miss"):
        control.append(f"let {name} = vector({count + 1})")
    for i, k in enumerate(slices):
        ideal = (k - 8) * lsb
        for j in range(len(spans)):
            n = i * len(spans) + j
            control += [f"let low0[{n}] = {ideal - window * lsb:.6e}", f"let high0[{n}] = {ideal + window * lsb:.6e}",
                        f"let low1[{n}] = {ideal - window * lsb:.6e}", f"let high1[{n}] = {ideal + window * lsb:.6e}"]
    control += ["let preset_miss = 0 * preset_miss", f"let shape = vector({4 * len(levels) - 2})",
                f"repeat {steps}", "  let mid0 = (low0 + high0) / 2", "  let mid1 = (low1 + high1) / 2"]

    # Give each searched input its levels, clipped to the full scale
    for i, k in enumerate(slices):
        for j, span in enumerate(spans):
            n = i * len(spans) + j
            control += [f"  let below{j} = mid0[{n}] - {span:.6e}", f"  let above{j} = mid1[{n}] + {span:.6e}",
                        f"  if below{j} lt {-limit:.6e}", f"    let below{j} = {-limit:.6e}", "  end",
                        f"  if above{j} gt {limit:.6e}", f"    let above{j} = {limit:.6e}", "  end",
                        f"  let test0{j} = mid0[{n}]", f"  let test1{j} = mid1[{n}]"]
        for source, sign in ((f"vp{k}", "+"), (f"vn{k}", "-")):
            corners = [(0.0, levels[0])]
            for cycle in range(1, len(levels)):
                move = edge(cycle - 1) + MOVE
                corners += [(move, levels[cycle - 1]), (move + RAMP, levels[cycle])]
            for index, (time, (name, j)) in enumerate(corners):
                control += [f"  let shape[{2 * index}] = {time:.4e}",
                            f"  let shape[{2 * index + 1}] = {COMMON_MODE} {sign} {name}{j} / 2"]
            control.append(f"  alter @{source}[pwl] = shape")

    control += [f"  tran {TRAN_STEP} {edge(len(levels) - 1) + READ + 0.1e-9:.4e}"]
    for i, k in enumerate(slices):
        control.append(f"  let rails = v(t{k}) - v(tb{k})")
        for j, span in enumerate(spans):
            n = i * len(spans) + j
            cycle = 1 + 4 * j
            for name, offset in (("preset0", 0), ("after0", 1), ("preset1", 2), ("after1", 3)):
                control.append(f"  meas tran {name} find rails at={edge(cycle + offset) + READ:.4e}")
            control += thresholds.bisection_step(n, f"{2 * span:.6e}", "preset0", "preset1")
    control += ["  destroy all", "end"]
    for i, k in enumerate(slices):
        for j in range(len(spans)):
            n = i * len(spans) + j
            control += [f"let found = (low0[{n}] + high0[{n}]) / 2", f"echo after0 {k} {j} $&found",
                        f"let found = (low1[{n}] + high1[{n}]) / 2", f"echo after1 {k} {j} $&found",
                        f"let found = preset_miss[{n}]", f"echo preset_miss {k} {j} $&found"]
    return control + [".endc", ".end"]


def read_memory(text, slices, count):
    """Thresholds after a 0 and a 1 by slice and distance index, and the (slice, distance) pairs whose presets failed."""
    wanted = sorted((k, j) for k in slices for j in range(count))
    found = {}
    for name in ("after0", "after1", "preset_miss"):
        try:
            found[name] = {(int(k), int(j)): float(value)
                           for k, j, value in re.findall(rf"(?m)^{name} (\d+) (\d+) (\S+)\s*$", text)}
        except ValueError as error:
            raise SystemExit(f"unreadable {name} line in the search log: {error}") from None
        if sorted(found[name]) != wanted:
            raise SystemExit(f"{name} found for {sorted(found[name])}, searched {wanted}")
    after0 = {key: found["after0"][key] for key in wanted}
    after1 = {key: found["after1"][key] for key in wanted}
    return after0, after1, [key for key in wanted if found["preset_miss"][key]]


def shifts(after0, after1):
    """Threshold after a 1 less that after a 0, for every (slice, distance) key of both."""
    if set(after0) != set(after1) or not after0:
        raise SystemExit("thresholds after a 0 and after a 1 do not cover the same searches")
    return {key: after1[key] - after0[key] for key in sorted(after0)}


def window_problems(after0, after1, lsb, steps, window):
    """Searches that ran into the end of their window, which then bounds the threshold and does not find it."""
    resolution = 2 * window * lsb / 2 ** steps
    problems = []
    for found in (after0, after1):
        for (k, j), value in sorted(found.items()):
            if window * lsb - abs(value - (k - 8) * lsb) < 2 * resolution:
                problems.append(f"threshold {k} at distance {j} ran into the end of its search window, {value * 1e3:.3f} mV")
    return problems


def deck(slices, lsb, shared, steps=STEPS, window=WINDOW, spans=None):
    """The search deck of the slices, on their own inputs in the split core or, for one slice, on the shared input."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spans = distances(lsb) if spans is None else spans
    if shared and len(slices) != 1:
        raise SystemExit("the shared input is searched one slice at a time")

    # Build the whole core on the searched slice's input, or the split core
    text = thresholds.core_text(netlist)
    if shared:
        core, ports = thresholds.split_core(text, [], keep_others=True)
        lines, schematic = shared_circuit(netlist, core, ports, slices[0], lsb, vdd)
    else:
        core, ports = thresholds.split_core(text, slices)
        lines, schematic = thresholds.circuit(netlist, core, ports, slices, lsb, vdd)
    print(f"searching slice{'s' if len(slices) > 1 else ''} {', '.join(map(str, slices))} after a previous sample "
          f"{', '.join(f'{span * 1e3:.2f}' for span in spans)} mV below and above, {steps} steps, "
          f"{'shared' if shared else 'own'} input, slice {'schematic' if schematic else 'from the netlist'}", flush=True)
    return "\n".join(["* threshold search after a previous input step", f'.include "{header}"', thresholds.SOLVER]
                     + lines + memory_control(slices, lsb, steps, window, spans)) + "\n"


def search(groups, lsb, shared, steps=STEPS, window=WINDOW, spans=None):
    """Thresholds after a previous sample at each distance below and above, with the problems found.

    Each group of slices is one deck, and the decks run one after another.
    """
    folder = os.environ["SIGNOFF_DIR"]
    spans = distances(lsb) if spans is None else spans
    decks = {f"memory_{'shared' if shared else 'split'}_{'_'.join(map(str, group))}": deck(group, lsb, shared, steps, window, spans)
             for group in groups}
    logs = [thresholds.run_ngspice(folder, name, text) for name, text in decks.items()]
    after0, after1, problems = {}, {}, []
    for group, log in zip(groups, logs):
        found0, found1, missed = read_memory(log, group, len(spans))
        after0.update(found0)
        after1.update(found1)
        problems += [f"a preset edge of slice {k} at distance {j} failed to force its decision" for k, j in missed]
    problems += window_problems(after0, after1, lsb, steps, window)
    return after0, after1, problems


def report(after0, after1, lsb, spans):
    """Print every threshold and shift, then the largest shift."""
    shift = shifts(after0, after1)
    for (k, j), value in shift.items():
        label = f"{k}_{round(spans[j] / lsb, 3):g}lsb".replace(".", "p")
        print(f"threshold_{label}_after0_mv = {after0[(k, j)] * 1e3:.4f}")
        print(f"threshold_{label}_after1_mv = {after1[(k, j)] * 1e3:.4f}")
        print(f"shift_{label}_mv = {value * 1e3:.4f}")
    keys = list(shift)
    index, widest = measure.worst([shift[key] for key in keys])
    k, j = keys[index]
    print(f"memory: largest shift at slice {k}, previous sample {spans[j] * 1e3:.2f} mV away")
    print(f"hysteresis_mv = {abs(widest) * 1e3:.4f}")
    print(f"hysteresis_lsb = {abs(widest) / lsb:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slices", type=int, nargs="+", choices=range(1, 16), metavar="SLICE",
                        help=f"slices searched one a deck on the shared input ({', '.join(map(str, SHARED_SLICES))}), "
                             "or together in the split core with --split (all)")
    parser.add_argument("--split", action="store_true", help="give each searched slice its own input in one deck")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--window", type=float, default=WINDOW, help=f"half width of the search window in LSB ({WINDOW})")
    arguments = parser.parse_args()
    lsb = measure.lsb_of(float(os.environ["SIGNOFF_FULLSCALE"]))
    spans = distances(lsb)
    if arguments.split:
        groups = [sorted(arguments.slices or range(1, 16))]
    else:
        groups = [[k] for k in sorted(arguments.slices or SHARED_SLICES)]

    # Search, and stop at a failed preset or window
    after0, after1, problems = search(groups, lsb, not arguments.split, arguments.steps, arguments.window, spans)
    if problems:
        raise SystemExit("; ".join(problems))
    report(after0, after1, lsb, spans)


if __name__ == "__main__":
    main()
