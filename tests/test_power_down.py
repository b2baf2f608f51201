# ----------------------------------------------------------------------------
# test_power_down.py  tests of the power-down measurements and posts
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
CASES = ROOT / "tests" / "cases" / "power_down"
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from generators import load_generator  # noqa: E402
from measure import MeasureError, Record  # noqa: E402
from measure.logs import read_figures  # noqa: E402
from measure.stress import Device, kit_devices, largest_stress  # noqa: E402
from measure.transitions import (check_final_values, drop_time,  # noqa: E402
                                 edge_time, period_means, tone_settle_window,
                                 window_tones)

VDD     = 1.8
F_IF    = 100e6
F_LO    = 0.9e9
PERIOD  = 1 / F_LO
WINDOW  = 10e-9
RISE    = 10.05e-9
FALL    = 20.05e-9
LN_100  = math.log(100)

# The post's windows tile back from 400 ns, so the first starts at 20 ns,
# 9.95 ns after the en edge.
TONE_LAG = 20e-9 - RISE


def generator():
    return load_generator(CASES / "make_power_down_cases.py")


@lru_cache(maxsize=None)
def record(name):
    return measure.read_record(CASES / name)


def run_post(script, files, tmp_path, arguments=(), vdd=str(VDD)):
    """A post script on copies of case records, under the names that the
    bench writes; its output is kept as post.log."""
    for target, name in files.items():
        shutil.copy(CASES / name, tmp_path / target)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": vdd})
    (tmp_path / "post.log").write_text(done.stdout)
    return done


def figures_of(tmp_path):
    return read_figures([tmp_path / "post.log"])


def wake_files(bias="wake_up_bias.txt", op="wake_up_op.txt", tone="wake_up_tone.txt"):
    return {"wake_up_bias.data": bias, "wake_up_op.data": op, "wake_up_tone.data": tone}


# ----------------------------------------------------------------------------
# Generated cases
# ----------------------------------------------------------------------------

def test_cases_match_generator():
    expected = generator().build_cases()
    on_disk = {path.name for path in CASES.iterdir()
               if path.is_file() and path.name != "make_power_down_cases.py"}
    assert on_disk == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name


# ----------------------------------------------------------------------------
# Enable edge
# ----------------------------------------------------------------------------

def test_edge_time_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    rising = np.array([0.0, 0.0, 1.8, 1.8])
    assert edge_time(time, rising, 0.9) == pytest.approx(1.5e-9, abs=1e-18)
    assert edge_time(time, rising, 0.45) == pytest.approx(1.25e-9, abs=1e-18)
    assert edge_time(time, rising[::-1], 0.9, rising=False) == pytest.approx(1.5e-9, abs=1e-18)


def test_edge_time_of_records():
    rise = record("wake_up_tone.txt")
    assert edge_time(rise.scale, rise.vector("v(en)"), VDD / 2) == pytest.approx(RISE, abs=1e-15)
    fall = record("shut_down.txt")
    assert edge_time(fall.scale, fall.vector("v(en)"), VDD / 2,
                     rising=False) == pytest.approx(FALL, abs=1e-15)


def test_edge_time_refuses_the_other_edge():
    fall = record("shut_down.txt")
    with pytest.raises(MeasureError, match="never rises"):
        edge_time(fall.scale, fall.vector("v(en)"), VDD / 2, rising=True)
    rise = record("shut_down_rising.txt")
    with pytest.raises(MeasureError, match="never falls"):
        edge_time(rise.scale, rise.vector("v(en)"), VDD / 2, rising=False)


def test_edge_time_refuses_flat_and_repeated_edges():
    time = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasureError, match="never rises"):
        edge_time(time, np.zeros(5), 0.9)
    with pytest.raises(MeasureError, match="crosses 0.9 2 times"):
        edge_time(time, np.array([0, 1.8, 0, 0, 0]), 0.9)
    with pytest.raises(MeasureError, match="crosses 0.9 3 times"):
        edge_time(time, np.array([0, 1.8, 0, 1.8, 1.8]), 0.9)


def test_edge_time_refuses_garbled_input():
    with pytest.raises(MeasureError, match="equal 1-D shapes"):
        edge_time(np.arange(4.0), np.arange(3.0), 1.0)
    with pytest.raises(MeasureError, match="increasing"):
        edge_time(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)
    with pytest.raises(MeasureError, match="not a finite number"):
        edge_time(np.arange(3.0), np.array([0.0, np.nan, 2.0]), 0.5)


# ----------------------------------------------------------------------------
# Final values
# ----------------------------------------------------------------------------

def bias_traces(name):
    bias = record(name)
    return bias.scale, {node: bias.vector(node) for node in generator().NODES}


def operating_point(name="wake_up_op.txt"):
    op = record(name)
    return {node: op.vector(node)[0] for node in generator().NODES}


def test_final_values_hold():
    time, traces = bias_traces("wake_up_bias.txt")
    check_final_values(time, traces, operating_point(), 100e-9, 0.001, 0.0025)


def test_final_values_still_moving_raise():
    time, traces = bias_traces("wake_up_bias_moving.txt")
    with pytest.raises(MeasureError, match=r"v\(xdut.vgif\) still moves by 0.69"):
        check_final_values(time, traces, operating_point(), 100e-9, 0.001, 0.0025)
    check_final_values(time, traces, operating_point(), 100e-9, 0.01, 0.05)


def test_final_values_in_another_state_raise():
    time, traces = bias_traces("wake_up_bias.txt")
    with pytest.raises(MeasureError, match=r"v\(xdut.vglo\) ends at 1.42 V but is 1.491 V"):
        check_final_values(time, traces, operating_point("wake_up_op_other.txt"),
                           100e-9, 0.001, 0.0025)
    check_final_values(time, traces, operating_point("wake_up_op_other.txt"),
                       100e-9, 0.001, 0.06)


def test_final_values_refuse_missing_input():
    time, traces = bias_traces("wake_up_bias.txt")
    expected = operating_point()
    del expected["v(xdut.vgrf)"]
    with pytest.raises(MeasureError, match=r"no expected value for v\(xdut.vgrf\)"):
        check_final_values(time, traces, expected, 100e-9, 0.001, 0.0025)
    with pytest.raises(MeasureError, match="no traces"):
        check_final_values(time, {}, operating_point(), 100e-9, 0.001, 0.0025)
    with pytest.raises(MeasureError, match="shorter than the hold"):
        check_final_values(time[:20], {"a": traces["v(xdut.vtail)"][:20]},
                           {"a": 0.79}, 100e-9, 0.001, 0.0025)


# ----------------------------------------------------------------------------
# Tone settling
# ----------------------------------------------------------------------------

def tone_levels_db(name, positive="v(ifp)", negative="v(ifn)"):
    tone = record(name)
    amplitudes = window_tones(tone.scale, tone.difference(positive, negative),
                              F_IF, RISE, WINDOW)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitudes / generator().IF_PEAK)


def test_window_tones_follow_the_plan():
    levels = tone_levels_db("wake_up_tone.txt")
    assert levels.size == 38
    levels -= np.mean(levels[-2:])
    assert np.all(levels[:3] < -40)
    assert -1.6 < levels[3] < -1.2
    np.testing.assert_allclose(levels[4:10], -1.3, atol=0.03)
    np.testing.assert_allclose(levels[10:20], -0.7, atol=0.03)
    np.testing.assert_allclose(levels[20:], 0.0, atol=0.03)


def test_window_tones_refuse_bad_windows():
    tone = record("wake_up_tone.txt")
    value = tone.difference("ifp", "ifn")
    with pytest.raises(MeasureError, match="not a whole number"):
        window_tones(tone.scale, value, F_IF, RISE, 9.5e-9)
    with pytest.raises(MeasureError, match="no whole window"):
        window_tones(tone.scale, value, F_IF, 395e-9, WINDOW)
    with pytest.raises(MeasureError, match="not inside the record"):
        window_tones(tone.scale, value, F_IF, -5e-9, WINDOW)


def test_tone_settle_window_of_a_record():
    with np.errstate(divide="ignore"):
        amplitudes = 10 ** (tone_levels_db("wake_up_tone.txt") / 20)
    assert tone_settle_window(amplitudes, 1.0) == 10


def test_tone_settle_window_scales_with_tolerance():
    with np.errstate(divide="ignore"):
        amplitudes = 10 ** (tone_levels_db("wake_up_tone.txt") / 20)
    assert tone_settle_window(amplitudes, 1.5) == 3
    assert tone_settle_window(amplitudes, 0.5) == 20


def test_tone_settle_window_by_hand():
    assert tone_settle_window([0.0, 0.5, 0.95, 1.05, 1.0, 1.0], 1.0) == 2
    assert tone_settle_window([1.0, 1.0, 0.5, 0.95, 1.0, 1.0], 1.0, margin=1) == 3
    assert tone_settle_window([1.0, 1.0, 1.0, 1.0], 1.0) == 0
    rising = [0.2, 0.5, 0.9, 1.0, 1.0]
    assert tone_settle_window(rising, 1.0, reference=2, margin=1) == 2
    with pytest.raises(MeasureError, match="from window 5 of 5"):
        tone_settle_window(rising[::-1], 1.0, reference=2, margin=1)


def test_tone_settle_window_refuses_a_late_tone():
    with np.errstate(divide="ignore"):
        amplitudes = 10 ** (tone_levels_db("wake_up_tone_350.txt") / 20)
    assert amplitudes.size == 38
    with pytest.raises(MeasureError, match="from window 35 of 38 on, and must "
                                           "from window 34 at the latest"):
        tone_settle_window(amplitudes, 1.0)
    with pytest.raises(MeasureError, match="from window 4 of 4"):
        tone_settle_window([1.0, 1.0, 1.0, 2.0], 1.0, reference=2, margin=1)


def test_tone_settle_window_refuses_garbled_input():
    with pytest.raises(MeasureError, match="hold no tone"):
        tone_settle_window([1.0, 1.0, 0.0, 0.0], 1.0)
    with pytest.raises(MeasureError, match="3 windows, 4 or more"):
        tone_settle_window([1.0, 1.0, 1.0], 1.0)
    with pytest.raises(MeasureError, match="negative or not a finite"):
        tone_settle_window([1.0, np.nan, 1.0, 1.0], 1.0)
    with pytest.raises(MeasureError, match="negative or not a finite"):
        tone_settle_window([1.0, -1.0, 1.0, 1.0], 1.0)
    with pytest.raises(MeasureError, match="not positive"):
        tone_settle_window([1.0, 1.0, 1.0, 1.0], 0.0)


# ----------------------------------------------------------------------------
# Supply current fall
# ----------------------------------------------------------------------------

def supply_current(name):
    shut = record(name)
    return shut.scale, -shut.vector("i(vdd)")


def test_period_means_remove_the_ripple():
    time, current = supply_current("shut_down.txt")
    on = period_means(time, current, 5e-9, PERIOD, 12)
    np.testing.assert_allclose(on, 6e-3, atol=5e-6)
    off = period_means(time, current, FALL + 60e-9, PERIOD, 100)
    np.testing.assert_allclose(off, 0.005 * 6e-3, atol=5e-6)


def test_drop_time_of_a_step():
    time, current = supply_current("shut_down.txt")
    fall, on = drop_time(time, current, FALL, PERIOD, 9, 0.01, 10)
    assert fall == pytest.approx(45 * PERIOD, abs=1e-15)
    assert fall == pytest.approx(50e-9, rel=1e-9)
    assert on == pytest.approx(6e-3, rel=1e-3)


def test_drop_time_scales_with_fraction():
    time, current = supply_current("shut_down_never.txt")
    fall, _ = drop_time(time, current, FALL, PERIOD, 9, 0.02, 10)
    assert fall == pytest.approx(50e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="still above 1% of its on value"):
        drop_time(time, current, FALL, PERIOD, 9, 0.01, 10)


def test_drop_time_counts_from_the_edge():
    time, current = supply_current("shut_down.txt")
    fall, _ = drop_time(time, current, FALL - 10 * PERIOD, PERIOD, 5, 0.01, 10)
    assert fall == pytest.approx(55 * PERIOD, abs=1e-15)


def test_drop_time_refuses_wrong_sign_and_short_records():
    time, current = supply_current("shut_down.txt")
    with pytest.raises(MeasureError, match="wrong sign"):
        drop_time(time, -current, FALL, PERIOD, 9, 0.01, 10)
    with pytest.raises(MeasureError, match="must stay below for 200 periods"):
        drop_time(time, current, FALL, PERIOD, 9, 0.01, 200)
    with pytest.raises(MeasureError, match="whole periods after the edge"):
        drop_time(time, current, 255e-9, PERIOD, 9, 0.01, 10)
    with pytest.raises(MeasureError, match="not inside the record"):
        drop_time(time, current, 5e-9, PERIOD, 9, 0.01, 10)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        drop_time(time, current, FALL, PERIOD, 9, 1.5, 10)


# ----------------------------------------------------------------------------
# Wake-up post script
# ----------------------------------------------------------------------------

def test_wake_up_post_bias_later_than_tone(tmp_path):
    done = run_post("wake_up_post.py", wake_files(), tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert figures["wake_bias_ns"] == pytest.approx(30 * LN_100, abs=0.1)
    assert figures["wake_tone_ns"] == pytest.approx(1e9 * TONE_LAG + 90, abs=1e-3)
    assert figures["wake_up_ns"] == figures["wake_bias_ns"]
    assert "v(xdut.vgrf)" in done.stdout


def test_wake_up_post_tone_later_than_bias(tmp_path):
    done = run_post("wake_up_post.py", wake_files(bias="wake_up_bias_fast.txt"), tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert figures["wake_bias_ns"] == pytest.approx(12 * LN_100, abs=0.1)
    assert figures["wake_up_ns"] == pytest.approx(1e9 * TONE_LAG + 90, abs=1e-3)
    assert "v(xdut.vtail)" in done.stdout


@pytest.mark.parametrize("pins", [
    ("ifip", "ifin", "ifqp", "ifqn"), ("ifqp", "ifqn", "ifip", "ifin")])
def test_wake_up_post_takes_the_later_path(pins, tmp_path):
    files = wake_files(bias="wake_up_bias_fast.txt", tone="wake_up_tone_iq.txt")
    done = run_post("wake_up_post.py", files, tmp_path, pins)
    assert done.returncode == 0, done.stderr
    assert figures_of(tmp_path)["wake_tone_ns"] == pytest.approx(1e9 * TONE_LAG + 140, abs=1e-3)
    assert "ifqp ifqn" in done.stdout


def test_wake_up_post_takes_the_latest_tone_the_cap_allows(tmp_path):
    done = run_post("wake_up_post.py", wake_files(tone="wake_up_tone_350.txt"), tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert figures["wake_tone_ns"] == pytest.approx(1e9 * TONE_LAG + 340, abs=1e-3)
    assert figures["wake_up_ns"] == figures["wake_tone_ns"]


def test_wake_up_post_fails_on_a_late_tone(tmp_path):
    done = run_post("wake_up_post.py", wake_files(tone="wake_up_tone_360.txt"), tmp_path)
    assert done.returncode != 0
    assert "not settled within the 400 ns cap" in done.stderr
    assert "wake_up_ns" not in done.stdout


@pytest.mark.parametrize("files, message", [
    (wake_files(bias="wake_up_bias_moving.txt"), "still moves"),
    (wake_files(op="wake_up_op_other.txt"), "another state"),
    (wake_files(bias="wake_up_bias_flat.txt"), "before en rises"),
    (wake_files(op="wake_up_op_garbled.txt"), "not a number"),
    (wake_files(op="wake_up_op_truncated.txt"), "has 3 columns"),
    (wake_files(tone="wake_up_bias.txt"), "no vector 'ifp'"),
    (wake_files(bias="wake_up_tone.txt"), "no vector 'v(xdut.vtail)'"),
    (wake_files(tone="shut_down.txt"), "no vector"),
])
def test_wake_up_post_fails_on_faulty_records(files, message, tmp_path):
    done = run_post("wake_up_post.py", files, tmp_path)
    assert done.returncode != 0
    assert "wake_up_post:" in done.stderr and message in done.stderr
    assert "wake_up_ns" not in done.stdout


def test_wake_up_post_fails_on_missing_files_and_odd_pins(tmp_path):
    files = wake_files()
    del files["wake_up_tone.data"]
    done = run_post("wake_up_post.py", files, tmp_path)
    assert done.returncode != 0 and "file not found" in done.stderr
    done = run_post("wake_up_post.py", wake_files(), tmp_path, ["ifp"])
    assert done.returncode != 0 and "pairs" in done.stderr


# ----------------------------------------------------------------------------
# Shut-down post script
# ----------------------------------------------------------------------------

def test_shut_down_post_prints_figures(tmp_path):
    done = run_post("shut_down_post.py", {"shut_down.data": "shut_down.txt"}, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert figures["shut_down_ns"] == pytest.approx(50.0, abs=1e-3)
    assert figures["shut_on_ma"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("shut_down_never.txt",  "still above 1%"),
    ("shut_down_rising.txt", "never falls"),
    ("wake_up_tone.txt",     "no vector 'i(vdd)'"),
    ("pd.txt",               "0 to 2.6e-07 s is the cap"),
])
def test_shut_down_post_fails_on_faulty_records(name, message, tmp_path):
    done = run_post("shut_down_post.py", {"shut_down.data": name}, tmp_path)
    assert done.returncode != 0
    assert "shut_down_post:" in done.stderr and message in done.stderr
    assert "shut_down_ns" not in done.stdout


def damaged(tmp_path, name, target, change):
    text = (CASES / name).read_text()
    (tmp_path / target).write_text(change(text))


def test_shut_down_post_fails_on_damaged_records(tmp_path):
    damaged(tmp_path, "shut_down.txt", "shut_down.data",
            lambda text: text[:len(text) // 2])
    done = run_post("shut_down_post.py", {}, tmp_path)
    assert done.returncode != 0 and "shut_down_post:" in done.stderr
    damaged(tmp_path, "shut_down.txt", "shut_down.data",
            lambda text: text.replace("e-03", "e-0x", 1))
    done = run_post("shut_down_post.py", {}, tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr
    (tmp_path / "shut_down.data").unlink()
    done = run_post("shut_down_post.py", {}, tmp_path)
    assert done.returncode != 0 and "file not found" in done.stderr


@pytest.mark.parametrize("script, files", [
    ("wake_up_post.py", wake_files()),
    ("shut_down_post.py", {"shut_down.data": "shut_down.txt"})])
@pytest.mark.parametrize("vdd", ["", "1.8 V", "-1.8"])
def test_posts_refuse_a_garbled_supply(script, files, vdd, tmp_path):
    done = run_post(script, files, tmp_path, vdd=vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr and "Traceback" not in done.stderr


def test_posts_read_the_threshold_from_the_supply(tmp_path):
    done = run_post("shut_down_post.py", {"shut_down.data": "shut_down.txt"}, tmp_path,
                    vdd="4.0")
    assert done.returncode != 0 and "never falls" in done.stderr


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def write_deck(folder, text, name="run.sp"):
    path = folder / name
    path.write_text(text)
    return path


def test_kit_devices_flatten_the_deck():
    devices = kit_devices(CASES / "pd_run.sp")
    named = {device.name: device for device in devices}
    assert list(named) == ["xdut.x1.xmp", "xdut.x1.xmn", "xdut.x1.xms",
                           "xdut.x2.xmp", "xdut.x2.xmn", "xdut.x2.xms", "xdut.xc"]
    assert named["xdut.x1.xmp"].nets == ("xdut.mid", "in", "vdd", "vdd")
    assert named["xdut.x2.xms"].nets == ("out", "en", "0", "0")
    assert named["xdut.x2.xms"].model == "sky130_fd_pr__nfet_01v8"
    assert named["xdut.xc"].nets == ("out", "0")


def test_kit_devices_follow_relative_includes(tmp_path):
    write_deck(tmp_path, ".subckt inv a y vdd vss\n"
               "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
               "XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; tail\n"
               ".ends\n", "cells.spice")
    deck = write_deck(tmp_path, "title\n.include /opt/absent/models.spice\n"
                      ".include cells.spice\n* Xskip a b inv\nX1 a b vdd 0 inv\n.end\n")
    assert [(device.name, device.nets) for device in kit_devices(deck)] == [
        ("x1.xmp", ("b", "a", "vdd", "vdd")), ("x1.xmn", ("b", "a", "0", "0"))]


@pytest.mark.parametrize("text, message", [
    ("t\n.subckt a x\nXM x x x x sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    ("t\nX1 n1 n2 missing\n", "calls missing, which is not defined"),
    ("t\n.subckt a x y\nXM x y x x sky130_fd_pr__nfet_01v8\n.ends\nX1 n1 a\n",
     "gives 1 nets to a, which has 2 ports"),
    ("t\n.subckt a x\n.subckt b y\n.ends\n", "inside a"),
    ("t\n.ends\n", ".ends with no .subckt"),
    ("t\nR1 a b 1k\n", "no kit device"),
    ("t\n.include absent.spice\n", "cannot be read"),
    ("t\n.include run.sp\n", "included twice"),
])
def test_kit_devices_refuse_garbled_decks(text, message, tmp_path):
    deck = write_deck(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        kit_devices(deck)


def test_largest_stress_of_the_case():
    stress = largest_stress(record("pd.txt"), kit_devices(CASES / "pd_run.sp"))
    assert stress.volts == pytest.approx(2.2, abs=1e-9)
    assert stress.device == "xdut.x2.xms"
    assert stress.terminals == ("en", "out")
    assert stress.time == pytest.approx(7e-9, abs=1e-15)


def small_record():
    time = np.array([0.0, 1e-9, 2e-9])
    return Record(time, {"a": np.array([0.0, 1.0, 0.5]), "b": np.array([0.0, -0.5, 1.8]),
                         "c": np.array([1.0, 1.0, 1.0])})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_stress_picks_the_worst_in_either_order(order):
    devices = [Device("m1", "sky130_fd_pr__nfet_01v8", ("a", "c", "0", "0")),
               Device("m2", "sky130_fd_pr__nfet_01v8", ("a", "b", "c", "0"))][::order]
    stress = largest_stress(small_record(), devices)
    assert stress.device == "m2"
    assert stress.volts == pytest.approx(1.8)
    assert stress.terminals == ("0", "b")
    assert stress.time == 2e-9


def test_largest_stress_sign_does_not_matter():
    devices = [Device("m1", "sky130_fd_pr__nfet_01v8", ("a", "b"))]
    flipped = small_record()
    flipped.vectors = {name: -value for name, value in flipped.vectors.items()}
    assert largest_stress(flipped, devices).volts == pytest.approx(1.5)
    assert largest_stress(small_record(), devices).volts == pytest.approx(1.5)


def test_largest_stress_from_a_start_time():
    devices = [Device("m1", "sky130_fd_pr__nfet_01v8", ("a", "b"))]
    stress = largest_stress(small_record(), devices, start=1.5e-9)
    assert stress.volts == pytest.approx(1.3)
    assert stress.time == 2e-9
    assert largest_stress(small_record(), devices, start=0.0).volts == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="nothing at or after"):
        largest_stress(small_record(), devices, start=3e-9)


def test_largest_stress_refuses_missing_input():
    with pytest.raises(MeasureError, match="no vector for net d"):
        largest_stress(small_record(), [Device("m1", "x", ("a", "d"))])
    with pytest.raises(MeasureError, match="no devices"):
        largest_stress(small_record(), [])
    frequency = Record([1.0, 2.0], {"a": np.array([1.0, 2.0])}, "frequency")
    with pytest.raises(MeasureError, match="transient record is needed"):
        largest_stress(frequency, [Device("m1", "x", ("a", "0"))])


# ----------------------------------------------------------------------------
# Power-down post script
# ----------------------------------------------------------------------------

def pd_files():
    return {"pd.data": "pd.txt", "run.sp": "pd_run.sp"}


def test_pd_post_prints_figures(tmp_path):
    done = run_post("pd_post.py", pd_files(), tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(tmp_path)
    assert figures["pd_current_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["pd_iref_ua"] == pytest.approx(100.0, abs=1e-6)
    assert figures["pd_iref_v"] == pytest.approx(0.025, abs=1e-9)
    assert figures["pd_stress_v"] == pytest.approx(2.2, abs=1e-9)
    assert "xdut.x2.xms en to out at 7.000 ns" in done.stdout


@pytest.mark.parametrize("files, message", [
    ({"pd.data": "pd.txt"}, "run.sp: cannot be read"),
    ({"run.sp": "pd_run.sp"}, "file not found"),
    ({"pd.data": "shut_down.txt", "run.sp": "pd_run.sp"}, "no vector 'i(vref)'"),
    ({"pd.data": "wake_up_op_truncated.txt", "run.sp": "pd_run.sp"}, "has 3 columns"),
])
def test_pd_post_fails_on_missing_or_faulty_input(files, message, tmp_path):
    done = run_post("pd_post.py", files, tmp_path)
    assert done.returncode != 0
    assert "pd_post:" in done.stderr and message in done.stderr
    assert "pd_current_ua" not in done.stdout
