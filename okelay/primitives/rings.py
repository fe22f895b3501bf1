"""Substrate tap rings"""

from ..layout.grid import LayoutError
from ..tech import pcells
from ..tech.layers import gds_layer
from ..tech.rules import rule

PTAP_INSET = 90      # ptap1 Metal1 inside its Activ, as the ring draws it
TIE_LOOP = 290       # Metal1 of a tie loop, kept under the 0.3 um at which M1.e applies


def ptap_ring(cell, inner, width=780):
    """Draw a closed ptap ring of kit ptap1 strips around an inner box."""
    (x0, y0), (x1, y1) = inner
    outer = ((x0 - width, y0 - width), (x1 + width, y1 + width))
    (ox0, oy0), (ox1, oy1) = outer
    span = pcells.um(ox1 - ox0)
    side = pcells.um(y1 - y0)
    ring = pcells.um(width)
    cell.place_at("ptap1", {"w": span, "l": ring}, (ox0, oy0), name="TB")
    cell.place_at("ptap1", {"w": span, "l": ring}, (ox0, y1), name="TT")
    cell.place_at("ptap1", {"w": ring, "l": side}, (ox0, y0), name="TL")
    cell.place_at("ptap1", {"w": ring, "l": side}, (x1, y0), name="TR")

    # Close the ring on Metal1 over the corners
    for box in ring_metal(outer, width, PTAP_INSET):
        cell.rect("Metal1", box, "VSS")
    return outer


def ring_metal(outer, width, inset):
    """The Metal1 strips that close a tap ring of this outer box and width: bottom, top, left, right."""
    (ox0, oy0), (ox1, oy1) = outer
    return [((ox0 + inset, oy0 + inset), (ox1 - inset, oy0 + width - inset)),
            ((ox0 + inset, oy1 - width + inset), (ox1 - inset, oy1 - inset)),
            ((ox0 + inset, oy0 + inset), (ox0 + width - inset, oy1 - inset)),
            ((ox1 - width + inset, oy0 + inset), (ox1 - inset, oy1 - inset))]


def tie_loop(cell, inner, net, width=TIE_LOOP):
    """Draw a closed Metal1 loop around an inner box, with no tap under it, and return its outer box.

    A cell drawn without its tap ring ties its dummies to the loop, so that
    they form one net that the cell above straps to its own ring."""
    (x0, y0), (x1, y1) = inner
    outer = ((x0 - width, y0 - width), (x1 + width, y1 + width))
    for box in ring_metal(outer, width, 0):
        cell.rect("Metal1", box, net)
    return outer


def metal_box(cell):
    """Bounding box of the Metal1 that a cell draws and places so far."""
    boxes = [tuple(tuple(int(value) for value in corner) for corner in shape.xy)
             for shape in cell.design.rects.values() if shape.layer[0] == "Metal1"]
    for _, _, (x, y), drawn in cell.instances:
        boxes += [((a + x, b + y), (c + x, d + y)) for (a, b), (c, d) in drawn.shapes.get(gds_layer("Metal1"), [])]
    if not boxes:
        raise LayoutError(f"cell {cell.name} draws no Metal1")
    return ((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)),
            (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))


def contact_gap(kind, across, sides):
    """Distance in y from the end contacts of a ring's side strips to those of its full-length strips.

    The kit's tap PCells centre their contact array in the strip, so the
    margin at a side strip's ends depends on its length. Those end contacts
    face the edge contacts of the full-length strips across the abutment."""
    span, side = sides
    return _contact_margin(kind, span, across) + _contact_margin(kind, across, side)


def _contact_margin(kind, width, length):
    """Distance in y from a tap strip's contacts to its lower and upper edges."""
    drawn = pcells.draw(kind, {"w": pcells.um(width), "l": pcells.um(length)})
    contacts = drawn.shapes.get(gds_layer("Cont"), [])
    if not contacts:
        raise LayoutError(f"the {kind} PCell draws no contact in a {width} by {length} nm strip")
    return min(min(y0, length - y1) for (_, y0), (_, y1) in contacts)


SPARSE_PITCH = 10000  # largest contact step; LU.d and LU.d1 allow 6 um of tie beyond a contact
SPARSE_END = 400      # first contact from a strip's end
STRIP_INSET = (160, 90)   # Metal1 inside the Activ in x and y, as the kit's tap PCells draw it


def tap_strip(cell, box, kind, net, pitch=SPARSE_PITCH):
    """Draw a tap strip with one row of contacts at a coarse pitch along its centre line.

    Magic's resistance extraction puts a node at every tap contact, so a strip
    with the kit PCell's dense contact array costs about six resistors a micron
    of length. A block ring or an inner strip that only ties the substrate or a
    well needs a contact every few microns, not every 0.34 um."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind {kind!r} is neither ptap nor ntap")
    (x0, y0), (x1, y1) = box
    length, width = max(x1 - x0, y1 - y0), min(x1 - x0, y1 - y0)
    contact = rule("Cnt.a")
    if width < contact + 2 * STRIP_INSET[1] or length < 2 * SPARSE_END:
        raise LayoutError(f"the {kind} strip {box} is too small for a contact")
    cell.rect("Activ", box, net)
    if kind == "ptap":
        cell.rect("pSD", ((x0 - 30, y0 - 30), (x1 + 30, y1 + 30)), net)
        cell.rect("Substrate", box, net)
    else:
        cell.rect("NWell", ((x0 - 240, y0 - 240), (x1 + 240, y1 + 240)), net)
    inset_x, inset_y = STRIP_INSET
    cell.rect("Metal1", ((x0 + inset_x, y0 + inset_y), (x1 - inset_x, y1 - inset_y)), net)

    # Space the contacts evenly between the end margins, never farther apart than the pitch
    count = -(-(length - 2 * SPARSE_END - contact) // pitch) + 1
    step = (length - 2 * SPARSE_END - contact) // max(1, count - 1) // 5 * 5 if count > 1 else 0
    for index in range(count):
        offset = SPARSE_END + index * step
        if x1 - x0 >= y1 - y0:
            middle = (y0 + y1 - contact) // 2 // 5 * 5
            cell.rect("Cont", ((x0 + offset, middle), (x0 + offset + contact, middle + contact)), net)
        else:
            middle = (x0 + x1 - contact) // 2 // 5 * 5
            cell.rect("Cont", ((middle, y0 + offset), (middle + contact, y0 + offset + contact)), net)
    return box


def sparse_ptap_ring(cell, inner, width=780, net="VSS"):
    """Draw a closed ptap ring of sparse strips around an inner box, and return its outer box."""
    (x0, y0), (x1, y1) = inner
    outer = ((x0 - width, y0 - width), (x1 + width, y1 + width))
    (ox0, oy0), (ox1, oy1) = outer
    for box in (((ox0, oy0), (ox1, y0)), ((ox0, y1), (ox1, oy1)), ((ox0, y0), (x0, y1)), ((x1, y0), (ox1, y1))):
        tap_strip(cell, box, "ptap", net)

    # Close the Metal1 over the corners
    for box in ring_metal(outer, width, STRIP_INSET[1]):
        cell.rect("Metal1", box, net)
    return outer
