#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_phases_skew_post.py  edge skew of the four switch-gate phases
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record  # noqa: E402

F_LO    = 2.9e9
PERIODS = 4
PHASES  = ("g0", "g90", "g180", "g270")


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "lo_phases_skew.data").transient()
    period = 1 / F_LO
    window = record.scale >= record.scale[-1] - PERIODS * period
    time = record.scale[window]

    # Each phase is timed at the middle of its own swing over the window.
    # Phase k should cross k quarter periods after g0, so what is left after
    # that shift, less its mean over the four, is each phase's skew.
    figures = {}
    worst = 0.0
    for rising, edge in ((True, "rise"), (False, "fall")):
        offsets = []
        for quarter, name in enumerate(PHASES):
            value = record.vector(f"v({name})")[window]
            level = (value.max() + value.min()) / 2
            times = crossings(time, value, level, rising)
            if times.size < PERIODS - 1:
                raise MeasureError(f"{name} crosses {level:.4g} V {times.size} times "
                                   f"in {PERIODS} periods")
            if quarter == 0:
                reference = times[0]
            shifted = np.mod(times - reference - quarter * period / 4 + period / 2, period) - period / 2
            offsets.append(np.mean(shifted))
        offsets = np.asarray(offsets) - np.mean(offsets)
        skew = np.max(np.abs(offsets))
        figures[f"{edge}_skew_ps"] = skew * 1e12
        worst = max(worst, skew)
    figures["phase_skew_ps"] = worst * 1e12
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_phases_skew_post: {error}")
