# ----------------------------------------------------------------------------
# logs.py  figure lines and SPICE numbers from run logs
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from .errors import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)"
                    r"(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE  = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 100u, 1.5meg or 4.472e-1."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def read_figures(paths):
    """Figures printed as ``name = number`` lines in the given logs.

    A name printed twice, or printed without a finite number, fails.
    """
    figures = {}
    for path in map(Path, paths):
        try:
            text = path.read_text(encoding="utf-8", errors="replace")
        except FileNotFoundError:
            raise MeasureError(f"{path}: file not found") from None
        for number, line in enumerate(text.splitlines(), start=1):
            match = FIGURE.match(line)
            if not match:
                continue
            name, token = match.groups()
            try:
                value = float(token)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number} gives {name} as "
                                   f"{token!r}, not a finite number")
            if name in figures:
                raise MeasureError(f"{path}: line {number} gives {name} a "
                                   f"second time")
            figures[name] = value
    return figures
