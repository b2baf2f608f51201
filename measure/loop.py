# ----------------------------------------------------------------------------
# loop.py  phase margin from a loop gain sweep
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError

START_PHASE_LIMIT = 120.0


def phase_margin_deg(frequency, loop_gain):
    """Phase margin in degrees of a loop from its return ratio T(f).

    T is the return ratio: a signal injected where the loop is broken comes
    back as -T times itself, so a negative-feedback loop has T positive and
    real at low frequency. Phase margin = 180 + phase of T at |T| = 1, with
    the phase unwrapped from the lowest frequency. The crossing is found by
    interpolating log |T| and the phase linearly in log f.

    |T| must start above 1 and cross 1 exactly once in the sweep. A phase at
    the lowest frequency beyond +-120 deg means T was given with the wrong
    sign, and is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape:
        raise MeasureError("frequency and loop gain need equal 1-D shapes")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must hold two or more increasing, "
                           "positive points")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at "
                           f"{frequency[0]:.6g} Hz, a return ratio of a "
                           f"negative-feedback loop starts near 0 deg")

    above = magnitude > 1
    if not above[0]:
        raise MeasureError(f"|T| is {magnitude[0]:.6g} at the lowest "
                           f"frequency, it must start above 1")
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError(f"|T| never falls to 1 (it is {magnitude[-1]:.6g} "
                           f"at {frequency[-1]:.6g} Hz)")
    if crossings.size > 1:
        places = ", ".join(f"{frequency[index]:.6g}" for index in crossings)
        raise MeasureError(f"|T| crosses 1 {crossings.size} times, near "
                           f"{places} Hz, so the phase margin is ambiguous")

    index = crossings[0]
    log_magnitude = np.log10(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + crossing_phase)
