# ----------------------------------------------------------------------------
# tones.py  coherent DFT tone measurement
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError

WHOLE_TOLERANCE   = 1e-6
EDGE_TOLERANCE    = 1e-9
POINTS_PER_PERIOD = 8
SERIES_LIMIT      = 1e-2


def whole_periods(count, what):
    """Round `count` to an integer, or raise when it is not one."""
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE_TOLERANCE * max(count, 1.0):
        raise MeasureError(f"{what} is {count:.9g} periods, not a whole "
                           f"number")
    return whole


def clip(time, value, start, window):
    """Samples of the piecewise-linear record over [start, start + window],
    with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time has shape {time.shape} and value has "
                           f"shape {value.shape}, equal 1-D shapes needed")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold two or more increasing points")
    if not window > 0:
        raise MeasureError(f"window {window:.9g} s is not positive")

    stop = start + window
    slack = EDGE_TOLERANCE * window
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.9g} s to {stop:.9g} s is not "
                           f"inside the record ({time[0]:.9g} s to "
                           f"{time[-1]:.9g} s)")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if np.iscomplexobj(value):
        samples = (np.interp(grid, time, value.real)
                   + 1j * np.interp(grid, time, value.imag))
    else:
        samples = np.interp(grid, time, value)
    return grid, samples


def window_mean(time, value, start, window):
    """Mean of the piecewise-linear record over the window."""
    grid, samples = clip(time, value, start, window)
    area = np.sum(np.diff(grid) * (samples[1:] + samples[:-1])) / 2
    return area / (grid[-1] - grid[0])


def tone(time, value, frequency, start, window):
    """Complex peak amplitude of the component of `value` at `frequency`.

    The window must hold a whole number of periods. The record is taken as
    piecewise linear and integrated exactly, so no resampling or window
    function is applied. Phase is referred to t = 0, so a cos(2 pi f t + p)
    gives a exp(j p).
    """
    if not frequency > 0:
        raise MeasureError(f"tone frequency {frequency:.9g} Hz is not "
                           f"positive")
    cycles = whole_periods(frequency * window,
                           f"window {window:.9g} s at {frequency:.9g} Hz")
    grid, samples = clip(time, value, start, window)

    time = np.asarray(time, dtype=float)
    points = np.count_nonzero((time >= grid[0]) & (time <= grid[-1]))
    if points < POINTS_PER_PERIOD * cycles:
        raise MeasureError(f"{points} record points over {cycles} periods "
                           f"of {frequency:.9g} Hz, at least "
                           f"{POINTS_PER_PERIOD} a period are needed")

    # Closed form of each linear segment times exp(-j w t), with series
    # near x = 0 where the closed form cancels.
    omega = 2 * np.pi * frequency
    origin = grid[0]
    step = np.diff(grid)
    x = -1j * omega * step
    small = np.abs(x) < SERIES_LIMIT
    divisor = np.where(small, 1.0, x)
    growth = np.exp(divisor)
    level = np.where(small, 1 + x * (1/2 + x * (1/6 + x * (1/24 + x / 120))),
                     (growth - 1) / divisor)
    slope = np.where(small, 1/2 + x * (1/3 + x * (1/8 + x * (1/30 + x / 144))),
                     (divisor * growth - growth + 1) / divisor**2)

    rotation = np.exp(-1j * omega * (grid[:-1] - origin))
    first = samples[:-1]
    rise = samples[1:] - samples[:-1]
    integral = np.sum(step * rotation * (first * level + rise * slope))
    return 2 * integral * np.exp(-1j * omega * origin) / window
