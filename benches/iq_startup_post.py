# ----------------------------------------------------------------------------
# iq_startup_post.py  quadrature mixer settling and LO-stopped rest levels
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup_post  # noqa: E402
from measure import MeasureError, print_figures, read_record  # noqa: E402

NODES = [
    "v(xdut.vtail)", "v(xdut.vgrf)", "v(xdut.vglo)", "v(xdut.vgif)", "v(iref)",
    "v(xdut.xcore.tail)", "v(xdut.xcore.sp)", "v(xdut.xcore.sn)",
    "v(xdut.gp)", "v(xdut.gn)",
    "v(xdut.xip)", "v(xdut.xin)", "v(xdut.xqp)", "v(xdut.xqn)",
    "v(xdut.g0)", "v(xdut.g90)", "v(xdut.g180)", "v(xdut.g270)",
    "v(xdut.qip)", "v(xdut.qin)", "v(xdut.qqp)", "v(xdut.qqn)",
    "v(xdut.igip)", "v(xdut.igin)", "v(xdut.igqp)", "v(xdut.igqn)",
    "v(xdut.isip)", "v(xdut.isin)", "v(xdut.isqp)", "v(xdut.isqn)",
    "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)",
]

PHASES  = ("g0", "g90", "g180", "g270")
SOURCES = ("xdut.xcore.sp", "xdut.xcore.sn")


def rest_figures(folder):
    """Switch gates against vglo and the stack sources, LO stopped."""
    operating = read_record(folder / "startup_op.data", NODES)
    level = {name: float(operating.vector(name)[0]) for name in NODES}
    vglo = level["v(xdut.vglo)"]
    return {
        "gate_rest_offset_v": max(abs(level[f"v(xdut.{phase})"] - vglo)
                                  for phase in PHASES),
        "stack_source_min_v": min(level[f"v({net})"] for net in SOURCES),
    }


def main():
    # startup_post settles the nodes of its NODES list, so the quadrature
    # list takes the place of the single mixer's.
    startup_post.NODES = NODES
    startup_post.main()
    print_figures(rest_figures(Path(os.environ["SIGNOFF_DIR"])))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_startup_post: {error}")
