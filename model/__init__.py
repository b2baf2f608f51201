# ----------------------------------------------------------------------------
# __init__.py  behavioural model of the TCT ladder mixer
# ----------------------------------------------------------------------------

from .mixer import (Mixer, Response, available_dbm, gain_db, open_circuit_peak,
                    record, two_tone)
from .stages import (commutation_time, commutation_window, crossing_slope,
                     cubic_intercept, feedthrough, fit_odd, odd_polynomial,
                     offset_sigma, steering, switching_function,
                     switching_gain)

__all__ = [
    "Mixer", "Response", "available_dbm", "commutation_time",
    "commutation_window", "crossing_slope", "cubic_intercept", "feedthrough",
    "fit_odd", "gain_db", "odd_polynomial", "offset_sigma",
    "open_circuit_peak", "record", "steering", "switching_function",
    "switching_gain", "two_tone",
]
