#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_post.py  conversion gain at each point of the band sweep
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, conversion_gain_db, print_figures, read_record

START  = 50e-9
WINDOW = 10e-9
F_IF   = 100e6
POINTS = 10


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for index in range(POINTS):
        f_rf = (index + 1) * 0.5e9
        record = read_record(folder / f"band_{index}.data")
        name = f"cg_{f_rf / 1e9:.1f}".replace(".", "g")
        figures[f"{name}_db"] = conversion_gain_db(
            record, "rfp", "rfn", "ifp", "ifn", f_rf, F_IF, START, WINDOW)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"band_post: {error}")
