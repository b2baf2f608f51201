# ----------------------------------------------------------------------------
# stages.py  equations of the mixer's stages
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure import MeasureError

STEERING_SPAN = 0.3


# ----------------------------------------------------------------------------
# Odd polynomials
# ----------------------------------------------------------------------------

def fit_odd(x, y, order, span):
    """Least-squares coefficients [c1, c3, ...] of y = c1 x + c3 x^3 + ...
    up to `order`, over |x| <= span. The even part of y is removed first,
    because a balanced stage has none and a residue only marks the
    sweep's own offset."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("sweep and response need equal 1-D shapes")
    if order < 1 or order % 2 == 0:
        raise MeasureError(f"order {order} is not odd")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("the sweep does not increase")
    inside = np.abs(x) <= span
    powers = np.arange(1, order + 1, 2)
    if np.count_nonzero(inside) < 2 * powers.size + 1:
        raise MeasureError(f"{np.count_nonzero(inside)} sweep points within "
                           f"{span:.6g}, too few for order {order}")
    odd = (y - np.interp(-x, x, y)) / 2
    basis = x[inside, None] ** powers
    coefficients, *_ = np.linalg.lstsq(basis, odd[inside], rcond=None)
    return coefficients


def odd_polynomial(coefficients, x):
    """c1 x + c3 x^3 + ... for coefficients [c1, c3, ...]."""
    x = np.asarray(x)
    return sum(c * x ** (2 * k + 1) for k, c in enumerate(coefficients))


def cubic_intercept(c1, c3):
    """Input peak amplitude of the third-order intercept of c1 x + c3 x^3."""
    if c3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(c1 / c3))


# ----------------------------------------------------------------------------
# Switching quad
# ----------------------------------------------------------------------------

def switching_gain(f_lo, tau):
    """Finite-slope law, 4/(pi wLO tau) sin(wLO tau/2): the IF current per
    unit of RF current when the quad commutates over the time tau."""
    if f_lo <= 0 or tau < 0:
        raise MeasureError(f"f_LO {f_lo:.6g} Hz or tau {tau:.6g} s out of range")
    half = math.pi * f_lo * tau
    if half < 1e-9:
        return 2 / math.pi
    return 4 / (math.pi * 2 * math.pi * f_lo * tau) * math.sin(half)


def switching_function(time, f_lo, tau, harmonics=15):
    """The commutation as a trapezoid of +-1, rising over tau, by its
    odd harmonics: sum of 4/(n pi) sinc(n wLO tau/2) cos(n wLO t)."""
    omega = 2 * math.pi * f_lo
    total = np.zeros_like(np.asarray(time, dtype=float))
    for n in range(1, harmonics + 1, 2):
        total += 2 * switching_gain(n * f_lo, tau) * np.cos(n * omega * time)
    return total


def steering(sweep_lo, plus, minus):
    """Share of the pair current steered to qp, -1 to 1, against the
    differential quad gate voltage. `plus` and `minus` are the quad's
    differential drain current with the RF pair offset either way, so the
    pair's balanced current and any leakage cancel in their difference."""
    sweep_lo = np.asarray(sweep_lo, dtype=float)
    steered = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    full = (steered[-1] - steered[0]) / 2
    if sweep_lo.size < 5 or not np.all(np.diff(sweep_lo) > 0):
        raise MeasureError("the quad sweep needs five or more increasing points")
    if full == 0:
        raise MeasureError("the quad steers no current across the sweep")
    if full < 0:
        raise MeasureError("the steering falls as lbp rises, so the two "
                           "sweeps are swapped or the quad is miswired")
    return steered / full


def commutation_window(sweep_lo, share):
    """Differential gate voltage over which the current steers, and the
    centre of the crossing. The window is that of the straight line that
    has the steering's slope at the crossing, 2 / (d share / dv), which is
    the window of the trapezoid that the finite-slope law assumes."""
    sweep_lo = np.asarray(sweep_lo, dtype=float)
    share = np.asarray(share, dtype=float)
    below = share < 0
    crossings = np.flatnonzero(below[:-1] != below[1:])
    if crossings.size != 1:
        raise MeasureError(f"the steering crosses zero {crossings.size} times")
    if abs(share[0] + 1) > 0.1 or abs(share[-1] - 1) > 0.1:
        raise MeasureError(f"the steering runs from {share[0]:.3f} to "
                           f"{share[-1]:.3f}, not -1 to 1, so the sweep does "
                           f"not reach full commutation")
    index = crossings[0]
    centre = sweep_lo[index] - share[index] * (
        (sweep_lo[index + 1] - sweep_lo[index]) / (share[index + 1] - share[index]))
    near = np.abs(share) <= STEERING_SPAN
    if np.count_nonzero(near) < 3:
        raise MeasureError("fewer than three sweep points inside the crossing")
    slope = np.polyfit(sweep_lo[near], share[near], 1)[0]
    return 2 / slope, centre


def crossing_slope(time, drive, level, span):
    """Mean magnitude of d(drive)/dt where `drive` crosses `level`, from a
    straight line over the samples within `span` of the level at each
    crossing."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float) - level
    sign = np.where(drive < 0, -1, 1)
    crossings = np.flatnonzero(sign[:-1] != sign[1:])
    if crossings.size < 2:
        raise MeasureError(f"the gate drive crosses {level:.4g} V "
                           f"{crossings.size} times, two or more are needed")
    slopes = []
    for index in crossings:
        low = index
        while low > 0 and abs(drive[low - 1]) <= span and sign[low - 1] == sign[index]:
            low -= 1
        high = index + 1
        while high < drive.size - 1 and abs(drive[high + 1]) <= span and sign[high + 1] == sign[index + 1]:
            high += 1
        slopes.append(abs(np.polyfit(time[low:high + 1], drive[low:high + 1], 1)[0]))
    return float(np.mean(slopes))


def commutation_time(window, slope):
    """tau: the commutation window over the gate slope at the crossing."""
    if not window > 0 or not slope > 0:
        raise MeasureError(f"window {window:.6g} V or slope {slope:.6g} V/s "
                           f"is not positive")
    return window / slope


# ----------------------------------------------------------------------------
# LO feedthrough
# ----------------------------------------------------------------------------

def offset_sigma(matching, area_um2):
    """Spread of the pair's differential offset by the area law, the
    matching coefficient (V um) times sqrt(2 / WL)."""
    if not area_um2 > 0:
        raise MeasureError(f"pair area {area_um2:.6g} um2 is not positive")
    return matching * math.sqrt(2 / area_um2)


def feedthrough(offset, g1, f_lo, tau, transfer):
    """Differential peak amplitude at f_LO at the IF output from a pair
    offset. The offset's DC current g1 Vos is commutated to f_LO, whose
    fundamental is twice the switching gain, and `transfer` carries the
    quad's differential current at f_LO to the output (V/A)."""
    return abs(2 * switching_gain(f_lo, tau) * g1 * offset * transfer)
