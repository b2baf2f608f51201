#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_ft_post.py  LO isolation at the IF output
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (MeasureError, lo_isolation_db, print_figures,
                     read_record, tone)

START      = 50e-9
WINDOW     = 10e-9
F_LO       = 0.9e9
LO_DBM     = 0.0
LOAD_OHM   = 1000.0


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "lo_ft.data")
    isolation = lo_isolation_db(record, "ifp", "ifn", F_LO, LO_DBM, LOAD_OHM,
                                START, WINDOW)
    quad = abs(tone(record.scale, record.difference("xdut.qp", "xdut.qn"),
                    F_LO, START, WINDOW))
    output = abs(tone(record.scale, record.difference("ifp", "ifn"),
                      F_LO, START, WINDOW))
    print_figures({
        "lo_isolation_db": isolation,
        "lo_quad_mv":      quad * 1e3,
        "lo_output_mv":    output * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_ft_post: {error}")
