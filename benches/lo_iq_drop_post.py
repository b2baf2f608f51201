#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_iq_drop_post.py  mean drop across the LO rail header
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record  # noqa: E402
from measure.tones import window_mean  # noqa: E402

START  = 50e-9
WINDOW = 10e-9


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "lo_iq_drop.data").transient()
    drop = record.vector("v(vdd)") - record.vector("v(xdut.vlo)")
    print_figures({"header_drop_mv": window_mean(record.scale, drop, START, WINDOW) * 1e3})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_iq_drop_post: {error}")
