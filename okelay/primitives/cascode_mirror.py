"""NMOS cascode current mirror"""

import math
from dataclasses import dataclass

from ..layout.grid import Cell, LayoutError
from ..rules.needs import Needs
from ..tech import pcells
from ..tech.rules import GRID, rule
from . import checks
from .rings import ptap_ring

PORTS = ["IIN", "IOUT", "VSS"]

# Hand model, read off the kit's tt models at the design lengths (3 um bottom,
# 0.35 um cascode) and design current density. It does not hold far from them.
KP = 330e-6            # A/V2, square law of the 3 um device
VTH_BOTTOM = 0.22      # V
VTH_CASCODE = 0.35     # V, short-channel rise plus body effect at a 0.3 V source

# Sheet resistance RSRPPD, SG13G2 Open Source Process Specification, section 2.8 Rppd
RPPD_SHEET_OHM = 260.0

GAP = 600              # between unit active areas
ROW_SPACE = 1050       # bottom row active top to cascode row active bottom
CONNECTOR = 300        # Metal2 riser from a bottom drain to its cascode source
RESISTOR_SPACE = 1000  # dummy active area to the resistor's extent
RING_CLEARANCE = 1000
RING_WIDTH = 780
PIN_HEIGHT = 500       # gate bar of the single row, tall enough for the IIN pin

# Ratio and current range. At 125 C one default unit leaks some 44 nA, and
# the whole LO drive may draw at most 3 mA (lo_drive_current).
RATIO_MOST = 32
CURRENT_LEAST = 1e-6   # A
CURRENT_MOST = 3e-3    # A
UNIT_REASON = (f"the most that one unit, one PCell of the kit's largest MOS, holds"
               f" ({checks.GATES_MOST} fingers of {checks.FINGER_MOST // 1000} um, nmos_maxNG and nmos_maxW)")


@dataclass(frozen=True)
class CascodeMirrorParams:
    """Sizes of one unit of each device in nm. The output side repeats the unit ratio times."""

    ratio: int = 3
    width: int = 5000
    length: int = 3000
    cascode_width: int = 10000
    cascode_length: int = 350
    fingers: int = 2
    cascode_fingers: int = 4
    bias_resistor_width: int = 500
    bias_resistor_length: int = 7500
    input_units: int = 2
    dummies: int = 1
    input_current: float = 50e-6
    cascode: bool = True

    def __post_init__(self):
        for name in ("ratio", "input_units", "fingers", "cascode_fingers", "dummies"):
            checks.integer(name, getattr(self, name))
        for name in ("width", "cascode_width"):
            checks.length(name, getattr(self, name))
            checks.most(name, getattr(self, name), checks.GATES_MOST * checks.FINGER_MOST, UNIT_REASON)
        for name in ("length", "cascode_length"):
            checks.gate(name, getattr(self, name))
        for name in ("bias_resistor_width", "bias_resistor_length"):
            checks.resistor(name, getattr(self, name))
        checks.positive("input_current", self.input_current, "A")
        if not CURRENT_LEAST <= self.input_current <= CURRENT_MOST:
            raise LayoutError(
                f"input_current = {self.input_current!r} A is outside {CURRENT_LEAST * 1e6:g} uA to"
                f" {CURRENT_MOST * 1e3:g} mA (it is given in A, so 50 uA is 50e-6). Under"
                f" {CURRENT_LEAST * 1e6:g} uA the devices' leakage at 125 C is no longer small beside it, and over"
                f" {CURRENT_MOST * 1e3:g} mA it is more than the whole LO drive may draw (lo_drive_current)")
        checks.flag("cascode", self.cascode)
        if self.ratio < 1:
            raise LayoutError(f"ratio = {self.ratio} is not a whole number of at least 1")
        checks.most("ratio", self.ratio, RATIO_MOST,
                    "the largest ratio the mirror is drawn for, because every output unit takes a column of its row",
                    unit="")
        if self.ratio * self.input_current > CURRENT_MOST:
            raise LayoutError(
                f"ratio = {self.ratio} with input_current = {self.input_current!r} A gives"
                f" {self.ratio * self.input_current * 1e3:g} mA out, more than the {CURRENT_MOST * 1e3:g} mA"
                " that the whole LO drive may draw (lo_drive_current)")
        if self.input_units < 1 or self.ratio * self.input_units % 2:
            raise LayoutError(
                f"ratio = {self.ratio} and input_units = {self.input_units} give"
                f" {self.ratio * self.input_units} output units, which do not split evenly"
                " on both sides of the input units")
        for name, fingers in (("fingers", self.fingers), ("cascode_fingers", self.cascode_fingers)):
            if fingers < 2 or fingers % 2:
                raise LayoutError(
                    f"{name} = {fingers}: a unit needs an even finger count so that"
                    " both outer strips belong to the same net")
            checks.most(name, fingers, checks.GATES_MOST,
                        "the largest finger count of one kit MOS (nmos_maxNG)", unit="")
        if self.dummies < 1:
            raise LayoutError(f"dummies = {self.dummies}: every row needs a dummy unit at each end")
        for size in self.sizes():
            checks.mos_finger(*size)
        columns = self.output_units + self.input_units + 2 * self.dummies
        unit = self.width * self.length
        if self.cascode:
            unit += self.cascode_width * self.cascode_length
        resistor = self.bias_resistor_width * self.bias_resistor_length if self.cascode else 0
        checks.fits(f"ratio = {self.ratio}, input_units = {self.input_units} and dummies = {self.dummies}"
                    f" give {columns} columns of units, which with their sizes have a device area of",
                    columns * unit + resistor)
        pcells.check_mos(self.unit_params())
        pcells.check_mos(self.cascode_params())
        pcells.check_resistor(self.resistor_params())
        for size in self.sizes():
            checks.finger(*size, checks.BUS_PITCH, checks.BUS_REASON)

    def sizes(self):
        """Width and finger count of the bottom and the cascode unit, with their names."""
        return (("width", self.width, "fingers", self.fingers),
                ("cascode_width", self.cascode_width, "cascode_fingers", self.cascode_fingers))

    @property
    def output_units(self):
        return self.ratio * self.input_units

    def unit_params(self):
        return {"w": pcells.um(self.width), "l": pcells.um(self.length), "ng": self.fingers}

    def cascode_params(self):
        return {"w": pcells.um(self.cascode_width), "l": pcells.um(self.cascode_length),
                "ng": self.cascode_fingers}

    def resistor_params(self):
        return {"w": pcells.um(self.bias_resistor_width), "l": pcells.um(self.bias_resistor_length),
                "b": 0, "ps": "0.18u"}

    def order(self):
        """Unit roles along the row, output units split around the input units."""
        half = ["out"] * (self.output_units // 2)
        return half + ["in"] * self.input_units + half

    def required_dummies(self):
        """Names of the dummy units that every row must hold, left end first."""
        count = len(self.order()) + 2 * self.dummies
        ends = list(range(self.dummies)) + list(range(count - self.dummies, count))
        return [f"{row}{column}" for column in ends for row in ("BC" if self.cascode else "B")]


# Run the bottom devices at 3 um and about 0.3 V overdrive. At 1 um and 0.15
# to 0.2 V both saturation voltages no longer fit under the bottom gate voltage
# at ff and 125 C, and the ratio error there passes 2 %.
SMALL = CascodeMirrorParams()
LARGE = CascodeMirrorParams(width=10000, cascode_width=20000, bias_resistor_width=1000,
                            input_current=100e-6)

# One device a unit at 1:3, the tail of the first limiter's stages, kept as the
# mirror's case at a low output voltage (0.2 V)
HEADROOM = CascodeMirrorParams(ratio=3, width=10000, length=1000, cascode=False)


def sizing(params):
    """Print and return the hand figures of the operating point."""
    current = params.input_current
    aspect = params.input_units * params.width / params.length
    cascode_aspect = params.input_units * params.cascode_width / params.cascode_length
    figures = {"bottom_vov": math.sqrt(2 * current / (KP * aspect)),
               "cascode_vov": math.sqrt(2 * current / (KP * cascode_aspect)),
               "bias_resistance": RPPD_SHEET_OHM * params.bias_resistor_length / params.bias_resistor_width}
    figures["bias_drop"] = current * figures["bias_resistance"]

    # Estimate the bottom drains, one cascode gate-source voltage below IIN
    figures["bottom_vds"] = (figures["bias_drop"] + VTH_BOTTOM + figures["bottom_vov"]
                             - VTH_CASCODE - figures["cascode_vov"])
    figures["output_minimum"] = figures["bottom_vds"] + figures["cascode_vov"]

    print(f"{current * 1e6:g} uA in, {params.ratio * current * 1e6:g} uA out")
    print(f"  bottom unit {params.width / 1e3:g}/{params.length / 1e3:g} um, Vov {figures['bottom_vov']:.3f} V")
    print(f"  cascode unit {params.cascode_width / 1e3:g}/{params.cascode_length / 1e3:g} um,"
          f" Vov {figures['cascode_vov']:.3f} V")
    print(f"  Rb {figures['bias_resistance']:.0f} ohm, Iin Rb {figures['bias_drop']:.3f} V")
    print(f"  bottom Vds {figures['bottom_vds']:.3f} V, output down to {figures['output_minimum']:.3f} V")
    return figures


def nets(role, column, cascode=True):
    """Drain, gate and source of the bottom device and of the cascode in one column."""
    if not cascode:
        return ("IIN" if role == "in" else "IOUT", "IIN", "VSS"), None
    middle = f"N{column}"
    if role == "in":
        return (middle, "X", "VSS"), ("X", "IIN", middle)
    return (middle, "X", "VSS"), ("IOUT", "IIN", middle)


def needs(name, params):
    """What the layout rule check asks of the mirror."""
    return {name: Needs(params.required_dummies(), "ptap")}


def netlist(name, params):
    """SPICE subcircuit of the mirror, from the same parameters as the layout."""
    def size(unit):
        return f"w={unit['w']} l={unit['l']} ng={unit['ng']}"

    bottom_size = size(params.unit_params())
    cascode_size = size(params.cascode_params())
    lines = [f"* {name}: generated by okelay.primitives.cascode_mirror",
             f".subckt {name} {' '.join(PORTS)}"]

    # Give every column its own node between cascode and bottom device. The
    # stacks are drawn alike and need no bus between them.
    counts = {"in": 0, "out": 0}
    for index, role in enumerate(params.order()):
        column = index + params.dummies
        bottom_name, cascode_name = ("M1", "M3") if role == "in" else ("M2", "M4")
        bottom, cascode = nets(role, column, params.cascode)
        unit = counts[role]
        counts[role] += 1
        lines.append(f"X{bottom_name}_{unit} {' '.join(bottom)} VSS sg13_lv_nmos {bottom_size}")
        if cascode:
            lines.append(f"X{cascode_name}_{unit} {' '.join(cascode)} VSS sg13_lv_nmos {cascode_size}")

    if params.cascode:
        resistor = params.resistor_params()
        lines.append(f"XRB IIN X VSS rppd w={resistor['w']} l={resistor['l']} b=0")
    for index in range(2 * params.dummies):
        lines.append(f"XD{index} VSS VSS VSS VSS sg13_lv_nmos {bottom_size}")
    if params.cascode:
        for index in range(2 * params.dummies, 4 * params.dummies):
            lines.append(f"XD{index} VSS VSS VSS VSS sg13_lv_nmos {cascode_size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _strips(drawn):
    return sorted(drawn.shapes[(8, 0)], key=lambda box: box[0][0])


def _gate_strap(cell, x, y, drawn, net, bar_span=None):
    """Join the gate fingers above the active area with poly and Metal1."""
    gates = sorted(drawn.shapes[(5, 0)], key=lambda box: box[0][0])
    height = max(box[1][1] for box in drawn.shapes[(1, 0)])
    contact = rule("Cnt.a")
    centres = [x + (a[0] + b[0]) // 2 for a, b in gates]
    left = centres[0] - contact // 2
    right = centres[-1] + contact // 2
    top = y + height
    cell.rect("GatPoly", ((left - rule("Cnt.d"), top + 175), (right + rule("Cnt.d"), top + 610)), net)
    for centre in centres:
        cell.rect("Cont", ((centre - contact // 2, top + 350), (centre + contact // 2, top + 510)), net)
    bar = bar_span or (left - rule("M1.c1"), right + rule("M1.c1"))
    cell.rect("Metal1", ((bar[0], top + 290), (bar[1], top + 580)), net)
    return bar


def _strip_via(cell, x, strip, span, net):
    (a, _), (b, _) = strip
    centre = x + (a + b) // 2
    cell.via("Via1", ((centre - 145, span[0]), (centre + 145, span[1])), net)
    return centre


def _check_room(params):
    """Refuse fingers too narrow for a bus over each half, 150 nm in from both ends.

    Only the layout needs the room, and the limiter's netlists are also made
    with tail units narrower than that."""
    for width_name, width, fingers_name, fingers in params.sizes()[:2 if params.cascode else 1]:
        finger = width // fingers
        if finger // 2 - 300 < checks.VIA1_BOX:
            raise LayoutError(
                f"{width_name} = {width} nm over {fingers_name} = {fingers} gives {finger} nm fingers,"
                " which leave no room for a bus over half a finger")


def _layout_single(name, params):
    """Draw one row of units with dummies in a ptap ring, without cascodes or bias resistor."""
    cell = Cell(name)
    unit = params.unit_params()
    drawn = pcells.draw("nmos", unit)
    width = drawn.bbox[1][0]
    height = max(box[1][1] for box in drawn.shapes[(1, 0)])
    strips = _strips(drawn)
    pitch = width + GAP
    roles = ["dummy"] * params.dummies + params.order() + ["dummy"] * params.dummies

    # Place the row
    origins = []
    for column in range(len(roles)):
        cell.place_at("nmos", unit, (column * pitch, 0), name=f"B{column}")
        origins.append(column * pitch)

    drain_bus = (height // 2 + 150, height - 150)
    strap_top = height + 580
    iin_bar = (height + 290, height + 290 + PIN_HEIGHT)

    output_spans, bars = [], []
    for column, role in enumerate(roles):
        if role == "dummy":
            continue
        x = origins[column]
        (drain, gate, source), _ = nets(role, column, cascode=False)

        # Take sources down to the plate, input drains up to the bar, output drains onto Metal2
        for number, strip in enumerate(strips):
            (a, _), (b, _) = strip
            if number % 2 == 0:
                cell.rect("Metal1", ((x + a, -400), (x + b, 0)), source)
            elif role == "in":
                cell.rect("Metal1", ((x + a, height), (x + b, strap_top)), drain)
            else:
                output_spans.append(_strip_via(cell, x, strip, drain_bus, drain))
        bars.append(_gate_strap(cell, x, 0, drawn, gate))

    # Join the gates on one bar and the output drains on one bus
    cell.rect("Metal1", ((bars[0][0], iin_bar[0]), (bars[-1][1], iin_bar[1])), "IIN")
    cell.rect("Metal2", ((min(output_spans) - 145, drain_bus[0]), (max(output_spans) + 145, drain_bus[1])),
              "IOUT")

    # Ring the row with ptap
    inner = ((-RING_CLEARANCE, -180 - RING_CLEARANCE),
             (origins[-1] + width + RING_CLEARANCE, iin_bar[1] + RING_CLEARANCE))
    ring = ptap_ring(cell, inner, RING_WIDTH)
    (ring_left, ring_bottom), _ = ring

    # Lay the VSS plate from the row down into the ring
    last_strip = origins[-1] + strips[-1][1][0]
    cell.rect("Metal1", ((ring_left + 90, ring_bottom + 90), (last_strip, -400)), "VSS")

    # Tie the dummies into the plate, their gates through the first strip
    for column, role in enumerate(roles):
        if role != "dummy":
            continue
        x = origins[column]
        for (a, _), (b, _) in strips:
            cell.rect("Metal1", ((x + a, -400), (x + b, 0)), "VSS")
        first, last = x + strips[0][0][0], x + strips[-1][1][0]
        cell.rect("Metal1", ((first, height), (x + strips[0][1][0], strap_top)), "VSS")
        _gate_strap(cell, x, 0, drawn, "VSS", (first, last))

    # Label the ports at the row centre, IIN through a Via1 array on the gate bar
    middle = (origins[0] + origins[-1] + width) // 2 // GRID * GRID
    iin_pin = ((middle - 500, iin_bar[0]), (middle + 500, iin_bar[1]))
    cell.via("Via1", iin_pin, "IIN")
    cell.pin("IIN", "Metal2", iin_pin)
    cell.pin("IOUT", "Metal2", ((middle - 500, drain_bus[0]), (middle + 500, drain_bus[1])))
    cell.pin("VSS", "Metal1", ((middle - 500, ring_bottom + 90), (middle + 500, ring_bottom + RING_WIDTH - 90)))
    return cell


def layout(name, params):
    """Draw the stacked rows with dummies, the bias resistor beside them, in a ptap ring.

    Without cascodes the mirror is one row of units in its ring.
    """
    _check_room(params)
    if not params.cascode:
        return _layout_single(name, params)
    cell = Cell(name)
    bottom_unit, cascode_unit = params.unit_params(), params.cascode_params()
    bottom = pcells.draw("nmos", bottom_unit)
    cascode = pcells.draw("nmos", cascode_unit)
    resistor = pcells.draw("rppd", params.resistor_params())
    bottom_width, cascode_width = bottom.bbox[1][0], cascode.bbox[1][0]
    bottom_height = max(box[1][1] for box in bottom.shapes[(1, 0)])
    cascode_height = max(box[1][1] for box in cascode.shapes[(1, 0)])
    bottom_strips, cascode_strips = _strips(bottom), _strips(cascode)

    pitch = max(bottom_width, cascode_width) + GAP
    cascode_inset = (pitch - GAP - cascode_width) // 2 // GRID * GRID
    bottom_inset = (pitch - GAP - bottom_width) // 2 // GRID * GRID
    row = bottom_height + ROW_SPACE
    roles = ["dummy"] * params.dummies + params.order() + ["dummy"] * params.dummies
    signal = [column for column, role in enumerate(roles) if role != "dummy"]

    # Place both rows column by column
    columns = []
    for column, role in enumerate(roles):
        x = column * pitch
        cell.place_at("nmos", bottom_unit, (x + bottom_inset, 0), name=f"B{column}")
        cell.place_at("nmos", cascode_unit, (x + cascode_inset, row), name=f"C{column}")
        columns.append((x + bottom_inset, x + cascode_inset, x + (pitch - GAP) // 2))

    # Set the bus heights, output drains above the risers
    bottom_bus = (bottom_height // 2 + 150, bottom_height - 150)
    source_bus = (row + 150, row + cascode_height // 2 - 150)
    output_bus = (row + cascode_height // 2 + 150, row + cascode_height - 150)
    x_bar = (bottom_height + 290, bottom_height + 580)
    iin_bar = (row + cascode_height + 290, row + cascode_height + 580)

    output_spans = []
    x_bars, iin_bars = [], []
    for column in signal:
        role = roles[column]
        bottom_x, cascode_x, centre = columns[column]
        (drain, _, _), (_, _, middle) = nets(role, column)

        # Take the bottom sources down to the VSS plate, the drains up on Metal2
        for number, strip in enumerate(bottom_strips):
            (a, _), (b, _) = strip
            if number % 2 == 0:
                cell.rect("Metal1", ((bottom_x + a, -400), (bottom_x + b, 0)), "VSS")
            else:
                _strip_via(cell, bottom_x, strip, bottom_bus, drain)
        drains = [bottom_x + (a + b) // 2 for number, ((a, _), (b, _)) in enumerate(bottom_strips) if number % 2]
        cell.rect("Metal2", ((min(drains) - 145, bottom_bus[0]), (max(drains) + 145, bottom_bus[1])), drain)

        # Tie the cascode's inner strips to the riser, its outer strips to its drain net
        sources = []
        for number, strip in enumerate(cascode_strips):
            (a, _), (b, _) = strip
            if number % 2:
                sources.append(_strip_via(cell, cascode_x, strip, source_bus, middle))
            elif role == "in":
                cell.rect("Metal1", ((cascode_x + a, x_bar[0]), (cascode_x + b, row)), "X")
            else:
                output_spans.append(_strip_via(cell, cascode_x, strip, output_bus, "IOUT"))
        cell.rect("Metal2", ((min(sources) - 145, source_bus[0]), (max(sources) + 145, source_bus[1])), middle)
        cell.rect("Metal2", ((centre - CONNECTOR // 2, bottom_bus[0]), (centre + CONNECTOR // 2, source_bus[1])),
                  middle)

        x_bars.append(_gate_strap(cell, bottom_x, 0, bottom, "X"))
        iin_bars.append(_gate_strap(cell, cascode_x, row, cascode, "IIN"))

    # Join the gate bars across the signal columns
    cell.rect("Metal1", ((x_bars[0][0], x_bar[0]), (x_bars[-1][1], x_bar[1])), "X")
    cell.rect("Metal1", ((iin_bars[0][0], iin_bar[0]), (iin_bars[-1][1], iin_bar[1])), "IIN")
    cell.rect("Metal2", ((min(output_spans) - 145, output_bus[0]), (max(output_spans) + 145, output_bus[1])),
              "IOUT")

    # Place the bias resistor right of the rows, centred on them
    (_, resistor_bottom), (resistor_right, resistor_top) = resistor.bbox
    rows_bottom, rows_top = -400, iin_bar[1]
    resistor_x = len(roles) * pitch - GAP + RESISTOR_SPACE - resistor.bbox[0][0]
    resistor_y = ((rows_bottom + rows_top) - (resistor_bottom + resistor_top)) // 2 // GRID * GRID
    cell.place_at("rppd", params.resistor_params(), (resistor_x, resistor_y), name="RB")
    low_pin, high_pin = sorted(resistor.shapes[(8, 2)], key=lambda box: box[0][1])
    lead = (resistor_x + low_pin[0][0], resistor_x + low_pin[1][0])

    # Run X and IIN from the last signal column's bars to the resistor ends
    last_centre = columns[signal[-1]][2]
    spans = {}
    for net, bar, pin, bar_right in (("X", x_bar, low_pin, x_bars[-1][1]),
                                     ("IIN", iin_bar, high_pin, iin_bars[-1][1])):
        start = bar_right - 600
        if net == "X":
            start = last_centre + CONNECTOR // 2 + rule("Mn.e") + 60
        if bar_right - start < 290:
            raise LayoutError(f"no room for the {net} via at the end of its gate bar")
        cell.via("Via1", ((start, bar[0]), (bar_right, bar[1])), net)
        cell.rect("Metal2", ((start, bar[0]), (lead[1], bar[1])), net)
        terminal = (resistor_y + pin[0][1], resistor_y + pin[1][1])
        cell.via("Via1", ((lead[0], terminal[0]), (lead[1], terminal[1])), net)
        spans[net] = (min(terminal[0], bar[0]), max(terminal[1], bar[1]))
        cell.rect("Metal2", ((lead[0], spans[net][0]), (lead[1], spans[net][1])), net)
    if spans["X"][1] + rule("Mn.e") > spans["IIN"][0]:
        raise LayoutError("the X and IIN leads over the bias resistor would touch")

    # Ring the rows and the resistor with ptap
    inner = ((-RING_CLEARANCE, min(-180, resistor_y + resistor_bottom) - RING_CLEARANCE),
             (resistor_x + resistor_right + RING_CLEARANCE,
              max(iin_bar[1] + 30, resistor_y + resistor_top) + RING_CLEARANCE))
    ring = ptap_ring(cell, inner, RING_WIDTH)
    (ring_left, ring_bottom), (_, ring_top) = ring

    # Lay a Metal1 plate from the bottom row down into the ring. Every bottom
    # source returns through it, and a thin comb would add an uneven drop along
    # the row that the common centroid does not cancel.
    last_strip = columns[-1][0] + bottom_strips[-1][1][0]
    cell.rect("Metal1", ((ring_left + 90, ring_bottom + 90), (last_strip, -400)), "VSS")

    # Tie the dummies: bottom ones into the plate, cascode ones up into the ring
    for column, role in enumerate(roles):
        if role != "dummy":
            continue
        bottom_x, cascode_x, _ = columns[column]
        for (a, _), (b, _) in bottom_strips:
            cell.rect("Metal1", ((bottom_x + a, -400), (bottom_x + b, 0)), "VSS")
        first, last = bottom_x + bottom_strips[0][0][0], bottom_x + bottom_strips[-1][1][0]
        cell.rect("Metal1", ((first, bottom_height), (bottom_x + bottom_strips[0][1][0], x_bar[1])), "VSS")
        _gate_strap(cell, bottom_x, 0, bottom, "VSS", (first, last))

        first, last = cascode_x + cascode_strips[0][0][0], cascode_x + cascode_strips[-1][1][0]
        for (a, _), (b, _) in cascode_strips:
            cell.rect("Metal1", ((cascode_x + a, row + cascode_height), (cascode_x + b, iin_bar[1])), "VSS")
        _gate_strap(cell, cascode_x, row, cascode, "VSS", (first, last))
        cell.rect("Metal1", ((first, iin_bar[0]), (last, ring_top - RING_WIDTH + 200)), "VSS")

    # Label the ports, VSS under the row centre
    middle = (columns[0][2] + columns[-1][2]) // 2 // GRID * GRID
    cell.pin("IOUT", "Metal2", ((middle - 500, output_bus[0]), (middle + 500, output_bus[1])))
    cell.pin("IIN", "Metal2", ((lead[0], iin_bar[0]), (lead[1], iin_bar[1])))
    cell.pin("VSS", "Metal1", ((middle - 500, ring_bottom + 90), (middle + 500, ring_bottom + RING_WIDTH - 90)))
    return cell


if __name__ == "__main__":
    for label, params in (("cascode_mirror_small", SMALL), ("cascode_mirror_large", LARGE)):
        print(label)
        sizing(params)
