"""Grid cell and GDS export."""

import klayout.db as db
import pytest

from okelay.layout import gds
from okelay.layout.grid import Cell, LayoutError


def shapes_on(cell, layer):
    return [tuple(tuple(int(v) for v in corner) for corner in shape.xy)
            for shape in cell.design.rects.values() if shape.layer[0] == layer]


# rectangles
@pytest.mark.parametrize("box", [((0, 0), (102, 100)), ((3, 0), (100, 100))])
def test_rect_refuses_off_grid(box):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Cell("offgrid").rect("Metal1", box)
    print(f"refused Metal1 {box}")


@pytest.mark.parametrize("box", [((0, 0), (0, 100)), ((100, 0), (0, 100)), ((0, 100), (100, 100))])
def test_rect_refuses_empty(box):
    with pytest.raises(LayoutError, match="empty"):
        Cell("empty").rect("Metal1", box)
    print(f"refused empty Metal1 {box}")


# via arrays
def test_via_single():
    cell = Cell("via1")
    assert cell.via("Via1", ((0, 0), (290, 290))) == 1
    assert shapes_on(cell, "Via1") == [((50, 50), (240, 240))]
    assert shapes_on(cell, "Metal1") == shapes_on(cell, "Metal2") == [((0, 0), (290, 290))]
    print("290 x 290 nm box holds one Via1")


@pytest.mark.parametrize("box", [((0, 0), (285, 290)), ((0, 0), (290, 200))])
def test_via_too_small(box):
    cell = Cell("via1")
    with pytest.raises(LayoutError, match="does not fit"):
        cell.via("Via1", box)
    assert not cell.design.rects
    print(f"refused Via1 in {box}")


def test_via_large_array_spacing():
    cell = Cell("via3")

    # 1900 nm inside the 50 nm enclosure gives 5 per side at Vn.b (220 nm),
    # so Vn.b1 (290 nm) applies: (2000 - 100 + 290) // (190 + 290) = 4 per side, 16 in all
    assert cell.via("Via3", ((0, 0), (2000, 2000))) == 16
    vias = shapes_on(cell, "Via3")
    assert len(vias) == 16
    lefts = sorted({left for (left, _), _ in vias})
    bottoms = sorted({bottom for (_, bottom), _ in vias})
    assert len(lefts) == len(bottoms) == 4
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {190 + 290}
    assert {b - a for a, b in zip(bottoms, bottoms[1:])} == {190 + 290}

    # check size and enclosure of every via
    for (x0, y0), (x1, y1) in vias:
        assert x1 - x0 == y1 - y0 == 190
        assert min(x0, y0) >= 50 and max(x1, y1) <= 1950
    print(f"2000 x 2000 nm box holds 4 x 4 Via3 at 290 nm space, columns at {lefts}")


# GDS export
def small_cell(label_layer="Metal2"):
    cell = Cell("small")
    cell.rect("Metal1", ((0, 0), (1000, 1000)), "A")
    cell.pin("A", label_layer, ((0, 0), (500, 500)))
    cell.place_at("nmos", {"w": "2u", "l": "0.13u", "ng": 2}, (2000, 0), name="N0")
    return cell


def test_gds_round_trip(tmp_path):
    path = str(tmp_path / "small.gds")
    bbox = gds.write(small_cell(), path)
    print(f"wrote {path} with bbox {bbox}")

    # read it back
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    assert top.name == "small"
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[(info.layer, info.datatype)] = (shape.text_string, shape.text_pos.x, shape.text_pos.y)
    assert texts == {(10, 2): ("A", 250, 250), (10, 25): ("A", 250, 250)}
    instances = list(top.each_inst())
    assert len(instances) == 1
    assert instances[0].cell.bbox() == db.Box(0, -180, 1320, 1180)
    assert instances[0].trans.disp == db.Vector(2000, 0)
    print(f"read back labels {texts} and one nmos at (2000, 0)")


def test_gds_keeps_old_file_on_unknown_layer(tmp_path):
    path = str(tmp_path / "small.gds")
    gds.write(small_cell(), path)
    before = open(path, "rb").read()

    with pytest.raises(KeyError, match="Metal9"):
        gds.write(small_cell(label_layer="Metal9"), path)
    assert open(path, "rb").read() == before
    print(f"label on Metal9 refused, {len(before)} bytes of the old GDS kept")


def test_gds_keeps_old_file_when_write_fails(tmp_path, monkeypatch):
    path = str(tmp_path / "small.gds")
    gds.write(small_cell(), path)
    before = open(path, "rb").read()

    # fail the write itself
    def refuse(self, *args, **kwargs):
        raise OSError("no space left on device")

    monkeypatch.setattr(db.Layout, "write", refuse)
    with pytest.raises(OSError, match="no space left"):
        gds.write(small_cell(), path)
    monkeypatch.undo()
    assert open(path, "rb").read() == before
    print(f"failed write left the old GDS of {len(before)} bytes in place")


def test_gds_write_takes_pathlib_path(tmp_path):
    path = tmp_path / "small.gds"
    gds.write(small_cell(), path)
    assert path.is_file()
    print(f"wrote {path} from a pathlib.Path")
