"""NBL-isolated guard ring"""

from dataclasses import dataclass

from ..layout.grid import Cell, LayoutError
from ..rules.needs import Needs
from ..tech import pcells
from ..tech.layers import gds_layer
from ..tech.rules import GRID, rule
from . import checks
from .mos import gate_strap, strips
from .rings import PTAP_INSET, contact_gap, ptap_ring, ring_metal

PORTS = ["D", "G", "S", "VSS", "VDD"]

# The ring cells hold one nmos at the centre, whose body is the tub, so that
# LVS has a device to compare
PROBE = {"w": "2u", "l": "0.13u", "ng": 1}

WELL_SPACE = 390     # ptap Activ to NWell, nmosi.c
WELL_OVER = 240      # NWell beyond the ntap Activ, as the ntap1 PCell draws it
METAL_INSET = 80     # ntap1 Metal1 inside its Activ
PIN = 1000
GATE_PAD = 70
STRAP = 610          # probe's gate strap above its Activ


@dataclass(frozen=True)
class GuardRingParams:
    """Inner box and ring widths in nm.

    The ptap ring surrounds the inner box, and the ntap ring in its NWell
    surrounds the ptap ring, all over one nBuLay."""

    width: int = 10000
    height: int = 6000
    ptap_width: int = 780
    ntap_width: int = 1100

    def __post_init__(self):
        for name in ("width", "height", "ptap_width", "ntap_width"):
            checks.length(name, getattr(self, name))
        if self.ptap_width < 2 * rule("Cnt.c") + rule("Cnt.a"):
            raise LayoutError(f"ptap_width = {self.ptap_width} nm holds no contact (Cnt.a, Cnt.c)")
        metal = self.ptap_width - 2 * PTAP_INSET
        if metal < rule("M1.a"):
            raise LayoutError(
                f"ptap_width = {self.ptap_width} nm leaves {metal} nm of Metal1 inside the ring's {PTAP_INSET} nm"
                f" insets, under M1.a ({rule('M1.a')} nm), so the least is {2 * PTAP_INSET + rule('M1.a')} nm")
        if self.ntap_width < rule("NBL.a"):
            raise LayoutError(f"ntap_width = {self.ntap_width} nm is under NBL.a ({rule('NBL.a')} nm)")
        outer = (self.width + 2 * self.margin(), self.height + 2 * self.margin())
        checks.fits(f"width = {self.width} nm, height = {self.height} nm, ptap_width = {self.ptap_width} nm and"
                    f" ntap_width = {self.ntap_width} nm give a ring of {outer[0] / 1e3:g} by {outer[1] / 1e3:g} um,"
                    " an area of", outer[0] * outer[1])
        self._probe_room()
        for kind, across, sides in (("ptap1", self.ptap_width, self._ptap_sides()),
                                    ("ntap1", self.ntap_width, self._ntap_sides())):
            _corner_contacts(kind, across, sides)

    def _probe_room(self):
        """Refuse an inner box that holds the probe nmos too close to the ptap ring."""
        for name, rule_name in (("width", "Act.b"), ("height", "Gat.d")):
            value = getattr(self, name)
            if not _probe_fits(name, value, self):
                least = value
                while not _probe_fits(name, least, self):
                    least += GRID
                part = "Activ" if name == "width" else "gate"
                raise LayoutError(
                    f"{name} = {value} nm does not hold the probe nmos with its {part} {rule(rule_name)} nm"
                    f" ({rule_name}) from the ptap ring; the least {name} is {least} nm")

    def _ptap_sides(self):
        return self.width + 2 * self.ptap_width, self.height

    def _ntap_sides(self):
        gap = self.ptap_width + WELL_SPACE + WELL_OVER
        return self.width + 2 * (gap + self.ntap_width), self.height + 2 * gap

    def required_dummies(self):
        """The ring cells hold no dummy."""
        return []

    def margin(self):
        """Width of the ring outside the inner box, in nm."""
        return self.ptap_width + WELL_SPACE + 2 * WELL_OVER + self.ntap_width


def _probe(width, height):
    """The probe nmos and its origin, centred in the inner box with its gate strap above it."""
    drawn = pcells.draw("nmos", PROBE)
    (px0, py0), (px1, py1) = drawn.bbox
    x = (width - (px1 - px0)) // 2 // 10 * 10 - px0
    y = (height - (py1 - py0) - STRAP) // 2 // 10 * 10 - py0
    return drawn, (x, y)


def _probe_fits(name, value, params):
    """Whether the probe keeps Act.b from the ptap ring across the width, or its gate Gat.d along the height."""
    width, height = (value, params.height) if name == "width" else (params.width, value)
    drawn, (x, y) = _probe(width, height)
    (ax0, _), (ax1, top) = max(drawn.shapes[gds_layer("Activ")],
                               key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    (_, bottom), _ = drawn.bbox
    if name == "width":
        return min(x + ax0, width - x - ax1) >= rule("Act.b")
    return min(y + bottom, height - y - top - STRAP) >= rule("Gat.d")


def _corner_contacts(kind, across, sides):
    """Refuse a ring whose strips put contacts under Cnt.b where they abut."""
    span, side = sides
    gap = contact_gap(kind, across, sides)
    if gap < rule("Cnt.b"):
        raise LayoutError(
            f"the {kind} ring's side strips of {side} nm put contacts {gap} nm from those of the"
            f" {span} nm strips, under Cnt.b ({rule('Cnt.b')} nm); change the inner box by a grid step or two")


def ntap_ring(cell, inner, width, net):
    """Draw a closed ring of kit ntap1 strips around an inner box and close it on Metal1."""
    (x0, y0), (x1, y1) = inner
    outer = ((x0 - width, y0 - width), (x1 + width, y1 + width))
    (ox0, oy0), (ox1, oy1) = outer
    span, side, ring = pcells.um(ox1 - ox0), pcells.um(y1 - y0), pcells.um(width)
    cell.place_at("ntap1", {"w": span, "l": ring}, (ox0, oy0), name="NB")
    cell.place_at("ntap1", {"w": span, "l": ring}, (ox0, y1), name="NT")
    cell.place_at("ntap1", {"w": ring, "l": side}, (ox0, y0), name="NL")
    cell.place_at("ntap1", {"w": ring, "l": side}, (x1, y0), name="NR")

    for box in ring_metal(outer, width, METAL_INSET):
        cell.rect("Metal1", box, net)
    return outer


def ring_boxes(inner, params):
    """Outer boxes of the ptap ring, the ntap ring and the NWell that guard_ring draws around inner."""
    tap = _grown(inner, params.ptap_width)
    taps = _grown(tap, WELL_SPACE + WELL_OVER + params.ntap_width)
    return tap, taps, _grown(taps, WELL_OVER)


def right_sides(inner, params):
    """Metal1 of the right sides of the ptap ring (VSS) and the ntap ring (VDD) around inner."""
    tap, taps, _ = ring_boxes(inner, params)
    return {"VSS": ring_metal(tap, params.ptap_width, PTAP_INSET)[3],
            "VDD": ring_metal(taps, params.ntap_width, METAL_INSET)[3]}


def _grown(box, by):
    (x0, y0), (x1, y1) = box
    return (x0 - by, y0 - by), (x1 + by, y1 + by)


def guard_ring(cell, inner, params, ground="VSS", well="VDD"):
    """Draw a ptap ring around an inner box, an ntap ring in NWell around it, and nBuLay under all.

    Returns the ptap ring's outer box and the NWell's outer box."""
    (x0, y0), (x1, y1) = inner
    if (x1 - x0, y1 - y0) != (params.width, params.height):
        raise LayoutError(f"inner box {inner} is not the {params.width} by {params.height} nm of its parameters")
    tap, taps, outer = ring_boxes(inner, params)
    ptap_ring(cell, inner, params.ptap_width)

    # Ring the ptap ring with ntap at nmosi.c from its NWell
    ntap_ring(cell, _grown(tap, WELL_SPACE + WELL_OVER), params.ntap_width, well)

    # Join the strips' NWell into one ring and lay nBuLay under the whole tub
    (ox0, oy0), (ox1, oy1) = outer
    (tx0, ty0), (tx1, ty1) = tap
    inside = ((tx0 - WELL_SPACE, ty0 - WELL_SPACE), (tx1 + WELL_SPACE, ty1 + WELL_SPACE))
    (ix0, iy0), (ix1, iy1) = inside
    for box in (((ox0, oy0), (ox1, iy0)), ((ox0, iy1), (ox1, oy1)),
                ((ox0, iy0), (ix0, iy1)), ((ix1, iy0), (ox1, iy1))):
        cell.rect("NWell", box, well)
    cell.rect("nBuLay", outer, well)
    return tap, outer


def well_pin(outer, params, centre, width=PIN):
    """A pin box on the lower ntap strip's Metal1, centred at x = centre."""
    bottom = outer[0][1] + WELL_OVER
    return ((centre - width // 2, bottom + METAL_INSET), (centre + width // 2, bottom + params.ntap_width - METAL_INSET))


def needs(name, params):
    """What the layout rule check asks of the ring cell."""
    return {name: Needs((), "nbl")}


def netlist(name, params):
    """SPICE subcircuit of the ring cell and its probe nmos."""
    size = " ".join(f"{key}={value}" for key, value in PROBE.items())
    return (f"* {name}: generated by okelay.primitives.guard_ring\n"
            f".subckt {name} {' '.join(PORTS)}\n"
            f"XM D G S VSS sg13_lv_nmos {size}\n"
            ".ends\n")


SMALL = GuardRingParams()
LARGE = GuardRingParams(width=60000, height=20000)


def layout(name, params):
    """Draw the ring around its probe nmos, with VSS and VDD labelled on its lower sides."""
    cell = Cell(name)
    inner = ((0, 0), (params.width, params.height))
    drawn, (x, y) = _probe(params.width, params.height)
    cell.place_at("nmos", PROBE, (x, y), name="M")
    (source, drain), _ = strips(drawn)
    height = max(box[1][1] for box in drawn.shapes[gds_layer("Activ")])
    for port, ((a, b), (c, d)) in (("S", source), ("D", drain)):
        cell.pin(port, "Metal1", ((x + a, y + b), (x + c, y + d)))
    left, right = gate_strap(cell, x, drawn, y + height, "G")
    # Widen the lone gate's bar to the Metal1 minimum area (M1.d)
    cell.pin("G", "Metal1", ((left - GATE_PAD, y + height + 290), (right + GATE_PAD, y + height + 580)))
    tap, outer = guard_ring(cell, inner, params)
    (tx0, ty0), (tx1, _) = tap
    middle = (tx0 + tx1) // 2 // GRID * GRID
    cell.pin("VSS", "Metal1", ((middle - PIN // 2, ty0 + 90), (middle + PIN // 2, ty0 + params.ptap_width - 90)))
    cell.pin("VDD", "Metal1", well_pin(outer, params, middle))
    return cell
