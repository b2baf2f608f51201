#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_power_down_cases.py  writes the records of the power-down tests
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from make_cases import cosine, grid, table, wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

VDD       = 1.8
EN_RISE   = 10e-9
EN_FALL   = 20e-9
EN_EDGE   = 100e-12

NODES     = ("v(xdut.vtail)", "v(xdut.vgrf)", "v(xdut.vglo)", "v(xdut.vgif)")
FINALS    = (0.79, 1.22, 1.42, 0.90)
BIAS_SPAN = 1500e-9
BIAS_STEP = 2e-9

# Time constants of the four lines in each bias record. Settling to 1% takes
# ln(100) of the largest.
BIAS_TAUS = {
    "wake_up_bias.txt":        (20e-9, 30e-9, 25e-9, 15e-9),
    "wake_up_bias_fast.txt":   (12e-9, 8e-9, 10e-9, 6e-9),
    "wake_up_bias_moving.txt": (20e-9, 30e-9, 25e-9, 400e-9),
}

TONE_SPAN = 400e-9
TONE_STEP = 0.4e-9
F_IF      = 100e6
IF_PEAK   = 0.05
IF_COMMON = 0.9

# Level of the IF tone in dB against its final value, from each time after
# the en edge on. None is no tone at all.
SETTLES_100 = ((0.0, None), (30e-9, -1.3), (100e-9, -0.7), (200e-9, 0.0))
SETTLES_150 = ((0.0, None), (30e-9, -1.3), (150e-9, -0.7), (250e-9, 0.0))
SETTLES_350 = ((0.0, None), (30e-9, -1.3), (350e-9, 0.0))
SETTLES_360 = ((0.0, None), (30e-9, -1.3), (360e-9, 0.0))

SHUT_SPAN = 260e-9
SHUT_STEP = 100e-12
F_LO      = 0.9e9
ON_AMPS   = 6e-3
OFF_AFTER = 49.5e-9

PD_SPAN   = 20e-9
PD_STEP   = 50e-12
PD_PEAK   = 7e-9


def times(span, step, exact, spread=0.25):
    """A jittered grid with the given points in it exactly."""
    base = grid(span, step, spread)
    exact = np.array([float(f"{point:.8e}") for point in exact])
    keep = np.all(np.abs(base[:, None] - exact[None, :]) > step / 10, axis=1)
    return np.union1d(base[keep], exact)


def enable(time, edge, rising):
    """en stepping at `edge` with a 100 ps ramp; it crosses vdd/2 halfway."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(time, [edge, edge + EN_EDGE], [low, high])


# ----------------------------------------------------------------------------
# Wake-up records
# ----------------------------------------------------------------------------

def bias(taus):
    edge = EN_RISE + EN_EDGE / 2
    time = times(BIAS_SPAN, BIAS_STEP, [EN_RISE, edge, EN_RISE + EN_EDGE])
    after = np.clip(time - edge, 0, None)
    columns = {"time": time, "v(en)": enable(time, EN_RISE, True)}
    for name, final, tau in zip(NODES, FINALS, taus):
        columns[name] = final * (1 - np.exp(-after / tau))
    return wrdata(columns)


def bias_flat():
    time = times(BIAS_SPAN, BIAS_STEP, [EN_RISE, EN_RISE + EN_EDGE])
    columns = {"time": time, "v(en)": enable(time, EN_RISE, True)}
    for name, final in zip(NODES, FINALS):
        columns[name] = np.full_like(time, final)
    return wrdata(columns)


def operating(finals, scale=VDD):
    """An op record as wrdata writes it, the first vector as its scale."""
    return table(["vdd", *NODES], [[scale], *([value] for value in finals)])


def envelope(time, steps):
    edge = EN_RISE + EN_EDGE / 2
    level = np.zeros_like(time)
    for start, gain_db in steps:
        value = 0.0 if gain_db is None else IF_PEAK * 10 ** (gain_db / 20)
        level = np.where(time >= edge + start, value, level)
    return level


def tone(*paths):
    """IF pairs, each with its settling plan, a 200 MHz spur and a common
    mode that carries the IF tone too."""
    edge = EN_RISE + EN_EDGE / 2
    time = times(TONE_SPAN, TONE_STEP, [EN_RISE, edge, EN_RISE + EN_EDGE])
    columns = {"time": time, "v(en)": enable(time, EN_RISE, True)}
    common = IF_COMMON + cosine(time, 0.01, F_IF, 1.1)
    for (positive, negative), steps in paths:
        differential = (envelope(time, steps) * np.cos(2 * math.pi * F_IF * time + 0.4)
                        + cosine(time, 0.02, 2 * F_IF, -0.3))
        columns[positive] = common + differential / 2
        columns[negative] = common - differential / 2
    return wrdata(columns)


# ----------------------------------------------------------------------------
# Shut-down records
# ----------------------------------------------------------------------------

def shut_down(off_fraction, rising=False):
    """Supply current with LO ripple, down to `off_fraction` of its on value
    from 49.5 ns after the en edge. The source's current is negative."""
    edge = EN_FALL + EN_EDGE / 2
    time = times(SHUT_SPAN, SHUT_STEP, [EN_FALL, edge, EN_FALL + EN_EDGE])
    on = time < edge + OFF_AFTER
    supply = np.where(on, ON_AMPS + cosine(time, 2e-3, F_LO, 0.5)
                      + cosine(time, 0.5e-3, 2 * F_LO),
                      off_fraction * ON_AMPS + cosine(time, 0.3e-3, F_LO, 0.5))
    return wrdata({"time": time, "v(en)": enable(time, EN_FALL, rising),
                   "i(vdd)": -supply})


# ----------------------------------------------------------------------------
# Power-down record and deck
# ----------------------------------------------------------------------------

PD_DECK = """pd test deck
* two inverters and a switch, nested once
.subckt stage a y en vdd vss
XMP  y a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN  y a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS  y en vss vss sky130_fd_pr__nfet_01v8
+    w=1 l=0.15
.ends stage

.subckt top in out en vdd vss
X1   in  mid en vdd vss stage
X2   mid out en vdd vss stage
XC   out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top

Vdd  vdd 0 1.8
Xdut in out en vdd 0 top
.end
"""


def pd_record():
    """Nets of PD_DECK with out overshooting to 2.1 V at 7 ns against en at
    -0.1 V, 3 uA mean from vdd and 100 uA from vref."""
    time = times(PD_SPAN, PD_STEP, [PD_PEAK])
    return wrdata({
        "time":    time,
        "en":      np.full_like(time, -0.1),
        "in":      0.9 + cosine(time, 0.9, F_LO),
        "iref":    0.02 + cosine(time, 0.005, F_LO),
        "out":     1.8 + 0.3 * np.exp(-((time - PD_PEAK) / 0.5e-9) ** 2),
        "vdd":     np.full_like(time, VDD),
        "xdut.mid": 0.9 + cosine(time, 0.5, F_LO, 1.0),
        "i(vdd)":  -(3e-6 + cosine(time, 1e-6, F_LO, 0.2)),
        "i(vref)": np.full_like(time, -100e-6),
    })


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def build_cases():
    """File names and texts of every case, README.md included."""
    single = ("v(ifp)", "v(ifn)")
    cases = {}
    for name, taus in BIAS_TAUS.items():
        slowest = max(taus)
        cases[name] = (f"bias lines after en rises, slowest tau {1e9 * slowest:.0f} ns",
                       bias(taus))
    cases.update({
        "wake_up_bias_flat.txt": (
            "bias lines at their final values before en rises", bias_flat()),
        "wake_up_op.txt": (
            "en-high operating point at the final values", operating(FINALS)),
        "wake_up_op_other.txt": (
            "operating point with vglo 5% higher",
            operating([final * (1.05 if index == 2 else 1)
                       for index, final in enumerate(FINALS)])),
        "wake_up_op_garbled.txt": (
            "operating point with a letter inside a number",
            operating(FINALS).replace("1.42000000e+00", "1.42x00000e+00")),
        "wake_up_op_truncated.txt": (
            "operating point cut inside its third column",
            operating(FINALS).rsplit("\n", 1)[0].rsplit("  ", 2)[0]),
        "wake_up_tone.txt": (
            "IF tone within 1 dB from 100 ns after the en edge",
            tone((single, SETTLES_100))),
        "wake_up_tone_iq.txt": (
            "I tone within 1 dB from 100 ns, Q tone from 150 ns",
            tone((("v(ifip)", "v(ifin)"), SETTLES_100),
                 (("v(ifqp)", "v(ifqn)"), SETTLES_150))),
        "wake_up_tone_350.txt": (
            "IF tone within 1 dB from 350 ns, the latest the cap allows",
            tone((single, SETTLES_350))),
        "wake_up_tone_360.txt": (
            "IF tone within 1 dB from 360 ns, too late for the cap",
            tone((single, SETTLES_360))),
        "shut_down.txt": (
            "6 mA on, 0.5% of it from 49.5 ns after en falls",
            shut_down(0.005)),
        "shut_down_never.txt": (
            "6 mA on, 1.5% of it from 49.5 ns after en falls",
            shut_down(0.015)),
        "shut_down_rising.txt": (
            "as shut_down with en rising", shut_down(0.005, rising=True)),
        "pd.txt": (
            "nets of pd_run.sp, out 2.1 V against en -0.1 V at 7 ns, 3 uA",
            pd_record()),
        "pd_run.sp": (
            "deck of two inverters and a switch for pd.txt", PD_DECK),
    })

    rows = [f"| {name} | {about} |" for name, (about, _) in cases.items()]
    readme = "\n".join([
        "# Power-down test records",
        "",
        "The records in this folder are generated by make_power_down_cases.py",
        "and must not be edited by hand. Run",
        "`python3 tests/cases/power_down/make_power_down_cases.py` to write",
        "them again.",
        "",
        f"en rises at {1e9 * EN_RISE:.0f} ns in the wake-up records and falls "
        f"at {1e9 * EN_FALL:.0f} ns in the",
        f"shut-down records, with a {1e12 * EN_EDGE:.0f} ps edge from 0 to "
        f"{VDD} V. The IF tone is {1e3 * IF_PEAK:.0f} mV at",
        f"{F_IF / 1e6:.0f} MHz and the LO ripple of the supply current is at "
        f"{F_LO / 1e9:.1f} GHz.",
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
    texts["README.md"] = readme
    return texts


def main():
    for name, text in build_cases().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
