#!/usr/bin/env python3
"""Encoder power against its switched charge."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CELLS = ROOT / "build" / "encoder" / "encoder_cells.spice"
PROBES = ROOT / "build" / "review" / "power_encoder_probes.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"

SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}
OUTPUT_LOAD = 20e-15
PERIOD = 4e-9
START = 10e-9 + PERIOD
STOP = START + 20 * PERIOD

# A rise is counted when a net passes 60% of VDD after it was last below 40%
LOW_LEVEL = 0.4
HIGH_LEVEL = 0.6

# Input slews at which the Liberty internal power is read, in ns; the middle one is the estimate
SLEWS_NS = (0.05, 0.1, 0.2)

# The ladder current is counted as drawn from VDD, as in the power bench
SUPPLIES = ["vdd", "i_vdd", "vdd_encoder", "i_vdd_encoder", "vdd_ladder", "i_vref"]


class Netlist:
    """The encoder's kit-cell subcircuit: ports, instances and nets."""

    def __init__(self, path):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: build the encoder first (make encoder)")
        self.ports = []
        self.instances = []
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                self.ports = fields[2:]
            elif fields[0][0] in "Xx":
                self.instances.append((fields[0], fields[-1], fields[1:-1]))
        if not self.ports or not self.instances:
            raise SystemExit(f"{path} holds no encoder subcircuit")
        pins = kit_pins()
        self.connections = []
        for name, cell, nodes in self.instances:
            if cell not in pins or len(pins[cell]) != len(nodes):
                raise SystemExit(f"{name}: {cell} does not match the kit's SPICE pins")
            self.connections.append((name, cell, dict(zip(pins[cell], nodes))))
        nets = []
        for _, _, connection in self.connections:
            nets += [node for pin, node in connection.items() if pin not in SUPPLY_PINS]
        self.nets = sorted(set(nets), key=lambda net: (net not in self.ports, natural(net)))

    def probe(self, net):
        """The deck's name of a net: ports are top-level nodes, the others sit inside xencoder."""
        return f"v({net.lower()})" if net in self.ports else f"v(xencoder.{net.lower()})"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def kit_pins():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


class Liberty:
    """Pin capacitances, internal power and leakage of the kit cells at tt."""

    def __init__(self, path, cells):
        text = path.read_text()
        self.cells = {}
        for cell in cells:
            match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
            if not match:
                raise SystemExit(f"{cell} not found in {path.name}")
            self.cells[cell] = self.parse_cell(block(text, match.end() - 1))

    @staticmethod
    def parse_cell(body):
        cell = {"inputs": {}, "outputs": {}, "leakage": None}
        leakage = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)", body)
        if leakage:
            cell["leakage"] = float(leakage.group(1)) * 1e-9
        for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            pin = block(body, match.end() - 1)
            direction = re.search(r'direction\s*:\s*"?(\w+)', pin).group(1)
            if direction == "input":
                capacitance = re.search(r"\bcapacitance\s*:\s*([-\d.eE+]+)", pin)
                cell["inputs"][match.group(1)] = float(capacitance.group(1)) * 1e-12
            elif direction == "output":
                cell["outputs"][match.group(1)] = internal_tables(pin)
        if cell["leakage"] is None or not cell["inputs"] or not cell["outputs"]:
            raise SystemExit("a cell of the Liberty lacks its leakage, inputs or outputs")
        return cell


def block(text, brace):
    """Text between the brace at index brace and its partner."""
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:index]
    raise SystemExit("unbalanced braces in the Liberty")


def internal_tables(pin):
    """Rise and fall energy tables of each arc of an output pin, in joules over (slew ns, load pF)."""
    arcs = []
    for match in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", pin):
        body = block(pin, match.end() - 1)
        tables = {}
        for kind in ("rise_power", "fall_power"):
            found = re.search(kind + r'\s*\([^)]*\)\s*\{', body)
            table = block(body, found.end() - 1)
            numbers = [[float(value) for value in re.findall(r"[-\d.eE+]+", group)]
                       for group in re.findall(r'"([^"]*)"', table)]
            slews, loads, values = numbers[0], numbers[1], numbers[2:]
            tables[kind] = (np.array(slews), np.array(loads), np.array(values) * 1e-12)
        arcs.append(tables)
    if not arcs:
        raise SystemExit("an output pin of the Liberty has no internal power")
    return arcs


def table_value(table, slew_ns, load_pf):
    slews, loads, values = table
    by_slew = np.array([np.interp(load_pf, loads, row) for row in values])
    return float(np.interp(slew_ns, slews, by_slew))


def write_probes(_arguments):
    netlist = Netlist(CELLS)
    probes = [netlist.probe(net) for net in netlist.nets]
    lines = ["* Encoder net probes of the power review deck, generated by benches/review/encoder_charge.py",
             f"* from {CELLS.relative_to(ROOT)}",
             ".control", "set num_threads=1",
             "save v(vdd) i(vdd) i(vdd_encoder) i(vreft) " + " ".join(probes),
             "tran 10p 96n",
             "wrdata power_supplies.txt v(vdd) i(vdd) v(vdd) i(vdd_encoder) v(vdd) i(vreft)",
             "wrdata power_encoder_nets.txt " + " ".join(probes),
             ".endc"]
    PROBES.parent.mkdir(parents=True, exist_ok=True)
    PROBES.write_text("\n".join(lines) + "\n")
    print(f"encoder_charge: wrote {PROBES.relative_to(ROOT)}, {len(probes)} nets")


def rises(wave, vdd):
    """Count passes from below LOW_LEVEL to above HIGH_LEVEL of VDD."""
    count = 0
    high = wave[0] > vdd / 2
    for value in wave:
        if high and value < LOW_LEVEL * vdd:
            high = False
        elif not high and value > HIGH_LEVEL * vdd:
            high = True
            count += 1
    return count


def window(time, wave):
    inside = (time >= START) & (time <= STOP)
    return wave[inside]


def supply_power(folder, names):
    data = measure.read_wrdata(folder / "power_supplies.txt", names)
    volts = [data[name] for name in names[0::2]]
    amps = [data[name] for name in names[1::2]]
    return data, measure.average_power(data["time"], volts, amps, START, STOP)


def charge(arguments):
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    if not (folder / "power_encoder_nets.txt").is_file():
        raise SystemExit(f"{folder / 'power_encoder_nets.txt'} is missing")
    netlist = Netlist(CELLS)
    cells = sorted({cell for _, cell, _ in netlist.connections})
    liberty = Liberty(LIBERTY, cells)

    # Supply power of the whole circuit and of the encoder's own source
    data, total = supply_power(folder, SUPPLIES)
    vdd = float(np.mean(window(data["time"], data["vdd"])))
    encoder_supply = measure.average_power(data["time"], data["vdd_encoder"], data["i_vdd_encoder"], START, STOP)
    print(f"power_mw = {total * 1e3:.4f}")
    print(f"encoder_supply_mw = {encoder_supply * 1e3:.4f}")

    # Capacitance of each net from the tt Liberty pins, plus the D loads
    capacitance = dict.fromkeys(netlist.nets, 0.0)
    driver = {}
    for name, cell, connection in netlist.connections:
        for pin, node in connection.items():
            if pin in liberty.cells[cell]["inputs"]:
                capacitance[node] += liberty.cells[cell]["inputs"][pin]
            elif pin in liberty.cells[cell]["outputs"]:
                driver[node] = (name, cell, pin)
    for net in netlist.nets:
        if re.fullmatch(r"D\d", net):
            capacitance[net] += OUTPUT_LOAD

    # Rises of every net over the 20 measured cycles
    waves = measure.read_wrdata(folder / "power_encoder_nets.txt", [net.lower() for net in netlist.nets])
    time = waves["time"]
    span = STOP - START
    rows = []
    for net in netlist.nets:
        wave = window(time, waves[net.lower()])
        count = rises(wave, vdd)
        swing = float(np.clip(np.diff(wave), 0, None).sum())
        rows.append((net, capacitance[net], count, swing))

    # Switched charge, each rise drawing C VDD from the supply
    rails = [row for row in rows if row[0] in netlist.ports and not row[0].startswith("D")]
    inner = [row for row in rows if row not in rails]
    rails_power = sum(c * n for _, c, n, _ in rails) * vdd * vdd / span
    inner_power = sum(c * n for _, c, n, _ in inner) * vdd * vdd / span
    swing_power = sum(c * s for _, c, _, s in rows) * vdd / span
    print(f"net_rises = {sum(row[2] for row in rows)}")
    print(f"rails_switched_mw = {rails_power * 1e3:.4f}")
    print(f"encoder_switched_mw = {inner_power * 1e3:.4f}")
    print(f"switched_mw = {(rails_power + inner_power) * 1e3:.4f}")
    print(f"swing_switched_mw = {swing_power * 1e3:.4f}")

    # Cell internal energy from the Liberty, a rise and a fall of each output per counted rise
    internal = []
    for slew in SLEWS_NS:
        energy = 0.0
        for net, load, count, _ in rows:
            if net not in driver:
                continue
            _, cell, pin = driver[net]
            arcs = liberty.cells[cell]["outputs"][pin]
            pair = np.mean([table_value(arc["rise_power"], slew, load * 1e12) +
                            table_value(arc["fall_power"], slew, load * 1e12) for arc in arcs])
            energy += count * pair
        internal.append(energy / span)
    leakage = sum(liberty.cells[cell]["leakage"] for _, cell, _ in netlist.connections)
    print(f"internal_mw = {internal[1] * 1e3:.4f}")
    print(f"internal_low_slew_mw = {internal[0] * 1e3:.4f}")
    print(f"internal_high_slew_mw = {internal[2] * 1e3:.4f}")
    print(f"leakage_nw = {leakage * 1e9:.3f}")
    print(f"estimate_mw = {(rails_power + inner_power + internal[1] + leakage) * 1e3:.4f}")
    print(f"encoder_estimate_mw = {(inner_power + internal[1] + leakage) * 1e3:.4f}")

    with open(folder / "encoder_nets.csv", "w", newline="") as stream:
        stream.write("# generated by benches/review/encoder_charge.py from power_encoder_nets.txt\n")
        writer = csv.writer(stream)
        writer.writerow(["net", "capacitance_ff", "rises", "upward_swing_v"])
        for net, load, count, swing in rows:
            writer.writerow([net, f"{load * 1e15:.3f}", count, f"{swing:.3f}"])


def compare(arguments):
    _, with_encoder = supply_power(Path(arguments.with_encoder), SUPPLIES)
    _, without = supply_power(Path(arguments.without_encoder), ["vdd", "i_vdd", "vdd_ladder", "i_vref"])
    print(f"power_with_encoder_mw = {with_encoder * 1e3:.4f}")
    print(f"power_without_encoder_mw = {without * 1e3:.4f}")
    print(f"difference_mw = {(with_encoder - without) * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("probes", help="write the probe file of the power_encoder_nets deck").set_defaults(run=write_probes)
    command = commands.add_parser("charge", help="switched charge of one run (the deck's post)")
    command.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    command.set_defaults(run=charge)
    command = commands.add_parser("compare", help="supply power with and without the encoder")
    command.add_argument("with_encoder", help="run folder of power_encoder_nets")
    command.add_argument("without_encoder", help="run folder of power_no_encoder")
    command.set_defaults(run=compare)
    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except measure.MeasureError as error:
        raise SystemExit(f"encoder_charge: {error}")


if __name__ == "__main__":
    main()
