"""Cascode mirror parameters, netlist, layout and operating point."""

import re

import klayout.db as db
import pytest

import kitsim
from okelay.layout import gds
from okelay.layout.grid import LayoutError
from okelay.primitives import cascode_mirror
from okelay.primitives.cascode_mirror import LARGE, PORTS, SMALL, CascodeMirrorParams
from okelay.tech.pcells import PCellError

CELLS = {"cascode_mirror_small": SMALL, "cascode_mirror_large": LARGE}
OUTPUT_VOLTAGE = 0.6


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def gds_texts(cell, path):
    gds.write(cell, path)
    layout = db.Layout()
    layout.read(str(path))
    texts = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            texts += [shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    return sorted(texts)


def unit_roles(cell, unit=None, input_net="X"):
    # classify each unit of one size by the nets drawn inside its width
    roles = []
    for cellname, placed, (x, _), drawn in sorted(cell.instances, key=lambda instance: instance[2][0]):
        if cellname != "nmos" or (unit is not None and placed != unit):
            continue
        right = x + drawn.bbox[1][0]
        nets = {shape.netname for shape in cell.design.rects.values()
                if shape.layer[0] in ("Metal1", "Via1") and x <= shape.xy[0][0] and shape.xy[1][0] <= right}
        roles.append("out" if "IOUT" in nets else "in" if input_net in nets else "dummy" if nets == {"VSS"} else None)
    return roles


def cascode_roles(cell, params):
    return unit_roles(cell, params.cascode_params())


@pytest.mark.parametrize("name", CELLS)
def test_netlist_counts(name):
    params = CELLS[name]
    text = cascode_mirror.netlist(name, params)
    assert f".subckt {name} {' '.join(PORTS)}" in text
    assert text.splitlines()[-1] == ".ends"

    # count units by role and check their terminals
    found = {}
    for device in devices(text):
        role = re.match(r"X(M\d|RB|D)", device[0]).group(1)
        found[role] = found.get(role, 0) + 1
        if role == "M3":
            assert device[1:3] == ["X", "IIN"]
        if role == "M4":
            assert device[1:3] == ["IOUT", "IIN"]
        if role in ("M1", "M2"):
            assert device[2:4] == ["X", "VSS"]
    print(f"{name}: {found}")
    assert found == {"M1": 2, "M3": 2, "M2": 6, "M4": 6, "RB": 1, "D": 4}
    assert found["M2"] == params.ratio * found["M1"]


@pytest.mark.parametrize("name", CELLS)
def test_layout_units_and_labels(name, tmp_path):
    params = CELLS[name]
    cell = cascode_mirror.layout(name, params)

    # every unit role in the layout
    roles = cascode_roles(cell, params)
    print(f"{name}: cascode row {' '.join(roles)}")
    assert roles == ["dummy"] + params.order() + ["dummy"]
    assert roles.count("out") == params.ratio * roles.count("in")
    bottoms = [placed for cellname, placed, _, _ in cell.instances
               if cellname == "nmos" and placed == params.unit_params()]
    assert len(bottoms) == len(roles)

    # read the labels back from the GDS
    texts = gds_texts(cell, tmp_path / f"{name}.gds")
    print(f"{name}: labels {texts}")
    assert texts == sorted(PORTS)


def test_refusals():
    for fields in ({"ratio": 0}, {"ratio": 0.5}, {"fingers": 3}, {"dummies": 0}):
        print(f"refusing {fields}")
        with pytest.raises(LayoutError):
            CascodeMirrorParams(**fields)

    # 2.95 um over 10 fingers is 0.295 um, which the nmos PCell draws without contacts
    print("refusing width=2950 fingers=10")
    with pytest.raises(PCellError, match="0.295 um is under 0.3 um"):
        CascodeMirrorParams(width=2950, fingers=10)


def test_schematic_operating_point(tmp_path):
    params = SMALL
    figures = cascode_mirror.sizing(params)
    deck = f"""* cascode mirror operating point
.lib $KIT/models/cornerMOSlv.lib mos_tt
.lib $KIT/models/cornerRES.lib res_typ
.temp 27
{cascode_mirror.netlist("cascode_mirror_small", params)}
x1 iin out 0 cascode_mirror_small
iin vdd iin {params.input_current}
vsupply vdd 0 1.2
vout out 0 {OUTPUT_VOLTAGE}
.control
op
let drop = v(iin) - v(x1.x)
let error = abs(-i(vout) / ({params.ratio} * {params.input_current}) - 1) * 100
echo "bias_drop = $&drop" > op.txt
echo "ratio_error_pct = $&error" >> op.txt
.endc
.end
"""
    text = kitsim.run(tmp_path, deck, "op.txt")
    values = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)", text, re.MULTILINE)}

    # Iin Rb from the sheet resistance alone, against the simulated drop
    print(f"Iin Rb: hand {figures['bias_drop']:.4f} V, simulated {values['bias_drop']:.4f} V")
    assert values["bias_drop"] == pytest.approx(figures["bias_drop"], rel=0.03)

    print(f"ratio error at tt: {values['ratio_error_pct']:.3f} %")
    assert values["ratio_error_pct"] < 1.0


# single-row mode
TAIL = CascodeMirrorParams(width=10000, length=1000, cascode=False)


@pytest.fixture(scope="module")
def tail():
    return cascode_mirror.layout("tail", TAIL)


def row_roles(cell):
    return unit_roles(cell, input_net="IIN")


def overlaps(first, second):
    (a0, b0), (a1, b1) = first
    (c0, d0), (c1, d1) = second
    return a0 < c1 and c0 < a1 and b0 < d1 and d0 < b1


def test_mirror_without_cascodes():
    params = TAIL
    netlist = cascode_mirror.netlist("tail", params)
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    units = [words for words in devices if not words[0].startswith("XD")]
    print(f"{len(units)} units, {len(devices) - len(units)} dummies, dummies listed {params.required_dummies()}")
    assert len(units) == params.input_units * (1 + params.ratio)
    assert all(words[2] == "IIN" and words[3] == "VSS" for words in units)
    assert {words[1] for words in units} == {"IIN", "IOUT"}
    assert "rppd" not in netlist
    assert len(devices) - len(units) == len(params.required_dummies()) == 2 * params.dummies


def test_single_row_units_and_dummies(tail):
    roles = row_roles(tail)
    print(f"tail row: {' '.join(roles)}")
    assert roles == ["dummy"] * TAIL.dummies + TAIL.order() + ["dummy"] * TAIL.dummies
    assert {cellname for cellname, _, _, _ in tail.instances} == {"nmos", "ptap1"}
    assert all(placed == TAIL.unit_params() for cellname, placed, _, _ in tail.instances if cellname == "nmos")

    # the listed dummies sit at both ends of the row
    listed = TAIL.required_dummies()
    origins = sorted(instance.xy[0] for instance in tail.design.instances.values() if instance.cellname == "nmos")
    print(f"tail dummies {listed}, instances {sorted(tail.design.instances)}")
    assert set(listed) <= set(tail.design.instances)
    assert [tail.design.instances[name].xy[0] for name in listed] == [origins[0], origins[-1]]


def test_single_row_labels_and_pins(tail, tmp_path):
    texts = gds_texts(tail, tmp_path / "tail.gds")
    print(f"tail labels {texts}")
    assert texts == sorted(PORTS)

    # pin layers and sizes, nothing of another net over IIN and IOUT
    pins = {name: (metal, box) for name, metal, box in tail.labels}
    assert {name: metal for name, (metal, _) in pins.items()} == {"IIN": "Metal2", "IOUT": "Metal2", "VSS": "Metal1"}
    for name, (metal, box) in pins.items():
        (x0, y0), (x1, y1) = box
        foreign = [(shape.layer[0], shape.netname) for shape in tail.design.rects.values()
                   if shape.layer[0] in ("Metal2", "Metal3", "Metal4", "Metal5") and shape.netname != name
                   and overlaps(shape.xy.tolist(), box)]
        print(f"{name} on {metal}: {box}, {x1 - x0} by {y1 - y0} nm, other nets above: {foreign}")
        assert x1 - x0 >= 1000 and y1 - y0 >= 500
        if name != "VSS":
            assert not foreign


def test_single_row_bounding_box(tail):
    box = tail.bbox()
    (x0, y0), (x1, y1) = box
    print(f"tail {box}: {(x1 - x0) / 1e3:g} by {(y1 - y0) / 1e3:g} um")
    assert box == ((-1810, -1990), (37810, 7600))
