"""Tests of the servo search."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import servo
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
QUANTIZER = ROOT / "tests" / "cases" / "servo_quantizer.spice"
LSB_WIDE = 1.2 / 16
LSB_NARROW = 0.6 / 16
VDD = 1.8

# Largest distance of a found transition from the true one: half the last interval
RESOLUTION = 2 * servo.HALF_WINDOW / 2 ** servo.STEPS / 2 / servo.UNITS_PER_LSB * (1 + 1e-9)

OFFSETS = {3: 0.2, 8: 0.05, 12: -0.31, 15: 0.45}


def true_transitions(offsets):
    return [k - 8 + offsets.get(k, 0.0) for k in servo.TRANSITIONS]


def closed_loop(transitions, override=None):
    """Codes of an ideal quantizer under the servo, with transitions in LSB, cycle by cycle."""
    codes = []
    for cycle in range(servo.cycle_count()):
        levels, _, _ = servo.walk(codes)
        level = levels[-1] / servo.UNITS_PER_LSB
        code = sum(level > transition for transition in transitions)
        codes.append(override(cycle, code) if override else code)
    return codes


# Search rule

@pytest.mark.parametrize("lsb", [LSB_WIDE, LSB_NARROW])
def test_the_search_finds_known_transitions_in_volts(lsb):
    expected = true_transitions(OFFSETS)
    _, intervals, _ = servo.walk(closed_loop(expected))
    found = np.array(servo.transitions_of(intervals, lsb)) / lsb
    assert np.abs(found - expected).max() <= RESOLUTION


def test_each_step_records_the_code_before_it():
    codes = closed_loop(true_transitions(OFFSETS))
    levels, _, steps = servo.walk(codes)
    assert len(steps) == len(servo.TRANSITIONS) * servo.STEPS
    first = servo.WARMUP + 1
    for index, step in enumerate(steps):
        k, number = divmod(index, servo.STEPS)
        cycle = first + k * (servo.STEPS + 1) + number
        assert (step.transition, step.step) == (k + 1, number + 1)
        assert step.code == codes[cycle] and step.previous == codes[cycle - 1]
        assert step.level == levels[cycle]
        assert step.previous in (k, k + 1) and step.code in (k, k + 1)


def test_the_first_step_follows_a_settling_cycle_at_the_same_level():
    levels, _, _ = servo.walk(closed_loop(true_transitions({})))
    for k in servo.TRANSITIONS:
        settling = servo.WARMUP + (k - 1) * (servo.STEPS + 1)
        assert levels[settling] == levels[settling + 1] == servo.center(k)


def test_the_levels_halve_their_steps():
    levels, _, _ = servo.walk(closed_loop(true_transitions(OFFSETS)))
    first = servo.WARMUP + 1
    moves = np.abs(np.diff(levels[first:first + servo.STEPS]))
    assert list(moves) == [servo.HALF_WINDOW >> step for step in range(1, servo.STEPS)]


# The windows overlap, so only the outer transitions can leave theirs without reaching a neighbour's search
@pytest.mark.parametrize("k, offset", [(1, -0.7), (15, 0.7)])
def test_a_transition_outside_its_window_fails(k, offset):
    _, intervals, _ = servo.walk(closed_loop(true_transitions({k: offset})))
    with pytest.raises(MeasureError, match=f"transition {k} ran into the end"):
        servo.transitions_of(intervals, LSB_NARROW)


def test_a_neighbour_in_the_window_fails():
    with pytest.raises(MeasureError, match="transition 5, step"):
        closed_loop(true_transitions({6: -0.7}))


@pytest.mark.parametrize("wrong", [5, 2, 0])
def test_a_code_off_its_pair_fails(wrong):
    cycle = servo.WARMUP + 3 * (servo.STEPS + 1) + 4
    with pytest.raises(MeasureError, match="transition 4, step 4"):
        closed_loop(true_transitions({}), lambda n, code: wrong if n == cycle else code)


def test_a_bad_settling_code_fails():
    cycle = servo.WARMUP + 5 * (servo.STEPS + 1)
    with pytest.raises(MeasureError, match="transition 6, settling cycle"):
        closed_loop(true_transitions({}), lambda n, code: 9 if n == cycle else code)


def test_warm_up_codes_are_not_judged():
    codes = closed_loop(true_transitions({}), lambda n, code: 15 if n < servo.WARMUP else code)
    _, intervals, _ = servo.walk(codes)
    assert len(intervals) == len(servo.TRANSITIONS)


def test_a_short_run_fails():
    codes = closed_loop(true_transitions({}))[:-1]
    _, intervals, _ = servo.walk(codes)
    with pytest.raises(MeasureError, match="14 transitions"):
        servo.transitions_of(intervals, LSB_NARROW)


def test_the_controller_parameters_match():
    text = servo.CONTROLLER_SOURCE.read_text()
    for name in ("STEPS", "HALF_WINDOW", "UNITS_PER_LSB", "WARMUP"):
        assert re.search(rf"parameter int {name}\s*=\s*(\d+)", text)[1] == str(getattr(servo, name))


def test_the_largest_level_fits_its_word():
    extreme = servo.center(15) + servo.HALF_WINDOW
    assert -servo.center(1) + servo.HALF_WINDOW < 2 ** (servo.LEVEL_BITS - 1) and extreme < 2 ** (servo.LEVEL_BITS - 1)


# Encoder parts

def test_the_encoder_parts_are_those_of_the_sine_deck():
    text = (ROOT / "benches" / "encoder_cosim.spice").read_text()
    head, models, delay = servo.encoder_parts(text)
    assert any(line.startswith("vstrobe strobe 0 pulse(") for line in head)
    assert all(model in text for model in models) and len(models) == 2
    assert re.search(rf"d_cosim .* delay={delay}$", text, re.M)


@pytest.mark.parametrize("drop", ["vstrobe strobe", ".model rail_bit", ".model code_level", ".model encoder_logic"])
def test_encoder_parts_missing_a_line_fail(drop):
    text = (ROOT / "benches" / "encoder_cosim.spice").read_text()
    kept = "\n".join(line for line in text.split("\n") if not line.startswith(drop))
    with pytest.raises(SystemExit):
        servo.encoder_parts(kept)


# Closed loop in ngspice with ideal comparators

def run_loop(tmp_path, lsb, offsets, transitions=servo.TRANSITIONS):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = servo.controller(transitions)
    if not model.is_file():
        pytest.fail(f"{model} is missing: run make netlists")
    rails = " ".join(f"t{k}" for k in servo.TRANSITIONS) + " " + " ".join(f"tb{k}" for k in servo.TRANSITIONS)
    settings = " ".join(f"offset{k}={value}" for k, value in offsets.items())
    deck = ["Servo loop with ideal comparators", f".param vdd={VDD}", f'.include "{QUANTIZER}"',
            f"xquantizer level {rails} servo_quantizer lsb={lsb} {settings}"]
    deck += servo.servo_cosim(lsb, transitions) + servo.control("loop", servo.cycle_count(transitions))
    (tmp_path / "loop.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return tmp_path / "loop.txt"


@pytest.mark.parametrize("lsb", [LSB_WIDE, LSB_NARROW])
def test_the_controller_finds_ideal_comparators(tmp_path, lsb):
    found, steps, _ = servo.read_run(run_loop(tmp_path, lsb, OFFSETS), lsb, VDD)
    assert np.abs(np.array(found) / lsb - true_transitions(OFFSETS)).max() <= RESOLUTION
    assert len(steps) == len(servo.TRANSITIONS) * servo.STEPS
    assert steps[0].level == pytest.approx(-7 * lsb)


@pytest.mark.parametrize("group", servo.GROUPS)
def test_each_group_finds_its_own_transitions(tmp_path, group):
    path = run_loop(tmp_path, LSB_NARROW, OFFSETS, group)
    found, steps, _ = servo.read_run(path, LSB_NARROW, VDD, servo.cycle_count(group), group)
    expected = [k - 8 + OFFSETS.get(k, 0.0) for k in group]
    assert np.abs(np.array(found) / LSB_NARROW - expected).max() <= RESOLUTION
    assert [step.transition for step in steps[::servo.STEPS]] == list(group)


def test_the_groups_cover_every_transition_once_and_are_built():
    assert sorted(k for group in servo.GROUPS for k in group) == list(servo.TRANSITIONS)
    script = (ROOT / "benches" / "build_servo.sh").read_text()
    built = re.search(r"for group in ([\d_ ]+); do", script)[1].split()
    for group in list(servo.GROUPS) + [servo.TRANSITIONS]:
        assert f"{group[0]}_{group[-1]}" in built


def test_a_level_that_the_controller_did_not_set_fails(tmp_path):
    path = run_loop(tmp_path, LSB_NARROW, {})
    rows = np.loadtxt(path)
    late = rows[:, 0] > servo.sampling_edges()[40] + 1e-9
    rows[late, 9] += 0.01 * LSB_NARROW
    np.savetxt(path, rows)
    with pytest.raises(MeasureError, match="cycle 41"):
        servo.read_run(path, LSB_NARROW, VDD)


def test_an_unsettled_code_fails(tmp_path):
    path = run_loop(tmp_path, LSB_NARROW, {})
    rows = np.loadtxt(path)
    rows[:, 1] = np.where(rows[:, 0] > servo.sampling_edges()[20], VDD / 2, rows[:, 1])
    np.savetxt(path, rows)
    with pytest.raises(MeasureError, match="unsettled"):
        servo.read_run(path, LSB_NARROW, VDD)


def test_a_truncated_run_fails(tmp_path):
    path = run_loop(tmp_path, LSB_NARROW, {})
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] < servo.sampling_edges()[-3]])
    with pytest.raises(MeasureError):
        servo.read_run(path, LSB_NARROW, VDD)


def test_the_strobe_is_checked_against_the_corner(tmp_path, monkeypatch):
    _, _, data = servo.read_run(run_loop(tmp_path, LSB_NARROW, {}), LSB_NARROW, VDD)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    servo.check_strobe(data, VDD)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(SystemExit):
        servo.check_strobe(data, VDD)


# Whole-circuit deck

def test_the_deck_clocks_like_the_sine_deck(tmp_path):
    model = servo.controller(servo.TRANSITIONS)
    if not model.is_file():
        pytest.fail(f"{model} is missing: run make netlists")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice A\n.ends\n.subckt clock_tree A\n.ends\n")
    lines = "\n".join(servo.circuit(netlist, VDD, LSB_NARROW)).split("\n")
    clocks = [line for line in lines if line.startswith("vclk ")]
    assert re.search(r"(?m)^\.include sine_stimulus\.spice$", (ROOT / "benches" / "sine.sp").read_text())
    sine = (ROOT / "benches" / "sine_stimulus.spice").read_text()
    assert len(clocks) == 1 and clocks[0].split("pulse(")[1].split()[2] == "2.0000e-09"
    assert re.search(r"(?m)^vclk clk_source 0 pulse\(0 \{vdd\} 2n 50p 50p 1.95n \{period\}\)$", sine)
    assert sum(line.startswith("vstrobe ") for line in lines) == 1
    assert sum(line.startswith("xcore ") for line in lines) == 1
    assert not any(re.match(r"(?i)\.include .*cells/(slice|clock_tree)\.spice", line) for line in lines)
    assert "rinp inp_source vinp 100" in lines and "rinn inn_source vinn 100" in lines
    assert "rclk clk_source clk 50" in lines
