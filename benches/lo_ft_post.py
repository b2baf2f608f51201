#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_ft_post.py  LO isolation at the IF output
# ----------------------------------------------------------------------------
# With no arguments it reads lo_ft.data at 0.9 GHz. Pairs of arguments
# (record name, LO frequency) read other records, each figure taking the
# record name as a suffix.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (MeasureError, lo_isolation_db, print_figures,
                     read_record, tone)

START    = 50e-9
WINDOW   = 10e-9
LO_DBM   = 0.0
LOAD_OHM = 1000.0


def figures(path, f_lo, suffix=""):
    record = read_record(path)
    isolation = lo_isolation_db(record, "ifp", "ifn", f_lo, LO_DBM, LOAD_OHM,
                                START, WINDOW)
    quad = abs(tone(record.scale, record.difference("xdut.qp", "xdut.qn"),
                    f_lo, START, WINDOW))
    output = abs(tone(record.scale, record.difference("ifp", "ifn"),
                      f_lo, START, WINDOW))
    return {
        f"lo_isolation{suffix}_db": isolation,
        f"lo_quad{suffix}_mv":      quad * 1e3,
        f"lo_output{suffix}_mv":    output * 1e3,
    }


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not arguments:
        print_figures(figures(folder / "lo_ft.data", 0.9e9))
        return
    if len(arguments) % 2:
        raise MeasureError("arguments come in pairs: record name, LO frequency")
    results = {}
    for name, frequency in zip(arguments[::2], arguments[1::2]):
        results.update(figures(folder / f"{name}.data", float(frequency),
                               f"_{name}"))
    print_figures(results)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"lo_ft_post: {error}")
