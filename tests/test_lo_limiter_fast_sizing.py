"""Second LO limiter sizing against simulation"""

import math
from pathlib import Path

import pytest

import kitsim
from okelay.blocks import lo_limiter_fast as limiter
from okelay.blocks import lo_limiter_fast_sizing as sizing
from okelay.blocks import ring_mixer
from okelay.measure import budget

TOLERANCE = 0.3


def test_every_net_has_a_budget():
    nets = budget.inner_nets(limiter.netlist("lo_limiter_fast"), "lo_limiter_fast")
    budgets = sizing.budgets()
    print(f"{len(nets)} inner nets, {len(budgets)} budgets")
    assert set(nets) == set(budgets)
    assert all(value > 0 for value in budgets.values())


def test_hand_figures_print(capsys):
    assert sizing.main() == 0
    out = capsys.readouterr().out
    print(out)
    for net in limiter.nets():
        assert f"\n  {net:5} " in out
    assert "ff_hot with the budget" in out


def test_coupling_corner_against_hand():
    # 97 fF and 10.4 kohm: 1 / (2 pi R C) near 157 MHz, well below the LO
    capacitance = 1.5e-15 * 64 + 40e-18 * 32
    resistance = 260.0 * 20 / 0.5
    print(f"coupling {capacitance * 1e15:.1f} fF, {resistance:.0f} ohm")
    assert sizing.coupling_corner_hz() == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=1e-9)
    assert sizing.coupling_corner_hz() < sizing.LO_HZ / 5


def stage_one_gain(folder):
    """Differential gain of stage 1 at 1 GHz at tt, every net at its budget, the mixer's gates as load."""
    cells = budget.insert(limiter.netlist("lo_limiter_fast"), sizing.budgets())
    deck = f"""* stage 1 gain at 1 GHz
.lib $KIT/models/cornerMOSlv.lib mos_tt
.lib $KIT/models/cornerRES.lib res_typ
.lib $KIT/models/cornerCAP.lib cap_typ
.temp 27
{cells}
{ring_mixer.netlist("ring_mixer", ring_mixer.DEFAULT)}
xlim lop lon lop_d lon_d vdd 0 lo_limiter_fast
xmix rfp rfn ifp ifn lop_d lon_d 0 vdd ring_mixer
rrfp rfp 0 50
rrfn rfn 0 50
vdd vdd 0 1.2
vlop slop 0 dc 0 ac 0.5
vlon slon 0 dc 0 ac -0.5
cclop slop lop 10p
cclon slon lon 10p
.control
ac lin 1 1g 1g
let gain = mag(v(xlim.s1p) - v(xlim.s1n)) / mag(v(lop) - v(lon))
print gain > gain.txt
.endc
.end
"""
    return kitsim.value(kitsim.run(folder, deck, "gain.txt"), "gain")


def test_stage_one_gain_against_simulation(tmp_path):
    hand = sizing.stage_gain()
    simulated = stage_one_gain(tmp_path)
    print(f"stage 1 at 1 GHz with its budget: hand {hand:.2f}, simulation {simulated:.2f}")
    assert simulated == pytest.approx(hand, rel=TOLERANCE)

    # halving the hand gain falls outside the tolerance
    assert abs(hand / 2 / simulated - 1) > TOLERANCE
