#!/usr/bin/env python3
"""Encoder delay from OpenSTA."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUTED = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "encoder", "base")
CORNERS = {
    "tt": "tt_025C_1v80",
    "ss_cold": "ss_n40C_1v60",
    "ff_hot": "ff_n40C_1v95",
    # crossings of design/crossings.toml, which move no passive inside the cells
    # The kit has no ff library at 1.62 V. ff_hot_1v62 takes the one at 1.56 V, which is 12% slower than the one
    # at 1.65 V, while temperature moves the ff libraries by 1% at that supply.
    "ff_hot_1v62": "ff_n40C_1v56",
    "ss_cold_passives_low": "ss_n40C_1v60",
    "ff_hot_passives_high": "ff_n40C_1v95",
}
NUMBER = r"\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
LOAD_PF = 0.020
LATE_DERATE = 1.05
EARLY_DERATE = 0.95

STA_SCRIPT = """\
if {[catch {
  read_liberty {%(liberty)s}
  read_verilog {%(netlist)s}
  link_design %(top)s
%(parasitics)s  set_cmd_units -time ns -capacitance pF
  set_load %(load)s [all_outputs]
  set_input_transition %(slew)s [all_inputs]
  set_timing_derate -late %(late)s
  set_timing_derate -early %(early)s
  foreach port [get_ports -quiet *] {
    set name [get_full_name $port]
    if {[get_property $port direction] == "input"} {
      puts "@input_net $name"
      report_net -digits 6 $name
    }
  }
  foreach port [all_outputs] {
    set name [get_full_name $port]
    foreach edge {rise fall} {
      puts "@path $name $edge"
      report_checks -path_delay max -unconstrained -${edge}_to $port -digits 4 -fields {slew cap fanout}
      puts "@end"
    }
  }
} message]} {
  puts "@error $message"
  exit 1
}
exit 0
"""


# Stop on any net that the SPEF leaves out, which would be timed with no wire at all
PARASITICS = """\
  read_spef {%s}
  puts "@annotation"
  report_parasitic_annotation
  puts "@end"
"""


class DelayError(Exception):
    pass


def run_script(script, folder=None):
    """Run an OpenSTA script on one thread from a temporary file, and return the finished process."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=folder, delete=False) as handle:
        handle.write(script)
        script_path = handle.name
    try:
        return subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script_path],
                              capture_output=True, text=True)
    finally:
        os.unlink(script_path)


def run_sta(liberty, netlist, top, slew, spef=None):
    script = STA_SCRIPT % {
        "liberty": liberty, "netlist": netlist, "top": top, "load": LOAD_PF,
        "slew": slew, "late": LATE_DERATE, "early": EARLY_DERATE,
        "parasitics": PARASITICS % spef if spef else "",
    }
    try:
        result = run_script(script)
    except FileNotFoundError:
        raise DelayError("sta (OpenSTA) is not on PATH")
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines()
              if line.startswith("@error") or re.match(r"\s*Error\b", line)]
    if result.returncode != 0 or errors:
        raise DelayError("sta failed: " + ("; ".join(errors) or f"exit code {result.returncode}"))
    return result.stdout


def parse_report(text):
    """Split the sta output into input net capacitances, output arrivals and unannotated drivers."""
    capacitance = {}
    arrivals = {}
    reports = {}
    unannotated = None
    net = None
    path = None
    lines = []
    annotation = False
    for line in text.splitlines():
        if line.startswith("@annotation"):
            annotation, unannotated = True, []
            continue
        if annotation:
            if line.startswith("@end"):
                annotation = False
            else:
                match = re.match(r"Found (\d+) (?:partially )?unannotated drivers\.", line)
                if match:
                    unannotated.append(int(match.group(1)))
            continue
        if line.startswith("@input_net "):
            net = line.split(None, 1)[1]
            continue
        if line.startswith("@path "):
            _, port, edge = line.split()
            path, lines = (port, edge), []
            continue
        if line.startswith("@end"):
            arrival = None
            for entry in lines:
                match = re.match(r"\s*(-?\d+\.\d+)\s+data arrival time", entry)
                if match:
                    arrival = float(match.group(1))
            if arrival is None:
                raise DelayError(f"no arrival time for {path[0]} {path[1]}")
            arrivals[path] = arrival
            reports[path] = "\n".join(lines).strip("\n")
            path = None
            continue
        if path is not None:
            lines.append(line)
        elif net is not None:
            match = re.match(rf"\s*Pin capacitance:\s*({NUMBER})(?:-({NUMBER}))?\s*$", line)
            if match:
                values = [float(value) for value in match.groups() if value is not None]
                capacitance[net] = max(values)
                net = None
    return capacitance, arrivals, reports, unannotated


def measure(corner, netlist, slew, top="encoder", spef=None):
    if corner not in CORNERS:
        raise DelayError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if slew <= 0:
        raise DelayError("input slew must be positive")
    if "PDK_ROOT" not in os.environ:
        raise DelayError("PDK_ROOT is not set")
    liberty = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                           f"sky130_fd_sc_hd__{CORNERS[corner]}.lib")
    for path in (liberty, netlist) + ((spef,) if spef else ()):
        if not os.path.isfile(path):
            raise DelayError(f"{path} not found")
    capacitance, arrivals, reports, unannotated = parse_report(
        run_sta(liberty, os.path.abspath(netlist), top, slew, spef and os.path.abspath(spef)))
    if spef and (unannotated is None or len(unannotated) != 2):
        raise DelayError("no parasitic annotation report from sta")
    if spef and sum(unannotated):
        raise DelayError(f"{os.path.basename(spef)} leaves {sum(unannotated)} drivers of {os.path.basename(netlist)} "
                         "without parasitics")
    if not arrivals:
        raise DelayError("no output arrivals in the sta report")
    if not capacitance:
        raise DelayError("no input capacitance in the sta report")
    return liberty, capacitance, arrivals, reports


def main():
    parser = argparse.ArgumentParser(description="Worst input-to-output delay of the encoder.")
    parser.add_argument("corner", help=", ".join(CORNERS))
    parser.add_argument("--slew", type=float, default=0.10, help="input transition in ns (0.10)")
    parser.add_argument("--netlist", help="gate netlist (default: the routed encoder with its own SPEF)")
    parser.add_argument("--spef", help="parasitics of --netlist (default: none)")
    parser.add_argument("--top", default="encoder")
    args = parser.parse_args()
    if args.netlist is None:
        if args.spef is not None:
            parser.error("--spef needs --netlist")
        args.netlist, args.spef = os.path.join(ROUTED, "6_final.v"), os.path.join(ROUTED, "6_final.spef")

    try:
        liberty, capacitance, arrivals, reports = measure(args.corner, args.netlist, args.slew, args.top, args.spef)
    except DelayError as error:
        sys.exit(f"encoder_delay: {error}")

    wires = f"parasitics from {os.path.relpath(args.spef, ROOT)}" if args.spef else "no wire parasitics"
    print(f"encoder_delay: {os.path.relpath(args.netlist, ROOT)}, {wires}")
    print(f"encoder_delay: corner {args.corner}, {os.path.basename(liberty)}, input slew {args.slew:g} ns, "
          f"load {LOAD_PF * 1000:.0f} fF, derate {LATE_DERATE}/{EARLY_DERATE}")
    ports = sorted({port for port, _ in arrivals})
    for port in ports:
        rise = arrivals.get((port, "rise"))
        fall = arrivals.get((port, "fall"))
        print(f"encoder_delay: {port} rise {rise:.4f} ns, fall {fall:.4f} ns")
    worst = max(arrivals, key=arrivals.get)
    widest = max(capacitance, key=capacitance.get)
    print(f"encoder_delay: worst path to {worst[0]} ({worst[1]})")
    print(reports[worst])
    print(f"encoder_delay_ns = {arrivals[worst]:.4f}")
    print(f"encoder_input_cap_ff = {capacitance[widest] * 1000:.2f}")
    print(f"encoder_delay: largest input load on {widest}")


if __name__ == "__main__":
    main()
