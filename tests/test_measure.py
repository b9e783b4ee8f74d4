"""Tests of the bench measurements."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    MeasureError, average_power, code_error, codes_at, dnl_inl, edge_times, ideal_code,
    ideal_thresholds, is_monotonic, main, ramp_signal, read_numbers, read_wrdata,
    settle_error, settling_edge, sine_signal, supply_span, threshold_error, worst)

ROOT = Path(__file__).resolve().parents[1]
LSB_WIDE = 1.2 / 16
LSB_NARROW = 0.6 / 16
PERIOD = 4e-9
FREQUENCY = 117.5e6
TSTART = 2e-9
FIRST_EDGE = 10e-9
VDD = 1.8


def write_wrdata(path, time, *vectors):
    """Write vectors the way ngspice wrdata does: a time and value pair per vector."""
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            fields = []
            for vector in vectors:
                fields += [f"{t:.8e}", f"{vector[index]:.8e}"]
            handle.write(" " + "  ".join(fields) + "\n")


def d_waveforms(codes, edges, latency=1.5e-9, transition=50e-12):
    """D[3:0] levels that take each code a latency after its sampling edge."""
    time = [0.0]
    levels = [0]
    for edge, code in zip(edges, codes):
        time += [edge + latency, edge + latency + transition]
        levels += [levels[-1], code]
    time.append(edges[-1] + 2 * PERIOD)
    levels.append(levels[-1])
    levels = np.array(levels)
    bits = [VDD * ((levels >> shift) & 1) for shift in (3, 2, 1, 0)]
    return np.array(time), bits


@pytest.fixture
def sine_codes():
    """Codes of a 0.97 full-scale sine seen 150 ps late, at the 0.6 V range."""
    amplitude = 0.97 * 0.3
    signal = sine_signal(amplitude, FREQUENCY, 0.0, TSTART)
    edges = edge_times(FIRST_EDGE, PERIOD, 100)
    codes = ideal_code(signal(edges + 150e-12), LSB_NARROW)
    return codes, edges, amplitude


# Ideal code

@pytest.mark.parametrize("lsb", [LSB_WIDE, LSB_NARROW])
def test_ideal_code_at_and_around_thresholds(lsb):
    for k in range(1, 16):
        threshold = (k - 8) * lsb
        assert ideal_code(threshold, lsb) == k - 1
        assert ideal_code(threshold + 1e-6, lsb) == k
        assert ideal_code(threshold - 1e-6, lsb) == k - 1
    assert list(ideal_code([-1.0, 1e-6, -1e-6, 1.0], lsb)) == [0, 8, 7, 15]


def test_ideal_code_scales_with_range():
    x = 3.5 * LSB_NARROW
    assert ideal_code(x, LSB_NARROW) == 11
    assert ideal_code(x, LSB_WIDE) == 9


# Codes from D waveforms

def test_codes_at_reads_bits_in_order():
    codes = [3, 12, 8, 1, 15, 0]
    edges = edge_times(FIRST_EDGE, PERIOD, len(codes))
    time, bits = d_waveforms(codes, edges)
    assert list(codes_at(time, *bits, edges + PERIOD / 2, VDD)) == codes

    # Reading at the rising edge gives the previous sample's code
    assert list(codes_at(time, *bits, edges, VDD)) == [0] + codes[:-1]


def test_codes_at_refuses_unsettled_bit():
    edges = edge_times(FIRST_EDGE, PERIOD, 3)
    time, bits = d_waveforms([5, 10, 5], edges, latency=1.98e-9, transition=50e-12)
    with pytest.raises(MeasureError, match="unsettled"):
        codes_at(time, *bits, edges + PERIOD / 2, VDD)


def test_codes_at_refuses_time_outside_waveform():
    edges = edge_times(FIRST_EDGE, PERIOD, 3)
    time, bits = d_waveforms([5, 10, 5], edges)
    with pytest.raises(MeasureError, match="outside"):
        codes_at(time, *bits, edges + 20 * PERIOD, VDD)


# Sine and ramp code error

def test_code_error_finds_delay(sine_codes):
    codes, edges, amplitude = sine_codes
    signal = sine_signal(amplitude, FREQUENCY, 0.0, TSTART)
    max_error, tau, errors = code_error(codes, edges, signal, LSB_NARROW)
    assert max_error == 0
    assert not errors.any()
    assert abs(tau - 150e-12) <= 10e-12


@pytest.mark.parametrize("amplitude_scale, frequency_scale", [(2, 1), (1, 2)])
def test_code_error_catches_double_slope(sine_codes, amplitude_scale, frequency_scale):
    codes, edges, amplitude = sine_codes
    signal = sine_signal(amplitude_scale * amplitude, frequency_scale * FREQUENCY, 0.0, TSTART)
    max_error, _, _ = code_error(codes, edges, signal, LSB_NARROW)
    assert max_error >= 3


def test_code_error_catches_swapped_delay_sign(sine_codes):
    codes, edges, amplitude = sine_codes
    signal = sine_signal(amplitude, FREQUENCY, 0.0, TSTART)
    max_error, tau, _ = code_error(codes, edges, signal, LSB_NARROW, window=(-150e-12, -150e-12))
    assert tau == pytest.approx(-150e-12)
    assert max_error >= 2


def test_code_error_breaks_ties_by_sum_of_errors(sine_codes):
    codes, edges, amplitude = sine_codes
    signal = sine_signal(amplitude, FREQUENCY, 0.0, TSTART)
    peak = int(np.argmax(codes))
    codes[peak] -= 1
    max_error, tau, errors = code_error(codes, edges, signal, LSB_NARROW)
    assert max_error == 1
    assert abs(tau - 150e-12) <= 10e-12
    assert list(np.flatnonzero(errors)) == [peak]


def test_code_error_prefers_tau_nearest_zero():
    edges = edge_times(FIRST_EDGE, PERIOD, 8)
    signal = ramp_signal(-2 * LSB_WIDE, 2 * LSB_WIDE, 0.0, 100e-9)
    codes = ideal_code(signal(edges), LSB_WIDE)
    max_error, tau, _ = code_error(codes, edges, signal, LSB_WIDE, window=(-50e-12, 80e-12))
    assert max_error == 0
    assert tau == 0.0


@pytest.mark.parametrize("first, second", [((30, +1), (45, -2)), ((30, -2), (45, +1))])
def test_code_error_picks_worst_sample_in_either_order(first, second):
    edges = edge_times(FIRST_EDGE, PERIOD, 72)
    tstop = edges[-1] + PERIOD
    signal = ramp_signal(-9 * LSB_WIDE, 9 * LSB_WIDE, FIRST_EDGE, tstop)
    codes = ideal_code(signal(edges), LSB_WIDE)
    for sample, shift in (first, second):
        codes[sample] += shift
    max_error, _, errors = code_error(codes, edges, signal, LSB_WIDE)
    worst_sample = 30 if first[1] == -2 else 45
    assert max_error == 2
    assert worst(errors) == (worst_sample, -2.0)


def test_ramp_signal_holds_ends():
    signal = ramp_signal(-0.6, 0.6, 10e-9, 20e-9)
    assert list(signal([0.0, 10e-9, 15e-9, 20e-9, 30e-9])) == pytest.approx([-0.6, -0.6, 0.0, 0.6, 0.6])


# Linearity

def test_dnl_inl_of_one_moved_threshold():
    thresholds = ideal_thresholds(LSB_NARROW)
    thresholds[7] += 0.3 * LSB_NARROW
    dnl, inl, max_dnl, max_inl = dnl_inl(thresholds, LSB_NARROW)
    expected_dnl = np.zeros(14)
    expected_dnl[6:8] = [0.3, -0.3]
    expected_inl = np.zeros(15)
    expected_inl[7] = 0.3
    assert dnl == pytest.approx(expected_dnl, abs=1e-9)
    assert inl == pytest.approx(expected_inl, abs=1e-9)
    assert (max_dnl, max_inl) == pytest.approx((0.3, 0.3))
    assert threshold_error(thresholds, LSB_NARROW)[7] == pytest.approx(0.3)


def test_dnl_inl_sign_follows_move():
    thresholds = ideal_thresholds(LSB_NARROW)
    thresholds[7] -= 0.3 * LSB_NARROW
    dnl, inl, _, _ = dnl_inl(thresholds, LSB_NARROW)
    assert dnl[6] == pytest.approx(-0.3)
    assert dnl[7] == pytest.approx(0.3)
    assert inl[7] == pytest.approx(-0.3)


def test_inl_uses_end_point_line():
    thresholds = ideal_thresholds(LSB_WIDE)
    thresholds[14] += 0.28 * LSB_WIDE
    dnl, inl, _, max_inl = dnl_inl(thresholds, LSB_WIDE)
    assert dnl[13] == pytest.approx(0.28)
    expected_inl = -0.02 * np.arange(15)
    expected_inl[14] = 0.0
    assert inl == pytest.approx(expected_inl, abs=1e-9)
    assert max_inl == pytest.approx(0.26)
    assert worst(inl)[0] == 13


@pytest.mark.parametrize("moves", [((3, 0.2), (10, -0.35)), ((3, -0.35), (10, 0.2))])
def test_dnl_worst_in_either_order(moves):
    thresholds = ideal_thresholds(LSB_NARROW)
    for index, move in moves:
        thresholds[index] += move * LSB_NARROW
    dnl, inl, max_dnl, max_inl = dnl_inl(thresholds, LSB_NARROW)
    worst_index = moves[0][0] if moves[0][1] == -0.35 else moves[1][0]
    assert max_dnl == pytest.approx(0.35)
    assert max_inl == pytest.approx(0.35)
    assert worst(inl) == (worst_index, pytest.approx(-0.35))


def test_dnl_inl_input_checks():
    thresholds = ideal_thresholds(LSB_NARROW)
    with pytest.raises(MeasureError, match="15"):
        dnl_inl(thresholds[:14], LSB_NARROW)
    thresholds[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        dnl_inl(thresholds, LSB_NARROW)

    # A crossed pair still gives numbers, flagged as not monotonic
    thresholds = ideal_thresholds(LSB_NARROW)
    thresholds[[5, 6]] = thresholds[[6, 5]]
    dnl, _, _, _ = dnl_inl(thresholds, LSB_NARROW)
    assert dnl[5] == pytest.approx(-2.0)
    assert not is_monotonic(thresholds)
    assert is_monotonic(ideal_thresholds(LSB_NARROW))


# Ladder settling

@pytest.mark.parametrize("position", [(0, 0), (2, 9)])
def test_settle_error_picks_worst_first_or_last(position):
    rest = np.array([0.90, 1.20, 1.50])
    samples = rest[:, np.newaxis] + np.full((3, 10), 0.01 * LSB_WIDE)
    samples[1, 4] = rest[1] + 0.05 * LSB_WIDE
    samples[position] = rest[position[0]] - 0.08 * LSB_WIDE
    figure, tap, cycle = settle_error(samples, rest, LSB_WIDE)
    assert figure == pytest.approx(0.08)
    assert (tap, cycle) == position


def test_settle_error_input_checks():
    with pytest.raises(MeasureError):
        settle_error(np.zeros((3, 10)), np.zeros(2), LSB_WIDE)
    with pytest.raises(MeasureError, match="NaN"):
        settle_error(np.full((2, 2), np.nan), np.zeros(2), LSB_WIDE)


# Supply power

def square_supply(periods=30):
    """1.8 V and a square current, -1 mA then -3 mA, on an uneven time grid."""
    rng = np.random.default_rng(7)
    half = PERIOD / 2
    edges = half * np.arange(2 * periods + 1)
    time = [edges, edges + 1e-12, rng.uniform(0, edges[-1], 500)]
    time = np.unique(np.concatenate(time))
    time = time[time <= edges[-1]]
    phase = np.floor((time - 0.5e-12) / half).astype(int) % 2
    amps = np.where(phase == 0, -1e-3, -3e-3)
    return time, np.full(time.size, 1.8), amps


def test_average_power_of_square_current():
    time, volts, amps = square_supply()
    t0 = 5.3e-9
    assert average_power(time, volts, amps, t0, t0 + 20 * PERIOD) == pytest.approx(3.6e-3, rel=1e-6)


def test_average_power_sums_sources_with_sign():
    time, volts, amps = square_supply()
    reference = np.full(time.size, 0.9)
    sunk = np.full(time.size, 100e-6)
    total = average_power(time, [volts, reference], [amps, sunk], 8e-9, 8e-9 + 20 * PERIOD)
    assert total == pytest.approx(3.6e-3 - 90e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="window"):
        average_power(time, volts, amps, 0.0, 2e-6)


# Input files

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.data"
    write_wrdata(path, [0.0, 1e-9, 2e-9], [0.0, 0.9, 1.8], [1.8, 0.9, 0.0])
    data = read_wrdata(path, ["a", "b"])
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["a"]) == [0.0, 0.9, 1.8]
    assert list(data["b"]) == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no data"),
    (" 0 1 0 2\n 1e-9 1 1e-9 abc\n", "non-numeric"),
    (" 0 1 0 2\n 1e-9 1 1e-9\n", "expected 4 columns"),
    (" 0 1 0 2\n 1e-9 nan 1e-9 2\n", "NaN"),
    (" 0 1 0 2\n 2e-9 1 2e-9 2\n 1e-9 1 1e-9 2\n", "backwards"),
    (" 0 1 0 2\n 1e-9 1 2e-9 2\n", "differs"),
])
def test_read_wrdata_refuses_bad_input(tmp_path, text, message):
    path = tmp_path / "wave.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["a", "b"])


def test_read_numbers_counts_and_comments(tmp_path):
    path = tmp_path / "thresholds.txt"
    path.write_text("# generated\n" + "\n".join(str(v) for v in ideal_thresholds(LSB_WIDE)) + "\n")
    assert read_numbers(path, 15) == pytest.approx(ideal_thresholds(LSB_WIDE))
    with pytest.raises(MeasureError, match="expected 14"):
        read_numbers(path, 14)


# Command line

def test_cli_sine_end_to_end(tmp_path, capsys, sine_codes):
    codes, edges, amplitude = sine_codes
    time, bits = d_waveforms(codes, edges)
    path = tmp_path / "sine.data"
    write_wrdata(path, time, *bits)
    codes_out = tmp_path / "codes.csv"
    common = [str(path), "--fullscale", "0.6", "--amplitude", str(amplitude),
              "--frequency", str(FREQUENCY), "--tstart", str(TSTART),
              "--first-edge", str(FIRST_EDGE), "--samples", "100", "--vdd", str(VDD)]

    assert main(["sine", *common, "--codes-out", str(codes_out)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["max_error_lsb"] == "0"
    assert abs(int(figures["tau_ps"]) - 150) <= 10
    rows = codes_out.read_text().splitlines()
    assert rows[0].startswith("# generated by model/measure.py")
    assert [int(row.split(",")[2]) for row in rows[2:]] == list(codes)

    # Reading D at the rising edge instead of the falling one must show
    assert main(["sine", *common, "--read-delay", "0"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["max_error_lsb"]) >= 2


def test_cli_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "model.measure", "dnl", str(tmp_path / "absent.txt"),
         "--fullscale", "0.6"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


# Latency rails

def rails(q_step, qb_step, rise=100e-12):
    """Q rising at q_step and QB falling at qb_step, straight ramps of the given length."""
    time = np.linspace(0, 8e-9, 8001)
    q = np.clip((time - q_step) / rise, 0, 1) * VDD
    qb = VDD - np.clip((time - qb_step) / rise, 0, 1) * VDD
    return time, q, qb


def test_rail_delay_takes_the_later_rail():
    from model.measure import rail_delay
    time, q, qb = rails(1.3e-9, 1.5e-9)
    delay, slew = rail_delay(time, q, qb, 1e-9, True, VDD, PERIOD)
    assert delay == pytest.approx(0.55e-9, abs=2e-12)
    assert slew == pytest.approx(60e-12, abs=2e-12)
    time, q, qb = rails(1.5e-9, 1.3e-9)
    delay, _ = rail_delay(time, q, qb, 1e-9, True, VDD, PERIOD)
    assert delay == pytest.approx(0.55e-9, abs=2e-12)


def test_rail_delay_refuses_a_wrong_decision():
    from model.measure import rail_delay
    time, q, qb = rails(1.3e-9, 1.5e-9)
    assert rail_delay(time, q, qb, 1e-9, False, VDD, PERIOD) == (None, None)


def test_rail_delay_counts_a_glitch():
    from model.measure import rail_delay
    time, q, qb = rails(1.3e-9, 1.5e-9)
    glitch = (time > 2.0e-9) & (time < 2.2e-9)
    qb[glitch] = VDD
    delay, _ = rail_delay(time, q, qb, 1e-9, True, VDD, PERIOD)
    assert delay > 1.1e-9


def test_rail_delay_needs_the_whole_period():
    from model.measure import rail_delay
    time, q, qb = rails(1.3e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        rail_delay(time, q, qb, 5e-9, True, VDD, PERIOD)


def test_crossing_direction():
    from model.measure import crossing
    time, q, qb = rails(1.3e-9, 1.5e-9)
    assert crossing(time, q, VDD / 2, 0, True) == pytest.approx(1.35e-9, abs=1e-12)
    assert crossing(time, q, VDD / 2, 0, False) is None
    assert crossing(time, qb, VDD / 2, 0, False) == pytest.approx(1.55e-9, abs=1e-12)


def test_figure_from_printed_text():
    from model.measure import figure_from
    text = "encoder_delay_ns = 0.4200\nworst path T8 -> D3\n"
    assert figure_from(text, "encoder_delay_ns") == pytest.approx(0.42)
    for broken in ("", "encoder_delay_ns = x\n", "encoder_delay_ns = 1\nencoder_delay_ns = 2\n", "encoder_delay_ns = nan\n"):
        with pytest.raises(MeasureError):
            figure_from(broken, "encoder_delay_ns")


# Settling after a RANGE change

def test_settling_edge_of_known_decay():
    rest = np.array([0.90, 1.20, 1.50])
    edges = np.arange(12)
    samples = rest[:, np.newaxis] + np.zeros((3, 12))
    samples[2] += 0.1 * np.exp(-edges / 2.0)
    # 0.1 exp(-n/2) falls below 3.75 mV from edge index 7 on, the 8th edge
    assert settling_edge(samples, rest, 0.1 * LSB_NARROW) == (8, 2, pytest.approx(0.1 * np.exp(-3.0)))
    # Twice the tolerance settles one edge earlier
    assert settling_edge(samples, rest, 0.1 * LSB_WIDE)[0] == 7


def test_settling_edge_counts_from_the_last_excursion_of_either_sign():
    rest = np.array([1.0, 1.1])
    samples = rest[:, np.newaxis] + np.zeros((2, 10))
    samples[0, 1] += 0.05
    samples[1, 5] -= 0.01
    assert settling_edge(samples, rest, 0.004) == (7, 1, pytest.approx(0.01))
    assert settling_edge(rest[:, np.newaxis] + np.zeros((2, 4)), rest, 0.004) == (1, None, 0.0)


def test_settling_edge_refuses_an_unsettled_end_and_bad_input():
    rest = np.array([1.0, 1.1])
    samples = rest[:, np.newaxis] + np.zeros((2, 6))
    samples[1, -1] += 0.01
    assert settling_edge(samples, rest, 0.004)[0] is None
    with pytest.raises(MeasureError):
        settling_edge(samples, rest[:1], 0.004)
    with pytest.raises(MeasureError, match="tolerance"):
        settling_edge(samples, rest, 0.0)
    samples[0, 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settling_edge(samples, rest, 0.004)


TOGGLE_TAPS = [f"{side}{k}" for k in range(1, 16) for side in ("refp", "refn")]
TOGGLE_VDD = 1.62
TOGGLE_TAU = 4e-9


def toggle_run(folder, kick=0.0, raised=25.875e-9, lowered=73.875e-9, stop=122e-9):
    """Files of a RANGE toggle run whose references settle exponentially with TOGGLE_TAU.

    Every reference jumps by kick right after each clock edge and recovers in 200 ps.
    """
    time = np.arange(0.0, stop, 10e-12)
    starts = 2e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    phase = time[:, np.newaxis] - starts
    clk = TOGGLE_VDD * np.clip(np.minimum(phase / 50e-12, (1.975e-9 - phase) / 50e-12), 0, 1).max(axis=1)
    source = TOGGLE_VDD * ((time >= raised) & (time < lowered))

    wide = 0.9 + 0.02 * np.arange(30)
    narrow = wide + 0.131
    taps = []
    for index in range(30):
        towards_narrow = narrow[index] + (wide[index] - narrow[index]) * np.exp(-np.clip(time - raised, 0, None) / TOGGLE_TAU)
        towards_wide = wide[index] + (towards_narrow - wide[index]) * np.exp(-np.clip(time - lowered, 0, None) / TOGGLE_TAU)
        kicks = kick * np.where(phase > 60e-12, np.exp(-(phase - 60e-12) / 200e-12), 0).sum(axis=1)
        taps.append(np.where(time < lowered, towards_narrow, towards_wide) + kicks)

    write_wrdata(folder / "range_toggle_taps.txt", time, source, clk, *taps)
    write_wrdata(folder / "range_toggle_rest_wide.txt", [0.0], *[[value] for value in wide])
    write_wrdata(folder / "range_toggle_rest_narrow.txt", [0.0], *[[value] for value in narrow])


def run_post(folder, bench="range_toggle"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(TOGGLE_VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches/post.py"), bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_range_toggle_counts_edges_of_each_direction(tmp_path):
    # 131 mV decays to 3.75 mV in 14.2 ns and to 7.5 mV in 11.4 ns. The change is 150 ps before an edge,
    # so the edges are sampled 0.1, 4.1, 8.1, 12.1 and 16.1 ns after it.
    toggle_run(tmp_path, kick=0.02)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"narrow_cycles": "5", "wide_cycles": "4", "range_toggle_cycles": "5"}


def test_range_toggle_refuses_broken_runs(tmp_path):
    toggle_run(tmp_path)
    (tmp_path / "range_toggle_rest_narrow.txt").unlink()
    assert run_post(tmp_path).returncode != 0

    toggle_run(tmp_path)
    path = tmp_path / "range_toggle_taps.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "columns" in result.stderr

    # A run that ends before the references settle gives no count
    toggle_run(tmp_path, lowered=41.875e-9, stop=60e-9)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "do not settle" in result.stderr

    # RANGE that never falls
    toggle_run(tmp_path, lowered=200e-9)
    assert "RANGE must rise once" in run_post(tmp_path).stderr


def decision_rails(decisions, swapped=(), undecided=()):
    """Rails of three comparators that follow a square input, deciding 0.3 ns after each edge."""
    time = np.linspace(0, 8e-9, 801)
    edges = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    differential = np.zeros_like(time)
    t_rails = np.zeros((3, time.size))
    for edge, decision in zip(edges, decisions):
        differential[time >= edge - 0.4e-9] = 0.3 if decision else -0.3
        for comparator in range(3):
            level = decision != (comparator in swapped)
            if comparator in undecided:
                continue
            t_rails[comparator, time >= edge + 0.3e-9] = VDD if level else 0.0
    tb_rails = VDD - t_rails
    for comparator in undecided:
        t_rails[comparator] = tb_rails[comparator] = VDD
    return time, differential, t_rails, tb_rails, edges


def test_wrong_decisions_of_correct_rails():
    from model.measure import wrong_decisions
    time, differential, t_rails, tb_rails, edges = decision_rails([1, 0, 1])
    assert wrong_decisions(time, differential, t_rails, tb_rails, edges, 1.0e-9, VDD) == (0, [])


def test_wrong_decisions_counts_crossed_and_undecided_rails():
    from model.measure import wrong_decisions
    time, differential, t_rails, tb_rails, edges = decision_rails([0, 1, 0], swapped=[1])
    assert wrong_decisions(time, differential, t_rails, tb_rails, edges, 1.0e-9, VDD) == (3, [(0, 1), (1, 1), (2, 1)])
    time, differential, t_rails, tb_rails, edges = decision_rails([1, 1, 0], undecided=[2])
    assert wrong_decisions(time, differential, t_rails, tb_rails, edges, 1.0e-9, VDD)[0] == 3


def test_wrong_decisions_reads_at_the_given_delay():
    from model.measure import wrong_decisions
    time, differential, t_rails, tb_rails, edges = decision_rails([1, 0, 1])
    # Before the rails move, each read still holds the previous decision, or 0 at the first edge
    assert wrong_decisions(time, differential, t_rails, tb_rails, edges, 0.1e-9, VDD)[0] == 9


def test_wrong_decisions_refuses_bad_input():
    from model.measure import wrong_decisions
    time, differential, t_rails, tb_rails, edges = decision_rails([1, 0, 1])
    with pytest.raises(MeasureError):
        wrong_decisions(time, differential, t_rails[:2], tb_rails, edges, 1.0e-9, VDD)
    with pytest.raises(MeasureError):
        wrong_decisions(time, differential, t_rails, tb_rails, edges, 4.0e-9, VDD)
    with pytest.raises(MeasureError):
        wrong_decisions(time, differential, t_rails, tb_rails, edges, 1.0e-9, 0.0)

# Supply span

def supply_rails(dip=-0.03, lift=0.01):
    time = np.linspace(0, 20e-9, 2001)
    low = np.zeros_like(time)
    low[(time > 12e-9) & (time < 12.2e-9)] = lift
    low[(time > 15e-9) & (time < 15.2e-9)] = dip
    high = VDD + 0.5 * low
    high[(time > 1e-9) & (time < 1.5e-9)] = 0.5
    return time, high, low


def test_supply_span_known_answer():
    time, high, low = supply_rails()
    lowest, highest, ground = supply_span(time, high, low, FIRST_EDGE)
    assert lowest == pytest.approx(VDD - 0.005)
    assert highest == pytest.approx(VDD + 0.015)
    assert ground == pytest.approx(0.03)


def test_supply_span_ground_in_both_signs():
    time, high, low = supply_rails(dip=-0.01, lift=0.04)
    assert supply_span(time, high, low, FIRST_EDGE)[2] == pytest.approx(0.04)
    time, high, low = supply_rails(dip=-0.04, lift=0.01)
    assert supply_span(time, high, low, FIRST_EDGE)[2] == pytest.approx(0.04)


def test_supply_span_ignores_start_up_only_before_start():
    time, high, low = supply_rails()
    assert supply_span(time, high, low, 0.0)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["nan", "short", "start"])
def test_supply_span_rejects_bad_input(case):
    time, high, low = supply_rails()
    start = FIRST_EDGE
    if case == "nan":
        high[500] = np.nan
    elif case == "short":
        low = low[:-1]
    else:
        start = 30e-9
    with pytest.raises(MeasureError):
        supply_span(time, high, low, start)
