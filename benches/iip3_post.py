#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iip3_post.py  IIP3 from the two-tone record
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, iip3_dbm, print_figures, read_record

START    = 50e-9
WINDOW   = 50e-9
TONE_DBM = -20.0

# The tone-power sweep reads 150 to 200 ns. At -35 dBm a tone the IM3
# products lie about 70 dB under the tones, and the mixer's settling tail
# in 50 to 100 ns leaks into the 80 MHz bin by as much as the product
# itself (IIP3 -4.46 dBm at ss_cold read there, +0.46 dBm read from 125 or
# 150 ns). At -20 dBm the same tail moves IIP3 by about 0.05 dB.
SWEEP_START = 150e-9


def tone_and_start(arguments):
    """The row's -20 dBm and window, or with --tone-from-at the power that
    signoff sim --at tone_dbm=... gave the sweep deck and its later window."""
    if arguments != ["--tone-from-at"]:
        if arguments:
            raise MeasureError(f"unknown arguments {arguments}")
        return TONE_DBM, START
    if "SIGNOFF_TONE_DBM" not in os.environ:
        raise MeasureError("SIGNOFF_TONE_DBM is not set; run the sweep with "
                           "--at tone_dbm=...")
    return float(os.environ["SIGNOFF_TONE_DBM"]), SWEEP_START


def main():
    tone, start = tone_and_start(sys.argv[1:])
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iip3.data")
    result = iip3_dbm(record, "ifp", "ifn", 2.40e9, 2.42e9, 2.30e9,
                      tone, start, WINDOW)
    quad = iip3_dbm(record, "xdut.qp", "xdut.qn", 2.40e9, 2.42e9, 2.30e9,
                    tone, start, WINDOW)
    print_figures({
        "iip3_dbm":      result.iip3_dbm,
        "if_100m_v":     result.if_1,
        "if_120m_v":     result.if_2,
        "im3_80m_v":     result.im3_1,
        "im3_140m_v":    result.im3_2,
        "iip3_quad_dbm": quad.iip3_dbm,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iip3_post: {error}")
