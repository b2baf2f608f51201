#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_margins_post.py  quadrature stack margins and switch source pole
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from iq_cg_post import main
from measure import MeasureError

if __name__ == "__main__":
    try:
        main(["--margins"])
    except MeasureError as error:
        sys.exit(f"iq_margins_post: {error}")
