"""ngspice runs on the kit's models for tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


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


def run(folder: Path, deck: str, output: str, seed: int = 1) -> str:
    """Run a deck in batch mode on one thread and return the file it wrote."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_ngspice()
    (folder / ".spiceinit").write_text(spiceinit(kit) + f"set rndseed={seed}\n")
    (folder / "deck.cir").write_text(deck.replace("$KIT", str(kit)))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    path = folder / output
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return path.read_text()


def value(text: str, name: str) -> float:
    """Read one 'name = number' line that a deck wrote, or fail."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        pytest.fail(f"no {name} in {text!r}")
    try:
        return float(match.group(1))
    except ValueError:
        pytest.fail(f"{name} = {match.group(1)!r} is not a number")
