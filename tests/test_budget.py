"""Wiring budget capacitors added to the limiter's netlist"""

import re
from pathlib import Path

import pytest

import kitsim
from okelay.blocks import lo_limiter_fast, lo_limiter_fast_sizing, ring_mixer
from okelay.measure import MeasureError, budget

CASES = Path(__file__).resolve().parent / "cases"
BUDGETS = {"vcm": 50.0, "mid": 10.0}


def cell(name="budget_cell.sp"):
    return (CASES / name).read_text()


def capacitors(text):
    return {match[0]: float(match[1]) for match in re.findall(r"^CBUDGET_(\w+) \w+ VSS (\S+)f$", text, re.M)}


def test_inner_nets_leave_out_ports_and_other_cells():
    nets = budget.inner_nets(cell(), "lo_limiter_fast")
    print(f"inner nets: {nets}")
    assert nets == ["vcm", "mid"]


def test_one_capacitor_a_net_at_its_budget():
    text = budget.insert(cell(), BUDGETS)
    print(text)
    assert capacitors(text) == BUDGETS

    # added inside the cell, before its .ends, and nothing else changed
    body = text.split(".subckt other")[0]
    assert body.rstrip().endswith(".ends")
    assert text.replace("".join(f"CBUDGET_{net} {net} VSS {value:g}f\n" for net, value in BUDGETS.items()), "") \
        == cell()


def test_twice_the_budget():
    added = capacitors(budget.insert(cell(), BUDGETS, scale=2))
    print(f"twice the budget: {added}")
    assert added == {"vcm": 100.0, "mid": 20.0}


def test_a_net_without_budget_fails():
    with pytest.raises(MeasureError, match="no wiring budget for mid"):
        budget.insert(cell(), {"vcm": 50.0})


def test_a_budget_for_a_net_the_cell_lacks_fails():
    with pytest.raises(MeasureError, match="budget for gone, which lo_limiter_fast does not have"):
        budget.insert(cell(), dict(BUDGETS, gone=10.0))


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_a_budget_that_is_no_capacitance_fails(value):
    with pytest.raises(MeasureError, match="not a positive number"):
        budget.insert(cell(), dict(BUDGETS, mid=value))


@pytest.mark.parametrize("scale", [0, -2, float("nan")])
def test_a_scale_that_is_no_multiple_fails(scale):
    with pytest.raises(MeasureError, match="not a positive number"):
        budget.insert(cell(), BUDGETS, scale=scale)


@pytest.mark.parametrize("name, message", [
    ("budget_garbled.sp", "is no kit device"),
    ("budget_short_line.sp", "too few terminals"),
    ("budget_no_ends.sp", "has no .ends"),
])
def test_a_garbled_netlist_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        budget.insert(cell(name), {"mid": 10.0})


def test_a_missing_or_doubled_cell_fails():
    with pytest.raises(MeasureError, match="0 subcircuits named lo_limiter_fast"):
        budget.insert(cell().replace("lo_limiter_fast", "renamed"), BUDGETS)
    with pytest.raises(MeasureError, match="2 subcircuits named lo_limiter_fast"):
        budget.insert(cell() + cell(), BUDGETS)


def test_a_deck_without_title_fails():
    with pytest.raises(MeasureError, match="no title line"):
        budget.compose("* comment first\nxlim a b c d e f lo_limiter_fast\n", Path("h"), Path("c"))
    composed = budget.compose("title\nrest\n", Path("/h.spice"), Path("/c.spice"))
    assert composed.splitlines() == ["title", ".include /h.spice", ".include /c.spice", "rest"]


def test_tail_margins_least_in_both_orders(tmp_path):
    # the least of unequal margins, wherever it stands in the record
    margins = budget.tail_margins(CASES / "budget_tails.txt")
    assert min(margins, key=margins.get) == "xt1_1"
    reversed_path = tmp_path / "tails.txt"
    reversed_path.write_text("\n".join(reversed((CASES / "budget_tails.txt").read_text().splitlines())) + "\n")
    values = dict(budget.figures("tails", tmp_path, 1.2))
    print(f"tails reversed: {values}")
    assert values["tail_margin_mv"] == pytest.approx(49.9, rel=1e-9)
    assert values["tail_devices"] == 3


@pytest.mark.parametrize("name, message", [
    ("budget_tails_garbled.txt", "unparsed line"),
    ("budget_tails_duplicate.txt", "names a device twice"),
    ("budget_tails_nan.txt", "not finite"),
    ("budget_tails_empty.txt", "no tail margins"),
    ("budget_tails_missing.txt", "cannot read"),
])
def test_bad_tail_records_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        budget.tail_margins(CASES / name)


def test_the_command_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert budget.main(["benches/fast_sizing.sp", "duty"]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_tail_bench_against_a_second_simulation(tmp_path, monkeypatch):
    # run the fast_tails deck through the command's own path at tt
    kit = kitsim.kit_ngspice()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/models/cornerMOSlv.lib mos_tt\n.lib {kit}/models/cornerRES.lib res_typ\n"
                      f".lib {kit}/models/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(lo_limiter_fast.netlist("lo_limiter_fast")
                     + ring_mixer.netlist("ring_mixer", ring_mixer.DEFAULT))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    deck = Path(__file__).resolve().parent.parent / "benches" / "fast_tails.sp"
    budget.simulate(deck, tmp_path, 1.0, lo_limiter_fast_sizing.budgets())
    margins = budget.tail_margins(tmp_path / "tails.txt")

    # the drain of tail 1 and the model's Vdsat, read apart in a plain operating point
    second = tmp_path / "second"
    second.mkdir()
    text = (budget.compose(deck.read_text(), header, tmp_path / "budget_cells.spice")
            .split(".control")[0]
            + ".control\nop\nprint v(xlim.t1) v(xlim.vcm) @n.xlim.xt1_0.nsg13_lv_nmos[vdss] > op.txt\n.endc\n.end\n")
    out = kitsim.run(second, text.replace(str(kit), "$KIT"), "op.txt")
    drain = kitsim.value(out, "v(xlim.t1)")
    common = kitsim.value(out, "v(xlim.vcm)")
    saturation = kitsim.value(out, "@n.xlim.xt1_0.nsg13_lv_nmos[vdss]")
    print(f"tail 1: drain {drain:.4f} V, Vdsat {saturation:.4f} V, bench margin {margins['xt1_0'] * 1e3:.1f} mV")
    assert margins["xt1_0"] == pytest.approx(drain - saturation, abs=1e-4)

    # the drain sits one pair gate voltage below the common mode
    assert 0.3 < common - drain < 0.8
    assert 0.05 < saturation < 0.3
