"""Switch quad Ron spread."""

import shutil
import subprocess
import sys
from itertools import permutations
from pathlib import Path

import pytest

from okelay.measure import MeasureError, ron

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# limit edges
@pytest.mark.parametrize("case, expected", [("ron_past_limit", 1.02), ("ron_inside_limit", 0.98)])
def test_spread_at_limit(case, expected):
    spread = ron.spread_pct(ron.read(CASES / f"{case}.txt").values())
    print(f"{case}: ron_spread_pct = {spread}")
    assert spread == pytest.approx(expected, rel=1e-12)


# order of switches and lines
def test_spread_independent_of_order(tmp_path):
    unequal = (30.0, 33.0, 33.5, 36.0)
    path = tmp_path / "ron.txt"
    spreads = set()
    for order in permutations(unequal):
        lines = [f"ron_m{number} = {value:e}" for number, value in enumerate(order, start=1)]
        for text in (lines, lines[::-1]):
            path.write_text("\n".join(text) + "\n")
            spreads.add(ron.spread_pct(ron.read(path).values()))
    print(f"48 orderings give {sorted(spreads)}")
    assert len(spreads) == 1
    assert spreads.pop() == pytest.approx(6.0 / 33.125 * 100.0, rel=1e-12)


# bad files
@pytest.mark.parametrize("case, message", [
    ("ron_missing_switch", "missing ron_m4"),
    ("ron_garbled", "unparsed line"),
    ("ron_duplicate", "duplicate ron_m2"),
    ("ron_negative", "not a positive finite"),
    ("ron_zero", "not a positive finite"),
    ("ron_nan", "not a positive finite"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        ron.read(CASES / f"{case}.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ron.read(tmp_path / "ron.txt")


# command line
def test_main_prints_figures(capsys):
    assert ron.main([str(CASES / "ron_inside_limit.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [*ron.SWITCHES, "ron_spread_pct"]
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(0.98, rel=1e-12)


def test_module_fails_on_garbled_file():
    result = subprocess.run([sys.executable, "-m", "okelay.measure.ron", str(CASES / "ron_garbled.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert result.stdout == ""


# post script in this tree and in a copy without site packages
def test_post_script(tmp_path):
    shutil.copy(CASES / "ron_past_limit.txt", tmp_path / "ron.txt")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "benches", copy / "benches")
    shutil.copytree(ROOT / "okelay" / "measure", copy / "okelay" / "measure",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "okelay" / "__init__.py").write_text("")

    for root, flags in ((ROOT, []), (copy, ["-S"])):
        result = subprocess.run([sys.executable, *flags, "benches/post.py", "ron", "ron.txt"], cwd=root,
                                env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
        print(f"post.py in {root}: {result.stdout.splitlines()[-1:]} {result.stderr.strip()}")
        assert result.returncode == 0
        assert float(result.stdout.splitlines()[-1].split(" = ")[1]) == pytest.approx(1.02, rel=1e-12)


def test_post_script_fails_without_result(tmp_path):
    for env in ({}, {"SIGNOFF_DIR": str(tmp_path)}):
        result = subprocess.run([sys.executable, "benches/post.py", "ron", "ron.txt"], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        print(f"post.py with {env}: {result.stderr.strip()}")
        assert result.returncode != 0
        assert result.stderr
