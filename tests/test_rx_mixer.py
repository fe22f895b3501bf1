"""Receiver block"""

import re

import pytest

from okelay.blocks import rx_mixer
from okelay.layout import gds


@pytest.fixture(scope="module")
def block():
    return rx_mixer.layout("rx_mixer", rx_mixer.DEFAULT)


def test_netlist():
    text = rx_mixer.netlist("rx_mixer", rx_mixer.DEFAULT)
    top = text[text.index(".subckt rx_mixer "):]
    print(top)
    assert top.startswith(f".subckt rx_mixer {' '.join(rx_mixer.PORTS)}\n")
    assert re.search(r"^XL LOP LON LOP_D LON_D VDD VSS lo_limiter$", top, re.M)
    assert re.search(r"^XM RFP RFN IFP IFN LOP_D LON_D VSS VDD ring_mixer$", top, re.M)
    for cell in ("lo_limiter", "ring_mixer"):
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.M)) == 1


def test_pins_and_probe_labels(block):
    pins = sorted(name for name, _, _ in block.labels)
    texts = sorted(name for name, _, _ in block.texts)
    print(f"pins {pins}, labels {texts}")
    assert pins == sorted(rx_mixer.PORTS)
    assert texts == ["LON_D", "LOP_D"]


def test_mixer_is_mirrored_onto_the_limiter(block):
    (limiter, _), (mixer, (_, y)) = block.subcells
    assert block.mirrored == [False, True]
    (_, _), (_, limiter_top) = limiter.bbox()
    (_, _), (_, mixer_top) = mixer.bbox()
    print(f"limiter top {limiter_top} nm, mixer origin {y} nm, its LO side {y - mixer_top} nm")
    assert y - mixer_top == limiter_top + rx_mixer.LO_GAP


def test_drive_risers_are_mirror_images(block):
    risers = {net: [tuple(map(tuple, shape.xy.tolist())) for shape in block.design.rects.values()
                    if shape.netname == net and shape.layer[0] == "Metal5"]
              for net in ("LOP_D", "LON_D")}
    tallest = {net: max(boxes, key=lambda box: box[1][1] - box[0][1]) for net, boxes in risers.items()}
    ((a0, b0), (a1, b1)), ((c0, d0), (c1, d1)) = tallest["LOP_D"], tallest["LON_D"]
    axis2 = a0 + c1
    print(f"LOP_D riser {tallest['LOP_D']}, LON_D riser {tallest['LON_D']}, axis {axis2 / 2} nm")
    assert (b0, b1) == (d0, d1)
    assert a1 - a0 == c1 - c0
    assert axis2 == a1 + c0


def test_written_gds_mirrors_the_mixer(block, tmp_path):
    import klayout.db as db

    path = tmp_path / "rx_mixer.gds"
    gds.write(block, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("rx_mixer")
    placed = {layout.cell(instance.cell_index).name: instance.trans for instance in top.each_inst()}
    print(f"placed {placed}")
    assert placed["lo_limiter"].is_mirror() is False
    assert placed["ring_mixer"].is_mirror() is True
    texts = [shape.text.string for shape in top.shapes(layout.layer(67, 25)).each() if shape.is_text()]
    assert sorted(set(texts) & {"LOP_D", "LON_D"}) == ["LON_D", "LOP_D"]
    (_, _), (x1, y1) = block.bbox()
    (x0, y0), _ = block.bbox()
    box = top.bbox()
    print(f"GDS box {box}, cell box {block.bbox()}")
    assert (box.left, box.bottom, box.right, box.top) == (x0, y0, x1, y1)


def test_ring_sides_from_parameters_are_the_drawn_ones(block):
    """The supply stacks stand where the quad's parameters put its ring sides; those must be the drawn ones."""
    (mixer, _) = block.subcells[1]
    quad, _ = mixer.subcells[0]
    sides = rx_mixer.ring_mixer.switch_quad.ring_sides(rx_mixer.DEFAULT.mixer.quad)
    for net, box in sides.items():
        drawn = [tuple(map(tuple, shape.xy.tolist())) for shape in quad.design.rects.values()
                 if shape.netname == net and shape.layer[0] == "Metal1"]
        tall = [b for b in drawn if b[1][1] - b[0][1] > b[1][0] - b[0][0]]
        rightmost = max(tall, key=lambda b: b[1][0])
        print(f"{net}: from parameters {box}, drawn {rightmost}")
        assert box == rightmost


def test_ring_sides_refused_for_a_plain_quad():
    from okelay.layout.grid import LayoutError
    from okelay.primitives import switch_quad

    with pytest.raises(LayoutError, match="only an isolated quad"):
        switch_quad.ring_sides(switch_quad.SMALL)


def test_decoupling_covers_the_switching_charge(block):
    from okelay.blocks import lo_limiter_fast_sizing as sizing

    drawn = [(name, params) for (cellname, params, _, _), name in zip(block.instances, block.instance_names)
             if cellname == "cmim"]
    total = sum(sizing.cmim_box_f(width, length) for width, length in rx_mixer.DECOUPLING.values())
    print(f"decoupling drawn {drawn}, {total * 1e12:.2f} pF against {sizing.decoupling_f() * 1e12:.2f} pF")
    assert sorted(name for name, _ in drawn) == sorted(rx_mixer.DECOUPLING)
    assert total >= sizing.decoupling_f()
    text = rx_mixer.netlist("rx_mixer", rx_mixer.DEFAULT)
    for name in rx_mixer.DECOUPLING:
        assert re.search(rf"^{name} VDD VSS cap_cmim ", text, re.M)


def test_hand_decoupling_figure():
    from okelay.blocks import lo_limiter_fast_sizing as sizing

    # half of 356 fC over 10 % of 1.32 V
    assert sizing.decoupling_f() == pytest.approx(178e-15 / 0.132, rel=1e-9)
    assert sizing.cmim_box_f(10000, 10000) == pytest.approx(150e-15 + 1.6e-15, rel=1e-9)
