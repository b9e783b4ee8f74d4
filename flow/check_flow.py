#!/usr/bin/env python3
"""Routed encoder checks."""

import argparse
import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "encoder", "base")
SDC = os.path.join(ROOT, "flow", "orfs", "constraint.sdc")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import encoder_delay  # noqa: E402
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"

# A virtual clock has no network to propagate, which OpenSTA warns about once per session
KNOWN_WARNINGS = re.compile(r"virtual clock \S+ can not be propagated")

STA_SCRIPT = """\
if {[catch {
  read_liberty {%(liberty)s}
  read_verilog {%(netlist)s}
  link_design encoder
  read_sdc {%(sdc)s}
%(parasitics)s  set_timing_derate -late %(late)s
  set_timing_derate -early %(early)s
  foreach port [all_outputs] {
    set name [get_full_name $port]
    foreach delay {max min} {
      puts "@path $name $delay"
      report_checks -path_delay $delay -to $port -digits 4 -fields {slew cap}
      puts "@end"
    }
  }
} message]} {
  puts "@error $message"
  exit 1
}
exit 0
"""


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path) as handle:
        return handle.read()


def read_metrics(path, keys):
    """Integer metrics of one stage from the flow's JSON log."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{os.path.basename(path)} is not JSON: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != int(value) or value < 0:
            raise FlowError(f"{os.path.basename(path)} has no count {key} (found {value!r})")
        values[key] = int(value)
    return values


def route_drc(reports, logs):
    """Detailed routing violations, from the DRC report and the route metrics, which must agree."""
    text = read_text(os.path.join(reports, "5_route_drc.rpt"))
    listed = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not listed:
        raise FlowError("5_route_drc.rpt holds text but no violation")
    count = read_metrics(os.path.join(logs, "5_2_route.json"),
                         ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if count != listed:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics {count}")
    return count


def antennas(reports, logs):
    """Antenna nets and pins after routing. The report is empty exactly when nothing violates."""
    text = read_text(os.path.join(reports, "drt_antennas.log"))
    keys = ["detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins"]
    counts = read_metrics(os.path.join(logs, "5_2_route.json"), keys)
    nets, pins = (counts[key] for key in keys)
    if bool(text.strip()) != bool(nets or pins):
        raise FlowError(f"drt_antennas.log disagrees with the route metrics ({nets} nets, {pins} pins)")
    return nets, pins


def design_rules(reports, logs):
    """Slew, capacitance and fanout violators of the final report, which must agree with its metrics."""
    text = read_text(os.path.join(reports, "6_finish.rpt"))
    section = re.search(r"report_check_types -max_slew -max_cap -max_fanout -violators\n-+\n(.*?)\n=+\n",
                        text, re.S)
    if section is None:
        raise FlowError("6_finish.rpt has no report_check_types section")
    keys = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
    counts = read_metrics(os.path.join(logs, "6_report.json"), keys)
    if bool(section.group(1).strip()) != bool(sum(counts.values())):
        raise FlowError("the violators of 6_finish.rpt disagree with the final metrics")
    return [counts[key] for key in keys]


def layout_drc(reports):
    """Items of KLayout's DRC of the final GDS."""
    path = os.path.join(reports, "6_drc.lyrdb")
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"6_drc.lyrdb is not a report database: {error}")
    items = database.find("items")
    if database.tag != "report-database" or items is None or database.find("categories") is None:
        raise FlowError("6_drc.lyrdb has no categories or items")
    return len(items.findall("item"))


def violations(work=WORK):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    nets, pins = antennas(reports, logs)
    slew, capacitance, fanout = design_rules(reports, logs)
    return {"route_drc": route_drc(reports, logs), "antenna_nets": nets, "antenna_pins": pins,
            "max_slew": slew, "max_capacitance": capacitance, "max_fanout": fanout,
            "layout_drc": layout_drc(reports)}


def run_sta(liberty, netlist, spef, sdc, folder):
    script = STA_SCRIPT % {"liberty": liberty, "netlist": netlist, "sdc": sdc,
                           "parasitics": encoder_delay.PARASITICS % spef,
                           "late": encoder_delay.LATE_DERATE, "early": encoder_delay.EARLY_DERATE}
    try:
        result = encoder_delay.run_script(script, folder)
    except FileNotFoundError:
        raise FlowError("sta (OpenSTA) is not on PATH")
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines()
                if line.startswith("@error") or re.match(r"\s*(Error|Warning)\b", line)]
    problems = [line for line in problems if not KNOWN_WARNINGS.search(line)]
    if result.returncode != 0 or problems:
        raise FlowError("sta failed: " + ("; ".join(problems) or f"exit code {result.returncode}"))
    return result.stdout


def parse_slacks(text):
    """Setup and hold slack of every output, and the report of each path."""
    slacks = {}
    reports = {}
    unannotated = None
    section = None
    lines = []
    for line in text.splitlines():
        if line.startswith("@annotation"):
            section, unannotated = "annotation", []
            continue
        if line.startswith("@path "):
            _, port, delay = line.split()
            section, lines = (port, delay), []
            continue
        if line.startswith("@end"):
            if section not in (None, "annotation"):
                slack = [float(match) for entry in lines
                         for match in re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", entry)]
                if len(slack) != 1:
                    raise FlowError(f"no slack for {section[0]} ({section[1]})")
                slacks[section] = slack[0]
                reports[section] = "\n".join(lines).strip("\n")
            section = None
            continue
        if section == "annotation":
            match = re.match(r"Found (\d+) (?:partially )?unannotated drivers\.", line)
            if match:
                unannotated.append(int(match.group(1)))
        elif section is not None:
            lines.append(line)
    if unannotated is None or len(unannotated) != 2:
        raise FlowError("no parasitic annotation report from sta")
    if sum(unannotated):
        raise FlowError(f"the SPEF leaves {sum(unannotated)} drivers without parasitics")
    if not slacks:
        raise FlowError("no constrained output in the sta report")
    return slacks, reports


def worst(corner_slacks, delay):
    """Worst slack of one check over every corner and output, with where it is."""
    entries = [(slack, corner, port) for corner, slacks in corner_slacks.items()
               for (port, kind), slack in slacks.items() if kind == delay]
    if not entries:
        raise FlowError(f"no {delay} path in any corner")
    return min(entries)


def timing(work=WORK, sdc=SDC, libraries=None, folder=None):
    """Slacks at each corner, and the path reports, from OpenSTA of the routed netlist with its SPEF."""
    results = os.path.join(work, "results", STAGE)
    netlist = os.path.join(results, "6_final.v")
    spef = os.path.join(results, "6_final.spef")
    if libraries is None:
        if "PDK_ROOT" not in os.environ:
            raise FlowError("PDK_ROOT is not set")
        folder_of_libs = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        libraries = {corner: os.path.join(folder_of_libs, f"sky130_fd_sc_hd__{name}.lib")
                     for corner, name in CORNERS.items()}
    for path in [netlist, spef, sdc] + list(libraries.values()):
        read_text(path)
    corner_slacks, corner_reports = {}, {}
    for corner, liberty in libraries.items():
        text = run_sta(liberty, netlist, spef, os.path.abspath(sdc), folder or tempfile.gettempdir())
        corner_slacks[corner], corner_reports[corner] = parse_slacks(text)
        outputs = sorted({port for port, _ in corner_slacks[corner]})
        kinds = {kind for _, kind in corner_slacks[corner]}
        if len(outputs) < 1 or kinds != {"max", "min"} or len(corner_slacks[corner]) != 2 * len(outputs):
            raise FlowError(f"{corner}: an output lacks a setup or a hold path")
    return corner_slacks, corner_reports


def main():
    parser = argparse.ArgumentParser(description="Violations and slack of the routed encoder.")
    parser.add_argument("--work", default=WORK, help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args()

    try:
        print("check_flow: reading the flow's route, antenna, final and DRC reports", flush=True)
        counts = violations(args.work)
        for name, count in counts.items():
            print(f"{name} = {count}")
        print(f"violations = {sum(counts.values())}")

        print(f"check_flow: OpenSTA of the routed netlist with its SPEF, derate {encoder_delay.LATE_DERATE}/{encoder_delay.EARLY_DERATE}",
              flush=True)
        corner_slacks, corner_reports = timing(args.work, folder=os.environ.get("SIGNOFF_DIR"))
        for corner, slacks in corner_slacks.items():
            setup = min(slack for (_, kind), slack in slacks.items() if kind == "max")
            hold = min(slack for (_, kind), slack in slacks.items() if kind == "min")
            print(f"check_flow: {corner} ({CORNERS.get(corner, corner)}) setup {setup:.4f} ns, hold {hold:.4f} ns")
        setup = worst(corner_slacks, "max")
        hold = worst(corner_slacks, "min")
    except FlowError as error:
        sys.exit(f"check_flow: {error}")

    for label, (slack, corner, port) in (("setup", setup), ("hold", hold)):
        print(f"check_flow: worst {label} path, {corner} corner, to {port}")
        print(corner_reports[corner][(port, "max" if label == "setup" else "min")])
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")


if __name__ == "__main__":
    main()
