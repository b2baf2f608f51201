#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# span.py  span of a parameter sweep over which figures hold
# ----------------------------------------------------------------------------
# Reads the figures of every run of one corner in a signoff sim --at folder,
# mismatch samples included, and prints the span about the reference point.
# A figure that a post script takes against a fixed 0 dBm LO, such as
# lo_isolation_db, is moved to each run's own LO power by --drive-referred.

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError
from measure.logs import read_figures, spice_number
from measure.ranges import held_span

LO_SOURCE_OHM = 200.0
PREFIXES = [(1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


def engineering(value):
    scale, prefix = next(((scale, prefix) for scale, prefix in reversed(PREFIXES)
                          if abs(value) >= scale), PREFIXES[0])
    return f"{value / scale:.4g}{prefix}"


def lo_dbm(amplitude):
    # open-circuit peak a side of two antiphase 50 ohm sources
    return 10 * math.log10(amplitude**2 / (LO_SOURCE_OHM * 1e-3))


def runs(folder, corner, parameter):
    """Figures of each run, by parameter text, samples in a list."""
    pattern = re.compile(rf"^{re.escape(corner)}_{re.escape(parameter)}_"
                         rf"(?P<value>[^_]+)(?:_sample_(?P<sample>\d+))?$")
    found = {}
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not match:
            continue
        logs = sorted(run.glob("*.log"))
        if not logs:
            raise MeasureError(f"{run}: no log")
        found.setdefault(match["value"], []).append(read_figures(logs))
    if len(found) < 2:
        raise MeasureError(f"{folder}: fewer than two runs of {parameter} "
                           f"at {corner}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--parameter", required=True)
    parser.add_argument("--reference", required=True)
    parser.add_argument("--figure", action="append", required=True)
    test = parser.add_mutually_exclusive_group(required=True)
    test.add_argument("--within", type=float)
    test.add_argument("--at-least", type=float)
    parser.add_argument("--lo-dbm", action="store_true")
    parser.add_argument("--drive-referred", action="store_true")
    parser.add_argument("--holds", help="points that must lie in the span")
    arguments = parser.parse_args()

    if arguments.drive_referred and not arguments.lo_dbm:
        raise MeasureError("--drive-referred needs --lo-dbm")
    convert = lo_dbm if arguments.lo_dbm else (lambda value: value)
    show = ((lambda value: f"{round(value, 2) + 0.0:+.2f} dBm")
            if arguments.lo_dbm
            else engineering)
    found = runs(arguments.folder, arguments.corner, arguments.parameter)
    points = sorted(found, key=spice_number)
    x = np.array([convert(spice_number(point)) for point in points])
    reference = convert(spice_number(arguments.reference))
    shift = x if arguments.drive_referred else np.zeros(x.size)

    def value(figures, name):
        if name not in figures:
            raise MeasureError(f"{arguments.folder}: a run at "
                               f"{arguments.corner} has no figure {name}")
        return figures[name]

    # worst over samples and figures
    names = arguments.figure
    if arguments.within is not None:
        if len(names) != 1 or any(len(found[point]) != 1 for point in points):
            raise MeasureError("--within takes one figure and one run a point")
        y = shift + [value(found[point][0], names[0]) for point in points]
        index = int(np.argmin(np.abs(x - reference)))
        held = np.abs(y - y[index])
        limit = arguments.within
        rule = f"{names[0]} within {limit:g} of {y[index]:.5g}"
    else:
        y = shift + [min(value(figures, name) for figures in found[point]
                         for name in names) for point in points]
        held = arguments.at_least - y
        limit = 0.0
        samples = max(len(found[point]) for point in points)
        rule = (f"{' and '.join(names)}"
                + (" against each run's LO power" if arguments.drive_referred
                   else "")
                + f" at least {arguments.at_least:g}"
                + (f", worst of {samples} samples" if samples > 1 else ""))

    span = held_span(x, held, limit, reference)
    listing = ", ".join(f"{show(where)} {level:.5g}" for where, level in zip(x, y))
    print(f"{arguments.corner}: {rule}: {listing}")
    print(f"{arguments.corner}: span {show(span.low)} "
          f"({'crossing' if span.low_crossed else 'end of sweep'}) to "
          f"{show(span.high)} "
          f"({'crossing' if span.high_crossed else 'end of sweep'}), "
          f"reference {show(reference)}")

    if arguments.holds:
        outside = [point for point in arguments.holds.split(",")
                   if not span.low <= convert(spice_number(point)) <= span.high]
        if outside:
            raise MeasureError(f"points {', '.join(outside)} lie outside the "
                               f"span")
        print(f"{arguments.corner}: points {arguments.holds} lie inside")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"span: {error}")
