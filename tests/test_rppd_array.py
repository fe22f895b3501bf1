"""rppd resistor array"""

import re

import pytest

import kitsim
from okelay.layout.grid import LayoutError
from okelay.primitives import rppd_array
from okelay.tech.pcells import PCellError

# Sheet resistance RSRPPD, SG13G2 Open Source Process Specification, section 2.8 Rppd
RPPD_SHEET_OHM = 260.0


def test_netlist_counts():
    text = rppd_array.netlist("rppd_array_large", rppd_array.LARGE)
    units = re.findall(r"^XR\d+ (A\d+) (B\d+) VSS rppd", text, re.M)
    dummies = re.findall(r"^XRD\d+ VSS VSS VSS rppd", text, re.M)
    print(f"large array: {len(units)} units, {len(dummies)} dummies")
    assert units == [(f"A{k}", f"B{k}") for k in range(1, 5)]
    assert len(dummies) == 2
    assert f".subckt rppd_array_large {' '.join(rppd_array.ports(rppd_array.LARGE))}" in text


def test_leads_are_alike():
    cell = rppd_array.layout("rppd_array_small", rppd_array.SMALL)
    labels = {name: box for name, _, box in cell.labels}
    assert sorted(labels) == sorted(rppd_array.ports(rppd_array.SMALL))

    # Every unit's leads are the same shape, shifted by the unit pitch
    pitch = labels["A2"][0][0] - labels["A1"][0][0]
    for port in ("A", "B"):
        first, second = labels[f"{port}1"], labels[f"{port}2"]
        assert (second[0][0] - first[0][0], second[1][0] - first[1][0]) == (pitch, pitch)
        assert (first[0][1], first[1][1]) == (second[0][1], second[1][1])
    print(f"leads alike at a pitch of {pitch} nm")


def test_refusals():
    for params in ({"units": 1}, {"dummies": 0}):
        print(f"refusing {params}")
        with pytest.raises(LayoutError):
            rppd_array.ResistorArrayParams(**params)
    print("refusing a 0.45 um wide unit")
    with pytest.raises(PCellError, match="Rppd.a"):
        rppd_array.ResistorArrayParams(width=450)


def test_unit_resistance_against_sheet(tmp_path):
    # Hand figure from the sheet resistance alone: 260 ohm x 7.5 um / 1 um = 1950 ohm.
    # The kit's model adds head resistance and width growth, about 3 % more.
    params = rppd_array.SMALL
    hand = RPPD_SHEET_OHM * params.length / params.width
    deck = f"""* rppd array unit resistance
.lib $KIT/models/cornerRES.lib res_typ
.temp 27
{rppd_array.netlist("rppd_array_small", params)}
x1 a1 0 a2 0 0 rppd_array_small
v1 a1 0 0.1
v2 a2 0 0.1
.control
op
let r1 = 0.1 / -i(v1)
echo "unit_1 = $&r1" > units.txt
.endc
.end
"""
    text = kitsim.run(tmp_path, deck, "units.txt")
    simulated = kitsim.value(text, "unit_1")
    print(f"unit resistance: simulated {simulated:.1f} ohm, hand {hand:.1f} ohm")
    assert simulated == pytest.approx(hand, rel=0.05)
