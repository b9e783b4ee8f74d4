#!/usr/bin/env python3
"""Agreement of the model with the whole circuit."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_runs, servo, thresholds  # noqa: E402
from model import blotherm, measure  # noqa: E402


def previous_codes(steps):
    """The codes read just before each bisection step, by transition."""
    codes = {k: [] for k in servo.TRANSITIONS}
    for step in steps:
        codes[step.transition].append(step.previous)
    return [codes[k] for k in servo.TRANSITIONS]


def main():
    fullscale = float(os.environ["SIGNOFF_FULLSCALE"])
    lsb = measure.lsb_of(fullscale)
    run = Path(os.environ["SIGNOFF_DIR"]).name

    # Run the servo transient of the whole circuit beside the block runs of the model.
    # The model takes nothing from the servo run but the previous codes that its steps met.
    print(f"agreement: servo search and block runs at {fullscale:g} V full scale", flush=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        circuit = pool.submit(servo.search, fullscale)
        blocks = model_runs.start_blocks(lsb)
        after0, after1, _ = thresholds.search(list(servo.TRANSITIONS), lsb)
        parameters = model_runs.parameters(lsb, after0, after1, run, blocks)
        found, steps = circuit.result()

    # Compare each transition with the model's after the same previous codes
    model = blotherm.transitions(parameters, previous_codes(steps))
    difference = (np.asarray(found) - model) / lsb
    for k, circuit_volts, model_volts, gap in zip(servo.TRANSITIONS, found, model, difference):
        print(f"transition_{k}_circuit_mv = {circuit_volts * 1e3:.4f}")
        print(f"transition_{k}_model_mv = {model_volts * 1e3:.4f}")
        print(f"difference_{k}_lsb = {gap:.4f}")
    print(f"max_difference_lsb = {np.abs(difference).max():.4f}")


if __name__ == "__main__":
    main()
