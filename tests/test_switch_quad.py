"""Switch quad parameters, netlist and layout."""

import os
from collections import defaultdict

import klayout.db as db
import pytest

from okelay import build
from okelay.layout.grid import LayoutError
from okelay.primitives import switch_quad
from okelay.primitives.switch_quad import PORTS, SMALL, SWITCHES, SwitchQuadParams
from okelay.tech.pcells import PCellError


@pytest.fixture(scope="module")
def small():
    return switch_quad.layout("switch_quad_small", SMALL)


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def unit_nets(cell, x, width):
    # read source and drain off the unit's two Metal2 buses, the gate off its poly strap
    buses = sorted((shape.xy[0][1], shape.netname) for shape in cell.design.rects.values()
                   if shape.layer[0] == "Metal2" and shape.xy[0][0] == x and shape.xy[1][0] == x + width)
    gates = {shape.netname for shape in cell.design.rects.values()
             if shape.layer[0] == "GatPoly" and shape.xy[0][0] >= x and shape.xy[1][0] <= x + width}
    assert len(gates) == 1
    if not buses:
        return None, gates.pop(), None
    assert len(buses) == 2
    (_, drain), (_, source) = buses
    return drain, gates.pop(), source


# parameters
@pytest.mark.parametrize("fingers", [10, 4, 12])
def test_params_refuse_uneven_units(fingers):
    with pytest.raises(LayoutError, match="even finger count"):
        SwitchQuadParams(fingers=fingers)
    print(f"refused fingers={fingers}")


def test_params_refuse_no_dummies():
    with pytest.raises(LayoutError, match="dummy"):
        SwitchQuadParams(dummies=0)
    print("refused dummies=0")


def test_params_refuse_broken_finger():
    # 2360 nm over 8 fingers is 0.295 um, which the nmos PCell draws without contacts
    with pytest.raises(PCellError, match="0.295 um is under 0.3 um and no multiple of 10 nm"):
        SwitchQuadParams(width=2360, fingers=8)
    print("refused width=2360 fingers=8 (0.295 um fingers)")


def test_params_accept_design_points():
    for params in (switch_quad.SMALL, switch_quad.LARGE):
        assert params.unit_fingers % 2 == 0
        assert params.finger_width * params.fingers == params.width
    print(f"SMALL {SMALL.unit_params()}, LARGE {switch_quad.LARGE.unit_params()}")


# netlist
def test_netlist_small():
    netlist = switch_quad.netlist("switch_quad_small", SMALL)
    subckt = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0].split()[2:] == PORTS
    assert netlist.splitlines()[-1] == ".ends"

    # count units per switch and check their terminals
    units = defaultdict(int)
    dummies = 0
    size = ["w=5u", "l=0.13u", "ng=2"]
    for name, drain, gate, source, bulk, model, *rest in devices(netlist):
        assert model == "sg13_lv_nmos" and rest == size and bulk == "VSS"
        if name.startswith("XD"):
            assert (drain, gate, source) == ("VSS", "VSS", "VSS")
            dummies += 1
            continue
        switch = name[1:].split("_")[0]
        assert (drain, gate, source) == SWITCHES[switch]
        units[switch] += 1
    assert dict(units) == {switch: 4 for switch in SWITCHES}
    assert dummies == 2
    print(f"netlist has {sum(units.values())} units {dict(units)} and {dummies} dummies")


# layout
def test_layout_instances_match_netlist(small):
    placed = [params for cellname, params, _, _ in small.instances if cellname == "nmos"]
    netlist = devices(switch_quad.netlist("switch_quad_small", SMALL))
    assert len(placed) == len(netlist) == 18
    assert all(params == SMALL.unit_params() for params in placed)
    print(f"{len(placed)} nmos placed for {len(netlist)} netlist devices")


def test_layout_labels_every_port_once(small):
    names = [name for name, _, _ in small.labels]
    assert sorted(names) == sorted(PORTS)
    print(f"labels {names}")


SWAP = {"IFP": "IFN", "IFN": "IFP", "RFP": "RFN", "RFN": "RFP"}


def test_layout_row_symmetry(small):
    nmos = sorted((xy[0], drawn) for cellname, _, xy, drawn in small.instances if cellname == "nmos")
    width = nmos[0][1].bbox[1][0]
    origins = [x for x, _ in nmos]
    twice_axis = 2 * switch_quad.axis(SMALL)

    # check positions mirror about the axis, with IFP and IFN, RFP and RFN swapped
    nets = [unit_nets(small, x, width) for x in origins]
    for left, right, left_nets, right_nets in zip(origins, origins[::-1], nets, nets[::-1]):
        assert left + width + right == twice_axis
        assert tuple(SWAP.get(net, net) for net in left_nets) == right_nets
    print(f"{len(origins)} columns mirror about x = {twice_axis / 2:g} nm with IF and RF swapped")

    # sum each switch's distances from the axis
    lookup = {terminals: switch for switch, terminals in SWITCHES.items()}
    distances = defaultdict(list)
    for x, terminals in zip(origins, nets):
        if terminals[0] is None:
            assert terminals[1] == "VSS"
            continue
        distances[lookup[terminals]].append(abs(2 * x + width - twice_axis) / 2)
    assert {switch: len(found) for switch, found in distances.items()} == {switch: 4 for switch in SWITCHES}
    sums = {switch: sum(found) for switch, found in distances.items()}
    assert len(set(sums.values())) == 1
    print(f"distance sums per switch {sums}")


def test_tracks_order_and_spacing():
    for height in (SMALL.finger_width, switch_quad.LARGE.finger_width):
        tracks = switch_quad.tracks(height)
        names = [name for name, _, _ in tracks]
        assert names == ["L2", "L1", "R2", "R1", "I1", "I2"]
        gaps = {upper[0] + "-" + lower[0]: upper[1] - lower[2] for upper, lower in zip(tracks, tracks[1:])}
        print(f"height {height} nm: tracks {tracks}, gaps {gaps}")
        assert gaps["L2-L1"] == gaps["R2-R1"] == gaps["I1-I2"] == switch_quad.TRUNK_SPACE
        assert gaps["L1-R2"] == switch_quad.LO_SPACE
        spans = dict((name, (low, high)) for name, low, high in tracks)
        assert spans["R1"][0] > height + 610 and spans["I1"][1] < -610


def test_every_net_has_as_many_near_as_far_columns():
    # count the columns of each net on each track, from the row order alone
    counts = defaultdict(lambda: defaultdict(int))
    for position, switch in enumerate(switch_quad.ORDER):
        for net in SWITCHES[switch]:
            track, _ = switch_quad.track_of(net, position)
            counts[net][track] += 1
    counts = {net: dict(found) for net, found in counts.items()}
    print(f"columns per track {counts}")
    for first, second in (("IFP", "IFN"), ("RFP", "RFN"), ("LOP_D", "LON_D")):
        assert counts[first] == counts[second]
        assert len(set(counts[first].values())) == 1 and len(counts[first]) == 2


def trunk_lengths(cell):
    # total Metal4 length of each net on each track, trunk parts only
    lengths = defaultdict(int)
    for name, low, high in switch_quad.tracks(SMALL.finger_width):
        for shape in cell.design.rects.values():
            (x0, y0), (x1, y1) = shape.xy.tolist()
            if shape.layer[0] == "Metal4" and (y0, y1) == (low, high) and x1 - x0 > high - low:
                lengths[(shape.netname, name)] += x1 - x0
    return dict(lengths)


def test_layout_pairs_share_each_track_equally(small):
    lengths = trunk_lengths(small)
    print(f"trunk lengths {lengths}")
    for track in ("L1", "L2"):
        assert lengths[("LOP_D", track)] == pytest.approx(lengths[("LON_D", track)], abs=10)
    for first, second, tracks in (("RFP", "RFN", ("R1", "R2")), ("IFP", "IFN", ("I1", "I2"))):
        for track in tracks:
            assert lengths[(first, track)] == lengths[(second, track)]


def test_required_dummies_are_placed(small):
    names = SMALL.required_dummies()
    netlist = devices(switch_quad.netlist("switch_quad_small", SMALL))
    assert len(names) == sum(1 for device in netlist if device[0].startswith("XD")) == 2
    origins = sorted(instance.xy[0] for instance in small.design.instances.values() if instance.cellname == "nmos")
    for name in names:
        x = small.design.instances[name].xy[0]
        assert x in (origins[0], origins[-1])
        assert unit_nets(small, x, small.instances[0][3].bbox[1][0])[1] == "VSS"
    print(f"dummies {names} at both ends of the row")


# build
def test_build_small(tmp_path):
    assert build.main(["--out", str(tmp_path), "switch_quad_small"]) == 0
    gds_path = tmp_path / "gds" / "switch_quad_small.gds"
    spice_path = tmp_path / "spice" / "switch_quad_small.spice"
    assert spice_path.read_text() == switch_quad.netlist("switch_quad_small", SMALL)

    # read labels back from the GDS
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    assert top.name == "switch_quad_small"
    texts = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS)
    assert not [name for name in os.listdir(tmp_path / "gds") if name.endswith(".partial")]
    print(f"built {gds_path.name} ({gds_path.stat().st_size} bytes) and {spice_path.name}")


def test_build_unknown_cell(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "switch_quad_nocell"]) != 0
    assert "no cell named switch_quad_nocell" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
    print("refused cell switch_quad_nocell")
