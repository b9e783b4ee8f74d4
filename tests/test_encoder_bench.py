"""Failure handling of the encoder testbench script."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from benches import encoder_bench

ROOT = encoder_bench.ROOT
SCRIPT = ROOT / "benches" / "encoder_bench.py"
FIGURE = re.compile(r"^\w+ = ", re.M)


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=600, cwd=ROOT, env=env)


def test_maj3_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")

    # Apply the planted fault to a copy of the RTL
    (tmp_path / "rtl").mkdir()
    shutil.copy(encoder_bench.RTL, tmp_path / "rtl" / "encoder.sv")
    fault = ROOT / "tests" / "faults" / "maj3_middle.patch"
    patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    print("encoder_bench: maj3_middle on the RTL")
    bench = encoder_bench.BENCHES["logic"]
    failures, _ = encoder_bench.simulate(bench, [tmp_path / "rtl" / "encoder.sv"], (), tmp_path, "fault")
    assert failures > 0, "the testbench passes an encoder whose maj3 reads only its middle input"


def test_floating_output_is_counted(tmp_path):
    print("encoder_bench: reset test on an encoder with D0 floating")
    bench = encoder_bench.BENCHES["reset"]
    unknown, checked = encoder_bench.simulate(bench, [ROOT / "tests" / "cases" / "encoder_floating_lsb.sv"], (),
                                              tmp_path, "floating")
    assert unknown == checked // 4, f"{unknown} of {checked} outputs unknown, expected every D0"


@pytest.mark.parametrize("bench", ["logic", "reset"])
def test_missing_simulator_fails(bench):
    environment = dict(os.environ, PATH="/nonexistent")
    result = script(bench, env=environment)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert not FIGURE.search(result.stdout), "a figure was printed although nothing ran"


@pytest.mark.parametrize("bench", ["logic", "reset"])
def test_compile_error_fails(tmp_path, bench):
    broken = tmp_path / "encoder.sv"
    broken.write_text(encoder_bench.RTL.read_text().replace("endmodule", "", 1))
    result = script(bench, "--rtl", broken)
    assert result.returncode != 0
    assert "iverilog failed on rtl" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_missing_netlist_fails(tmp_path):
    result = script("logic", "--netlist", tmp_path / "encoder_synth.v")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_summary_is_required():
    bench = encoder_bench.BENCHES["logic"]
    with pytest.raises(encoder_bench.BenchError, match="summary"):
        encoder_bench.parse(bench, "encoder_tb: single bubbles done, 0 failures in 240 cases\n")
    with pytest.raises(encoder_bench.BenchError, match="listed"):
        encoder_bench.parse(bench, "encoder_tb: FAIL bubble code 3 slice 5\nencoder_tb: 2 failures in 10 cases\n")
    with pytest.raises(encoder_bench.BenchError, match="checked nothing"):
        encoder_bench.parse(bench, "encoder_tb: 0 failures in 0 cases\n")
    assert encoder_bench.parse(bench, "encoder_tb: 0 failures in 736 cases\n") == (0, 736)
