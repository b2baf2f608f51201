#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_lo_ft_post.py  LO isolation at the I and Q outputs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iq_cg_post import PATHS, QUADS
from lo_ft_post import LO_DBM, LOAD_OHM, START, WINDOW
from measure import MeasureError, lo_isolation_db, print_figures, read_record, tone

F_LO = 0.9e9


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iq_lo_ft.data")
    figures = {}
    for path in PATHS:
        figures[f"lo_isolation_{path}_db"] = lo_isolation_db(
            record, *PATHS[path], F_LO, LO_DBM, LOAD_OHM, START, WINDOW)
        for stage, nets in (("quad", QUADS[path]), ("output", PATHS[path])):
            leak = tone(record.scale, record.difference(*nets), F_LO, START, WINDOW)
            figures[f"lo_{stage}_{path}_mv"] = abs(leak) * 1e3
    figures["lo_isolation_db"] = min(figures[f"lo_isolation_{path}_db"]
                                     for path in PATHS)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_lo_ft_post: {error}")
