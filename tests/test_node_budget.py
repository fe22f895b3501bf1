"""Extracted wiring of the limiter's nets against their budgets"""

from pathlib import Path

import pytest

from okelay.blocks import lo_limiter_fast_sizing as sizing
from okelay.measure import MeasureError, node_budget

CASES = Path(__file__).resolve().parent / "cases"
BUDGETS = {"s1p": 10.0, "g2p": 10.0}


def measure(name, budgets=BUDGETS):
    values = dict(node_budget.figures(CASES / name, budgets))
    print(f"{name} with {budgets}: {values}")
    return values


def test_reference_against_hand_sums():
    # the piece-to-piece capacitor of s1p is its own net and does not count
    values = measure("node_budget_reference.sp")
    assert values["s1p_ff"] == pytest.approx(4.0 + 2.5, rel=1e-12)
    assert values["g2p_ff"] == pytest.approx(2.5 + 3.0 + 1.5, rel=1e-12)
    assert values["largest_excess_ff"] == pytest.approx(7.0 - 10.0, rel=1e-12)


def test_just_past_and_inside_the_budget():
    assert measure("node_budget_past.sp")["largest_excess_ff"] == pytest.approx(0.001, abs=1e-9)
    assert measure("node_budget_inside.sp")["largest_excess_ff"] == pytest.approx(-0.001, abs=1e-9)


@pytest.mark.parametrize("budgets, worst, excess", [
    ({"s1p": 10.0, "g2p": 10.0}, "g2p", 2.0),
    ({"g2p": 10.0, "s1p": 10.0}, "g2p", 2.0),
    ({"s1p": 9.0, "g2p": 11.5}, "s1p", 2.5),
    ({"g2p": 11.5, "s1p": 9.0}, "s1p", 2.5),
])
def test_largest_of_two_excesses_in_both_orders(budgets, worst, excess, capsys):
    values = measure("node_budget_both_over.sp", budgets)
    assert values["largest_excess_ff"] == pytest.approx(excess, rel=1e-12)
    assert f"largest excess on {worst}" in capsys.readouterr().err


def test_a_net_with_no_wiring_fails():
    with pytest.raises(MeasureError, match="no wiring capacitance on G2P"):
        measure("node_budget_missing_net.sp")


def test_a_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="is not a finite number"):
        measure("node_budget_garbled.sp")
    with pytest.raises(MeasureError, match="cannot read"):
        measure("node_budget_absent.sp")


def test_bad_budgets_fail():
    with pytest.raises(MeasureError, match="no budgets"):
        measure("node_budget_reference.sp", {})
    with pytest.raises(MeasureError, match="not a positive number"):
        measure("node_budget_reference.sp", {"s1p": 0.0, "g2p": 10.0})


def test_every_sizing_budget_is_a_net_name():
    # the command judges the sizing module's budgets, which name the schematic's nets
    assert all(name.isidentifier() for name in sizing.budgets())
