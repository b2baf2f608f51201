#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py  datasheet plots from the recorded sweeps
# ----------------------------------------------------------------------------
# Reads sweeps/results (written by make sweeps) and writes the PNG files in
# this folder. Run from the repository root: python3 doc/plots/make_plots.py

import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "sweeps" / "results"
OUTPUT  = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_cold"]
FIGURE  = re.compile(r"cg_(\d)g(\d)_db=([-0-9.e+]+)")


def band(corner):
    text = (RESULTS / f"band_{corner}.txt").read_text()
    points = sorted((int(whole) + int(tenth) / 10, float(value))
                    for whole, tenth, value in FIGURE.findall(text))
    if not points:
        raise SystemExit(f"no band figures in band_{corner}.txt")
    return zip(*points)


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = band(corner)
        axes.plot(frequency, gain, marker="o", markersize=3, label=corner)
    axes.axhline(6, color="grey", linestyle="--", linewidth=1)
    axes.axvspan(1.0, 3.0, color="grey", alpha=0.1)
    axes.set_xlabel("RF frequency (GHz), IF 100 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain, schematic, make band")
    axes.set_ylim(0, 18)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT / "band.png")


if __name__ == "__main__":
    main()
