"""Agreement bench."""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import agreement, post, servo  # noqa: E402
from model import blotherm  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def test_previous_codes_follow_their_transition():
    steps = [servo.Step(1, 1, 0.0, 0, 1), servo.Step(1, 2, 0.0, 1, 0), servo.Step(15, 1, 0.0, 14, 15)]
    codes = agreement.previous_codes(steps)
    assert len(codes) == 15
    assert codes[0] == [0, 1]
    assert codes[14] == [14]
    assert codes[7] == []


# Mismatch draws of the decks

EXTRACTED = """* slice, extracted
.subckt slice VINP VINN REFP_WIDE REFP_NARROW REFN_WIDE REFN_NARROW LAD_LO LAD_MID LAD_HI RANGE RANGE_B NBIAS CLK Q QB VDD VSS
X4 QB xlatch_set VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X19 outn refn xpre_tail2 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X21 outn VINP xpre_tail1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X22 outp VINP xpre_tail1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
.ends
"""


def test_input_device_of_the_extracted_slice():
    cells = agreement.subcircuits(EXTRACTED)
    assert agreement.gate_device(cells, "slice", "vinp") == (["x21"], "sky130_fd_pr__nfet_01v8")


def test_input_device_of_the_schematic_slice_is_found_through_the_preamplifier():
    texts = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("slice", "preamp", "range_mux", "strongarm")]
    cells = agreement.subcircuits(*texts)
    assert agreement.gate_device(cells, "slice", "vinp") == (["xpre", "xin_p"], "sky130_fd_pr__nfet_01v8")
    assert agreement.gate_device(cells, "slice", "vinn") == (["xpre", "xin_n"], "sky130_fd_pr__nfet_01v8")


def test_a_slice_without_an_input_device_fails():
    cells = agreement.subcircuits(EXTRACTED.replace("VINP", "VX"))
    with pytest.raises(MeasureError):
        agreement.gate_device(cells, "slice", "vinp")
    with pytest.raises(MeasureError):
        agreement.gate_device(cells, "preamp", "inp")


def test_probes_name_the_flattened_input_device_of_each_slice():
    lines = agreement.draw_probes(EXTRACTED, (1, 15))
    assert lines == ["let draw = @m.xcore.xslice1.x21.msky130_fd_pr__nfet_01v8[delvto]", "echo mismatch_draw 1 $&draw",
                     "let draw = @m.xcore.xslice15.x21.msky130_fd_pr__nfet_01v8[delvto]", "echo mismatch_draw 15 $&draw"]


def log(values):
    return "".join(f"mismatch_draw {k} {value}\n" for k, value in values.items()) + "other 1 2\n"


def test_equal_draws_pass():
    draws = {1: "1.25e-03", 8: "-2.5e-03", 15: "3e-04"}
    assert agreement.check_draws({"servo_1": log(draws), "search": log(draws)}) == draws


@pytest.mark.parametrize("order", [0, 1])
def test_a_deck_with_other_draws_fails(order):
    logs = [log({1: "1.25e-03", 8: "-2.5e-03", 15: "3e-04"}), log({1: "1.25e-03", 8: "-2.4e-03", 15: "3e-04"})]
    if order:
        logs.reverse()
    with pytest.raises(MeasureError, match="slices \\[8\\]"):
        agreement.check_draws({"servo_1": logs[0], "search": logs[1]})


@pytest.mark.parametrize("text", ["", log({1: "0", 8: "0"}), "mismatch_draw 1 0\nmismatch_draw 8 0\nmismatch_draw 15\n"])
def test_a_deck_that_did_not_report_its_draws_fails(text):
    with pytest.raises(MeasureError):
        agreement.check_draws({"servo_1": log({1: "0", 8: "0", 15: "0"}), "blocks": text})


# Sine deck

def test_sine_deck_keeps_the_stimulus_and_takes_the_bench_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck = agreement.sine_deck("/run/header.spice", netlist)
    original = (ROOT / "benches" / "sine.sp").read_text()
    lines = deck.split("\n")
    assert lines[0] == original.split("\n")[0]
    assert lines[1] == '.include "/run/header.spice"'
    assert f'.include "{netlist}"' in lines and f'.include "{ROOT}/cells/clock_tree.spice"' in lines
    assert f'.include "{ROOT}/benches/sine_stimulus.spice"' in lines
    assert f'.include "{ROOT}/benches/encoder_load.spice"' in lines
    assert not [line for line in lines if re.match(r'\.include [^"/]', line)]
    for line in original.split("\n"):
        if line.startswith(("vdd ", "xcore ", "tran ")):
            assert line in lines
    assert not any(line.startswith(".param fullscale") or "quantizer.spice" in line for line in lines)
    assert "$ROOT" not in deck and f'simulation="{ROOT}/build/encoder/encoder_cosim.so"' in deck
    assert "wrdata sine_input.txt v(inp_source) v(inn_source)" in lines


def test_a_changed_sine_deck_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "sine.sp").read_text().replace(".include quantizer.spice\n", "")
    (tmp_path / "benches" / "sine.sp").write_text(text)
    (tmp_path / "benches" / "encoder_cosim.spice").write_text("")
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        agreement.sine_deck("h", "n")


def test_sine_stimulus_is_the_sine_deck_level():
    count, signal = post.sine_stimulus(0.6 / 16)
    assert count == 100
    quarter = 1 / 117.5e6 / 4
    assert float(signal(np.float64(quarter))) == pytest.approx(0.3 * 10 ** (-0.5 / 20), rel=1e-9)
    assert float(signal(np.float64(0.0))) == 0.0


def write_input(path, times, difference):
    with open(path, "w") as stream:
        for t, value in zip(times, difference):
            stream.write(f"{t:.12e} {1.2 + value / 2:.12e} {t:.12e} {1.2 - value / 2:.12e}\n")


def test_sine_input_matching_the_deck_passes_and_a_shifted_one_fails(tmp_path):
    lsb = 0.6 / 16
    _, signal = post.sine_stimulus(lsb)
    times = np.arange(0, 420e-9, 10e-12)
    edges = np.arange(100) * 4e-9 + 10.025e-9
    write_input(tmp_path / "sine_input.txt", times, signal(times))
    assert agreement.check_sine_input(tmp_path, edges, signal, lsb) < 0.001
    write_input(tmp_path / "sine_input.txt", times, signal(times - 20e-12))
    with pytest.raises(SystemExit):
        agreement.check_sine_input(tmp_path, edges, signal, lsb)


def test_missing_sine_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        agreement.check_sine_input(tmp_path, np.array([1e-8]), post.sine_stimulus(0.0375)[1], 0.0375)


def test_model_sine_codes_start_at_the_deck_edges():
    parameters = blotherm.ideal_parameters(0.6)
    lsb = parameters.lsb
    count, signal = post.sine_stimulus(lsb)
    codes = agreement.model_sine_codes(parameters, signal, count)
    edges = np.arange(count) * 4e-9 + 10.025e-9
    assert np.array_equal(codes, np.clip(np.floor(signal(edges) / lsb) + 8, 0, 15))


def test_differences_are_the_circuit_less_the_model_in_lsb():
    parameters = blotherm.ideal_parameters(0.6)
    found = [(k - 8) * parameters.lsb for k in range(1, 16)]
    found[2] += 0.5 * parameters.lsb
    gap = agreement.differences(found, parameters, [[k - 1] for k in range(1, 16)])
    assert gap[2] == pytest.approx(0.5) and np.abs(np.delete(gap, 2)).max() < 1e-12
    with pytest.raises(MeasureError):
        agreement.differences(found[:14], parameters, [[k - 1] for k in range(1, 16)])


# Mismatch agreement of a recorded sample

CASE = ROOT / "tests" / "cases" / "agreement_mismatch_sample2.json"


def test_ideal_model_fails_the_mismatch_agreement_that_the_fitted_model_meets():
    case = json.loads(CASE.read_text())
    found = np.array(case["circuit_transition_mv"]) * 1e-3
    ideal = agreement.differences(found, blotherm.ideal_parameters(case["fullscale"]), case["previous_codes"])
    fitted = agreement.differences(found, blotherm.Parameters(case["model"]), case["previous_codes"])
    print(f"{case['run']}: ideal model {np.abs(ideal).max():.4f} LSB, fitted model {np.abs(fitted).max():.4f} LSB")
    assert np.abs(ideal).max() > 0.15
    assert np.abs(fitted).max() <= 0.15
