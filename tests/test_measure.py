# ----------------------------------------------------------------------------
# test_measure.py  tests of the bench measurement package
# ----------------------------------------------------------------------------

import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from generators import load_generator  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.__main__ import main  # noqa: E402

F_RF1    = 2.40e9
F_RF2    = 2.42e9
F_LO     = 2.30e9
TONE_DBM = -20.0

# Rows copied from ngspice-45 output of an RC deck (tran, then ac dec).
NGSPICE_TRAN = (
    " time            v(in)           v(out)          i(v1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 3.00000000e-13  3.00000000e-04  8.99730081e-08 -2.99910027e-07 \n"
)
NGSPICE_AC = (
    " frequency       v(out)          v(out)          v(in)           v(in)           i(v1)           i(v1)          \n"
    " 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00 -3.94768591e-08 -6.28293727e-06 \n"
    " 3.16227766e+06  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00 -3.94628383e-07 -1.98613356e-05 \n"
)


def generator():
    return load_generator(CASES / "make_cases.py")


@lru_cache(maxsize=None)
def record(name):
    return measure.read_record(CASES / name)


def hand_iip3(if_low, im3_high):
    return TONE_DBM + (20 * math.log10(if_low) - 20 * math.log10(im3_high)) / 2


# ----------------------------------------------------------------------------
# Generated cases
# ----------------------------------------------------------------------------

def test_cases_match_generator():
    expected = generator().build_cases()
    on_disk = {path.name for path in CASES.iterdir()
               if path.is_file() and path.name != "make_cases.py"}
    assert on_disk == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name


def test_generator_writes_ngspice_layout(tmp_path):
    for text in (NGSPICE_TRAN, NGSPICE_AC):
        path = tmp_path / "record.txt"
        path.write_text(text)
        scale, vectors = measure.read_record(path)
        columns = {"time" if text is NGSPICE_TRAN else "frequency": scale, **vectors}
        assert generator().wrdata(columns) == text


# ----------------------------------------------------------------------------
# Record reader
# ----------------------------------------------------------------------------

def test_transient_record(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(NGSPICE_TRAN)
    time, vectors = measure.read_record(path, ["v(out)", "i(v1)"])
    assert list(vectors) == ["v(in)", "v(out)", "i(v1)"]
    assert time.tolist() == [0.0, 3e-13]
    assert vectors["i(v1)"][1] == -2.99910027e-07
    assert not np.iscomplexobj(vectors["v(out)"])


def test_ac_record_pairs_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(NGSPICE_AC)
    result = measure.read_record(path)
    assert result.scale_name == "frequency"
    assert list(result.vectors) == ["v(out)", "v(in)", "i(v1)"]
    assert result.vector("v(out)")[0] == 9.99960523e-01 - 6.28293727e-03j
    assert result.vector("i(v1)")[1] == -3.94628383e-07 - 1.98613356e-05j


def test_ac_record_mixes_real_and_complex():
    loop = record("loop.txt")
    assert np.iscomplexobj(loop.vector("loop_one"))
    assert not np.iscomplexobj(loop.vector("mag(loop_one)"))
    assert loop.vector("loop_one")[0] == 9.99999000e+01 - 9.99999000e-02j
    np.testing.assert_allclose(loop.vector("mag(loop_one)"),
                               np.abs(loop.vector("loop_one")), rtol=1e-7)


def test_repeated_scale_column_is_dropped():
    noise = record("every_vector.txt")
    assert noise.scale.tolist() == [1e8, 2.4e9]
    assert list(noise.vectors) == ["inoise_spectrum", "onoise_spectrum"]
    assert noise.vector("onoise_spectrum").tolist() == [3e-9, 1e-9]


def test_vector_spellings():
    two_tone = record("two_tone.txt")
    assert two_tone.vector("if_p") is two_tone.vector("v(if_p)")
    assert two_tone.vector("V(IF_P)") is two_tone.vector("v(if_p)")
    power = record("power.txt")
    assert power.vector("i(vdd)") is power.vector("vdd#branch")


@pytest.mark.parametrize("name, message", [
    ("empty.txt",          "empty"),
    ("header_only.txt",    "header only"),
    ("truncated.txt",      "last line 5 has 2 columns"),
    ("cut_short.txt",      "cut short"),
    ("garbled.txt",        "'2.00z00000e-01', not a number"),
    ("nan.txt",            "'-nan', not a finite number"),
    ("inf.txt",            "'inf', not a finite number"),
    ("non_increasing.txt", "time does not increase at line 4"),
    ("no_header.txt",      "not vector names"),
    ("two_scales.txt",     "wr_singlescale"),
    ("scale_differs.txt",  "differs from the scale"),
])
def test_faulty_record_raises(name, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measure.read_record(CASES / name)
    assert name in str(caught.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        measure.read_record(tmp_path / "absent.txt")


def test_missing_vector_raises():
    with pytest.raises(MeasureError, match=r"two_tone.txt: no vector 'v\(if_q\)'"):
        measure.read_record(CASES / "two_tone.txt", ["v(if_p)", "v(if_q)"])
    with pytest.raises(MeasureError, match="no vector"):
        record("two_tone.txt").vector("v(rf_p)")


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

def jittered_time(span, smallest, largest):
    steps = smallest + (largest - smallest) * np.random.default_rng(7).random(
        int(span / smallest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= span]


def test_tone_accuracy_at_2ps_step():
    time = jittered_time(12e-9, 1e-12, 2e-12)
    assert np.diff(time).max() <= 2e-12
    value = (0.5 + 0.7 * np.cos(2 * np.pi * 2.4e9 * time + 0.3)
             + 0.2 * np.cos(2 * np.pi * 2.3e9 * time - 1.0))
    amplitude = measure.tone(time, value, 2.4e9, 1e-9, 10e-9)
    assert abs(abs(amplitude) / 0.7 - 1) < 1e-3
    assert abs(np.angle(amplitude) - 0.3) < 1e-3
    leak = measure.tone(time, value, 2.3e9, 1e-9, 10e-9)
    assert abs(abs(leak) / 0.2 - 1) < 1e-3


def test_tone_exact_on_fine_grid():
    time = np.linspace(0, 20e-9, 200001)
    amplitude = measure.tone(time, np.sin(2 * np.pi * 2.4e9 * time), 2.4e9, 3e-9, 10e-9)
    assert abs(amplitude - (-1j)) < 1e-6


def test_tone_refuses_bad_windows():
    time = np.linspace(0, 20e-9, 20001)
    value = np.cos(2 * np.pi * 2.4e9 * time)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(time, value, 2.4e9, 0, 10.1e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.tone(time, value, 2.4e9, 15e-9, 10e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.tone(time, value, 2.4e9, -1e-9, 10e-9)
    coarse = np.arange(0, 20e-9, 100e-12)
    with pytest.raises(MeasureError, match="at least 8 a period"):
        measure.tone(coarse, np.cos(2 * np.pi * 2.4e9 * coarse), 2.4e9, 0, 10e-9)


# ----------------------------------------------------------------------------
# Two-tone linearity
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, if_low, im3_high", [
    ("two_tone.txt",         0.1,  1e-3),
    ("two_tone_im3_140.txt", 0.1,  1e-3),
    ("two_tone_if_100.txt",  0.08, 1e-3),
    ("two_tone_if_120.txt",  0.08, 1e-3),
])
@pytest.mark.parametrize("f_rf1, f_rf2", [(F_RF1, F_RF2), (F_RF2, F_RF1)])
def test_iip3_takes_worst_case(name, if_low, im3_high, f_rf1, f_rf2):
    result = measure.iip3_dbm(record(name), "v(if_p)", "v(if_n)", f_rf1, f_rf2,
                              F_LO, TONE_DBM, 5e-9, 50e-9)
    assert result.iip3_dbm == pytest.approx(hand_iip3(if_low, im3_high), abs=0.01)


def test_iip3_amplitudes_follow_tone_roles():
    forward = measure.iip3_dbm(record("two_tone_if_100.txt"), "if_p", "if_n",
                               F_RF1, F_RF2, F_LO, TONE_DBM, 5e-9, 50e-9)
    assert forward[1:] == pytest.approx((0.08, 0.1, 1e-3, 0.5e-3), rel=1e-3)
    backward = measure.iip3_dbm(record("two_tone_if_100.txt"), "if_p", "if_n",
                                F_RF2, F_RF1, F_LO, TONE_DBM, 5e-9, 50e-9)
    assert backward[1:] == pytest.approx((0.1, 0.08, 0.5e-3, 1e-3), rel=1e-3)


def test_iip3_ignores_other_products():
    result = measure.iip3_dbm(record("two_tone_spurs.txt"), "if_p", "if_n",
                              F_RF1, F_RF2, F_LO, TONE_DBM, 5e-9, 50e-9)
    assert result.iip3_dbm == pytest.approx(hand_iip3(0.1, 20e-6), abs=0.05)


def test_common_mode_gives_no_if_tone():
    common = record("two_tone_common.txt")
    single = measure.tone(common.scale, common.vector("if_p"), 100e6, 5e-9, 50e-9)
    assert abs(single) == pytest.approx(0.05, rel=1e-3)
    differential = measure.tone(common.scale, common.difference("if_p", "if_n"),
                                100e6, 5e-9, 50e-9)
    assert abs(differential) < 1e-12
    with pytest.raises(MeasureError, match="no IM3 product"):
        measure.iip3_dbm(common, "if_p", "if_n", F_RF1, F_RF2, F_LO, TONE_DBM,
                         5e-9, 50e-9)


def test_iip3_refuses_coinciding_products():
    with pytest.raises(MeasureError, match="coincide"):
        measure.iip3_dbm(record("two_tone.txt"), "if_p", "if_n", F_RF1, F_RF2,
                         2.41e9, TONE_DBM, 5e-9, 50e-9)


# ----------------------------------------------------------------------------
# Conversion gain and LO isolation
# ----------------------------------------------------------------------------

def test_conversion_gain():
    gain = measure.conversion_gain_db(record("conversion.txt"), "v(rf_p)", "v(rf_n)",
                                      "v(if_p)", "v(if_n)", 2.4e9, 100e6, 0.2e-9, 10e-9)
    assert gain == pytest.approx(20 * math.log10(0.3 / 0.1), abs=0.01)


def test_conversion_gain_refuses_non_coherent_window():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.conversion_gain_db(record("conversion.txt"), "rf_p", "rf_n", "if_p",
                                   "if_n", 2.4e9, 100e6, 0.2e-9, 10.1e-9)


def test_lo_isolation():
    isolation = measure.lo_isolation_db(record("conversion.txt"), "if_p", "if_n",
                                        2.3e9, 5.0, 1000.0, 0.2e-9, 10e-9)
    leak_dbm = 10 * math.log10(0.01**2 / (2 * 1000.0) / 1e-3)
    assert isolation == pytest.approx(5.0 - leak_dbm, abs=0.01)
    with pytest.raises(MeasureError, match="not positive"):
        measure.lo_isolation_db(record("conversion.txt"), "if_p", "if_n", 2.3e9,
                                5.0, 0.0, 0.2e-9, 10e-9)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_mean_power():
    power = measure.mean_power_mw(record("power.txt"), "vdd#branch", 1.8, 5e-9,
                                  20e-9, 10e-9)
    assert power == pytest.approx(1.8 * 4e-3 * 1e3, rel=1e-3)
    assert measure.mean_power_mw(record("power.txt"), "i(vdd)", 1.8, 5e-9, 20e-9,
                                 10e-9) == power


def test_mean_power_refuses_part_periods():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.mean_power_mw(record("power.txt"), "vdd#branch", 1.8, 5e-9, 15e-9,
                              10e-9)


def test_mean_power_refuses_wrong_sign():
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.mean_power_mw(record("power.txt"), "vload#branch", 1.8, 5e-9, 20e-9,
                              10e-9)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def hand_settle(final, constant, tolerance=0.01, span=2e-6):
    end = math.exp(-span / constant)
    return -constant * math.log(tolerance * (1 - end) + end)


def test_settle_time_of_each_node():
    time, vectors = record("startup.txt")
    for name, final, constant in [("v(bias_p)", 0.7, 100e-9),
                                  ("v(bias_n)", 1.1, 200e-9),
                                  ("v(tail)", -0.4, 50e-9)]:
        settled = measure.settle_time(time, vectors[name], 0.01)
        assert settled == pytest.approx(hand_settle(final, constant), abs=0.1e-9)


@pytest.mark.parametrize("order", [
    ["v(bias_n)", "v(bias_p)", "v(tail)"],
    ["v(tail)", "v(bias_p)", "v(bias_n)"],
])
def test_settle_time_names_latest_node(order):
    time, vectors = record("startup.txt")
    settled, node = measure.settle_time(time, {name: vectors[name] for name in order},
                                        0.01)
    assert node == "v(bias_n)"
    assert settled == pytest.approx(hand_settle(1.1, 200e-9), abs=0.1e-9)


def test_settle_time_of_node_list():
    time, vectors = record("startup.txt")
    assert measure.settle_time(time, [vectors["v(bias_n)"], vectors["v(tail)"]],
                               0.01)[1] == 0
    assert measure.settle_time(time, [vectors["v(tail)"], vectors["v(bias_n)"]],
                               0.01)[1] == 1


def test_settle_time_by_hand():
    time = [0, 1, 2, 3, 4, 5]
    assert measure.settle_time(time, [0, 2, 0.5, 1.2, 0.98, 1.0], 0.05) == \
        pytest.approx(3 + 0.15 / 0.22)
    assert measure.settle_time(time, [1.01, 0.99, 1, 1, 1, 1], 0.05) == 0
    with pytest.raises(MeasureError, match="not positive"):
        measure.settle_time(time, [0, 1, 1, 1, 1, 1], 0)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def test_phase_margin_single_pole():
    frequency, vectors = record("loop.txt")
    margin = measure.phase_margin_deg(frequency, vectors["loop_one"])
    crossing = 1e6 * math.sqrt(100**2 - 1)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e6)),
                                   abs=0.05)
    assert margin == pytest.approx(90, abs=1)


def test_phase_margin_two_poles():
    frequency, vectors = record("loop.txt")
    margin = measure.phase_margin_deg(frequency, vectors["loop_two"])
    crossing = 1e6 * math.sqrt(100**2 / 2 - 1)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e6)) - 45,
                                   abs=0.05)
    assert margin == pytest.approx(45, abs=1)


@pytest.mark.parametrize("name, scale, message", [
    ("loop_flat",  1,     "never falls to 1"),
    ("loop_twice", 1,     "crosses 1 2 times"),
    ("loop_one",   -1,    "starts near 0 deg"),
    ("loop_one",   0.005, "must start above 1"),
])
def test_phase_margin_refuses(name, scale, message):
    frequency, vectors = record("loop.txt")
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin_deg(frequency, scale * vectors[name])


# ----------------------------------------------------------------------------
# Reporting and command line
# ----------------------------------------------------------------------------

def test_figure_lines(capsys):
    assert measure.figure_line("cg_2g4_db", 9.542425094) == "cg_2g4_db = 9.54243"
    measure.print_figures({"iip3_dbm": -0.5, "im3_1": 2e-05})
    assert capsys.readouterr().out == "iip3_dbm = -0.5\nim3_1 = 2e-05\n"
    with pytest.raises(MeasureError, match="plain identifier"):
        measure.figure_line("cg 2g4", 1.0)


def test_command_line(capsys):
    assert main(["vectors", str(CASES / "loop.txt")]) == 0
    assert "loop_one  complex" in capsys.readouterr().out
    assert main(["tone", str(CASES / "conversion.txt"), "if_p", "if_n",
                 "--frequency", "100e6", "--start", "0.2e-9", "--window", "10e-9"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("amplitude = 0.3")
    assert main(["vectors", str(CASES / "absent.txt")]) == 1
    assert "file not found" in capsys.readouterr().err
