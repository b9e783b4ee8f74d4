#!/usr/bin/env python3
"""Agreement of the model with the whole circuit."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_runs, servo, thresholds  # noqa: E402
from model import blotherm, measure  # noqa: E402


def main():
    lsb = measure.lsb_of(float(os.environ["SIGNOFF_FULLSCALE"]))
    run = Path(os.environ["SIGNOFF_DIR"]).name

    # Start the whole circuit's servo search beside the block runs
    print("agreement: servo search of the whole circuit started", flush=True)
    search = servo.start(lsb)
    after0, after1, _ = thresholds.search(list(range(1, 16)), lsb)
    parameters = model_runs.parameters(lsb, after0, after1, run)
    found, previous = servo.finish(search, lsb)

    # Compare each transition with the model's after the same previous codes
    model = blotherm.transitions(parameters, previous)
    difference = (np.asarray(found) - model) / lsb
    for k, (circuit, predicted, gap) in enumerate(zip(found, model, difference), start=1):
        print(f"transition_{k}_circuit_mv = {circuit * 1e3:.4f}")
        print(f"transition_{k}_model_mv = {predicted * 1e3:.4f}")
        print(f"difference_{k}_lsb = {gap:.4f}")
    print(f"max_difference_lsb = {np.abs(difference).max():.4f}")


if __name__ == "__main__":
    main()
