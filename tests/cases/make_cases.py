#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  writes the synthetic wrdata records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE   = Path(__file__).resolve().parent
GOLDEN = 0.6180339887498949

# ----------------------------------------------------------------------------
# Record plans
# ----------------------------------------------------------------------------

TWO_SPAN     = 57e-9
TWO_STEP     = 50e-12

F_RF         = 2.40e9
F_IF         = 100e6
F_LO         = 2.30e9
CG_SPAN      = 10.4e-9
CG_STEP      = 3e-12
RF_DIFF      = 0.1
IF_DIFF      = 0.3
LO_LEAK      = 0.01

SUPPLY_MEAN  = 4e-3
POWER_SPAN   = 32e-9
POWER_STEP   = 50e-12

STARTUP_SPAN = 2e-6
STARTUP_STEP = 2e-9
STARTUP      = {"v(bias_p)": (0.7, 100e-9),
                "v(bias_n)": (1.1, 200e-9),
                "v(tail)":   (-0.4, 50e-9)}

LOOP_GAIN    = 100.0
LOOP_POLE    = 1e6


# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------

def wrdata(columns):
    """Text of a wrdata file, as ngspice writes it after set wr_singlescale
    and set wr_vecnames. Complex vectors take two columns of one name."""
    names = []
    values = []
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [name, name]
            values += [data.real, data.imag]
        else:
            names.append(name)
            values.append(data)
    return table(names, values)


def table(names, values):
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*values):
        lines.append("".join(f"{float(number): .8e} " for number in row))
    return "\n".join(lines) + "\n"


def grid(span, step, spread=0.5):
    """Time points from 0 to `span` with steps jittered around `step`, as
    ngspice takes them, rounded to the written precision."""
    count = int(span / (step * (1 - spread))) + 2
    jitter = np.mod(np.arange(count) * GOLDEN, 1.0)
    times = np.concatenate(([0.0], np.cumsum(step * (1 + spread * (2 * jitter - 1)))))
    times = times[times < span - step * (1 - spread) / 2]
    times = np.append(times, span)
    return np.array([float(f"{time:.8e}") for time in times])


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# ----------------------------------------------------------------------------
# Two-tone records
# ----------------------------------------------------------------------------

def two_tone(if_1, if_2, im3_1, im3_2, spurs=(), common_only=False):
    """IF pair with tones at 100 and 120 MHz and IM3 at 80 and 140 MHz."""
    time = grid(TWO_SPAN, TWO_STEP)
    common = (0.9 + cosine(time, 0.05, 100e6, 0.4) + cosine(time, 0.02, 80e6)
              + cosine(time, 0.01, 140e6, 1.0))
    differential = (cosine(time, if_1, 100e6, 0.3) + cosine(time, if_2, 120e6, -1.1)
                    + cosine(time, im3_1, 80e6, 2.0) + cosine(time, im3_2, 140e6, -0.6))
    for amplitude, frequency in spurs:
        differential += cosine(time, amplitude, frequency, 0.8)
    if common_only:
        differential = 0 * differential
    return wrdata({"time": time, "v(if_p)": common + differential / 2,
                   "v(if_n)": common - differential / 2})


# ----------------------------------------------------------------------------
# Conversion record
# ----------------------------------------------------------------------------

def conversion():
    time = grid(CG_SPAN, CG_STEP, spread=1 / 3)
    rf_common = 0.6 + cosine(time, 0.03, F_RF, 0.1)
    rf = cosine(time, RF_DIFF, F_RF, 0.7)
    if_common = 1.2 + cosine(time, 0.05, F_IF) + cosine(time, 0.02, F_LO)
    output = (cosine(time, IF_DIFF, F_IF, -0.5) + cosine(time, LO_LEAK, F_LO, 0.2)
              + cosine(time, 0.005, F_RF, 1.3))
    return wrdata({"time": time,
                   "v(rf_p)": rf_common + rf / 2, "v(rf_n)": rf_common - rf / 2,
                   "v(if_p)": if_common + output / 2,
                   "v(if_n)": if_common - output / 2})


# ----------------------------------------------------------------------------
# Power, start-up and loop records
# ----------------------------------------------------------------------------

def power():
    time = grid(POWER_SPAN, POWER_STEP)
    supply = -(SUPPLY_MEAN + cosine(time, 1e-3, 100e6) + cosine(time, 0.5e-3, 300e6, 0.3))
    load = 2e-3 + cosine(time, 0.2e-3, 100e6, 1.0)
    return wrdata({"time": time, "vdd#branch": supply, "vload#branch": load})


def startup():
    time = grid(STARTUP_SPAN, STARTUP_STEP, spread=0.25)
    nodes = {name: final * (1 - np.exp(-time / constant))
             for name, (final, constant) in STARTUP.items()}
    return wrdata({"time": time, **nodes})


def two_pole_crossing():
    """Unity crossing of the two-pole loop whose second pole sits there."""
    return LOOP_POLE * np.sqrt(LOOP_GAIN**2 / 2 - 1)


def loop():
    frequency = np.array([float(f"{value:.8e}") for value in np.logspace(3, 10, 141)])
    single = LOOP_GAIN / (1 + 1j * frequency / LOOP_POLE)
    double = single / (1 + 1j * frequency / two_pole_crossing())
    flat = LOOP_GAIN * (1 + 1j * frequency / 1e7) / (1 + 1j * frequency / LOOP_POLE)
    twice = (20 / (1 + 1j * frequency / LOOP_POLE) * (1 + 1j * frequency / 1e8)**2
             / (1 + 1j * frequency / 1e10)**2)
    return wrdata({"frequency": frequency, "loop_one": single,
                   "mag(loop_one)": np.abs(single), "loop_two": double,
                   "loop_flat": flat, "loop_twice": twice})


# ----------------------------------------------------------------------------
# Faulty records
# ----------------------------------------------------------------------------

def small():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    return wrdata({"time": time, "v(out)": [0.0, 0.1, 0.2, 0.3],
                   "vdd#branch": [0.0, -1e-3, -2e-3, -3e-3]})


def every_vector():
    """A noise record written with `wrdata ... all`, which repeats the
    scale as the first vector."""
    return table(["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"],
                 [[1e8, 2.4e9], [1e8, 2.4e9], [2e-9, 4e-9], [3e-9, 1e-9]])


def faults():
    lines = small().splitlines(keepends=True)
    body = "".join(lines)
    last = lines[-1].rstrip(" \n")
    return {
        "empty.txt":          ("empty file", ""),
        "header_only.txt":    ("header line and no rows", lines[0]),
        "truncated.txt":      ("last row cut inside its second column",
                               "".join(lines[:-1]) + last[:20]),
        "cut_short.txt":      ("last row cut inside its last number",
                               "".join(lines[:-1]) + last[:-7]),
        "garbled.txt":        ("a letter inside a number",
                               body.replace("2.00000000e-01", "2.00z00000e-01")),
        "nan.txt":            ("a NaN as the C library prints it",
                               body.replace(" 2.00000000e-01", "-nan")),
        "inf.txt":            ("an infinity as the C library prints it",
                               body.replace(" 2.00000000e-01", " inf")),
        "non_increasing.txt": ("a time point repeated",
                               body.replace("2.00000000e-12", "1.00000000e-12")),
        "no_header.txt":      ("rows with no header line", "".join(lines[1:])),
        "two_scales.txt":     ("written without wr_singlescale",
                               table(["time", "v(a)", "time", "v(b)"],
                                     [[0, 1e-12], [0, 0.5], [0, 1e-12], [0, 0.7]])),
        "scale_differs.txt":  ("scale repeated as the first vector with other values",
                               table(["frequency", "frequency", "onoise_spectrum"],
                                     [[1e8, 2.4e9], [1e8, 2.5e9], [3e-9, 1e-9]])),
    }


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def build_cases():
    """File names and texts of every case, README.md included."""
    spurs = [(1e-3, 20e6), (1e-3, 60e6), (1e-3, 160e6), (1e-3, 220e6)]
    cases = {
        "two_tone.txt": (
            "IF 0.1 V at 100 and 120 MHz, IM3 1.0 mV at 80 and 0.5 mV at 140 MHz",
            two_tone(0.1, 0.1, 1e-3, 0.5e-3)),
        "two_tone_im3_140.txt": (
            "as two_tone, IM3 0.5 mV at 80 and 1.0 mV at 140 MHz",
            two_tone(0.1, 0.1, 0.5e-3, 1e-3)),
        "two_tone_if_100.txt": (
            "as two_tone, IF 0.08 V at 100 MHz",
            two_tone(0.08, 0.1, 1e-3, 0.5e-3)),
        "two_tone_if_120.txt": (
            "as two_tone, IF 0.08 V at 120 MHz",
            two_tone(0.1, 0.08, 1e-3, 0.5e-3)),
        "two_tone_spurs.txt": (
            "IF 0.1 V, IM3 20 and 10 uV, 1 mV spurs at 20, 60, 160 and 220 MHz",
            two_tone(0.1, 0.1, 20e-6, 10e-6, spurs=spurs)),
        "two_tone_common.txt": (
            "common mode of two_tone with no differential part",
            two_tone(0.1, 0.1, 1e-3, 0.5e-3, common_only=True)),
        "conversion.txt": (
            "RF 0.1 V at 2.4 GHz, IF 0.3 V at 100 MHz, LO leak 10 mV at 2.3 GHz",
            conversion()),
        "power.txt": (
            "supply current of 4 mA mean, load current of the wrong sign",
            power()),
        "startup.txt": (
            "exponential settling of three nodes",
            startup()),
        "loop.txt": (
            "AC return ratios with one and two poles, flat and crossing twice",
            loop()),
        "every_vector.txt": (
            "noise record written with wrdata all, scale repeated as a vector",
            every_vector()),
    }
    cases.update(faults())

    rows = [f"| {name} | {about} |" for name, (about, _) in cases.items()]
    note = "\n".join([
        "# Measurement test records",
        "",
        "The records in this folder are generated by make_cases.py and must not be",
        "edited by hand. They are in the format that ngspice wrdata writes after",
        "`set wr_singlescale` and `set wr_vecnames`. Run",
        "`python3 tests/cases/make_cases.py` to write them again.",
        "",
        "## 1. Records",
        "",
        "The records and their contents are listed in the following table.",
        "",
        "| File | Content |",
        "| --- | --- |",
        *rows,
        "",
    ])
    texts = {name: text for name, (_, text) in cases.items()}
    texts["README.md"] = note
    return texts


def main():
    for name, text in build_cases().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
