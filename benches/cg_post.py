#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cg_post.py  conversion gain, flatness and stack margins
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, conversion_gain_db, print_figures, read_record
from measure.tones import clip

START  = 50e-9
WINDOW = 10e-9
F_IF   = 100e6
BANDS  = {"1g0": 1.0e9, "2g4": 2.4e9, "3g0": 3.0e9}


def vdsat(device):
    return f"@m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8[vdsat]"


# Vds less Vdsat: drain, source, device
STACK = {
    "subtail": [("xdut.xcore.tail", None, "xmt")],
    "pair":    [("xdut.xcore.sp", "xdut.xcore.tail", "xm1"),
                ("xdut.xcore.sn", "xdut.xcore.tail", "xm2")],
    "switch":  [("xdut.qp", "xdut.xcore.sp", "xm3"),
                ("xdut.qn", "xdut.xcore.sp", "xm4"),
                ("xdut.qp", "xdut.xcore.sn", "xm5"),
                ("xdut.qn", "xdut.xcore.sn", "xm6")],
    "if":      [("ifp", "xdut.isp", "xm7"),
                ("ifn", "xdut.isn", "xm8")],
}


def margin(record, group):
    """Least Vds - Vdsat over the window among the devices of a group."""
    worst = np.inf
    for drain, source, device in STACK[group]:
        vds = record.vector(drain)
        if source is not None:
            vds = vds - record.vector(source)
        _, value = clip(record.scale, vds - record.vector(vdsat(device)),
                        START, WINDOW)
        worst = min(worst, float(np.min(value)))
    return worst


def gain_db(record, f_rf, output=("ifp", "ifn")):
    """Conversion gain from the RF pins to a differential output."""
    return conversion_gain_db(record, "rfp", "rfn", *output, f_rf, F_IF,
                              START, WINDOW)


def extreme(record, nodes, pick):
    """Least or greatest value over the window among some nodes."""
    values = [clip(record.scale, record.vector(node), START, WINDOW)[1]
              for node in nodes]
    return float(pick([pick(value) for value in values]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    margins = {group: np.inf for group in STACK}

    for band, f_rf in BANDS.items():
        record = read_record(folder / f"cg_{band}.data")
        figures[f"cg_{band}_db"] = gain_db(record, f_rf)
        figures[f"quad_gain_{band}_db"] = gain_db(record, f_rf,
                                                  ("xdut.qp", "xdut.qn"))
        figures[f"quad_source_min_{band}_v"] = extreme(
            record, ["xdut.xcore.sp", "xdut.xcore.sn"], np.min)
        figures[f"quad_gate_peak_{band}_v"] = extreme(
            record, ["xdut.lbp", "xdut.lbn"], np.max)
        for group in STACK:
            value = margin(record, group)
            figures[f"{group}_margin_{band}_v"] = value
            margins[group] = min(margins[group], value)

    figures["flat_1g0_db"] = figures["cg_1g0_db"] - figures["cg_2g4_db"]
    figures["flat_3g0_db"] = figures["cg_3g0_db"] - figures["cg_2g4_db"]
    for group, value in margins.items():
        figures[f"{group}_margin_min_v"] = value
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cg_post: {error}")
