#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cg_post.py  conversion gain, flatness, stack voltages and margins
# ----------------------------------------------------------------------------
# With --margins the records also hold each device's Vdsat (a schematic run
# of sweeps/margins.sp), and Vds less Vdsat is printed. With --vdsat-run DIR
# the Vdsat comes from such a run at the same corner, and this run's Vds is
# held against it point by point in time, which serves the extracted core.

import argparse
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

# Drain, gate and source nets of every device, by stack group
CORE = {
    "subtail": {"xmt": ("xdut.xcore.tail", "xdut.vtail", "0")},
    "pair":    {"xm1": ("xdut.xcore.sp", "xdut.gp", "xdut.xcore.tail"),
                "xm2": ("xdut.xcore.sn", "xdut.gn", "xdut.xcore.tail")},
    "switch":  {"xm3": ("xdut.qp", "xdut.lbp", "xdut.xcore.sp"),
                "xm4": ("xdut.qn", "xdut.lbn", "xdut.xcore.sp"),
                "xm5": ("xdut.qp", "xdut.lbn", "xdut.xcore.sn"),
                "xm6": ("xdut.qn", "xdut.lbp", "xdut.xcore.sn")},
    "if":      {"xm7": ("ifp", "xdut.igp", "xdut.isp"),
                "xm8": ("ifn", "xdut.ign", "xdut.isn")},
}
LO_BUFFER = {
    "xmpp": ("xdut.xop", "xdut.xlo.inp", "vdd"),
    "xmnp": ("xdut.xop", "xdut.xlo.inp", "0"),
    "xmpn": ("xdut.xon", "xdut.xlo.inn", "vdd"),
    "xmnn": ("xdut.xon", "xdut.xlo.inn", "0"),
}


def vdsat(device):
    return f"@m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8[vdsat]"


def net(record, name):
    if name == "0":
        return np.zeros_like(record.scale)
    return record.vector(name)


def window(record, value):
    return clip(record.scale, value, START, WINDOW)


def gain_db(record, f_rf, output=("ifp", "ifn")):
    """Conversion gain from the RF pins to a differential output."""
    return conversion_gain_db(record, "rfp", "rfn", *output, f_rf, F_IF,
                              START, WINDOW)


def headroom(record, terminals, device=None, saturation=None):
    """Vds of one device over the window, less its Vdsat from the record
    `saturation` at the same times when one is given."""
    drain, _, source = terminals
    time, vds = window(record, net(record, drain) - net(record, source))
    if saturation is not None:
        vds = vds - np.interp(time, saturation.scale,
                              saturation.vector(vdsat(device)))
    return vds


def least_headroom(record, devices, saturation=None):
    """Least headroom over the window among devices {name: terminals}."""
    return min(float(np.min(headroom(record, terminals, device, saturation)))
               for device, terminals in devices.items())


def vds_min(record, group):
    """Least Vds over the window among the devices of a group."""
    return least_headroom(record, CORE[group])


def margin(record, saturation, group):
    """Least Vds - Vdsat over the window among the devices of a group."""
    return least_headroom(record, CORE[group], saturation)


def terminal_max(record, devices):
    """Largest |Vgs|, |Vgd| or |Vds| over the window among some devices."""
    worst = 0.0
    for drain, gate, source in devices:
        d, g, s = (net(record, name) for name in (drain, gate, source))
        for value in (g - s, g - d, d - s):
            worst = max(worst, float(np.max(np.abs(window(record, value)[1]))))
    return worst


def main():
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--margins", action="store_true")
    source.add_argument("--vdsat-run", type=Path)
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    saturation_folder = folder if arguments.margins else arguments.vdsat_run
    core_devices = [terminals for group in CORE.values()
                    for terminals in group.values()]
    figures = {}
    worst = {}

    for band, f_rf in BANDS.items():
        record = read_record(folder / f"cg_{band}.data").transient()
        figures[f"cg_{band}_db"] = gain_db(record, f_rf)
        figures[f"quad_gain_{band}_db"] = gain_db(record, f_rf,
                                                  ("xdut.qp", "xdut.qn"))
        # Each figure with the pick that makes its worst over the bands
        values = {f"{group}_vds_min": (min, vds_min(record, group))
                  for group in CORE}
        values["core_vmax"] = (max, terminal_max(record, core_devices))
        values["lo_buffer_vmax"] = (max, terminal_max(record, LO_BUFFER.values()))
        if saturation_folder is not None:
            saturation = read_record(saturation_folder / f"cg_{band}.data")
            for group in CORE:
                values[f"{group}_margin"] = (min, margin(record, saturation, group))
        for name, (pick, value) in values.items():
            worst[name] = pick(worst[name], value) if name in worst else value

    figures["flat_1g0_db"] = figures["cg_1g0_db"] - figures["cg_2g4_db"]
    figures["flat_3g0_db"] = figures["cg_3g0_db"] - figures["cg_2g4_db"]
    for name, value in worst.items():
        figures[f"{name}_v"] = value
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cg_post: {error}")
