#!/usr/bin/env python3
"""Block runs behind the model's parameters."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import servo, thresholds  # noqa: E402
from model import blotherm, measure  # noqa: E402

SLICES = list(range(1, 16))
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
CLOCK_MIDPOINT = 25e-12
BEFORE_EDGE = 50e-12
TREE_EDGE = 2

# A linear sheet-resistance slope end to end along the ladder (about 0.9 mm). The kit's models carry no
# gradient, so this is the design's assumption and not a run's figure.
GRADIENT_SLOPE = 0.01
LADDER_SPAN = 0.6

# .noise at the slice in the middle of the ladder, latch in reset
NOISE_SLICE = 8
NOISE_START, NOISE_STOP = 1e4, 1e11

# .ac of the whole core at the middle slice's threshold, latch in reset
RESPONSE_SLICE = 8
RESPONSE_LOW = 1e3
RESPONSE_SLOW = 10e6

# Ramp through the middle slice's threshold at a time bisected about the sampling edge: 8 steps across
# +-1 ns end on 7.8 ps. Each ramp spans +-0.6 ns about its crossing.
APERTURE_STEPS = 8
APERTURE_WINDOW = 1e-9
APERTURE_RAMP = 0.6e-9
APERTURE_EDGES = (FIRST_EDGE + CLOCK_MIDPOINT + PERIOD, FIRST_EDGE + CLOCK_MIDPOINT + 3 * PERIOD)


def ladder_taps(lsb):
    """REFP and REFN ladder nodes of each slice on this range, from the tap map of cells/blotherm.spice.

    A slice's ports run VINP VINN REFP_WIDE REFP_NARROW REFN_WIDE REFN_NARROW, each reference on its ladder node.
    """
    text = (ROOT / "cells" / "blotherm.spice").read_text()
    columns = (2, 4) if lsb > 0.05 else (3, 5)
    taps = []
    for k in SLICES:
        match = re.search(rf"(?im)^xslice{k} (.*) slice$", text)
        if not match:
            raise SystemExit(f"cells/blotherm.spice has no comparator {k}")
        pair = []
        for node in (match[1].split()[column].upper() for column in columns):
            pair.append({"VREFB": 0, "VREFT": 32}.get(node) if node in ("VREFB", "VREFT") else int(node[3:]))
        taps.append(pair)
    return taps


def patterns(lsb, after0, after1):
    """Input of each slice at every edge of the kickback run, with the name of the pattern.

    The first four repeat the search's steps, each preset 2 mV beyond a slice's own threshold and then the
    test at the threshold, so that the kick which the search's thresholds hold can be taken out. Each kick is
    read at the next edge, whose input step also reaches the references, so a preset must be followed by its
    own 2 mV step as in the search. Codes 0 to 15 follow, with the shared input at the middle of each code as
    the whole circuit sees it, each held for a second edge at which its kick is read without an input step.
    An edge at code 0 ahead of them lets the ladder settle from the step out of the search's pattern.
    """
    rows = [("search_after0", [low - thresholds.PRESET_DISTANCE for low in after0]), ("search_test0", list(after0)),
            ("search_after1", [high + thresholds.PRESET_DISTANCE for high in after1]), ("search_test1", list(after1))]
    rows.append(("settle", [-7.5 * lsb] * len(SLICES)))
    for c in range(blotherm.CODES):
        rows += [(f"code{c}", [(c - 7.5) * lsb] * len(SLICES)), (f"hold{c}", [(c - 7.5) * lsb] * len(SLICES))]
    return rows


def kickback_control(rows, vdd, name, netlist, probes=()):
    """Hold each pattern's inputs from just after one falling edge to the next, then save the taps and the tree."""
    lines = list(probes)
    for i, k in enumerate(SLICES):
        for source, sign in ((f"vp{k}", 1), (f"vn{k}", -1)):
            points = []
            for n, (_, levels) in enumerate(rows):
                start = 0.0 if n == 0 else FIRST_EDGE + (n - 1) * PERIOD + 2.1e-9
                end = FIRST_EDGE + n * PERIOD + 2.0e-9
                level = thresholds.COMMON_MODE + sign * levels[i] / 2
                points += [f"{start:.4e} {level:.6f}", f"{end:.4e} {level:.6f}"]
            lines.append(f"alter @{source}[pwl] = [ {' '.join(points)} ]")
    # Slice k's latch clock is its branch's, as drawn: the extraction holds no wire resistance
    names = ["clk"] + [f"branch{(k // 4)}.{k}" for k in SLICES] + [f"xslice{k}.{side}" for k in SLICES for side in ("refp", "refn")]
    nodes = ["v(clk)"] + [f"v(xcore.branch{k // 4})" for k in SLICES]
    nodes += [f"v({thresholds.inner(netlist, f'xslice{k}.{side}')})" for k in SLICES for side in ("refp", "refn")]
    stop = FIRST_EDGE + (len(rows) - 1) * PERIOD + 0.2e-9
    return [".control", "set num_threads=1", *lines, "save " + " ".join(sorted(set(nodes), key=nodes.index)),
            f"tran 20p {stop:.4e}", f"wrdata {name}.txt " + " ".join(nodes), ".endc", ".end"], names


def run_kickback(folder, name, rows, lsb, vdd, header, netlist, probes=()):
    """Run a kickback and clock tree run of the given patterns, and read its kicks and clock delays."""
    core, ports = thresholds.split_core(thresholds.core_text(netlist), SLICES)
    lines, _ = thresholds.circuit(netlist, core, ports, SLICES, lsb, vdd)
    control, names = kickback_control(rows, vdd, name, netlist, probes)
    thresholds.run_ngspice(folder, name, "\n".join(["* kickback and clock tree run of the model",
                                                    f'.include "{header}"', thresholds.SOLVER] + lines + control) + "\n")
    return read_blocks(folder, rows, names, vdd, name)


def read_blocks(folder, rows, names, vdd, name="blocks"):
    """Kick of each pattern at each slice, and the clock delays, from a kickback run's waveforms."""
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", names)

    # Reference error from rest, which is the operating point with the clock low
    reads = [FIRST_EDGE + (n + 1) * PERIOD + CLOCK_MIDPOINT - BEFORE_EDGE for n in range(len(rows) - 1)]
    kick = {}
    for k in SLICES:
        rest = data[f"xslice{k}.refp"][0] - data[f"xslice{k}.refn"][0]
        differential = data[f"xslice{k}.refp"] - data[f"xslice{k}.refn"]
        values = measure.sample(data["time"], differential, reads) - rest
        kick[k] = {name: float(value) for (name, _), value in zip(rows, values)}

    # Clock delay of each slice from the CLK pin at one edge
    after = FIRST_EDGE + TREE_EDGE * PERIOD - 0.2e-9
    pin = measure.crossing(data["time"], data["clk"], vdd / 2, after, True)
    delays = []
    for k in SLICES:
        leaf = measure.crossing(data["time"], data[f"branch{k // 4}.{k}"], vdd / 2, after, True)
        if pin is None or leaf is None:
            raise SystemExit(f"the clock of slice {k} did not rise after {after:.3e} s in the kickback run")
        delays.append(leaf - pin)
    return kick, delays


def noise_control(slice_index, netlist):
    output = f"v({thresholds.inner(netlist, f'xslice{slice_index}.outp')}, {thresholds.inner(netlist, f'xslice{slice_index}.outn')})"
    return [".control", "set num_threads=1", f"noise {output} vp{slice_index} dec 20 {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot noise1", "let gain = onoise_spectrum[0] / inoise_spectrum[0]", "echo noise_gain $&gain",
            "setplot noise2", "echo noise_output_total $&onoise_total", ".endc", ".end"]


def preamp_noise(folder, lsb, vdd, header, netlist):
    """Input-referred noise of the preamplifier at the latch input, integrated over the whole band.

    The latch is in reset at the operating point, so its own regeneration noise is not in .noise.
    """
    core, ports = thresholds.split_core(thresholds.core_text(netlist), [NOISE_SLICE])
    lines, _ = thresholds.circuit(netlist, core, ports, [NOISE_SLICE], lsb, vdd)
    lines = [line + " ac 1" if line.startswith(f"vp{NOISE_SLICE} ") else line for line in lines]
    text = thresholds.run_ngspice(folder, "noise", "\n".join(["* preamplifier noise of the model", f'.include "{header}"']
                                                            + lines + noise_control(NOISE_SLICE, netlist)) + "\n")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(noise_gain|noise_output_total) (\S+)\s*$", text)}
    if sorted(found) != ["noise_gain", "noise_output_total"]:
        raise SystemExit("the noise run printed no gain or total, see noise.log")
    if not found["noise_gain"] > 0 or not found["noise_output_total"] > 0:
        raise SystemExit(f"the noise run gave gain {found['noise_gain']} and total {found['noise_output_total']}")
    # ngspice's integrated total is already in volts rms
    return found["noise_output_total"] / found["noise_gain"], found["noise_gain"]


def response_control(slice_index, frequency, netlist):
    """One .ac point at a low frequency and one at frequency, each echoing the output's gain and phase."""
    output = f"v({thresholds.inner(netlist, f'xslice{slice_index}.outp')}) - v({thresholds.inner(netlist, f'xslice{slice_index}.outn')})"
    control = [".control", "set num_threads=1"]
    for name, point in (("low", RESPONSE_LOW), ("slow", RESPONSE_SLOW), ("high", frequency)):
        control += [f"ac lin 1 {point:.6e} {point:.6e}", f"let response = {output}", "let gain = mag(response)",
                    "let phase = ph(response)", f"echo response_{name}_gain $&gain", f"echo response_{name}_phase $&phase"]
    return control + [".endc", ".end"]


def whole_core(title, header, netlist, vdd, lsb, positive, negative):
    """A deck's head: the whole core with the encoder's load, its sources, and each input side's source through 100 ohm."""
    lines = [title, f'.include "{header}"'] + servo.core_includes(netlist)
    return lines + thresholds.sources(vdd, lsb) + [
        "* differential input through 100 ohm each side",
        f"vinp inp_source 0 {positive}", "rinp inp_source vinp 100",
        f"vinn inn_source 0 {negative}", "rinn inn_source vinn 100",
        (ROOT / "benches" / "encoder_load.spice").read_text(),
        "xcore vdd 0 vinp vinn vreft vrefb ibias range clk " + " ".join(f"t{k}" for k in SLICES) + " "
        + " ".join(f"tb{k}" for k in SLICES) + " blotherm"]


def preamp_response(folder, lsb, vdd, header, netlist, frequency):
    """Gain ratio and phase lag from the input pins to the middle slice's preamplifier output at frequency.

    The whole core is driven through 100 ohm a side as in the sine deck, so the input wires and every slice's
    gates load the input as they do there. Returns the single pole that gives the same gain ratio, the
    delay that gives the rest of the lag, the gain ratio, the lag in radians and the group delay at
    RESPONSE_SLOW, which a ramp sees.
    """
    lines = whole_core("* preamplifier response of the model", header, netlist, vdd, lsb,
                       f"dc {thresholds.COMMON_MODE} ac 0.5", f"dc {thresholds.COMMON_MODE} ac 0.5 180")
    text = thresholds.run_ngspice(folder, "response", "\n".join(lines + response_control(RESPONSE_SLICE, frequency, netlist)) + "\n")
    names = [f"response_{point}_{value}" for point in ("low", "slow", "high") for value in ("gain", "phase")]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(response_\w+) (\S+)\s*$", text) if name in names}
    if sorted(found) != sorted(names):
        raise SystemExit("the response run printed no gain or phase, see response.log")
    ratio = found["response_high_gain"] / found["response_low_gain"]
    lag = float(np.angle(np.exp(1j * (found["response_low_phase"] - found["response_high_phase"]))))
    ramp = float(np.angle(np.exp(1j * (found["response_low_phase"] - found["response_slow_phase"])))) / (2 * np.pi * RESPONSE_SLOW)
    if not found["response_low_gain"] > 0 or not 0 < ratio <= 1 or not 0 <= lag < np.pi / 2:
        raise SystemExit(f"the response run gave gain {found['response_low_gain']}, ratio {ratio} and lag {lag} rad")
    omega = 2 * np.pi * frequency
    pole = np.sqrt(1 / ratio ** 2 - 1) / omega
    return pole, (lag - np.arctan(omega * pole)) / omega, ratio, lag, ramp


def aperture_control(rising, falling, slope, slice_index, steps=APERTURE_STEPS):
    """Bisect the time at which a rising ramp through rising, and a falling one through falling, cross at the edge.

    Edges at 0.5 ns preset a 0, 4.5 ns take the rising ramp, 8.5 ns preset a 1 and 12.5 ns take the falling
    ramp. A ramp that crosses before the slice's effective sampling instant gives the decision of its end.
    """
    span = slope * APERTURE_RAMP
    control = [".control", "set num_threads=1", f"let low = {-APERTURE_WINDOW}", f"let high = {APERTURE_WINDOW}",
               f"let lowf = {-APERTURE_WINDOW}", f"let highf = {APERTURE_WINDOW}", "let shape = vector(10)",
               f"repeat {steps}", "  let mid = (low + high) / 2", "  let midf = (lowf + highf) / 2"]
    points = [("0", rising - span), (f"{APERTURE_EDGES[0] - APERTURE_RAMP} + mid", rising - span),
              (f"{APERTURE_EDGES[0] + APERTURE_RAMP} + mid", rising + span),
              (f"{APERTURE_EDGES[1] - APERTURE_RAMP} + midf", falling + span),
              (f"{APERTURE_EDGES[1] + APERTURE_RAMP} + midf", falling - span)]
    for source, sign in (("vinp", 1), ("vinn", -1)):
        for j, (time, level) in enumerate(points):
            control += [f"  let shape[{2 * j}] = {time}", f"  let shape[{2 * j + 1}] = {thresholds.COMMON_MODE + sign * level / 2:.7f}"]
        control.append(f"  alter @{source}[pwl] = shape")
    control += ["  tran 20p 14.5n", f"  let rails = v(t{slice_index}) - v(tb{slice_index})",
                f"  meas tran rose find rails at={APERTURE_EDGES[0] + 1.85e-9:.4e}",
                f"  meas tran fell find rails at={APERTURE_EDGES[1] + 1.85e-9:.4e}",
                "  if rose > 0", "    let low = mid", "  else", "    let high = mid", "  end",
                "  if fell < 0", "    let lowf = midf", "  else", "    let highf = midf", "  end",
                "  destroy all", "end",
                "let found = (low + high) / 2", "echo aperture_rising $&found",
                "let found = (lowf + highf) / 2", "echo aperture_falling $&found", ".endc", ".end"]
    return control


def latch_aperture(folder, lsb, vdd, header, netlist, rising, falling, slope):
    """Effective sampling instant of the middle slice for ramps of the given slope, from the sampling edge at CLK.

    The whole core sees the ramp through 100 ohm a side as in the sine deck. Returns the rising and falling
    ramp's instants, each refused where it reached the end of its window.
    """
    held = f"pwl(0 {thresholds.COMMON_MODE} 1n {thresholds.COMMON_MODE})"
    lines = whole_core("* latch aperture run of the model", header, netlist, vdd, lsb, held, held)
    text = thresholds.run_ngspice(folder, "aperture", "\n".join(lines + aperture_control(rising, falling, slope,
                                                                                        RESPONSE_SLICE)) + "\n")
    found = dict(re.findall(r"(?m)^aperture_(rising|falling) (\S+)\s*$", text))
    if sorted(found) != ["falling", "rising"]:
        raise SystemExit("the aperture run printed no sampling instant, see aperture.log")
    instants = [float(found[name]) for name in ("rising", "falling")]
    resolution = 2 * APERTURE_WINDOW / 2 ** APERTURE_STEPS
    if any(APERTURE_WINDOW - abs(value) < resolution for value in instants):
        raise SystemExit(f"the aperture run reached the end of its window: {instants} s")
    return instants


def parameters(lsb, after0, after1, run, probes=(), response_at=None):
    """Run the block runs of this corner and sample after the search, and gather the model's parameters.

    One kickback run of the search's presets and the codes follows the search, so no two runs overlap.
    probes are control lines that the kickback deck runs first. A frequency in response_at adds the
    preamplifier's pole from an .ac run at that frequency, and the latch's aperture from ramps of the slope
    of a sine of that frequency at the specification's level.
    """
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("model: kickback and clock tree run of the search's presets and the codes", flush=True)
    kick, delays = run_kickback(folder, "blocks", patterns(lsb, after0, after1), lsb, vdd, header, netlist, probes)
    print("model: preamplifier noise run", flush=True)
    sigma, gain = preamp_noise(folder, lsb, vdd, header, netlist)
    print(f"model: preamplifier gain {gain:.3f} at {NOISE_START:g} Hz in the noise run", flush=True)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    table = {
        "corner": corner, "fullscale": 16 * lsb,
        "thresholds": {"source": f"threshold search of {run} (search.log)",
                       "after0_v": list(after0), "after1_v": list(after1)},
        "gradient": {"source": f"assumed {GRADIENT_SLOPE:.0%} slope end to end, applied to the tap map of "
                               "cells/blotherm.spice", "slope": GRADIENT_SLOPE, "span_v": LADDER_SPAN,
                     "taps": ladder_taps(lsb)},
        "skew": {"source": f"clock tree of the kickback run of {run} (blocks.log)", "delay_s": delays},
        "kickback": {"source": f"kickback run of {run} (blocks.log)",
                     "previous_code_v": [[kick[k][f"code{c}"] for c in range(blotherm.CODES)] for k in SLICES],
                     "search_after0_v": [kick[k]["search_after0"] for k in SLICES],
                     "search_after1_v": [kick[k]["search_after1"] for k in SLICES]},
        "noise": {"source": f".noise of slice {NOISE_SLICE}'s preamplifier at the latch input, latch in reset, "
                            f"{run} (noise.log)", "sigma_v": sigma},
    }
    if response_at:
        print(f"model: preamplifier response run at {response_at / 1e6:g} MHz", flush=True)
        pole, delay, ratio, lag, ramp = preamp_response(folder, lsb, vdd, header, netlist, response_at)
        print(f"model: preamplifier gain ratio {ratio:.4f} and lag {np.degrees(lag):.2f} degrees, "
              f"pole {pole * 1e12:.1f} ps and delay {delay * 1e12:.1f} ps, ramp delay {ramp * 1e12:.1f} ps", flush=True)
        table["preamp"] = {"source": f".ac of the whole core to slice {RESPONSE_SLICE}'s preamplifier output at "
                                     f"{response_at:g} Hz, latch in reset, {run} (response.log)",
                           "pole_s": pole, "delay_s": delay, "frequency_hz": response_at, "gain_ratio": ratio,
                           "lag_rad": lag, "ramp_delay_s": ramp}

        # The ramp's sampling instant holds the clock tree, the input and preamplifier's delay of a ramp
        # (their group delay at a low frequency, which the pole and delay fitted at the sine's frequency do not
        # give) and the latch's own
        slope = 2 * np.pi * response_at * blotherm.amplitude_of(16 * lsb, blotherm.LEVEL_DBFS)
        print(f"model: latch aperture run, ramps of {slope * 1e-9:.3f} V/ns through slice {RESPONSE_SLICE}'s "
              "thresholds", flush=True)
        index = SLICES.index(RESPONSE_SLICE)
        instants = latch_aperture(folder, lsb, vdd, header, netlist, after0[index], after1[index], slope)
        aperture = float(np.mean(instants)) - delays[index] + ramp
        print(f"model: slice {RESPONSE_SLICE} samples a ramp {instants[0] * 1e12:.1f} ps (rising) and "
              f"{instants[1] * 1e12:.1f} ps (falling) after the edge at CLK, an aperture of {aperture * 1e12:.1f} ps "
              "after its clock", flush=True)
        table["aperture"] = {"source": f"ramp bisection of the whole core at slice {RESPONSE_SLICE}, less its clock "
                                       f"delay and the input and preamplifier's ramp delay from the .ac run, {run} "
                                       "(aperture.log)",
                             "delay_s": aperture, "ramp_instants_s": instants, "slope_v_per_s": slope}
    path = Path(folder) / "model_parameters.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    return blotherm.Parameters.read(path)
