#!/usr/bin/env python3
"""Codes at the DAC's edge with a comparator near its own threshold."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import servo, thresholds  # noqa: E402
from model import measure  # noqa: E402

DISTANCES = (1e-3, 100e-6, 10e-6, 1e-6)
COMMON_MODE = thresholds.COMMON_MODE

# Search window about the ideal threshold and the preset distance that forces the previous decision
# without moving a neighbour, in LSB. 16 steps end within 0.12 uV of the threshold on the 0.6 V range.
WINDOW = 0.1
STEPS = 16
PRESET = 0.5

# Longest transient step; the step control takes far shorter steps through the decisions
STEP = "50p"

# Edges at 0.5 ns (preset) and 4.5 ns (test), 50% points 25 ps later; the DAC reads D 2.0 ns after the test edge
TEST_EDGE = 4.525e-9
DAC_EDGE = TEST_EDGE + 2.0e-9


def circuit(netlist, vdd, lsb):
    """The whole core with one shared input, its encoder as kit cells and 20 fF on each D."""
    lines = servo.core_includes(netlist)
    encoder = ROOT / "build" / "encoder" / "encoder_cells.spice"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (encoder, kit):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: build the encoder (make encoder) and set PDK_ROOT")
    rails = " ".join(f"t{k}" for k in range(1, 16)) + " " + " ".join(f"tb{k}" for k in range(1, 16))
    lines += [
        f'.include "{kit}"',
        f'.include "{encoder}"',
    ] + thresholds.sources(vdd, lsb) + [
        "* input through 100 ohm each side",
        f"vp vp_source 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", "rp vp_source vinp 100",
        f"vn vn_source 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", "rn vn_source vinn 100",
        f"xcore vdd 0 vinp vinn vreft vrefb ibias range clk {rails} blotherm",
        f"xencoder {rails} d0 d1 d2 d3 vdd 0 encoder_cells",
        "cd0 d0 0 20f", "cd1 d1 0 20f", "cd2 d2 0 20f", "cd3 d3 0 20f",
    ]
    return lines


def set_input(preset, test):
    """Control lines that give the shared input a preset level, then the test level from the falling edge at 2.5 ns."""
    lines = []
    for source, sign in (("vp", "+"), ("vn", "-")):
        corners = [("0", preset), ("2.5n", preset), ("2.6n", test), ("20n", test)]
        for index, (time, level) in enumerate(corners):
            lines += [f"let shape[{2 * index}] = {time}", f"let shape[{2 * index + 1}] = {COMMON_MODE} {sign} ({level}) / 2"]
        lines.append(f"alter @{source}[pwl] = shape")
    return lines


def control(lsb, k, previous):
    """Find the slice's threshold after the given previous decision, then run the tests near it."""
    lines = [".control", "set num_threads=1", "let shape = vector(8)"]
    sign = 1 if previous else -1
    # Bisect the threshold after a preset decision
    lines += [f"let low = {(k - 8 - WINDOW) * lsb:.6e}", f"let high = {(k - 8 + WINDOW) * lsb:.6e}",
              "let misses = 0", f"repeat {STEPS}", "  let mid = (low + high) / 2",
              f"  let preset = mid + {sign * PRESET * lsb:.6e}"]
    lines += ["  " + line for line in set_input("preset", "mid")]
    lines += [f"  tran {STEP} 6.6n", f"  let rails = v(t{k}) - v(tb{k})",
              "  meas tran before find rails at=4.4n", f"  meas tran after find rails at={DAC_EDGE:.4e}",
              f"  if before {'<' if previous else '>'} 0", "    let misses = misses + 1", "  end",
              "  if after > 0", "    let high = mid", "  else", "    let low = mid", "  end",
              "  destroy all", "end",
              "let found = (low + high) / 2", f"echo threshold {k} {previous} $&found",
              f"echo preset_misses {k} {previous} $&misses"]

    # Read D at the DAC's edge on both sides of it
    for distance in DISTANCES:
        for side in (1, -1):
            lines += [f"let level = found + {side * distance:.3e}",
                      f"let preset = found + {sign * PRESET * lsb:.6e}"]
            lines += set_input("preset", "level")
            lines += [f"tran {STEP} 6.6n"]
            lines += [f"meas tran bit{bit} find v(d{bit}) at={DAC_EDGE:.4e}" for bit in range(4)]
            lines += [f"echo code {k} {previous} {side * distance:.3e} $&bit3 $&bit2 $&bit1 $&bit0", "destroy all"]
    return lines + [".endc", ".end"]


def run_decks(folder, decks):
    """Run the decks one after another, one ngspice thread each, and return their logs."""
    return [thresholds.run_ngspice(folder, name, text) for name, text in decks.items()]


def read_codes(text, vdd):
    """Codes read at the DAC's edge, with None for a code whose bits are not settled within 20% of a rail."""
    found = []
    for k, previous, distance, *bits in re.findall(r"(?m)^code (\d+) (\d) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text):
        levels = [float(bit) / vdd for bit in bits]
        settled = all(level < 0.2 or level > 0.8 for level in levels)
        code = sum(8 >> index for index, level in enumerate(levels) if level > 0.5) if settled else None
        found.append((int(k), int(previous), float(distance), code))
    return found


def misses(found):
    """Codes more than 1 LSB from the code that the input asks for, or unsettled."""
    wrong = []
    for k, previous, distance, code in found:
        expected = k if distance > 0 else k - 1
        if code is None or abs(code - expected) > 1:
            wrong.append((k, previous, distance, code))
    return wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slice", type=int, required=True, choices=range(1, 16), help="comparator to test")
    slice_index = parser.parse_args().slice
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = measure.lsb_of(float(os.environ["SIGNOFF_FULLSCALE"]))
    print(f"searching slice {slice_index} after each previous decision, {STEPS} steps, "
          f"then {2 * len(DISTANCES)} codes each, in two decks one after the other", flush=True)
    decks = {f"metastability_{slice_index}_after{previous}": "\n".join(["* codes near a threshold", f'.include "{header}"', thresholds.SOLVER]
                                                                       + circuit(netlist, vdd, lsb)
                                                                       + control(lsb, slice_index, previous)) + "\n"
             for previous in (0, 1)}
    text = "".join(run_decks(folder, decks))

    # Check the searches
    found = {(int(k), int(previous)): float(value) for k, previous, value in re.findall(r"(?m)^threshold (\d+) (\d) (\S+)\s*$", text)}
    presets = {(int(k), int(previous)): float(value) for k, previous, value in re.findall(r"(?m)^preset_misses (\d+) (\d) (\S+)\s*$", text)}
    wanted = {(slice_index, previous) for previous in (0, 1)}
    if set(found) != wanted or set(presets) != wanted:
        raise SystemExit(f"searches found for {sorted(found)}, preset checks for {sorted(presets)}, wanted {sorted(wanted)}")
    if any(presets.values()):
        raise SystemExit(f"a preset edge failed to force its decision: {presets}")
    for (k, previous), value in sorted(found.items()):
        if WINDOW * lsb - abs(value - (k - 8) * lsb) < 4 * WINDOW * lsb / 2 ** STEPS:
            raise SystemExit(f"threshold {k} after a {previous} ran into the end of its search window")
        print(f"threshold_{k}_after{previous}_mv = {value * 1e3:.5f}")

    # Count the codes
    codes = read_codes(text, vdd)
    if len(codes) != len(wanted) * 2 * len(DISTANCES):
        raise SystemExit(f"read {len(codes)} codes, expected {len(wanted) * 2 * len(DISTANCES)}")
    for k, previous, distance, code in codes:
        print(f"metastability: slice {k} after a {previous}, {distance * 1e6:+.0f} uV: code {code}")
    wrong = misses(codes)
    for k, previous, distance, code in wrong:
        print(f"metastability: miss at slice {k} after a {previous}, {distance * 1e6:+.0f} uV: code {code}")
    print(f"wrong_codes = {len(wrong)}")


if __name__ == "__main__":
    main()
