"""Grid API on a laygo2 design"""

import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect

from ..tech import layers, pcells
from ..tech.rules import GRID, rule, snap


class LayoutError(ValueError):
    """A shape that the generator cannot draw legally."""


def placement_grid(name, pitch_x, pitch_y):
    """Return a laygo2 placement grid of the device pitch, on the 5 nm grid."""
    if pitch_x % GRID or pitch_y % GRID:
        raise LayoutError(f"placement pitch {pitch_x} by {pitch_y} nm is off the {GRID} nm grid")
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[0]))


def row_grid(name, columns, pitch_x, pitch_y):
    """Return a laygo2 placement grid whose x points are the given column origins, on the 5 nm grid."""
    if any(value % GRID for value in list(columns) + [pitch_x, pitch_y]):
        raise LayoutError(f"columns {columns} or pitch {pitch_x} by {pitch_y} nm are off the {GRID} nm grid")
    if list(columns) != sorted(set(columns)) or columns[0] != 0:
        raise LayoutError(f"columns {columns} do not rise from 0")
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, columns[-1] + pitch_x], elements=list(columns)),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[0]))


class Cell:
    """One generated cell: a laygo2 design plus the PCell parameters it places."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname="okelay")
        self.instances = []
        self.instance_names = []
        self.subcells = []
        self.mirrored = []
        self.labels = []
        self.texts = []
        self._count = 0

    def _name(self, prefix):
        self._count += 1
        return f"{prefix}{self._count}"

    # Placement

    def place(self, cellname, params, grid, mn, name=None):
        """Place a kit PCell with its origin on a grid point."""
        template = pcells.template(cellname)
        instance = template.generate(name=name or self._name("_inst"), params=params)
        self.design.place(instance, grid, mn)
        drawn = pcells.draw(cellname, params)
        self.instances.append((cellname, dict(params), tuple(int(v) for v in instance.xy), drawn))
        self.instance_names.append(instance.name)
        return tuple(int(v) for v in instance.xy), drawn

    def place_at(self, cellname, params, xy, name=None):
        """Place a kit PCell with its origin at a point on the 5 nm grid."""
        x, y = xy
        if x % GRID or y % GRID:
            raise LayoutError(f"{cellname} at {xy} is off the {GRID} nm grid")
        grid = placement_grid("at", GRID, GRID)
        return self.place(cellname, params, grid, [x // GRID, y // GRID], name=name)

    def merge(self, cell, xy, prefix=""):
        """Copy another generated cell's shapes and devices into this one at an offset.

        Its pins and labels become labels here, so that its inner nets keep
        their names after extraction, which only reads the top cell's text.
        Unnamed devices take the prefix, so that two merged cells never
        write the same instance name."""
        dx, dy = xy
        if dx % GRID or dy % GRID:
            raise LayoutError(f"{cell.name} merged at {xy} is off the {GRID} nm grid")
        if cell.subcells:
            raise LayoutError(f"{cell.name} holds cells of its own, which merge does not copy")
        for shape in cell.design.rects.values():
            (x0, y0), (x1, y1) = ((int(value) for value in corner) for corner in shape.xy)
            self.rect(shape.layer[0], ((x0 + dx, y0 + dy), (x1 + dx, y1 + dy)), shape.netname)
        for (cellname, params, (x, y), _), name in zip(cell.instances, cell.instance_names):
            if name.startswith("_inst"):
                name = f"{prefix}{name}"
            self.place_at(cellname, params, (x + dx, y + dy), name=name)
        for name, metal, ((x0, y0), (x1, y1)) in cell.labels + cell.texts:
            self.texts.append((name, metal, ((x0 + dx, y0 + dy), (x1 + dx, y1 + dy))))

    def add_cell(self, cell, xy, mirror=False):
        """Place another generated cell, mirrored about its x axis (y to -y) when asked."""
        self.subcells.append((cell, tuple(xy)))
        self.mirrored.append(bool(mirror))

    # Shapes

    def rect(self, layer, box, net=None):
        """Draw a rectangle on a drawing layer."""
        (x0, y0), (x1, y1) = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle {box}")
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{layer} rectangle {box} is off the {GRID} nm grid")
        shape = Rect(xy=np.array(box), layer=[layer, "drawing"], name=self._name("_rect"), netname=net)
        self.design.append(shape)
        return shape

    def via(self, via_layer, box, net=None):
        """Fill a box with a via array and cover it on both metals."""
        lower, upper = layers.VIAS[via_layer]
        base = self._base(via_layer)
        size = rule(f"{base}.a")
        enclosure = rule("TV1.d" if base == "TV1" else f"{base}.c1")
        (x0, y0), (x1, y1) = box
        columns, rows = self._fit(x1 - x0 - 2 * enclosure, size, via_layer, None), None
        rows = self._fit(y1 - y0 - 2 * enclosure, size, via_layer, None)
        space = self._space(via_layer, columns, rows)
        columns = self._fit(x1 - x0 - 2 * enclosure, size, via_layer, space)
        rows = self._fit(y1 - y0 - 2 * enclosure, size, via_layer, space)
        if columns < 1 or rows < 1:
            raise LayoutError(f"{via_layer} does not fit in {box}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = x0 + snap((x1 - x0 - width) / 2 - GRID / 2)
        bottom = y0 + snap((y1 - y0 - height) / 2 - GRID / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(via_layer, ((x, y), (x + size, y + size)), net)
        self.rect(lower, box, net)
        self.rect(upper, box, net)
        return columns * rows

    def stack(self, box, lower, upper, net=None):
        """Stack via arrays in one box from one metal up to another."""
        low, high = layers.METALS.index(lower), layers.METALS.index(upper)
        if high <= low:
            raise LayoutError(f"no via stack from {lower} up to {upper}")
        for index in range(low, high):
            self.via(f"Via{index + 1}", box, net)

    @staticmethod
    def _base(via_layer):
        return {"Via1": "V1", "TopVia1": "TV1"}.get(via_layer, "Vn")

    @classmethod
    def _space(cls, via_layer, columns, rows):
        base = cls._base(via_layer)
        if columns > 3 and rows > 3 and base != "TV1":
            return rule(f"{base}.b1")
        return rule(f"{base}.b")

    @classmethod
    def _fit(cls, length, size, via_layer, space):
        space = space or rule(f"{cls._base(via_layer)}.b")
        return max(0, math.floor((length + space) / (size + space)))

    def pin(self, name, metal, box):
        """Label a port on metal, with a pin shape and text."""
        shape = Pin(xy=np.array(box), layer=[metal, "pin"], netname=name, name=name)
        self.design.append(shape)
        self.rect(metal, box, name)
        self.labels.append((name, metal, box))
        return shape

    def label(self, name, metal, box):
        """Name a net with text on its metal, without making it a port."""
        self.rect(metal, box, name)
        self.texts.append((name, metal, box))

    # Queries

    def bbox(self):
        """Bounding box of every shape, instance and subcell, in nm."""
        boxes = []
        for shape in self.design.rects.values():
            boxes.append(np.array(shape.xy))
        for _, _, (x, y), drawn in self.instances:
            (a, b), (c, d) = drawn.bbox
            boxes.append(np.array([[a + x, b + y], [c + x, d + y]]))
        for (cell, (x, y)), mirror in zip(self.subcells, self.mirrored):
            (a, b), (c, d) = cell.bbox()
            if mirror:
                b, d = -d, -b
            boxes.append(np.array([[a + x, b + y], [c + x, d + y]]))
        if not boxes:
            raise LayoutError(f"cell {self.name} is empty")
        stack = np.array(boxes)
        return (tuple(int(v) for v in stack[:, 0, :].min(axis=0)),
                tuple(int(v) for v in stack[:, 1, :].max(axis=0)))
