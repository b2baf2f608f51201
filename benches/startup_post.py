# ----------------------------------------------------------------------------
# startup_post.py  settling time of the self-biased nodes
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, print_figures, read_record, settle_time

NODES = [
    "v(xdut.vtail)", "v(xdut.vgrf)", "v(xdut.vglo)", "v(xdut.vgif)", "v(iref)",
    "v(xdut.xbias.pgate)", "v(xdut.xbias.nx)", "v(xdut.xcore.tail)",
    "v(xdut.xcore.sp)", "v(xdut.xcore.sn)", "v(xdut.qp)", "v(xdut.qn)",
    "v(ifp)", "v(ifn)",
    "v(xdut.xlo.inp)", "v(xdut.xlo.inn)", "v(xdut.xop)", "v(xdut.xon)",
    "v(xdut.lbp)", "v(xdut.lbn)", "v(xdut.gp)", "v(xdut.gn)",
    "v(xdut.igp)", "v(xdut.ign)",
]

TOLERANCE   = 0.02
STOP        = 1500e-9
HOLD        = 100e-9
HOLD_LIMIT  = 0.1 * TOLERANCE
MATCH_LIMIT = 0.25 * TOLERANCE


def relative(change, final):
    return abs(change) / max(abs(final), 1e-3)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "startup.data", NODES).transient()
    operating = read_record(folder / "startup_op.data", NODES)
    time = record.scale
    if time[0] != 0 or time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{record.path}: runs from {time[0]:.9g} to "
                           f"{time[-1]:.9g} s, and 0 to {STOP:.9g} s is needed")
    traces = {name: record.vector(name) for name in NODES}

    # Final values
    # Every node must hold still over the last 100 ns and end at the operating
    # point, or its last value is not one it settles to.
    hold = time >= time[-1] - HOLD
    for name, trace in traces.items():
        moved = relative(np.ptp(trace[hold]), trace[-1])
        if moved > HOLD_LIMIT:
            raise MeasureError(f"{name} still moves by {100 * moved:.3g}% of "
                               f"its final value over the last 100 ns")
        expected = operating.vector(name)[0]
        if relative(trace[-1] - expected, expected) > MATCH_LIMIT:
            raise MeasureError(f"{name} ends at {trace[-1]:.6g} V but the "
                               f"operating point is {expected:.6g} V, so the "
                               f"ramp has left the circuit in another state")

    settled, last = settle_time(time, traces, TOLERANCE)
    print_figures({"settle_ns": 1e9 * settled})
    print(f"last node to settle within 2%: {last}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")
