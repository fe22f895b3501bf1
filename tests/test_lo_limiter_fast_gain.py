"""Fast limiter gain section layout"""

import dataclasses
from collections import Counter

import pytest

from okelay.blocks import lo_limiter_fast as limiter
from okelay.blocks import lo_limiter_fast_gain as gain
from okelay.layout.grid import LayoutError
from okelay.tech import pcells

KIT_CELLS = {"sg13_lv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "cmim"}


@pytest.fixture(scope="module")
def cell():
    return gain.layout("lo_limiter_fast_gain")


def placed(cell):
    return {name: (kind, params) for (kind, params, _, _), name in zip(cell.instances, cell.instance_names)}


def sizes(words):
    return {key: value for key, value in (word.split("=") for word in words if "=" in word)}


def test_netlist_holds_exactly_the_gain_devices():
    text = gain.netlist("gain")
    lines = text.splitlines()
    assert lines[1].split() == [".subckt", "gain"] + gain.PORTS
    names = [line.split()[0] for line in lines[2:-1]]
    print(f"{len(names)} devices in the gain section")
    expected = ["XRREF_1", "XRREF_2", "XMREF", "XRV1", "XRV2_1", "XRV2_2", "XRV2_3", "XRV2_4", "XTD0", "XTD1",
                "XRBP", "XRBN", "XCC1P", "XCC1N", "XCC2P", "XCC2N", "XCIP", "XCIN", "XRC1P", "XRC1N",
                "XRC2P", "XRC2N", "XRFP_1", "XRFP_2", "XRFN_1", "XRFN_2"]
    for stage in (1, 2, 3):
        expected += [f"XT{stage}_{unit}" for unit in range(3)]
        expected += [f"XS{stage}{unit}" for unit in ("A0", "B1", "B2", "A3", "D0", "D1")]
        expected += [f"XRL{stage}P", f"XRL{stage}N"]
    assert sorted(names) == sorted(expected)
    whole = {line.split()[0]: line for line in limiter.device_lines()}
    for line in lines[2:-1]:
        assert line == whole[line.split()[0]]


def test_every_device_drawn_once_with_its_size(cell):
    counts = Counter(cell.instance_names)
    drawn = placed(cell)
    for words in gain.devices().values():
        name = words[0]
        model = next(word for word in words if word in KIT_CELLS)
        assert counts[name] == 1, f"{name} placed {counts[name]} times"
        kind, params = drawn[name]
        assert kind == KIT_CELLS[model]
        for key, value in sizes(words).items():
            if key == "ng":
                assert int(params[key]) == int(value), name
            elif key in ("w", "l"):
                assert pcells.microns(params[key]) == pytest.approx(pcells.microns(value)), name
        print(f"{name}: {kind} {' '.join(f'{k}={v}' for k, v in sizes(words).items())}")


def test_dummies_present(cell):
    names = set(cell.instance_names)
    dummies = gain.required_dummies()
    assert len(dummies) == 8
    for name in dummies:
        assert name in names
    print(f"dummies placed: {', '.join(dummies)}")


def test_every_port_pinned(cell):
    (x0, y0), (x1, y1) = cell.bbox()
    pins = {name: (metal, box) for name, metal, box in cell.labels}
    assert set(pins) == set(gain.PORTS)
    for net in ("LOP", "LON"):
        assert pins[net][0] == "Metal3" and pins[net][1][0][0] == x0
    for net in ("ip", "in", "ap", "an"):
        assert pins[net][0] == "Metal3" and pins[net][1][1][1] == y1
    assert pins["VSS"][0] == "Metal1"
    for name, (metal, box) in pins.items():
        print(f"{name}: {metal} {box}")


def test_size_within_target(cell):
    (x0, y0), (x1, y1) = cell.bbox()
    print(f"cell is {(x1 - x0) / 1e3:g} by {(y1 - y0) / 1e3:g} um")
    assert x1 - x0 <= 60000 and y1 - y0 <= 40000


def test_refuses_sizes_without_a_slot():
    bigger = dataclasses.replace(limiter.DEFAULT, load=limiter.Rppd(1000, 14000))
    with pytest.raises(LayoutError, match="XRL1P"):
        gain.layout("gain", bigger)
    split = dataclasses.replace(limiter.DEFAULT, bias=limiter.Rppd(500, 30000))
    with pytest.raises(LayoutError, match="no place for"):
        gain.layout("gain", split)
    print("refused 14 um loads and 30 um bias resistors")
