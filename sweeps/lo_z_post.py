#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_z_post.py  differential input impedance of the LO port
# ----------------------------------------------------------------------------
# Series resistance and reactance, and the equivalent parallel resistance
# and capacitance, at spot frequencies. Also writes lo_z_curve.txt in the
# run folder, for plots.

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, print_figures, read_record
from measure.ports import (port_impedance, reflection, value_at,
                           worst_reflection)

REFERENCE_OHM = 100.0
SPOTS = {"0g9": 0.9e9, "1g4": 1.4e9, "2g3": 2.3e9, "2g9": 2.9e9}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "lo_z.data")
    if record.scale_name.lower() != "frequency":
        raise MeasureError(f"{record.path}: scale is {record.scale_name!r}, "
                           f"an AC record is needed")
    port = record.difference("lop", "lon")
    source = record.difference("losp", "losn")
    impedance = port_impedance(port, source, REFERENCE_OHM)
    s11 = reflection(port, source)

    figures = {}
    for name, frequency in SPOTS.items():
        z = value_at(record.scale, impedance, frequency)
        y = 1 / z
        if not y.real > 0:
            raise MeasureError(f"LO port conductance {y.real:.6g} S at "
                               f"{frequency:.9g} Hz is not positive")
        figures[f"lo_z_{name}_re_ohm"] = z.real
        figures[f"lo_z_{name}_im_ohm"] = z.imag
        figures[f"lo_rp_{name}_ohm"] = 1 / y.real
        figures[f"lo_cp_{name}_ff"] = y.imag / (2 * math.pi * frequency) * 1e15
    worst = worst_reflection(record.scale, s11, record.scale[0],
                             record.scale[-1])
    figures["lo_s11_worst_db"] = worst.db
    figures["lo_s11_worst_ghz"] = worst.frequency / 1e9
    print_figures(figures)

    # curve for plots
    rows = np.column_stack((record.scale, impedance.real, impedance.imag,
                            20 * np.log10(np.abs(s11))))
    np.savetxt(folder / "lo_z_curve.txt", rows, fmt="%.6e",
               header="frequency_hz z_re_ohm z_im_ohm s11_db")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_z_post: {error}")
