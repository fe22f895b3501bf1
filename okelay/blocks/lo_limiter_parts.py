"""LO limiter coupling capacitors and bias divider"""

from ..layout.grid import Cell, LayoutError
from ..primitives import rppd_array
from ..primitives.rings import ptap_ring
from ..tech import pcells
from ..tech.rules import GRID, rule, snap

LEAD = 2000          # top plate lead and bottom plate stub
PAD = 1500           # height of the Metal5 pins below the plates
PLATE_SPACE = 600    # Mn.f beside a plate wider than 5 um
TOP_VIA = 420


def cap_pair(name, side, top="below", bottom="below"):
    """Two cmim of side x side nm, mirror images, with every pin on Metal5 beside the plates.

    Ports TP and BP are the top and bottom plates of the left unit, TN and BN
    of the right one. The top plates' pins sit below the units or above them,
    as top says, and the bottom plates' as bottom says."""
    for place in (top, bottom):
        if place not in ("below", "above"):
            raise LayoutError(f"a cap pin goes below or above the units, not {place!r}")
    cell = Cell(name)
    params = {"w": pcells.um(side), "l": pcells.um(side)}
    drawn = pcells.draw("cmim", params)
    (mx0, my0), (mx1, my1) = max(drawn.shapes[(67, 0)], key=lambda box: box[1][0] - box[0][0])
    (tx0, ty0), (tx1, ty1) = drawn.shapes[(126, 0)][0]
    width = mx1 - mx0
    if width < 2 * LEAD + PLATE_SPACE:
        raise LayoutError(f"a {side / 1e3:g} um cmim leaves no room for both pins beside its plate")
    if rule("TV1.d") * 2 + TOP_VIA > LEAD:
        raise LayoutError("the top plate lead cannot hold its TopVia1")
    pitch = width + PLATE_SPACE

    def pad(place):
        if place == "below":
            return my0 - PLATE_SPACE - PAD, my0 - PLATE_SPACE
        return my1 + PLATE_SPACE, my1 + PLATE_SPACE + PAD

    for index, (top_port, bottom_port) in enumerate((("TP", "BP"), ("TN", "BN"))):
        x = index * pitch - mx0
        cell.place_at("cmim", params, (x, 0), name=f"C{index}")
        left, right = x + mx0, x + mx1
        plate_left, plate_right = x + tx0, x + tx1
        lead = (plate_right - LEAD, plate_right) if index == 0 else (plate_left, plate_left + LEAD)
        outer = (left, left + LEAD) if index == 0 else (right - LEAD, right)

        # Run the top plate past the bottom plate onto a Metal5 pad on the inner side
        low, high = pad(top)
        span = (low, ty1) if top == "below" else (ty0, high)
        cell.rect("TopMetal1", ((lead[0], span[0]), (lead[1], span[1])), top_port)
        via_left = snap((lead[0] + lead[1]) // 2 - TOP_VIA // 2 - GRID // 2)
        via_y = snap((low + high) // 2 - TOP_VIA // 2 - GRID // 2)
        cell.rect("TopVia1", ((via_left, via_y), (via_left + TOP_VIA, via_y + TOP_VIA)), top_port)
        cell.pin(top_port, "Metal5", ((lead[0], low), (lead[1], high)))

        # Hang a stub from the bottom plate on the outer side
        low, high = pad(bottom)
        stub = (low, my0 + GRID) if bottom == "below" else (my1 - GRID, high)
        cell.rect("Metal5", ((outer[0], stub[0]), (outer[1], stub[1])), bottom_port)
        cell.pin(bottom_port, "Metal5", ((outer[0], low), (outer[1], high)))
    return cell


def cap_pair_netlist(prefix, side, nets):
    """SPICE of the pair, top plate first, with nets for TP, BP, TN, BN."""
    size = pcells.um(side)
    return [f"X{prefix}P {nets['TP']} {nets['BP']} cap_cmim w={size} l={size}",
            f"X{prefix}N {nets['TN']} {nets['BN']} cap_cmim w={size} l={size}"]


def divider(name, units, taps, length, width=500, dummies=1):
    """Equal rppd units in series, VDD at the first and VSS at the last, with a lead at each tap.

    taps maps a net to the number of units between VDD and it. Units run
    alternately down and up, so every tap after an odd count of units is at the
    bottom of the array, where its lead goes out."""
    cell = Cell(name)
    params = {"w": pcells.um(width), "l": pcells.um(length), "b": 0, "ps": "0.18u"}
    pcells.check_resistor(params)
    drawn = pcells.draw("rppd", params)
    (left, bottom), (right, top) = drawn.bbox
    pitch = snap(right - left + rppd_array.SALBLOCK_SPACE)
    count = units + 2 * dummies
    for column in range(count):
        cell.place_at("rppd", params, (column * pitch, 0), name=f"R{column}")
    low_pin, high_pin = rppd_array.terminals(drawn)
    inner = ((left - rppd_array.RING_CLEARANCE, bottom - rppd_array.RING_CLEARANCE),
             ((count - 1) * pitch + right + rppd_array.RING_CLEARANCE, top + rppd_array.RING_CLEARANCE))
    ring = ptap_ring(cell, inner)
    (ring_left, ring_bottom), (ring_right, ring_top) = ring

    def terminal(column, pin):
        (a, b), (c, d) = pin
        return (column * pitch + a, b), (column * pitch + c, d)

    # Name the node after every unit, and join neighbours at alternate ends
    nodes = {0: "VDD", units: "VSS"}
    nodes.update({count_: net for net, count_ in taps.items()})
    for number in range(1, units):
        column = dummies + number - 1
        pin = low_pin if number % 2 else high_pin
        (x0, y0), _ = terminal(column, pin)
        _, (x1, y1) = terminal(column + 1, pin)
        cell.rect("Metal1", ((x0, y0), (x1, y1)), nodes.get(number, f"n{number}"))
        if number in nodes:
            if number % 2 == 0:
                raise LayoutError(f"tap {nodes[number]} after {number} units is at the top of the divider")
            centre = ((x0 + x1) // 2) // GRID * GRID
            lead = (centre - rppd_array.LEAD // 2, centre + rppd_array.LEAD // 2)
            reach = ring_bottom - rppd_array.LEAD_REACH
            cell.via("Via1", ((lead[0], y0), (lead[1], y1)), nodes[number])
            cell.rect("Metal2", ((lead[0], reach), (lead[1], y1)), nodes[number])
            cell.pin(nodes[number], "Metal2", ((lead[0], reach), (lead[1], reach + rppd_array.LEAD)))

    # Lead VDD out of the top and tie the far end to the ring
    (x0, y0), (x1, y1) = terminal(dummies, high_pin)
    centre = ((x0 + x1) // 2) // GRID * GRID
    lead = (centre - rppd_array.LEAD // 2, centre + rppd_array.LEAD // 2)
    reach = ring_top + rppd_array.LEAD_REACH
    cell.via("Via1", ((lead[0], y0), (lead[1], y1)), "VDD")
    cell.rect("Metal2", ((lead[0], y0), (lead[1], reach)), "VDD")
    cell.pin("VDD", "Metal2", ((lead[0], reach - rppd_array.LEAD), (lead[1], reach)))
    last = dummies + units - 1
    pin = low_pin if units % 2 else high_pin
    (x0, y0), (x1, y1) = terminal(last, pin)
    cell.rect("Metal1", ((x0, y0), (ring_right - 90, y1)), "VSS")

    # Tie the dummies to the ring
    for column in list(range(dummies)) + list(range(dummies + units, count)):
        side = ring_left + 90 if column < dummies else ring_right - 90
        for pin in (low_pin, high_pin):
            (x0, y0), (x1, y1) = terminal(column, pin)
            cell.rect("Metal1", ((min(side, x0), y0), (max(side, x1), y1)), "VSS")
    middle = (ring_left + ring_right) // 2 // GRID * GRID
    cell.pin("VSS", "Metal1", ((middle - 300, ring_bottom + 90), (middle + 300, ring_bottom + 780 - 90)))
    return cell


def divider_netlist(prefix, units, taps, length, width=500, dummies=1):
    """SPICE lines of the divider, one rppd per unit."""
    nodes = {0: "VDD", units: "VSS"}
    nodes.update({count: net for net, count in taps.items()})
    size = f"w={pcells.um(width)} l={pcells.um(length)} b=0"
    lines = [f"X{prefix}{number} {nodes.get(number - 1, f'{prefix.lower()}{number - 1}')}"
             f" {nodes.get(number, f'{prefix.lower()}{number}')} VSS rppd {size}"
             for number in range(1, units + 1)]
    lines += [f"X{prefix}D{index} VSS VSS VSS rppd {size}" for index in range(2 * dummies)]
    return lines
