#!/usr/bin/env python3
"""Threshold search of the comparator slices."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

COMMON_MODE = 1.20
STEPS = 12


def split_core(text, slices):
    """The core subcircuit with its own differential input on each comparator.

    Slices left out keep their ladder segments, so the ladder stays whole.
    """
    body = re.search(r"(?ms)^\.subckt blotherm (.*?)$(.*?)^\.ends", text)
    if not body:
        raise SystemExit("cells/blotherm.spice holds no subcircuit blotherm")
    ports, lines = body[1].split(), body[2].split("\n")
    left_out = [k for k in range(1, 16) if k not in slices]
    kept = []
    for line in lines:
        match = re.match(r"(?i)x(slice(\d+)) (VINP) (VINN) (.*) slice$", line)
        if match and int(match[2]) in slices:
            index = int(match[2])
            line = f"x{match[1]} VINP{index} VINN{index} {match[5]} slice"
        elif match:
            nodes = match[5].split()
            line = f"xladder{match[2]} {nodes[4]} {nodes[5]} {nodes[6]} VSS ladder_segment"
        elif re.match(rf"(?i)[rc]\w*?({'|'.join(map(str, left_out))})_wire ", line) and left_out:
            continue
        kept.append(line)
    ports = [port for port in ports if not re.fullmatch(rf"TB?({'|'.join(map(str, left_out))})", port)] if left_out else ports
    ports += [f"{side}{k}" for k in slices for side in ("VINP", "VINN")]
    return f".subckt blotherm_split {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends blotherm_split\n", ports


def deck(header, netlist, core, ports, slices, lsb, vdd):
    nodes = {port: port.lower() for port in ports}
    nodes.update({"VDD": "vdd", "VSS": "0", "VINP": "vin_unused_p", "VINN": "vin_unused_n"})
    lines = [
        "* comparator threshold search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/slice.spice"',
        core,
        "* supplies and references through their source impedances",
        f"vdd vdd 0 {vdd}",
        "vreft reft_source 0 1.50", "rreft reft_source vreft 10",
        "vrefb refb_source 0 0.90", "rrefb refb_source vrefb 10",
        "ibias vdd ibias 10u", "rbias_source vdd ibias 10meg",
        f"vrange range 0 {vdd if lsb < 0.05 else 0}",
        "* one rising edge at 0.5 ns, decided by 2.5 ns",
        f"vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 3n 10n)", "rclk clk_source clk 50",
        f"vin_unused_p vin_unused_p 0 {COMMON_MODE}", f"vin_unused_n vin_unused_n 0 {COMMON_MODE}",
    ]
    for k in slices:
        lines += [f"vp{k} vp_source{k} 0 {COMMON_MODE}", f"rp{k} vp_source{k} vinp{k} 100",
                  f"vn{k} vn_source{k} 0 {COMMON_MODE}", f"rn{k} vn_source{k} vinn{k} 100"]
    lines.append("xcore " + " ".join(nodes[port] for port in ports) + " blotherm_split")

    # Bisect every slice at once: each step is one sampling edge from a fresh operating point.
    count = len(slices)
    control = [".control", "set num_threads=1", f"let low = vector({count + 1})", f"let high = vector({count + 1})"]
    for i, k in enumerate(slices):
        ideal = (k - 8) * lsb
        control += [f"let low[{i}] = {ideal - lsb:.6e}", f"let high[{i}] = {ideal + lsb:.6e}"]
    control += [f"let mid = vector({count + 1})", f"let decision = vector({count + 1})", f"repeat {STEPS}", "  let mid = (low + high) / 2"]
    for i, k in enumerate(slices):
        control += [f"  alter vp{k} dc = {COMMON_MODE} + mid[{i}] / 2", f"  alter vn{k} dc = {COMMON_MODE} - mid[{i}] / 2"]
    control += ["  tran 5p 2.6n"]
    for i, k in enumerate(slices):
        control += [f"  let qv = v(t{k}) - v(tb{k})", f"  let decision[{i}] = qv[length(qv) - 1]",
                    f"  if decision[{i}] > 0", f"    let high[{i}] = mid[{i}]", "  else", f"    let low[{i}] = mid[{i}]", "  end"]
    control += ["  destroy all", "end", "let threshold = (low + high) / 2"]
    for i, k in enumerate(slices):
        control += [f"let found = threshold[{i}]", f"echo found {k} $&found"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["linearity", "offset"])
    arguments = parser.parse_args()

    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    fullscale, vdd = float(os.environ["SIGNOFF_FULLSCALE"]), float(os.environ["SIGNOFF_VDD"])
    lsb = measure.lsb_of(fullscale)
    slices = list(range(1, 16)) if arguments.figure == "linearity" else [8]

    # Build the split core from the committed tap map
    core, ports = split_core((ROOT / "cells" / "blotherm.spice").read_text(), slices)
    path = Path(folder) / f"{arguments.figure}.sp"
    path.write_text(deck(header, netlist, core, ports, slices, lsb, vdd))
    print(f"searching {len(slices)} thresholds, {STEPS} steps, fullscale {fullscale} V", flush=True)

    # Run the search
    log = Path(folder) / f"{arguments.figure}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", text):
        raise SystemExit(f"ngspice failed, see {log}")
    found = {int(k): float(value) for k, value in re.findall(r"(?m)^found (\d+) (\S+)\s*$", text)}
    if sorted(found) != slices:
        raise SystemExit(f"thresholds found for {sorted(found)}, searched {slices}; see {log}")
    values = [found[k] for k in slices]
    resolution = 2 * lsb / 2 ** STEPS
    for k, value in zip(slices, values):
        edge = min(abs(value - (k - 8) * lsb - lsb), abs(value - (k - 8) * lsb + lsb))
        if edge < 2 * resolution:
            raise SystemExit(f"threshold {k} ran into the end of its search window, {value * 1e3:.3f} mV")
        print(f"threshold_{k}_mv = {value * 1e3:.4f}")

    # Report figures
    if arguments.figure == "offset":
        print(f"offset_mv = {values[0] * 1e3:.4f}")
        return
    dnl, inl, worst_dnl, worst_inl = measure.dnl_inl(values, lsb)
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"monotonic = {int(measure.is_monotonic(values))}")


if __name__ == "__main__":
    main()
