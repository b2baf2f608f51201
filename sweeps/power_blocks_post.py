#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_blocks_post.py  supply power of each block
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, mean_power_mw, print_figures, read_record
from measure.tones import window_mean

START  = 50e-9
WINDOW = 10e-9
F_LO   = 2.3e9


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "power_blocks.data").transient()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def supply(name):
        return mean_power_mw(record, name, vdd, START, WINDOW, 1 / F_LO)

    bias = supply("i(vbias)") + supply("i(vref)")
    lo = supply("i(vlo)")
    core = supply("i(vloads)")

    # The sub-tail's share of the core current is what returns through dl_core.
    tail_ma = window_mean(record.scale, record.vector("i(vret_core)"), START, WINDOW) * 1e3
    if not 0 < tail_ma * vdd < core:
        raise MeasureError(f"{record.path}: sub-tail return of {tail_ma:.6g} mA "
                           f"does not fit the core's {core / vdd:.6g} mA")
    rf = tail_ma * vdd

    print_figures({
        "bias_mw":     bias,
        "lo_buffer_mw": lo,
        "rf_stage_mw": rf,
        "if_stage_mw": core - rf,
        "total_mw":    bias + lo + core,
        "tail_ma":     tail_ma,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"power_blocks_post: {error}")
