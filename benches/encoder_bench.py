#!/usr/bin/env python3
"""Encoder testbenches in Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "encoder.sv"
NETLIST = ROOT / "build" / "encoder" / "encoder_synth.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TIMEOUT = 600


class Bench:
    def __init__(self, top, summary, listed, figure, total):
        self.top = top
        self.source = CASES / f"{top}.sv"
        self.summary = re.compile(rf"^{top}: (\d+) {summary} in (\d+) \w+$", re.M)
        self.listed = f"{top}: {listed} "
        self.figure = figure
        self.total = total


BENCHES = {
    "logic": Bench("encoder_tb", "failures", "FAIL", "failures", "cases"),
    "reset": Bench("encoder_reset_tb", "unknown outputs", "UNKNOWN", "unknown_outputs", "checked_outputs"),
}


class BenchError(Exception):
    """The testbench could not run, or its output could not be read."""


def designs(rtl=RTL, netlist=NETLIST):
    """The RTL, and the synthesised netlist with the kit's functional cell models."""
    return {
        "rtl": ([rtl], ()),
        "netlist": ([netlist, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"],
                    ("FUNCTIONAL", "UNIT_DELAY=")),
    }


def parse(bench, text):
    """Count and total of the testbench's summary line, checked against the cases it listed."""
    summary = bench.summary.findall(text)
    if len(summary) != 1:
        raise BenchError(f"{bench.top} printed {len(summary)} summary lines, expected one")
    count, total = (int(value) for value in summary[0])
    listed = sum(1 for line in text.splitlines() if line.startswith(bench.listed))
    if listed != count:
        raise BenchError(f"{bench.top} counted {count} but listed {listed}")
    if total == 0:
        raise BenchError(f"{bench.top} checked nothing")
    return count, total


def simulate(bench, sources, defines, folder, label):
    """Compile and run one testbench on one design, and return its count and total."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in [bench.source, *sources]:
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")

    binary = Path(folder) / f"{bench.top}_{label}.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-s", bench.top,
               "-o", str(binary), str(bench.source), *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {label}:\n{compiled.stderr[-3000:]}")
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{error.cmd[0]} timed out after {TIMEOUT} s on {label}") from None

    # Relay the testbench's progress and listed cases
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench.top}:"):
            print(f"{label}: {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {label}:\n{result.stderr[-3000:]}")
    return parse(bench, result.stdout)


def run(name, folder, rtl=RTL, netlist=NETLIST):
    """Run a testbench on every design and return {design: (count, total)}."""
    bench = BENCHES[name]
    results = {}
    for label, (sources, defines) in designs(rtl, netlist).items():
        print(f"encoder_bench: {bench.top} on {label}", flush=True)
        results[label] = simulate(bench, sources, defines, folder, label)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args(argv)
    bench = BENCHES[arguments.bench]

    # Work in the run folder that signoff gives, or in a folder of our own
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="encoder_bench_") as scratch:
        try:
            results = run(arguments.bench, folder or scratch, arguments.rtl, arguments.netlist)
        except BenchError as error:
            print(f"encoder_bench: {error}", file=sys.stderr)
            return 1

    # Print the figures only once every design has run
    for label, (count, _) in results.items():
        print(f"{bench.figure}_{label} = {count}")
    print(f"{bench.total} = {sum(total for _, total in results.values())}")
    print(f"{bench.figure} = {sum(count for count, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
