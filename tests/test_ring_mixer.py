"""Ring mixer with its RC load"""

import re

from okelay.blocks import ring_mixer


def test_netlist():
    text = ring_mixer.netlist("ring_mixer", ring_mixer.DEFAULT)
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(f"subcircuits: {subcircuits}")
    assert subcircuits == ["switch_quad_small", "ring_mixer_rppd", "ring_mixer_cmim", "ring_mixer"]
    assert f".subckt ring_mixer {' '.join(ring_mixer.PORTS)}" in text

    # Each IF pin gets one resistor to VSS and half the capacitor units
    caps = re.search(r"^XC (.*) ring_mixer_cmim$", text, re.M).group(1).split()
    assert caps.count("IFP") == caps.count("IFN") == ring_mixer.DEFAULT.load.caps_per_side
    assert caps[-1] == "VSS"
    assert re.search(r"^XR IFP VSS IFN VSS VSS ring_mixer_rppd$", text, re.M)


def test_layout_ports():
    cell = ring_mixer.layout("ring_mixer", ring_mixer.DEFAULT)
    labels = [name for name, _, _ in cell.labels]
    print(f"labels: {labels}")
    assert sorted(labels) == sorted(ring_mixer.PORTS)
    names = [sub.name for sub, _ in cell.subcells]
    assert names == ["switch_quad_small", "ring_mixer_rppd", "ring_mixer_cmim"]


def test_wide_uses_large_quad():
    text = ring_mixer.netlist("ring_mixer_wide", ring_mixer.WIDE)
    assert "XQ RFP RFN IFP IFN LOP_D LON_D VSS switch_quad_large" in text
    print("ring_mixer_wide holds switch_quad_large")
