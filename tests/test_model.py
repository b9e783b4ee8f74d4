"""Tests of the behavioural model."""

import json
import math

import numpy as np
import pytest

from model import blotherm, measure

FULLSCALE = 0.6
LSB = measure.lsb_of(FULLSCALE)


def table():
    """The ideal quantizer's parameter table, to be changed by a test."""
    parameters = blotherm.ideal_parameters(FULLSCALE)
    return {
        "corner": "tt", "fullscale": FULLSCALE,
        "thresholds": {"source": "test", "after0_v": list(parameters.after0), "after1_v": list(parameters.after1)},
        "gradient": {"source": "test", "slope": 0.0, "span_v": 0.6, "taps": [[8 + k, 24 - k] for k in range(1, 16)]},
        "skew": {"source": "test", "delay_s": [100e-12] * 15},
        "kickback": {"source": "test", "previous_code_v": [[0.0] * 16 for _ in range(15)],
                     "search_after0_v": [0.0] * 15, "search_after1_v": [0.0] * 15},
        "noise": {"source": "test", "sigma_v": 0.0},
    }


def fitted_sndr(codes, cycles, points):
    """SNDR by a least-squares sine fit in time, independent of the model's FFT."""
    phase = 2 * np.pi * cycles / points * np.arange(points)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(points)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ weights
    return 10 * math.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(error ** 2))


def direct_codes(amplitude_lsb, points=blotherm.POINTS, cycles=blotherm.CYCLES, phase=0.3):
    """A 16-level quantizer written out directly: the count of thresholds (k - 8) LSB below the input."""
    x = amplitude_lsb * np.sin(2 * np.pi * cycles / points * np.arange(points) + phase)
    return np.clip(np.floor(x) + 8, 0, 15)


# SNDR with a known answer

def test_ideal_quantizer_sndr():
    value, codes = blotherm.sndr(blotherm.ideal_parameters(FULLSCALE))

    # 6.02 N + 1.76 - 0.5 dB is 25.34 dB. At this level a 16-level quantizer's error is not uniform, and the
    # direct quantizer gives 25.89 dB by both the FFT and a sine fit.
    assert value == pytest.approx(25.34, abs=0.6)
    assert value == pytest.approx(fitted_sndr(direct_codes(8 * 10 ** (-0.5 / 20)), blotherm.CYCLES, blotherm.POINTS), abs=0.02)
    assert np.array_equal(codes, direct_codes(8 * 10 ** (-0.5 / 20)))


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_amplitude_off_by_two_changes_the_sndr(factor):
    expected, _ = blotherm.sndr(blotherm.ideal_parameters(FULLSCALE))
    wrong = blotherm.sndr_db(direct_codes(factor * 8 * 10 ** (-0.5 / 20)))
    assert abs(expected - wrong) > 3


def test_sine_level_is_half_the_range():
    assert blotherm.amplitude_of(FULLSCALE, -0.5) == pytest.approx(0.3 * 10 ** (-0.5 / 20))
    assert blotherm.amplitude_of(1.2, 0.0) == pytest.approx(8 * measure.lsb_of(1.2))


def test_sndr_needs_noise():
    with pytest.raises(ValueError):
        blotherm.sndr_db(np.sin(2 * np.pi * blotherm.CYCLES / blotherm.POINTS * np.arange(blotherm.POINTS)))


# Thresholds, kickback and gradient

def dc_code(parameters, level, previous_code=0):
    decisions = np.arange(1, 16) <= previous_code
    t, tb = blotherm.decide(level - blotherm.thresholds(parameters, previous_code, decisions))
    return blotherm.encode(t, tb)


def test_threshold_error_moves_the_transition_its_own_way():
    entries = table()
    for side in ("after0_v", "after1_v"):
        entries["thresholds"][side][7] = 0.3 * LSB
    parameters = blotherm.Parameters(entries)
    assert dc_code(parameters, 0.1 * LSB) == 7
    assert dc_code(parameters, 0.4 * LSB) == 8
    assert dc_code(parameters, -0.1 * LSB) == 7


def test_previous_decision_picks_its_threshold():
    entries = table()
    entries["thresholds"]["after0_v"][7] = 0.2 * LSB
    entries["thresholds"]["after1_v"][7] = -0.2 * LSB
    parameters = blotherm.Parameters(entries)
    assert dc_code(parameters, 0.0, previous_code=7) == 7
    assert dc_code(parameters, 0.0, previous_code=8) == 8


def test_kick_of_the_previous_code_replaces_the_search_kick():
    entries = table()
    entries["kickback"]["previous_code_v"][7][3] = 0.25 * LSB
    entries["kickback"]["search_after0_v"][7] = -0.1 * LSB
    parameters = blotherm.Parameters(entries)
    levels = blotherm.thresholds(parameters, 3, np.arange(1, 16) <= 3)
    assert levels[7] == pytest.approx(0.35 * LSB)
    assert levels[6] == pytest.approx(-LSB)


def test_linear_gradient_cancels_on_symmetric_taps():
    parameters = blotherm.Parameters({**table(), "gradient": {**table()["gradient"], "slope": 0.05}})
    assert np.abs(blotherm.gradient_shift(parameters)).max() < 1e-12


def test_gradient_bows_the_ladder():
    # With R (1 + g (x - 1/2)) the middle node sits g/8 of the span low
    error = blotherm.gradient_error(0.04, 0.6, [0, 16, 32])
    assert error == pytest.approx([0.0, -0.6 * 0.04 / 8, 0.0])


def test_skew_samples_each_slice_at_its_own_time():
    entries = table()
    entries["skew"]["delay_s"][7] = 200e-12
    parameters = blotherm.Parameters(entries)

    # A ramp of 1 LSB per 100 ps that crosses zero at the mean delay reaches slice 8 late by about 1 LSB
    mean = np.mean(entries["skew"]["delay_s"])
    ramp = lambda t: (t - mean) / 100e-12 * LSB * 0.5  # noqa: E731
    codes = blotherm.convert(parameters, ramp, 1)
    assert codes[0] == 8


# Encoder

def thermometer(code):
    t = [1 if k <= code else 0 for k in range(1, 16)]
    return t, [1 - bit for bit in t]


@pytest.mark.parametrize("code", range(16))
def test_encoder_counts_a_thermometer_code(code):
    assert blotherm.encode(*thermometer(code)) == code


def majority_count(t):
    """Ones of the thermometer after a maj3 over each slice and its neighbours, with T0 = 1 and T16 = 0."""
    rail = [1] + list(t) + [0]
    return sum(rail[k - 1] + rail[k] + rail[k + 1] >= 2 for k in range(1, 16))


@pytest.mark.parametrize("code", range(16))
@pytest.mark.parametrize("bubble", range(1, 16))
def test_encoder_corrects_a_single_bubble(code, bubble):
    t, tb = thermometer(code)
    t[bubble - 1], tb[bubble - 1] = 1 - t[bubble - 1], 1 - tb[bubble - 1]

    # A bubble next to the edge is a clean code; one two slices from it moves the code by one
    assert blotherm.encode(t, tb) == majority_count(t)
    assert abs(majority_count(t) - code) <= 1


@pytest.mark.parametrize("code", range(16))
@pytest.mark.parametrize("slice_index", range(1, 16))
def test_undecided_slice_gives_a_code_beside(code, slice_index):
    t, tb = thermometer(code)
    t[slice_index - 1] = tb[slice_index - 1] = 1
    assert blotherm.encode(t, tb) in {code, code + 1 if slice_index > code else code - 1}


def test_undecided_band_holds_both_rails_high():
    t, tb = blotherm.decide([0.5e-6, -2e-6, 3e-6], undecided=1e-6)
    assert list(t) == [1, 0, 1] and list(tb) == [1, 1, 0]


# Parameter files

def write(path, entries):
    path.write_text(json.dumps(entries))
    return path


def test_parameter_file_reads_back(tmp_path):
    parameters = blotherm.Parameters.read(write(tmp_path / "p.json", table()))
    assert parameters.sources["noise"] == "test"


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        blotherm.main([str(tmp_path / "absent.json")])


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(table())[:-40])
    with pytest.raises(SystemExit):
        blotherm.main([str(path)])


@pytest.mark.parametrize("change", [
    lambda e: e.pop("skew"),
    lambda e: e["thresholds"].pop("source"),
    lambda e: e["thresholds"]["after0_v"].pop(),
    lambda e: e["thresholds"]["after1_v"].__setitem__(3, "0.1"),
    lambda e: e["kickback"]["previous_code_v"][2].pop(),
    lambda e: e["noise"].__setitem__("sigma_v", -1e-3),
    lambda e: e["gradient"]["taps"].__setitem__(0, [8, 40]),
    lambda e: e.__setitem__("fullscale", 0),
])
def test_incomplete_parameter_file_fails(tmp_path, change):
    entries = table()
    change(entries)
    with pytest.raises(blotherm.ParameterError):
        blotherm.Parameters.read(write(tmp_path / "p.json", entries))


def test_nan_in_parameter_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(table()).replace('"sigma_v": 0.0', '"sigma_v": NaN'))
    with pytest.raises(blotherm.ParameterError):
        blotherm.Parameters.read(path)


def test_report_prints_each_source_and_the_sndr(tmp_path, capsys):
    blotherm.main([str(write(tmp_path / "p.json", table()))])
    out = capsys.readouterr().out
    for key in ("thresholds", "gradient", "skew", "kickback", "noise"):
        assert f"model: {key} from test" in out
    assert "estimate from .noise" in out
    assert float(out.split("sndr_db = ")[1].split()[0]) == pytest.approx(25.89, abs=0.01)


# Preamplifier pole

FREQUENCY = 117.5e6


@pytest.mark.parametrize("pole", [100e-12, 400e-12])
def test_pole_gives_the_single_pole_gain_and_lag(pole):
    omega = 2 * np.pi * FREQUENCY
    filtered = blotherm.through_pole(lambda t: np.sin(omega * t), pole)
    t = np.linspace(30e-9, 40e-9, 501)
    expected = np.sin(omega * t - math.atan(omega * pole)) / math.sqrt(1 + (omega * pole) ** 2)
    assert np.abs(filtered(t) - expected).max() < 1e-4


def test_pole_delays_a_ramp_by_its_time_constant():
    pole = 300e-12
    filtered = blotherm.through_pole(lambda t: 1e9 * t, pole)
    assert float(filtered(np.float64(50e-9))) == pytest.approx(1e9 * (50e-9 - pole), abs=1e-4)


@pytest.mark.parametrize("pole", [0.0, 200e-12])
def test_delay_shifts_the_filtered_signal(pole):
    omega = 2 * np.pi * FREQUENCY
    t = np.linspace(30e-9, 40e-9, 101)
    late = blotherm.through_pole(lambda t: np.sin(omega * t), pole, 150e-12)(t)
    assert np.abs(late - blotherm.through_pole(lambda t: np.sin(omega * t), pole)(t - 150e-12)).max() < 1e-9
    assert np.abs(late - blotherm.through_pole(lambda t: np.sin(omega * t), pole)(t + 150e-12)).max() > 0.1


def test_no_pole_leaves_the_signal_alone():
    signal = blotherm.sine(0.2, FREQUENCY)
    assert blotherm.through_pole(signal, 0.0) is signal


def test_pole_keeps_the_shape_of_its_times():
    filtered = blotherm.through_pole(lambda t: np.cos(t * 1e9), 200e-12)
    times = np.linspace(10e-9, 20e-9, 9000).reshape(600, 15)
    assert filtered(times).shape == (600, 15)
    assert filtered(times)[599, 14] == pytest.approx(float(filtered(np.float64(times[599, 14]))))


def test_pole_moves_codes_of_a_fast_sine():
    entries = table()
    entries["skew"]["delay_s"] = [0.0] * 15
    plain = blotherm.Parameters(entries)
    entries["preamp"] = {"source": "test", "pole_s": 300e-12, "delay_s": 0.0}
    slowed = blotherm.Parameters(entries)
    assert slowed.pole == 300e-12 and slowed.sources["preamp"] == "test"
    signal = blotherm.sine(7.5 * LSB, FREQUENCY, phase=0.0)
    codes = blotherm.convert(slowed, signal, 200, seed=1)
    assert (codes != blotherm.convert(plain, signal, 200, seed=1)).sum() > 20

    # The pole's codes are those of the input 300 ps earlier and 0.97 of the size
    omega = 2 * np.pi * FREQUENCY
    late = blotherm.sine(7.5 * LSB / math.sqrt(1 + (omega * 300e-12) ** 2), FREQUENCY, phase=-math.atan(omega * 300e-12))
    assert (codes != blotherm.convert(plain, late, 200, seed=1)).sum() <= 2


@pytest.mark.parametrize("section", [{"source": "test", "pole_s": -1e-12, "delay_s": 0.0},
                                     {"source": "test", "pole_s": 1e-12, "delay_s": -1e-12},
                                     {"pole_s": 1e-10, "delay_s": 0.0}, {"source": "test", "delay_s": 0.0}])
def test_bad_preamp_section_fails(section):
    entries = table()
    entries["preamp"] = section
    with pytest.raises(blotherm.ParameterError):
        blotherm.Parameters(entries)


def test_aperture_samples_later():
    entries = table()
    entries["skew"]["delay_s"] = [0.0] * 15
    entries["aperture"] = {"source": "test", "delay_s": 100e-12}
    late = blotherm.Parameters(entries)
    assert late.aperture == 100e-12 and late.sources["aperture"] == "test"
    ramp = lambda t: (t * 1e9 - 50) * LSB
    codes = blotherm.convert(late, ramp, 40, sample_rate=1e9)
    entries.pop("aperture")
    entries["skew"]["delay_s"] = [100e-12] * 15
    assert np.array_equal(codes, blotherm.convert(blotherm.Parameters(entries), ramp, 40, sample_rate=1e9))
    entries["aperture"] = {"source": "test"}
    with pytest.raises(blotherm.ParameterError):
        blotherm.Parameters(entries)
