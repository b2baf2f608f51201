#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cg_power_post.py  gain, power and stack voltages at 2.4 GHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cg_post import CORE, gain_db, vds_min
from measure import MeasureError, total_power_mw, print_figures, read_record

START  = 50e-9
WINDOW = 10e-9
F_RF   = 2.4e9
F_LO   = 2.3e9

# The IP's own supply and the reference current's
SUPPLIES = ("i(vdd)", "i(vref)")


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "cg_power.data")
    record.transient()
    vdd = float(os.environ["SIGNOFF_VDD"])
    power = total_power_mw(record, SUPPLIES, vdd, START, WINDOW,
                           1 / F_LO)
    figures = {"cg_2g4_db": gain_db(record, F_RF),
               "quad_gain_2g4_db": gain_db(record, F_RF,
                                           ("xdut.qp", "xdut.qn")),
               "power_mw": power}
    for group in CORE:
        figures[f"{group}_vds_min_v"] = vds_min(record, group)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cg_power_post: {error}")
