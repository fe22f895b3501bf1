"""Differential pair parameters, netlist, layout and gm."""

import math
from collections import Counter

import klayout.db as db
import pytest

import kitsim

from okelay.blocks import switch_sizing
from okelay.layout import gds
from okelay.layout.grid import LayoutError
from okelay.primitives import diff_pair
from okelay.primitives.diff_pair import LARGE, ORDER, SMALL, DiffPairParams
from okelay.tech.pcells import PCellError

TAIL_A = 150e-6
THERMAL_V = 0.02585   # kT/q at 300 K
SLOPE = 1.3           # subthreshold slope factor n, typical for bulk CMOS


@pytest.fixture(scope="module")
def small():
    return diff_pair.layout("diff_pair_small", SMALL)


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def rects(cell, net):
    return Counter((shape.layer[0], tuple(tuple(int(value) for value in corner) for corner in shape.xy))
                   for shape in cell.design.rects.values() if shape.netname == net)


# parameters
@pytest.mark.parametrize("fingers", [12, 6, 20])
def test_params_refuse_odd_units(fingers):
    with pytest.raises(LayoutError, match="even finger count"):
        DiffPairParams(width=fingers * 1000, fingers=fingers)
    print(f"refused fingers={fingers}")


def test_params_refuse_broken_finger():
    # 2360 nm over 8 fingers is 0.295 um, which the PCell draws without contacts
    with pytest.raises(PCellError, match="0.295 um is under 0.3 um and no multiple of 10 nm"):
        DiffPairParams(width=2360, fingers=8)
    print("refused width=2360 fingers=8 (0.295 um fingers)")


def test_params_refuse_narrow_finger_and_kind():
    with pytest.raises(LayoutError, match="no room for a source and a drain bus"):
        DiffPairParams(width=6400, fingers=8)
    with pytest.raises(LayoutError, match="neither nmos nor pmos"):
        DiffPairParams(kind="nfet")
    print("refused 0.8 um fingers and kind nfet")


# netlist
@pytest.mark.parametrize("name, params, size", [
    ("diff_pair_small", SMALL, ["w=2u", "l=0.35u", "ng=2"]),
    ("diff_pair_large", LARGE, ["w=4u", "l=0.35u", "ng=4"]),
])
def test_netlist(name, params, size):
    netlist = diff_pair.netlist(name, params)
    subckt = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    assert subckt[0].split()[1:] == [name, "DA", "DB", "GA", "GB", "S", "VSS"]
    assert netlist.splitlines()[-1] == ".ends"

    # count units per side and check their terminals
    sides = Counter()
    for unit, drain, gate, source, bulk, model, *rest in devices(netlist):
        assert model == "sg13_lv_nmos" and rest == size and bulk == "VSS"
        if unit.startswith("XD"):
            assert (drain, gate, source) == ("VSS", "VSS", "VSS")
            sides["dummy"] += 1
            continue
        side = unit[1]
        assert (drain, gate, source) == (f"D{side}", f"G{side}", "S")
        sides[side] += 1
    assert sides == {"A": 4, "B": 4, "dummy": 2}
    print(f"{name}: {dict(sides)}, ports {subckt[0].split()[2:]}")


def test_netlist_pmos():
    netlist = diff_pair.netlist("pair_p", DiffPairParams(kind="pmos"))
    assert netlist.splitlines()[1].split()[2:] == ["DA", "DB", "GA", "GB", "S", "VDD"]
    assert all(line[4:6] == ["VDD", "sg13_lv_pmos"] for line in devices(netlist))
    print("pmos pair has its body and dummies on VDD")


# layout
def test_layout_labels_every_port_once(small):
    names = [name for name, _, _ in small.labels]
    assert sorted(names) == sorted(diff_pair.ports(SMALL))
    print(f"labels {names}")


def test_layout_symmetry(small):
    nmos = sorted((xy[0], drawn) for cellname, _, xy, drawn in small.instances if cellname == "nmos")
    width = max(box[1][0] for box in nmos[0][1].shapes[(1, 0)])
    twice_x = nmos[0][0] + nmos[-1][0] + width
    twice_y = SMALL.finger_width

    # check that the x mirror exchanges A and B units and both centroids sit on the axis
    origins = [x for x, _ in nmos][SMALL.dummies:-SMALL.dummies]
    placed = {side: sorted(x for x, unit in zip(origins, ORDER) if unit == side) for side in "AB"}
    assert sorted(twice_x - width - x for x in placed["A"]) == placed["B"]
    for side, found in placed.items():
        assert 2 * sum(found) + len(found) * width == len(found) * twice_x
    print(f"units A at {placed['A']}, B at {placed['B']}, axis x = {twice_x / 2:g} nm")

    # compare every shape of A with the point image of a B shape
    def image(shapes):
        return Counter({(layer, ((twice_x - x1, twice_y - y1), (twice_x - x0, twice_y - y0))): count
                        for (layer, ((x0, y0), (x1, y1))), count in shapes.items()})

    for a, b in (("DA", "DB"), ("GA", "GB"), ("S", "S")):
        shapes = rects(small, a)
        assert shapes and image(shapes) == rects(small, b)
        print(f"{sum(shapes.values())} shapes of {a} map onto {b}")


def test_layout_pmos_ring():
    cell = diff_pair.layout("pair_p", DiffPairParams(kind="pmos"))
    taps = [params for cellname, params, _, _ in cell.instances if cellname == "ntap1"]
    assert len(taps) == 4 and all(min(float(params["w"][:-1]), float(params["l"][:-1])) >= 1.0 for params in taps)
    assert sorted(name for name, _, _ in cell.labels) == sorted(["DA", "DB", "GA", "GB", "S", "VDD"])
    print("pmos pair sits in an ntap ring 1 um wide, labelled VDD")


def test_gds_labels(tmp_path, small):
    path = tmp_path / "diff_pair_small.gds"
    gds.write(small, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert top.name == "diff_pair_small" and sorted(texts) == sorted(diff_pair.ports(SMALL))
    print(f"wrote {path.name} with labels {sorted(texts)}")


# hand calculation
def gm_hand(params, drain_current):
    """EKV moderate-inversion gm, with the square-law k' that switch_sizing fits to IDSN013."""
    k_prime = 2.0 * switch_sizing.IDSAT_A_PER_UM * 0.13 / (switch_sizing.IDSAT_VGS_V - switch_sizing.VT_V) ** 2
    aspect = params.width / params.length
    specific = 2.0 * SLOPE * k_prime * THERMAL_V ** 2 * aspect
    inversion = drain_current / specific
    return 2.0 * drain_current / (SLOPE * THERMAL_V * (1.0 + math.sqrt(1.0 + 4.0 * inversion)))


def test_gm_against_hand(tmp_path):
    netlist = diff_pair.netlist("diff_pair_small", SMALL)
    text = kitsim.run(tmp_path, f"""* diff_pair_small gm at the design tail current
.lib $KIT/models/cornerMOSlv.lib mos_tt
.temp 27
{netlist}
xdut da db ga gb s 0 diff_pair_small
vda da 0 0.9
vdb db 0 0.9
itail s 0 {TAIL_A}
vcm gb 0 0.75
vd ga gb 0
.control
dc vd -1m 1m 1m
let split = i(vdb) - i(vda)
let gm = (split[2] - split[0]) / 2m
print gm > gm.txt
.endc
.end
""", "gm.txt")

    # read the figure back
    simulated = kitsim.value(text, "gm")
    hand = gm_hand(SMALL, TAIL_A / 2)
    ratio = hand / simulated
    print(f"gm at {TAIL_A / 2 * 1e6:g} uA per side: simulated {simulated * 1e3:.3f} mS,"
          f" hand {hand * 1e3:.3f} mS (ratio {ratio:.2f})")
    assert 0.7 <= ratio <= 1.3
