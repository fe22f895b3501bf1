"""GDS export through klayout.db"""

import os

from ..tech import layers, pcells

# GDS property attribute under which each placed device's instance name is
# written, so that the layout rule check can find every listed dummy
INSTANCE_NAME = 126


def _layer(layout, name, purpose):
    number, datatype = layers.gds_layer(name, purpose)
    return layout.layer(number, datatype)


def _write_cell(layout, cell, done, top=True):
    import klayout.db as db

    if cell.name in done:
        return done[cell.name]
    target = layout.create_cell(cell.name)
    done[cell.name] = target

    # Place kit PCells as SG13_dev variants
    library = pcells.library()
    for (cellname, params, (x, y), _), name in zip(cell.instances, cell.instance_names):
        variant = layout.add_pcell_variant(library, library.layout().pcell_id(cellname), params)
        named = layout.properties_id({INSTANCE_NAME: name})
        target.insert(db.CellInstArray(variant, db.Trans(x, y)), named)

    # Copy rectangles, and pins and labels of the top cell only, because a
    # subcell's port names would name nets of the cell above
    for shape in cell.design.rects.values():
        (x0, y0), (x1, y1) = (int(v) for v in shape.xy[0]), (int(v) for v in shape.xy[1])
        target.shapes(_layer(layout, shape.layer[0], "drawing")).insert(db.Box(x0, y0, x1, y1))
    for name, metal, ((x0, y0), (x1, y1)) in cell.labels if top else []:
        target.shapes(_layer(layout, metal, "pin")).insert(db.Box(x0, y0, x1, y1))
        centre = db.Trans((x0 + x1) // 2, (y0 + y1) // 2)
        for purpose in ("pin", "text"):
            target.shapes(_layer(layout, metal, purpose)).insert(db.Text(name, centre))

    # Name nets with text alone, in the top cell only
    for name, metal, ((x0, y0), (x1, y1)) in cell.texts if top else []:
        centre = db.Trans((x0 + x1) // 2, (y0 + y1) // 2)
        target.shapes(_layer(layout, metal, "text")).insert(db.Text(name, centre))

    # Place subcells
    for (sub, (x, y)), mirror in zip(cell.subcells, cell.mirrored):
        child = _write_cell(layout, sub, done, top=False)
        target.insert(db.CellInstArray(child.cell_index(), db.Trans(0, mirror, x, y)))
    return target


def write(cell, path):
    """Write a cell and everything under it to GDS, keeping what was there until it is done."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = _write_cell(layout, cell, {})

    path = str(path)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = path + ".partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(temporary, options)
    os.replace(temporary, path)
    return top.bbox()
