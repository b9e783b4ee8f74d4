#!/usr/bin/env python3
"""Agreement of the model with the whole circuit."""

import argparse
import copy
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_runs, post, servo, thresholds  # noqa: E402
from model import blotherm, measure  # noqa: E402

# Slices whose input device each deck reports, to show that every deck draws the same mismatch
DRAW_SLICES = (1, 8, 15)
DRAW_PARAMETER = "delvto"

# Sine deck edges ahead of its first read sample, which give the model the same previous code
SINE_LEAD_EDGES = 2
SINE_INPUT_TOLERANCE_LSB = 0.01


def previous_codes(steps):
    """The codes read just before each bisection step, by transition."""
    codes = {k: [] for k in servo.TRANSITIONS}
    for step in steps:
        codes[step.transition].append(step.previous)
    return [codes[k] for k in servo.TRANSITIONS]


def differences(found, parameters, codes):
    """Each transition of the circuit less the model's after the same previous codes, in LSB."""
    if len(found) != len(codes):
        raise measure.MeasureError(f"{len(found)} transitions of the circuit against {len(codes)} of the model")
    return (np.asarray(found, dtype=float) - blotherm.transitions(parameters, codes)) / parameters.lsb


# Mismatch draws of the decks

def subcircuits(*texts):
    """Ports and body lines of every subcircuit in the texts, by lower-case name; the first definition wins."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for name, ports, body in re.findall(r"(?ims)^\.subckt[ \t]+(\S+)[ \t]*([^\n]*)\n(.*?)^\.ends", text):
            found.setdefault(name.lower(), ([port.lower() for port in ports.split() if "=" not in port],
                                            body.split("\n")))
    return found


def gate_device(cells, cell, port):
    """Instance path from cell down to the first kit transistor whose gate is on port, and that transistor's model."""
    if cell not in cells:
        raise measure.MeasureError(f"subcircuit {cell} is not defined")
    for line in cells[cell][1]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nodes = [field.lower() for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            continue
        name, model, nodes = fields[0].lower(), nodes[-1], nodes[:-1]
        if model.startswith("sky130_fd_pr__") and "fet" in model and len(nodes) == 4 and nodes[1] == port:
            return [name], model
        if model in cells and port in nodes:
            inner = cells[model][0][nodes.index(port)]
            try:
                path, found = gate_device(cells, model, inner)
            except measure.MeasureError:
                continue
            return [name] + path, found
    raise measure.MeasureError(f"no transistor of subcircuit {cell} has its gate on {port}")


def extracted_gate_device(netlist_text, k, port="vinp"):
    """Instance and model of the first transistor of slice k with its gate on port in the extracted core.

    The decks that compare draws all take the same extracted netlist, so they name the same finger.
    """
    body = re.search(r"(?ms)^\.subckt blotherm .*?$(.*?)^\.ends", netlist_text)
    for line in body[1].split("\n"):
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[5].startswith("sky130_fd_pr__") and "fet" in fields[5]:
            if fields[2] == port and any(net.startswith(f"xslice{k}_") for net in fields[1:5]):
                return fields[0], fields[5]
    raise measure.MeasureError(f"the extracted core has no transistor of slice {k} with its gate on {port}")


def draw_probes(netlist_text, slices=DRAW_SLICES):
    """Control lines that echo the threshold shift that the kit drew for the VINP input device of each slice."""
    lines = []
    if thresholds.extracted(netlist_text):
        devices = {k: "m.xcore.{}.m{}".format(*extracted_gate_device(netlist_text, k)) for k in slices}
    else:
        cells = subcircuits(netlist_text, *(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
        path, model = gate_device(cells, "slice", "vinp")
        devices = {k: ".".join(["m.xcore", f"xslice{k}"] + path + [f"m{model}"]) for k in slices}
    for k in slices:
        lines += [f"let draw = @{devices[k]}[{DRAW_PARAMETER}]", f"echo mismatch_draw {k} $&draw"]
    return lines


def read_draws(text):
    return {int(k): value for k, value in re.findall(r"(?m)^mismatch_draw (\d+) (\S+)\s*$", text)}


def check_draws(logs, slices=DRAW_SLICES):
    """Refuse decks that drew different mismatch for the probed devices, or that did not report them."""
    draws = {name: read_draws(text) for name, text in logs.items()}
    first = next(iter(draws))
    for name, found in draws.items():
        if sorted(found) != sorted(slices):
            raise measure.MeasureError(f"{name} reported the draws of slices {sorted(found)}, expected {sorted(slices)}")
        if found != draws[first]:
            different = [k for k in slices if found[k] != draws[first][k]]
            raise measure.MeasureError(f"{name} drew other mismatch than {first} at slices {different}: "
                                       f"{[found[k] for k in different]} against {[draws[first][k] for k in different]}")
    return draws[first]


# Sine deck on the whole circuit

def sine_deck(header, netlist):
    """The sine bench's deck with this bench's header and netlist, also writing its input sources."""
    replaced = {"title": 0, "quantizer": 0, "encoder": 0, "load": 0, "stimulus": 0, "fullscale": 0, "save": 0,
                "wrdata": 0}
    lines = (ROOT / "benches" / "sine.sp").read_text().split("\n")
    deck = [lines[0], f'.include "{header}"']
    replaced["title"] = 1
    for line in lines[1:]:
        if line.strip() == ".include quantizer.spice":
            deck += servo.core_includes(netlist)
            replaced["quantizer"] += 1
        elif line.strip() == ".include encoder_cosim.spice":
            deck.append((ROOT / "benches" / "encoder_cosim.spice").read_text().replace("$ROOT", str(ROOT)))
            replaced["encoder"] += 1
        # The deck runs in the bench's folder, so its own includes take their path in benches/
        elif line.strip() in (".include encoder_load.spice", ".include sine_stimulus.spice"):
            name = line.split()[1]
            deck.append(f'.include "{ROOT}/benches/{name}"')
            replaced["load" if name == "encoder_load.spice" else "stimulus"] += 1
        # The header sets the full scale of the run
        elif re.match(r"\.param fullscale=", line):
            replaced["fullscale"] += 1
        elif line.startswith("save "):
            deck.append(line + " v(inp_source) v(inn_source)")
            replaced["save"] += 1
        elif line.startswith("wrdata sine_codes.txt "):
            deck += [line, "wrdata sine_input.txt v(inp_source) v(inn_source)"]
            replaced["wrdata"] += 1
        else:
            deck.append(line)
    if any(count != 1 for count in replaced.values()):
        raise SystemExit(f"benches/sine.sp no longer has the lines that this bench adapts: {replaced}")
    return "\n".join(deck)


def check_sine_input(folder, edges, signal, lsb):
    """Refuse a model stimulus that differs from the deck's sources at the sampling edges."""
    data = measure.read_wrdata(Path(folder) / "sine_input.txt", ["inp", "inn"])
    deck = measure.sample(data["time"], data["inp"] - data["inn"], edges)
    error = np.abs(deck - signal(edges)).max() / lsb
    if not error < SINE_INPUT_TOLERANCE_LSB:
        raise SystemExit(f"the sine deck's input differs from the model's stimulus by {error:.4f} LSB at an edge")
    return error


def model_sine_codes(parameters, signal, count):
    """The model's codes at the sine deck's edges, without noise because a transient has none."""
    quiet = copy.copy(parameters)
    quiet.noise = 0.0
    start = post.FIRST_EDGE + post.CLOCK_MIDPOINT - SINE_LEAD_EDGES * post.PERIOD
    codes = blotherm.convert(quiet, lambda t: signal(t + start), count + SINE_LEAD_EDGES, sample_rate=1 / post.PERIOD)
    return codes[SINE_LEAD_EDGES:]


def compare_sine(parameters, lsb, vdd, header, netlist, folder):
    """Run the sine deck on the whole circuit and compare its codes with the model's, sample by sample."""
    print("agreement: sine deck on the whole circuit", flush=True)
    thresholds.run_ngspice(folder, "sine", sine_deck(header, netlist) + "\n")
    count, signal = post.sine_stimulus(lsb)
    edges, circuit, _ = post.read_codes(folder, "sine", count, vdd)
    error = check_sine_input(folder, edges, signal, lsb)
    print(f"agreement: the model's stimulus is within {error:.5f} LSB of the deck's sources at every edge", flush=True)

    # Convert with the preamplifier's response and the latch's aperture, with the response alone and with neither
    model = model_sine_codes(parameters, signal, count)
    response = copy.copy(parameters)
    response.aperture = 0.0
    response = model_sine_codes(response, signal, count)
    plain = copy.copy(parameters)
    plain.pole, plain.delay, plain.aperture = 0.0, 0.0, 0.0
    plain = model_sine_codes(plain, signal, count)
    with open(Path(folder) / "sine_comparison.csv", "w") as stream:
        stream.write(f"# generated by benches/agreement.py, whole circuit (sine_codes.txt) against the model, "
                     f"preamplifier pole {parameters.pole * 1e12:.1f} ps and delay {parameters.delay * 1e12:.1f} ps, "
                     f"latch aperture {parameters.aperture * 1e12:.1f} ps\n")
        stream.write("sample,edge_s,input_mv,circuit_code,model_code,model_code_without_aperture,"
                     "model_code_without_preamp,difference\n")
        for n, edge in enumerate(edges):
            stream.write(f"{n},{edge:.6e},{float(signal(edge)) * 1e3:.4f},{circuit[n]},{model[n]},{response[n]},"
                         f"{plain[n]},{model[n] - circuit[n]}\n")
    print(f"sine_codes_differing = {int((model != circuit).sum())}")
    print(f"sine_codes_differing_without_aperture = {int((response != circuit).sum())}")
    print(f"sine_codes_differing_without_preamp = {int((plain != circuit).sum())}")
    print(f"sine_largest_code_difference = {int(np.abs(model - circuit).max())}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sine", action="store_true",
                        help="also run the sine deck on the whole circuit and compare its codes with the model's")
    arguments = parser.parse_args(argv)
    fullscale = float(os.environ["SIGNOFF_FULLSCALE"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = measure.lsb_of(fullscale)
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    run = Path(folder).name
    try:
        probes = draw_probes(Path(netlist).read_text())
    except measure.MeasureError as error:
        raise SystemExit(f"agreement: {error}") from None

    # Run the servo transients of the whole circuit and then the model's block runs, one deck at a time.
    # The model takes nothing from the servo run but the previous codes that its steps met.
    print(f"agreement: servo search and block runs at {fullscale:g} V full scale, one after another", flush=True)
    found, steps = servo.search(fullscale, probes=probes)
    after0, after1, _ = thresholds.search(list(servo.TRANSITIONS), lsb, probes=probes)
    parameters = model_runs.parameters(lsb, after0, after1, run, probes=probes,
                                       response_at=post.SINE_FREQUENCY if arguments.sine else None)

    # Check that the servo, search and kickback decks drew the same mismatch
    decks = [f"servo_{group[0]}" for group in servo.GROUPS] + ["search", "blocks"]
    try:
        draws = check_draws({name: (Path(folder) / f"{name}.log").read_text(errors="replace") for name in decks})
    except (OSError, measure.MeasureError) as error:
        raise SystemExit(f"agreement: {error}") from None
    for k, value in draws.items():
        print(f"agreement: slice {k}'s input device has {DRAW_PARAMETER} {value} V in {', '.join(decks)}")

    # Compare each transition with the model's after the same previous codes
    codes = previous_codes(steps)
    difference = differences(found, parameters, codes)
    for k, circuit_volts, gap in zip(servo.TRANSITIONS, found, difference):
        print(f"transition_{k}_circuit_mv = {circuit_volts * 1e3:.4f}")
        print(f"transition_{k}_model_mv = {circuit_volts * 1e3 - gap * lsb * 1e3:.4f}")
        print(f"difference_{k}_lsb = {gap:.4f}")
    print(f"max_difference_lsb = {np.abs(difference).max():.4f}")
    ideal = differences(found, blotherm.ideal_parameters(fullscale), codes)
    print(f"ideal_max_difference_lsb = {np.abs(ideal).max():.4f}")

    if arguments.sine:
        compare_sine(parameters, lsb, vdd, header, netlist, folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"agreement: the ngspice runs took {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes", flush=True)


if __name__ == "__main__":
    main()
