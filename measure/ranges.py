# ----------------------------------------------------------------------------
# ranges.py  span of a sweep over which a figure holds
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .errors import MeasureError


class Span(NamedTuple):
    """Edges of the span, and whether each edge is a crossing (True) or
    only the end of the sweep (False)."""
    low:          float
    high:         float
    low_crossed:  bool
    high_crossed: bool


def _edge(x, y, limit, inside, outside):
    # linear between the last point inside and the first outside
    x0, x1, y0, y1 = x[inside], x[outside], y[inside], y[outside]
    return float(x0 + (limit - y0) * (x1 - x0) / (y1 - y0))


def held_span(x, y, limit, reference):
    """Span of x about the point `reference` over which y <= limit.

    The points must increase in x, and y must hold at the reference. Each
    edge lies where y crosses the limit, by linear interpolation between the
    last point that holds and the first that does not. Where the sweep ends
    before y crosses, the edge is the last point and is marked uncrossed.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x has shape {x.shape} and y has shape "
                           f"{y.shape}, equal 1-D shapes needed")
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("x must hold two or more increasing points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep holds a value that is not finite")
    matches = np.flatnonzero(np.isclose(x, reference, rtol=1e-9, atol=0))
    if matches.size != 1:
        raise MeasureError(f"reference {reference:.9g} is not a point of the "
                           f"sweep")
    start = int(matches[0])
    if y[start] > limit:
        raise MeasureError(f"the figure is {y[start]:.9g} at the reference "
                           f"{reference:.9g}, above the limit {limit:.9g}")

    low = start
    while low > 0 and y[low - 1] <= limit:
        low -= 1
    high = start
    while high < x.size - 1 and y[high + 1] <= limit:
        high += 1

    low_crossed = low > 0
    high_crossed = high < x.size - 1
    return Span(_edge(x, y, limit, low, low - 1) if low_crossed else float(x[low]),
                _edge(x, y, limit, high, high + 1) if high_crossed else float(x[high]),
                low_crossed, high_crossed)
