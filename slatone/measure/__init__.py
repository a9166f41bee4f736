# ----------------------------------------------------------------------------
# __init__.py  measurement library for the bench post scripts
# ----------------------------------------------------------------------------


class MeasureError(Exception):
    """A figure could not be measured from the given data."""
