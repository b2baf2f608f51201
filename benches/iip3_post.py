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


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iip3.data")
    result = iip3_dbm(record, "ifp", "ifn", 2.40e9, 2.42e9, 2.30e9,
                      TONE_DBM, START, WINDOW)
    quad = iip3_dbm(record, "xdut.qp", "xdut.qn", 2.40e9, 2.42e9, 2.30e9,
                    TONE_DBM, START, WINDOW)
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
