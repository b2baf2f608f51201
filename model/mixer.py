# ----------------------------------------------------------------------------
# mixer.py  behavioural mixer and its two-tone records
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from measure import MeasureError, Record, conversion_gain_db, iip3_dbm

from .stages import odd_polynomial, switching_function, switching_gain

SOURCE_OHM   = 50.0
TWO_TONE_NS  = 50e-9
GAIN_NS      = 10e-9
POINTS       = 1 << 14
GAIN_POINTS  = 1 << 12
NOISE_FLOOR  = 1e-9


# ----------------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------------

class Response:
    """A complex transfer against frequency from an AC run, read between its
    points by magnitude in dB and unwrapped phase in log frequency, and held
    at its end values outside them."""

    def __init__(self, frequency, value):
        frequency = np.asarray(frequency, dtype=float)
        value = np.asarray(value, dtype=complex)
        if frequency.ndim != 1 or value.shape != frequency.shape or frequency.size < 2:
            raise MeasureError("a response needs two or more points")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise MeasureError("a response needs increasing positive frequencies")
        if np.any(value == 0) or not np.all(np.isfinite(value)):
            raise MeasureError("a response holds a zero or a non-finite value")
        self.frequency = frequency
        self.value = value
        self._log_f = np.log(frequency)
        self._db = 20 * np.log10(np.abs(value))
        self._phase = np.unwrap(np.angle(value))

    @classmethod
    def flat(cls, value=1.0):
        return cls([1.0, 1e12], [value, value])

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        log_f = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        magnitude = 10 ** (np.interp(log_f, self._log_f, self._db) / 20)
        return magnitude * np.exp(1j * np.interp(log_f, self._log_f, self._phase))


def filtered(signal, step, response):
    """A periodic record passed through a linear response."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(signal.size, step)
    return np.fft.irfft(spectrum * response(frequency), signal.size)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Mixer:
    """Parameters of the behavioural mixer.

    source      v(rfp, rfn) per volt of open-circuit differential source
    rf_input    v(gp, gn) over v(rfp, rfn)
    rf_poly     pair differential current in v(gp, gn), [g1, g3, g5]
    rf_gm       pair current at the quad drains over g1 v(gp, gn)
    tau         commutation time at each LO frequency
    load        differential quad-drain voltage per unit of quad current
    coupling    IF gate voltage over quad-drain voltage
    if_poly     IF output in the IF gate voltage, [a1, a3, a5]
    if_rolloff  IF stage response over its low-frequency gain
    """

    source:     Response
    rf_input:   Response
    rf_poly:    tuple
    rf_gm:      Response
    tau:        dict
    load:       Response
    coupling:   Response
    if_poly:    tuple
    if_rolloff: Response

    def commutation(self, f_lo):
        for frequency, tau in self.tau.items():
            if math.isclose(frequency, f_lo, rel_tol=1e-9):
                return tau
        raise MeasureError(f"no commutation time at LO {f_lo:.6g} Hz")

    def output(self, time, open_circuit, f_lo):
        """IF output of the RF pins' open-circuit drive, both periodic over
        the record. Returns (v(rfp, rfn), v(ifp, ifn))."""
        step = time[1] - time[0]
        pins = filtered(open_circuit, step, self.source)
        gates = filtered(pins, step, self.rf_input)
        pair = filtered(odd_polynomial(self.rf_poly, gates), step, self.rf_gm)
        quad = pair * switching_function(time, f_lo, self.commutation(f_lo))
        drains = filtered(quad, step, self.load)
        if_gates = filtered(drains, step, self.coupling)
        output = filtered(odd_polynomial(self.if_poly, if_gates), step,
                          self.if_rolloff)
        return pins, output

    def linear_gain_db(self, f_rf, f_lo):
        """Small-signal conversion gain from the RF pins, in closed form."""
        f_if = abs(f_rf - f_lo)
        gain = (abs(self.rf_input(f_rf) * self.rf_gm(f_rf)) * self.rf_poly[0]
                * switching_gain(f_lo, self.commutation(f_lo))
                * abs(self.load(f_if) * self.coupling(f_if) * self.if_rolloff(f_if))
                * self.if_poly[0])
        return 20 * math.log10(abs(gain))


# ----------------------------------------------------------------------------
# Records and figures
# ----------------------------------------------------------------------------

def open_circuit_peak(tone_dbm):
    """Differential open-circuit peak of two antiphase 50 ohm sources that
    together make `tone_dbm` available."""
    power = 1e-3 * 10 ** (tone_dbm / 10)
    return 2 * math.sqrt(8 * SOURCE_OHM * power / 2)


def available_dbm(open_circuit):
    """Available power of a differential open-circuit peak, the inverse of
    open_circuit_peak."""
    return 10 * math.log10(open_circuit**2 / (8 * SOURCE_OHM * 2) / 1e-3)


def record(mixer, tones, f_lo, span, points):
    """Behavioural record over one common period `span` of every tone, with
    the vectors rfp, rfn, ifp and ifn. `tones` is (dBm, Hz) pairs."""
    for _, frequency in (*tones, (None, f_lo)):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise MeasureError(f"{frequency:.9g} Hz has no whole number of "
                               f"periods in {span:.6g} s")
    time = np.arange(points) * span / points
    drive = sum(open_circuit_peak(dbm) * np.cos(2 * math.pi * frequency * time)
                for dbm, frequency in tones)
    pins, output = mixer.output(time, drive, f_lo)
    closed = lambda values: np.append(values, values[0])
    return Record(np.append(time, span),
                  {"rfp": closed(pins / 2), "rfn": closed(-pins / 2),
                   "ifp": closed(output / 2), "ifn": closed(-output / 2)},
                  "time", "<model>")


def gain_db(mixer, f_rf, f_lo, tone_dbm=-30.0):
    """Conversion gain of a single tone, as the cg bench reads it."""
    result = record(mixer, [(tone_dbm, f_rf)], f_lo, GAIN_NS, GAIN_POINTS)
    return conversion_gain_db(result, "rfp", "rfn", "ifp", "ifn", f_rf,
                              abs(f_rf - f_lo), 0.0, GAIN_NS)


def two_tone(mixer, tone_dbm, f_rf1, f_rf2, f_lo):
    """IIP3 of two equal tones, as the iip3 bench reads it (a TwoTone)."""
    result = record(mixer, [(tone_dbm, f_rf1), (tone_dbm, f_rf2)], f_lo,
                    TWO_TONE_NS, POINTS)
    figures = iip3_dbm(result, "ifp", "ifn", f_rf1, f_rf2, f_lo, tone_dbm,
                       0.0, TWO_TONE_NS)

    # A linear chain still leaves rounding in the FFT, which would read as
    # an intercept hundreds of dB up.
    if max(figures.im3_1, figures.im3_2) < NOISE_FLOOR * min(figures.if_1, figures.if_2):
        raise MeasureError("the IM3 products are at the rounding floor, so "
                           "the model has no third-order term")
    return figures
