"""Ring mixer with its RC load"""

import re
from collections import Counter

import pytest

from okelay.blocks import ring_mixer
from okelay.primitives import cmim_array, switch_quad

SWAP = {"IFP": "IFN", "IFN": "IFP", "RFP": "RFN", "RFN": "RFP"}


@pytest.fixture(scope="module", params=["DEFAULT", "WIDE"])
def mixer(request):
    params = getattr(ring_mixer, request.param)
    return params, ring_mixer.layout("ring_mixer", params)


def test_netlist():
    text = ring_mixer.netlist("ring_mixer", ring_mixer.DEFAULT)
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(f"subcircuits: {subcircuits}")
    assert subcircuits == ["ring_mixer_quad", "ring_mixer_rppd", "ring_mixer_cmim", "ring_mixer"]
    assert f".subckt ring_mixer {' '.join(ring_mixer.PORTS)}" in text
    assert ".subckt ring_mixer_quad RFP RFN IFP IFN LOP_D LON_D VSS VDD" in text
    assert re.search(r"^XQ RFP RFN IFP IFN LOP_D LON_D VSS VDD ring_mixer_quad$", text, re.M)

    # Each IF pin gets one resistor to VSS and half the capacitor units
    caps = re.search(r"^XC (.*) ring_mixer_cmim$", text, re.M).group(1).split()
    assert caps.count("IFP") == caps.count("IFN") == ring_mixer.DEFAULT.load.caps_per_side
    assert caps[-1] == "VSS"
    assert re.search(r"^XR IFN VSS IFP VSS VSS ring_mixer_rppd$", text, re.M)


def test_netlist_follows_interleave():
    array = ring_mixer.capacitors(ring_mixer.DEFAULT)
    text = ring_mixer.netlist("ring_mixer", ring_mixer.DEFAULT)
    caps = re.search(r"^XC (.*) ring_mixer_cmim$", text, re.M).group(1).split()
    nets = cmim_array.interleave(array)
    expected = [ring_mixer.NETS[nets[port]] for port in cmim_array.ports(array)[:-1]]
    print(f"top plates {caps[:-1]}")
    assert caps[:-1] == expected


def test_layout_ports(mixer):
    params, cell = mixer
    labels = [name for name, _, _ in cell.labels]
    print(f"labels: {labels}")
    assert sorted(labels) == sorted(ring_mixer.PORTS)
    names = [sub.name for sub, _ in cell.subcells]
    assert names == ["ring_mixer_quad", "ring_mixer_cmim", "ring_mixer_rppd"]


def test_load_mirrors_with_pairs_swapped(mixer):
    # every shape the mixer draws itself has its mirror image, with IF and RF swapped as in the quad
    params, cell = mixer
    axis = switch_quad.axis(params.quad)
    shapes = Counter()
    for shape in cell.design.rects.values():
        (x0, y0), (x1, y1) = (tuple(int(v) for v in corner) for corner in shape.xy)
        shapes[(shape.layer[0], shape.netname, x0, y0, x1, y1)] += 1
    unmatched = []
    for (layer, net, x0, y0, x1, y1), count in shapes.items():
        mirrored = (layer, SWAP.get(net, net), 2 * axis - x1, y0, 2 * axis - x0, y1)
        if shapes[mirrored] != count:
            unmatched.append((layer, net, x0, y0, x1, y1))
    print(f"{sum(shapes.values())} shapes, {len(unmatched)} without a mirror image")
    assert not unmatched

    # and the load's arrays stand on the axis
    for sub, (x, y) in cell.subcells[1:]:
        (left, _), (right, _) = sub.bbox()
        if sub.name.endswith("_rppd"):
            pins = {name: box for name, _, box in sub.labels}
            left, right = pins["A1"][0][0], pins["A2"][1][0]
        assert 2 * x + left + right == 2 * axis
    print(f"load arrays centred on x = {axis} nm")


def test_wide_uses_large_quad():
    text = ring_mixer.netlist("ring_mixer_wide", ring_mixer.WIDE)
    assert "XQ RFP RFN IFP IFN LOP_D LON_D VSS VDD ring_mixer_wide_quad" in text
    devices = [line.split(maxsplit=1)[1] for line in text.splitlines() if line.startswith(("XM", "XD"))]
    large = [line.split(maxsplit=1)[1] for line in switch_quad.netlist("q", switch_quad.LARGE).splitlines()
             if line.startswith(("XM", "XD"))]
    print(f"ring_mixer_wide holds the {len(devices)} devices of switch_quad_large")
    assert devices == large


def test_quads_are_isolated():
    # a quad given without isolation is still drawn inside the NBL guard ring
    plain = ring_mixer.RingMixerParams(quad=switch_quad.SMALL)
    for params in (ring_mixer.DEFAULT, ring_mixer.WIDE, plain):
        assert params.quad.isolated
    assert not switch_quad.SMALL.isolated and not switch_quad.LARGE.isolated
    with pytest.raises(ValueError, match="SwitchQuadParams"):
        ring_mixer.RingMixerParams(quad="switch_quad_small")
    print("both mixers isolate their quads")
