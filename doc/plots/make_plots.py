#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py  datasheet plots from the recorded sweeps
# ----------------------------------------------------------------------------
# Reads sweeps/results (written by make sweeps) and writes the PNG files in
# this folder: python3 doc/plots/make_plots.py

import math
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
SWEPT   = re.compile(r"^\S+ (\S+) (\w+)=([-0-9.e+]+)u?: (.*)$")
VALUE   = re.compile(r"(\w+)=([-0-9.e+]+)")


def band(corner):
    text = (RESULTS / f"band_{corner}.txt").read_text()
    points = sorted((int(whole) + int(tenth) / 10, float(value))
                    for whole, tenth, value in FIGURE.findall(text))
    if not points:
        raise SystemExit(f"no band figures in band_{corner}.txt")
    return zip(*points)


def swept(name):
    """{corner: [(swept value, {figure: value})]} from a file of --at runs."""
    points = {}
    for line in (RESULTS / name).read_text().splitlines():
        match = SWEPT.match(line)
        if match:
            corner, _, value, figures = match.groups()
            points.setdefault(corner, []).append(
                (float(value), {key: float(number) for key, number in VALUE.findall(figures)}))
    if not points:
        raise SystemExit(f"no swept figures in {name}")
    return {corner: sorted(values) for corner, values in points.items()}


def column(points, figure):
    return [entry[figure] for _, entry in points]


def lo_dbm(peak):
    return 10 * math.log10(peak**2 / 200 / 1e-3)


def tct_plot():
    gain = swept("tct_gain_power.txt")
    iip3 = swept("tct_iip3_tt.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=100, sharex=True)
    for corner in ("tt", "ss_cold"):
        iref = [value for value, _ in gain[corner]]
        top.plot(iref, column(gain[corner], "cg_2g4_db"), marker="o", markersize=3,
                 label=f"gain, {corner}")
    iref = [value for value, _ in iip3["tt"]]
    top.plot(iref, column(iip3["tt"], "iip3_dbm"), marker="s", markersize=3, label="IIP3, tt (dBm)")
    top.axhline(6, color="grey", linestyle="--", linewidth=1)
    top.axhline(-2, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("Gain (dB), IIP3 (dBm)")
    top.legend(fontsize=8)
    iref = [value for value, _ in gain["tt"]]
    bottom.plot(iref, column(gain["tt"], "power_mw"), marker="o", markersize=3, color="black",
                label="power, tt")
    bottom.axhline(13, color="grey", linestyle="--", linewidth=1)
    bottom.set_ylabel("Power (mW)")
    bottom.set_xlabel("iref (uA), sub-tail 20 iref")
    for axes in (top, bottom):
        axes.axvline(100, color="red", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    top.set_title("TCT trade, core extracted, make tct-sweep (default 100 uA)")
    figure.tight_layout()
    figure.savefig(OUTPUT / "tct_trade.png")


def s11_plot():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        rows = [line.split() for line in (RESULTS / f"s11_curve_{corner}.txt").read_text().splitlines()
                if line and not line.startswith("#")]
        if not rows:
            raise SystemExit(f"no S11 points in s11_curve_{corner}.txt")
        axes.plot([float(row[0]) / 1e9 for row in rows], [float(row[1]) for row in rows], label=corner)
    axes.axvspan(1.0, 3.0, color="grey", alpha=0.1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential S11 (dB), 100 ohm")
    axes.set_title("RF port S11, core extracted, make s11")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(OUTPUT / "s11.png")


def lo_drive_plot():
    drive = swept("lo_drive.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "ss_hot_lowrc"):
        power = [lo_dbm(value) for value, _ in drive[corner]]
        axes.plot(power, column(drive[corner], "cg_2g4_db"), marker="o", markersize=3,
                  label=f"gain, {corner}")
    axes.axvline(0, color="red", linewidth=0.8)
    axes.set_xlabel("LO available power (dBm)")
    axes.set_ylabel("Conversion gain at 2.4 GHz (dB)")
    axes.set_title("Gain against LO drive, core extracted, make lo-drive")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT / "lo_drive.png")


def model_table(name):
    """{corner: rows of numbers} from a table of the model sweeps."""
    tables, corner = {}, None
    for line in (RESULTS / name).read_text().splitlines():
        if line.startswith("# ") and ":" in line and "generated" not in line:
            corner = line[2:].split(":")[0]
            tables[corner] = []
        elif line.strip() and not line.startswith("#") and not line.lstrip()[0].isalpha():
            tables[corner].append([float(value) for value in line.split()])
    if not tables or not all(tables.values()):
        raise SystemExit(f"no model table in {name}")
    return tables


def two_tone_plot():
    tables = model_table("model_iip3_power.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:orange")):
        rows = tables[corner]
        tone = [row[0] for row in rows]
        axes.plot(tone, [20 * math.log10(row[2] * 1e-3) for row in rows], color=colour,
                  marker="o", markersize=3, label=f"IF tone, {corner}")
        axes.plot(tone, [20 * math.log10(row[3] * 1e-6) for row in rows], color=colour,
                  marker="s", markersize=3, linestyle="--", label=f"IM3, {corner}")
    axes.set_xlabel("Power of each tone (dBm), 2.40 and 2.42 GHz")
    axes.set_ylabel("Differential IF amplitude (dBV)")
    axes.set_title("Two-tone sweep, behavioural model, make model-iip3-power")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT / "two_tone.png")


def band_plot():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = band(corner)
        axes.plot(frequency, gain, marker="o", markersize=3, label=corner)
    axes.axhline(6, color="grey", linestyle="--", linewidth=1)
    axes.axvspan(1.0, 3.0, color="grey", alpha=0.1)
    axes.set_xlabel("RF frequency (GHz), IF 100 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain, core extracted, make band")
    axes.set_ylim(0, 18)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT / "band.png")


def main():
    band_plot()
    tct_plot()
    s11_plot()
    lo_drive_plot()
    two_tone_plot()


if __name__ == "__main__":
    main()
