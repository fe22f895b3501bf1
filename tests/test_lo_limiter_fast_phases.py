"""Second LO limiter phases row"""

import dataclasses
from collections import Counter

import pytest

from okelay.blocks import lo_limiter_fast
from okelay.blocks import lo_limiter_fast_phases as phases
from okelay.blocks.lo_limiter_fast import Mos
from okelay.layout.grid import LayoutError
from okelay.tech import pcells

PIN_METALS = {"ip": "Metal3", "in": "Metal3", "ap": "Metal3", "an": "Metal3",
              "LOP_D": "Metal5", "LON_D": "Metal5", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.fixture(scope="module")
def cell():
    return phases.layout("lo_limiter_phases")


def placed(cell):
    return {name: (kind, params) for name, (kind, params, _, _) in zip(cell.instance_names, cell.instances)}


def lines():
    body = phases.netlist("lo_limiter_phases").split(".subckt ")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines()[1:]]


def shapes(cell, net, mirror=False):
    found = Counter()
    for shape in cell.design.rects.values():
        if shape.netname == net:
            (x0, y0), (x1, y1) = (tuple(int(value) for value in corner) for corner in shape.xy)
            found[(shape.layer[0], (-x1, y0, -x0, y1) if mirror else (x0, y0, x1, y1))] += 1
    return found


def test_netlist_holds_exactly_the_row():
    names = [words[0] for words in lines()]
    print(f"{len(names)} devices: {' '.join(names)}")
    assert sorted(names) == sorted(phases.devices())
    limiter = {line.split()[0]: line for line in lo_limiter_fast.device_lines()}
    for words in lines():
        assert " ".join(words) == limiter[words[0]]
    assert not any(name.startswith(("XRF", "XC", "XS", "XT")) for name in names)


def test_every_device_drawn_once_with_its_size(cell):
    counts = Counter(cell.instance_names)
    found = placed(cell)
    for words in lines():
        name, model = words[0], words[5]
        size = dict(word.split("=") for word in words[6:])
        kind, params = found[name]
        print(f"{name}: {kind} w={params['w']} l={params['l']} ng={params['ng']}, netlist {' '.join(words[6:])}")
        assert counts[name] == 1
        assert model == f"sg13_lv_{kind}"
        assert pcells.microns(params["w"]) == pcells.microns(size["w"])
        assert pcells.microns(params["l"]) == pcells.microns(size["l"])
        assert int(params["ng"]) == int(size["ng"])
    mos = [name for name, (kind, _) in found.items() if kind in ("nmos", "pmos")]
    assert sorted(mos) == sorted(phases.devices())


def test_row_dummies_present(cell):
    dummies = phases.required_dummies()
    print(f"dummies {dummies}")
    assert len(dummies) == 4
    for name in dummies:
        assert cell.instance_names.count(name) == 1
    for words in lines():
        if words[0] in dummies:
            assert len(set(words[1:5])) == 1 and words[1] in ("VDD", "VSS")


def test_every_port_pinned(cell):
    pins = {name: metal for name, metal, _ in cell.labels}
    for name, metal, box in cell.labels:
        print(f"pin {name} on {metal} at {box}")
    assert sorted(pins) == sorted(phases.PORTS)
    assert pins == PIN_METALS


def test_drive_outputs_are_mirror_images(cell):
    positive, negative = shapes(cell, "LOP_D"), shapes(cell, "LON_D", mirror=True)
    print(f"LOP_D {sum(positive.values())} shapes, LON_D {sum(negative.values())} shapes")
    assert positive and positive == negative
    assert {layer for layer, _ in positive} >= {"Metal3", "Metal4", "Metal5"}

    # Check that each riser reaches the top edge
    top = cell.bbox()[1][1]
    for name, metal, ((x0, _), (x1, y1)) in cell.labels:
        if name in ("LOP_D", "LON_D"):
            print(f"{name} riser {x1 - x0} nm wide, top at {y1} nm of {top} nm")
            assert y1 == top and x1 - x0 == 1000


def test_size_within_target(cell):
    (x0, y0), (x1, y1) = cell.bbox()
    print(f"{(x1 - x0) / 1000:g} um by {(y1 - y0) / 1000:g} um")
    assert x0 == -x1
    assert x1 - x0 <= 50000 and y1 - y0 <= 22000


def test_bad_parameters_refused():
    with pytest.raises(LayoutError, match="is not a FastLimiterParams"):
        phases.layout("bad", params=None)
    wide = dataclasses.replace(lo_limiter_fast.DEFAULT, rest=Mos(1000, 2))
    with pytest.raises(LayoutError, match="rest fingers = 2"):
        phases.layout("bad", params=wide)
    print("refused: no parameter set, a two-finger rest device")
