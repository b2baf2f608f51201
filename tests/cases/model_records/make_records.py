#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_records.py  writes the synthetic records of the model tests
# ----------------------------------------------------------------------------
# The records sit in a folder of their own, because the measurement tests
# hold the files of tests/cases to their own generator.

import importlib.util
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

WINDOW    = 0.3
CURRENT   = 0.15e-3
SWEEP     = np.round(np.arange(-0.8, 0.8001, 0.01), 6)


def measurement_generator():
    spec = importlib.util.spec_from_file_location("make_cases", HERE.parent / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def quad_sweep(sign):
    """Quad drain currents of a tanh steering of window WINDOW, with a
    common leakage that the difference of the two sweeps removes."""
    share = np.tanh(2 * SWEEP / WINDOW)
    leak = 2e-6 + 1e-6 * SWEEP
    return {"v-sweep": SWEEP,
            "i(vqqp)": sign * CURRENT * share / 2 + leak,
            "i(vqqn)": -sign * CURRENT * share / 2 + leak}


def build_records():
    wrdata = measurement_generator().wrdata
    plus = wrdata(quad_sweep(1))
    minus = wrdata(quad_sweep(-1))
    rows = plus.splitlines(keepends=True)
    cut = rows[-1].split()
    garbled = rows[:40] + [rows[40].replace("e", "x", 1)] + rows[41:]
    return {
        "model_quad_plus.txt":      plus,
        "model_quad_minus.txt":     minus,
        "model_quad_truncated.txt": "".join(rows[:-1]) + " " + cut[0] + "  " + cut[1][:6],
        "model_quad_garbled.txt":   "".join(garbled),
    }


def main():
    for name, text in build_records().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
