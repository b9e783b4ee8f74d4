#!/usr/bin/env python3
"""Plot the datasheet's curves from sign-off runs."""

import argparse
import glob
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blotherm, measure  # noqa: E402


def figures(path):
    """The name = value lines of a command bench's log."""
    text = Path(path).read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def sample_folders(runs):
    folders = sorted(Path(runs).glob("*_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no sample runs in {runs}")
    return folders


def save(figure, output):
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def linearity(runs, output, title):
    """DNL and INL of every mismatch sample, after a 0 and after a 1."""
    lsb = measure.lsb_of(0.6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    folders = sample_folders(runs)
    for folder in folders:
        found = figures(folder / "command.log")
        for previous in ("after0", "after1"):
            try:
                values = [found[f"threshold_{k}_{previous}_mv"] * 1e-3 for k in range(1, 16)]
            except KeyError as error:
                raise SystemExit(f"{folder}: no figure {error}")
            dnl, inl, _, _ = measure.dnl_inl(values, lsb)
            top.plot(range(1, 15), dnl, color="C0", alpha=0.35, linewidth=0.8)
            bottom.plot(range(1, 16), inl, color="C1", alpha=0.35, linewidth=0.8)
    for axis, name, limit in ((top, "DNL (LSB)", 0.5), (bottom, "INL (LSB)", 0.5)):
        axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    top.set_title(f"{len(folders)} mismatch samples, 0.6 V range, tt, {title}", fontsize=9)
    bottom.set_xlabel("code (DNL) or threshold (INL)")
    save(figure, output)


def spectrum(parameters_path, output, title):
    """The model's output spectrum of the SNDR sine."""
    parameters = blotherm.Parameters.read(parameters_path)
    value, codes = blotherm.sndr(parameters)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * 2 / blotherm.POINTS)) ** 2
    full_scale = (blotherm.CODES / 2) ** 2
    frequency = np.arange(power.size) / blotherm.POINTS * blotherm.SAMPLE_RATE / 1e6
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), linewidth=0.6)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.grid(alpha=0.3)
    axis.set_title(f"model, SNDR {value:.2f} dB, {title}", fontsize=9)
    save(figure, output)
    print(f"sndr_db = {value:.3f}")


def latency(runs, output, title):
    """Slowest rail delay against overdrive for each corner, with the line of the latch's time constant."""
    folders = sorted(Path(folder) for folder in glob.glob(runs) if (Path(folder) / "command.log").is_file())
    if not folders:
        raise SystemExit(f"no latency runs in {runs}")
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for color, folder in enumerate(folders):
        found = figures(folder / "command.log")
        for k in (1, 8, 15):
            points = sorted((int(name.split("_")[2][:-2]) * 1e-6, value) for name, value in found.items()
                            if re.fullmatch(rf"delay_{k}_\d+uv_ps", name))
            if len(points) < 3 or f"tau_{k}_ps" not in found:
                raise SystemExit(f"{folder}: no delays at three overdrives or no tau for slice {k}")
            overdrive, delay = (np.array(values) for values in zip(*points))
            axis.semilogx(overdrive * 1e3, delay, "o", color=f"C{color}", markersize=3)

            # Draw the line of slope tau through the 1 mV point
            span = np.logspace(-4, np.log10(8e-3), 20)
            anchor = delay[np.argmin(np.abs(overdrive - 1e-3))]
            axis.semilogx(span * 1e3, anchor + found[f"tau_{k}_ps"] * np.log(1e-3 / span), color=f"C{color}",
                          linewidth=0.6, label=f"{folder.name}, tau {found[f'tau_{k}_ps']:.1f} ps" if k == 8 else None)
    axis.set_xlabel("overdrive beyond the threshold (mV)")
    axis.set_ylabel("clock to SR rail delay (ps)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"comparators 1, 8 and 15, slower decision, {title}", fontsize=9)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["linearity", "spectrum", "latency"])
    parser.add_argument("source", help="a bench's run folder, the model's parameter file, or a pattern of latency run folders")
    parser.add_argument("output")
    parser.add_argument("--title", default="", help="the run that made the figures")
    arguments = parser.parse_args()
    {"linearity": linearity, "spectrum": spectrum, "latency": latency}[arguments.plot](
        arguments.source, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
