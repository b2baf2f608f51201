#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_post.py  conversion gain at each point of the band sweep
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cg_post import gain_db
from measure import MeasureError, print_figures, read_record

POINTS = 10


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for index in range(POINTS):
        f_rf = (index + 1) * 0.5e9
        name = f"cg_{f_rf / 1e9:.1f}".replace(".", "g")
        record = read_record(folder / f"band_{index}.data")
        figures[f"{name}_db"] = gain_db(record, f_rf)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"band_post: {error}")
