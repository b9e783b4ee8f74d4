"""Tests of the threshold search after a previous input step."""

import re

import pytest

from benches import memory

LSB = 0.0375


def memory_log(after0, after1, misses=None):
    lines = []
    for (k, j), value in after0.items():
        lines += [f"after0 {k} {j} {value}", f"after1 {k} {j} {after1[(k, j)]}",
                  f"preset_miss {k} {j} {(misses or {}).get((k, j), 0)}"]
    return "\n".join(lines) + "\n"


# Distances and cycles

def test_distances_are_2_mv_then_half_two_and_seven_lsb():
    assert memory.distances(LSB) == pytest.approx([2e-3, 0.01875, 0.075, 0.2625])


def test_each_distance_has_a_preset_before_each_test():
    levels = memory.cycle_levels(2)
    assert levels[0] == ("test0", 0)
    assert levels[1:5] == [("below", 0), ("test0", 0), ("above", 0), ("test1", 0)]
    assert levels[5:] == [("below", 1), ("test0", 1), ("above", 1), ("test1", 1)]


# Search control

def control(slices=(1, 8), spans=(2e-3, 0.2625)):
    return memory.memory_control(list(slices), LSB, 3, spans=list(spans))


def test_no_let_line_of_the_search_redirects():
    lets = [line for line in control() if line.strip().startswith("let ")]
    assert lets and not [line for line in lets if re.search(r"[<>]", line)]


def test_each_input_gets_one_corner_pair_a_cycle():
    lines = control()
    size = int(re.search(r"let shape = vector\((\d+)\)", "\n".join(lines))[1])
    written = {int(index) for index in re.findall(r"let shape\[(\d+)\]", "\n".join(lines))}
    assert written == set(range(size))
    assert size == 2 * (1 + 2 * (len(memory.cycle_levels(2)) - 1))
    assert sum("alter @vp" in line for line in lines) == 2 and sum("alter @vn" in line for line in lines) == 2


def test_inputs_move_between_edges_and_decisions_are_read_before_the_next_move():
    lines = "\n".join(control(slices=(8,), spans=(2e-3,)))
    times = [float(value) for value in re.findall(r"let shape\[\d*[02468]\] = (\S+)", lines)]
    assert times[:3] == pytest.approx([0, 2.5e-9, 2.6e-9])
    reads = [float(value) for value in re.findall(r"meas tran \w+ find rails at=(\S+)", lines)]
    assert reads == pytest.approx([6.4e-9, 10.4e-9, 14.4e-9, 18.4e-9])
    stop = float(re.search(r"tran 50p (\S+)", lines)[1])
    assert stop > reads[-1]


def test_far_presets_are_clipped_to_the_full_scale():
    lines = "\n".join(control(slices=(1,), spans=(0.2625,)))
    assert "if below0 lt -3.000000e-01" in lines and "let below0 = -3.000000e-01" in lines
    assert "if above0 gt 3.000000e-01" in lines


def test_the_preset_sits_below_the_test_level_after_a_0_and_above_after_a_1():
    lines = "\n".join(control(slices=(8,), spans=(0.075,)))
    assert "let below0 = mid0[0] - 7.500000e-02" in lines
    assert "let above0 = mid1[0] + 7.500000e-02" in lines
    assert re.search(r"if after0 > 0\n\s+let high0\[0\] = mid0\[0\]", lines)


# Search log

def test_thresholds_are_read_by_slice_and_distance():
    after0 = {(1, 0): 1e-4, (1, 1): 2e-4, (8, 0): -3e-4, (8, 1): 4e-4}
    after1 = {key: -value for key, value in after0.items()}
    found0, found1, missed = memory.read_memory(memory_log(after0, after1), [1, 8], 2)
    assert found0 == after0 and found1 == after1 and missed == []


def test_a_failed_preset_is_reported():
    after0 = {(8, 0): 1e-4, (8, 1): 2e-4}
    *_, missed = memory.read_memory(memory_log(after0, after0, {(8, 1): 2}), [8], 2)
    assert missed == [(8, 1)]


@pytest.mark.parametrize("log", ["", "after0 8 0 1e-4\nafter1 8 0 1e-4\npreset_miss 8 0 0\n",
                                 "after0 8 0 1e-4\nafter1 8 0 x\npreset_miss 8 0 0\nafter0 8 1 1e-4\n"])
def test_a_missing_or_garbled_search_fails(log):
    with pytest.raises(SystemExit):
        memory.read_memory(log, [8], 2)


# Shifts and the figure

def test_shift_is_the_threshold_after_a_1_less_that_after_a_0():
    assert memory.shifts({(8, 0): 1.0e-3}, {(8, 0): -0.3e-3}) == pytest.approx({(8, 0): -1.3e-3})


def test_unequal_searches_fail():
    with pytest.raises(SystemExit):
        memory.shifts({(8, 0): 0.0}, {(8, 1): 0.0})


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_is_the_largest_shift_of_either_sign(capsys, order):
    keys = [(4, 0), (8, 3)][::order]
    after0 = {keys[0]: 0.2e-3, keys[1]: 1.0e-3}
    after1 = {keys[0]: 0.5e-3, keys[1]: -0.875e-3}
    memory.report(after0, after1, LSB, memory.distances(LSB))
    text = capsys.readouterr().out
    assert float(re.search(r"hysteresis_lsb = (\S+)", text)[1]) == pytest.approx(0.05, abs=1e-5)
    assert float(re.search(r"hysteresis_mv = (\S+)", text)[1]) == pytest.approx(1.875, abs=1e-4)
    assert f"slice {keys[1][0]}" in text


def test_a_threshold_at_the_end_of_its_window_is_a_problem():
    edge = (0.25 - 0.001) * LSB
    problems = memory.window_problems({(8, 0): edge, (9, 0): LSB}, {(8, 0): 0.0, (9, 0): LSB}, LSB, 8, 0.25)
    assert len(problems) == 1 and "threshold 8" in problems[0]


# Shared input

def test_the_shared_input_drives_every_slice_from_the_searched_source(tmp_path):
    from benches import thresholds
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice A\n.ends\n.subckt ladder_segment A\n.ends\n.subckt clock_tree A\n.ends\n")
    core, ports = thresholds.split_core((memory.ROOT / "cells" / "blotherm.spice").read_text(), [], keep_others=True)
    lines, schematic = memory.shared_circuit(str(netlist), core, ports, 8, LSB, 1.62)
    instance = [line for line in lines if line.startswith("xcore ")]
    assert len(instance) == 1 and instance[0].split()[3:5] == ["vinp8", "vinn8"]
    assert len(re.findall(r"(?m)^xslice\d+ VINP VINN ", core)) == 15
    assert sorted(line.split()[0] for line in lines if re.match(r"v[pn]\d", line)) == ["vn8", "vp8"]
    assert not schematic
