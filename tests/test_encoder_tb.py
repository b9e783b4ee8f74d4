"""Encoder testbench in Icarus Verilog."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "encoder_tb.sv"
RTL = ROOT / "rtl" / "encoder.sv"
NETLIST = ROOT / "build" / "encoder" / "encoder_synth.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# 16 clean codes, 15 slices x 2 undecided states x 16 codes, 15 x 16 single bubbles
CASES = 16 + 2 * 15 * 16 + 15 * 16
SUMMARY = re.compile(r"^encoder_tb: (\d+) failures in (\d+) cases$", re.M)


def run_bench(tmp_path, sources, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            pytest.fail(f"{source} not found")
    binary = tmp_path / "encoder_tb.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-s", "encoder_tb",
               "-o", str(binary), str(BENCH), *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
        assert compiled.returncode == 0, "iverilog failed:\n" + compiled.stderr[-3000:]
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        pytest.fail(f"{error.cmd[0]} timed out")
    print(result.stdout)
    assert result.returncode == 0, "vvp failed:\n" + result.stderr[-3000:]

    summary = SUMMARY.findall(result.stdout)
    assert len(summary) == 1, "the testbench printed no failure count"
    failures, cases = (int(value) for value in summary[0])
    listed = [line for line in result.stdout.splitlines() if line.startswith("encoder_tb: FAIL")]
    assert cases == CASES, f"the testbench ran {cases} cases, expected {CASES}"
    assert failures == len(listed), "the failure count disagrees with the listed failures"
    assert failures == 0, f"{failures} of {cases} cases off by more than 1 LSB:\n" + "\n".join(listed)


def test_bench_rtl(tmp_path):
    print("encoder_tb: rtl/encoder.sv")
    run_bench(tmp_path, [RTL])


def test_bench_netlist(tmp_path):
    print("encoder_tb: synthesised netlist with the kit's cell models")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not found: run make encoder")
    run_bench(tmp_path, [NETLIST, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"],
              defines=("FUNCTIONAL", "UNIT_DELAY="))
