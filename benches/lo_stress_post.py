#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_stress_post.py  largest device voltage with the LO running
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record
from measure.stress import kit_devices, largest_stress

RECORDS = {"0.9 GHz": "stress_0g9.data", "2.9 GHz": "stress_2g9.data"}
START   = 20e-9


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = kit_devices(folder / "run.sp")
    found = {}
    for lo, name in RECORDS.items():
        found[lo] = largest_stress(read_record(folder / name).transient(), devices, START)
    print_figures({
        "lo_stress_0g9_v": found["0.9 GHz"].volts,
        "lo_stress_2g9_v": found["2.9 GHz"].volts,
        "lo_stress_v":     max(stress.volts for stress in found.values()),
    })
    for lo, stress in found.items():
        print(f"largest stress, LO {lo}: {stress.device} {stress.terminals[0]} to "
              f"{stress.terminals[1]} at {1e9 * stress.time:.3f} ns")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_stress_post: {error}")
