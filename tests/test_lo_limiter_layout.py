"""Second limiter's layout: both rows in one ring"""

import pytest

from okelay.blocks import lo_limiter_fast, lo_limiter_fast_gain, lo_limiter_fast_layout, lo_limiter_fast_phases
from okelay.layout.grid import Cell, LayoutError
from okelay.primitives import rings

AREA_BUDGET_UM2 = 5000
FINGER_BUDGET = 80


@pytest.fixture(scope="module")
def limiter():
    return lo_limiter_fast_layout.layout("lo_limiter")


def test_area_and_fingers_within_budget(limiter):
    (x0, y0), (x1, y1) = limiter.bbox()
    area = (x1 - x0) * (y1 - y0) / 1e6
    fingers = lo_limiter_fast.fingers()
    print(f"limiter {(x1 - x0) / 1e3:.2f} by {(y1 - y0) / 1e3:.2f} um, {area:.0f} um2, {fingers} MOS fingers")
    assert area <= AREA_BUDGET_UM2
    assert fingers <= FINGER_BUDGET


def test_every_device_of_the_netlist_drawn_once(limiter):
    names = [line.split()[0] for line in lo_limiter_fast.device_lines()]
    drawn = [name for (cellname, _, _, _), name in zip(limiter.instances, limiter.instance_names)
             if cellname in ("nmos", "pmos", "rppd", "cmim")]
    print(f"{len(drawn)} devices drawn, {len(names)} in the netlist")
    assert sorted(drawn) == sorted(names)


def test_ports_pinned_and_inner_nets_named(limiter):
    pins = sorted(name for name, _, _ in limiter.labels)
    texts = {name for name, _, _ in limiter.texts}
    print(f"pins {pins}")
    assert pins == sorted(lo_limiter_fast.PORTS)

    # LVS merges resistors in series, so the joins between segments are named by label alone
    joins = [net for net in lo_limiter_fast.nets() if net.startswith(("rref_", "rv2_", "rfp_", "rfn_"))]
    print(f"segment joins {joins}")
    assert joins and set(joins) <= texts


def test_needs_one_ptap_ring_and_both_rows_dummies():
    found = lo_limiter_fast_layout.needs("lo_limiter")
    print(found)
    assert list(found) == ["lo_limiter"]
    need = found["lo_limiter"]
    assert need.ring == "ptap"
    assert set(need.dummies) == set(lo_limiter_fast_gain.required_dummies()) | set(
        lo_limiter_fast_phases.required_dummies())


def test_phases_row_centred_on_the_drive_risers(limiter):
    risers = {}
    for net in ("LOP_D", "LON_D"):
        boxes = [tuple(map(tuple, shape.xy.tolist())) for shape in limiter.design.rects.values()
                 if shape.netname == net and shape.layer[0] == "Metal5"]
        risers[net] = max(boxes, key=lambda box: box[1][1] - box[0][1])
    (a0, a_low), (a1, a_high) = risers["LOP_D"]
    (b0, b_low), (b1, b_high) = risers["LON_D"]
    print(f"LOP_D riser {risers['LOP_D']}, LON_D riser {risers['LON_D']}")
    assert (a1 - a0, a_low, a_high) == (b1 - b0, b_low, b_high)
    assert a0 < b0


# Sparse tap strips and merged cells

def test_tap_strip_contacts_and_refusals():
    cell = Cell("strip")
    rings.tap_strip(cell, ((0, 0), (30000, 780)), "ptap", "VSS")
    contacts = [shape for shape in cell.design.rects.values() if shape.layer[0] == "Cont"]
    print(f"{len(contacts)} contacts on 30 um")
    lefts = sorted(int(shape.xy[0][0]) for shape in contacts)
    steps = [b - a for a, b in zip(lefts, lefts[1:])]
    print(f"contact steps {steps} nm")
    assert len(contacts) == 4 and max(steps) <= rings.SPARSE_PITCH
    for kind, box in (("nokit", ((0, 0), (30000, 780))), ("ptap", ((0, 0), (30000, 300))), ("ntap", ((0, 0), (600, 700)))):
        with pytest.raises(LayoutError):
            rings.tap_strip(Cell("bad"), box, kind, "VSS")
        print(f"refused {kind} strip {box}")


def test_merge_moves_shapes_and_names_nets():
    inner = Cell("inner")
    inner.rect("Metal1", ((0, 0), (1000, 300)), "a")
    inner.pin("a", "Metal2", ((0, 0), (500, 500)))
    outer = Cell("outer")
    outer.merge(inner, (2000, 5000))
    boxes = sorted(tuple(map(tuple, shape.xy.tolist())) for shape in outer.design.rects.values())
    print(f"merged shapes {boxes}, texts {outer.texts}")
    assert ((2000, 5000), (3000, 5300)) in boxes
    assert outer.texts == [("a", "Metal2", ((2000, 5000), (2500, 5500)))]
    assert outer.labels == []
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        outer.merge(inner, (2002, 0))
    holder = Cell("holder")
    holder.add_cell(inner, (0, 0))
    with pytest.raises(LayoutError, match="holds cells of its own"):
        outer.merge(holder, (0, 0))
