"""Planted faults against the current sources"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.name for path in PATCHES])
def test_patch_applies_and_says_so(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_output_pmos_quarter_width_on_lop_d(tmp_path):
    # apply to a copy of the package and read the driver lines of its netlist
    shutil.copytree(ROOT / "okelay", tmp_path / "okelay")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "output_pmos.patch")],
                   cwd=tmp_path, check=True)
    script = ("from okelay.blocks import lo_limiter_fast as f; "
              "print('\\n'.join(l for l in f.device_lines() if l.startswith(('XPOP', 'XPON'))))")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            check=True)
    print(result.stdout)
    lines = dict(line.split(" ", 1) for line in result.stdout.splitlines())
    assert "w=3.25u" in lines["XPOP"] and lines["XPOP"].startswith("LOP_D ")
    assert "w=13u" in lines["XPON"]
