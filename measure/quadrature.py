# ----------------------------------------------------------------------------
# quadrature.py  I/Q balance and image rejection
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from .errors import MeasureError
from .tones import tone

QUADRATURE_DEG = 90.0
ROUNDING_FLOOR = 1e-12
FLIPPED_NOTE   = ("sideband flipped: I and Q swapped or one path inverted, "
                  "so the image is larger than the wanted tone")


class Quadrature(NamedTuple):
    """Figures of one complex IF record I + jQ and the tones behind them."""
    irr_db:          float
    gain_error_db:   float
    phase_error_deg: float
    flipped:         bool
    i_tone:          complex
    q_tone:          complex
    wanted:          complex
    image:           complex


def sidebands(i_tone, q_tone):
    """Complex amplitudes of z = I + jQ at +f and at -f, from the peak
    phasors of the real records I and Q at f."""
    positive = (i_tone + 1j * q_tone) / 2
    negative = (np.conj(i_tone) + 1j * np.conj(q_tone)) / 2
    return complex(positive), complex(negative)


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def quadrature(time, i_value, q_value, f_if, start, window, wanted):
    """I/Q gain error, phase error and image rejection at `f_if`.

    `wanted` is the sign of the wanted tone's frequency in I + jQ, so -1
    where Q leads I by 90 degrees. The phase error is taken against that
    lead. An image larger than the wanted tone gives a negative rejection
    and sets `flipped`, because a swapped or inverted path must read as a
    failing figure.
    """
    if wanted not in (-1, 1):
        raise MeasureError(f"wanted sideband is {wanted!r}, -1 or +1 needed")

    i_tone = complex(tone(time, i_value, f_if, start, window))
    q_tone = complex(tone(time, q_value, f_if, start, window))

    # A shorted or common-mode-only probe leaves rounding, not a tone.
    for name, value, found in (("I", i_value, i_tone), ("Q", q_value, q_tone)):
        if abs(found) <= ROUNDING_FLOOR * float(np.max(np.abs(value))):
            raise MeasureError(f"no {name} tone at {f_if:.9g} Hz")

    positive, negative = sidebands(i_tone, q_tone)
    wanted_tone, image_tone = (negative, positive) if wanted < 0 else (positive, negative)
    if image_tone == 0:
        raise MeasureError(f"image at {f_if:.9g} Hz is exactly zero, so the "
                           f"rejection has no finite value")

    expected = -wanted * QUADRATURE_DEG
    lead = math.degrees(np.angle(q_tone) - np.angle(i_tone))
    return Quadrature(
        irr_db          = 20 * math.log10(abs(wanted_tone) / abs(image_tone)),
        gain_error_db   = 20 * math.log10(abs(q_tone) / abs(i_tone)),
        phase_error_deg = wrap_degrees(lead - expected),
        flipped         = abs(image_tone) > abs(wanted_tone),
        i_tone          = i_tone,
        q_tone          = q_tone,
        wanted          = wanted_tone,
        image           = image_tone,
    )


def image_rejection(record, i_p, i_n, q_p, q_n, f_if, start, window, wanted):
    """quadrature() of the differential I and Q outputs of one transient
    record."""
    time = record.transient().scale
    i_value = record.difference(i_p, i_n)
    q_value = record.difference(q_p, q_n)
    try:
        return quadrature(time, i_value, q_value, f_if, start, window, wanted)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None
