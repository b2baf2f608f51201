# ----------------------------------------------------------------------------
# report.py  figure lines for bench logs
# ----------------------------------------------------------------------------

import re
import sys

from .errors import MeasureError

FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def figure_line(name, value):
    """One ``name = number`` line. Six significant digits keep microvolt
    products readable next to dB figures."""
    if not FIGURE_NAME.match(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    return f"{name} = {float(value):.6g}"


def print_figures(figures, file=None):
    """Print a mapping (or pairs) of figure names and values, one a line."""
    items = figures.items() if hasattr(figures, "items") else figures
    for name, value in items:
        print(figure_line(name, value), file=file or sys.stdout)
