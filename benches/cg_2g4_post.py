#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cg_2g4_post.py  conversion gain at 2.4 GHz on the drawn core
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cg_post import gain_db
from measure import MeasureError, print_figures, read_record


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "cg_2g4.data")
    print_figures({"cg_2g4_db": gain_db(record, 2.4e9)})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cg_2g4_post: {error}")
