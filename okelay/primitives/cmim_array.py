"""MIM capacitor array"""

from dataclasses import dataclass

from ..layout.grid import Cell, LayoutError
from ..rules.needs import Needs
from ..tech import pcells
from ..tech.layers import gds_layer
from ..tech.rules import GRID, rule, snap
from . import checks

MIM_MIN_AREA = 1.3        # um2, MIM.f
MIM_MAX_AREA = 5625.0     # um2, MIM.g

LEAD = 2000        # top plate lead width
ROWS = 4
UPPER, LOWER = 2, 1


@dataclass(frozen=True)
class CapArrayParams:
    """Signal unit count and the size of one unit, in nm.

    The default arrangement holds groups of 2 x 2 units in a ring of dummies.
    An interleaved array has two rows and no dummy: half the units form net A
    and half net B, about one centroid, and every unit leads straight out of
    its row.

    The array never draws a tap ring, because its plates lie on Metal5 and
    TopMetal1 and no device of it touches the substrate. It takes ring=False
    like the other primitives, so that a block can pass it to each of them
    alike, and is drawn the same at either setting. It needs nothing from the
    block's ring."""

    units: int = 4
    width: int = 6500
    length: int = 6500
    interleaved: bool = False
    ring: bool = True

    def __post_init__(self):
        checks.integer("units", self.units)
        checks.flag("interleaved", self.interleaved)
        checks.flag("ring", self.ring)
        checks.length("width", self.width)
        checks.length("length", self.length)
        if self.units < 4 or self.units % 4:
            arrangement = ("two rows of an even number of units each, half of each row on one net"
                           if self.interleaved else
                           "groups of 2 x 2, the only arrangement in which every unit leads straight out of the array")
            raise LayoutError(f"units = {self.units} do not split into {arrangement}")
        for name, value in (("width", self.width), ("length", self.length)):
            if value < rule("MIM.a"):
                raise LayoutError(
                    f"unit {name} {value / 1e3:g} um is under the cmim PCell's minimum"
                    f" of {rule('MIM.a') / 1e3:g} um")
            if value % GRID:
                raise LayoutError(f"unit {name} {value} nm is off the {GRID} nm grid")
            checks.most(name, value, checks.CMIM_MOST, "the longest side of the kit's cmim (cmim_maxLW)")
        area = self.width * self.length / 1e6
        if not MIM_MIN_AREA <= area <= MIM_MAX_AREA:
            raise LayoutError(f"unit area {area:g} um2 is outside {MIM_MIN_AREA:g} to {MIM_MAX_AREA:g} um2 (MIM.f, MIM.g)")
        count = self.columns * self.rows
        checks.fits(f"width = {self.width} nm and length = {self.length} nm give {count} units"
                    " (dummies included) a MIM area of", count * self.width * self.length)
        unit_shapes(self)

    @property
    def groups(self):
        return self.units // 4

    @property
    def rows(self):
        return 2 if self.interleaved else ROWS

    @property
    def columns(self):
        return self.units // 2 if self.interleaved else 3 * self.groups + 1

    @property
    def dummies(self):
        return self.columns * self.rows - self.units

    def required_dummies(self):
        """Names of the dummy units that the array must hold."""
        return [f"C{column}_{row}" for (column, row), port in sorted(floorplan(self).items()) if port is None]

    def unit_params(self):
        return {"w": pcells.um(self.width), "l": pcells.um(self.length)}


def needs(name, params):
    """What the layout rule check asks of the array, which needs no tap ring."""
    return {name: Needs(params.required_dummies())}


def ports(params):
    return [f"T{number}" for number in range(1, params.units + 1)] + ["B"]


def unit_shapes(params):
    """MIM and top plate of one unit, refused where mirrored units would differ."""
    drawn = pcells.draw("cmim", params.unit_params())
    (mim,) = drawn.shapes[gds_layer("MIM")]
    (plate,) = drawn.shapes[gds_layer("TopMetal1")]
    vias = drawn.shapes[gds_layer("Vmim")]
    (mx0, my0), (mx1, my1) = mim
    (px0, py0), (px1, py1) = plate
    if min(px1 - px0, py1 - py0) < rule("TM1.a"):
        raise LayoutError(
            f"the cmim PCell draws a {(px1 - px0) / 1e3:g} by {(py1 - py0) / 1e3:g} um top plate"
            f" for {params.unit_params()}, under TM1.a (1.64 um)")

    # Refuse an off-centre plate, because the leads mirror each unit
    via_x0 = min(box[0][0] for box in vias)
    via_x1 = max(box[1][0] for box in vias)
    via_y0 = min(box[0][1] for box in vias)
    via_y1 = max(box[1][1] for box in vias)
    if (px0 - mx0 != mx1 - px1 or py0 - my0 != my1 - py1
            or via_x0 - mx0 != mx1 - via_x1 or via_y0 - my0 != my1 - via_y1):
        raise LayoutError(
            f"the cmim PCell draws the top plate off the centre of the MIM for {params.unit_params()},"
            " so mirrored units would differ")
    return mim, plate


SMALL = CapArrayParams(units=4, width=6500, length=6500)
LARGE = CapArrayParams(units=8, width=6500, length=6500)


def floorplan(params):
    """Port of every unit position, None for a dummy, keyed by (column, row)."""
    plan = {}
    number = 1
    if params.interleaved:
        for row in (1, 0):
            for column in range(params.columns):
                plan[(column, row)] = f"T{number}"
                number += 1
        return plan
    for row in (UPPER, LOWER):
        for column in range(params.columns):
            if column % 3:
                plan[(column, row)] = f"T{number}"
                number += 1
    for column in range(params.columns):
        for row in range(ROWS):
            plan.setdefault((column, row), None)
    return plan


def interleave(params):
    """Net (A or B) of every port of an interleaved array.

    The lower row holds A on its left half and B on its right, the upper row
    the reverse, so both nets share the array's centre and each has one corner
    unit in every row."""
    if not params.interleaved:
        raise LayoutError("only an interleaved array splits its units into two nets")
    half = params.columns // 2
    return {port: "AB"[(column < half) == (row == 1)] for (column, row), port in floorplan(params).items()}


def netlist(name, params):
    """SPICE subcircuit of the array, from the same parameters as the layout."""
    unit = params.unit_params()
    size = f"w={unit['w']} l={unit['l']}"
    lines = [f"* {name}: generated by okelay.primitives.cmim_array",
             f".subckt {name} {' '.join(ports(params))}"]
    for number in range(1, params.units + 1):
        lines.append(f"XC{number} T{number} B cap_cmim {size}")
    for number in range(1, params.dummies + 1):
        lines.append(f"XD{number} B B cap_cmim {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _spacing(params):
    """Narrow gaps, channel gap and lead offsets between MIM edges, each narrow gap and offset as (x, y)."""
    mim, plate = unit_shapes(params)

    # Space x and y apart. The PCell fits its vias along each side on its
    # own, so a unit that is not square has a plate inset that differs
    # between x and y.
    insets = (plate[0][0] - mim[0][0], plate[0][1] - mim[0][1])
    narrow = tuple(snap(max(rule("MIM.b"), rule("TM1.b") - 2 * inset)) for inset in insets)
    offset = tuple(snap(max(rule("MIM.e"), rule("TM1.b") - inset)) for inset in insets)
    channel = 2 * offset[0] + 2 * LEAD + rule("TM1.b")
    return narrow, channel, offset


def layout(name, params):
    """Draw the array: groups of 2 x 2 signal units in a ring of shorted dummies, or two interleaved rows."""
    if params.interleaved:
        return _interleaved_layout(name, params)
    cell = Cell(name)
    unit = params.unit_params()
    mim, plate = unit_shapes(params)
    narrow, channel, offset = _spacing(params)
    width, length = params.width, params.length

    # Place units, with a lead channel inside each group
    xs = [0]
    for column in range(params.columns - 1):
        xs.append(xs[-1] + width + (channel if column % 3 == 1 else narrow[0]))
    ys = [row * (length + narrow[1]) for row in range(ROWS)]
    for column, x in enumerate(xs):
        for row, y in enumerate(ys):
            cell.place_at("cmim", unit, (x, y), name=f"C{column}_{row}")

    def box(shape, column, row):
        (x0, y0), (x1, y1) = shape
        return x0 + xs[column], y0 + ys[row], x1 + xs[column], y1 + ys[row]

    # Leave a band above and below the array for the dummy TopVia1 rows
    edge = rule("MIM.e") + rule("TV1.a") + rule("TV1.d")
    top = ys[-1] + length + edge
    bottom = -edge

    # Widen each top plate to its lead and run the lead straight out
    for (column, row), port in floorplan(params).items():
        if port is None:
            continue
        mx0, _, mx1, _ = box(mim, column, row)
        px0, py0, px1, py1 = box(plate, column, row)
        if column % 3 == 1:
            lead = (mx1 + offset[0], mx1 + offset[0] + LEAD)
            cell.rect("TopMetal1", ((px0, py0), (lead[1], py1)), port)
        else:
            lead = (mx0 - offset[0] - LEAD, mx0 - offset[0])
            cell.rect("TopMetal1", ((lead[0], py0), (px1, py1)), port)
        if row == UPPER:
            cell.rect("TopMetal1", ((lead[0], py0), (lead[1], top)), port)
            cell.pin(port, "TopMetal1", ((lead[0], top - LEAD), (lead[1], top)))
        else:
            cell.rect("TopMetal1", ((lead[0], bottom), (lead[1], py1)), port)
            cell.pin(port, "TopMetal1", ((lead[0], bottom), (lead[1], bottom + LEAD)))

    # Join dummy top plates to the edge bands
    for column in range(params.columns):
        px0, _, px1, lowest = box(plate, column, 0)
        _, highest, _, _ = box(plate, column, ROWS - 1)
        if column % 3 == 0:
            cell.rect("TopMetal1", ((px0, bottom), (px1, top)), "B")
        else:
            cell.rect("TopMetal1", ((px0, bottom), (px1, lowest)), "B")
            cell.rect("TopMetal1", ((px0, highest), (px1, top)), "B")
        _top_via_row(cell, px0, px1, ys[-1] + length + rule("MIM.e"))
        _top_via_row(cell, px0, px1, -rule("MIM.e") - rule("TV1.a"))

    # Join all bottom plates on one Metal5 sheet
    left = xs[0] + mim[0][0] - rule("MIM.c")
    right = xs[-1] + mim[1][0] + rule("MIM.c")
    cell.rect("Metal5", ((left, bottom), (right, top)), "B")
    middle = snap((bottom + top) // 2)
    cell.pin("B", "Metal5", ((left, middle - LEAD // 2), (left + rule("MIM.c"), middle + LEAD // 2)))
    return cell


def _interleaved_layout(name, params):
    """Draw two rows of units, each with a lead straight out of its row."""
    cell = Cell(name)
    unit = params.unit_params()
    mim, plate = unit_shapes(params)
    narrow, _, offset = _spacing(params)
    pitch_x, pitch_y = params.width + narrow[0], params.length + narrow[1]

    # Place units
    for column in range(params.columns):
        for row in range(params.rows):
            cell.place_at("cmim", unit, (column * pitch_x, row * pitch_y), name=f"C{column}_{row}")

    # Run every lead out of its row, centred on its unit, and end it where a
    # bar across the lead ends keeps clear of every MIM and top plate
    top = pitch_y + mim[1][1] + offset[1] + LEAD
    bottom = mim[0][1] - offset[1] - LEAD
    for (column, row), port in floorplan(params).items():
        x, y = column * pitch_x, row * pitch_y
        centre = snap(x + (plate[0][0] + plate[1][0]) // 2 - LEAD // 2)
        lead = (centre, centre + LEAD)
        if row:
            cell.rect("TopMetal1", ((lead[0], y + plate[0][1]), (lead[1], top)), port)
            cell.pin(port, "TopMetal1", ((lead[0], top - LEAD), (lead[1], top)))
        else:
            cell.rect("TopMetal1", ((lead[0], bottom), (lead[1], y + plate[1][1])), port)
            cell.pin(port, "TopMetal1", ((lead[0], bottom), (lead[1], bottom + LEAD)))

    # Join all bottom plates on one Metal5 sheet
    left = mim[0][0] - rule("MIM.c")
    right = (params.columns - 1) * pitch_x + mim[1][0] + rule("MIM.c")
    low = mim[0][1] - rule("MIM.c")
    high = pitch_y + mim[1][1] + rule("MIM.c")
    cell.rect("Metal5", ((left, low), (right, high)), "B")
    middle = snap((low + high) // 2)
    cell.pin("B", "Metal5", ((left, middle - LEAD // 2), (left + rule("MIM.c"), middle + LEAD // 2)))
    return cell


def _top_via_row(cell, x0, x1, y):
    """Draw a row of TopVia1 from Metal5 to a dummy's TopMetal1, centred between x0 and x1."""
    size, space = rule("TV1.a"), rule("TV1.b")
    room = x1 - x0 - 2 * rule("TV1.d")
    count = (room + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no TopVia1 fits across a {x1 - x0} nm dummy plate")
    span = count * size + (count - 1) * space
    start = x0 + (x1 - x0 - span) // 2 // GRID * GRID
    for index in range(count):
        x = start + index * (size + space)
        cell.rect("TopVia1", ((x, y), (x + size, y + size)), "B")
