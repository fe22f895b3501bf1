"""Second LO limiter layout"""

from ..layout.grid import Cell, LayoutError
from ..primitives.rings import sparse_ptap_ring
from ..rules.needs import Needs
from ..tech.rules import GRID
from . import lo_limiter_fast, lo_limiter_fast_gain as gain, lo_limiter_fast_phases as phases

PORTS = lo_limiter_fast.PORTS

RING_CLEARANCE = 1000  # content to the ring's inner edge
RING = 780             # ptap strip
JOG = 200              # Metal2 jogs between the gain section and the phases row, at M2.a
VIA_PAD = 300          # Via2 on a stub
LOW_JOG = 300          # above the gain section's top edge
HIGH_JOG = 1100
ROW_GAP = 2000         # gain section's top edge to the phases row's bottom
STRAP = 1000           # supply straps and stubs
VDD_STRAP_X = 20500    # Metal4 strap from the gain section's VDD rail to the ntap rail
VDD_STUB_IN = 15900    # inner edge of the Metal5 VDD stubs from the phases row's axis
VSS_STRAP = 1000       # Metal1 straps from the gain section's bottom strip to the ring
VSS_LANDING = 2000     # length of the VSS stack on the ring's right side


def needs(name, params=lo_limiter_fast.DEFAULT):
    """One ptap ring around every device, and the dummies of both rows."""
    return {name: Needs(gain.required_dummies(params) + phases.required_dummies(params), "ptap")}


def netlist(name, params=lo_limiter_fast.DEFAULT):
    return lo_limiter_fast.netlist(name, params)


def _pin(cell, net):
    found = [(metal, box) for name, metal, box in cell.labels if name == net]
    if len(found) != 1:
        raise LayoutError(f"{cell.name} has {len(found)} pins named {net}, not one")
    return found[0]


def _riser(cell, net):
    """The Metal2 riser that starts under a pin of the phases row."""
    _, ((px0, py0), (px1, py1)) = _pin(cell, net)
    found = [tuple(map(tuple, shape.xy.tolist())) for shape in cell.design.rects.values()
             if shape.netname == net and shape.layer[0] == "Metal2"]
    found = [box for box in found if box[0][1] == py0 and px0 <= box[0][0] and box[1][0] <= px1]
    if not found:
        raise LayoutError(f"{cell.name} has no Metal2 riser under its {net} pin")
    return max(found, key=lambda box: box[1][1])


def _moved(box, offset):
    (x0, y0), (x1, y1) = box
    return (x0 + offset[0], y0 + offset[1]), (x1 + offset[0], y1 + offset[1])


def layout(name, params=lo_limiter_fast.DEFAULT):
    """The gain section with the phases row above it, in one ptap ring."""
    cell = Cell(name)
    lower = gain.layout(f"{name}_gain", params)
    upper = phases.layout(f"{name}_phases", params)
    cell.merge(lower, (0, 0), "gain")
    (_, _), (_, gain_top) = lower.bbox()

    # Centre the phases row between the gain section's ip and in stubs
    stubs = {net: _pin(lower, net)[1] for net in ("ip", "in", "ap", "an")}
    axis = (stubs["ip"][0][0] + stubs["in"][1][0]) // 2 // GRID * GRID
    row = gain_top + ROW_GAP
    offset = (axis, row)
    cell.merge(upper, offset, "phases")
    targets = {net: _moved(_riser(upper, net), offset) for net in ("ip", "in", "ap", "an")}

    # Join each stub to the Metal2 riser under its pin: up on Metal3, across on Metal2
    for net, level in (("ip", LOW_JOG), ("in", LOW_JOG), ("ap", HIGH_JOG), ("an", HIGH_JOG)):
        (sx0, _), (sx1, sy1) = stubs[net]
        (tx0, ty0), (tx1, _) = targets[net]
        jog = (gain_top + level, gain_top + level + JOG)
        pad = (jog[0], jog[0] + VIA_PAD)
        middle = (sx0 + sx1) // 2
        cell.rect("Metal3", ((sx0, sy1 - GRID), (sx1, pad[1])), net)
        cell.via("Via2", ((middle - VIA_PAD // 2, pad[0]), (middle + VIA_PAD // 2, pad[1])), net)
        cell.rect("Metal2", ((min(middle - VIA_PAD // 2, tx0), jog[0]), (max(middle + VIA_PAD // 2, tx1), jog[1])), net)
        cell.rect("Metal2", ((tx0, jog[0]), (tx1, ty0 + GRID)), net)

    # Join the gain section's VDD rail to the ntap rail on Metal4
    _, vdd_rail = _pin(lower, "VDD")
    _, ntap = _pin(upper, "VDD")
    (_, ry0), (_, ry1) = vdd_rail
    (nx0, ny0), (_, ny1) = _moved(ntap, offset)
    strap = (VDD_STRAP_X, VDD_STRAP_X + STRAP)
    cell.stack(((strap[0], ry0), (strap[1], ry1)), "Metal2", "Metal4", "VDD")
    cell.rect("Metal4", ((strap[0], ry0), (strap[1], ny1)), "VDD")
    cell.rect("Metal1", ((strap[0], ny0), (nx0 + STRAP, ny1)), "VDD")
    cell.stack(((strap[0], ny0), (strap[1], ny1)), "Metal1", "Metal4", "VDD")

    # Draw the ring around everything
    (x0, y0), (x1, y1) = cell.bbox()
    inner = ((x0 - RING_CLEARANCE, y0 - RING_CLEARANCE), (x1 + RING_CLEARANCE, y1 + RING_CLEARANCE))
    (ox0, oy0), (ox1, oy1) = sparse_ptap_ring(cell, inner, RING)
    (ix0, iy0), (ix1, iy1) = inner

    # Strap both rows' VSS strips to the ring on Metal1
    _, bottom = _pin(lower, "VSS")
    (bx0, by0), (bx1, by1) = bottom
    for x in (bx0, bx1 - VSS_STRAP):
        cell.rect("Metal1", ((x, iy0 - RING // 2), (x + VSS_STRAP, by1)), "VSS")
    _, rail = _pin(upper, "VSS")
    (px0, py0), (px1, py1) = _moved(rail, offset)
    cell.rect("Metal1", ((px1 - VSS_STRAP, py0), (ix1 + RING // 2, py1)), "VSS")

    # Take both drive risers and two VDD stubs over the ring to the top edge
    for net in ("LOP_D", "LON_D"):
        _, riser = _pin(upper, net)
        (rx0, _), (rx1, ry1) = _moved(riser, offset)
        cell.rect("Metal5", ((rx0, ry1 - GRID), (rx1, oy1)), net)
        cell.pin(net, "Metal5", ((rx0, oy1 - STRAP), (rx1, oy1)))
    for side in (-1, 1):
        left = axis + VDD_STUB_IN if side > 0 else axis - VDD_STUB_IN - STRAP
        box = ((left, ny0), (left + STRAP, ny1))
        if box[0][0] < nx0:
            raise LayoutError(f"the VDD stub at {box} misses the ntap rail")
        cell.stack(box, "Metal1", "Metal5", "VDD")
        cell.rect("Metal5", ((left, ny0), (left + STRAP, oy1)), "VDD")
    cell.pin("VDD", "Metal5", ((axis + VDD_STUB_IN, oy1 - STRAP), (axis + VDD_STUB_IN + STRAP, oy1)))

    # Take VSS up from the ring's right side, below the phases row
    middle = (iy0 + gain_top) // 2 // GRID * GRID
    landing = ((ox1 - RING + 90, middle - VSS_LANDING // 2), (ox1 - 90, middle + VSS_LANDING // 2))
    cell.stack(landing, "Metal1", "Metal5", "VSS")
    cell.pin("VSS", "Metal5", landing)

    # Take VSS up at the ring's top left corner too, for the block's decoupling
    corner = ((ox0 + 90, oy1 - RING + 90), (ox0 + RING - 90, oy1 - 90))
    cell.stack(corner, "Metal1", "Metal5", "VSS")
    cell.label("VSS", "Metal5", corner)

    # Run the inputs over the ring to the left edge
    for net in ("LOP", "LON"):
        _, ((lx0, ly0), (lx1, ly1)) = _pin(lower, net)
        cell.rect("Metal3", ((ox0, ly0), (lx1, ly1)), net)
        cell.pin(net, "Metal3", ((ox0, ly0), (ox0 + STRAP, ly1)))
    return cell
