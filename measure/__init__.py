# ----------------------------------------------------------------------------
# __init__.py  measurement functions for the ngspice benches
# ----------------------------------------------------------------------------

from .errors import MeasureError
from .figures import (TwoTone, conversion_gain_db, iip3_dbm, lo_isolation_db,
                      mean_power_mw, total_power_mw,
                      two_tone_frequencies)
from .loop import phase_margin_deg
from .quadrature import (FLIPPED_NOTE, Quadrature, image_rejection, quadrature,
                         sidebands)
from .record import Record, read_record
from .report import figure_line, print_figures
from .settle import settle_time
from .tones import tone

__all__ = [
    "FLIPPED_NOTE", "MeasureError", "Quadrature", "Record", "TwoTone",
    "conversion_gain_db", "figure_line", "iip3_dbm", "image_rejection",
    "lo_isolation_db", "mean_power_mw", "phase_margin_deg", "print_figures",
    "quadrature", "read_record", "settle_time", "sidebands", "tone",
    "total_power_mw", "two_tone_frequencies",
]
