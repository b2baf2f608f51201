#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_power_post.py  mean supply power of the quadrature mixer
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from power_post import main

if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_power_post: {error}")
