#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_leak_post.py  LO leakage at the RF port
# ----------------------------------------------------------------------------
# The differential voltage at f_LO drives the 100 ohm of the two RF
# sources, and its power there is held against the LO's available power.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (MeasureError, lo_isolation_db, print_figures,
                     read_record, tone)

START      = 50e-9
WINDOW     = 10e-9
F_LO       = 2.3e9
LO_DBM     = 0.0
SOURCE_OHM = 100.0


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "lo_leak.data")
    record.transient()
    leak_db = lo_isolation_db(record, "rfp", "rfn", F_LO, LO_DBM, SOURCE_OHM,
                              START, WINDOW)
    differential = abs(tone(record.scale, record.difference("rfp", "rfn"),
                            F_LO, START, WINDOW))
    common = abs(tone(record.scale,
                      (record.vector("rfp") + record.vector("rfn")) / 2,
                      F_LO, START, WINDOW))
    print_figures({"lo_leak_rf_db":        leak_db,
                   "lo_leak_rf_mv":        differential * 1e3,
                   "lo_leak_rf_common_mv": common * 1e3})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_leak_post: {error}")
