"""Switch quad of the ring mixer"""

from dataclasses import dataclass

from ..blocks import switch_sizing
from ..layout.grid import Cell, LayoutError, row_grid
from ..rules.needs import Needs
from ..tech import pcells
from . import checks
from .guard_ring import GuardRingParams, guard_ring, right_sides as guard_ring_sides, well_pin
from .mos import gate_strap, strips as unit_strips
from .rings import ptap_ring
from ..tech.rules import GRID, rule

PORTS = ["RFP", "RFN", "IFP", "IFN", "LOP_D", "LON_D", "VSS"]

# Terminals of each switch (drain, gate, source)
SWITCHES = {
    "M1": ("IFP", "LOP_D", "RFP"),
    "M2": ("IFN", "LON_D", "RFP"),
    "M3": ("IFP", "LON_D", "RFN"),
    "M4": ("IFN", "LOP_D", "RFN"),
}

# Units along the row. The right half is the left half mirrored with M1 and
# M4, M2 and M3 exchanged, that is with IFP and IFN and with RFP and RFN
# swapped. The layout then maps onto itself under that mirror, so each LO net
# couples into IFP exactly as into IFN, and every switch keeps its centroid on
# the axis.
HALF_ROW = ["M1", "M2", "M3", "M4", "M4", "M3", "M2", "M1"]
MIRROR = {"M1": "M4", "M2": "M3", "M3": "M2", "M4": "M1"}
ORDER = HALF_ROW + [MIRROR[switch] for switch in HALF_ROW[::-1]]

# Trunks, nearest the row first on each side. RF and IF swap tracks at the
# centre and LO at the quarter points, so every net of a pair has as many
# columns to the near track as to the far one.
GATE_SIDE = ["R1", "R2", "L1", "L2"]
FAR_SIDE = ["I1", "I2"]

GAP = 800           # between unit active areas, holds one gate stub
CENTRE_GAP = 2400   # between the halves, holds the RF and IF crossovers
STUB_MARGIN = 160   # M3 stub inset from the unit edge
GATE_STUB = 300
RING_CLEARANCE = 1000
RING_WIDTH = 780
TRUNK_SPACE = 400
LO_SPACE = 1200     # RF to LO trunks, keeps the inner LO track's coupling to RF small
TRUNK_CLEARANCE = 200
SIGNAL_TRUNK = 4000
LO_TRUNK = 1000
SIGNAL_CROSSING = 1000
LO_CROSSING = 500
PIN = 1000


def _buses(height):
    """Source bus over the upper half of the fingers, drain bus over the lower."""
    half = height // 2
    return (half + 150, height - 150), (150, half - 150)


@dataclass(frozen=True)
class SwitchQuadParams:
    """Switch size per switch, in nm; four units make one switch."""

    width: int = 20000
    length: int = 130
    fingers: int = 8
    dummies: int = 1
    units: int = 4
    isolated: bool = False

    def __post_init__(self):
        checks.flag("isolated", self.isolated)
        checks.integer("units", self.units)
        checks.integer("fingers", self.fingers)
        checks.integer("dummies", self.dummies)
        checks.length("width", self.width)
        checks.gate("length", self.length)
        if self.units != 4:
            raise LayoutError(f"units = {self.units}: the quad is drawn with four units per switch")
        checks.most("width", self.width, self.units * checks.GATES_MOST * checks.FINGER_MOST,
                    f"the most that {self.units} units of the kit's largest MOS hold"
                    f" ({checks.GATES_MOST} fingers of {checks.FINGER_MOST // 1000} um, nmos_maxNG and nmos_maxW)")
        if self.fingers < 2 * self.units or self.fingers % (2 * self.units):
            raise LayoutError(
                f"fingers = {self.fingers} do not split into {self.units} units of an even finger count"
                " (two or more), which the mirrored row needs")
        checks.most("fingers", self.fingers, self.units * checks.GATES_MOST,
                    f"{self.units} units of the kit's largest finger count (nmos_maxNG = {checks.GATES_MOST})", unit="")
        if self.dummies < 1:
            raise LayoutError(f"dummies = {self.dummies}: every row needs a dummy column at each end")
        finger = checks.mos_finger("width", self.width, "fingers", self.fingers)
        count = len(ORDER) + 2 * self.dummies
        checks.fits(f"width = {self.width} nm and length = {self.length} nm give {count} units"
                    " (dummies included) a gate area of", count * self.width // self.units * self.length)
        pcells.check_mos(self.unit_params())

        checks.finger("width", self.width, "fingers", self.fingers, checks.BUS_PITCH, checks.BUS_REASON)
        if min(high - low for low, high in _buses(finger)) < checks.VIA1_BOX:
            raise LayoutError(
                f"width = {self.width} nm over fingers = {self.fingers} gives {finger} nm fingers,"
                " which leave no room for a source and a drain bus")

    @property
    def unit_fingers(self):
        return self.fingers // self.units

    @property
    def finger_width(self):
        return self.width // self.fingers

    def unit_params(self):
        return {"w": pcells.um(self.width // self.units), "l": pcells.um(self.length),
                "ng": self.unit_fingers}

    def switch_params(self, switch):
        """PCell parameters of every unit of one switch."""
        return self.unit_params()

    def required_dummies(self):
        """Names of the dummy units that the row must hold, left end first."""
        count = len(ORDER) + 2 * self.dummies
        return [f"U{column}" for column in list(range(self.dummies)) + list(range(count - self.dummies, count))]

    def ports(self):
        """Ports of the quad, with the guard ring's well when it is isolated."""
        return PORTS + (["VDD"] if self.isolated else [])

    def guard(self):
        """Parameters of the NBL guard ring around the row, or None for a plain ptap ring."""
        if not self.isolated:
            return None
        (x0, y0), (x1, y1) = ring_inner(self)
        return GuardRingParams(width=x1 - x0, height=y1 - y0, ptap_width=RING_WIDTH)


def from_sizing(sizing):
    """Quad parameters of a switch from the sizing module."""
    return SwitchQuadParams(width=round(sizing.width_um * 1000), length=round(sizing.length_um * 1000),
                            fingers=sizing.fingers)


SMALL = from_sizing(switch_sizing.SMALL)
LARGE = from_sizing(switch_sizing.LARGE)


def needs(name, params):
    """What the layout rule check asks of the quad."""
    return {name: Needs(params.required_dummies(), "nbl" if params.isolated else "ptap")}


def netlist(name, params):
    """SPICE subcircuit of the quad, from the same parameters as the layout."""
    def size(unit):
        return f"w={unit['w']} l={unit['l']} ng={unit['ng']}"

    lines = [f"* {name}: generated by okelay.primitives.switch_quad",
             f".subckt {name} {' '.join(params.ports())}"]
    for index, switch in enumerate(ORDER):
        drain, gate, source = SWITCHES[switch]
        lines.append(f"X{switch}_{index} {drain} {gate} {source} VSS sg13_lv_nmos {size(params.switch_params(switch))}")
    dummy = size(params.unit_params())
    for index in range(2 * params.dummies):
        lines.append(f"XD{index} VSS VSS VSS VSS sg13_lv_nmos {dummy}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tracks(height):
    """Trunk tracks as (name, low, high) in nm, from the outermost LO track down to the outer IF track."""
    widths = {"R1": SIGNAL_TRUNK, "R2": SIGNAL_TRUNK, "L1": LO_TRUNK, "L2": LO_TRUNK,
              "I1": SIGNAL_TRUNK, "I2": SIGNAL_TRUNK}
    spans = {}
    low = height + 610 + TRUNK_CLEARANCE
    for name in GATE_SIDE:
        if name == "L1":
            low += LO_SPACE - TRUNK_SPACE
        spans[name] = (low, low + widths[name])
        low += widths[name] + TRUNK_SPACE
    high = -610 - TRUNK_CLEARANCE
    for name in FAR_SIDE:
        spans[name] = (high - widths[name], high)
        high -= widths[name] + TRUNK_SPACE
    order = GATE_SIDE[::-1] + FAR_SIDE
    return [(name, *spans[name]) for name in order]


def track_of(net, position):
    """Track and trunk part that a column of unit `position` (0 to 15) lands on."""
    half = "left" if position < len(ORDER) // 2 else "right"
    quarter = position // (len(ORDER) // 4)
    if net in ("RFP", "RFN"):
        near = (net == "RFP") == (half == "left")
        return ("R1" if near else "R2"), half
    if net in ("IFP", "IFN"):
        near = (net == "IFP") == (half == "left")
        return ("I1" if near else "I2"), half
    if net in ("LOP_D", "LON_D"):
        outer = quarter in (0, len(ORDER) // 4 - 1)
        near = (net == "LOP_D") == outer
        part = {0: "left", 3: "right"}.get(quarter, "middle")
        return ("L1" if near else "L2"), part
    raise LayoutError(f"net {net} has no trunk")


def columns(params):
    """Origin of every column, dummies included, with the centre gap between the halves."""
    drawn = pcells.draw("nmos", params.unit_params())
    (_, _), (unit_width, _) = drawn.bbox
    pitch = unit_width + GAP
    count = len(ORDER) + 2 * params.dummies
    middle = params.dummies + len(ORDER) // 2
    return [column * pitch + (CENTRE_GAP - GAP if column >= middle else 0) for column in range(count)]


def ring_inner(params):
    """Inner box of the ring around the row."""
    drawn = pcells.draw("nmos", params.unit_params())
    (_, _), (unit_width, _) = drawn.bbox
    origins = columns(params)
    return ((origins[0] - RING_CLEARANCE, -180 - RING_CLEARANCE),
            (origins[-1] + unit_width + RING_CLEARANCE, params.finger_width + 610 + RING_CLEARANCE))


def ring_sides(params):
    """Metal1 of the right sides of an isolated quad's ptap (VSS) and ntap (VDD) rings, from its parameters."""
    if not params.isolated:
        raise LayoutError("only an isolated quad has an ntap ring")
    return guard_ring_sides(ring_inner(params), params.guard())


def axis(params):
    """x of the row's mirror axis, the centre of the centre gap."""
    origins = columns(params)
    middle = params.dummies + len(ORDER) // 2
    return (origins[middle - 1] + origins[middle] + origins[1] - origins[0] - GAP) // 2


def _crossing(cell, centre, pair, bands, width):
    """Swap a pair of nets between two tracks at one x, as an X of two jumpers.

    The net on the near track at the left jumps on Metal3 and the other on
    Metal5, in mirror image, so that both see the same via and sheet
    resistance. Returns the x range that each trunk part must reach, as
    (net, track, side, span) with side "left" or "right"."""
    first, second = pair
    (near, near_band), (far, far_band) = bands
    end = centre - rule("Mn.e") // 2
    start = 2 * centre - end
    pads = {"left": (end - width, end), "right": (start, start + width)}
    low = min(near_band[0], far_band[0])
    high = max(near_band[1], far_band[1])
    across = (end - width, start + width)

    # Step down from the near track, cross on the far one, step back up
    for net, metal, via, step, land in ((first, "Metal3", "Via3", "left", "right"),
                                        (second, "Metal5", "Via4", "right", "left")):
        (x0, x1), (y0, y1) = pads[step], pads[land]
        cell.via(via, ((x0, near_band[0]), (x1, near_band[1])), net)
        cell.via(via, ((y0, far_band[0]), (y1, far_band[1])), net)
        cell.rect(metal, ((x0, low), (x1, high)), net)
        cell.rect(metal, ((across[0], far_band[0]), (across[1], far_band[1])), net)
    return [(first, near, "left", pads["left"]), (first, far, "right", pads["right"]),
            (second, near, "right", pads["right"]), (second, far, "left", pads["left"])]


def layout(name, params):
    """Draw the quad: one mirrored row of units with dummies, inside a ptap ring."""
    cell = Cell(name)
    unit = params.unit_params()
    drawn = pcells.draw("nmos", unit)
    (_, _), (unit_width, _) = drawn.bbox
    height = params.finger_width
    count = len(ORDER) + 2 * params.dummies
    origins = columns(params)
    grid = row_grid(f"{name}_units", origins, unit_width + GAP, height)

    # Place units and dummies
    for column in range(count):
        signal = params.dummies <= column < params.dummies + len(ORDER)
        parameters = params.switch_params(ORDER[column - params.dummies]) if signal else unit
        cell.place("nmos", parameters, grid, [column, 0], name=f"U{column}")
    dummies = origins[:params.dummies] + origins[-params.dummies:]
    units = origins[params.dummies:len(origins) - params.dummies]

    strips, _ = unit_strips(drawn)
    band = {name: (low, high) for name, low, high in tracks(height)}
    column_width = (unit_width - 2 * STUB_MARGIN - rule("Mn.e")) // 2 // GRID * GRID
    spans = {}

    def part(net, position):
        track, side = track_of(net, position)
        return spans.setdefault((net, track, side), [])

    for index, (x, switch) in enumerate(zip(units, ORDER)):
        drain, gate, source = SWITCHES[switch]
        left_half = index < len(ORDER) // 2
        own = pcells.draw("nmos", params.switch_params(switch))
        own_height = max(box[1][1] for box in own.shapes[(1, 0)])
        own_strips, _ = unit_strips(own)
        rf_bus, if_bus = _buses(own_height)

        # Strap source and drain strips on Metal2
        for number, ((a, _), (b, _)) in enumerate(own_strips):
            centre = x + (a + b) // 2
            bus = rf_bus if number % 2 == 0 else if_bus
            net = source if number % 2 == 0 else drain
            cell.via("Via1", ((centre - 145, bus[0]), (centre + 145, bus[1])), net)
        cell.rect("Metal2", ((x, rf_bus[0]), (x + unit_width, rf_bus[1])), source)
        cell.rect("Metal2", ((x, if_bus[0]), (x + unit_width, if_bus[1])), drain)

        # Run a Metal3 column from each bus to its trunk, mirrored in the right half
        left_column = (x + STUB_MARGIN, x + STUB_MARGIN + column_width)
        right_column = (x + unit_width - STUB_MARGIN - column_width, x + unit_width - STUB_MARGIN)
        for net, bus, span in ((source, rf_bus, left_column if left_half else right_column),
                               (drain, if_bus, right_column if left_half else left_column)):
            low, high = band[track_of(net, index)[0]]
            cell.via("Via2", ((span[0], bus[0]), (span[1], bus[1])), net)
            cell.rect("Metal3", ((span[0], min(bus[0], low)), (span[1], max(bus[1], high))), net)
            cell.via("Via3", ((span[0], low), (span[1], high)), net)
            part(net, index).append(span)

        # Strap the gates and take them up in the outer gap
        bar_left, bar_right = gate_strap(cell, x, own, own_height, gate)
        stub_centre = x - GAP // 2 if left_half else x + unit_width + GAP // 2
        stub = (stub_centre - GATE_STUB // 2, stub_centre + GATE_STUB // 2)
        strip_span = (stub[0], bar_right) if left_half else (bar_left, stub[1])
        strap = (own_height + 290, own_height + 580)
        low, high = band[track_of(gate, index)[0]]
        cell.via("Via1", ((bar_left, strap[0]), (bar_right, strap[1])), gate)
        cell.rect("Metal2", ((strip_span[0], strap[0]), (strip_span[1], strap[1])), gate)
        cell.via("Via2", ((stub[0], strap[0]), (stub[1], strap[1])), gate)
        cell.rect("Metal3", ((stub[0], strap[0]), (stub[1], high)), gate)
        cell.via("Via3", ((stub[0], low), (stub[1], high)), gate)
        part(gate, index).append(stub)

    # Swap RF and IF at the centre and LO between the stubs of neighbouring quarters
    quarter = len(ORDER) // 4
    centre = axis(params)
    first = (units[quarter - 1] + units[quarter]) // 2 - GAP // 2
    third = (units[3 * quarter - 1] + units[3 * quarter]) // 2 + unit_width + GAP // 2
    crossings = [
        (centre, ("RFP", "RFN"), ("R1", "R2"), SIGNAL_CROSSING, ("left", "right")),
        (centre, ("IFP", "IFN"), ("I1", "I2"), SIGNAL_CROSSING, ("left", "right")),
        (first, ("LOP_D", "LON_D"), ("L1", "L2"), LO_CROSSING, ("left", "middle")),
        (third, ("LON_D", "LOP_D"), ("L1", "L2"), LO_CROSSING, ("middle", "right")),
    ]
    for x, pair, (near, far), width, sides in crossings:
        parts = dict(zip(("left", "right"), sides))
        for net, track, side, span in _crossing(cell, x, pair, ((near, band[near]), (far, band[far])), width):
            spans.setdefault((net, track, parts[side]), []).append(span)

    # Stretch the outer LO parts outwards until each LO net has as much of
    # each track as the other. L1 couples to R2 and L2 does not, so equal
    # totals alone would still leave the two nets unbalanced.
    extents = {key: (min(a for a, _ in found), max(b for _, b in found)) for key, found in spans.items()}
    for track in ("L1", "L2"):
        [middle] = [key for key in extents if key[1] == track and key[2] == "middle"]
        length = extents[middle][1] - extents[middle][0]
        outer = [key for key in extents if key[1] == track and key[2] != "middle"]
        for key in outer:
            left, right = extents[key]
            reach = length // 2 // GRID * GRID
            extents[key] = (right - reach, right) if key[2] == "left" else (left, left + reach)

    # Draw every trunk part, and label each port at one end or at the centre
    pins = {("RFP", "R1", "left"): "low", ("RFN", "R1", "right"): "high",
            ("IFN", "I2", "left"): "low", ("IFP", "I2", "right"): "high",
            ("LOP_D", "L2", "middle"): "centre", ("LON_D", "L1", "middle"): "centre"}
    for key, (left, right) in extents.items():
        net, track, _ = key
        low, high = band[track]
        cell.rect("Metal4", ((left, low), (right, high)), net)
        where = pins.get(key)
        if where == "low":
            cell.pin(net, "Metal4", ((left, low), (left + PIN, high)))
        elif where == "high":
            cell.pin(net, "Metal4", ((right - PIN, low), (right, high)))
        elif where == "centre":
            cell.pin(net, "Metal4", ((centre - PIN // 2, low), (centre + PIN // 2, high)))

    # Tie dummies to the ring through a Metal1 comb
    for x in dummies:
        for (a, _), (b, _) in strips:
            cell.rect("Metal1", ((x + a, -400), (x + b, 0)), "VSS")
        cell.rect("Metal1", ((x + strips[0][0][0], -690), (x + strips[-1][1][0], -400)), "VSS")
        cell.rect("Metal1", ((x + strips[0][0][0], height), (x + strips[0][1][0], height + 290)), "VSS")
        gate_strap(cell, x, drawn, height, "VSS", reach_strip=True)

    # Ring the row with ptap, inside an NBL guard ring when isolated
    inner = ring_inner(params)
    if params.isolated:
        ring, well = guard_ring(cell, inner, params.guard())
    else:
        ring = ptap_ring(cell, inner, RING_WIDTH)
    for x in (dummies[0], dummies[-1]):
        reach = ring[0][0] + 90 if x == dummies[0] else ring[1][0] - 90
        lo, hi = sorted((reach, x + strips[0][0][0] if x == dummies[0] else x + strips[-1][1][0]))
        cell.rect("Metal1", ((lo, -690), (hi, -400)), "VSS")
    middle = (ring[0][0] + ring[1][0]) // 2 // GRID * GRID
    cell.pin("VSS", "Metal1", ((middle - 500, ring[0][1] + 90), (middle + 500, ring[0][1] + RING_WIDTH - 90)))
    if params.isolated:
        cell.pin("VDD", "Metal1", well_pin(well, params.guard(), middle))
    return cell
