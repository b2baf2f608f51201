# ----------------------------------------------------------------------------
# errors.py  measurement failure exception
# ----------------------------------------------------------------------------


class MeasureError(Exception):
    """A record or a measurement request that cannot give a valid figure."""
