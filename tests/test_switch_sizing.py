"""Switch sizing against ngspice."""

import math
from pathlib import Path

import pytest

import kitsim

from okelay.blocks import switch_sizing
from okelay.blocks.switch_sizing import DESIGN_POINTS, SMALL, SwitchSizing, ron_hand_ohm

VDS_V = 0.01


def simulate_ron(folder: Path, sizing: SwitchSizing) -> float:
    text = kitsim.run(folder, f"""* sg13_lv_nmos on-resistance
.lib $KIT/models/cornerMOSlv.lib mos_tt
.temp 27
XM1 d g 0 0 sg13_lv_nmos w={sizing.width_um:g}u l={sizing.length_um:g}u ng={sizing.fingers}
Vg g 0 1.2
Vd d 0 {VDS_V}
.control
op
let ron = {VDS_V} / -i(vd)
print ron > ron.txt
.endc
.end
""", "ron.txt")

    # read the figure back
    ron = kitsim.value(text, "ron")
    assert math.isfinite(ron) and ron > 0.0
    return ron


@pytest.mark.parametrize("name", DESIGN_POINTS)
def test_hand_ron_matches_simulation(tmp_path, name):
    sizing = DESIGN_POINTS[name]
    simulated = simulate_ron(tmp_path, sizing)
    hand = ron_hand_ohm(sizing.width_um)
    error = (hand - simulated) / simulated * 100.0
    print(f"{name}: simulated Ron {simulated:.2f} ohm, hand {hand:.2f} ohm ({error:+.1f} %)")
    assert abs(error) <= 25.0


def test_unit_split():
    assert SMALL.finger_width_um == pytest.approx(2.5)
    SwitchSizing(20.0, 0.13, 16)
    with pytest.raises(ValueError, match="even finger count"):
        SwitchSizing(20.0, 0.13, 10)


def test_contacts_per_strip():
    assert switch_sizing.contacts_per_strip(2.0) == 6
    assert switch_sizing.contacts_per_strip(2.5) == 7
    assert SMALL.ron_contact_ohm() == pytest.approx(17.0 / 7 / 5 + 17.0 / 7 / 4)


def test_table(capsys):
    switch_sizing.main()
    out = capsys.readouterr().out
    print(out)
    assert "small" in out and "large" in out and "36.46" in out
