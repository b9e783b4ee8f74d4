#!/usr/bin/env python3
"""Gate netlist to SPICE."""

import argparse
import os
import re
import sys
from collections import defaultdict

POWER_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-F_xXzZ]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text near {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
        position = match.end()


def constant_bits(literal):
    if "'" not in literal:
        value, width = int(literal), 32
    else:
        width_text, rest = literal.split("'", 1)
        rest = rest.lstrip("sS")
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[rest[0].lower()]
        digits = rest[1:].replace("_", "")
        if re.search(r"[xXzZ]", digits):
            raise NetlistError(f"undefined constant {literal}")
        value = int(digits, base)
        width = int(width_text) if width_text else 32
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


class Parser:
    """Reads the flat structural Verilog that Yosys writes."""

    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        token = self.tokens[self.index]
        if expected is not None and token[1] != expected:
            raise NetlistError(f"expected {expected!r}, found {token[1]!r}")
        self.index += 1
        return token

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or "'" in value:
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)

    def range_(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.integer()
        self.take(":")
        lsb = self.integer()
        self.take("]")
        return msb, lsb

    def module(self, top):
        while self.peek()[0] is not None:
            if self.peek()[1] == "module":
                self.take()
                name = self.name()
                if name == top:
                    return self.module_body(name)
            else:
                self.take()
        raise NetlistError(f"module {top} not found")

    def module_body(self, name):
        design = {"name": name, "ports": [], "directions": {}, "widths": {},
                  "instances": [], "assigns": []}
        self.take("(")
        while self.peek()[1] != ")":
            design["ports"].append(self.name())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while True:
            kind, value = self.peek()
            if value == "endmodule":
                self.take()
                return design
            if value in ("input", "output", "inout", "wire"):
                self.take()
                bits = self.range_()
                names = [self.name()]
                while self.peek()[1] == ",":
                    self.take(",")
                    names.append(self.name())
                self.take(";")
                for net in names:
                    if value != "wire":
                        design["directions"][net] = value
                    design["widths"][net] = bits
            elif value == "assign":
                self.take()
                left = self.expression(design)
                self.take("=")
                right = self.expression(design)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError("assign with unequal widths")
                design["assigns"].extend(zip(left, right))
            elif kind == "name":
                design["instances"].append(self.instance(design))
            else:
                raise NetlistError(f"unexpected {value!r} in module {name}")

    def instance(self, design):
        cell = self.name()
        label = self.name()
        pins = {}
        self.take("(")
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression(design)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"{label}.{pin} is wider than one bit")
            pins[pin] = bits[0] if bits else None
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": label, "pins": pins}

    def expression(self, design):
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = self.expression(design)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression(design)
            self.take("}")
            return bits
        if kind == "number":
            self.take()
            return constant_bits(value)
        net = self.name()
        width = design["widths"].get(net)
        if self.peek()[1] == "[":
            self.take("[")
            first = self.integer()
            if self.peek()[1] == ":":
                self.take(":")
                last = self.integer()
                self.take("]")
                step = -1 if first >= last else 1
                return [("net", net, i) for i in range(first, last + step, step)]
            self.take("]")
            return [("net", net, first)]
        if width is None:
            return [("net", net, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [("net", net, i) for i in range(msb, lsb + step, step)]


def parse_netlist(path, top="encoder"):
    with open(path) as handle:
        return Parser(tokenize(handle.read())).module(top)


def read_kit_pins(path):
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                pins[current] += [word for word in line[1:].split() if "=" not in word]
                continue
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [word for word in words[2:] if "=" not in word]
            else:
                current = None
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def port_bits(design):
    bits = []
    for port in design["ports"]:
        width = design["widths"].get(port)
        if width is None:
            bits.append((port, None))
        else:
            low, high = sorted(width)
            bits += [(port, i) for i in range(low, high + 1)]
    return bits


def spice_port(bit):
    net, index = bit
    return net.upper() if index is None else f"{net.upper()}{index}"


class Nets:
    """Joins the bits that assigns connect and names each net once."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(design, kit_pins, subckt):
    nets = Nets()
    for left, right in design["assigns"]:
        nets.join(left, right)

    # Group the bits of each net
    members = defaultdict(list)
    for bit in list(nets.parent):
        members[nets.find(bit)].append(bit)

    ports = port_bits(design)
    port_keys = {("net", net, index): (net, index) for net, index in ports}
    names = {}
    tie_outputs = []
    for group in members.values():
        constants = {bit[1] for bit in group if bit[0] == "const"}
        in_ports = [bit for bit in group if bit in port_keys]
        if len(constants) > 1:
            raise NetlistError("a net is tied to both 0 and 1")
        if len(in_ports) > 1:
            raise NetlistError(f"ports {[spice_port(port_keys[b]) for b in in_ports]} are shorted together")
        if in_ports:
            name = spice_port(port_keys[in_ports[0]])
            if constants:
                direction = design["directions"][in_ports[0][1]]
                if direction != "output":
                    raise NetlistError(f"input {name} is tied to a constant")
                tie_outputs.append((name, constants.pop()))
        elif constants:
            name = "VDD" if constants.pop() else "VSS"
        else:
            continue
        for bit in group:
            names[bit] = name

    taken = {spice_port(bit).upper() for bit in ports} | {"VDD", "VSS"}

    def net_name(bit):
        if bit[0] == "const":
            return "VDD" if bit[1] else "VSS"
        bit = nets.find(bit)
        if bit in names:
            return names[bit]
        if bit in port_keys:
            return spice_port(port_keys[bit])
        base = bit[1] if bit[2] is None else f"{bit[1]}_{bit[2]}"
        base = re.sub(r"[^A-Za-z0-9_]+", "_", base).strip("_") or "net"
        if base[0].isdigit():
            base = f"n{base}"
        candidate, suffix = base, 1
        while candidate.upper() in taken:
            suffix += 1
            candidate = f"{base}_{suffix}"
        taken.add(candidate.upper())
        names[bit] = candidate
        return candidate

    lines = []
    labels = set()
    for instance in design["instances"]:
        cell = instance["cell"]
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} has no SPICE model in the kit")
        label = re.sub(r"[^A-Za-z0-9_]+", "_", instance["name"]).strip("_") or "cell"
        while label.upper() in labels:
            label += "_"
        labels.add(label.upper())
        connections = []
        for pin in kit_pins[cell]:
            if pin in POWER_NETS:
                connections.append(POWER_NETS[pin])
                continue
            if pin not in instance["pins"]:
                raise NetlistError(f"{instance['name']} ({cell}) leaves pin {pin} out")
            bit = instance["pins"][pin]
            if bit is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"input {pin} of {instance['name']} is unconnected")
                connections.append(f"nc_{label}_{pin}")
            else:
                connections.append(net_name(bit))
        extra = set(instance["pins"]) - set(kit_pins[cell])
        if extra:
            raise NetlistError(f"{instance['name']} ({cell}) has unknown pins {sorted(extra)}")
        lines.append(f"X{label} {' '.join(connections)} {cell}")

    # Drive outputs that are constant from their own tie cell
    for index, (name, value) in enumerate(tie_outputs):
        pins = {"HI": name if value else f"nc_tie{index}_HI",
                "LO": f"nc_tie{index}_LO" if value else name}
        connections = [POWER_NETS.get(pin) or pins[pin] for pin in kit_pins[TIE_CELL]]
        lines.append(f"Xtie{index} {' '.join(connections)} {TIE_CELL}")

    header = " ".join(spice_port(bit) for bit in ports)
    return [f".subckt {subckt} {header} VDD VSS"] + lines + [f".ends {subckt}"]


def cell_levels(design):
    """The joined nets, the cell driving each net, and a function that gives a cell's logic level.

    A cell fed only by ports and constants is at level 1.
    """
    nets = Nets()
    for left, right in design["assigns"]:
        nets.join(left, right)
    drivers = {}
    for instance in design["instances"]:
        for pin, bit in instance["pins"].items():
            if pin in OUTPUT_PINS and bit is not None:
                drivers[nets.find(bit)] = instance
    depth = {}

    def level(instance, trail=()):
        name = instance["name"]
        if name in depth:
            return depth[name]
        if name in trail:
            raise NetlistError(f"combinational loop through {name}")
        best = 0
        for pin, bit in instance["pins"].items():
            if pin in OUTPUT_PINS or bit is None or bit[0] == "const":
                continue
            driver = drivers.get(nets.find(bit))
            if driver is not None:
                best = max(best, level(driver, trail + (name,)))
        depth[name] = best + 1
        return depth[name]

    return nets, drivers, level


def logic_depth(design):
    """Largest number of cells on any path from an input to an output."""
    _, _, level = cell_levels(design)
    return max((level(instance) for instance in design["instances"]), default=0)


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="encoder")
    parser.add_argument("--subckt", default="encoder_cells")
    parser.add_argument("--kit-spice", default=None,
                        help="kit cell SPICE file, by default the one under $PDK_ROOT")
    args = parser.parse_args()

    kit = args.kit_spice
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("cells_to_spice: PDK_ROOT is not set")
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "spice", "sky130_fd_sc_hd.spice")
    try:
        kit_pins = read_kit_pins(kit)
        design = parse_netlist(args.netlist, args.top)
        lines = convert(design, kit_pins, args.subckt)
        depth = logic_depth(design)
    except (OSError, NetlistError) as error:
        sys.exit(f"cells_to_spice: {error}")

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    source = os.path.abspath(args.netlist)
    if source.startswith(root + os.sep):
        source = os.path.relpath(source, root)
    with open(args.output, "w") as handle:
        handle.write(f"* Generated by flow/cells_to_spice.py from {source}. Do not edit.\n")
        handle.write("* Kit cells are not included here.\n")
        handle.write("\n".join(lines) + "\n")
    print(f"cells_to_spice: {len(design['instances'])} cells, logic depth {depth}, wrote {args.output}")


if __name__ == "__main__":
    main()
