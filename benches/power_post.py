#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_post.py  mean supply power over whole LO periods
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, total_power_mw, print_figures, read_record

START  = 50e-9
WINDOW = 10e-9
F_LO   = 2.3e9

# The IP's own supply and the reference current's
SUPPLIES = ("i(vdd)", "i(vref)")


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "power.data")
    vdd = float(os.environ["SIGNOFF_VDD"])
    power = total_power_mw(record, SUPPLIES, vdd, START, WINDOW,
                           1 / F_LO)
    print_figures({"power_mw": power, "supply_ma": power / vdd})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"power_post: {error}")
