"""LO limiter CMOS drivers"""

from dataclasses import dataclass

from ..layout.grid import Cell, LayoutError
from ..primitives.mos import strips as unit_strips
from ..tech import pcells
from ..tech.rules import GRID, rule

# The left half holds the P chain, from the axis outward. The right half is its
# mirror image with every P net exchanged for its N net, so the two drive
# nets see the same wiring.
MIRROR = {"ip": "in", "bp": "bn", "dp": "dn", "LON_D": "LOP_D"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

PAD = 700             # gate landing beside each device
GAP = 500             # to the next device
AXIS_GAP = 1400       # between the two replica halves
RAIL = 780            # ptap strip
NTAP = 1000           # ntap strip, NBL.a
NMOS_TOP = 3900       # top of every NMOS active area
GATE_GAP = 2500       # NMOS active top to PMOS active bottom
PMOS_TALLEST = 3000
RAIL_SPACE = 600      # active area to a tap strip
WELL_OVER = 240       # NWell beyond the ntap strip
CHANNEL_SPACE = 600
TRACK = 500
TRACK_SPACE = 500
RISER = 300
VIA1_BOX = 290
PAD_HEIGHT = 400      # Metal1 under a drain's Via1, M1.d on a short device
CROSSING = 2000       # half width of the crossing at the axis


@dataclass(frozen=True)
class Stage:
    """One inverter of the left half: input, output, and each device's width in um and fingers."""

    name: str
    a: str
    y: str
    nmos_um: float
    pmos_um: float
    nmos_fingers: int = 1
    pmos_fingers: int = 1


def stages(params):
    """The inverters of the left half, from the axis outward."""
    half = params.replica
    return [
        Stage("RP", "vm", "vm", half.nmos_um / 2, half.pmos_um / 2),
        Stage("1P", "ip", "bp", params.first.nmos_um, params.first.pmos_um, 1, 2),
        Stage("LP", "bp", "bn", params.latch.nmos_um, params.latch.pmos_um),
        Stage("2P", "bp", "dp", params.second.nmos_um, params.second.pmos_um, 1, 2),
        Stage("3P", "dp", "LON_D", params.third.nmos_um, params.third.pmos_um, 2, 4),
        Stage("OP", "LOP_D", "LON_D", params.output_latch.nmos_um, params.output_latch.pmos_um, 1, 2),
    ]


DUMMY = Stage("DP", "VSS", "VSS", 1.0, 3.0)


def mirrored(stage):
    """The right half's image of a left-half inverter."""
    swap = lambda net: MIRROR.get(net, net)
    return Stage(stage.name[:-1] + "N", swap(stage.a), swap(stage.y), stage.nmos_um, stage.pmos_um,
                 stage.nmos_fingers, stage.pmos_fingers)


def device_params(width_um, fingers):
    return {"w": pcells.um(width_um * 1000), "l": pcells.um(130), "ng": fingers}


def netlist_lines(params):
    """SPICE lines of both halves and the end dummies."""
    lines = []
    for stage in stages(params):
        for item in (stage, mirrored(stage)):
            for kind, width, fingers, rail in (("nmos", item.nmos_um, item.nmos_fingers, "VSS"),
                                               ("pmos", item.pmos_um, item.pmos_fingers, "VDD")):
                size = device_params(width, fingers)
                lines.append(f"X{kind[0].upper()}{item.name} {item.y} {item.a} {rail} {rail} sg13_lv_{kind}"
                             f" w={size['w']} l={size['l']} ng={fingers}")
    for side in ("L", "R"):
        for kind, width, rail in (("nmos", DUMMY.nmos_um, "VSS"), ("pmos", DUMMY.pmos_um, "VDD")):
            size = device_params(width, 1)
            lines.append(f"XD{kind[0].upper()}{side} {rail} {rail} {rail} {rail} sg13_lv_{kind}"
                         f" w={size['w']} l={size['l']} ng=1")
    return lines


def required_dummies():
    """Names of the dummy devices at both ends of the row, left end first."""
    return ["DNL", "DPL", "DNR", "DPR"]


def _active(kind, params):
    drawn = pcells.draw(kind, params)
    active = max(drawn.shapes[(1, 0)], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    return drawn, active[1][0], active[1][1]


class _Half:
    """Shapes of the left half, copied into the cell with their mirror image."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.devices = []

    def rect(self, layer, box, net):
        self.shapes.append((layer, box, net))

    def via(self, layer, box, net):
        scratch = Cell("scratch")
        scratch.via(layer, box, net)
        for shape in scratch.design.rects.values():
            self.rect(shape.layer[0], tuple(tuple(int(v) for v in corner) for corner in shape.xy), net)

    def device(self, kind, params, xy, name, width):
        self.devices.append((kind, params, xy, name, width))

    def commit(self, swap):
        for layer, box, net in self.shapes:
            (x0, y0), (x1, y1) = box
            self.cell.rect(layer, box, net)
            self.cell.rect(layer, ((-x1, y0), (-x0, y1)), swap(net))
        for kind, params, (x, y), name, width in self.devices:
            self.cell.place_at(kind, params, (x, y), name=name)
            self.cell.place_at(kind, params, (-x - width, y), name=name[:-1] + "R")


def _strap(half, x, drawn, edge, net, below=False):
    """Join a device's gate fingers with poly and Metal1 above its active area, or below it."""
    _, gates = unit_strips(drawn)
    contact = rule("Cnt.a")
    centres = [x + (a[0] + b[0]) // 2 for a, b in gates]
    left, right = centres[0] - contact // 2, centres[-1] + contact // 2

    def span(a, b):
        return (edge + a, edge + b) if not below else (edge - b, edge - a)

    poly = span(175, 610)
    half.rect("GatPoly", ((left - rule("Cnt.d"), poly[0]), (right + rule("Cnt.d"), poly[1])), net)
    for centre in centres:
        cut = span(350, 510)
        half.rect("Cont", ((centre - contact // 2, cut[0]), (centre + contact // 2, cut[1])), net)
    bar = span(290, 580)
    half.rect("Metal1", ((left - rule("M1.c1"), bar[0]), (right + rule("M1.c1"), bar[1])), net)
    return left - rule("M1.c1"), right + rule("M1.c1")


def layout(name, params):
    """Draw both inverter chains as mirror images about x = 0, with their wiring on Metal2 and Metal3."""
    cell = Cell(name)
    half = _Half(cell)
    pmos_bottom = NMOS_TOP + GATE_GAP
    ntap_bottom = pmos_bottom + PMOS_TALLEST + RAIL_SPACE
    well_top = ntap_bottom + NTAP + WELL_OVER
    track_bottom = well_top + CHANNEL_SPACE

    # Name the channel's tracks bottom up
    order = ["vm", "ip", "bp", "bn", "dp", "LON_D", "LOP_D"]
    tracks = {net: (track_bottom + index * (TRACK + TRACK_SPACE), track_bottom + index * (TRACK + TRACK_SPACE) + TRACK)
              for index, net in enumerate(order)}
    risers = {net: [] for net in order}

    right = -AXIS_GAP // 2
    for stage in stages(params) + [DUMMY]:
        nmos = device_params(stage.nmos_um, stage.nmos_fingers)
        pmos = device_params(stage.pmos_um, stage.pmos_fingers)
        n_drawn, n_width, n_height = _active("nmos", nmos)
        p_drawn, p_width, p_height = _active("pmos", pmos)
        if n_height > NMOS_TOP - RAIL - RAIL_SPACE or p_height > PMOS_TALLEST:
            raise LayoutError(f"inverter {stage.name} is taller than the driver row")
        width = max(n_width, p_width)
        x = (right - width) // GRID * GRID
        dummy = stage is DUMMY
        half.device("nmos", nmos, (x, NMOS_TOP - n_height), "DNL" if dummy else f"N{stage.name}L", n_width)
        half.device("pmos", pmos, (x, pmos_bottom), "DPL" if dummy else f"P{stage.name}L", p_width)

        # Take sources to the rails and join drains on Metal2
        n_strips, _ = unit_strips(n_drawn)
        p_strips, _ = unit_strips(p_drawn)
        drain_nets = ("VSS", "VDD") if dummy else (stage.y, stage.y)
        for strips, bottom, height, rail, drain in ((n_strips, NMOS_TOP - n_height, n_height, "VSS", drain_nets[0]),
                                                    (p_strips, pmos_bottom, p_height, "VDD", drain_nets[1])):
            centres = []
            for number, ((a, _), (b, _)) in enumerate(strips):
                if number % 2 == 0 or dummy:
                    if rail == "VSS":
                        half.rect("Metal1", ((x + a, RAIL - 90 - 200), (x + b, bottom + height // 2)), rail)
                    else:
                        half.rect("Metal1", ((x + a, bottom + height // 2), (x + b, ntap_bottom + 200)), rail)
                    continue
                centre = x + (a + b) // 2
                middle = (bottom + height // 2) // GRID * GRID
                box = ((centre - VIA1_BOX // 2, middle - VIA1_BOX // 2), (centre + VIA1_BOX // 2, middle + VIA1_BOX // 2))
                half.via("Via1", box, drain)
                half.rect("Metal1", ((centre - VIA1_BOX // 2, middle - PAD_HEIGHT // 2),
                                     (centre + VIA1_BOX // 2, middle + PAD_HEIGHT // 2)), drain)
                centres.append((centre, middle))
            if len(centres) > 1:
                y = centres[0][1]
                half.rect("Metal2", ((centres[0][0] - VIA1_BOX // 2, y - VIA1_BOX // 2),
                                     (centres[-1][0] + VIA1_BOX // 2, y + VIA1_BOX // 2)), drain)

        # Strap the gates and join them across the gap
        gate = "VSS" if dummy else stage.a
        n_bar = _strap(half, x, n_drawn, NMOS_TOP, gate)
        p_bar = _strap(half, x, p_drawn, pmos_bottom, "VDD" if dummy else gate, below=True)
        if dummy:
            half.rect("Metal1", ((x + n_strips[0][0][0], NMOS_TOP),
                                 (max(n_bar[1], x + n_strips[-1][1][0]), NMOS_TOP + 580)), "VSS")
            half.rect("Metal1", ((x + p_strips[0][0][0], pmos_bottom - 580),
                                 (max(p_bar[1], x + p_strips[-1][1][0]), pmos_bottom)), "VDD")
            right = x - GAP
            break
        pad = (x - PAD, x - PAD + VIA1_BOX + 120)
        half.rect("Metal1", ((pad[0], NMOS_TOP + 290), (max(n_bar[1], p_bar[1]), pmos_bottom - 290)), gate)
        middle = (NMOS_TOP + pmos_bottom) // 2 // GRID * GRID
        landing = (pad[0] + 60, pad[0] + 60 + VIA1_BOX)
        half.via("Via1", ((landing[0], middle - VIA1_BOX // 2), (landing[1], middle + VIA1_BOX // 2)), gate)

        # Run both risers up to the channel
        (a, _), (b, _) = n_strips[1]
        drain_x = x + (a + b) // 2
        n_middle = (NMOS_TOP - n_height // 2) // GRID * GRID
        for net, column, start in ((stage.a, (landing[0], landing[1]), middle - VIA1_BOX // 2),
                                   (stage.y, (drain_x - VIA1_BOX // 2, drain_x + VIA1_BOX // 2), n_middle - VIA1_BOX // 2)):
            low, high = tracks[net]
            half.rect("Metal2", ((column[0], start), (column[1], high)), net)
            half.via("Via2", ((column[0], low), (column[1], high)), net)
            risers[net].append(column)
        right = pad[0] - GAP

    # Draw the rails and the well across the row
    left_edge = right - GAP
    span = pcells.um(-2 * left_edge)
    cell.place_at("ptap1", {"w": span, "l": pcells.um(RAIL)}, (left_edge, 0), name="TVSS")
    cell.place_at("ntap1", {"w": span, "l": pcells.um(NTAP)}, (left_edge, ntap_bottom), name="TVDD")
    cell.rect("NWell", ((left_edge - WELL_OVER, pmos_bottom - 600), (-left_edge + WELL_OVER, well_top)), "VDD")

    # Draw the tracks, crossing the drive pairs over at the axis
    columns = risers["ip"]
    half.rect("Metal3", ((left_edge + 1000, tracks["ip"][0]), (max(c[1] for c in columns), tracks["ip"][1])), "ip")
    for net in ("dp",):
        columns = risers[net]
        half.rect("Metal3", ((min(c[0] for c in columns), tracks[net][0]),
                             (max(c[1] for c in columns), tracks[net][1])), net)
    columns = risers["vm"]
    half.rect("Metal3", ((min(c[0] for c in columns), tracks["vm"][0]), (0, tracks["vm"][1])), "vm")
    for near, far in (("bp", "bn"), ("LON_D", "LOP_D")):
        for net in (near, far):
            columns = risers[net]
            half.rect("Metal3", ((min(c[0] for c in columns), tracks[net][0]), (-CROSSING, tracks[net][1])), net)
    half.commit(lambda net: MIRROR.get(net, net))
    for near, far in (("bp", "bn"), ("LON_D", "LOP_D")):
        _cross(cell, near, far, tracks[near], tracks[far])

    # Label the ports on the tracks and rails
    for net in ("ip", "LON_D"):
        columns = risers[net]
        x = left_edge + 1000 if net == "ip" else min(c[0] for c in columns) // GRID * GRID
        for label, box in ((net, ((x, tracks[net][0]), (x + 1000, tracks[net][1]))),
                           (MIRROR[net], ((-x - 1000, tracks[net][0]), (-x, tracks[net][1])))):
            cell.pin(label, "Metal3", box)
    cell.pin("vm", "Metal3", ((-500, tracks["vm"][0]), (500, tracks["vm"][1])))
    cell.pin("VSS", "Metal1", ((left_edge + 100, 90), (-left_edge - 100, RAIL - 90)))
    cell.pin("VDD", "Metal1", ((left_edge + 100, ntap_bottom + 90), (-left_edge - 100, ntap_bottom + NTAP - 90)))
    return cell


def _cross(cell, near, far, near_track, far_track):
    """Join each left track to the right track of its own net.

    The near net climbs to its far track on Metal4 and the far net drops to
    its near track on Metal3, so each net has the same length of wire and
    only the metal of the short crossing differs."""
    low, high = near_track
    top_low, top_high = far_track
    width = high - low

    # Take the near net up on Metal4 and over the axis
    cell.via("Via3", ((-CROSSING, low), (-CROSSING + width, high)), near)
    cell.rect("Metal4", ((-CROSSING, low), (-CROSSING + width, top_high)), near)
    cell.rect("Metal4", ((-CROSSING, top_low), (CROSSING, top_high)), near)
    cell.via("Via3", ((CROSSING - width, top_low), (CROSSING, top_high)), near)

    # Take the far net over the axis on Metal3 and down
    cell.rect("Metal3", ((-CROSSING, top_low), (CROSSING - width - rule("Mn.b") - 40, top_high)), far)
    drop = CROSSING - 2 * width - rule("Mn.b") - 40
    cell.rect("Metal3", ((drop, low), (drop + width, top_high)), far)
    cell.rect("Metal3", ((drop, low), (CROSSING, high)), far)
