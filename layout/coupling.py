#!/usr/bin/env python3
"""Input line coupling of the extracted slice, and the wiring capacitance of the extracted core."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells.blotherm_core import SLICES as CORE_SLICES, taps  # noqa: E402

INPUTS = ("VINP", "VINN")
NEIGHBOURS = ("NBIAS", "VDD", "VSS", "CLK")
# Slices on the input lines; the dummy slice takes its inputs from the ladder
SLICES = 15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class CouplingError(Exception):
    """Raised when the netlist cannot be read."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(text):
    """Logical lines of a SPICE netlist with their first line numbers, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CouplingError(f"line {number}: continuation with nothing before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])
    return joined


def read_capacitors(path):
    """Capacitance between each pair of nets, in farads, keyed by a sorted pair of upper-case names."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path} does not exist")
    pairs = {}
    nets = set()
    for number, line in statements(path.read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            nets.update(name.upper() for name in fields[2:])
            continue
        if fields[0].startswith("."):
            continue
        if fields[0][0] not in "cC":
            nets.update(name.upper() for name in fields[1:] if "=" not in name)
            continue

        # Capacitor: name, two nets, value
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: capacitor without two nets and a value: {line!r}")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: unreadable capacitance {fields[3]!r}") from None
        first, second = fields[1].upper(), fields[2].upper()
        nets.update((first, second))
        if first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs, nets


def coupling_table(pairs, nets):
    """Rows of (neighbour, VINP, VINN) in farads for each neighbour and the other input."""
    for net in INPUTS + NEIGHBOURS:
        if net not in nets:
            raise CouplingError(f"net {net} is not in the netlist")
    for net in INPUTS:
        if not any(net in key for key in pairs):
            raise CouplingError(f"{net} has no capacitance at all, so the netlist holds no extracted coupling")

    def between(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0)

    rows = [(net, between("VINP", net), between("VINN", net)) for net in NEIGHBOURS]
    other = between("VINP", "VINN")
    rows.append(("other input", other, other))
    return rows


# Wire loads that cells/blotherm.spice and cells/clock_tree.spice held before the core was drawn, in farads
ESTIMATE_TAP_WIRE = 8e-15
ESTIMATE_INPUT = 40e-15
ESTIMATE_TRUNK = 25e-15
ESTIMATE_LEAF = 6e-15


def total(pairs, net):
    """All wiring capacitance of one net, to every other net."""
    return sum(value for key, value in pairs.items() if net in key)


def core_report(pairs, nets):
    """Wiring capacitance of the drawn core's tap wires, inputs and clock beside the estimates they replace."""
    wires = {}
    for k in range(CORE_SLICES):
        for n in taps(k):
            wires[n] = wires.get(n, 0) + 1
    wires[16] += 1  # the dummy's inputs
    for net in [f"LAD{n}" for n in wires] + ["VINP", "VINN", "CLK"] + [f"BRANCH{g}" for g in range(4)]:
        if net not in nets:
            raise CouplingError(f"net {net} is not in the netlist")
    lines = ["tap wires: wiring capacitance of each tapped ladder node, all its tap wires and its share of the ladder line",
             f"{'node':<8}{'wires':>6}{'extracted fF':>14}{'per wire fF':>13}{'estimate fF':>13}"]
    for n in sorted(wires):
        value = total(pairs, f"LAD{n}")
        lines.append(f"{'LAD' + str(n):<8}{wires[n]:>6}{value * 1e15:>14.2f}{value / wires[n] * 1e15:>13.2f}"
                     f"{ESTIMATE_TAP_WIRE * wires[n] * 1e15:>13.2f}")
    ladder = [f"LAD{n}" for n in wires]
    key, value = max(((key, value) for key, value in pairs.items() if key[0] in ladder and key[1] in ladder),
                     key=lambda item: item[1], default=(("none", "none"), 0.0))
    lines.append(f"largest coupling between two tapped nodes: {key[0]}-{key[1]} {value * 1e15:.3f} fF")
    lines.append(f"tap_wire_max_ff = {max(total(pairs, net) / wires[int(net[3:])] for net in ladder) * 1e15:.3f}")
    lines.append("inputs: wiring capacitance of each side")
    for net in INPUTS:
        lines.append(f"{net:<8}{total(pairs, net) * 1e15:>10.2f} fF extracted, {ESTIMATE_INPUT * 1e15:.2f} fF estimated")
    lines.append("clock: wiring capacitance of the pin and each branch's latch clocks")
    lines.append(f"{'CLK':<8}{total(pairs, 'CLK') * 1e15:>10.2f} fF extracted")
    for g in range(4):
        lines.append(f"{'BRANCH' + str(g):<8}{total(pairs, f'BRANCH{g}') * 1e15:>10.2f} fF extracted, "
                     f"{4 * ESTIMATE_LEAF * 1e15:.2f} fF of leaf wires estimated")
    return "\n".join(lines)


def report(rows, slices):
    lines = [f"{'neighbour':<12}{'VINP fF':>10}{'VINN fF':>10}{'VINP-VINN':>12}{f'x{slices} fF':>10}"]
    for name, positive, negative in rows:
        imbalance = (positive - negative) * 1e15
        lines.append(f"{name:<12}{positive * 1e15:>10.3f}{negative * 1e15:>10.3f}{imbalance:>+12.3f}"
                     f"{imbalance * slices:>+10.2f}")

    # Worst imbalance, the first of equal magnitude
    name, positive, negative = max(rows, key=lambda row: abs(row[1] - row[2]))
    worst = (positive - negative) * 1e15
    lines.append(f"worst imbalance {name}: {worst:+.3f} fF per slice, {worst * slices:+.2f} fF over {slices} slices")
    lines.append(f"imbalance_ff = {worst:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/slice.spice")
    parser.add_argument("--slices", type=int, default=SLICES)
    parser.add_argument("--core", action="store_true", help="the netlist is the extracted core, build/extracted/blotherm.spice")
    args = parser.parse_args(argv)
    try:
        print(f"coupling: reading {args.netlist}")
        pairs, nets = read_capacitors(args.netlist)
        print(core_report(pairs, nets) if args.core else report(coupling_table(pairs, nets), args.slices))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
