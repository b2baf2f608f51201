# ----------------------------------------------------------------------------
# iq_lo_loop_post.py  phase margins of the four LO inverter loops
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lo_loop_post  # noqa: E402

# lo_loop_post reads one record pair per entry of SIDES and prints the worst
# margin as phase_margin_deg, so the four loops take the place of its two.
lo_loop_post.SIDES = ("ip", "in", "qp", "qn")


if __name__ == "__main__":
    sys.exit(lo_loop_post.main(sys.argv))
