#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_iip3_post.py  IIP3 of the I and Q paths
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iip3_post import START, TONE_DBM, WINDOW
from iq_cg_post import PATHS, QUADS
from measure import MeasureError, iip3_dbm, print_figures, read_record

F_RF1 = 2.40e9
F_RF2 = 2.42e9
F_LO  = 2.30e9


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iq_iip3.data")
    figures = {}
    for path in PATHS:
        for stage, nets in (("", PATHS[path]), ("_quad", QUADS[path])):
            result = iip3_dbm(record, *nets, F_RF1, F_RF2, F_LO, TONE_DBM,
                              START, WINDOW)
            figures[f"iip3{stage}_{path}_dbm"] = result.iip3_dbm
            if not stage:
                figures[f"if_100m_{path}_v"] = result.if_1
                figures[f"im3_{path}_v"] = max(result.im3_1, result.im3_2)
    figures["iip3_dbm"] = min(figures[f"iip3_{path}_dbm"] for path in PATHS)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_iip3_post: {error}")
