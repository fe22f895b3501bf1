"""Bench measurements."""


class MeasureError(ValueError):
    """A bench result that cannot be read or reduced to a figure."""
