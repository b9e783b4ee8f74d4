"""Tests of the routed encoder and its checks."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "encoder" / "base"
ROUTED = WORK / "results" / STAGE
RTL = ROOT / "rtl" / "encoder.sv"
CHECK_FLOW = ROOT / "flow" / "check_flow.py"
DELAY = ROOT / "flow" / "encoder_delay.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check_flow = load("check_flow", CHECK_FLOW)
cells_to_spice = load("cells_to_spice", ROOT / "flow" / "cells_to_spice.py")


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def need_flow():
    missing = [name for name in ("6_final.v", "6_final.spef") if not (ROUTED / name).is_file()]
    if missing:
        pytest.fail(f"build/flow lacks {', '.join(missing)}: run make flow")


# Report trees

ROUTE_VIOLATION = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer met1
"""

CHECK_TYPES = ("finish report_check_types -max_slew -max_cap -max_fanout -violators\n"
               "--------------------------------------------------------------------------\n"
               "{violators}\n"
               "==========================================================================\n"
               "finish max_slew_check_slack\n")

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <cells><cell><name>encoder</name></cell></cells>
 <items>{items}</items>
</report-database>
"""


def report_tree(folder, route=0, antenna=(0, 0), rules=(0, 0, 0), layout=0):
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(ROUTE_VIOLATION * route)
    (reports / "drt_antennas.log").write_text("Net: _12_\n  Pin: _07_/A\n" * antenna[0])
    violators = "\n".join(f"max slew violation {index}" for index in range(sum(rules)))
    (reports / "6_finish.rpt").write_text(CHECK_TYPES.format(violators=violators))
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items="<item><category>'m1.1'</category></item>" * layout))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route,
        "detailedroute__antenna__violating__nets": antenna[0],
        "detailedroute__antenna__violating__pins": antenna[1]}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": rules[0], "finish__timing__drv__max_cap": rules[1],
        "finish__timing__drv__max_fanout": rules[2]}))
    return reports, logs


def test_violations_clean(tmp_path):
    report_tree(tmp_path)
    counts = check_flow.violations(str(tmp_path))
    print(f"reports: {counts}")
    assert counts == {"route_drc": 0, "antenna_nets": 0, "antenna_pins": 0, "max_slew": 0,
                      "max_capacitance": 0, "max_fanout": 0, "layout_drc": 0}


def test_violations_counted(tmp_path):
    report_tree(tmp_path, route=3, antenna=(2, 5), rules=(1, 4, 0), layout=7)
    counts = check_flow.violations(str(tmp_path))
    print(f"reports: {counts}")
    assert counts == {"route_drc": 3, "antenna_nets": 2, "antenna_pins": 5, "max_slew": 1,
                      "max_capacitance": 4, "max_fanout": 0, "layout_drc": 7}


@pytest.mark.parametrize("file", ["reports/5_route_drc.rpt", "reports/drt_antennas.log", "reports/6_finish.rpt",
                                  "reports/6_drc.lyrdb", "logs/5_2_route.json", "logs/6_report.json"])
def test_violations_missing_report(tmp_path, file):
    report_tree(tmp_path)
    folder, name = file.split("/")
    (tmp_path / folder / STAGE / name).unlink()
    with pytest.raises(check_flow.FlowError, match="missing"):
        check_flow.violations(str(tmp_path))


@pytest.mark.parametrize("slip", ["route count", "route text", "antenna", "rules", "json", "metric", "lyrdb",
                                  "section"])
def test_violations_garbled(tmp_path, slip):
    reports, logs = report_tree(tmp_path, route=2)
    if slip == "route count":
        (logs / "5_2_route.json").write_text(json.dumps({
            "detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0,
            "detailedroute__antenna__violating__pins": 0}))
    elif slip == "route text":
        (reports / "5_route_drc.rpt").write_text("something else\n")
    elif slip == "antenna":
        (reports / "drt_antennas.log").write_text("Net: _12_\n")
    elif slip == "rules":
        (reports / "6_finish.rpt").write_text(CHECK_TYPES.format(violators="max cap violation"))
    elif slip == "json":
        (logs / "6_report.json").write_text("{\"finish__timing__drv__max_slew\": ")
    elif slip == "metric":
        (logs / "6_report.json").write_text(json.dumps({
            "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": "none",
            "finish__timing__drv__max_fanout": 0}))
    elif slip == "lyrdb":
        (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    else:
        (reports / "6_finish.rpt").write_text("finish report_tns\n")
    with pytest.raises(check_flow.FlowError):
        check_flow.violations(str(tmp_path))


# Slack parsing

def sta_output(slacks, unannotated=(0, 0)):
    lines = ["@annotation", f"Found {unannotated[0]} unannotated drivers.",
             f"Found {unannotated[1]} partially unannotated drivers.", "@end"]
    for (port, delay), slack in slacks.items():
        verdict = "MET" if slack >= 0 else "VIOLATED"
        lines += [f"@path {port} {delay}", f"Endpoint: {port} (output port clocked by sample)",
                  "                                 2.0000   data required time",
                  f"                                 {slack:.4f}   slack ({verdict})", "@end"]
    return "\n".join(lines) + "\n"


def test_parse_slacks():
    known = {("d[0]", "max"): 0.3, ("d[0]", "min"): 2.1, ("d[1]", "max"): -0.05, ("d[1]", "min"): 1.9}
    slacks, reports = check_flow.parse_slacks(sta_output(known))
    assert slacks == pytest.approx(known)
    assert "Endpoint: d[1]" in reports[("d[1]", "max")]


@pytest.mark.parametrize("slip", ["unannotated", "partly unannotated", "no annotation", "no slack", "no paths"])
def test_parse_slacks_rejects(slip):
    known = {("d[0]", "max"): 0.3, ("d[0]", "min"): 2.1}
    text = sta_output(known, unannotated=(1, 0) if slip == "unannotated" else (0, 2) if slip == "partly unannotated"
                      else (0, 0))
    if slip == "no annotation":
        text = text.split("@end\n", 1)[1]
    elif slip == "no slack":
        text = text.replace("slack (MET)", "slack")
    elif slip == "no paths":
        text = text.split("@path", 1)[0]
    with pytest.raises(check_flow.FlowError):
        check_flow.parse_slacks(text)


@pytest.mark.parametrize("order", ["slow worse", "fast worse"])
def test_worst_over_corners(order):
    worse, better = {("d[2]", "max"): 0.12, ("d[2]", "min"): 1.4}, {("d[0]", "max"): 0.9, ("d[0]", "min"): 2.2}
    corners = {"slow": worse, "fast": better} if order == "slow worse" else {"slow": better, "fast": worse}
    expected = "slow" if order == "slow worse" else "fast"
    assert check_flow.worst(corners, "max") == (0.12, expected, "d[2]")
    assert check_flow.worst(corners, "min") == (1.4, expected, "d[2]")


# OpenSTA on a known netlist

BUFFER_NETLIST = """\
module encoder(t, d);
  input t;
  output d;
  sky130_fd_sc_hd__buf_1 buffer (.A(t), .X(d));
endmodule
"""

BUFFER_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "encoder"
*DATE "test"
*VENDOR "test"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
t I
d O

*D_NET t 0.001
*CONN
*P t I
*I buffer:A I
*CAP
1 t 0.001
*RES
1 t buffer:A 0.001
*END
{output_net}"""

OUTPUT_NET = """
*D_NET d 0.003
*CONN
*I buffer:X O
*P d O
*CAP
1 buffer:X 0.003
*RES
1 buffer:X d 0.001
*END
"""

# Input slews and total loads sit on the index points of each Liberty, so the delays are table entries:
# buf_1 at ss_n40C_1v60 with 0.0793701 ns into 9.9975 fF rises in 0.3076833 ns, and at ff_n40C_1v95
# with 0.0531329 ns into 9.3508 fF falls in 0.0865932 ns (its faster edge there). The SPEF puts 3 fF
# on d, and set_load the rest.
BUFFER_SDC = """\
current_design encoder
create_clock -name sample -period 4.0
set_input_delay -max 0.5 -clock sample [all_inputs]
set_input_delay -min 0.2 -clock sample [all_inputs]
set_input_transition -max 0.0793701 [all_inputs]
set_input_transition -min 0.0531329 [all_inputs]
set_load -max 0.0069975 [all_outputs]
set_load -min 0.0063508 [all_outputs]
set_output_delay -max 0.0 -clock sample -clock_fall [all_outputs]
set_output_delay -min -0.5 -clock sample -clock_fall [all_outputs]
"""
SLOW_RISE_NS = 0.3076833
FAST_FALL_NS = 0.0865932


def buffer_work(tmp_path, output_net=OUTPUT_NET):
    results = tmp_path / "results" / STAGE
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(BUFFER_NETLIST)
    (results / "6_final.spef").write_text(BUFFER_SPEF.format(output_net=output_net))
    sdc = tmp_path / "buffer.sdc"
    sdc.write_text(BUFFER_SDC)
    return sdc


def test_timing_known_buffer(tmp_path):
    need_tool("sta")
    sdc = buffer_work(tmp_path)
    corners, _ = check_flow.timing(str(tmp_path), str(sdc), {"slow": str(SLOW_LIB), "fast": str(FAST_LIB)},
                                   str(tmp_path))
    setup = check_flow.worst(corners, "max")
    hold = check_flow.worst(corners, "min")
    print(f"buffer: setup {setup}, hold {hold}")

    # Setup against the falling edge at 2.0 ns, hold against the next rising edge at 4.0 ns
    assert setup[1] == "slow"
    assert setup[0] == pytest.approx(2.0 - 0.5 - 1.05 * SLOW_RISE_NS, abs=5e-4)
    assert hold[1] == "fast"
    assert hold[0] == pytest.approx(4.0 + 0.2 + 0.95 * FAST_FALL_NS - (2.0 + 0.5), abs=5e-4)


def test_committed_constraints(tmp_path):
    """The project's SDC gives the rails their measured arrival and requires D around the DAC's falling edge."""
    need_tool("sta")
    buffer_work(tmp_path)
    corners, reports = check_flow.timing(str(tmp_path), check_flow.SDC, {"slow": str(SLOW_LIB), "fast": str(FAST_LIB)},
                                         str(tmp_path))
    setup = reports["slow"][("d", "max")]
    hold = reports["fast"][("d", "min")]
    print(setup)
    print(hold)
    assert re.search(r"^\s+0\.6787\s+0\.6787 [v^] input external delay", setup, re.M)
    assert "clock sample (fall edge)" in setup
    assert re.search(r"^\s+2\.0000\s+data required time", setup, re.M)
    assert re.search(r"^\s+0\.3602\s+4\.3602 [v^] input external delay", hold, re.M)
    assert re.search(r"^\s+2\.5000\s+data required time", hold, re.M)


def test_timing_incomplete_spef_fails(tmp_path):
    need_tool("sta")
    sdc = buffer_work(tmp_path, output_net="")
    with pytest.raises(check_flow.FlowError, match="without parasitics"):
        check_flow.timing(str(tmp_path), str(sdc), {"slow": str(SLOW_LIB)}, str(tmp_path))


def test_timing_missing_views_fail(tmp_path):
    sdc = buffer_work(tmp_path)
    (tmp_path / "results" / STAGE / "6_final.spef").unlink()
    with pytest.raises(check_flow.FlowError, match="missing"):
        check_flow.timing(str(tmp_path), str(sdc), {"slow": str(SLOW_LIB)}, str(tmp_path))


# buf_1 rises in 0.3076833 ns into 9.9975 fF and in 0.6215331 ns into 27.1351 fF at ss_n40C_1v60 with a
# 0.0793701 ns input slew, and OpenSTA interpolates linearly between them
def slow_rise_ns(load_ff):
    return 0.3076833 + (load_ff - 9.9975) * (0.6215331 - 0.3076833) / (27.1351 - 9.9975)


def test_delay_with_spef(tmp_path):
    """The encoder delay adds the SPEF's 3 fF on d to its 20 fF, and refuses a SPEF that leaves a net out."""
    need_tool("sta")
    buffer_work(tmp_path)
    netlist = tmp_path / "results" / STAGE / "6_final.v"
    spef = netlist.with_name("6_final.spef")
    delays = {}
    for label, extra in (("bare", []), ("spef", ["--spef", str(spef)])):
        result = subprocess.run([sys.executable, str(DELAY), "ss_cold", "--netlist", str(netlist), "--slew", "0.0793701",
                                 *extra], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        delays[label] = float(result.stdout.split("encoder_delay_ns = ")[1].split()[0])
    print(f"delay: {delays}")
    assert delays["bare"] == pytest.approx(1.05 * slow_rise_ns(20.0), abs=5e-4)
    assert delays["spef"] == pytest.approx(1.05 * slow_rise_ns(23.0), abs=5e-4)

    spef.write_text(BUFFER_SPEF.format(output_net=""))
    result = subprocess.run([sys.executable, str(DELAY), "ss_cold", "--netlist", str(netlist), "--spef", str(spef)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "without parasitics" in result.stderr
    assert "encoder_delay_ns" not in result.stdout


# The routed encoder

def test_routed_matches_rtl(tmp_path):
    need_flow()
    need_tool("yosys")
    print("routed: formal equivalence of 6_final.v with the RTL over all 2^30 inputs")
    script = tmp_path / "equivalence.ys"
    script.write_text(f"""\
read_verilog -sv {RTL}
hierarchy -top encoder
proc
flatten
rename encoder gold
read_liberty -ignore_miss_func {LIB_DIR / 'sky130_fd_sc_hd__tt_025C_1v80.lib'}
read_verilog {ROUTED / '6_final.v'}
flatten encoder
miter -equiv -flatten -make_assert gold encoder miter
sat -verify -prove-asserts miter
""")
    result = subprocess.run(["yosys", "-q", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_routed_outputs_x4():
    need_flow()
    design = cells_to_spice.parse_netlist(ROUTED / "6_final.v")
    nets = cells_to_spice.Nets()
    for left, right in design["assigns"]:
        nets.join(left, right)
    outputs = {nets.find(("net", "d", index)): index for index in range(4)}
    drivers = {}
    for instance in design["instances"]:
        for pin, bit in instance["pins"].items():
            if pin in cells_to_spice.OUTPUT_PINS and bit is not None and nets.find(bit) in outputs:
                drivers[outputs[nets.find(bit)]] = instance["cell"]
    print(f"routed: D drivers {drivers}")
    assert sorted(drivers) == [0, 1, 2, 3]
    assert all(cell.endswith("_4") for cell in drivers.values())


def test_flow_figures():
    need_flow()
    need_tool("sta")
    result = subprocess.run([sys.executable, str(CHECK_FLOW)], capture_output=True, text=True)
    print(result.stdout[-3000:])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["violations"] == "0"
    assert float(figures["setup_slack_ns"]) > 0
    assert float(figures["hold_slack_ns"]) > 0
