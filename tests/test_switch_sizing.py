"""Switch sizing against ngspice."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from okelay.blocks import switch_sizing
from okelay.blocks.switch_sizing import DESIGN_POINTS, SMALL, SwitchSizing, ron_hand_ohm

VDS_V = 0.01


def kit_ngspice() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        pytest.fail(f"no ngspice folder in the kit at {folder}")
    return folder


def spiceinit(kit: Path) -> str:
    # take the OSDI models the kit's own .spiceinit loads
    names = re.findall(r"^osdi\s+'[^']*/([^/']+\.osdi)'", (kit / ".spiceinit").read_text(), re.MULTILINE)
    if not names:
        pytest.fail(f"no osdi lines in {kit / '.spiceinit'}")
    lines = ["set num_threads=1"]
    for name in names:
        path = kit / "osdi" / name
        if not path.is_file():
            pytest.fail(f"missing {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def simulate_ron(folder: Path, sizing: SwitchSizing) -> float:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_ngspice()

    # write the testbench
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "ron.cir").write_text(f"""* sg13_lv_nmos on-resistance
.lib {kit}/models/cornerMOSlv.lib mos_tt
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
""")

    # run ngspice in batch mode on one thread
    result = subprocess.run(["ngspice", "-b", "ron.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = folder / "ron.txt"
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # read the figure back
    match = re.search(r"^ron\s*=\s*(\S+)", output.read_text(), re.MULTILINE)
    if match is None:
        pytest.fail(f"no ron in {output}: {output.read_text()!r}")
    ron = float(match.group(1))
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
