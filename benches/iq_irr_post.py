#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_irr_post.py  image rejection, I/Q gain and phase error
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (FLIPPED_NOTE, MeasureError, image_rejection,
                     print_figures, read_record)

START  = 50e-9
WINDOW = 10e-9
F_IF   = 100e6

# The RF sits above the LO and Q lags I at the LO pins, so Q leads I at the
# IF and the wanted tone of I + jQ lies at -F_IF.
WANTED = -1


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iq_irr.data")
    result = image_rejection(record, "ifip", "ifin", "ifqp", "ifqn", F_IF,
                             START, WINDOW, WANTED)
    if result.flipped:
        print(FLIPPED_NOTE)
    print_figures({
        "irr_db":          result.irr_db,
        "gain_error_db":   result.gain_error_db,
        "phase_error_deg": result.phase_error_deg,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_irr_post: {error}")
