#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_cg_post.py  I and Q gain, flatness, stack voltages and margins
# ----------------------------------------------------------------------------
# With --margins the records also hold each core device's Vdsat, the IF
# pair's threshold and the channel currents at sp and sn (a schematic run of
# sweeps/iq_margins.sp), and Vds less Vdsat, the IF pair's least overdrive
# and the switch source pole are printed as well.

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from cg_post import (BANDS, START, WINDOW, gain_db, headroom, least_headroom,
                     net, terminal_max, window)
from measure import MeasureError, print_figures, read_record, tone

PATHS = {"i": ("ifip", "ifin"), "q": ("ifqp", "ifqn")}
QUADS = {"i": ("xdut.qip", "xdut.qin"), "q": ("xdut.qqp", "xdut.qqn")}
SP    = "xdut.xcore.sp"
SN    = "xdut.xcore.sn"

# Drain, gate and source nets of every device, by stack group
STACK = {
    "subtail": {"xmt":  ("xdut.xcore.tail", "xdut.vtail", "0")},
    "pair":    {"xm1":  (SP, "xdut.gp", "xdut.xcore.tail"),
                "xm2":  (SN, "xdut.gn", "xdut.xcore.tail")},
    "if":      {"xmip": ("ifip", "xdut.igip", "xdut.isip"),
                "xmin": ("ifin", "xdut.igin", "xdut.isin"),
                "xmqp": ("ifqp", "xdut.igqp", "xdut.isqp"),
                "xmqn": ("ifqn", "xdut.igqn", "xdut.isqn")},
}

# Switches of each side, in phase order
SWITCHES = {
    SP: {"xsp0": ("xdut.qip", "xdut.g0",   SP),
         "xsp1": ("xdut.qqp", "xdut.g90",  SP),
         "xsp2": ("xdut.qin", "xdut.g180", SP),
         "xsp3": ("xdut.qqn", "xdut.g270", SP)},
    SN: {"xsn0": ("xdut.qin", "xdut.g0",   SN),
         "xsn1": ("xdut.qqn", "xdut.g90",  SN),
         "xsn2": ("xdut.qip", "xdut.g180", SN),
         "xsn3": ("xdut.qqp", "xdut.g270", SN)},
}
PAIR_ON = {SP: "xm1", SN: "xm2"}
QUAD_DRAINS = QUADS["i"] + QUADS["q"]


def probe(device, quantity):
    return f"@m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8[{quantity}]"


def group_min(record, group, saturation=None):
    return least_headroom(record, STACK[group], saturation)


def switch_min(record, saturation=None):
    """Least headroom of the conducting switch, taken on each side as the
    one whose gate is highest."""
    worst = np.inf
    for side in SWITCHES.values():
        gates = np.array([window(record, net(record, gate))[1]
                          for _, gate, _ in side.values()])
        leader = np.argmax(gates, axis=0)
        for index, (device, terminals) in enumerate(side.items()):
            conducting = leader == index
            if not conducting.any():
                raise MeasureError(f"{record.path}: {device} never leads "
                                   f"its side over the window")
            vds = headroom(record, terminals, device, saturation)
            worst = min(worst, float(np.min(vds[conducting])))
    return worst


def overdrive_min(record):
    """Least Vgs - Vth of the IF pair over the window, below zero when cut
    off."""
    worst = np.inf
    for device, (_, gate, source) in STACK["if"].items():
        time, vgs = window(record, net(record, gate) - net(record, source))
        threshold = np.interp(time, record.scale,
                              record.vector(probe(device, "vth")))
        worst = min(worst, float(np.min(vgs - threshold)))
    return worst


def net_min(record, names):
    return min(float(np.min(window(record, net(record, name))[1]))
               for name in names)


def source_pole_ghz(record, f_rf):
    """Pole of sp and sn from the RF current that reaches the switch
    channels, against the pair's channel current, lower side."""
    worst = np.inf
    for side, switches in SWITCHES.items():
        pair = tone(record.scale, record.vector(probe(PAIR_ON[side], "id")),
                    f_rf, START, WINDOW)
        passed = tone(record.scale,
                      sum(record.vector(probe(device, "id")) for device in switches),
                      f_rf, START, WINDOW)
        ratio = abs(passed / pair)
        if not 0 < ratio < 1:
            raise MeasureError(f"{record.path}: {side} passes {ratio:.6g} of "
                               f"the pair's RF current, no pole to read")
        worst = min(worst, f_rf * ratio / np.sqrt(1 - ratio**2) / 1e9)
    return worst


def band_figures(record, saturation):
    """Figures of one band, each with the pick that makes its worst."""
    values = {f"{group}_vds_min": (min, group_min(record, group))
              for group in STACK}
    values["switch_vds_min"]    = (min, switch_min(record))
    values["stack_source_min"]  = (min, net_min(record, (SP, SN)))
    values["quad_drain_min"]    = (min, net_min(record, QUAD_DRAINS))
    devices = [terminals for group in STACK.values() for terminals in group.values()]
    devices += [terminals for side in SWITCHES.values() for terminals in side.values()]
    values["core_vmax"] = (max, terminal_max(record, devices))
    if saturation is not None:
        for group in STACK:
            values[f"{group}_margin"] = (min, group_min(record, group, saturation))
        values["switch_margin"] = (min, switch_min(record, saturation))
        values["if_overdrive_min"] = (min, overdrive_min(record))
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--margins", action="store_true")
    margins = parser.parse_args(arguments).margins

    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    worst = {}

    for band, f_rf in BANDS.items():
        record = read_record(folder / f"cg_{band}.data").transient()
        for path in PATHS:
            figures[f"cg_{path}_{band}_db"] = gain_db(record, f_rf, PATHS[path])
            figures[f"quad_gain_{path}_{band}_db"] = gain_db(record, f_rf,
                                                            QUADS[path])
        values = band_figures(record, record if margins else None)
        for name, (pick, value) in values.items():
            worst[name] = pick(worst[name], value) if name in worst else value
            if margins:
                figures[f"{name}_{band}_v"] = value
        if margins and band == "3g0":
            figures["switch_source_pole_ghz"] = source_pole_ghz(record, f_rf)

    # Flatness: each path against its own 2.4 GHz gain, larger deviation
    figures["cg_2g4_db"] = min(figures[f"cg_{path}_2g4_db"] for path in PATHS)
    for band in ("1g0", "3g0"):
        deviations = [figures[f"cg_{path}_{band}_db"] - figures[f"cg_{path}_2g4_db"]
                      for path in PATHS]
        figures[f"flat_{band}_db"] = max(deviations, key=abs)
    for name, value in worst.items():
        figures[f"{name}_v"] = value
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_cg_post: {error}")
