"""Committed geometry views"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from okelay import build
from okelay.views import geometry

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views" / "geometry"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def start_build(source, out, cells, seed="0"):
    """Start building cells from the package under source in a fresh process, views into out/views."""
    script = ("import os, sys, okelay; from okelay import build; "
              "assert os.path.dirname(okelay.__file__) == os.path.join(os.getcwd(), 'okelay'), okelay.__file__; "
              "sys.exit(build.main(sys.argv[1:]))")
    command = [sys.executable, "-c", script, "--out", str(out), "--views", str(out / "views"), *cells]
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    environment.pop("PYTHONPATH", None)
    return subprocess.Popen(command, cwd=source, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_build(process, out):
    output, _ = process.communicate()
    assert process.returncode == 0, output
    return out / "views"


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    first, second = tmp_path_factory.mktemp("views"), tmp_path_factory.mktemp("again")

    # Run a second build beside the first, in a fresh process with another
    # hash seed, so that any order taken from a set or a dict would show
    process = start_build(ROOT, second, list(build.CELLS), seed="1")
    print(f"building {len(build.CELLS)} cells into {first} and {second}")
    assert build.main(["--out", str(first), "--views", str(first / "views"), *build.CELLS]) == 0
    return first / "views", finish_build(process, second)


@pytest.fixture(scope="module")
def built(builds):
    return builds[0]


def read(path):
    with open(path, newline="") as handle:
        return handle.read()


# committed views
@pytest.mark.parametrize("name", list(build.CELLS))
def test_view_matches_committed(built, name):
    differences = geometry.check(VIEWS, name, read(built / f"{name}.txt"))
    assert not differences, "\n".join(differences + ["rebuild the views with make build if the change is meant"])
    print(f"{name}: view matches views/geometry/{name}.txt")


def test_views_cover_cells_exactly():
    assert VIEWS.is_dir(), f"no folder {VIEWS}"
    committed = {path.stem for path in VIEWS.iterdir()}
    missing = sorted(set(build.CELLS) - committed)
    stray = sorted(committed - set(build.CELLS))
    assert not missing, f"cells without a committed view: {', '.join(missing)}"
    assert not stray, f"views of no cell in okelay.build.CELLS: {', '.join(stray)}"
    assert not committed & set(build.SCHEMATICS)
    print(f"{len(committed)} views, one for each cell with a layout")


def test_views_repeat_byte_for_byte(builds):
    first, second = builds
    for name in build.CELLS:
        assert read(second / f"{name}.txt") == read(first / f"{name}.txt"), name
    print(f"two builds gave the same {len(build.CELLS)} views")


# view check cases
def test_check_refuses_missing_view(tmp_path):
    problems = geometry.check(tmp_path, "cmim_array_small", read(CASES / "view_reference.txt"))
    assert len(problems) == 1 and "no committed view cmim_array_small.txt" in problems[0]
    print(problems[0])


def test_check_refuses_garbled_view(tmp_path):
    shutil.copy(CASES / "view_garbled.txt", tmp_path / "cmim_array_small.txt")
    problems = geometry.check(tmp_path, "cmim_array_small", read(CASES / "view_reference.txt"))
    assert len(problems) == 1 and "line 5: garbled" in problems[0]
    print(problems[0])


def test_check_names_changed_layer(tmp_path):
    shutil.copy(CASES / "view_reference.txt", tmp_path / "cmim_array_small.txt")
    problems = geometry.check(tmp_path, "cmim_array_small", read(CASES / "view_changed.txt"))
    assert problems == ["cmim_array_small: layer 126/0 TopMetal1 differs in bbox, hash"
                        " (committed -> built: bbox 100 -1440 37500 31760 -> 300 -1440 37700 31760)"]
    print(problems[0])


def test_check_passes_same_view(tmp_path):
    shutil.copy(CASES / "view_reference.txt", tmp_path / "cmim_array_small.txt")
    assert geometry.check(tmp_path, "cmim_array_small", read(CASES / "view_reference.txt")) == []
    print("the reference view matches itself")


@pytest.mark.parametrize("case", ["", "# Geometry view of cmim_array_small\n", "view_reference.txt"])
def test_parse_refuses_header_and_ending(case):
    text = read(CASES / case).rstrip("\n") if case.endswith(".txt") else case
    with pytest.raises(geometry.ViewError):
        geometry.parse(text, "cmim_array_small")
    print(f"refused {case or 'an empty view'!r}")


# planted faults
FAULT_CELLS = {
    "gate_riser_moved.patch": (["diff_pair_small", "diff_pair_large"], "30/0 Metal3"),
    "driver_tracks_swapped.patch": (["lo_limiter"], "30/0 Metal3"),
}


@pytest.mark.parametrize("patch", list(FAULT_CELLS))
def test_view_catches_fault(patch, tmp_path):
    cells, layer = FAULT_CELLS[patch]

    # Apply the patch to a copy of the package and build the cells it touches
    source = tmp_path / "source"
    shutil.copytree(ROOT / "okelay", source / "okelay", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=source, check=True)
    views = finish_build(start_build(source, tmp_path / "build", cells), tmp_path / "build")

    for name in cells:
        differences = geometry.check(VIEWS, name, read(views / f"{name}.txt"))
        print("\n".join(differences))
        assert any(line.startswith(f"{name}: layer {layer} differs") for line in differences), name
