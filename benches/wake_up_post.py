#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_up_post.py  bias and IF tone settling after en rises
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record, settle_time
from measure.transitions import (check_final_values, edge_time,
                                 tone_settle_window, window_tones)

NODES = ["v(xdut.vtail)", "v(xdut.vgrf)", "v(xdut.vglo)", "v(xdut.vgif)"]

TOLERANCE   = 0.01
BIAS_STOP   = 1500e-9
HOLD        = 100e-9
HOLD_LIMIT  = 0.1 * TOLERANCE
MATCH_LIMIT = 0.25 * TOLERANCE

TONE_CAP    = 400e-9
F_IF        = 100e6
WINDOW      = 10e-9
TONE_DB     = 1.0
REFERENCE   = 2
MARGIN      = 2

STOP_TOLERANCE = 1e-6


def supply():
    """The corner's vdd, whose half is the en threshold."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not a supply voltage, so the en "
                           "threshold is unknown") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd:.6g} V, not positive")
    return vdd


def rising_edge(record, vdd):
    return edge_time(record.scale, record.vector("v(en)"), vdd / 2, rising=True)


def bias_wake(folder, vdd):
    """Time from the en edge until the last bias line stays within 1%."""
    record = read_record(folder / "wake_up_bias.data", ["v(en)", *NODES]).transient()
    operating = read_record(folder / "wake_up_op.data", NODES)
    time = record.scale
    if time[0] != 0 or time[-1] < BIAS_STOP * (1 - STOP_TOLERANCE):
        raise MeasureError(f"{record.path}: runs from {time[0]:.9g} to "
                           f"{time[-1]:.9g} s, and 0 to {BIAS_STOP:.9g} s is needed")
    traces = {name: record.vector(name) for name in NODES}

    # Final values
    # Each line must hold still over the last 100 ns and end at the en-high
    # operating point, or its last value is not one it settles to.
    expected = {name: operating.vector(name)[0] for name in NODES}
    check_final_values(time, traces, expected, HOLD, HOLD_LIMIT, MATCH_LIMIT)

    edge = rising_edge(record, vdd)
    settled, last = settle_time(time, traces, TOLERANCE)
    if settled <= edge:
        raise MeasureError(f"{record.path}: the bias lines are within 1% of "
                           f"their final values before en rises")
    return settled - edge, last


def tone_wake(folder, vdd, pairs):
    """Time from the en edge until the IF tone of every pair stays within
    1 dB of its last two windows."""
    pins = [pin for pair in pairs for pin in pair]
    record = read_record(folder / "wake_up_tone.data", ["v(en)", *pins]).transient()
    time = record.scale
    if time[0] != 0 or abs(time[-1] - TONE_CAP) > STOP_TOLERANCE * TONE_CAP:
        raise MeasureError(f"{record.path}: runs from {time[0]:.9g} to "
                           f"{time[-1]:.9g} s, and 0 to {TONE_CAP:.9g} s is the cap")

    # Windows tile back from the end of the run, so that the last two end at
    # the cap and the first whole one starts after the en edge.
    edge = rising_edge(record, vdd)
    count = int((time[-1] - edge) / WINDOW + STOP_TOLERANCE)
    start = time[-1] - count * WINDOW
    latest = None
    for positive, negative in pairs:
        amplitudes = window_tones(time, record.difference(positive, negative),
                                  F_IF, start, WINDOW)
        try:
            first = tone_settle_window(amplitudes, TONE_DB, REFERENCE, MARGIN)
        except MeasureError as error:
            raise MeasureError(f"{record.path}: IF tone of {positive} and "
                               f"{negative} not settled within the "
                               f"{1e9 * TONE_CAP:.6g} ns cap: {error}") from None
        settled = start + first * WINDOW - edge
        if latest is None or settled > latest[0]:
            latest = (settled, f"{positive} {negative}")
    return latest


def main(arguments):
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = supply()

    # IF pins in pairs, ifp and ifn by default
    if len(arguments) % 2:
        raise MeasureError("IF pins come in pairs: positive, negative")
    pins = arguments or ["ifp", "ifn"]
    pairs = list(zip(pins[::2], pins[1::2]))

    bias, line = bias_wake(folder, vdd)
    tone, pair = tone_wake(folder, vdd, pairs)
    print_figures({
        "wake_up_ns":   1e9 * max(bias, tone),
        "wake_bias_ns": 1e9 * bias,
        "wake_tone_ns": 1e9 * tone,
    })
    print(f"last bias line within 1%: {line}; last IF tone within 1 dB: {pair}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"wake_up_post: {error}")
