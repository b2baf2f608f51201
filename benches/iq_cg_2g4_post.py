#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_cg_2g4_post.py  I and Q gain at 2.4 GHz on a drawn IQ cell
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cg_post import gain_db
from measure import MeasureError, print_figures, read_record

PATHS = {"i": ("ifip", "ifin"), "q": ("ifqp", "ifqn")}


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iq_cg_2g4.data")
    figures = {f"cg_{path}_2g4_db": gain_db(record, 2.4e9, output)
               for path, output in PATHS.items()}
    figures["cg_2g4_db"] = min(figures.values())
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_cg_2g4_post: {error}")
