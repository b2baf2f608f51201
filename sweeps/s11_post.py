#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# s11_post.py  worst differential S11 of the RF port
# ----------------------------------------------------------------------------
# Also writes s11_curve.txt in the run folder, for plots.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, print_figures, read_record
from measure.ports import (port_impedance, reflection, value_at,
                           worst_reflection)

REFERENCE_OHM = 100.0
BANDS = {"": (0.5e9, 5e9), "_1g_3g": (1e9, 3e9)}
SPOT  = 2.4e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "s11.data")
    if record.scale_name.lower() != "frequency":
        raise MeasureError(f"{record.path}: scale is {record.scale_name!r}, "
                           f"an AC record is needed")
    port = record.difference("rfp", "rfn")
    source = record.difference("rfsp2", "rfsn2")
    s11 = reflection(port, source)
    impedance = port_impedance(port, source, REFERENCE_OHM)

    figures = {}
    for suffix, (low, high) in BANDS.items():
        worst = worst_reflection(record.scale, s11, low, high)
        figures[f"s11_worst{suffix}_db"] = worst.db
        figures[f"s11_worst{suffix}_ghz"] = worst.frequency / 1e9
    spot = value_at(record.scale, impedance, SPOT)
    figures["s11_2g4_db"] = 20 * np.log10(abs(value_at(record.scale, s11,
                                                       SPOT)))
    figures["z_2g4_re_ohm"] = spot.real
    figures["z_2g4_im_ohm"] = spot.imag
    print_figures(figures)

    # curve for plots
    rows = np.column_stack((record.scale, 20 * np.log10(np.abs(s11)),
                            impedance.real, impedance.imag))
    np.savetxt(folder / "s11_curve.txt", rows, fmt="%.6e",
               header="frequency_hz s11_db z_re_ohm z_im_ohm")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"s11_post: {error}")
