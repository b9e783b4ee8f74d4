#!/usr/bin/env python3
"""Plot the codes of the sine bench."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path} holds no codes")
    return [float(row["edge_s"]) * 1e9 for row in rows], [int(row["code"]) for row in rows], [int(row["ideal"]) for row in rows]


def main():
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    folders = sorted(runs.glob("tt_fullscale_*"))
    if not folders:
        raise SystemExit(f"no sine runs in {runs}")
    figure, axes = plt.subplots(len(folders), 1, figsize=(7, 2.4 * len(folders)), sharex=True)
    for axis, folder in zip(list(getattr(axes, "flat", [axes])), folders):
        edges, codes, ideal = read(folder / "sine_codes.csv")
        axis.plot(edges, ideal, "s", markersize=6, markerfacecolor="none", color="0.6", label="ideal at the fitted delay")
        axis.plot(edges, codes, "o", markersize=3, label="code from D")
        axis.set_ylabel("code")
        axis.set_ylim(-0.5, 15.5)
        axis.set_title(f"117.5 MHz, -0.5 dBFS, {folder.name.split('_')[-1]} V full scale, tt, extracted slice", fontsize=9)
        axis.legend(fontsize=7, loc="upper right")
        print(f"plotted {len(codes)} codes from {folder}")
    axes_list = list(getattr(axes, "flat", [axes]))
    axes_list[-1].set_xlabel("sampling edge (ns)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
