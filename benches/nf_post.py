#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nf_post.py  DSB noise figure estimate from frozen-switch .noise
# ----------------------------------------------------------------------------
# Noise that enters ahead of the quad is white and only changes sign under
# commutation, so its IF output density equals its frozen-state density. It
# is taken at the RF (2.4 GHz), relative to the source's own share there.
# Noise that enters after the quad is taken at the IF (100 MHz). The DSB
# reference is the source noise of the two sidebands at the fundamental,
# 8/pi^2 of its frozen-state share, so both ratios are scaled by pi^2/8.
# The noise after the quad is the output of the run with the quad held off,
# where no RF-side noise reaches the IF. The split is by nets, because the
# drawn core's devices are renumbered.

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, print_figures, read_record

F_IF       = 100e6
F_RF       = 2.4e9
STATES     = ("high", "low")
SOURCE     = ("rnrfp", "rnrfn")
COPY       = ("xn",) + SOURCE

# Per-device totals as ngspice names them, subparts (_thermal, .id) left out
TOTALS = (re.compile(r"^onoise\.m\.(.+\.)msky130_fd_pr__[np]fet_01v8$"),
          re.compile(r"^onoise_r\.(.+\.)r(?:body|head)$"),
          re.compile(r"^onoise_(r[a-z0-9]+)$"))


def contributors(record):
    """Squared output density of every device, keyed by instance path."""
    shares = {}
    for name, density in record.vectors.items():
        for pattern in TOTALS:
            match = pattern.match(name)
            if match:
                path = match.group(1)
                shares[path] = shares.get(path, 0.0) + np.abs(density) ** 2
                break
    total = np.abs(record.vector("onoise_spectrum")) ** 2
    summed = sum(shares.values())
    if not np.allclose(summed, total, rtol=1e-2):
        raise MeasureError(f"{record.path}: device shares sum to "
                           f"{np.sqrt(summed)} V/rtHz, the total is "
                           f"{np.sqrt(total)} V/rtHz")
    return shares, total


def point(record, frequency):
    index = np.flatnonzero(np.isclose(record.scale, frequency, rtol=1e-9))
    if index.size != 1:
        raise MeasureError(f"{record.path}: no point at {frequency:.9g} Hz")
    return int(index[0])


def copy_noise(path):
    """Squared output density of the frozen copy, and the source's share."""
    record = read_record(path, ["onoise_spectrum", "inoise_spectrum"])
    shares, total = contributors(record)
    source = sum(shares[name] for name in SOURCE)
    outside = sum(value for name, value in shares.items()
                  if not name.startswith(COPY))
    if np.any(outside > 1e-3 * total):
        raise MeasureError(f"{path}: noise from outside the frozen copy")
    return record, total - outside, source


def downstream(path):
    """Output density with the quad off: quad loads and IF stage."""
    record, copy, source = copy_noise(path)
    intermediate = point(record, F_IF)
    if source[intermediate] > 1e-3 * copy[intermediate]:
        raise MeasureError(f"{path}: the source still reaches the IF with the quad off")
    return copy


def state(path, after):
    record, copy, source = copy_noise(path)
    rf, intermediate = point(record, F_RF), point(record, F_IF)
    ahead = copy - after
    if np.any(ahead <= 0):
        raise MeasureError(f"{path}: the quad-off noise is not below the total")

    factor = ahead[rf] / source[rf] + after[intermediate] / source[intermediate]
    output = ahead[rf] * source[intermediate] / source[rf] + after[intermediate]
    gain = 2 * np.abs(record.vector("onoise_spectrum")[intermediate]
                      / record.vector("inoise_spectrum")[intermediate])
    return factor, output, source[intermediate], gain, after[intermediate]


def estimate(folder, stem):
    """Noise factor, output and source densities, gain and the noise after
    the quad, averaged over the two LO states of the records STEM_*.data."""
    after = downstream(folder / f"{stem}_off.data")
    results = [state(folder / f"{stem}_{name}.data", after) for name in STATES]
    return tuple(np.mean(values) for values in zip(*results))


def dsb_db(factor):
    """DSB noise figure of a frozen-state noise factor."""
    return 10 * math.log10(factor * math.pi**2 / 8)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    factor, output, source, gain, after = estimate(folder, "nf")

    reference = 8 / math.pi**2 * source
    print("* estimate: frozen switches, commutation noise left out")
    print_figures({
        "nf_dsb_db":             dsb_db(factor),
        "nf_frozen_db":          10 * math.log10(factor),
        "output_noise_nv":       math.sqrt(output) * 1e9,
        "after_quad_nv":         math.sqrt(after) * 1e9,
        "dsb_reference_nv":      math.sqrt(reference) * 1e9,
        "frozen_gain_db":        20 * math.log10(gain),
        "conversion_estimate_db": 20 * math.log10(gain * 2 / math.pi),
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"nf_post: {error}")
