"""Blotherm bench measurements."""

import argparse
import math
import sys

import numpy as np

LEVELS = 16
MIDSCALE = 8
THRESHOLD_COUNT = LEVELS - 1
SETTLED_LOW = 0.2
SETTLED_HIGH = 0.8
BIT_WEIGHTS = (8, 4, 2, 1)


class MeasureError(ValueError):
    """Raised when an input cannot be measured."""


# Input files

def _read_lines(path):
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error


def read_wrdata(path, names):
    """Read an ngspice wrdata file of time and value column pairs, one pair per name."""
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names must be unique and not 'time': {names}")
    columns = 2 * len(names)

    lines = _read_lines(path)

    # Parse rows strictly
    rows = []
    line_numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns "
                               f"for {len(names)} vectors, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry in "
                               f"{line.strip()!r}") from None
        line_numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)

    # Check values and time axis
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path}:{line_numbers[np.flatnonzero(bad)[0]]}: NaN or infinite value")
    time = table[:, 0]
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {name} differs from the first one")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{line_numbers[backwards[0] + 1]}: time goes backwards")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def read_numbers(path, count=None):
    """Read whitespace-separated numbers, with '#' starting a comment."""
    lines = _read_lines(path)

    values = []
    for number, line in enumerate(lines, start=1):
        for field in line.split("#", 1)[0].split():
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric entry {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: NaN or infinite value")
            values.append(value)
    if not values:
        raise MeasureError(f"{path}: no data")
    if count is not None and len(values) != count:
        raise MeasureError(f"{path}: expected {count} numbers, found {len(values)}")
    return np.array(values)


# Quantizer conventions

def lsb_of(fullscale):
    if not fullscale > 0:
        raise MeasureError(f"full scale must be positive, got {fullscale}")
    return fullscale / LEVELS


def ideal_thresholds(lsb):
    """Thresholds (k - 8) LSB for k = 1..15, differential volts."""
    return (np.arange(1, LEVELS) - MIDSCALE) * lsb


def ideal_code(x, lsb):
    """Number of thresholds strictly below x (0..15)."""
    x = np.asarray(x, dtype=float)
    return np.count_nonzero(x[..., np.newaxis] > ideal_thresholds(lsb), axis=-1)


def edge_times(first_edge, period, count):
    """Rising CLK edges t_n = t0 + n T for n = 0..count-1."""
    if not period > 0 or count < 1:
        raise MeasureError(f"need a positive period and count, got {period} and {count}")
    return first_edge + period * np.arange(count)


def worst(values):
    """Index and signed value of the entry of largest magnitude (first one on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    flat = int(np.argmax(np.abs(values)))
    index = np.unravel_index(flat, values.shape)
    position = int(index[0]) if values.ndim == 1 else tuple(int(i) for i in index)
    return position, float(values[index])


# Codes from the D waveforms

def codes_at(time, d3, d2, d1, d0, sample_times, vdd):
    """Binary codes read from the analog D[3:0] waveforms at the given times."""
    time = np.asarray(time, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if sample_times.size == 0:
        raise MeasureError("no sample times")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError(f"sample times {sample_times.min():.4g} to {sample_times.max():.4g} s "
                           f"lie outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")

    code = np.zeros(sample_times.size, dtype=int)
    for name, weight, wave in zip(("D3", "D2", "D1", "D0"), BIT_WEIGHTS, (d3, d2, d1, d0)):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"{name} has {wave.size} points, time has {time.size}")
        level = np.interp(sample_times, time, wave) / vdd

        # Refuse a bit caught in transition rather than guess its value
        unsettled = np.flatnonzero((level > SETTLED_LOW) & (level < SETTLED_HIGH))
        if unsettled.size:
            first = unsettled[0]
            raise MeasureError(f"{name} unsettled at {sample_times[first] * 1e9:.4f} ns "
                               f"({level[first] * vdd:.3f} V of {vdd} V), "
                               f"{unsettled.size} samples in all")
        code += weight * (level > 0.5)
    return code


# Input signals of the benches

def sine_signal(amplitude, frequency, offset=0.0, tstart=0.0):
    """x(t) = A sin(2 pi f (t - tstart)) + offset."""
    def signal(t):
        t = np.asarray(t, dtype=float)
        # Hold the offset before tstart, as an ngspice SIN source does during its delay
        return np.where(t < tstart, offset,
                        amplitude * np.sin(2 * np.pi * frequency * (t - tstart)) + offset)
    return signal


def ramp_signal(start, stop, tstart, tstop):
    """x(t) = start + (stop - start) (t - tstart) / (tstop - tstart)."""
    if not tstop > tstart:
        raise MeasureError(f"ramp needs tstop > tstart, got {tstart} and {tstop}")

    def signal(t):
        t = np.asarray(t, dtype=float)
        # Hold the end values outside the run, as a PWL source does
        fraction = np.clip((t - tstart) / (tstop - tstart), 0.0, 1.0)
        return start + (stop - start) * fraction
    return signal


# Code error with a fitted sampling delay

def code_error(codes, sample_times, signal, lsb, window=(-0.5e-9, 1.0e-9), step=1e-12):
    """Largest integer code error against ideal_code(x(t_n + tau)) at the best tau.

    tau runs over window in steps of step. The best tau has the smallest largest
    error, then the smallest sum of errors, then the smallest |tau|. Returns
    (largest error, tau, signed errors at tau).
    """
    codes = np.asarray(codes)
    sample_times = np.asarray(sample_times, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or codes.shape != sample_times.shape:
        raise MeasureError(f"need one code per sample time, got {codes.shape} and {sample_times.shape}")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= LEVELS:
        raise MeasureError("codes must be integers from 0 to 15")
    if not step > 0 or window[1] < window[0]:
        raise MeasureError(f"bad delay window {window} with step {step}")

    # Put tau on whole steps so that tau = 0 is exact and the grid is symmetric
    first = math.ceil(round(window[0] / step, 6))
    last = math.floor(round(window[1] / step, 6))
    if last < first:
        raise MeasureError(f"delay window {window} holds no step of {step} s")
    taus = step * np.arange(first, last + 1)

    x = np.asarray(signal(sample_times[np.newaxis, :] + taus[:, np.newaxis]), dtype=float)
    if x.shape != (taus.size, sample_times.size) or not np.isfinite(x).all():
        raise MeasureError("signal must return finite values shaped like its argument")
    errors = codes[np.newaxis, :] - ideal_code(x, lsb)
    largest = np.abs(errors).max(axis=1)
    total = np.abs(errors).sum(axis=1)

    best = np.lexsort((np.abs(taus), total, largest))[0]
    return int(largest[best]), float(taus[best]), errors[best]


# Linearity from transition voltages

def _checked_thresholds(thresholds, lsb):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (THRESHOLD_COUNT,):
        raise MeasureError(f"need {THRESHOLD_COUNT} thresholds, got {thresholds.size}")
    if not np.isfinite(thresholds).all():
        raise MeasureError("thresholds contain NaN or infinite values")
    if not lsb > 0:
        raise MeasureError(f"LSB must be positive, got {lsb}")
    return thresholds


def dnl_inl(thresholds, lsb):
    """DNL and terminal-based INL in LSB, with their largest magnitudes.

    DNL_k = (th[k+1] - th[k]) / LSB - 1 for k = 1..14, on the nominal LSB.
    INL_k = (th[k] - line_k) / LSB, line_k through th[1] and th[15].
    A set that does not increase still gives numbers, because a missing code
    is a real DNL of -1 or below; is_monotonic() flags it.
    """
    thresholds = _checked_thresholds(thresholds, lsb)
    dnl = np.diff(thresholds) / lsb - 1
    position = np.arange(THRESHOLD_COUNT) / (THRESHOLD_COUNT - 1)
    line = thresholds[0] + (thresholds[-1] - thresholds[0]) * position
    inl = (thresholds - line) / lsb
    return dnl, inl, float(np.abs(dnl).max()), float(np.abs(inl).max())


def threshold_error(thresholds, lsb):
    """Error of each threshold against (k - 8) LSB, in LSB."""
    thresholds = _checked_thresholds(thresholds, lsb)
    return (thresholds - ideal_thresholds(lsb)) / lsb


def is_monotonic(thresholds):
    return bool(np.all(np.diff(np.asarray(thresholds, dtype=float)) > 0))


# Ladder settling after kickback

def tap_deviation(samples, rest, columns):
    """|v - rest| of tap samples given as taps x columns, with one rest value per tap."""
    samples = np.asarray(samples, dtype=float)
    rest = np.asarray(rest, dtype=float)
    if samples.ndim != 2 or samples.size == 0 or rest.shape != (samples.shape[0],):
        raise MeasureError(f"need samples as taps x {columns} and one rest value per tap, "
                           f"got {samples.shape} and {rest.shape}")
    if not (np.isfinite(samples).all() and np.isfinite(rest).all()):
        raise MeasureError("tap voltages contain NaN or infinite values")
    return np.abs(samples - rest[:, np.newaxis])


def settle_error(samples, rest, lsb):
    """Largest |v - rest| / LSB over taps and cycles, with its tap and cycle index."""
    deviation = tap_deviation(samples, rest, "cycles")
    if not lsb > 0:
        raise MeasureError(f"LSB must be positive, got {lsb}")

    deviation = deviation / lsb
    tap, cycle = np.unravel_index(np.argmax(deviation), deviation.shape)
    return float(deviation[tap, cycle]), int(tap), int(cycle)


# Decisions on the rails

def wrong_decisions(time, differential, t_rails, tb_rails, edges, read_delay, vdd):
    """Rails that do not hold the decision that the input asks for, read read_delay after each sampling edge.

    The input's sign at each edge sets the decision of every comparator, so the input must lie far beyond
    every threshold there. A decided rail pair has T and TB within 20% of opposite rails.
    Returns the count of wrong rail pairs and a list of (edge index, comparator index) for each.
    """
    t_rails, tb_rails = np.asarray(t_rails, dtype=float), np.asarray(tb_rails, dtype=float)
    if t_rails.ndim != 2 or t_rails.shape != tb_rails.shape or t_rails.shape[1] != len(time):
        raise MeasureError(f"need T and TB as comparators x points, got {t_rails.shape} and {tb_rails.shape}")
    if not vdd > 0:
        raise MeasureError(f"VDD must be positive, got {vdd}")
    edges = np.asarray(edges, dtype=float)
    decisions = sample(time, differential, edges) > 0
    reads = edges + read_delay

    # Refuse a read past the end of the run
    sample(time, differential, reads)

    # Check both rails of every comparator at each read
    wrong = []
    for index, (decision, read) in enumerate(zip(decisions, reads)):
        high = np.array([np.interp(read, time, rail) for rail in (t_rails if decision else tb_rails)])
        low = np.array([np.interp(read, time, rail) for rail in (tb_rails if decision else t_rails)])
        for comparator in np.flatnonzero((high < 0.8 * vdd) | (low > 0.2 * vdd)):
            wrong.append((index, int(comparator)))
    return len(wrong), wrong


# Settling after a RANGE change

def settling_edge(samples, rest, tolerance):
    """First edge, counted from 1, from which every tap stays within tolerance of its rest value.

    samples holds taps x edges. Returns (edge, tap, error): tap and error are the worst tap and its
    |v - rest| at the last edge outside tolerance (None and 0.0 when every edge is inside). edge is None
    when the last edge is still outside.
    """
    deviation = tap_deviation(samples, rest, "edges")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")

    outside = np.flatnonzero((deviation > tolerance).any(axis=0))
    if outside.size == 0:
        return 1, None, 0.0
    last = int(outside[-1])
    tap = int(np.argmax(deviation[:, last]))
    edge = None if last == deviation.shape[1] - 1 else last + 2
    return edge, tap, float(deviation[tap, last])


# Rail timing for the latency bench

def sample(time, wave, times):
    """Values of a waveform at the given times, which must lie inside it."""
    time, wave, times = (np.asarray(array, dtype=float) for array in (time, wave, times))
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"sample times {times.min():.4g} to {times.max():.4g} s lie outside the waveform")
    return np.interp(times, time, wave)


def _crossings(time, wave, level, rising):
    """Every time at which the waveform crosses level in the given direction."""
    above = wave > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return time[steps] + (level - wave[steps]) * (time[steps + 1] - time[steps]) / (wave[steps + 1] - wave[steps])


def crossings(time, wave, level, rising):
    """Every time at which the waveform crosses level in the given direction."""
    return _crossings(np.asarray(time, dtype=float), np.asarray(wave, dtype=float), level, rising)


def crossing(time, wave, level, after, rising):
    """First time after 'after' at which the waveform crosses level in the given direction, or None."""
    found = _crossings(np.asarray(time, dtype=float), np.asarray(wave, dtype=float), level, rising)
    found = found[found > after]
    return float(found[0]) if found.size else None


def rail_delay(time, q, qb, edge, expected, vdd, period):
    """Delay from a clock edge until both SR rails hold the expected decision, and the later rail's 20-80% slew.

    A rail that already holds its level counts from the edge. Returns (None, None) when a rail does not hold
    the expected level just before the next edge, which is a wrong or unfinished decision.
    """
    time = np.asarray(time, dtype=float)
    if time[0] > edge or time[-1] < edge + period:
        raise MeasureError(f"the waveform does not cover {edge * 1e9:.3f} to {(edge + period) * 1e9:.3f} ns")
    end = edge + period - 1e-12
    delays, slews = [], []
    for wave, high in ((np.asarray(q, dtype=float), expected), (np.asarray(qb, dtype=float), not expected)):
        if (np.interp(end, time, wave) > vdd / 2) != high:
            return None, None

        # Take the last mid-rail crossing inside the period, so a glitch counts.
        middles = _crossings(time, wave, vdd / 2, high)
        middles = middles[(middles > edge) & (middles < end)]
        if middles.size == 0:
            delays.append(0.0)
            slews.append(0.0)
            continue
        middle = float(middles[-1])
        first = _crossings(time, wave, (0.2 if high else 0.8) * vdd, high)
        last = _crossings(time, wave, (0.8 if high else 0.2) * vdd, high)
        first, last = first[first <= middle], last[last >= middle]
        delays.append(middle - edge)
        slews.append(float(last[0] - first[-1]) if first.size and last.size else 0.0)
    later = int(np.argmax(delays))
    return delays[later], slews[later]


def figure_from(text, name):
    """The number printed as 'name = number', which must appear exactly once."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{name} was printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError as error:
        raise MeasureError(f"{name} = {values[0]} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# Supply power

def average_power(time, volts, amps, t0, t1):
    """Mean of sum(v * (-i)) over [t0, t1], trapezoidal, in watts.

    volts and amps hold one row per supply source; amps is the ngspice branch
    current, negative when the source delivers.
    """
    time = np.asarray(time, dtype=float)
    volts = np.atleast_2d(np.asarray(volts, dtype=float))
    amps = np.atleast_2d(np.asarray(amps, dtype=float))
    if volts.shape != amps.shape or volts.shape[1] != time.size or time.size < 2:
        raise MeasureError(f"need matching voltage and current rows over time, got "
                           f"{volts.shape}, {amps.shape} and {time.shape}")
    if not (np.isfinite(volts).all() and np.isfinite(amps).all() and np.isfinite(time).all()):
        raise MeasureError("supply waveforms contain NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is empty or outside the "
                           f"waveform ({time[0]:.4g} to {time[-1]:.4g} s)")

    delivered = np.sum(volts * -amps, axis=0)

    # Integrate over the exact window, with its ends interpolated
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    power = np.interp(grid, time, delivered)
    energy = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)
    return float(energy / (t1 - t0))


def supply_span(time, high, low, start):
    """Lowest and highest of high - low from start to the end, in volts, and the largest |low| there."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if not (time.shape == high.shape == low.shape) or time.ndim != 1 or time.size < 2:
        raise MeasureError(f"need matching rail waveforms over time, got {high.shape} and {low.shape} "
                           f"over {time.shape}")
    if not (np.isfinite(time).all() and np.isfinite(high).all() and np.isfinite(low).all()):
        raise MeasureError("rail waveforms contain NaN or infinite values")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")

    inside = time >= start
    supply = high[inside] - low[inside]
    return float(supply.min()), float(supply.max()), float(np.abs(low[inside]).max())


# Command line

def _print_figure(name, value):
    print(f"{name} = {value}")


def _fixed(value, digits=4):
    # Add zero to print a rounded -0.0 as 0.0
    return f"{round(float(value), digits) + 0.0:.{digits}f}"


def _conversion(args, signal):
    lsb = lsb_of(args.fullscale)
    wave = read_wrdata(args.file, ("d3", "d2", "d1", "d0"))
    edges = edge_times(args.first_edge, args.period, args.samples)
    read_delay = args.period / 2 if args.read_delay is None else args.read_delay
    codes = codes_at(wave["time"], wave["d3"], wave["d2"], wave["d1"], wave["d0"],
                     edges + read_delay, args.vdd)
    max_error, tau, errors = code_error(codes, edges, signal, lsb, tuple(args.window))
    worst_sample, _ = worst(errors)

    _print_figure("max_error_lsb", max_error)
    _print_figure("tau_ps", round(tau * 1e12))
    _print_figure("worst_sample", worst_sample)

    if args.codes_out:
        with open(args.codes_out, "w") as handle:
            handle.write(f"# generated by model/measure.py {args.command}\n")
            handle.write("sample,edge_s,code,ideal,error\n")
            for sample, (edge, code, error) in enumerate(zip(edges, codes, errors)):
                handle.write(f"{sample},{edge:.6e},{code},{code - error},{error}\n")


def _run_sine(args):
    signal = sine_signal(args.amplitude, args.frequency, args.offset, args.tstart)
    _conversion(args, signal)


def _run_ramp(args):
    signal = ramp_signal(args.start, args.stop, args.tstart, args.tstop)
    _conversion(args, signal)


def _run_dnl(args):
    lsb = lsb_of(args.fullscale)
    thresholds = read_numbers(args.file, THRESHOLD_COUNT)
    dnl, inl, max_dnl, max_inl = dnl_inl(thresholds, lsb)
    errors = threshold_error(thresholds, lsb)

    for step, value in enumerate(dnl, start=1):
        _print_figure(f"dnl_{step}", _fixed(value))
    for index, value in enumerate(inl, start=1):
        _print_figure(f"inl_{index}", _fixed(value))
    _print_figure("max_dnl_lsb", _fixed(max_dnl))
    _print_figure("worst_dnl_step", worst(dnl)[0] + 1)
    _print_figure("max_inl_lsb", _fixed(max_inl))
    _print_figure("worst_inl_threshold", worst(inl)[0] + 1)
    _print_figure("max_threshold_error_lsb", _fixed(np.abs(errors).max()))
    _print_figure("worst_threshold", worst(errors)[0] + 1)
    _print_figure("monotonic", int(is_monotonic(thresholds)))


def _run_settle(args):
    lsb = lsb_of(args.fullscale)
    names = [f"tap{index}" for index in range(args.taps)]
    wave = read_wrdata(args.file, names)
    rest = read_numbers(args.rest, args.taps)

    # Sample each tap just before the edges that follow the kicking ones
    times = edge_times(args.first_edge + args.period, args.period, args.cycles) - args.before
    if times.min() < wave["time"][0] or times.max() > wave["time"][-1]:
        raise MeasureError(f"{args.file}: sample times lie outside the waveform")
    samples = np.array([np.interp(times, wave["time"], wave[name]) for name in names])
    figure, tap, cycle = settle_error(samples, rest, lsb)

    _print_figure("settle_lsb", _fixed(figure))
    _print_figure("worst_tap", tap)
    _print_figure("worst_cycle", cycle)


def _run_power(args):
    names = []
    for source in range(args.sources):
        names += [f"v{source}", f"i{source}"]
    wave = read_wrdata(args.file, names)
    volts = np.array([wave[f"v{source}"] for source in range(args.sources)])
    amps = np.array([wave[f"i{source}"] for source in range(args.sources)])
    t1 = args.start + args.cycles * args.period

    total = average_power(wave["time"], volts, amps, args.start, t1)
    _print_figure("power_w", f"{total:.6e}")
    _print_figure("power_mw", _fixed(total * 1e3))
    for source in range(args.sources):
        share = average_power(wave["time"], volts[source], amps[source], args.start, t1)
        _print_figure(f"power_source_{source}_mw", _fixed(share * 1e3))


def _build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m model.measure",
                                     description="Figures from Blotherm bench waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Sine and ramp conversion
    conversion = argparse.ArgumentParser(add_help=False)
    conversion.add_argument("file", help="wrdata file of v(d3) v(d2) v(d1) v(d0)")
    conversion.add_argument("--fullscale", type=float, required=True,
                            help="differential full scale, V peak-to-peak")
    conversion.add_argument("--first-edge", type=float, required=True,
                            help="first sampling (rising) CLK edge, s")
    conversion.add_argument("--period", type=float, default=4e-9, help="CLK period, s")
    conversion.add_argument("--samples", type=int, required=True)
    conversion.add_argument("--vdd", type=float, required=True, help="supply of D[3:0], V")
    conversion.add_argument("--read-delay", type=float, default=None,
                            help="D read time after each sampling edge, s (default half a period)")
    conversion.add_argument("--window", type=float, nargs=2, default=(-0.5e-9, 1.0e-9),
                            metavar=("MIN", "MAX"), help="sampling delay search window, s")
    conversion.add_argument("--codes-out", help="CSV file for the codes")

    sine = commands.add_parser("sine", parents=[conversion], help="code error on a sine")
    sine.add_argument("--amplitude", type=float, required=True, help="differential, V")
    sine.add_argument("--frequency", type=float, required=True, help="Hz")
    sine.add_argument("--offset", type=float, default=0.0, help="differential, V")
    sine.add_argument("--tstart", type=float, default=0.0, help="sine start, s")
    sine.set_defaults(run=_run_sine)

    ramp = commands.add_parser("ramp", parents=[conversion], help="code error on a ramp")
    ramp.add_argument("--start", type=float, required=True, help="differential, V")
    ramp.add_argument("--stop", type=float, required=True, help="differential, V")
    ramp.add_argument("--tstart", type=float, required=True, help="ramp start, s")
    ramp.add_argument("--tstop", type=float, required=True, help="ramp end, s")
    ramp.set_defaults(run=_run_ramp)

    # Linearity
    dnl = commands.add_parser("dnl", help="DNL and INL from 15 transition voltages")
    dnl.add_argument("file", help="15 differential transition voltages, V, '#' comments")
    dnl.add_argument("--fullscale", type=float, required=True)
    dnl.set_defaults(run=_run_dnl)

    # Kickback
    settle = commands.add_parser("settle", help="ladder tap error before each sampling edge")
    settle.add_argument("file", help="wrdata file of the tap voltages")
    settle.add_argument("--taps", type=int, required=True, help="number of vectors in the file")
    settle.add_argument("--rest", required=True, help="file of rest voltages, one per tap, in file order")
    settle.add_argument("--fullscale", type=float, required=True)
    settle.add_argument("--first-edge", type=float, required=True,
                        help="first kicking (rising) CLK edge, s")
    settle.add_argument("--period", type=float, default=4e-9)
    settle.add_argument("--cycles", type=int, required=True)
    settle.add_argument("--before", type=float, default=25e-12,
                        help="sample this long before each following edge, s")
    settle.set_defaults(run=_run_settle)

    # Supply power
    power = commands.add_parser("power", help="average power of the supply sources")
    power.add_argument("file", help="wrdata file of v(node) i(source) pairs, one pair per source")
    power.add_argument("--sources", type=int, default=1)
    power.add_argument("--start", type=float, required=True, help="window start, s")
    power.add_argument("--cycles", type=int, required=True, help="whole CLK periods in the window")
    power.add_argument("--period", type=float, default=4e-9)
    power.set_defaults(run=_run_power)

    return parser


def main(argv=None):
    args = _build_parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"model.measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
