"""Encoder testbenches in Icarus Verilog."""

import pytest

from benches import encoder_bench

# 16 thermometer codes, 15 slices x 2 undecided states x 16 codes, 15 x 16 single bubbles, 20000 random vectors
CASES = 16 + 2 * 15 * 16 + 15 * 16 + 20000
# 4 bits after 3 uniform states, 90 single slices, 256 thermometer codes and 4096 random states
CHECKED_OUTPUTS = 4 * (3 + 90 + 256 + 4096)


def run(bench, design, folder):
    sources, defines = encoder_bench.designs()[design]
    if not sources[0].is_file():
        pytest.fail(f"{sources[0]} not found: run make encoder")
    try:
        return encoder_bench.simulate(encoder_bench.BENCHES[bench], sources, defines, folder, design)
    except encoder_bench.BenchError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("design", ["rtl", "netlist"])
def test_bench(tmp_path, design):
    failures, cases = run("logic", design, tmp_path)
    assert cases == CASES, f"the testbench ran {cases} cases, expected {CASES}"
    assert failures == 0, f"{failures} of {cases} cases outside the reference model's codes"


@pytest.mark.parametrize("design", ["rtl", "netlist"])
def test_reset(tmp_path, design):
    unknown, checked = run("reset", design, tmp_path)
    assert checked == CHECKED_OUTPUTS, f"the reset test checked {checked} outputs, expected {CHECKED_OUTPUTS}"
    assert unknown == 0, f"{unknown} of {checked} outputs unknown after power-up"
