# ----------------------------------------------------------------------------
# test_model.py  tests of the behavioural model's equations
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "tests" / "cases" / "model_records"
sys.path.insert(0, str(ROOT))

from generators import load_generator  # noqa: E402
from measure import MeasureError, tone  # noqa: E402
from model import stages  # noqa: E402
from model.bench import quad_current  # noqa: E402
from model.mixer import Mixer, Response, gain_db, two_tone  # noqa: E402

F_RF1 = 2.40e9
F_RF2 = 2.42e9
F_LO  = 2.30e9


def generator():
    return load_generator(RECORDS / "make_records.py")


def ideal_mixer(rf_poly, if_poly=(2.0, 0.0, 0.0), tau=0.0, load=500.0):
    """Matched 50 ohm source, flat responses, memoryless stages."""
    flat = Response.flat()
    return Mixer(source=Response.flat(0.5), rf_input=flat, rf_poly=rf_poly,
                 rf_gm=flat, tau={F_LO: tau}, load=Response.flat(load),
                 coupling=flat, if_poly=if_poly, if_rolloff=flat)


def available_dbm(open_circuit):
    """Two antiphase 50 ohm sources, each of half the differential peak."""
    side = open_circuit / 2
    return 10 * math.log10(2 * side**2 / (8 * 50) / 1e-3)


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("g3", [-4e-3, -40e-3, 4e-3])
def test_pure_cubic_gives_its_intercept(g3):
    g1 = 10e-3
    gate_intercept = math.sqrt(4 / 3 * g1 / abs(g3))
    expected = available_dbm(gate_intercept / 0.5)
    result = two_tone(ideal_mixer((g1, g3, 0.0)), -30.0, F_RF1, F_RF2, F_LO)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)


def test_cubic_of_the_if_stage_gives_its_intercept():
    a1, a3 = 2.0, -0.5
    g1, load = 10e-3, 500.0
    drain_intercept = math.sqrt(4 / 3 * a1 / abs(a3))
    gate_intercept = drain_intercept / (g1 * 2 / math.pi * load)
    expected = available_dbm(gate_intercept / 0.5)
    mixer = ideal_mixer((g1, 0.0, 0.0), (a1, a3, 0.0))
    # The quad-drain filter removes the sum products, as the drain capacitor does.
    mixer.load = Response([1e6, 2e8, 1e9, 1e12], [load, load, 1e-6, 1e-6])
    result = two_tone(mixer, -30.0, F_RF1, F_RF2, F_LO)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)


def test_linear_chain_refuses_an_iip3():
    with pytest.raises(MeasureError):
        two_tone(ideal_mixer((10e-3, 0.0, 0.0)), -30.0, F_RF1, F_RF2, F_LO)


def test_gain_of_ideal_chain():
    g1, load, a1 = 10e-3, 500.0, 2.0
    expected = 20 * math.log10(g1 * 2 / math.pi * load * a1)
    assert gain_db(ideal_mixer((g1, 0.0, 0.0)), F_RF1, F_LO) == pytest.approx(expected, abs=0.01)


# ----------------------------------------------------------------------------
# Finite-slope law
# ----------------------------------------------------------------------------

def test_switching_gain_limits():
    assert stages.switching_gain(F_LO, 0.0) == pytest.approx(2 / math.pi, rel=1e-12)
    assert stages.switching_gain(F_LO, 1e-18) == pytest.approx(2 / math.pi, rel=1e-9)
    assert abs(stages.switching_gain(F_LO, 1 / F_LO)) < 1e-12
    assert stages.switching_gain(F_LO, 0.5 / F_LO) == pytest.approx(4 / math.pi**2, rel=1e-12)


def test_switching_function_fundamental_is_twice_the_gain():
    tau = 40e-12
    time = np.linspace(0, 10e-9, 8001)
    value = stages.switching_function(time, F_LO, tau)
    fundamental = abs(tone(time, value, F_LO, 0.0, 10e-9))
    assert fundamental == pytest.approx(2 * stages.switching_gain(F_LO, tau), rel=1e-3)


def test_switching_law_refuses_negative_tau():
    with pytest.raises(MeasureError):
        stages.switching_gain(F_LO, -1e-12)


# ----------------------------------------------------------------------------
# Commutation time
# ----------------------------------------------------------------------------

def trapezoid(time, period, edge, peak):
    """Differential gate drive rising and falling in `edge` between -peak
    and +peak."""
    phase = np.mod(time, period)
    rise = 2 * peak / edge
    half = period / 2
    value = np.where(phase < half, -peak + rise * phase, peak - rise * (phase - half))
    return np.clip(value, -peak, peak)


def test_tau_of_trapezoid_drive():
    window = 0.3
    volts = np.round(np.arange(-0.8, 0.8001, 0.01), 6)
    share = np.clip(2 * volts / window, -1, 1)
    found, centre = stages.commutation_window(volts, share)
    time = np.arange(0, 10e-9, 1e-12)
    drive = trapezoid(time, 1 / F_LO, 60e-12, 0.6)
    slope = stages.crossing_slope(time, drive, centre, found / 4)
    assert slope == pytest.approx(2 * 0.6 / 60e-12, rel=0.01)
    expected = window / (2 * 0.6 / 60e-12)
    assert stages.commutation_time(found, slope) == pytest.approx(expected, rel=0.05)


def test_tau_of_sine_drive():
    window, peak = 0.3, 0.3
    volts = np.round(np.arange(-0.8, 0.8001, 0.01), 6)
    found, centre = stages.commutation_window(volts, np.tanh(2 * volts / window))
    assert found == pytest.approx(window, rel=0.05)
    time = np.arange(0, 10e-9, 2e-12)
    drive = peak * np.sin(2 * math.pi * F_LO * time)
    slope = stages.crossing_slope(time, drive, centre, found / 4)
    expected = window / (peak * 2 * math.pi * F_LO)
    assert stages.commutation_time(found, slope) == pytest.approx(expected, rel=0.05)


def test_window_of_offset_steering_has_its_centre():
    volts = np.round(np.arange(-0.8, 0.8001, 0.01), 6)
    found, centre = stages.commutation_window(volts, np.tanh(2 * (volts - 0.05) / 0.3))
    assert centre == pytest.approx(0.05, abs=1e-3)
    assert found == pytest.approx(0.3, rel=0.05)


def test_incomplete_steering_fails():
    volts = np.round(np.arange(-0.2, 0.2001, 0.01), 6)
    with pytest.raises(MeasureError):
        stages.commutation_window(volts, np.tanh(2 * volts / 0.3) / 0.9 * 0.5)


def test_drive_without_crossings_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        stages.crossing_slope(time, np.full_like(time, 0.2), 0.0, 0.05)


def test_steering_from_records():
    volts, plus = quad_current(RECORDS / "model_quad_plus.txt")
    _, minus = quad_current(RECORDS / "model_quad_minus.txt")
    share = stages.steering(volts, plus, minus)
    found, centre = stages.commutation_window(volts, share)
    assert found == pytest.approx(generator().WINDOW, rel=0.05)
    assert abs(centre) < 1e-3


def test_steering_with_swapped_sweeps_fails():
    volts, plus = quad_current(RECORDS / "model_quad_plus.txt")
    _, minus = quad_current(RECORDS / "model_quad_minus.txt")
    with pytest.raises(MeasureError):
        stages.commutation_window(volts, stages.steering(volts, minus, plus))


# ----------------------------------------------------------------------------
# Polynomial fit
# ----------------------------------------------------------------------------

def test_odd_fit_returns_known_coefficients():
    x = np.linspace(-0.4, 0.4, 81)
    y = 3.0 * x - 2.0 * x**3 + 0.5 * x**5 + 0.1 * x**2 + 0.01
    assert stages.fit_odd(x, y, 5, 0.4) == pytest.approx([3.0, -2.0, 0.5], rel=1e-9)


def test_odd_fit_within_span_only():
    x = np.linspace(-0.8, 0.8, 161)
    y = np.where(np.abs(x) <= 0.3, 2.0 * x - 5.0 * x**3, 0.0)
    assert stages.fit_odd(x, y, 3, 0.3) == pytest.approx([2.0, -5.0], rel=1e-9)


@pytest.mark.parametrize("order", [0, 4])
def test_odd_fit_refuses_even_order(order):
    x = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(MeasureError):
        stages.fit_odd(x, x, order, 0.4)


def test_odd_fit_refuses_reversed_sweep():
    x = np.linspace(0.4, -0.4, 81)
    with pytest.raises(MeasureError):
        stages.fit_odd(x, x, 3, 0.4)


# ----------------------------------------------------------------------------
# Feedthrough
# ----------------------------------------------------------------------------

def test_offset_spread_by_area_law():
    assert stages.offset_sigma(3.356e-3, 4.5) == pytest.approx(2.2373e-3, rel=1e-4)


def test_feedthrough_of_known_offset():
    offset, g1, transfer = 1e-3, 10e-3, 1000.0
    expected = 2 * (2 / math.pi) * g1 * offset * transfer
    assert stages.feedthrough(offset, g1, F_LO, 0.0, transfer) == pytest.approx(expected, rel=1e-12)
    assert stages.feedthrough(-offset, g1, F_LO, 0.0, -transfer) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_records_match_generator():
    expected = generator().build_records()
    on_disk = {path.name for path in RECORDS.glob("*.txt")}
    assert on_disk == set(expected)
    for name, text in expected.items():
        assert (RECORDS / name).read_text() == text, name


@pytest.mark.parametrize("name", ["model_quad_truncated.txt", "model_quad_garbled.txt",
                                  "model_quad_missing.txt"])
def test_bad_sweep_record_fails(name):
    with pytest.raises(MeasureError):
        quad_current(RECORDS / name)


def test_response_refuses_a_zero():
    with pytest.raises(MeasureError):
        Response([1e6, 1e9], [1.0, 0.0])


def test_response_reads_between_points():
    response = Response([1e6, 1e8], [1.0, 0.1j])
    value = response(1e7)
    assert abs(value) == pytest.approx(10 ** -0.5, rel=1e-9)
    assert np.angle(value) == pytest.approx(math.pi / 4, rel=1e-9)
