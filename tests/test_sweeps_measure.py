# ----------------------------------------------------------------------------
# test_sweeps_measure.py  tests of the datasheet sweep measurements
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
CASES = ROOT / "tests" / "cases" / "sweep_records"
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from generators import load_generator  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.logs import read_figures, spice_number  # noqa: E402
from measure.ports import (port_impedance, reflection, value_at,  # noqa: E402
                           worst_reflection)
from measure.ranges import held_span  # noqa: E402


def generator():
    return load_generator(CASES / "make_sweep_cases.py")


def run_post(script, record, tmp_path, name, **environment):
    shutil.copy(CASES / record, tmp_path / name)
    return subprocess.run([sys.executable, str(ROOT / "sweeps" / script)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path),
                               **environment})


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def test_cases_match_generator():
    expected = generator().build_cases()
    on_disk = {path.relative_to(CASES).as_posix() for path in CASES.rglob("*")
               if path.is_file() and path.name != "make_sweep_cases.py"
               and "__pycache__" not in path.parts}
    assert on_disk == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name


# ----------------------------------------------------------------------------
# Reflection and impedance
# ----------------------------------------------------------------------------

def divider(impedance, reference=100.0):
    source = np.full(len(impedance), 1.0 + 0j)
    return np.asarray(impedance) / (np.asarray(impedance) + reference), source


def test_reflection_of_known_loads():
    port, source = divider([50.0, 100.0, 200.0, 100 - 100j])
    s11 = reflection(port, source)
    assert s11 == pytest.approx([-1 / 3, 0, 1 / 3, (-100j) / (200 - 100j)])


def test_reflection_ignores_common_mode_and_source_scale():
    port, source = divider([50.0])
    assert reflection(port * 0.8, source * 0.8) == pytest.approx([-1 / 3])
    record = measure.read_record(CASES / "sweep_s11.txt")
    s11 = reflection(record.difference("rfp", "rfn"),
                     record.difference("rfsp2", "rfsn2"))
    z = generator().port_impedance(record.scale)
    assert s11 == pytest.approx((z - 100) / (z + 100), rel=1e-6)


def test_port_impedance_is_recovered():
    load = np.array([50.0, 100 - 100j, 1500 - 700j])
    port, source = divider(load, 100.0)
    assert port_impedance(port, source, 100.0) == pytest.approx(load)
    # a factor of 2 in the reference shows
    assert port_impedance(port, source, 50.0) != pytest.approx(load)


@pytest.mark.parametrize("port, source", [
    ([0.5, 0.5], [1.0, 0.0]),
    ([0.5], [1.0, 1.0]),
    ([np.nan], [1.0]),
])
def test_reflection_refuses_bad_inputs(port, source):
    with pytest.raises(MeasureError):
        reflection(np.array(port, dtype=complex), np.array(source, dtype=complex))


def test_open_port_and_bad_reference_fail():
    with pytest.raises(MeasureError, match="open port"):
        port_impedance(np.array([1.0]), np.array([1.0]), 100.0)
    with pytest.raises(MeasureError, match="not positive"):
        port_impedance(np.array([0.5]), np.array([1.0]), 0.0)


# ----------------------------------------------------------------------------
# Worst reflection
# ----------------------------------------------------------------------------

FREQUENCY = np.array([1e9, 2e9, 3e9, 4e9])


def test_worst_reflection_picks_largest_in_both_orders():
    rising = np.array([0.01, 0.02, 0.1, 0.05])
    worst = worst_reflection(FREQUENCY, rising, 1e9, 4e9)
    assert worst.db == pytest.approx(-20.0)
    assert worst.frequency == 3e9
    worst = worst_reflection(FREQUENCY, rising[::-1], 1e9, 4e9)
    assert worst.db == pytest.approx(-20.0)
    assert worst.frequency == 2e9


def test_worst_reflection_keeps_to_band():
    s11 = np.array([0.5, 0.02, 0.1, 0.9j])
    worst = worst_reflection(FREQUENCY, s11, 2e9, 3e9)
    assert (worst.db, worst.frequency) == (pytest.approx(-20.0), 3e9)


def test_worst_reflection_of_record():
    record = measure.read_record(CASES / "sweep_s11.txt")
    s11 = reflection(record.difference("rfp", "rfn"),
                     record.difference("rfsp2", "rfsn2"))
    worst = worst_reflection(record.scale, s11, 1e9, 3e9)
    z = generator().port_impedance(3e9)
    assert worst.frequency == pytest.approx(3e9)
    assert worst.db == pytest.approx(20 * math.log10(abs((z - 100) / (z + 100))))
    assert worst.db == pytest.approx(-8.57, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.5e9, 4e9), (1e9, 4.5e9), (3e9, 2e9),
                                       (1.2e9, 1.8e9)])
def test_worst_reflection_refuses_uncovered_band(low, high):
    with pytest.raises(MeasureError):
        worst_reflection(FREQUENCY, np.full(4, 0.1), low, high)


def test_value_at_needs_grid_point():
    assert value_at(FREQUENCY, np.arange(4.0), 3e9) == 2.0
    with pytest.raises(MeasureError, match="no record point"):
        value_at(FREQUENCY, np.arange(4.0), 2.5e9)


# ----------------------------------------------------------------------------
# Spans
# ----------------------------------------------------------------------------

X = np.array([-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0])


def test_span_interpolates_both_edges():
    gain = np.array([8.0, 10.5, 10.6, 11.0, 10.9, 10.5, 9.0])
    span = held_span(X, np.abs(gain - 11.0), 1.0, 0.0)
    # 0.5 at -4 and 3.0 at -6 cross at -4.4, 0.5 at 4 and 2.0 at 6 at 4 + 2/3
    assert span.low == pytest.approx(-4.4)
    assert span.high == pytest.approx(4 + 2 / 3)
    assert span.low_crossed and span.high_crossed


def test_span_stops_at_first_miss_and_marks_sweep_ends():
    # the miss at -2 hides the return at -6
    held = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 0.0, 0.5])
    span = held_span(X, held, 1.0, 0.0)
    assert span.low == pytest.approx(-1.0)
    assert span.high == 6.0
    assert span.low_crossed and not span.high_crossed
    mirrored = held_span(-X[::-1], held[::-1], 1.0, 0.0)
    assert mirrored.low == -6.0 and mirrored.high == pytest.approx(1.0)
    assert not mirrored.low_crossed and mirrored.high_crossed


def test_span_fails_where_reference_misses_or_is_absent():
    with pytest.raises(MeasureError, match="above the limit"):
        held_span(X, np.full(7, 2.0), 1.0, 0.0)
    with pytest.raises(MeasureError, match="not a point"):
        held_span(X, np.zeros(7), 1.0, 1.0)


@pytest.mark.parametrize("x, y", [
    ([0.0, 0.0, 1.0], [0.0, 0.0, 0.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0, 1.0], [0.0]),
])
def test_span_refuses_bad_sweeps(x, y):
    with pytest.raises(MeasureError):
        held_span(x, y, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("100u", 100e-6), ("0.44721", 0.44721), ("1.5MEG", 1.5e6), ("2k", 2e3),
    ("4.472e-1", 0.4472), ("-3m", -3e-3), ("25u", 25e-6), (".5n", 0.5e-9),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "100x", "1.2.3", "100uA"])
def test_spice_number_refuses_garbled(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_read_figures():
    figures = read_figures([CASES / "sweep_figures.log"])
    assert figures == {"tail_ratio": 20.0177, "pair_margin_v": 0.13018,
                       "cg_2g4_db": 11.015}


@pytest.mark.parametrize("name, message", [
    ("sweep_figures_twice.log", "second time"),
    ("sweep_figures_garbled.log", "not a finite number"),
    ("missing.log", "not found"),
])
def test_read_figures_refuses_faulty_logs(name, message):
    with pytest.raises(MeasureError, match=message):
        read_figures([CASES / name])


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def test_s11_post_on_record(tmp_path):
    result = run_post("s11_post.py", "sweep_s11.txt", tmp_path, "s11.data")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    z = generator().port_impedance
    assert figures["s11_worst_ghz"] == pytest.approx(5.0)
    assert figures["s11_worst_db"] == pytest.approx(
        20 * math.log10(abs((z(5e9) - 100) / (z(5e9) + 100))), abs=1e-3)
    assert figures["s11_worst_1g_3g_ghz"] == pytest.approx(3.0)
    assert figures["z_2g4_re_ohm"] == pytest.approx(z(2.4e9).real, rel=1e-4)
    assert figures["z_2g4_im_ohm"] == pytest.approx(z(2.4e9).imag, rel=1e-4)
    curve = np.loadtxt(tmp_path / "s11_curve.txt")
    assert curve.shape == (91, 4)


def test_s11_post_fails_on_garbled_record(tmp_path):
    result = run_post("s11_post.py", "sweep_s11_garbled.txt", tmp_path,
                      "s11.data")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_lo_leak_post_on_record(tmp_path):
    result = run_post("lo_leak_post.py", "sweep_leak.txt", tmp_path,
                      "lo_leak.data")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # 2 mV peak into 100 ohm is 20 nW, -47 dBm
    assert figures["lo_leak_rf_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["lo_leak_rf_db"] == pytest.approx(
        -10 * math.log10(2e-3**2 / 200 / 1e-3), abs=0.01)
    assert figures["lo_leak_rf_common_mv"] == pytest.approx(10.0, rel=1e-3)


def test_lo_leak_post_fails_on_wrong_record(tmp_path):
    result = run_post("lo_leak_post.py", "sweep_s11.txt", tmp_path,
                      "lo_leak.data")
    assert result.returncode != 0
    assert "transient record is needed" in result.stderr


# ----------------------------------------------------------------------------
# Span script
# ----------------------------------------------------------------------------

def run_span(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "sweeps" / "span.py"),
                           str(CASES / "sweep_runs"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_span_script_finds_saturated_range():
    result = run_span("--corner", "ss_cold", "--parameter", "iref_dc",
                      "--reference", "100u", "--figure", "subtail_margin_v",
                      "--figure", "pair_margin_v", "--at-least", "0.05",
                      "--holds", "50u,150u")
    assert result.returncode == 0, result.stderr
    # 0.01 short at 25u, 0.07 over at 50u; 0.04 over at 150u, 0.09 short at 200u
    assert "span 28.12u (crossing) to 165.4u (crossing)" in result.stdout
    assert "points 50u,150u lie inside" in result.stdout


def test_span_script_refuses_points_outside():
    result = run_span("--corner", "ss_cold", "--parameter", "iref_dc",
                      "--reference", "100u", "--figure", "pair_margin_v",
                      "--at-least", "0.05", "--holds", "50u,200u")
    assert result.returncode != 0
    assert "200u lie outside" in result.stderr


def test_span_script_takes_worst_sample():
    result = run_span("--corner", "tt", "--parameter", "a_lo", "--reference",
                      "0.44721", "--lo-dbm", "--figure", "lo_isolation_db",
                      "--at-least", "30")
    assert result.returncode == 0, result.stderr
    # worst 28, 35 and 45 dB at -6, 0 and +6 dBm
    assert "-6.00 dBm 28, +0.00 dBm 35, +6.00 dBm 45" in result.stdout
    assert "span -4.29 dBm (crossing) to +6.00 dBm (end of sweep)" in result.stdout


def test_span_script_moves_figure_to_each_drive():
    result = run_span("--corner", "tt", "--parameter", "a_lo", "--reference",
                      "0.44721", "--lo-dbm", "--drive-referred", "--figure",
                      "lo_isolation_db", "--at-least", "30")
    assert result.returncode == 0, result.stderr
    # 28 - 6, 35 + 0 and 45 + 6 dB
    assert "-6.00 dBm 22, +0.00 dBm 35, +6.00 dBm 51" in result.stdout
    assert "span -2.31 dBm (crossing)" in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "tt", "--parameter", "a_lo", "--reference", "0.44721",
      "--figure", "lo_isolation_db", "--within", "1"], "one run a point"),
    (["--corner", "tt", "--parameter", "a_lo", "--reference", "0.44721",
      "--drive-referred", "--figure", "lo_isolation_db", "--at-least", "30"],
     "needs --lo-dbm"),
    (["--corner", "ss_cold", "--parameter", "iref_dc", "--reference", "100u",
      "--figure", "if_margin_v", "--at-least", "0.05"], "no figure if_margin_v"),
    (["--corner", "ff_cold", "--parameter", "iref_dc", "--reference", "100u",
      "--figure", "pair_margin_v", "--at-least", "0.05"], "fewer than two runs"),
])
def test_span_script_fails_on_faulty_sweeps(arguments, message):
    result = run_span(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
