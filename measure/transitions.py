# ----------------------------------------------------------------------------
# transitions.py  enable edges, wake-up and shut-down times
# ----------------------------------------------------------------------------

import math
from collections.abc import Mapping

import numpy as np

from .errors import MeasureError
from .tones import WHOLE_TOLERANCE, tone, window_mean

FINAL_FLOOR = 1e-3


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time has shape {time.shape} and value has "
                           f"shape {value.shape}, equal 1-D shapes needed")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold two or more increasing points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("value holds a point that is not a finite number")
    return time, value


def _whole_count(span, length, what):
    """Whole lengths in a span, a part length at the end left out."""
    if not length > 0:
        raise MeasureError(f"{what} {length:.9g} s is not positive")
    return int(math.floor(span / length + WHOLE_TOLERANCE))


# ----------------------------------------------------------------------------
# Enable edge
# ----------------------------------------------------------------------------

def edge_time(time, value, level, rising=True):
    """Time at which `value` crosses `level`, interpolated. The record must
    cross exactly once, in the direction asked for."""
    time, value = _trace(time, value)
    above = value > level
    ups = np.flatnonzero(~above[:-1] & above[1:])
    downs = np.flatnonzero(above[:-1] & ~above[1:])
    wanted, other = (ups, downs) if rising else (downs, ups)
    direction = "rises" if rising else "falls"
    if wanted.size == 0:
        raise MeasureError(f"the signal never {direction} through "
                           f"{level:.6g}")
    if wanted.size + other.size > 1:
        raise MeasureError(f"the signal crosses {level:.6g} "
                           f"{wanted.size + other.size} times, and one edge "
                           f"that {direction} is needed")

    index = wanted[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# ----------------------------------------------------------------------------
# Final values
# ----------------------------------------------------------------------------

def _relative(change, final):
    return abs(change) / max(abs(final), FINAL_FLOOR)


def check_final_values(time, traces, expected, hold, hold_limit, match_limit):
    """Raise unless every trace moves by at most `hold_limit` of its final
    value over the last `hold` seconds and ends within `match_limit` of its
    expected value, such as an operating point. Final values under 1 mV
    count as 1 mV."""
    time = np.asarray(time, dtype=float)
    if not isinstance(traces, Mapping) or not traces:
        raise MeasureError("no traces given")
    if not hold > 0:
        raise MeasureError(f"hold {hold:.9g} s is not positive")
    if time.ndim != 1 or time.size < 2 or time[-1] - time[0] < hold:
        raise MeasureError(f"the record is shorter than the hold of "
                           f"{hold:.9g} s")

    window = time >= time[-1] - hold
    for name, trace in traces.items():
        time, trace = _trace(time, trace)
        moved = _relative(np.ptp(trace[window]), trace[-1])
        if moved > hold_limit:
            raise MeasureError(f"{name} still moves by {100 * moved:.3g}% of "
                               f"its final value over the last "
                               f"{1e9 * hold:.6g} ns")
        if name not in expected:
            raise MeasureError(f"no expected value for {name}")
        wanted = float(expected[name])
        if not math.isfinite(wanted):
            raise MeasureError(f"the expected value of {name} is {wanted}")
        if _relative(trace[-1] - wanted, wanted) > match_limit:
            raise MeasureError(f"{name} ends at {trace[-1]:.6g} V but is "
                               f"{wanted:.6g} V at the operating point, so "
                               f"the run has left it in another state")


# ----------------------------------------------------------------------------
# Tone settling
# ----------------------------------------------------------------------------

def window_tones(time, value, frequency, start, window):
    """Peak amplitude of the tone at `frequency` in each whole window of
    `window` seconds, one after another from `start` to the end of the
    record."""
    time, value = _trace(time, value)
    count = _whole_count(time[-1] - start, window, "window")
    if count < 1:
        raise MeasureError(f"no whole window of {1e9 * window:.6g} ns lies "
                           f"between {1e9 * start:.6g} ns and the end of the "
                           f"record")
    return np.array([abs(tone(time, value, frequency, start + index * window,
                              window))
                     for index in range(count)])


def tone_settle_window(amplitudes, tolerance_db, reference=2, margin=2):
    """Index of the first window from which every window lies within
    `tolerance_db` of the mean amplitude of the last `reference` windows.
    Raises unless `margin` settled windows come before those."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not tolerance_db > 0:
        raise MeasureError(f"tolerance {tolerance_db:.9g} dB is not positive")
    if reference < 1 or margin < 0:
        raise MeasureError("one reference window or more is needed, and a "
                           "margin of none or more")
    if amplitudes.ndim != 1 or amplitudes.size < reference + margin:
        raise MeasureError(f"{amplitudes.size} windows, {reference + margin} "
                           f"or more are needed")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise MeasureError("an amplitude is negative or not a finite number")

    final = float(np.mean(amplitudes[-reference:]))
    if not final > 0:
        raise MeasureError(f"the last {reference} windows hold no tone")
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(error > tolerance_db)
    first = int(outside[-1]) + 1 if outside.size else 0

    latest = amplitudes.size - reference - margin
    if first > latest:
        raise MeasureError(f"the tone stays within {tolerance_db:.6g} dB "
                           f"from window {first} of {amplitudes.size} on, "
                           f"and must from window {latest} at the latest")
    return first


# ----------------------------------------------------------------------------
# Supply current fall
# ----------------------------------------------------------------------------

def period_means(time, value, start, period, count):
    """Mean of the record over each of `count` periods from `start`."""
    time, value = _trace(time, value)
    if count < 1:
        raise MeasureError(f"{count} periods asked for")
    return np.array([window_mean(time, value, start + index * period, period)
                     for index in range(count)])


def drop_time(time, current, edge, period, on_periods, fraction, hold):
    """Time after `edge` from which the mean of `current` over each whole
    period stays at or below `fraction` of its on value, in size.

    The on value is the mean over `on_periods` whole periods that end one
    period before the edge, clear of it. At least `hold` periods must stay
    down before the record ends. Returns the time and the on value.
    """
    time, current = _trace(time, current)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction:.9g} is not between 0 and 1")
    if on_periods < 1 or hold < 1:
        raise MeasureError("one on period or more and a hold of one period "
                           "or more are needed")
    if not period > 0:
        raise MeasureError(f"period {period:.9g} s is not positive")

    on = float(window_mean(time, current, edge - (on_periods + 1) * period,
                           on_periods * period))
    if not on > 0:
        raise MeasureError(f"the on current is {on:.6g} A, so the record "
                           f"holds no supply current or the wrong sign")

    count = _whole_count(time[-1] - edge, period, "period")
    if count < hold:
        raise MeasureError(f"{count} whole periods after the edge, "
                           f"{hold} or more are needed")
    means = period_means(time, current, edge, period, count)
    above = np.flatnonzero(np.abs(means) > fraction * on)
    first = int(above[-1]) + 1 if above.size else 0
    if count - first < hold:
        raise MeasureError(f"the current is still above {100 * fraction:.6g}% "
                           f"of its on value ({1e3 * on:.6g} mA) "
                           f"{1e9 * (first - 1) * period:.6g} ns after the "
                           f"edge, and must stay below for {hold} periods "
                           f"before the record ends")
    return first * period, on
