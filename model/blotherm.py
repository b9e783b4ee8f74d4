#!/usr/bin/env python3
"""Blotherm behavioural model."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

SLICES = 15
CODES = 16
LADDER_NODES = 32

# Spectrum of the specification's SNDR row
POINTS = 4096
CYCLES = 2039
SAMPLE_RATE = 250e6
LEVEL_DBFS = -0.5
SEED = 7

# Midpoint rule of the preamplifier's pole, over this many time constants
POLE_SPAN = 12
POLE_POINTS = 480


class ParameterError(ValueError):
    """Raised when a parameter file is missing, incomplete or garbled."""


# Parameters

def _vector(table, key, length, where):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != length:
        raise ParameterError(f"{where}.{key} must be a list of {length} numbers")
    array = np.array(value, dtype=float) if all(isinstance(item, (int, float)) for item in value) else None
    if array is None or not np.isfinite(array).all():
        raise ParameterError(f"{where}.{key} holds an entry that is not a finite number")
    return array


def _number(table, key, where, positive=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key} must be a finite number")
    if positive and not value > 0:
        raise ParameterError(f"{where}.{key} must be positive")
    return float(value)


def _section(table, key):
    value = table.get(key)
    if not isinstance(value, dict):
        raise ParameterError(f"section {key} is missing")
    if not isinstance(value.get("source"), str) or not value["source"]:
        raise ParameterError(f"section {key} does not name the run that it comes from")
    return value


class Parameters:
    """Every parameter of the model, each with the run that it came from."""

    def __init__(self, table):
        if not isinstance(table, dict):
            raise ParameterError("the parameter file does not hold a table")
        self.corner = table.get("corner")
        if not isinstance(self.corner, str):
            raise ParameterError("corner must be named")
        self.fullscale = _number(table, "fullscale", "top", positive=True)
        self.lsb = measure.lsb_of(self.fullscale)

        thresholds = _section(table, "thresholds")
        self.after0 = _vector(thresholds, "after0_v", SLICES, "thresholds")
        self.after1 = _vector(thresholds, "after1_v", SLICES, "thresholds")

        gradient = _section(table, "gradient")
        self.slope = _number(gradient, "slope", "gradient")
        self.span = _number(gradient, "span_v", "gradient", positive=True)
        taps = gradient.get("taps")
        if (not isinstance(taps, list) or len(taps) != SLICES
                or any(not isinstance(pair, list) or len(pair) != 2 for pair in taps)
                or any(not isinstance(n, int) or not 0 <= n <= LADDER_NODES for pair in taps for n in pair)):
            raise ParameterError(f"gradient.taps must be {SLICES} pairs of ladder nodes 0..{LADDER_NODES}")
        self.taps = np.array(taps)
        self.gradient = gradient_shift(self)

        skew = _section(table, "skew")
        self.clock_delay = _vector(skew, "delay_s", SLICES, "skew")

        kickback = _section(table, "kickback")
        rows = kickback.get("previous_code_v")
        if not isinstance(rows, list) or len(rows) != SLICES:
            raise ParameterError(f"kickback.previous_code_v must be {SLICES} rows of {CODES}")
        self.kick = np.array([_vector({"row": row}, "row", CODES, "kickback.previous_code_v") for row in rows])
        self.kick_search0 = _vector(kickback, "search_after0_v", SLICES, "kickback")
        self.kick_search1 = _vector(kickback, "search_after1_v", SLICES, "kickback")

        noise = _section(table, "noise")
        self.noise = _number(noise, "sigma_v", "noise")
        if self.noise < 0:
            raise ParameterError("noise.sigma_v must not be negative")
        self.undecided = _number(table.get("latch", {}), "undecided_v", "latch") if "latch" in table else 0.0
        self.pole, self.delay = 0.0, 0.0
        if "preamp" in table:
            preamp = _section(table, "preamp")
            self.pole, self.delay = _number(preamp, "pole_s", "preamp"), _number(preamp, "delay_s", "preamp")
            if self.pole < 0 or self.delay < 0:
                raise ParameterError("preamp.pole_s and preamp.delay_s must not be negative")
        self.aperture = _number(_section(table, "aperture"), "delay_s", "aperture") if "aperture" in table else 0.0
        self.sources = {key: table[key]["source"]
                        for key in ("thresholds", "gradient", "skew", "kickback", "noise", "preamp", "aperture")
                        if key in table}

    @classmethod
    def read(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ParameterError(f"{path}: cannot read ({error.strerror})") from error
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from error
        return cls(table)


def ideal_parameters(fullscale):
    """A quantizer with ideal thresholds and nothing else, for tests."""
    lsb = measure.lsb_of(fullscale)
    ideal = list(measure.ideal_thresholds(lsb))
    zeros = [0.0] * SLICES
    return Parameters({
        "corner": "ideal", "fullscale": fullscale,
        "thresholds": {"source": "ideal", "after0_v": ideal, "after1_v": ideal},
        "gradient": {"source": "none", "slope": 0.0, "span_v": 0.6,
                     "taps": [[8 + k, 24 - k] for k in range(1, 16)]},
        "skew": {"source": "none", "delay_s": zeros},
        "kickback": {"source": "none", "previous_code_v": [[0.0] * CODES for _ in range(SLICES)],
                     "search_after0_v": zeros, "search_after1_v": zeros},
        "noise": {"source": "none", "sigma_v": 0.0},
    })


# Ladder gradient

def gradient_error(slope, span, nodes):
    """Error of ladder nodes under a linear sheet-resistance slope, end to end, in volts.

    Segment n has R (1 + slope ((n + 1/2) / 32 - 1/2)), so node m sits at the share S(m) / S(32) of the span.
    """
    segments = 1 + slope * ((np.arange(LADDER_NODES) + 0.5) / LADDER_NODES - 0.5)
    share = np.concatenate([[0.0], np.cumsum(segments)]) / segments.sum()
    nodes = np.asarray(nodes)
    return span * (share[nodes] - nodes / LADDER_NODES)


def gradient_shift(parameters):
    """Threshold shift of each slice, REFP tap error less REFN tap error."""
    error = gradient_error(parameters.slope, parameters.span, parameters.taps)
    return error[:, 0] - error[:, 1]


# Thresholds

def thresholds(parameters, previous_code, previous_decisions):
    """theta_j + kappa_j for every slice after a previous code and the slices' own previous decisions.

    The search found theta_j with every slice kicked by the search's own preset pattern, so that kick is
    taken out and the kick after the previous code is put in.
    """
    searched = np.where(previous_decisions, parameters.after1, parameters.after0)
    search_kick = np.where(previous_decisions, parameters.kick_search1, parameters.kick_search0)
    return searched - search_kick + parameters.kick[:, previous_code] + parameters.gradient


# Bubble correction and encoder

def encode(t, tb):
    """D of the encoder's logic, from the rails of slices 1..15 (index 0 is slice 1).

    Every even threshold 2i is read as maj(TB) of slices 2i-1, 2i and 2i+1. D0 is the OR of two products at
    each odd edge K, with the rails extended by T0 = 1, T16 = 0, TB0 = 0 and TB16 = TB17 = 1. A decided slice
    has TB = not T, and an undecided one holds both rails high.
    """
    hi = [1] + [int(bit) for bit in t] + [0]
    lo = [0] + [int(bit) for bit in tb] + [1, 1]

    def below(i):
        a, b, c = lo[2 * i - 1], lo[2 * i], lo[2 * i + 1]
        return (a & b) | (b & c) | (a & c)

    b = {i: below(i) for i in range(1, 8)}
    d3 = 1 - b[4]
    d2 = (b[4] & (1 - b[2])) | (1 - b[6])
    d1 = (b[2] & (1 - b[1])) | (b[4] & (1 - b[3])) | (b[6] & (1 - b[5])) | (1 - b[7])
    d0 = 0
    for i in range(8):
        k = 2 * i + 1
        d0 |= hi[k - 1] & hi[k] & lo[k + 1] & lo[k + 2]
        d0 |= hi[k - 1] & lo[k] & hi[k + 1] & lo[k + 2]
    return 8 * d3 + 4 * d2 + 2 * d1 + d0


def decide(overdrive, undecided=0.0):
    """Rails T and TB of each slice from its overdrive; within the undecided band both stay high."""
    overdrive = np.asarray(overdrive, dtype=float)
    hold = np.abs(overdrive) <= undecided
    t = np.where(hold, 1, (overdrive > 0).astype(int))
    tb = np.where(hold, 1, (overdrive <= 0).astype(int))
    return t, tb


# Preamplifier

def through_pole(signal, pole, delay=0.0):
    """signal(t) through a single pole of time constant pole and a delay, from rest POLE_SPAN poles before."""
    if pole == 0 and delay == 0:
        return signal
    if pole == 0:
        return lambda t: signal(np.asarray(t, dtype=float) - delay)
    step = POLE_SPAN * pole / POLE_POINTS
    delays = (np.arange(POLE_POINTS) + 0.5) * step + delay
    weights = np.exp(-delays / pole) * step / pole
    weights /= weights.sum()

    # Filter a few thousand times at once to bound the memory
    def filtered(t):
        t = np.asarray(t, dtype=float)
        flat = t.reshape(-1)
        out = np.concatenate([signal(flat[start:start + 4096, np.newaxis] - delays) @ weights
                              for start in range(0, max(flat.size, 1), 4096)])
        return out[:flat.size].reshape(t.shape)
    return filtered


# Conversion

def convert(parameters, signal, count, sample_rate=SAMPLE_RATE, seed=SEED):
    """Codes of count samples of signal(t), a function of time in seconds giving the differential input.

    Slice j decides x(t_n + tau + delta_j) > theta_j + kappa_j + e_n, with tau the mean clock delay, delta_j
    each slice's clock delay from that mean, and e_n a fresh Gaussian draw of the input-referred noise.
    Where the parameters hold the preamplifier's pole and delay, x is the input through them, and each
    slice samples later by the latch's aperture.
    """
    generator = np.random.default_rng(seed)
    tau = parameters.clock_delay.mean()
    delta = parameters.clock_delay - tau
    times = np.arange(count)[:, np.newaxis] / sample_rate + tau + delta + parameters.aperture
    inputs = through_pole(signal, parameters.pole, parameters.delay)(times)
    noise = generator.normal(0.0, parameters.noise, size=inputs.shape) if parameters.noise > 0 else np.zeros(inputs.shape)

    codes = np.empty(count, dtype=int)
    previous_code, previous_decisions = 0, np.zeros(SLICES, dtype=bool)
    for n in range(count):
        levels = thresholds(parameters, previous_code, previous_decisions)
        t, tb = decide(inputs[n] - levels - noise[n], parameters.undecided)
        codes[n] = encode(t, tb)
        previous_code, previous_decisions = codes[n], t.astype(bool)
    return codes


def sine(amplitude, frequency, phase=0.3):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)


def sndr_db(codes, cycles=CYCLES):
    """SNDR of a coherently sampled sine, from one FFT with no window: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ValueError("the spectrum holds no noise or distortion, so the SNDR is unbounded")
    return 10 * math.log10(signal / rest)


def sndr(parameters, level_dbfs=LEVEL_DBFS, points=POINTS, cycles=CYCLES, seed=SEED):
    """SNDR of the specification's sine, and the codes it gave."""
    amplitude = amplitude_of(parameters.fullscale, level_dbfs)
    codes = convert(parameters, sine(amplitude, cycles / points * SAMPLE_RATE), points, seed=seed)
    return sndr_db(codes, cycles), codes


def amplitude_of(fullscale, level_dbfs):
    """Peak differential amplitude of a sine level_dbfs below full scale (half the range, 8 LSB)."""
    return fullscale / 2 * 10 ** (level_dbfs / 20)


def transitions(parameters, previous_codes):
    """The model's transition voltages 1..15, each averaged over the previous codes that its search met."""
    found = []
    for k, codes in enumerate(previous_codes, start=1):
        if not codes:
            raise ValueError(f"transition {k} met no previous code")
        levels = [thresholds(parameters, c, np.arange(1, SLICES + 1) <= c)[k - 1] for c in codes]
        found.append(float(np.mean(levels)))
    return np.array(found)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file written by a bench")
    parser.add_argument("--seed", type=int, default=SEED, help=f"noise seed ({SEED})")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.read(arguments.parameters)
    except ParameterError as error:
        raise SystemExit(f"model: {error}")
    report(parameters, arguments.seed)


def report(parameters, seed=SEED):
    """Print the model's sources, its parameters in brief and the SNDR."""
    print(f"model: corner {parameters.corner}, {parameters.fullscale:g} V range, {POINTS} samples of a "
          f"{LEVEL_DBFS:g} dBFS sine of {CYCLES} cycles at {SAMPLE_RATE / 1e6:g} MS/s")
    for key, source in parameters.sources.items():
        print(f"model: {key} from {source}")
    print(f"model: noise {parameters.noise * 1e6:.1f} uV rms is an estimate from .noise, because ngspice has no "
          "periodic noise analysis")
    value, codes = sndr(parameters, seed=seed)
    print(f"model_gradient_max_lsb = {np.abs(parameters.gradient).max() / parameters.lsb:.4f}")
    print(f"model_skew_ps = {np.ptp(parameters.clock_delay) * 1e12:.2f}")
    print(f"model_kickback_max_lsb = {np.abs(parameters.kick).max() / parameters.lsb:.4f}")
    print(f"model_noise_uv = {parameters.noise * 1e6:.2f}")
    print(f"model_codes_used = {len(set(codes.tolist()))}")
    print(f"sndr_db = {value:.3f}")


if __name__ == "__main__":
    main()
