"""Kickback run of the model."""

import re

import pytest

from benches import model_runs, thresholds

LSB = 0.6 / 16
AFTER0 = [(k - 8) * LSB - 1e-3 for k in range(1, 16)]
AFTER1 = [(k - 8) * LSB + 1e-3 for k in range(1, 16)]


def test_every_pattern_is_applied_inside_the_control_section():
    rows = model_runs.patterns(LSB, AFTER0, AFTER1)
    control, _ = model_runs.kickback_control(rows, 1.8, "blocks", model_runs.ROOT / "cells" / "blotherm.spice", ["echo probe"])
    assert control[:3] == [".control", "set num_threads=1", "echo probe"]
    alters = [line for line in control if line.startswith("alter @")]
    assert len(alters) == 30
    points = re.findall(r"\S+ (\S+)", alters[0].split("[ ")[1].rstrip(" ]"))
    assert len(points) == 2 * len(rows)
    assert control.index(alters[-1]) < next(i for i, line in enumerate(control) if line.startswith("tran "))


def test_presets_step_2_mv_to_their_test_and_codes_are_held_for_their_read():
    rows = dict(model_runs.patterns(LSB, AFTER0, AFTER1))
    names = [name for name, _ in model_runs.patterns(LSB, AFTER0, AFTER1)]
    assert names[:5] == ["search_after0", "search_test0", "search_after1", "search_test1", "settle"]
    for k in range(15):
        assert rows["search_test0"][k] - rows["search_after0"][k] == pytest.approx(thresholds.PRESET_DISTANCE)
        assert rows["search_after1"][k] - rows["search_test1"][k] == pytest.approx(thresholds.PRESET_DISTANCE)
    for c in range(16):
        assert names[names.index(f"code{c}") + 1] == f"hold{c}"
        assert rows[f"code{c}"] == rows[f"hold{c}"] == [(c - 7.5) * LSB] * 15
    assert rows["settle"] == rows["code0"]


def test_aperture_ramps_cross_each_threshold_at_the_bisected_time():
    control = model_runs.aperture_control(1e-3, 2e-3, 0.2e9, 8)
    shape = [line.split(" = ")[1] for line in control if line.startswith("  let shape[")][:10]
    assert float(shape[1]) == pytest.approx(1.2 + (1e-3 - 0.2e9 * model_runs.APERTURE_RAMP) / 2)
    assert float(shape[5]) == pytest.approx(1.2 + (1e-3 + 0.2e9 * model_runs.APERTURE_RAMP) / 2)
    assert float(shape[9]) == pytest.approx(1.2 + (2e-3 - 0.2e9 * model_runs.APERTURE_RAMP) / 2)

    # Ramps centre on the second and fourth edges
    rising = [float(shape[i].split(" + ")[0]) for i in (2, 4)]
    assert sum(rising) / 2 == pytest.approx(model_runs.APERTURE_EDGES[0])
    assert shape[2].endswith("+ mid") and shape[6].endswith("+ midf")

    # A rising ramp that ends high crossed early, so the instant lies later
    text = "\n".join(control)
    assert "if rose > 0\n    let low = mid" in text and "if fell < 0\n    let lowf = midf" in text
