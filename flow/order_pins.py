#!/usr/bin/env python3
"""NAND input order by logic level."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cells_to_spice  # noqa: E402

# Pin A sits next to the output in the kit's NAND stacks and is the fastest
# input by 0.03 to 0.05 ns at ss_n40C_1v60, so the latest net goes there.
ORDERED = re.compile(r"^sky130_fd_sc_hd__nand[234]_\d+$")
INSTANCE = re.compile(r"^(\s*)(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(((?:[^()]|\([^()]*\))*)\)")


def levels(design):
    """Logic level of every net bit, 0 for ports and constants."""
    nets, drivers, cell_level = cells_to_spice.cell_levels(design)

    def net_level(bit):
        if bit is None or bit[0] == "const" or nets.find(bit) not in drivers:
            return 0
        return cell_level(drivers[nets.find(bit)])

    return net_level


def reorder(text, design):
    net_level = levels(design)
    instances = iter(design["instances"])
    moved = 0
    total = 0

    def rewrite(match):
        nonlocal moved, total
        indent, cell, label, body = match.groups()
        instance = next(instances)
        if instance["cell"] != cell:
            raise cells_to_spice.NetlistError(f"instance order differs at {label}")
        if not ORDERED.match(cell):
            return match.group(0)
        total += 1
        pins = PIN.findall(body)
        inputs = [(pin, net) for pin, net in pins if pin not in cells_to_spice.OUTPUT_PINS]
        names = sorted(pin for pin, _ in inputs)
        ranked = sorted(inputs, key=lambda entry: -net_level(instance["pins"][entry[0]]))
        if [pin for pin, _ in ranked] == names:
            return match.group(0)
        moved += 1
        connection = dict(zip(names, (net for _, net in ranked)))
        connection.update({pin: net for pin, net in pins if pin in cells_to_spice.OUTPUT_PINS})
        lines = [f"{indent}  .{pin}({connection[pin]})" for pin, _ in pins]
        return f"{indent}{cell} {label} (\n" + ",\n".join(lines) + f"\n{indent});"

    text = INSTANCE.sub(rewrite, text)
    return text, moved, total


def main():
    parser = argparse.ArgumentParser(description="Put the latest input of each NAND cell on its fastest pin.")
    parser.add_argument("netlist", help="synthesised netlist, rewritten in place")
    parser.add_argument("--top", default="encoder")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        design = cells_to_spice.parse_netlist(args.netlist, args.top)
        text, moved, total = reorder(text, design)
    except (OSError, cells_to_spice.NetlistError) as error:
        sys.exit(f"order_pins: {error}")

    lines = text.split("\n", 1)
    text = lines[0] + "\n// NAND inputs ordered by flow/order_pins.py.\n" + lines[1]
    with open(args.netlist, "w") as handle:
        handle.write(text)
    print(f"order_pins: {moved} of {total} NAND cells reordered, wrote {args.netlist}")


if __name__ == "__main__":
    main()
