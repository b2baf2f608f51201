# ----------------------------------------------------------------------------
# bias_startup_post.py  settling time of the bias generator outputs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup_post  # noqa: E402
from measure import MeasureError  # noqa: E402

NODES = [
    "v(xdut.vtail)", "v(xdut.vgrf)", "v(xdut.vglo)", "v(xdut.vgif)", "v(iref)",
    "v(xdut.xbias.pgate)", "v(xdut.xbias.nx)",
]


def main():
    # startup_post settles the nodes of its NODES list, so the bias list
    # takes the place of the whole mixer's.
    startup_post.NODES = NODES
    startup_post.main()


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bias_startup_post: {error}")
