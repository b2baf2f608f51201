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


def tone_dbm(arguments):
    """The row's -20 dBm, or with --tone-from-at the power that signoff sim
    --at tone_dbm=... gave the sweep deck."""
    if arguments != ["--tone-from-at"]:
        if arguments:
            raise MeasureError(f"unknown arguments {arguments}")
        return TONE_DBM
    if "SIGNOFF_TONE_DBM" not in os.environ:
        raise MeasureError("SIGNOFF_TONE_DBM is not set; run the sweep with "
                           "--at tone_dbm=...")
    return float(os.environ["SIGNOFF_TONE_DBM"])


def main():
    tone = tone_dbm(sys.argv[1:])
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iip3.data")
    result = iip3_dbm(record, "ifp", "ifn", 2.40e9, 2.42e9, 2.30e9,
                      tone, START, WINDOW)
    quad = iip3_dbm(record, "xdut.qp", "xdut.qn", 2.40e9, 2.42e9, 2.30e9,
                    tone, START, WINDOW)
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
