"""Parameter checks of the primitives"""

import math

from ..layout.grid import LayoutError
from ..tech.pcells import PCellError
from ..tech.rules import GRID, PCELL_FINGER_GRID, PCELL_MIN_FREE_FINGER, RPPD_MIN, rule

# Generator grids. A contact is centred on every gate and a bus on each half
# of a finger, so gate lengths and those fingers must be a whole 10 nm.
GATE_PITCH = 2 * GRID
GATE_REASON = "so a contact centred on the gate falls off the 5 nm grid"
BUS_PITCH = 2 * GRID
BUS_REASON = "so a bus over half a finger falls off the 5 nm grid"

VIA1_BOX = rule("V1.a") + 2 * rule("V1.c1")   # one Via1 with its endcap enclosure

# Largest devices, from the kit's tech parameters (sg13g2_tech_mod.json)
GATE_MOST = 10_000        # nm, nmos_maxL and pmos_maxL
FINGER_MOST = 10_000      # nm, nmos_maxW and pmos_maxW, held here to each finger
GATES_MOST = 100          # nmos_maxNG and pmos_maxNG, fingers of one PCell
RPPD_MOST = 1_000_000     # nm, rppd_maxL and rppd_maxW
CMIM_MOST = 1_000_000     # nm, cmim_maxLW

# The specification's area row: the bounding box of the whole block
BLOCK_AREA = 20_000       # um2
AREA_REASON = f"more than the {BLOCK_AREA:,} um2 that the whole block may take (area row)"


class ParameterTypeError(LayoutError, TypeError):
    """A parameter of the wrong type.

    It is a LayoutError as well, so that code that catches refused parameters
    catches this one too."""


class KitRuleError(LayoutError, PCellError):
    """A parameter that the kit's PCell would draw broken.

    It is a PCellError as well, so that code that catches the PCells'
    refusals catches this one too."""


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


def most(name, value, bound, why, unit="nm"):
    """Refuse a value over its bound."""
    if value > bound:
        unit = f" {unit}" if unit else ""
        raise LayoutError(f"{name} = {value}{unit} is over {bound}{unit}, {why}")
    return value


def gate(name, value):
    """Refuse a gate length off the gate pitch or outside the kit's range."""
    length(name, value, GATE_PITCH, GATE_REASON)
    if value < rule("Gat.a"):
        raise KitRuleError(
            f"{name} = {value} nm is under Gat.a1 ({rule('Gat.a')} nm), the shortest gate of the kit's MOS")
    return most(name, value, GATE_MOST, "the longest gate of the kit's MOS (nmos_maxL)")


def resistor(name, value):
    """Refuse an rppd width or length off the grid or outside the kit's range."""
    length(name, value)
    if value < RPPD_MIN:
        raise KitRuleError(f"{name} = {value} nm is under the rppd minimum of {RPPD_MIN} nm (Rppd.a)")
    return most(name, value, RPPD_MOST, "the largest rppd of the kit (rppd_maxL, rppd_maxW)")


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


def mos_finger(width_name, width, fingers_name, fingers):
    """Return the finger width of a MOS, refused unless the kit's PCell draws it whole."""
    size = finger(width_name, width, fingers_name, fingers)
    split = f"{width_name} = {width} nm over {fingers_name} = {fingers}"
    if size < rule("Act.a"):
        raise KitRuleError(f"{split} gives {size} nm fingers, under Act.a ({rule('Act.a')} nm)")
    if size < PCELL_MIN_FREE_FINGER and size % PCELL_FINGER_GRID:
        raise KitRuleError(
            f"{split}: a finger of {size / 1e3:g} um is under {PCELL_MIN_FREE_FINGER / 1e3:g} um"
            f" and no multiple of {PCELL_FINGER_GRID} nm, so the PCell draws it without contacts")
    if size > FINGER_MOST:
        raise LayoutError(
            f"{split} gives {size} nm fingers, over {FINGER_MOST} nm, the widest finger of the kit's MOS (nmos_maxW)")
    return size


def fits(subject, area):
    """Refuse devices whose area in nm2 alone exceeds the block's."""
    if area > BLOCK_AREA * 10**6:
        raise LayoutError(f"{subject} {area / 1e6:,g} um2, {AREA_REASON}")
