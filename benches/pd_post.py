#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pd_post.py  off current, iref pin and stress with en low
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record
from measure.stress import kit_devices, largest_stress
from measure.tones import window_mean

START  = 0.0
WINDOW = 20e-9


def mean_current_ua(record, name):
    """Mean current out of a supply's positive terminal over the window."""
    return -1e6 * float(window_mean(record.scale, record.vector(name), START, WINDOW))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "pd.data", ["i(vdd)", "i(vref)", "iref"]).transient()
    stress = largest_stress(record, kit_devices(folder / "run.sp"))
    print_figures({
        "pd_current_ua": mean_current_ua(record, "i(vdd)"),
        "pd_iref_ua":    mean_current_ua(record, "i(vref)"),
        "pd_iref_v":     float(np.max(record.vector("iref"))),
        "pd_stress_v":   stress.volts,
    })
    print(f"largest stress: {stress.device} {stress.terminals[0]} to "
          f"{stress.terminals[1]} at {1e9 * stress.time:.3f} ns")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pd_post: {error}")
