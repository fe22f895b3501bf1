"""Channel routing between rows of cells"""

from ..tech import layers
from ..tech.rules import GRID, rule
from .grid import LayoutError

WIDE = 5000          # a shape wider than this keeps Mn.f spacing
STEP = 50            # riser search step
JOG = 8000           # farthest sideways jog from a pin


def moved(box, offset):
    (x0, y0), (x1, y1) = box
    dx, dy = offset
    return (x0 + dx, y0 + dy), (x1 + dx, y1 + dy)


def _space(a, b):
    """Spacing that two shapes on one metal must keep."""
    def wide(box):
        (x0, y0), (x1, y1) = box
        return min(x1 - x0, y1 - y0)
    largest = max(wide(a), wide(b))
    if largest > WIDE:
        return rule("Mn.f")
    return rule("Mn.e") + 60 if largest > 390 else rule("Mn.b") + 40


def _apart(a, b, space):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax1 + space <= bx0 or bx1 + space <= ax0 or ay1 + space <= by0 or by1 + space <= ay0


class Placed:
    """A cell placed in a block, with the block's net on each of its ports."""

    def __init__(self, cell, xy, nets):
        self.cell = cell
        self.xy = xy
        self.nets = dict(nets)
        ports = {name for name, _, _ in cell.labels}
        unknown = set(self.nets) - ports
        if unknown:
            raise LayoutError(f"{cell.name} has no port {', '.join(sorted(unknown))}")

    def net(self, local):
        return self.nets.get(local, f"{self.cell.name}/{local}")

    def bbox(self):
        return moved(self.cell.bbox(), self.xy)

    def access(self, port):
        """Largest shape of a port's net on the metal of its label, in block coordinates."""
        metals = [metal for name, metal, _ in self.cell.labels if name == port]
        if not metals:
            raise LayoutError(f"{self.cell.name} has no port {port}")
        shapes = [shape for shape in _cell_shapes(self.cell, metals[0]) if shape[1] == port]
        box = max((shape[0] for shape in shapes), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        return metals[0], moved(box, self.xy)

    def shapes(self, layer):
        return [(moved(box, self.xy), self.net(net) if net else f"{self.cell.name}/?")
                for box, net in _cell_shapes(self.cell, layer)]


def _cell_shapes(cell, layer, offset=(0, 0), prefix=""):
    """Every shape of a cell on one layer, with the cell's own net names."""
    found = []
    for shape in cell.design.rects.values():
        if shape.layer[0] == layer:
            box = tuple(tuple(int(v) for v in corner) for corner in shape.xy)
            net = shape.netname and prefix + shape.netname
            found.append((moved(box, offset), net))
    number = layers.gds_layer(layer)
    for cellname, _, (x, y), drawn in cell.instances:
        for box in drawn.shapes.get(number, []):
            found.append((moved(box, (offset[0] + x, offset[1] + y)), None))
    if any(cell.mirrored):
        raise LayoutError(f"{cell.name} holds a mirrored cell, which the router does not follow")
    for sub, (x, y) in cell.subcells:
        found += _cell_shapes(sub, layer, (offset[0] + x, offset[1] + y), f"{prefix}{sub.name}/")
    return found


class Router:
    """Risers on one metal from pins to tracks on the metal below it, in channels between rows."""

    def __init__(self, cell, riser="Metal5", track="Metal4"):
        self.cell = cell
        self.riser_layer = riser
        self.track_layer = track
        self.shapes = {metal: [] for metal in layers.METALS}
        self.placed = []
        self.columns = {}

    # Cells and shapes

    def add(self, cell, xy, nets):
        placed = Placed(cell, xy, nets)
        self.cell.add_cell(cell, xy)
        for metal in layers.METALS:
            self.shapes[metal] += placed.shapes(metal)
        self.placed.append(placed)
        return placed

    def rect(self, layer, box, net):
        self.cell.rect(layer, box, net)
        if layer in self.shapes:
            self.shapes[layer].append((box, net))

    def via(self, via_layer, box, net):
        self.cell.via(via_layer, box, net)
        lower, upper = layers.VIAS[via_layer]
        for metal in (lower, upper):
            if metal in self.shapes:
                self.shapes[metal].append((box, net))

    def stack(self, box, lower, upper, net):
        low, high = layers.METALS.index(lower), layers.METALS.index(upper)
        for index in range(low, high):
            self.via(f"Via{index + 1}", box, net)

    def _try(self, net, metal, pad_x, x, pad_y, span, width, lowest, riser_index):
        """Draw the pad at pad_x and a riser at x, joined on the riser metal, if all of it is free."""
        if any(x != other and abs(x - other) < width + rule("Mn.e") + 60 for other in self.columns.get(net, ())):
            return False
        pad = ((pad_x - width // 2, pad_y[0]), (pad_x + width // 2, pad_y[1]))
        jog = ((min(pad_x, x) - width // 2, pad_y[0]), (max(pad_x, x) + width // 2, pad_y[1]))
        rise = ((x - width // 2, span[0]), (x + width // 2, span[1]))
        if not all(self.free(layers.METALS[index], pad, net) for index in range(lowest + 1, riser_index)):
            return False
        if not (self.free(self.riser_layer, rise, net) and self.free(self.riser_layer, jog, net)):
            return False
        if lowest < riser_index:
            self.stack(pad, metal, self.riser_layer, net)
        if pad_x != x:
            self.rect(self.riser_layer, jog, net)
        self.rect(self.riser_layer, rise, net)
        self.columns.setdefault(net, set()).add(x)
        return True

    def free(self, layer, box, net):
        return all(other == net or _apart(box, shape, _space(box, shape))
                   for shape, other in self.shapes[layer])

    # Risers

    def riser(self, net, metal, pin, target, width=600):
        """Draw a via stack on a pin and a riser from it to the span target, and return the riser's x."""
        (px0, py0), (px1, py1) = pin
        low, high = target
        up = low >= py1
        if not up and high > py0:
            raise LayoutError(f"the track of {net} at {target} overlaps its pin {pin}")
        height = min(py1 - py0, 1000)
        pad_y = (py1 - height, py1) if up else (py0, py0 + height)
        pad_y = (pad_y[0] // GRID * GRID, -(-pad_y[1] // GRID) * GRID)
        span = (pad_y[0], high) if up else (low, pad_y[1])
        lowest = layers.METALS.index(metal)
        riser_index = layers.METALS.index(self.riser_layer)
        centre = (px0 + px1) // 2 // GRID * GRID
        reach = (px1 - px0 - width) // 2
        if reach < 0:
            raise LayoutError(f"the pin of {net} at {pin} is narrower than a {width} nm riser")
        offsets = sorted(range(-(reach // STEP) * STEP, reach + 1, STEP), key=abs)
        for offset in offsets:
            x = centre + offset
            if self._try(net, metal, x, x, pad_y, span, width, lowest, riser_index):
                return x

        # Jog sideways on the riser metal from a pad in the pin's middle
        for distance in range(reach + STEP, reach + JOG + 1, STEP):
            for x in (centre - distance, centre + distance):
                if self._try(net, metal, centre, x, pad_y, span, width, lowest, riser_index):
                    return x
        column = (centre - width // 2, centre + width // 2)
        rise = ((column[0], span[0]), (column[1], span[1]))
        blocking = [(other, box) for box, other in self.shapes[self.riser_layer]
                    if other != net and not _apart(rise, box, _space(rise, box))]
        raise LayoutError(f"no free riser for {net} from its pin at {pin} to {target}"
                          + (f"; {blocking[0][0]} on {self.riser_layer} at {blocking[0][1]} is in the way" if blocking else ""))


def pack(spans, pitch, widths, gap):
    """Give each net a track bottom up from 0, sharing one where spans keep gap apart."""
    order = sorted(spans, key=lambda net: (spans[net][0], net))
    rows = []
    for net in order:
        left, right = spans[net]
        for row in rows:
            if widths.get(net, 0) == widths.get(row[0], 0) and all(
                    right + gap <= spans[other][0] or spans[other][1] + gap <= left for other in row):
                row.append(net)
                break
        else:
            rows.append([net])
    tracks, y = {}, 0
    for row in rows:
        width = max(widths.get(net, 0) for net in row) or pitch // 2
        for net in row:
            tracks[net] = (y, y + width)
        y += width + pitch // 2
    return tracks, y
