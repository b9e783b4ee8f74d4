"""Tests of the threshold search and latency bench builders."""

import re
from pathlib import Path

import pytest

from benches import latency, metastability, thresholds

ROOT = Path(__file__).resolve().parents[1]
CORE = (ROOT / "cells" / "blotherm.spice").read_text()


def slice_lines(core):
    return {int(match[1]): match[0] for match in re.finditer(r"(?m)^xslice(\d+) .*$", core)}


EXTRACTED = (ROOT / "tests" / "cases" / "extracted_core.spice").read_text()


def devices(core):
    return {fields[0]: fields for fields in (line.split() for line in core.split("\n")) if fields and fields[0][0] in "XC"}


# Split core, schematic

@pytest.mark.parametrize("k", range(1, 16))
def test_one_searched_slice_keeps_its_own_input(k):
    core, ports = thresholds.split_core(CORE, [k])
    assert set(slice_lines(core)) == {0, k}
    assert f"VINP{k} VINN{k}" in slice_lines(core)[k]
    assert ports[-2:] == [f"VINP{k}", f"VINN{k}"]
    assert [port for port in ports if re.fullmatch(r"TB?\d+", port)] == [f"T{k}", f"TB{k}"]


def test_left_out_slices_keep_their_ladder_segments():
    core, _ = thresholds.split_core(CORE, [8])
    segments = re.findall(r"(?m)^xladder(\d+) (\S+) (\S+) (\S+) VSS ladder_segment$", core)
    assert sorted(int(k) for k, *_ in segments) == [k for k in range(1, 16) if k != 8]
    assert ("1", "LAD2", "LAD3", "LAD4") in segments


def test_kept_slices_stay_on_the_shared_input():
    core, ports = thresholds.split_core(CORE, [1, 8, 15], keep_others=True)
    lines = slice_lines(core)
    assert set(lines) == set(range(16))
    assert "VINP VINN" in lines[2] and "VINP8 VINN8" in lines[8]
    assert ports[-6:] == ["VINP1", "VINN1", "VINP8", "VINN8", "VINP15", "VINN15"]


def test_the_schematic_core_is_not_taken_for_the_extracted_one():
    assert not thresholds.extracted(CORE)
    assert thresholds.extracted(EXTRACTED)


# Split core, extracted

def test_the_searched_slice_of_the_extracted_core_takes_its_own_input():
    core, ports = thresholds.split_core(EXTRACTED, [1])
    found = devices(core)
    assert found["X0"][2] == "VINP1" and found["X1"][2] == "VINN1"
    assert ports[-2:] == ["VINP1", "VINN1"]
    # the input line's wiring stays on the shared input
    assert found["C0"][1:3] == ["VINP", "xslice1_outn"] and found["C4"][1] == "VINP"


def test_a_left_out_slice_of_the_extracted_core_keeps_only_its_ladder():
    core, ports = thresholds.split_core(EXTRACTED, [1])
    found = devices(core)
    assert not {"X4", "X5", "X6"} & set(found)
    assert {"X7", "X8"} <= set(found)
    # a capacitance to a net of the left-out slice stays on the kept net, to ground
    assert found["C1"][1:3] == ["VSS", "lad4"]
    assert "C2" not in found and "C3" not in found
    assert "T2" not in ports and "TB2" not in ports and "T1" in ports


def test_supply_devices_leave_only_with_a_left_out_slice():
    text = EXTRACTED.replace(".ends", "X9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4\nC5 VDD VSS 1e-12\n.ends")
    reduced = devices(thresholds.split_core(text, [1])[0])
    assert "X9" not in reduced and "C5" not in reduced
    whole = devices(thresholds.split_core(text, [1], keep_others=True)[0])
    assert "X9" in whole and "C5" in whole


def test_kept_slices_of_the_extracted_core_stay_whole():
    core, ports = thresholds.split_core(EXTRACTED, [2], keep_others=True)
    found = devices(core)
    assert found["X0"][2] == "VINP" and found["X4"][2] == "VINP2"
    assert "C2" in found and "T1" in ports and "T2" in ports


def test_an_extracted_core_without_the_searched_input_devices_fails():
    text = EXTRACTED.replace("X0 xslice1_outn VINP", "X0 xslice1_outn VSS").replace("X1 xslice1_xpre_tail2 VINN", "X1 xslice1_xpre_tail2 VSS")
    with pytest.raises(SystemExit):
        thresholds.split_core(text, [1])


def test_probes_inside_the_core_follow_its_form(tmp_path):
    schematic, flat = tmp_path / "schematic.spice", tmp_path / "flat.spice"
    schematic.write_text(CORE)
    flat.write_text(EXTRACTED)
    assert thresholds.inner(schematic, "xslice3.refp") == "xcore.xslice3.refp"
    assert thresholds.inner(flat, "xslice3.refp") == "xcore.xslice3_refp"


def test_a_core_without_the_subcircuit_fails():
    with pytest.raises(SystemExit):
        thresholds.split_core("* empty\n", [8])


# Search log

def search_log(after0, after1, misses=0):
    lines = []
    for k, (low, high) in enumerate(zip(after0, after1), start=1):
        lines += [f"after0 {k} {low}", f"after1 {k} {high}", f"preset_miss {k} {misses if k == 2 else 0}"]
    return "\n".join(lines) + "\n"


def test_thresholds_are_read_in_slice_order():
    after0, after1, missed = thresholds.read_thresholds(search_log([0.1, -0.2], [0.3, -0.4]), [1, 2])
    assert after0 == [0.1, -0.2] and after1 == [0.3, -0.4] and missed == []


def test_a_failed_preset_is_reported():
    *_, missed = thresholds.read_thresholds(search_log([0.1, 0.2], [0.1, 0.2], misses=3), [1, 2])
    assert missed == [2]


@pytest.mark.parametrize("log", ["", "after0 1 0.1\nafter1 1 0.2\n", "after0 1 0.1\nafter0 2 0.2\nafter1 1 0.1\n"])
def test_a_missing_threshold_fails(log):
    with pytest.raises(SystemExit):
        thresholds.read_thresholds(log, [1, 2])


# Search control

def test_no_let_line_of_the_search_redirects():
    control = thresholds.search_control([1, 8], 0.0375, 3)
    lets = [line for line in control if line.strip().startswith("let ")]
    assert lets and not [line for line in lets if re.search(r"[<>]", line)]


# Latency levels

def test_latency_levels_sit_beyond_the_threshold_after_the_opposite_decision():
    found = latency.levels(0.010, -0.004, [0.008, 0.008, 0.001])
    assert found == pytest.approx([0.018, -0.012, 0.011])


def test_time_constant_has_a_known_answer_and_takes_the_slower_polarity():
    tau = 35e-12
    delays = {(1e-3, 1): 400e-12, (100e-6, 1): 400e-12 + tau * 2.302585,
              (1e-3, 0): 380e-12, (100e-6, 0): 380e-12 + 0.5 * tau * 2.302585}
    assert latency.time_constant(delays) == pytest.approx(tau, rel=1e-5)
    delays[(100e-6, 0)] = 380e-12 + 2 * tau * 2.302585
    assert latency.time_constant(delays) == pytest.approx(2 * tau, rel=1e-5)


def test_time_constant_needs_both_overdrives():
    with pytest.raises(KeyError):
        latency.time_constant({(1e-3, 1): 400e-12, (1e-3, 0): 400e-12})


# Metastability codes

def test_codes_are_read_from_settled_bits_only():
    log = "code 8 0 1.000e-06 1.8 0 0 0\ncode 8 1 -1.000e-06 0 1.8 1.8 1.8\ncode 4 0 1.000e-04 0 0.9 0 0\n"
    assert metastability.read_codes(log, 1.8) == [(8, 0, 1e-6, 8), (8, 1, -1e-6, 7), (4, 0, 1e-4, None)]


def test_a_code_beside_the_threshold_is_no_miss_and_far_or_unsettled_codes_are():
    found = [(8, 0, 1e-6, 8), (8, 0, 1e-6, 7), (8, 1, -1e-6, 7), (8, 1, -1e-6, 8),
             (8, 0, 1e-6, 15), (8, 1, -1e-6, 5), (4, 0, 1e-3, None), (12, 1, 1e-5, 13)]
    assert metastability.misses(found) == [(8, 0, 1e-6, 15), (8, 1, -1e-6, 5), (4, 0, 1e-3, None)]


def test_a_missing_code_line_reads_nothing():
    assert metastability.read_codes("code 8 0 1e-6 1.8 0 0\n", 1.8) == []
