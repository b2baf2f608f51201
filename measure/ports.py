# ----------------------------------------------------------------------------
# ports.py  port reflection and impedance from AC records
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .errors import MeasureError

EDGE_TOLERANCE = 1e-9


class Worst(NamedTuple):
    """Largest |S11| in a band, in dB, and the frequency where it lies."""
    db:        float
    frequency: float


def _pair(port, source):
    port = np.asarray(port)
    source = np.asarray(source)
    if port.ndim != 1 or port.shape != source.shape or port.size == 0:
        raise MeasureError(f"port has shape {port.shape} and source has "
                           f"shape {source.shape}, equal 1-D shapes needed")
    if not (np.all(np.isfinite(port)) and np.all(np.isfinite(source))):
        raise MeasureError("port or source voltage is not finite")
    if np.any(source == 0):
        raise MeasureError("source voltage is zero at some frequency, so "
                           "the port was not driven")
    return port.astype(complex), source.astype(complex)


def reflection(port, source):
    """S11 of a port driven through its reference resistance.

    `port` is the voltage at the port and `source` the open-circuit voltage
    of the source behind the reference resistance, both complex. Then
    S11 = 2 port / source - 1, which holds for a differential port driven by
    two equal resistors whatever its common mode does.
    """
    port, source = _pair(port, source)
    return 2 * port / source - 1


def port_impedance(port, source, reference_ohm):
    """Impedance of a port driven through `reference_ohm`, as in
    reflection()."""
    if not reference_ohm > 0:
        raise MeasureError(f"reference {reference_ohm:.9g} ohm is not "
                           f"positive")
    port, source = _pair(port, source)
    drop = source - port
    if np.any(drop == 0):
        raise MeasureError("no current flows into the port at some "
                           "frequency (open port)")
    return reference_ohm * port / drop


def worst_reflection(frequency, s11, low, high):
    """Largest |S11| over [low, high], which the record must cover."""
    frequency = np.asarray(frequency, dtype=float)
    s11 = np.asarray(s11)
    if frequency.ndim != 1 or frequency.shape != s11.shape:
        raise MeasureError(f"frequency has shape {frequency.shape} and S11 "
                           f"has shape {s11.shape}, equal 1-D shapes needed")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must hold two or more increasing "
                           "points")
    if not high > low:
        raise MeasureError(f"band {low:.9g} to {high:.9g} Hz is empty")
    slack = EDGE_TOLERANCE * high
    if low < frequency[0] - slack or high > frequency[-1] + slack:
        raise MeasureError(f"band {low:.9g} to {high:.9g} Hz is not inside "
                           f"the record ({frequency[0]:.9g} to "
                           f"{frequency[-1]:.9g} Hz)")

    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {low:.9g} to "
                           f"{high:.9g} Hz")
    magnitude = np.abs(s11[inside])
    index = int(np.argmax(magnitude))
    if magnitude[index] == 0:
        return Worst(-np.inf, float(frequency[inside][index]))
    return Worst(float(20 * np.log10(magnitude[index])),
                 float(frequency[inside][index]))


def value_at(frequency, values, target):
    """The value at the record point `target`, which must be on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError(f"frequency has shape {frequency.shape} and "
                           f"values have shape {values.shape}, equal 1-D "
                           f"shapes needed")
    matches = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
    if matches.size != 1:
        raise MeasureError(f"no record point at {target:.9g} Hz")
    return values[matches[0]]
