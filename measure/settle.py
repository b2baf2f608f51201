# ----------------------------------------------------------------------------
# settle.py  settling time of one or more nodes
# ----------------------------------------------------------------------------

from collections.abc import Mapping

import numpy as np

from .errors import MeasureError


def _settle(time, value, tolerance, label):
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasureError(f"node {label} has {value.size} points, time has "
                           f"{time.size}")

    deviation = value - value[-1]
    band = tolerance * abs(value[-1])
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return float(time[0])

    # Interpolate to the band edge, as the record is piecewise linear.
    last = outside[-1]
    edge = band if deviation[last] > 0 else -band
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settle_time(time, value, tolerance):
    """Time after which a node stays within `tolerance` times its final value
    of that final value, the final value being the last point of the record.

    `value` is one array, and then a time is returned. It can also be a
    mapping of node names to arrays, or a sequence of arrays, and then the
    latest settling time and the name (or index) of that node are returned
    as a pair. On a tie the node listed first is named.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold two or more increasing points")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance:.9g} is not positive")

    if isinstance(value, Mapping):
        nodes = list(value.items())
    elif np.ndim(value) == 2:
        nodes = list(enumerate(value))
    else:
        return _settle(time, value, tolerance, "value")

    if not nodes:
        raise MeasureError("no nodes given")
    worst = None
    for label, trace in nodes:
        settled = _settle(time, trace, tolerance, label)
        if worst is None or settled > worst[0]:
            worst = (settled, label)
    return worst
