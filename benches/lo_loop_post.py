# ----------------------------------------------------------------------------
# lo_loop_post.py  LO inverter phase margins from the lo_loop runs
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SIDES = ("p", "n")


def return_ratio(return_voltage, probe_current):
    """Return ratio T of a loop broken by Tian's two injections.

    A series source drives fbp - xop = 1 with no current injected, and
    `return_voltage` is v(xop) in that run. A current source then injects 1 A
    into xop with the series source at zero, and `probe_current` is the
    current through the series source from fbp to xop in that run. With
    D = return_voltage - probe_current, Middlebrook's voltage and current
    ratios combine into T = -D / (1 + D), which is positive at low frequency
    for a negative-feedback loop (M. Tian et al., "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001).
    """
    difference = np.asarray(return_voltage) - np.asarray(probe_current)
    if np.any(np.abs(1 + difference) == 0):
        raise MeasureError("the two injections give 1 + D = 0, the loop "
                           "gain is unbounded there")
    return -difference / (1 + difference)


def voltage_ratio(return_voltage):
    """Middlebrook's voltage-injection ratio alone, -v(xop) / v(fbp)."""
    return_voltage = np.asarray(return_voltage)
    return -return_voltage / (1 + return_voltage)


def unity_frequency(frequency, loop_gain):
    """Frequency where |T| falls through 1, interpolated as log |T| against
    log f. Call it after phase_margin_deg has accepted the sweep, which
    makes sure that there is exactly one such crossing."""
    magnitude = np.log10(np.abs(loop_gain))
    index = int(np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0])
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    low, high = np.log10(frequency[index:index + 2])
    return 10 ** (low + fraction * (high - low))


def loop_figures(frequency, loop_gain, side, prefix=""):
    margin = measure.phase_margin_deg(frequency, loop_gain)
    unity = unity_frequency(frequency, loop_gain)
    low_gain = 20 * math.log10(abs(loop_gain[0]))
    return {
        f"{prefix}phase_margin_{side}_deg": margin,
        f"{prefix}unity_{side}_mhz":        unity / 1e6,
        f"{prefix}gain_lf_{side}_db":       low_gain,
    }


def side_figures(folder, side, single_injection):
    voltage = measure.read_record(folder / f"lo_loop_{side}_voltage.data",
                                  [f"v(xo{side})"])
    current = measure.read_record(folder / f"lo_loop_{side}_current.data",
                                  [f"i(vprobe_{side})"])
    if voltage.scale_name.lower() != "frequency":
        raise MeasureError(f"{voltage.path}: an AC record is needed")
    if not np.array_equal(voltage.scale, current.scale):
        raise MeasureError(f"{side} loop: the two injections were swept at "
                           f"different frequencies")

    frequency = voltage.scale
    loop_gain = return_ratio(voltage.vector(f"v(xo{side})"),
                             current.vector(f"i(vprobe_{side})"))
    figures = loop_figures(frequency, loop_gain, side)
    if single_injection:
        single = voltage_ratio(voltage.vector(f"v(xo{side})"))
        figures.update(loop_figures(frequency, single, side, "voltage_only_"))
    return figures


def main(argv):
    # --single-injection adds the voltage-injection ratio alone, for the
    # comparison outside CI. It is not a figure of any row.
    single_injection = "--single-injection" in argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for side in SIDES:
            figures.update(side_figures(folder, side, single_injection))
    except MeasureError as error:
        print(f"lo_loop_post: {error}", file=sys.stderr)
        return 1

    figures["phase_margin_deg"] = min(figures[f"phase_margin_{side}_deg"]
                                      for side in SIDES)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
