"""Bench measurements"""

import sys


class MeasureError(ValueError):
    """A bench result that cannot be read or reduced to a figure."""


def command(name, argv, figures):
    """Reduce one file or folder to 'name = value' lines, as a bench post script prints them."""
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print(f"usage: python -m okelay.measure.{name} PATH", file=sys.stderr)
        return 2
    try:
        lines = list(figures(args[0]))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in lines:
        print(f"{key} = {value}")
    return 0
