#!/usr/bin/env python3
"""Threshold search of the comparator slices."""

import argparse
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.make_probes import encoder_input  # noqa: E402
from model import measure  # noqa: E402

COMMON_MODE = 1.20

# 10 steps across 3 LSB end within 55 uV of each threshold on the 0.6 V range (0.0015 LSB). The window
# reaches a threshold one LSB off, as a tap one node pair away would put it, with room for mismatch.
STEPS = 10
WINDOW = 1.5
OFFSET_SLICE = 8

# Input corners of each search step: preset below, test, preset above, test
PRESET_TIMES = ("0", "2.5n", "2.6n", "6.5n", "6.6n", "10.5n", "10.6n", "20n")

# Each preset lies this far beyond its test level. The references keep about 1% of an input step at the
# next edge at ss_cold, so a preset at the window's end biased the first steps by up to 0.5 mV. A preset
# 2 mV away forces its decision whenever the threshold is within 2 mV of the test level, which is when
# the previous decision matters, so only those steps count a failed preset.
PRESET_DISTANCE = 2e-3

# KLU takes the same time points as the default solver in the transients, about a fifth faster.
# It breaks .noise, so the noise deck goes without it.
SOLVER = ".options klu"


def defines(text, cell):
    """Whether a netlist holds the subcircuit of this cell."""
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", text) is not None


def extracted(text):
    """Whether a netlist holds the extracted core, which is flat, rather than the schematic core of slice instances."""
    return defines(text, "blotherm") and not re.search(r"(?im)^xslice\d+ ", text)


def core_text(netlist):
    """The core to split: the extracted core where the netlist holds it, or else the schematic core."""
    text = Path(netlist).read_text()
    return text if defines(text, "blotherm") else (ROOT / "cells" / "blotherm.spice").read_text()


def core_includes(netlist, cells=("slice", "ladder_segment", "clock_tree")):
    """Include lines of the netlist and of the schematic cells under the core that it lacks.

    Returns them and whether the slice is schematic. A core in the netlist comes with every cell under it.
    """
    text = Path(netlist).read_text()
    lines = [f'.include "{netlist}"']
    if defines(text, "blotherm"):
        return lines, not extracted(text)
    missing = [cell for cell in cells if not defines(text, cell)]
    return lines + [f'.include "{ROOT}/cells/{cell}.spice"' for cell in missing], "slice" in missing


@functools.lru_cache(maxsize=None)
def extracted_file(netlist):
    """Whether the netlist file holds the extracted core; a bench reads it once however many nets it names."""
    return extracted(Path(netlist).read_text())


def inner(netlist, path):
    """Name of a net inside the core instance xcore, given as xslice3.refp: hierarchical in the schematic
    core, flattened once extracted, where the layout comparison names it xslice3_refp."""
    return "xcore." + (path.replace(".", "_") if extracted_file(str(netlist)) else path)


def split_core(text, slices, keep_others=False):
    """The core subcircuit with its own differential input on each searched comparator.

    The other slices stay on the shared input where keep_others is set. Otherwise they are
    left out and keep only their ladder segments, so the ladder stays whole. The text is the
    schematic core or the extracted one.
    """
    body = re.search(r"(?ms)^\.subckt blotherm (.*?)$(.*?)^\.ends", text)
    if not body:
        raise SystemExit("the netlist holds no subcircuit blotherm")
    ports, lines = body[1].split(), body[2].split("\n")
    left_out = [] if keep_others else [k for k in range(1, 16) if k not in slices]
    if extracted(text):
        kept = split_extracted(lines, ports, slices, left_out)
    else:
        kept = split_schematic(lines, slices, left_out)
    if left_out:
        ports = [port for port in ports if not ((rail := re.fullmatch(r"TB?(\d+)", port)) and int(rail[1]) in left_out)]
    ports += [f"{side}{k}" for k in slices for side in ("VINP", "VINN")]
    return f".subckt blotherm_split {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends blotherm_split\n", ports


def split_schematic(lines, slices, left_out):
    """The schematic core's lines with the searched slices on their own inputs and the left-out ones reduced to their ladder."""
    kept = []
    for line in lines:
        match = re.match(r"(?i)x(slice(\d+)) (VINP) (VINN) (.*) slice$", line)
        if match and int(match[2]) in slices:
            index = int(match[2])
            line = f"x{match[1]} VINP{index} VINN{index} {match[5]} slice"
        elif match and left_out:
            nodes = match[5].split()
            line = f"xladder{match[2]} {nodes[4]} {nodes[5]} {nodes[6]} VSS ladder_segment"
        elif (wire := re.match(r"(?i)[rc]\w*?[a-z](\d+)_wire ", line)) and int(wire[1]) in left_out:
            continue
        kept.append(line)
    return kept


SUPPLIES = {"VDD", "VSS"}


def split_extracted(lines, ports, slices, left_out):
    """The extracted core's lines with the searched slices on their own inputs and the left-out ones reduced to their ladder.

    A device belongs to slice k where one of its nets is inside that slice (xslicek_...). The searched
    slices' input gates move to their own inputs; the input lines' wiring stays on the shared input.
    A left-out slice loses every device of its own, so only its ladder resistors stay; a wire capacitance
    to one of its nets is kept to ground, so that the kept nets see the capacitance that they had. Where a
    slice is left out, devices and capacitances on VDD and VSS alone are left out too: the decks that split
    the core hold both supplies on ideal sources.
    """
    def owner(net):
        match = re.match(r"(?i)xslice(\d+)_", net)
        return int(match[1]) if match else None

    devices, capacitors, others = [], [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx":
            model = next(i for i, field in enumerate(fields) if field.startswith("sky130_"))
            devices.append([fields[0], fields[1:model], fields[model:]])
        elif fields[0][0] in "Cc":
            capacitors.append(fields)
        else:
            others.append(line)

    kept_devices, moved = [], set()
    for name, nets, rest in devices:
        slices_of = {owner(net) for net in nets} - {None}
        # The decoupling gates and the tied dummies sit on the supplies alone, which the search decks drive
        # from ideal sources, so they move no node there. They stay where no slice is left out, so that such
        # a deck draws the same mismatch, device by device, as the whole core does.
        if slices_of & set(left_out) or (left_out and set(nets) <= SUPPLIES):
            continue
        for k in slices_of & set(slices):
            for side in ("VINP", "VINN"):
                if side in nets:
                    nets = [f"{side}{k}" if net == side else net for net in nets]
                    moved.add(k)
        kept_devices.append([name, nets, rest])
    if sorted(moved) != sorted(slices):
        raise SystemExit(f"the extracted core has no input devices of slices {sorted(set(slices) - moved)}")

    nets = {net for _, device_nets, _ in kept_devices for net in device_nets}
    nets |= {port for port in ports if not ((rail := re.fullmatch(r"TB?(\d+)", port)) and int(rail[1]) in left_out)}
    kept = others + [" ".join([name, *device_nets, *rest]) for name, device_nets, rest in kept_devices]
    for name, first, second, *value in capacitors:
        first, second = (net if net in nets else "VSS" for net in (first, second))
        if first != second and not (left_out and {first, second} <= SUPPLIES):
            kept.append(" ".join([name, first, second, *value]))
    return kept


def sources(vdd, lsb):
    """Supplies, references, bias, range and clock of a search deck."""
    return [
        "* supplies and references through their source impedances",
        f"vdd vdd 0 {vdd}",
        "vreft reft_source 0 1.50", "rreft reft_source vreft 10",
        "vrefb refb_source 0 0.90", "rrefb refb_source vrefb 10",
        "ibias vdd ibias 10u", "rbias_source vdd ibias 10meg",
        f"vrange range 0 {vdd if lsb < 0.05 else 0}",
        "* clock from 0.5 ns, 50 ps edges through 50 ohm",
        f"vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)", "rclk clk_source clk 50",
    ]


def circuit(netlist, core, ports, slices, lsb, vdd, unused=0.0):
    """The split core with its supplies, references, clock, encoder load and one input source a searched slice.

    The shared input, which the other slices see, sits at a differential level of unused.
    Returns the deck lines and whether the slice schematic had to be included.
    """
    nodes = {port: port.lower() for port in ports}
    nodes.update({"VDD": "vdd", "VSS": "0", "VINP": "vin_unused_p", "VINN": "vin_unused_n"})

    # The extracted core, or the slice, ladder segment and clock tree from the netlist where they are listed cells
    lines, schematic = core_includes(netlist)
    lines += [core] + sources(vdd, lsb) + [
        f"vin_unused_p vin_unused_p 0 {COMMON_MODE + unused / 2}", f"vin_unused_n vin_unused_n 0 {COMMON_MODE - unused / 2}",
    ]
    for k in slices:
        lines += [f"vp{k} vp_source{k} 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", f"rp{k} vp_source{k} vinp{k} 100",
                  f"vn{k} vn_source{k} 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})", f"rn{k} vn_source{k} vinn{k} 100"]
    lines.append("xcore " + " ".join(nodes[port] for port in ports) + " blotherm_split")

    # Load every rail with the encoder's pins
    load = encoder_input()
    lines += [f"c{port.lower()}_encoder {port.lower()} 0 {load}" for port in ports if re.fullmatch(r"TB?\d+", port)]
    return lines, schematic


def bisection_step(index, near, preset0="first", preset1="second"):
    """Control lines that count a failed preset and halve both intervals of one search, from its measured rails.

    A preset counts only once the interval is narrower than near, so that the preset must have decided.
    """
    # Compare with lt, because a bare < on a let line is read as input redirection and leaves near0 unset
    return [f"  let near0 = (high0[{index}] - low0[{index}]) lt {near}",
            f"  let near1 = (high1[{index}] - low1[{index}]) lt {near}",
            f"  if (near0 & ({preset0} > 0))", f"    let preset_miss[{index}] = preset_miss[{index}] + 1", "  end",
            f"  if (near1 & ({preset1} < 0))", f"    let preset_miss[{index}] = preset_miss[{index}] + 1", "  end",
            "  if after0 > 0", f"    let high0[{index}] = mid0[{index}]", "  else", f"    let low0[{index}] = mid0[{index}]", "  end",
            "  if after1 > 0", f"    let high1[{index}] = mid1[{index}]", "  else", f"    let low1[{index}] = mid1[{index}]", "  end"]


def search_control(slices, lsb, steps, window=WINDOW, probes=()):
    """Bisect every slice after each previous decision at once. Each step is one transient of four edges.

    Edges at 0.5 ns preset a 0, 4.5 ns test, 8.5 ns preset a 1 and 12.5 ns test. The probe lines run first.
    """
    count = len(slices)
    control = [".control", "set num_threads=1", *probes]
    for name in ("low0", "high0", "low1", "high1", "mid0", "mid1", "preset_miss"):
        control.append(f"let {name} = vector({count + 1})")
    for i, k in enumerate(slices):
        ideal = (k - 8) * lsb
        control += [f"let low0[{i}] = {ideal - window * lsb:.6e}", f"let high0[{i}] = {ideal + window * lsb:.6e}",
                    f"let low1[{i}] = {ideal - window * lsb:.6e}", f"let high1[{i}] = {ideal + window * lsb:.6e}"]
    control += ["let preset_miss = 0 * preset_miss", "let shape = vector(16)",
                f"repeat {steps}", "  let mid0 = (low0 + high0) / 2", "  let mid1 = (low1 + high1) / 2"]
    for i, k in enumerate(slices):
        control += [f"  let below = mid0[{i}] - {PRESET_DISTANCE}", f"  let above = mid1[{i}] + {PRESET_DISTANCE}"]
        for source, sign in ((f"vp{k}", "+"), (f"vn{k}", "-")):
            levels = ["below", "below", f"mid0[{i}]", f"mid0[{i}]", "above", "above", f"mid1[{i}]", f"mid1[{i}]"]
            for j, (time, level) in enumerate(zip(PRESET_TIMES, levels)):
                control += [f"  let shape[{2 * j}] = {time}", f"  let shape[{2 * j + 1}] = {COMMON_MODE} {sign} {level} / 2"]
            control.append(f"  alter @{source}[pwl] = shape")

    # A 20 ps print step leaves ngspice free to take longer steps between decisions.
    # It gave the same thresholds as 5 ps to within 1 uV at tt, three times faster.
    control += ["  tran 20p 14.5n"]
    for i, k in enumerate(slices):
        control.append(f"  let rails = v(t{k}) - v(tb{k})")
        for name, time in (("first", "4.4n"), ("after0", "6.4n"), ("second", "12.4n"), ("after1", "14.4n")):
            control.append(f"  meas tran {name} find rails at={time}")
        control += bisection_step(i, f"{2 * PRESET_DISTANCE}", "first", "second")
    control += ["  destroy all", "end"]
    for i, k in enumerate(slices):
        control += [f"let found = (low0[{i}] + high0[{i}]) / 2", f"echo after0 {k} $&found",
                    f"let found = (low1[{i}] + high1[{i}]) / 2", f"echo after1 {k} $&found",
                    f"let found = preset_miss[{i}]", f"echo preset_miss {k} $&found"]
    return control + [".endc", ".end"]


def start_ngspice(folder, name, text):
    """Write one deck in the bench's folder and start ngspice on it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    stream = open(log, "w")
    return log, stream, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)


def finish_ngspice(log, stream, process):
    """Wait for a started deck, and return its log, or stop if ngspice failed."""
    code = process.wait()
    stream.close()
    text = log.read_text(errors="replace")
    if code or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", text):
        raise SystemExit(f"ngspice failed, see {log}")
    return text


def run_ngspice(folder, name, text):
    """Run one deck in the bench's folder, and return its log."""
    return finish_ngspice(*start_ngspice(folder, name, text))


def read_thresholds(text, slices):
    """Thresholds after a 0 and after a 1 for each slice, and the slices whose presets failed, from the search log."""
    found = {}
    for previous in ("after0", "after1"):
        found[previous] = {int(k): float(value) for k, value in re.findall(rf"(?m)^{previous} (\d+) (\S+)\s*$", text)}
        if sorted(found[previous]) != slices:
            raise SystemExit(f"thresholds {previous} found for {sorted(found[previous])}, searched {slices}")
    misses = {int(k): float(value) for k, value in re.findall(r"(?m)^preset_miss (\d+) (\S+)\s*$", text)}
    if sorted(misses) != slices:
        raise SystemExit(f"preset checks found for {sorted(misses)}, searched {slices}")
    return [found["after0"][k] for k in slices], [found["after1"][k] for k in slices], [k for k in slices if misses[k]]


def search(slices, lsb, keep_others=False, unused=0.0, strict=True, steps=STEPS, window=WINDOW, probes=()):
    """Thresholds of the given slices after a 0 and after a 1, in differential volts, and what went wrong.

    A slice whose preset edges failed to force their decision, or whose threshold lies outside the window,
    stops the search where strict is set. Otherwise it is reported, and its thresholds are only the ends
    that the bisection reached. probes are control lines that the deck runs before its first step.
    """
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Split the extracted core, or the schematic one with its committed tap map
    core, ports = split_core(core_text(netlist), slices, keep_others)
    lines, schematic = circuit(netlist, core, ports, slices, lsb, vdd, unused)
    print(f"searching {len(slices)} thresholds after each previous decision, {steps} steps, "
          f"slice {'schematic' if schematic else 'from the netlist'}", flush=True)
    text = run_ngspice(folder, "search", "\n".join(["* comparator threshold search", f'.include "{header}"', SOLVER]
                                                    + lines + search_control(slices, lsb, steps, window, probes)) + "\n")
    after0, after1, missed = read_thresholds(text, slices)

    # Check the presets and the window
    problems = [f"a preset edge of slice {k} failed to force its decision" for k in missed]
    resolution = 2 * window * lsb / 2 ** steps
    for k, low, high in zip(slices, after0, after1):
        for value in (low, high):
            if window * lsb - abs(value - (k - 8) * lsb) < 2 * resolution:
                problems.append(f"threshold {k} ran into the end of its search window, {value * 1e3:.3f} mV")
    if problems and strict:
        raise SystemExit("; ".join(problems))
    return after0, after1, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["linearity", "offset"])
    parser.add_argument("--slice", type=int, default=OFFSET_SLICE, choices=range(1, 16),
                        help=f"comparator of the offset search ({OFFSET_SLICE})")
    arguments = parser.parse_args()
    lsb = measure.lsb_of(float(os.environ["SIGNOFF_FULLSCALE"]))
    slices = list(range(1, 16)) if arguments.figure == "linearity" else [arguments.slice]

    after0, after1, _ = search(slices, lsb)

    # Print each slice
    hysteresis = []
    for k, low, high in zip(slices, after0, after1):
        hysteresis.append(high - low)
        print(f"threshold_{k}_after0_mv = {low * 1e3:.4f}")
        print(f"threshold_{k}_after1_mv = {high * 1e3:.4f}")
        print(f"hysteresis_{k}_mv = {(high - low) * 1e3:.4f}")
    _, widest = measure.worst(hysteresis)
    print(f"hysteresis_mv = {abs(widest) * 1e3:.4f}")
    print(f"hysteresis_lsb = {abs(widest) / lsb:.5f}")

    # Judge the worse of the two previous decisions
    if arguments.figure == "offset":
        errors = [after0[0] - (arguments.slice - 8) * lsb, after1[0] - (arguments.slice - 8) * lsb]
        print(f"offset_after0_mv = {errors[0] * 1e3:.4f}")
        print(f"offset_after1_mv = {errors[1] * 1e3:.4f}")
        print(f"offset_mv = {measure.worst(errors)[1] * 1e3:.4f}")
        return
    results = [measure.dnl_inl(values, lsb) for values in (after0, after1)]
    for name, (_, _, worst_dnl, worst_inl) in zip(("after0", "after1"), results):
        print(f"dnl_{name}_lsb = {worst_dnl:.4f}")
        print(f"inl_{name}_lsb = {worst_inl:.4f}")
    print(f"dnl_lsb = {max(result[2] for result in results):.4f}")
    print(f"inl_lsb = {max(result[3] for result in results):.4f}")
    print(f"monotonic = {int(measure.is_monotonic(after0) and measure.is_monotonic(after1))}")

    # Run the model's block runs of this sample one after another, then convert the SNDR sine
    from benches import model_runs
    from model import blotherm
    parameters = model_runs.parameters(lsb, after0, after1, Path(os.environ["SIGNOFF_DIR"]).name)
    blotherm.report(parameters)


if __name__ == "__main__":
    main()
