#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# shut_down_post.py  supply current fall after en falls
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, print_figures, read_record
from measure.transitions import drop_time, edge_time
from wake_up_post import supply

CAP            = 260e-9
F_LO           = 0.9e9
ON_PERIODS     = 9
FRACTION       = 0.01
HOLD_PERIODS   = 10
STOP_TOLERANCE = 1e-6


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = supply()

    record = read_record(folder / "shut_down.data", ["v(en)", "i(vdd)"]).transient()
    time = record.scale
    if time[0] != 0 or abs(time[-1] - CAP) > STOP_TOLERANCE * CAP:
        raise MeasureError(f"{record.path}: runs from {time[0]:.9g} to "
                           f"{time[-1]:.9g} s, and 0 to {CAP:.9g} s is the cap")

    # The source's current is negative while it delivers power.
    edge = edge_time(time, record.vector("v(en)"), vdd / 2, rising=False)
    current = -record.vector("i(vdd)")
    try:
        fall, on = drop_time(time, current, edge, 1 / F_LO, ON_PERIODS,
                             FRACTION, HOLD_PERIODS)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None
    print_figures({"shut_down_ns": 1e9 * fall, "shut_on_ma": 1e3 * on})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"shut_down_post: {error}")
