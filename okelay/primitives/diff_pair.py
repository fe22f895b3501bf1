"""Differential pair"""

from dataclasses import dataclass

from ..layout.grid import Cell, LayoutError, placement_grid
from ..rules.needs import Needs
from ..tech import pcells
from ..tech.layers import gds_layer
from ..tech.rules import GRID, rule
from . import checks
from .mos import gate_strap, strips as unit_strips
from .rings import TIE_LOOP, contact_gap, metal_box, ptap_ring, tie_loop

UNITS = 4   # per side

# Unit order along the row. Mirroring the row about its axis turns every A
# unit into a B unit, and both sides have their centroid on the axis.
ORDER = "ABBABAAB"

KINDS = {
    "nmos": ("sg13_lv_nmos", "VSS"),
    "pmos": ("sg13_lv_pmos", "VDD"),
}
OTHER_SIDE = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}

GAP = 800             # between unit active areas, keeps pmos pSD apart (pSD.b)
BUS_MARGIN = 60
BUS_SPACE = 220
VIA1_BOX = 290        # one Via1 with its endcap enclosure
STUB_MARGIN = 160
DRAIN_COLUMN = 400
METAL3_MIN_AREA = 144000   # nm2, M3.d
TRUNK_CLEARANCE = 400
TRUNK_SPACE = 400
DRAIN_TRUNK = 1000
GATE_TRUNK = 600
RING_CLEARANCE = 1000
PTAP_RING = 780
NTAP_RING = 1000      # an ntap1 narrower than NBL.a fails DRC
NWELL_OVER_NTAP = 240


def buses(height):
    """Metal2 bus spans over the lower and upper part of the fingers."""
    top = (height - BUS_SPACE) // 2 // GRID * GRID
    return (BUS_MARGIN, top), (height - top, height - BUS_MARGIN)


@dataclass(frozen=True)
class DiffPairParams:
    """Width and fingers of each side, in nm. Each side is drawn as four units.

    With ring=False the pair is drawn for a block that rings several cells at
    once. It draws no tap ring, and its dummies are tied to a closed Metal1
    loop around the row, which carries the body pin (VSS or VDD) on its lower
    side. A pmos pair also draws one NWell over its units. The block must
    supply the ring and the strap from it to the loop:

    - nmos: a closed ptap ring around the pair, strapped to the loop on Metal1.
    - pmos: a closed ntap ring around the pair, strapped to the loop, and an
      NWell that joins the pair's own NWell to the ring's, so that the well
      and the ring are one (the pair's NWell alone is not tied to VDD).

    The netlist keeps the body as a port, with every device's bulk on it,
    because the block's ring joins the substrate or well to the loop."""

    width: int = 8000
    length: int = 350
    fingers: int = 8
    dummies: int = 1
    kind: str = "nmos"
    ring: bool = True

    def __post_init__(self):
        checks.integer("fingers", self.fingers)
        checks.integer("dummies", self.dummies)
        checks.flag("ring", self.ring)
        checks.length("width", self.width)
        checks.gate("length", self.length)
        checks.most("width", self.width, UNITS * checks.GATES_MOST * checks.FINGER_MOST,
                    f"the most that {UNITS} units of the kit's largest MOS hold"
                    f" ({checks.GATES_MOST} fingers of {checks.FINGER_MOST // 1000} um, nmos_maxNG and nmos_maxW)")
        if not isinstance(self.kind, str):
            raise checks.ParameterTypeError(f"kind = {self.kind!r} is of type {type(self.kind).__name__}, not a string")
        if self.kind not in KINDS:
            raise LayoutError(f"kind {self.kind!r} is neither nmos nor pmos")
        if self.fingers < 2 * UNITS or self.fingers % (2 * UNITS):
            raise LayoutError(
                f"fingers = {self.fingers} per side do not split into {UNITS} units of an even finger count"
                " (two or more), which the mirrored row needs")
        checks.most("fingers", self.fingers, UNITS * checks.GATES_MOST,
                    f"{UNITS} units of the kit's largest finger count (nmos_maxNG = {checks.GATES_MOST})",
                    unit="per side")
        checks.mos_finger("width", self.width, "fingers", self.fingers)
        if self.dummies < 1:
            raise LayoutError(f"dummies = {self.dummies}: every row needs a dummy column at each end")
        count = len(ORDER) + 2 * self.dummies
        checks.fits(f"width = {self.width} nm and length = {self.length} nm give {count} units"
                    " (dummies included) a gate area of", count * self.width // UNITS * self.length)
        pcells.check_mos(self.unit_params())
        low, _ = buses(self.finger_width)
        if low[1] - low[0] < VIA1_BOX:
            raise LayoutError(
                f"width = {self.width} nm over fingers = {self.fingers} gives {self.finger_width} nm fingers,"
                " which leave no room for a source and a drain bus")

        # Refuse a unit too narrow for the Metal3 pad of its source stack
        drawn = pcells.draw(self.kind, self.unit_params())
        active = max(drawn.shapes[(1, 0)], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        unit_width = active[1][0]
        _, source_bus = buses(self.finger_width)
        pad = (unit_width - 2 * STUB_MARGIN - DRAIN_COLUMN - rule("Mn.e")) * (source_bus[1] - source_bus[0])
        if pad < METAL3_MIN_AREA:
            raise LayoutError(
                f"length = {self.length} nm and width = {self.width} nm over fingers = {self.fingers} leave"
                f" a source pad of {pad / 1e6:g} um2 on Metal3, under M3.d ({METAL3_MIN_AREA / 1e6:g} um2)")

    @property
    def finger_width(self):
        return self.width // self.fingers

    @property
    def model(self):
        return KINDS[self.kind][0]

    @property
    def body(self):
        return KINDS[self.kind][1]

    def unit_params(self):
        return {"w": pcells.um(self.width // UNITS), "l": pcells.um(self.length),
                "ng": self.fingers // UNITS}

    def required_dummies(self):
        """Names of the dummy units that the row must hold, left end first."""
        count = len(ORDER) + 2 * self.dummies
        return [f"U{column}" for column in list(range(self.dummies)) + list(range(count - self.dummies, count))]


SMALL = DiffPairParams()
LARGE = DiffPairParams(width=16000, fingers=16)


def needs(name, params):
    """What the layout rule check asks of the pair, whose ring a ring-less pair leaves to the block."""
    kind = "ptap" if params.kind == "nmos" else "ntap"
    if not params.ring:
        return {name: Needs(params.required_dummies(), enclosed_by=kind)}
    return {name: Needs(params.required_dummies(), kind)}


def ports(params):
    return ["DA", "DB", "GA", "GB", "S", params.body]


def netlist(name, params):
    """SPICE subcircuit of the pair, from the same parameters as the layout."""
    unit = params.unit_params()
    size = f"w={unit['w']} l={unit['l']} ng={unit['ng']}"
    body = params.body
    lines = [f"* {name}: generated by okelay.primitives.diff_pair"]
    if not params.ring:
        lines.append(f"* no tap ring: {body} reaches the {'substrate' if params.kind == 'nmos' else 'NWell'}"
                     " through the ring of the cell above")
    lines.append(f".subckt {name} {' '.join(ports(params))}")
    for position, side in enumerate(ORDER):
        lines.append(f"X{side}_{position} D{side} G{side} S {body} {params.model} {size}")
    for index in range(2 * params.dummies):
        lines.append(f"XD{index} {body} {body} {body} {body} {params.model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _draw_side_a(half, params, drawn, units, dummies, unit_width, height):
    """Draw side A and the ties of the left dummies. Side B is their point image."""
    strips, _ = unit_strips(drawn)
    drain_bus, source_bus = buses(height)
    drain_trunk = (height + 610 + TRUNK_CLEARANCE, height + 610 + TRUNK_CLEARANCE + DRAIN_TRUNK)
    gate_trunk = (drain_trunk[1] + TRUNK_SPACE, drain_trunk[1] + TRUNK_SPACE + GATE_TRUNK)
    strap = (height + 290, height + 580)
    drain_spans, gate_spans = [], []

    for x in units:
        near = (x + STUB_MARGIN, x + STUB_MARGIN + DRAIN_COLUMN)
        far = (near[1] + rule("Mn.e"), x + unit_width - STUB_MARGIN)

        # Strap sources on the upper bus and drains on the lower
        for number, ((a, _), (b, _)) in enumerate(strips):
            centre = x + (a + b) // 2
            net, bus = ("S", source_bus) if number % 2 == 0 else ("DA", drain_bus)
            half.via("Via1", ((centre - VIA1_BOX // 2, bus[0]), (centre + VIA1_BOX // 2, bus[1])), net)
        half.rect("Metal2", ((x, source_bus[0]), (x + unit_width, source_bus[1])), "S")
        half.rect("Metal2", ((x, drain_bus[0]), (x + unit_width, drain_bus[1])), "DA")

        # Stack the source bus up to the Metal4 plate
        half.via("Via2", ((far[0], source_bus[0]), (far[1], source_bus[1])), "S")
        half.via("Via3", ((far[0], source_bus[0]), (far[1], source_bus[1])), "S")

        # Run the drain column up to its trunk
        half.via("Via2", ((near[0], drain_bus[0]), (near[1], drain_bus[1])), "DA")
        half.rect("Metal3", ((near[0], drain_bus[0]), (near[1], drain_trunk[1])), "DA")
        half.via("Via3", ((near[0], drain_trunk[0]), (near[1], drain_trunk[1])), "DA")
        drain_spans += list(near)

        # Strap the gates and take them up to their trunk
        bar_left, bar_right = gate_strap(half, x, drawn, height, "GA")
        half.via("Via1", ((bar_left, strap[0]), (bar_right, strap[1])), "GA")
        half.rect("Metal2", ((min(bar_left, far[0]), strap[0]), (max(bar_right, far[1]), strap[1])), "GA")
        half.via("Via2", ((far[0], strap[0]), (far[1], strap[1])), "GA")
        half.rect("Metal3", ((far[0], strap[0]), (far[1], gate_trunk[1])), "GA")
        half.via("Via3", ((far[0], gate_trunk[0]), (far[1], gate_trunk[1])), "GA")
        gate_spans += list(far)

    # Draw the trunks
    trunks = {"DA": ((min(drain_spans), drain_trunk[0]), (max(drain_spans), drain_trunk[1])),
              "GA": ((min(gate_spans), gate_trunk[0]), (max(gate_spans), gate_trunk[1]))}
    for net, box in trunks.items():
        half.rect("Metal4", box, net)

    # Tie the dummies through a Metal1 comb below and their gate strap above
    body = params.body
    for x in dummies:
        for (a, _), (b, _) in strips:
            half.rect("Metal1", ((x + a, -400), (x + b, 0)), body)
        half.rect("Metal1", ((x + strips[0][0][0], -690), (x + strips[-1][1][0], -400)), body)
        half.rect("Metal1", ((x + strips[0][0][0], height), (x + strips[0][1][0], height + 290)), body)
        gate_strap(half, x, drawn, height, body, reach_strip=True)
    return trunks


class _Image:
    """Point reflection through the centre of the row."""

    def __init__(self, twice_x, twice_y):
        self.twice_x = twice_x
        self.twice_y = twice_y

    def __call__(self, box):
        (x0, y0), (x1, y1) = box
        return (self.twice_x - x1, self.twice_y - y1), (self.twice_x - x0, self.twice_y - y0)

    def both(self, cell, layer, box, net):
        cell.rect(layer, box, net)
        cell.rect(layer, self(box), OTHER_SIDE.get(net, net))

    def centred(self, width):
        """A span of about width, centred on the axis and on the grid."""
        left = (self.twice_x // 2 - width // 2) // GRID * GRID
        return left, self.twice_x - left


def _ntap_room(width, side):
    """Clearance to add above and below the row so that the ntap ring's corner contacts keep Cnt.b.

    The ntap1 PCell centres its contacts along each side strip, and at some
    side lengths the end contacts come too close to those of the strips across
    the corners. Growing the ring by a grid step or two at both ends moves
    them apart and keeps it symmetric about the row."""
    extra = 0
    while contact_gap("ntap1", NTAP_RING, (width + 2 * NTAP_RING, side + 2 * extra)) < rule("Cnt.b"):
        extra += GRID
    return extra


def _ntap_ring(cell, inner, body):
    """Draw a closed ntap ring of kit ntap1 strips in one NWell around an inner box."""
    width = NTAP_RING
    (x0, y0), (x1, y1) = inner
    outer = ((x0 - width, y0 - width), (x1 + width, y1 + width))
    (ox0, oy0), (ox1, oy1) = outer
    span, side, ring = pcells.um(ox1 - ox0), pcells.um(y1 - y0), pcells.um(width)
    cell.place_at("ntap1", {"w": span, "l": ring}, (ox0, oy0), name="TB")
    cell.place_at("ntap1", {"w": span, "l": ring}, (ox0, y1), name="TT")
    cell.place_at("ntap1", {"w": ring, "l": side}, (ox0, y0), name="TL")
    cell.place_at("ntap1", {"w": ring, "l": side}, (x1, y0), name="TR")
    well = NWELL_OVER_NTAP
    cell.rect("NWell", ((ox0 - well, oy0 - well), (ox1 + well, oy1 + well)), body)

    # Close the ring on Metal1 over the corners, flush with the ntap1 Metal1
    inset = 80
    cell.rect("Metal1", ((ox0 + inset, oy0 + inset), (ox1 - inset, oy0 + width - inset)), body)
    cell.rect("Metal1", ((ox0 + inset, oy1 - width + inset), (ox1 - inset, oy1 - inset)), body)
    cell.rect("Metal1", ((ox0 + inset, oy0 + inset), (ox0 + width - inset, oy1 - inset)), body)
    cell.rect("Metal1", ((ox1 - width + inset, oy0 + inset), (ox1 - inset, oy1 - inset)), body)
    return outer


def _tie_loop(cell, params, drawn, origins, image):
    """Tie the dummies of a ring-less pair to a Metal1 loop around the row, in one NWell for pmos."""
    body = params.body

    # Cover the pmos units with one NWell
    if params.kind == "pmos":
        (wx0, wy0), (wx1, wy1) = drawn.shapes[gds_layer("NWell")][0]
        cell.rect("NWell", ((origins[0] + wx0, wy0), (origins[-1] + wx1, wy1)), body)

    # Loop the row at Metal1 space, so that it is point symmetric like the row
    (mx0, my0), (mx1, my1) = metal_box(cell)
    space = rule("M1.b")
    loop = tie_loop(cell, ((mx0 - space, my0 - space), (mx1 + space, my1 + space)), body)

    # Run the dummies' comb out to the loop
    strips, _ = unit_strips(drawn)
    reach = origins[params.dummies - 1] + strips[-1][1][0]
    image.both(cell, "Metal1", ((loop[0][0], -690), (reach, -400)), body)
    middle = (loop[0][0] + loop[1][0]) // 2 // GRID * GRID
    cell.pin(body, "Metal1", ((middle - 500, loop[0][1]), (middle + 500, loop[0][1] + TIE_LOOP)))


def layout(name, params):
    """Draw the pair: one row of units with dummies, side B the point image of side A, in a tap ring or a tie loop."""
    cell = Cell(name)
    unit = params.unit_params()
    drawn = pcells.draw(params.kind, unit)
    active = max(drawn.shapes[(1, 0)], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    (_, _), (unit_width, height) = active
    grid = placement_grid(f"{name}_units", unit_width + GAP, height)
    count = len(ORDER) + 2 * params.dummies

    # Place units and dummies
    origins = []
    for column in range(count):
        origin, _ = cell.place(params.kind, unit, grid, [column, 0], name=f"U{column}")
        origins.append(origin[0])
    image = _Image(origins[0] + origins[-1] + unit_width, height)
    units = origins[params.dummies:len(origins) - params.dummies]
    side_a = [x for x, side in zip(units, ORDER) if side == "A"]
    left_dummies = origins[:params.dummies]

    # Draw side A apart, then copy it and its image into the cell
    half = Cell(f"{name}_half")
    trunks = _draw_side_a(half, params, drawn, side_a, left_dummies, unit_width, height)
    for shape in half.design.rects.values():
        box = tuple(tuple(int(value) for value in corner) for corner in shape.xy)
        image.both(cell, shape.layer[0], box, shape.netname)

    # Join the source stacks of both sides on a Metal4 plate
    drain_bus, source_bus = buses(height)
    pads = [(int(shape.xy[0][0]), int(shape.xy[1][0])) for shape in half.design.rects.values()
            if shape.layer[0] == "Metal4" and shape.netname == "S"]
    plate_left = min(min(left, image.twice_x - right) for left, right in pads)
    plate = ((plate_left, drain_bus[0]), (image.twice_x - plate_left, source_bus[1]))
    cell.rect("Metal4", plate, "S")

    # Label the trunks at their centres and the plate at the row's centre
    for net, ((left, low), (right, high)) in trunks.items():
        centre = (left + right) // 2 // GRID * GRID
        box = ((centre - 500, low), (centre + 500, high))
        cell.pin(net, "Metal4", box)
        cell.pin(OTHER_SIDE[net], "Metal4", image(box))
    left, right = image.centred(1000)
    cell.pin("S", "Metal4", ((left, plate[0][1]), (right, plate[1][1])))
    if not params.ring:
        _tie_loop(cell, params, drawn, origins, image)
        return cell

    # Ring the row with taps, symmetric about the row's centre
    (_, _), (_, top) = cell.bbox()
    top += RING_CLEARANCE
    left, right = origins[0] - RING_CLEARANCE, origins[-1] + unit_width + RING_CLEARANCE
    if params.kind == "pmos":
        top += _ntap_room(right - left, 2 * top - height)
    inner = ((left, height - top), (right, top))
    if params.kind == "nmos":
        ring, width = ptap_ring(cell, inner, PTAP_RING), PTAP_RING
    else:
        ring, width = _ntap_ring(cell, inner, params.body), NTAP_RING

    # Run the dummies' comb out to the ring
    strips, _ = unit_strips(drawn)
    reach = left_dummies[-1] + strips[-1][1][0]
    image.both(cell, "Metal1", ((ring[0][0] + 90, -690), (reach, -400)), params.body)
    middle = (ring[0][0] + ring[1][0]) // 2 // GRID * GRID
    cell.pin(params.body, "Metal1", ((middle - 500, ring[0][1] + 90), (middle + 500, ring[0][1] + width - 90)))
    return cell
