"""Parameter checks of the primitives"""

import math

from ..layout.grid import LayoutError
from ..tech.rules import GRID, rule

# Generator grids. A contact is centred on every gate and a bus on each half
# of a finger, so gate lengths and those fingers must be a whole 10 nm.
GATE_PITCH = 2 * GRID
GATE_REASON = "so a contact centred on the gate falls off the 5 nm grid"
BUS_PITCH = 2 * GRID
BUS_REASON = "so a bus over half a finger falls off the 5 nm grid"

VIA1_BOX = rule("V1.a") + 2 * rule("V1.c1")   # one Via1 with its endcap enclosure


class ParameterTypeError(LayoutError, TypeError):
    """A parameter of the wrong type.

    It is a LayoutError as well, so that code that catches refused parameters
    catches this one too."""


def integer(name, value):
    """Refuse anything but an int, a bool included."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterTypeError(f"{name} = {value!r} is of type {type(value).__name__}, not an integer")
    return value


def flag(name, value):
    """Refuse anything but a bool."""
    if not isinstance(value, bool):
        raise ParameterTypeError(f"{name} = {value!r} is of type {type(value).__name__}, not True or False")
    return value


def positive(name, value, unit):
    """Refuse a quantity that is no finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterTypeError(f"{name} = {value!r} is of type {type(value).__name__}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} = {value!r} {unit} is not positive")
    return value


def length(name, value, pitch=GRID, why=""):
    """Refuse a length in nm that is not a positive integer on the manufacturing grid and on pitch."""
    integer(name, value)
    if value <= 0:
        raise LayoutError(f"{name} = {value} nm is not positive")
    for grid in sorted({GRID, pitch}):
        if value % grid:
            reason = f", {why}" if grid != GRID and why else ""
            raise LayoutError(f"{name} = {value} nm is off the {grid} nm grid{reason}")
    return value


def finger(width_name, width, fingers_name, fingers, pitch=GRID, why=""):
    """Return the finger width of a MOS, refused unless the width splits into whole fingers on pitch."""
    if width % fingers:
        raise LayoutError(
            f"{width_name} = {width} nm over {fingers_name} = {fingers} gives {width / fingers:.2f} nm fingers,"
            " not a whole nm")
    size = width // fingers
    for grid in sorted({GRID, pitch}):
        if size % grid:
            reason = f", {why}" if grid != GRID and why else ""
            raise LayoutError(
                f"{width_name} = {width} nm over {fingers_name} = {fingers} gives {size} nm fingers,"
                f" off the {grid} nm grid{reason}")
    return size
