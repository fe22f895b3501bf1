"""Second LO limiter phases row"""

from ..layout.grid import Cell, LayoutError
from ..primitives.mos import strips as unit_strips
from ..primitives.rings import tap_strip
from ..tech import pcells
from ..tech.rules import GRID, rule
from . import lo_limiter_fast

PORTS = ["ip", "in", "ap", "an", "LOP_D", "LON_D", "VDD", "VSS"]

# Nets of the left half and their images in the right half
MIRROR = {"ip": "in", "ap": "an", "dp": "dn", "ep": "en", "LOP_D": "LON_D"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# Channel row of each left-half net, counted up from the cell's bottom edge.
# Nets that share a row never overlap in x.
ROWS = {"ip": 0, "ap": 1, "LOP_D": 1, "dn": 2, "ep": 2, "dp": 3}
ROW_COUNT = 4

PAD = 700             # gate landing beside each device
GAP = 500             # to the next device
REST_X = 1400         # outer edge of each rest device from the axis
TRACK = 300
TRACK_PITCH = 800
RAIL = 780            # ptap strip
NTAP = 1000           # ntap strip, NBL.a
RAIL_SPACE = 400      # active area to a tap strip
GATE_GAP = 1400       # NMOS active top to PMOS active bottom
WELL_OVER = 240       # NWell beyond the ntap strip
VIA1_BOX = 290
PAD_HEIGHT = 400      # Metal1 under a drain's Via1, M1.d on a short device
PIN = 800
AXIS_END = 500        # half-row tracks stop this far from the axis
JOG = 500             # Metal3 jog of the crossing
RISER = 1000          # Metal5 width of the drive outputs


def stages(params):
    """Inverters of the left half from the axis outward: prefix, sizes, input and output."""
    return [("L", params.latch, "dp", "dn"),
            ("D", params.decision, "ap", "dp"),
            ("A", params.self_biased, "ip", "ap"),
            ("E", params.predriver, "dp", "ep"),
            ("O", params.driver, "ep", "LOP_D")]


def devices(params=lo_limiter_fast.DEFAULT):
    """Instance names of every device in the row, as the limiter's netlist names them."""
    names = [f"X{kind}{prefix}{phase}" for prefix, _, _, _ in stages(params)
             for phase in ("P", "N") for kind in ("N", "P")]
    return names + ["XNR1", "XNR2"] + required_dummies(params)


def required_dummies(params=lo_limiter_fast.DEFAULT):
    """Names of the dummy devices at both ends of the row, left end first."""
    return ["XDN0", "XDP0", "XDN1", "XDP1"]


def netlist(name, params=lo_limiter_fast.DEFAULT):
    """SPICE of the row as one subcircuit of the limiter's own device lines."""
    _check(params)
    names = set(devices(params))
    lines = [f"* {name}: phases row of the second LO limiter", f".subckt {name} {' '.join(PORTS)}"]
    lines += [line for line in lo_limiter_fast.device_lines(params) if line.split()[0] in names]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _check(params):
    if not isinstance(params, lo_limiter_fast.FastLimiterParams):
        raise LayoutError(f"params = {params!r} is not a FastLimiterParams")


def _active(kind, mos):
    drawn = pcells.draw(kind, mos.kit())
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

    def device(self, kind, mos, xy, names, width):
        self.devices.append((kind, mos, xy, names, width))

    def commit(self):
        for layer, box, net in self.shapes:
            (x0, y0), (x1, y1) = box
            self.cell.rect(layer, box, net)
            self.cell.rect(layer, ((-x1, y0), (-x0, y1)), MIRROR.get(net, net))
        for kind, mos, (x, y), (left, right), width in self.devices:
            self.cell.place_at(kind, mos.kit(), (x, y), name=left)
            self.cell.place_at(kind, mos.kit(), (-x - width, y), name=right)


def _strap(target, x, drawn, edge, net, below=False):
    """Join a device's gate fingers with poly and Metal1 above its active area, or below it."""
    _, gates = unit_strips(drawn)
    contact = rule("Cnt.a")
    centres = [x + (a[0] + b[0]) // 2 for a, b in gates]
    left, right = centres[0] - contact // 2, centres[-1] + contact // 2

    def span(a, b):
        return (edge + a, edge + b) if not below else (edge - b, edge - a)

    poly = span(175, 610)
    target.rect("GatPoly", ((left - rule("Cnt.d"), poly[0]), (right + rule("Cnt.d"), poly[1])), net)
    for centre in centres:
        cut = span(350, 510)
        target.rect("Cont", ((centre - contact // 2, cut[0]), (centre + contact // 2, cut[1])), net)
    bar = span(290, 580)
    target.rect("Metal1", ((left - rule("M1.c1"), bar[0]), (right + rule("M1.c1"), bar[1])), net)
    return left - rule("M1.c1"), right + rule("M1.c1")


def _drain_via(target, centre, middle, net):
    """Drop a drain strip onto Metal2 at one height."""
    half = VIA1_BOX // 2
    target.via("Via1", ((centre - half, middle - half), (centre + half, middle + half)), net)
    target.rect("Metal1", ((centre - half, middle - PAD_HEIGHT // 2), (centre + half, middle + PAD_HEIGHT // 2)), net)


def _track(row):
    bottom = row * TRACK_PITCH
    return bottom, bottom + TRACK


def _riser(target, column, net, top, risers):
    """Run a Metal2 riser from a landing down to the net's track."""
    low, high = _track(ROWS[net])
    target.rect("Metal2", ((column[0], low), (column[1], top)), net)
    target.via("Via2", ((column[0], low), (column[1], high)), net)
    risers[net].append(column)


def layout(name, params=lo_limiter_fast.DEFAULT):
    """Draw both phase chains as mirror images about x = 0 over a channel of Metal3 tracks."""
    _check(params)
    cell = Cell(name)
    half = _Half(cell)

    # Size the rows to the tallest finger of each type
    inverters = [inverter for _, inverter, _, _ in stages(params)] + [params.driver_dummy]
    n_tallest = max(max(_active("nmos", inverter.nmos)[2] for inverter in inverters),
                    _active("nmos", params.rest)[2])
    p_tallest = max(_active("pmos", inverter.pmos)[2] for inverter in inverters)
    channel_top = _track(ROW_COUNT - 1)[1]
    rail_bottom = channel_top
    rail_top = rail_bottom + RAIL
    nmos_top = rail_top + RAIL_SPACE + n_tallest
    pmos_bottom = nmos_top + GATE_GAP
    ntap_bottom = pmos_bottom + p_tallest + RAIL_SPACE
    well_top = ntap_bottom + NTAP + WELL_OVER
    risers = {net: [] for net in ROWS}
    columns = {}

    # Draw the rest stack across the axis
    right = _rest_stack(cell, params, rail_top, risers)

    # Draw the inverters from the axis outward, then the end dummy
    for prefix, inverter, gate, drain in stages(params) + [("", params.driver_dummy, None, None)]:
        dummy = gate is None
        n_drawn, n_width, n_height = _active("nmos", inverter.nmos)
        p_drawn, p_width, p_height = _active("pmos", inverter.pmos)
        width = max(n_width, p_width)
        x = (right - width) // GRID * GRID
        names = [("XDN0", "XDN1"), ("XDP0", "XDP1")] if dummy else \
            [(f"X{kind}{prefix}P", f"X{kind}{prefix}N") for kind in ("N", "P")]
        half.device("nmos", inverter.nmos, (x, nmos_top - n_height), names[0], n_width)
        half.device("pmos", inverter.pmos, (x, pmos_bottom), names[1], p_width)

        # Take sources to the rails and join drains on Metal2
        n_strips, _ = unit_strips(n_drawn)
        p_strips, _ = unit_strips(p_drawn)
        drains = {}
        for strips, bottom, height, rail in ((n_strips, nmos_top - n_height, n_height, "VSS"),
                                             (p_strips, pmos_bottom, p_height, "VDD")):
            centres = []
            for number, ((a, _), (b, _)) in enumerate(strips):
                if number % 2 == 0 or dummy:
                    if rail == "VSS":
                        half.rect("Metal1", ((x + a, rail_top - 290), (x + b, bottom + height // 2)), rail)
                    else:
                        half.rect("Metal1", ((x + a, bottom + height // 2), (x + b, ntap_bottom + 200)), rail)
                    continue
                centre = x + (a + b) // 2
                middle = (bottom + height // 2) // GRID * GRID

                # Land PMOS drains at their lower end, so that the riser to the channel stays short
                if rail == "VDD":
                    middle = bottom + PAD_HEIGHT // 2
                _drain_via(half, centre, middle, drain)
                centres.append((centre, middle))
            if len(centres) > 1:
                y = centres[0][1]
                half.rect("Metal2", ((centres[0][0] - VIA1_BOX // 2, y - VIA1_BOX // 2),
                                     (centres[-1][0] + VIA1_BOX // 2, y + VIA1_BOX // 2)), drain)
            drains[rail] = centres

        # Strap the gates and join them across the gap
        n_bar = _strap(half, x, n_drawn, nmos_top, "VSS" if dummy else gate)
        p_bar = _strap(half, x, p_drawn, pmos_bottom, "VDD" if dummy else gate, below=True)
        if dummy:
            half.rect("Metal1", ((x + n_strips[0][0][0], nmos_top),
                                 (max(n_bar[1], x + n_strips[-1][1][0]), nmos_top + 580)), "VSS")
            half.rect("Metal1", ((x + p_strips[0][0][0], pmos_bottom - 580),
                                 (max(p_bar[1], x + p_strips[-1][1][0]), pmos_bottom)), "VDD")
            right = x - GAP
            break
        pad = x - PAD
        half.rect("Metal1", ((pad, nmos_top + 290), (max(n_bar[1], p_bar[1]), pmos_bottom - 290)), gate)
        landing = (pad + 60, pad + 60 + VIA1_BOX)
        half.via("Via1", ((landing[0], nmos_top + 290), (landing[1], nmos_top + 580)), gate)

        # Run the gate and drain risers down to the channel
        drain_x = drains["VSS"][0][0]
        if drains["VDD"][0][0] != drain_x:
            raise LayoutError(f"inverter {prefix}: NMOS and PMOS drains are not aligned, "
                              f"so the row needs equal gate lengths in each inverter")
        _riser(half, landing, gate, nmos_top + 580, risers)
        drain_column = (drain_x - VIA1_BOX // 2, drain_x + VIA1_BOX // 2)
        _riser(half, drain_column, drain, drains["VDD"][0][1] + VIA1_BOX // 2, risers)
        columns[prefix] = (landing, drain_column)
        right = pad - GAP

    # Draw the tracks of the left half
    left_edge = right
    _tracks(half, risers, columns)
    half.commit()
    _cross(cell, _track(ROWS["dn"]), _track(ROWS["dp"]))

    # Draw the rails and the well across the row
    tap_strip(cell, ((left_edge, rail_bottom), (-left_edge, rail_bottom + RAIL)), "ptap", "VSS")
    tap_strip(cell, ((left_edge, ntap_bottom), (-left_edge, ntap_bottom + NTAP)), "ntap", "VDD")
    cell.rect("NWell", ((left_edge - WELL_OVER, pmos_bottom - 600), (-left_edge + WELL_OVER, well_top)), "VDD")

    # Take the drive outputs up to the top edge on Metal5
    centre = columns["O"][1][0] + VIA1_BOX // 2
    low, high = _track(ROWS["LOP_D"])
    for net, sign in (("LOP_D", 1), ("LON_D", -1)):
        a, b = sorted((sign * (centre - RISER // 2), sign * (centre + RISER // 2)))
        cell.stack(((a, low), (b, high)), "Metal3", "Metal5", net)
        cell.rect("Metal5", ((a, low), (b, well_top)), net)
        cell.pin(net, "Metal5", ((a, well_top - RISER), (b, well_top)))

    # Label the inputs and feedback ends on their tracks
    landing = columns["A"][0]
    low, high = _track(ROWS["ip"])
    _pin_pair(cell, "ip", ((landing[0] - PIN + VIA1_BOX, low), (landing[1], high)))
    drain_column = columns["A"][1]
    low, high = _track(ROWS["ap"])
    _pin_pair(cell, "ap", ((drain_column[0], low), (drain_column[0] + PIN, high)))
    cell.pin("VSS", "Metal1", ((left_edge + 100, rail_bottom + 90), (-left_edge - 100, rail_top - 90)))
    cell.pin("VDD", "Metal1", ((left_edge + 100, ntap_bottom + 90), (-left_edge - 100, ntap_bottom + NTAP - 90)))
    return cell


def _pin_pair(cell, net, box):
    (x0, y0), (x1, y1) = box
    cell.pin(net, "Metal3", box)
    cell.pin(MIRROR[net], "Metal3", ((-x1, y0), (-x0, y1)))


def _rest_stack(cell, params, rail_top, risers):
    """Draw XNR1 left of the axis and XNR2 right of it, joined on Metal1, and return the free edge.

    Both sit low in the NMOS row, next to the ptap strip, because that keeps
    their risers to ap and dp short."""
    drawn, width, height = _active("nmos", params.rest)
    if params.rest.fingers != 1:
        raise LayoutError(f"rest fingers = {params.rest.fingers}: the rest stack is drawn for single-finger devices")
    x = -REST_X
    bottom = rail_top + RAIL_SPACE
    top = bottom + height
    cell.place_at("nmos", params.rest.kit(), (x, bottom), name="XNR1")
    cell.place_at("nmos", params.rest.kit(), (-x - width, bottom), name="XNR2")
    outer, inner = [x + (a + b) // 2 for (a, _), (b, _) in unit_strips(drawn)[0]]
    middle = (bottom + height // 2) // GRID * GRID

    # Join the inner strips on Metal1 across the axis
    cell.rect("Metal1", ((inner - 80, middle - VIA1_BOX // 2), (-inner + 80, middle + VIA1_BOX // 2)), "xr")

    # Tie the outer strip of XNR2 to the rail
    cell.rect("Metal1", ((-outer - 80, rail_top - 290), (-outer + 80, middle)), "VSS")

    # Drop the drain of XNR1 onto dp, and mirror its riser on dn to balance the pair
    _drain_via(cell, outer, middle, "dp")
    column = (outer - VIA1_BOX // 2, outer + VIA1_BOX // 2)
    _riser(cell, column, "dp", middle + VIA1_BOX // 2, risers)
    low, high = _track(ROWS["dp"])
    cell.rect("Metal2", ((-column[1], low), (-column[0], middle + VIA1_BOX // 2)), "dn")
    cell.via("Via2", ((-column[1], low), (-column[0], high)), "dn")

    # Strap both gates and land them beside the devices
    pad = x - PAD
    landing = (pad + 60, pad + 60 + VIA1_BOX)
    for gate, sign in (("ap", 1), ("an", -1)):
        flip = _Flip(cell, sign)
        _, right = _strap(flip, x, drawn, top, gate)
        flip.rect("Metal1", ((pad, top + 290), (right, top + 580)), gate)
        flip.via("Via1", ((landing[0], top + 290), (landing[1], top + 580)), gate)
        low, high = _track(ROWS["ap"])
        flip.rect("Metal2", ((landing[0], low), (landing[1], top + 580)), gate)
        flip.via("Via2", ((landing[0], low), (landing[1], high)), gate)
        if sign == 1:
            risers["ap"].append(landing)
    return x - PAD - GAP


class _Flip:
    """Draws into a cell as drawn, or mirrored about x = 0."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def _box(self, box):
        (x0, y0), (x1, y1) = box
        return box if self.sign == 1 else ((-x1, y0), (-x0, y1))

    def rect(self, layer, box, net):
        self.cell.rect(layer, self._box(box), net)

    def via(self, layer, box, net):
        self.cell.via(layer, self._box(box), net)


def _tracks(half, risers, columns):
    """Draw the left half's Metal3 tracks between the outermost and innermost riser of each net."""
    for net in ("dp", "dn"):
        low, high = _track(ROWS[net])
        half.rect("Metal3", ((min(c[0] for c in risers[net]), low), (-AXIS_END, high)), net)
    for net in ("ap", "ep"):
        low, high = _track(ROWS[net])
        half.rect("Metal3", ((min(c[0] for c in risers[net]), low), (max(c[1] for c in risers[net]), high)), net)
    landing = columns["A"][0]
    low, high = _track(ROWS["ip"])
    half.rect("Metal3", ((landing[0] - PIN + VIA1_BOX, low), (landing[1], high)), "ip")


def _cross(cell, lower, upper):
    """Swap the rows of dp and dn at the axis.

    Left of the axis dp runs on the upper row and dn on the lower one, and
    the right half has them the other way round. dp steps down on a Metal3
    jog at the axis, and dn passes under the jog on Metal2 between the rows."""
    low, high = lower
    top_low, top_high = upper
    jog = JOG // 2

    # Step dp down from the upper row to the lower row
    cell.rect("Metal3", ((-AXIS_END, top_low), (jog, top_high)), "dp")
    cell.rect("Metal3", ((-jog, low), (jog, top_high)), "dp")
    cell.rect("Metal3", ((-jog, low), (AXIS_END, high)), "dp")

    # Take dn up between the rows and under the jog
    near = (-AXIS_END - VIA1_BOX, -AXIS_END)
    far = (AXIS_END, AXIS_END + VIA1_BOX)
    between = (high + top_low) // 2 // GRID * GRID
    lane = (between - VIA1_BOX // 2, between + VIA1_BOX // 2)
    cell.via("Via2", ((near[0], low), (near[1], high)), "dn")
    cell.rect("Metal2", ((near[0], low), (near[1], lane[1])), "dn")
    cell.rect("Metal2", ((near[0], lane[0]), (far[1], lane[1])), "dn")
    cell.rect("Metal2", ((far[0], lane[0]), (far[1], top_high)), "dn")
    cell.via("Via2", ((far[0], top_low), (far[1], top_high)), "dn")
