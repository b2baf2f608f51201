# ----------------------------------------------------------------------------
# test_quadrature.py  tests of the I/Q balance and image rejection
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "quadrature"
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from generators import load_generator  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.logs import read_figures  # noqa: E402

F_IF   = 100e6
START  = 50e-9
WINDOW = 10e-9
PINS   = ("ifip", "ifin", "ifqp", "ifqn")


def generator():
    return load_generator(CASES / "make_quadrature_cases.py")


@lru_cache(maxsize=None)
def record(name):
    return measure.read_record(CASES / name)


def measured(name, wanted=-1):
    return measure.image_rejection(record(name), *PINS, F_IF, START, WINDOW, wanted)


def run_post(name, tmp_path):
    """The post script on a copy of a record, its output kept as post.log."""
    if name is not None:
        shutil.copy(CASES / name, tmp_path / "iq_irr.data")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "iq_irr_post.py")],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    (tmp_path / "post.log").write_text(done.stdout)
    return done


def figures_of(tmp_path):
    return read_figures([tmp_path / "post.log"])


# ----------------------------------------------------------------------------
# Generated cases
# ----------------------------------------------------------------------------

def test_cases_match_generator():
    expected = generator().build_cases()
    on_disk = {path.name for path in CASES.iterdir()
               if path.is_file() and path.name != "make_quadrature_cases.py"}
    assert on_disk == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name


def test_formula_by_hand():
    ratio = 10 ** (0.3 / 20)
    cosine = math.cos(math.radians(2.0))
    by_hand = 10 * math.log10((1 + 2 * ratio * cosine + ratio**2)
                              / (1 - 2 * ratio * cosine + ratio**2))
    assert generator().image_rejection_db(0.3, 2.0) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(32.2, abs=0.05)


# ----------------------------------------------------------------------------
# Sidebands of I + jQ
# ----------------------------------------------------------------------------

def test_sidebands_match_tones_of_complex_record():
    time = np.linspace(0, 12e-9, 6001)
    i_value = 0.3 * np.cos(2 * np.pi * F_IF * time + 0.4) + 0.1
    q_value = 0.2 * np.cos(2 * np.pi * F_IF * time - 1.3) - 0.05
    i_tone = measure.tone(time, i_value, F_IF, 1e-9, 10e-9)
    q_tone = measure.tone(time, q_value, F_IF, 1e-9, 10e-9)
    positive, negative = measure.sidebands(i_tone, q_tone)

    # The +f part of z is its own tone, and the -f part is that of conj(z).
    z = i_value + 1j * q_value
    assert positive == pytest.approx(measure.tone(time, z, F_IF, 1e-9, 10e-9) / 2,
                                     abs=1e-9)
    assert negative == pytest.approx(
        np.conj(measure.tone(time, np.conj(z), F_IF, 1e-9, 10e-9)) / 2, abs=1e-9)


def test_sidebands_of_pure_rotations():
    positive, negative = measure.sidebands(1.0, -1j)
    assert positive == pytest.approx(1.0) and abs(negative) < 1e-15
    positive, negative = measure.sidebands(1.0, 1j)
    assert negative == pytest.approx(1.0) and abs(positive) < 1e-15


# ----------------------------------------------------------------------------
# Known gain and phase errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(generator().ERRORS))
def test_known_errors(name):
    gain_db, phase_deg, wanted = generator().ERRORS[name]
    result = measured(name, wanted)
    assert not result.flipped
    assert result.irr_db == pytest.approx(generator().image_rejection_db(gain_db, phase_deg),
                                          abs=0.1)
    assert result.gain_error_db == pytest.approx(gain_db, abs=0.005)
    assert result.phase_error_deg == pytest.approx(phase_deg, abs=0.02)


def test_gain_and_phase_keep_their_roles():
    gain_large = measured("iq_gain_large.txt")
    phase_large = measured("iq_phase_large.txt")
    assert gain_large.gain_error_db == pytest.approx(2.0, abs=0.005)
    assert gain_large.phase_error_deg == pytest.approx(0.5, abs=0.02)
    assert phase_large.gain_error_db == pytest.approx(0.5, abs=0.005)
    assert phase_large.phase_error_deg == pytest.approx(2.0, abs=0.02)
    assert abs(gain_large.irr_db - phase_large.irr_db) > 5


def test_wrong_sideband_reads_as_flipped():
    result = measured("iq_upper_sideband.txt", wanted=-1)
    assert result.flipped
    assert result.irr_db == pytest.approx(-generator().image_rejection_db(0.4, -2.5),
                                          abs=0.1)


def test_wanted_sideband_must_be_a_sign():
    with pytest.raises(MeasureError, match="-1 or \\+1"):
        measured("iq_gain_up_phase_up.txt", wanted=0)


# ----------------------------------------------------------------------------
# Swapped and inverted paths
# ----------------------------------------------------------------------------

def test_swapped_paths_flip_the_sideband():
    result = measured("iq_swapped.txt")
    assert result.flipped
    assert result.irr_db == pytest.approx(-generator().image_rejection_db(0.3, 2.0), abs=0.1)
    assert result.gain_error_db == pytest.approx(-0.3, abs=0.005)
    assert result.phase_error_deg == pytest.approx(180 - 2.0, abs=0.02)


def test_inverted_path_flips_the_sideband():
    time, vectors = record("iq_gain_up_phase_up.txt")
    i_value = vectors["v(ifip)"] - vectors["v(ifin)"]
    q_value = vectors["v(ifqp)"] - vectors["v(ifqn)"]
    result = measure.quadrature(time, -i_value, q_value, F_IF, START, WINDOW, -1)
    assert result.flipped
    assert result.irr_db < -30
    assert result.phase_error_deg == pytest.approx(2.0 - 180, abs=0.02)


def test_post_script_prints_figures(tmp_path):
    done = run_post("iq_gain_down_phase_up.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert set(figures) == {"irr_db", "gain_error_db", "phase_error_deg"}
    assert figures["irr_db"] == pytest.approx(
        generator().image_rejection_db(-0.2, 3.5), abs=0.1)
    assert "flipped" not in done.stdout


def test_post_script_says_the_sideband_flipped(tmp_path):
    done = run_post("iq_swapped.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    assert measure.FLIPPED_NOTE in done.stdout
    assert figures_of(tmp_path)["irr_db"] < -30


# ----------------------------------------------------------------------------
# Records and windows that cannot give a figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("iq_truncated.txt",      "has 3 columns"),
    ("iq_garbled.txt",        "not a number"),
    ("iq_nan.txt",            "not a finite number"),
    ("iq_non_increasing.txt", "time does not increase at line 4"),
])
def test_faulty_record_raises(name, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measured(name)
    assert name in str(caught.value)


@pytest.mark.parametrize("name", ["iq_truncated.txt", "iq_garbled.txt"])
def test_post_script_fails_on_faulty_record(name, tmp_path):
    done = run_post(name, tmp_path)
    assert done.returncode != 0
    assert "iq_irr_post:" in done.stderr
    assert "irr_db" not in done.stdout


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        measure.read_record(tmp_path / "iq_irr.data")
    done = run_post(None, tmp_path)
    assert done.returncode != 0
    assert "file not found" in done.stderr


def test_missing_pin_raises():
    with pytest.raises(MeasureError, match="no vector 'ifqx'"):
        measure.image_rejection(record("iq_gain_up_phase_up.txt"), "ifip", "ifin",
                                "ifqx", "ifqn", F_IF, START, WINDOW, -1)


def test_zero_tone_raises():
    with pytest.raises(MeasureError, match="iq_q_common.txt: no Q tone"):
        measured("iq_q_common.txt")
    time = record("iq_gain_up_phase_up.txt").scale
    with pytest.raises(MeasureError, match="no I tone"):
        measure.quadrature(time, np.zeros_like(time), np.cos(2 * np.pi * F_IF * time),
                           F_IF, START, WINDOW, -1)


def test_part_period_window_raises():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.image_rejection(record("iq_gain_up_phase_up.txt"), *PINS, F_IF,
                                START, 9.5e-9, -1)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.image_rejection(record("iq_gain_up_phase_up.txt"), *PINS, F_IF,
                                45e-9, WINDOW, -1)
