"""LO coupling and pair balance"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from okelay.measure import MeasureError, balance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = Path(__file__).resolve().parent / "fixtures" / "ring_mixer_00c8dd0.spice"
JUDGED = ("lo_if_differential", "lo_if_common", "if_imbalance", "rf_imbalance", "lo_imbalance")


def measure(path, cell=balance.CELL):
    values = dict(balance.figures(path, cell))
    print(f"{Path(path).name}: " + ", ".join(f"{name} = {values[name + '_signed_ff']:.6g}" for name in JUDGED))
    return values


# hand sums
def test_reference_against_hand_sums():
    values = measure(CASES / "balance_reference.sp")
    assert values["lop_ifp_ff"] == pytest.approx(0.4 + 0.35, rel=1e-9)
    assert values["ifp_total_ff"] == pytest.approx(0.4 + 0.35 + 0.3 + 2.0 + 0.6, rel=1e-9)
    assert values["lon_total_ff"] == pytest.approx(0.3 + 0.25 + 0.7, rel=1e-9)
    assert values["rfp_total_ff"] == pytest.approx(1.2 + 0.2, rel=1e-9)
    assert values["rfn_total_ff"] == pytest.approx(0.9 + 0.2, rel=1e-9)
    assert values["lo_if_differential_ff"] == pytest.approx((0.4 + 0.35) - 0.3 - 0.1 + 0.25, rel=1e-9)
    assert values["lo_if_common_ff"] == pytest.approx((0.4 + 0.35) + 0.3 - 0.1 - 0.25, rel=1e-9)


# limit edges, with the other four figures exactly zero
@pytest.mark.parametrize("figure, part", [
    ("lo_if_differential", "differential"), ("lo_if_common", "common"),
    ("if_imbalance", "if"), ("rf_imbalance", "rf"), ("lo_imbalance", "lo")])
@pytest.mark.parametrize("edge, expected", [("past", 1.02), ("inside", 0.98)])
def test_figure_at_limit(figure, part, edge, expected):
    values = measure(CASES / f"balance_{part}_{edge}.sp")
    assert values[f"{figure}_ff"] == pytest.approx(expected, abs=1e-12)
    assert [values[f"{other}_ff"] for other in JUDGED if other != figure] == [0.0] * 4


# pairs swapped in the netlist
@pytest.mark.parametrize("first, second, flipped", [
    ("IFP", "IFN", {"lo_if_differential", "lo_if_common", "if_imbalance"}),
    ("LOP_D", "LON_D", {"lo_if_differential", "lo_imbalance"}),
    ("RFP", "RFN", {"rf_imbalance"})])
def test_swapped_pair(tmp_path, first, second, flipped):
    text = (CASES / "balance_reference.sp").read_text()
    swapped = tmp_path / "swapped.sp"
    names = {first: second, second: first}
    swapped.write_text(re.sub(rf"\b({first}|{second})(?=__|\s)", lambda match: names[match[1].upper()], text, flags=re.IGNORECASE))
    before, after = measure(CASES / "balance_reference.sp"), measure(swapped)
    for name in JUDGED:
        sign = -1 if name in flipped else 1
        assert before[f"{name}_signed_ff"] != 0.0
        assert after[f"{name}_signed_ff"] == pytest.approx(sign * before[f"{name}_signed_ff"], rel=1e-12)
        assert after[f"{name}_ff"] == pytest.approx(before[f"{name}_ff"], rel=1e-12)


# bad netlists
@pytest.mark.parametrize("case, message", [
    ("balance_missing_net", r"no wiring capacitance on LON_D in"),
    ("balance_no_capacitance", r"no wiring capacitance on IFP, IFN, RFP, RFN, LOP_D, LON_D in"),
    ("balance_garbled", r":4: Cw1 value '1.2.3f' is not a finite number"),
    ("balance_short_line", r":4: Cw1 needs two nodes and a value"),
    ("balance_negative", r":4: Cw1 value -2f is negative"),
    ("balance_nan", r":4: Cw1 value 'nan' is not a finite number"),
    ("balance_inf", r":4: Cw1 value 'inf' is not a finite number"),
    ("balance_no_ends", r"\.subckt ring_mixer has no \.ends"),
    ("balance_duplicate", r":5: second \.subckt ring_mixer"),
    ("balance_orphan_continuation", r":2: continuation line with no line before it"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(MeasureError, match=re.escape(str(CASES / case)) + ".*" + message) as error:
        balance.read(CASES / f"{case}.sp")
    print(error.value)


def test_missing_subckt_fails():
    with pytest.raises(MeasureError, match=r"balance_reference\.sp: no \.subckt pair_small") as error:
        balance.read(CASES / "balance_reference.sp", "pair_small")
    print(error.value)


def test_unreadable_file_fails(tmp_path):
    binary = tmp_path / "cells.spice"
    binary.write_bytes(b"\xff\xfe.subckt ring_mixer\n")
    for path in (tmp_path / "missing.spice", binary):
        with pytest.raises(MeasureError, match=re.escape(str(path)) + ": cannot read") as error:
            balance.read(path)
        print(error.value)


# extraction of the current ring_mixer
def test_extracted_ring_mixer():
    values = measure(FIXTURE)
    expected = {"lop_ifp_ff": 9.362, "lon_ifp_ff": 8.186, "lop_ifn_ff": 0.310, "lon_ifn_ff": 0.302,
                "ifp_total_ff": 88.85, "ifn_total_ff": 70.34, "lo_if_differential_ff": 1.168,
                "lo_if_common_ff": 16.935, "if_imbalance_ff": 18.507, "rf_imbalance_ff": 10.765,
                "lo_imbalance_ff": 0.660}
    assert {name: values[name] for name in expected} == pytest.approx(expected, abs=0.005)


# command line through the post script
def test_post_script(tmp_path):
    result = subprocess.run([sys.executable, "benches/post.py", "balance", str(FIXTURE)], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    print(f"post.py: {len(lines)} figures, lo_if_differential_ff = {lines.get('lo_if_differential_ff')} {result.stderr.strip()}")
    assert result.returncode == 0
    assert list(lines)[:5] == [f"{name}_ff" for name in JUDGED]
    assert float(lines["if_imbalance_ff"]) == pytest.approx(18.507, abs=0.005)


def test_post_script_fails_on_missing_net(tmp_path):
    result = subprocess.run([sys.executable, "benches/post.py", "balance", str(CASES / "balance_missing_net.sp")],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(f"post.py exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no wiring capacitance on LON_D" in result.stderr
    assert result.stdout == ""


def test_cell_option(capsys):
    assert balance.main(["--cell", "pair_small", str(CASES / "balance_reference.sp")]) == 1
    assert "no .subckt pair_small" in capsys.readouterr().err
    assert balance.main(["--cell", "RING_MIXER", str(CASES / "balance_reference.sp")]) == 0
    assert "if_imbalance_ff = 1.2" in capsys.readouterr().out.splitlines()
