# ----------------------------------------------------------------------------
# figures.py  mixer figures from transient records
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

from .errors import MeasureError
from .tones import tone, whole_periods, window_mean

DISTINCT_TOLERANCE = 1e-6


def _amplitude(record, positive, negative, frequency, start, window):
    time = record.transient().scale
    value = record.difference(positive, negative)
    return float(abs(tone(time, value, frequency, start, window)))


def _db(amplitude):
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------

def conversion_gain_db(record, rf_p, rf_n, if_p, if_n, f_rf, f_if, start,
                       window):
    """20 log10 of the differential IF amplitude at `f_if` over the
    differential RF amplitude at `f_rf`. An IF output of exactly zero gives
    minus infinity."""
    rf = _amplitude(record, rf_p, rf_n, f_rf, start, window)
    if rf == 0:
        raise MeasureError(f"{record.path}: no RF tone between {rf_p} and "
                           f"{rf_n} at {f_rf:.9g} Hz")
    output = _amplitude(record, if_p, if_n, f_if, start, window)
    return _db(output) - _db(rf)


# ----------------------------------------------------------------------------
# Two-tone linearity
# ----------------------------------------------------------------------------

class TwoTone(NamedTuple):
    """IIP3 and the differential IF peak amplitudes it was taken from."""
    iip3_dbm: float
    if_1:     float
    if_2:     float
    im3_1:    float
    im3_2:    float


def two_tone_frequencies(f_rf1, f_rf2, f_lo):
    """IF tones and IM3 products, in the order if_1, if_2, im3_1, im3_2."""
    return (abs(f_rf1 - f_lo), abs(f_rf2 - f_lo),
            abs(2 * f_rf1 - f_rf2 - f_lo), abs(2 * f_rf2 - f_rf1 - f_lo))


def iip3_dbm(record, if_p, if_n, f_rf1, f_rf2, f_lo, tone_dbm, start,
             window):
    """Input IP3 in dBm from a two-tone record, taking the worst case.

    The IF tones lie at |f_rf1 - f_lo| and |f_rf2 - f_lo|, and the IM3
    products at |2 f_rf1 - f_rf2 - f_lo| (im3_1) and |2 f_rf2 - f_rf1 - f_lo|
    (im3_2). IIP3 = tone_dbm + (P_IF - P_IM3) / 2 with the smaller IF tone
    and the larger IM3 product. Returns a TwoTone.
    """
    frequencies = two_tone_frequencies(f_rf1, f_rf2, f_lo)
    for index, first in enumerate(frequencies):
        for second in frequencies[index + 1:]:
            if abs(first - second) <= DISTINCT_TOLERANCE * max(first, second):
                raise MeasureError(f"two-tone products coincide at "
                                   f"{first:.9g} Hz")

    amplitudes = [_amplitude(record, if_p, if_n, frequency, start, window)
                  for frequency in frequencies]
    signal = min(amplitudes[:2])
    distortion = max(amplitudes[2:])

    # An exactly zero IM3 would pass any IIP3 limit, and it only comes from a
    # wrong probe, such as the same node on both sides.
    if distortion == 0:
        raise MeasureError(f"{record.path}: no IM3 product between {if_p} "
                           f"and {if_n}")
    iip3 = tone_dbm + (_db(signal) - _db(distortion)) / 2
    return TwoTone(iip3, *amplitudes)


# ----------------------------------------------------------------------------
# LO isolation
# ----------------------------------------------------------------------------

def lo_isolation_db(record, if_p, if_n, f_lo, lo_available_dbm, load_ohm,
                    start, window):
    """LO available power less the power that the differential IF voltage at
    `f_lo` delivers into `load_ohm`, in dB."""
    if not load_ohm > 0:
        raise MeasureError(f"load {load_ohm:.9g} ohm is not positive")
    leak = _amplitude(record, if_p, if_n, f_lo, start, window)
    if leak == 0:
        raise MeasureError(f"{record.path}: no LO tone between {if_p} and "
                           f"{if_n}")
    leak_dbm = 10 * math.log10(leak**2 / (2 * load_ohm) / 1e-3)
    return lo_available_dbm - leak_dbm


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def mean_power_mw(record, supply_current, vdd, start, window, period):
    """Mean power in mW drawn from a supply of `vdd` volts over a whole
    number of periods.

    `supply_current` names the current into the positive terminal of the
    supply source, as ngspice writes it (vdd#branch), which is negative while
    the source delivers power.
    """
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:.9g} V is not positive")
    if not period > 0:
        raise MeasureError(f"period {period:.9g} s is not positive")
    whole_periods(window / period, f"window {window:.9g} s")

    current = record.transient().vector(supply_current)
    power = -vdd * window_mean(record.scale, current, start, window) * 1e3
    if power < 0:
        raise MeasureError(f"{record.path}: {supply_current} gives "
                           f"{power:.6g} mW, so the supply absorbs power "
                           f"(wrong source or wrong sign)")
    return float(power)


def total_power_mw(record, supply_currents, vdd, start, window, period):
    """Sum of mean_power_mw over several supplies at the same `vdd`, such as
    the IP's own supply and the reference current's."""
    if not supply_currents:
        raise MeasureError("no supply current is named")
    return sum(mean_power_mw(record, name, vdd, start, window, period)
               for name in supply_currents)
