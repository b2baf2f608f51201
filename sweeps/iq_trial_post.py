#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_trial_post.py  LO phase widths, handovers and stack minima
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from cg_post import terminal_max
from measure import MeasureError, print_figures, read_record
from measure.tones import clip, window_mean

START  = 50e-9
WINDOW = 10e-9

# Slack around an edge pair, as a fraction of the LO period
EDGE_SLACK = 0.02

PHASES = ("g0", "g90", "g180", "g270")
PAIRS  = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))
INVERTER_OUTPUTS = ("xip", "xin", "xqp", "xqn")

# NOR inputs of each phase, the one next to vdd first
GATE_INPUTS = {"g0":   ("xqn", "xip"),
               "g90":  ("xip", "xqp"),
               "g180": ("xqp", "xin"),
               "g270": ("xin", "xqn")}

# Switch drains and sources by gate
SWITCHES = {"g0":   (("xdut.qip", "xdut.xcore.sp"), ("xdut.qin", "xdut.xcore.sn")),
            "g90":  (("xdut.qqp", "xdut.xcore.sp"), ("xdut.qqn", "xdut.xcore.sn")),
            "g180": (("xdut.qin", "xdut.xcore.sp"), ("xdut.qip", "xdut.xcore.sn")),
            "g270": (("xdut.qqn", "xdut.xcore.sp"), ("xdut.qqp", "xdut.xcore.sn"))}


def phase_net(phase):
    return f"xdut.{phase}"


def devices():
    """Drain, gate and source nets of every LO-chain device and switch."""
    terminals = []
    for output in INVERTER_OUTPUTS:
        gate = f"xdut.xlo.in{output[1:]}"
        terminals += [(f"xdut.{output}", gate, "vdd"),
                      (f"xdut.{output}", gate, "0")]
    for phase, (outer, inner) in GATE_INPUTS.items():
        middle = f"xdut.xph.p{phase[1:]}"
        output = f"xdut.xph.o{phase[1:]}"
        terminals += [(middle, f"xdut.{outer}", "vdd"),
                      (output, f"xdut.{inner}", middle),
                      (output, f"xdut.{outer}", "0"),
                      (output, f"xdut.{inner}", "0")]
    for phase, pairs in SWITCHES.items():
        terminals += [(drain, phase_net(phase), source) for drain, source in pairs]
    return terminals


def crossings(time, value, level, rising):
    """Interpolated times where `value` passes `level` in one direction."""
    above = value > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising
                           else (above[:-1] & ~above[1:]))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, value, level):
    """Widths of the whole pulses above `level` inside the record."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths), rises


def handover_levels(time, leaving, entering, period):
    """Levels where `leaving` falls through `entering` while it rises.

    Each rising edge of `entering` is paired with the nearest falling edge
    of `leaving`, and their crossing must lie between the two edges. The
    idle phases sit at nearly the same low level and cross each other there
    on small ripples, so crossings away from an edge pair are not taken.
    """
    leaving_mid = (np.min(leaving) + np.max(leaving)) / 2
    entering_mid = (np.min(entering) + np.max(entering)) / 2
    falls = crossings(time, leaving, leaving_mid, False)
    rises = crossings(time, entering, entering_mid, True)

    difference = leaving - entering
    index = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    index = index[(np.diff(leaving)[index] < 0) & (np.diff(entering)[index] > 0)]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    levels = leaving[index] + fraction * (leaving[index + 1] - leaving[index])

    tolerance = EDGE_SLACK * period
    found = []
    for rise in rises:
        if falls.size == 0:
            break

        # A rise near an end of the record may have its fall beyond it.
        if rise - period / 4 < time[0] or rise + period / 4 > time[-1]:
            continue
        fall = falls[np.argmin(np.abs(falls - rise))]
        if abs(fall - rise) > period / 4:
            raise MeasureError(f"no falling edge within a quarter period of "
                               f"the rising edge at {rise:.9g} s")
        early, late = min(fall, rise) - tolerance, max(fall, rise) + tolerance
        inside = np.flatnonzero((times >= early) & (times <= late))
        if inside.size == 0:
            raise MeasureError(f"the edges at {rise:.9g} s and {fall:.9g} s "
                               f"do not cross")
        middle = (fall + rise) / 2
        found.append(levels[inside[np.argmin(np.abs(times[inside] - middle))]])
    return np.array(found)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    path = Path(os.environ["SIGNOFF_DIR"]) / "iq_trial.data"
    nets = (["vdd", "xdut.vglo", "xdut.xcore.sp", "xdut.xcore.sn"]
            + [phase_net(phase) for phase in PHASES])
    record = read_record(path, [f"v({name})" for name in nets]).transient()

    # Window
    samples = {}
    for name in nets:
        time, samples[name] = clip(record.scale, record.vector(name), START,
                                   WINDOW)
    vglo = samples["xdut.vglo"]
    figures = {}

    # Phase widths
    periods = []
    widths = {}
    swings = {}
    tops = {}
    for phase in PHASES:
        value = samples[phase_net(phase)]
        low, high = float(np.min(value)), float(np.max(value))
        widths[phase], rises = pulse_widths(time, value, (low + high) / 2)
        if widths[phase].size < 2:
            raise MeasureError(f"{path}: {phase} has {widths[phase].size} "
                               f"whole pulses in the window, two or more "
                               f"are needed")
        periods.append(np.diff(rises))
        swings[phase] = high - low
        tops[phase] = float(np.max(value - vglo))
    period = float(np.mean(np.concatenate(periods)))
    for phase in PHASES:
        width = float(np.mean(widths[phase]))
        figures[f"width_{phase}_ps"] = 1e12 * width
        figures[f"width_{phase}_pct"] = 100 * width / period
    means = [float(np.mean(widths[phase])) for phase in PHASES]
    figures["width_spread_ps"] = 1e12 * (max(means) - min(means))
    figures["lo_period_ps"] = 1e12 * period

    # Swing and top above vglo
    for phase in PHASES:
        figures[f"swing_{phase}_v"] = swings[phase]
    figures["phase_top_v"] = max(tops.values())

    # Handovers
    for leaving, entering in PAIRS:
        levels = handover_levels(time, samples[phase_net(leaving)] - vglo,
                                 samples[phase_net(entering)] - vglo, period)
        if levels.size == 0:
            raise MeasureError(f"{path}: {leaving} never hands over to "
                               f"{entering} in the window")
        figures[f"handover_{leaving}_{entering}_v"] = float(np.min(levels))

    # Stack and bias
    figures["sp_min_v"] = float(np.min(samples["xdut.xcore.sp"]))
    figures["sn_min_v"] = float(np.min(samples["xdut.xcore.sn"]))
    figures["vglo_mean_v"] = float(window_mean(record.scale,
                                               record.vector("xdut.vglo"),
                                               START, WINDOW))
    figures["lo_chain_vmax_v"] = terminal_max(record, devices())
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_trial_post: {error}")
