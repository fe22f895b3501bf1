"""MIM capacitor array parameters, netlist, layout and bench."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from okelay.layout.grid import LayoutError
from okelay.primitives import cmim_array
from okelay.primitives.cmim_array import LARGE, SMALL, CapArrayParams

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"cmim_array_small": SMALL, "cmim_array_large": LARGE}
BENCHES = {"cmim_array_small": "cmim_small.sp", "cmim_array_large": "cmim_large.sp"}

# cmim_core in the kit's capacitors_mod.lib: CJ (cap_carea at cap_typ) and CJSW
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04


@pytest.fixture(scope="module", params=list(CELLS))
def array(request):
    name = request.param
    return name, CELLS[name], cmim_array.layout(name, CELLS[name])


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def unit_grid(cell):
    # index the placed units by column and row
    origins = [xy for cellname, _, xy, _ in cell.instances if cellname == "cmim"]
    xs = sorted({x for x, _ in origins})
    ys = sorted({y for _, y in origins})
    return {(xs.index(x), ys.index(y)): (x, y) for x, y in origins}


def net_shapes(cell, net):
    return [(shape.layer[0], tuple(tuple(int(v) for v in corner) for corner in shape.xy))
            for shape in cell.design.rects.values()
            if shape.netname == net and (shape.layer[0].startswith("Metal") or shape.layer[0].startswith("TopMetal"))]


def plate_net(cell, x, y, params):
    # name the net of the TopMetal1 that covers the unit's centre
    cx, cy = x + params.width // 2, y + params.length // 2
    nets = {shape.netname for shape in cell.design.rects.values()
            if shape.layer[0] == "TopMetal1"
            and shape.xy[0][0] <= cx <= shape.xy[1][0] and shape.xy[0][1] <= cy <= shape.xy[1][1]}
    assert len(nets) == 1, f"unit at {x}, {y} has top plate nets {nets}"
    return nets.pop()


def canonical(shapes, x, y, params):
    # move shapes to the unit origin and mirror them so that every lead runs right and up
    flip_x = min(box[0][0] for _, box in shapes) < x
    flip_y = min(box[0][1] for _, box in shapes) < y
    result = []
    for layer, ((x0, y0), (x1, y1)) in shapes:
        x0, x1, y0, y1 = x0 - x, x1 - x, y0 - y, y1 - y
        if flip_x:
            x0, x1 = params.width - x1, params.width - x0
        if flip_y:
            y0, y1 = params.length - y1, params.length - y0
        result.append((layer, (x0, y0), (x1, y1)))
    return sorted(result), flip_x, flip_y


# parameters
@pytest.mark.parametrize("units", [0, 2, 6, 9])
def test_params_refuse_unit_count(units):
    with pytest.raises(LayoutError, match="groups of 2 x 2"):
        CapArrayParams(units=units)
    print(f"refused units={units}")


def test_params_refuse_narrow_unit():
    with pytest.raises(LayoutError, match="under the cmim PCell's minimum of 1.14 um"):
        CapArrayParams(width=1000)
    with pytest.raises(LayoutError, match="length 1.1 um is under"):
        CapArrayParams(length=1100)
    print("refused units of 1.0 and 1.1 um")


def test_params_refuse_off_grid():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        CapArrayParams(width=6502)
    print("refused width=6502 nm")


def test_params_refuse_pcell_plate():
    # at 2 um the PCell draws a 1.26 um top plate, and at 6.505 um it draws the plate off centre
    with pytest.raises(LayoutError, match="under TM1.a"):
        CapArrayParams(width=2000, length=2000)
    with pytest.raises(LayoutError, match="off the centre"):
        CapArrayParams(width=6505)
    print("refused 2 um units (narrow plate) and 6.505 um units (plate off centre)")


# netlist
@pytest.mark.parametrize("name", list(CELLS))
def test_netlist_counts(name):
    params = CELLS[name]
    netlist = cmim_array.netlist(name, params)
    subckt = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    ports = [f"T{number}" for number in range(1, params.units + 1)] + ["B"]
    assert len(subckt) == 1 and subckt[0].split()[1:] == [name] + ports
    assert netlist.splitlines()[-1] == ".ends"

    # check terminals of every unit, top plate first
    size = ["cap_cmim", "w=6.5u", "l=6.5u"]
    signal = [line for line in devices(netlist) if line[0].startswith("XC")]
    dummies = [line for line in devices(netlist) if line[0].startswith("XD")]
    assert [line[1:3] for line in signal] == [[port, "B"] for port in ports[:-1]]
    assert all(line[1:3] == ["B", "B"] for line in dummies)
    assert all(line[3:] == size for line in signal + dummies)
    assert len(signal) + len(dummies) == params.columns * 4
    print(f"{name}: {len(signal)} units, {len(dummies)} dummies, ports {' '.join(ports)}")


# layout
def test_layout_units_and_labels(array):
    name, params, cell = array
    grid = unit_grid(cell)
    assert len(grid) == len(cell.instances) == params.columns * 4
    assert all(found == params.unit_params() for _, found, _, _ in cell.instances)

    # label every port once, tops on TopMetal1 and B on Metal5
    labels = {label: metal for label, metal, _ in cell.labels}
    assert len(labels) == len(cell.labels) == params.units + 1
    assert labels.pop("B") == "Metal5"
    assert labels == {f"T{number}": "TopMetal1" for number in range(1, params.units + 1)}

    # find each port's top plate, and B on every other unit
    nets = [plate_net(cell, x, y, params) for x, y in grid.values()]
    assert sorted(net for net in nets if net != "B") == sorted(labels)
    assert nets.count("B") == params.dummies
    print(f"{name}: {params.columns} x 4 units, {params.dummies} on B, labels {sorted(labels)} and B")


def test_layout_leads_identical(array):
    name, params, cell = array
    shapes = {}
    for x, y in unit_grid(cell).values():
        net = plate_net(cell, x, y, params)
        if net != "B":
            shapes[net], _, _ = canonical(net_shapes(cell, net), x, y, params)
    reference = shapes["T1"]
    assert all(layer == "TopMetal1" for layer, _, _ in reference)
    for net, found in shapes.items():
        assert found == reference, f"{net} is wired unlike T1"

    # report the lead as drawn for T1
    reach = max(y1 for _, _, (_, y1) in reference) - params.length
    print(f"{name}: {len(shapes)} top plates wired alike, each with {len(reference)} TopMetal1 rectangles"
          f" and a lead reaching {reach / 1e3:g} um past its MIM")


def test_layout_neighbours_identical(array):
    name, params, cell = array
    grid = unit_grid(cell)
    nets = {place: plate_net(cell, x, y, params) for place, (x, y) in grid.items()}

    # list each unit's neighbours and gaps in its own mirrored frame
    seen = {}
    for (column, row), net in nets.items():
        if net == "B":
            continue
        x, y = grid[(column, row)]
        _, flip_x, flip_y = canonical(net_shapes(cell, net), x, y, params)
        sides = {}
        for side, (dc, dr) in {"right": (1, 0), "left": (-1, 0), "up": (0, 1), "down": (0, -1)}.items():
            if flip_x and dc:
                side = {"right": "left", "left": "right"}[side]
            if flip_y and dr:
                side = {"up": "down", "down": "up"}[side]
            other = (column + dc, row + dr)
            ox, oy = grid[other]
            gap = abs(ox - x) + abs(oy - y) - (params.width if dc else params.length)
            sides[side] = ("dummy" if nets[other] == "B" else "unit", gap)
        seen[net] = sides
    first = seen["T1"]
    assert all(sides == first for sides in seen.values())
    print(f"{name}: every unit sees {first}")


# interleaved arrays
INTERLEAVED = {"small": CapArrayParams(units=4, width=6500, length=6500, interleaved=True),
               "mixer": CapArrayParams(units=8, width=9200, length=9200, interleaved=True)}


@pytest.mark.parametrize("units", [2, 6, 10])
def test_interleaved_refuse_unit_count(units):
    with pytest.raises(LayoutError, match="two rows of an even number"):
        CapArrayParams(units=units, interleaved=True)
    print(f"refused interleaved units={units}")


def test_interleave_refused_on_ring_array():
    with pytest.raises(LayoutError, match="only an interleaved array"):
        cmim_array.interleave(SMALL)
    print("ring array has no A and B nets")


@pytest.mark.parametrize("size", list(INTERLEAVED))
def test_interleaved_nets_share_centroid(size):
    params = INTERLEAVED[size]
    plan = cmim_array.floorplan(params)
    nets = cmim_array.interleave(params)
    assert None not in plan.values() and len(plan) == params.units
    assert params.dummies == 0 and params.required_dummies() == []

    # sum positions and count corners and edge neighbours of each net
    found = {}
    for net in "AB":
        places = [place for place, port in plan.items() if nets[port] == net]
        corners = sum(1 for column, _ in places if column in (0, params.columns - 1))
        neighbours = sum(1 for column, row in places for other in ((column - 1, row), (column + 1, row),
                                                                     (column, 1 - row)) if other in plan)
        found[net] = (sum(column for column, _ in places), sum(row for _, row in places), corners, neighbours,
                      len(places))
    print(f"{size}: {nets}, per net (column sum, row sum, corners, neighbours, units) {found}")
    assert found["A"] == found["B"]
    assert found["A"][4] == params.units // 2


@pytest.mark.parametrize("size", list(INTERLEAVED))
def test_interleaved_layout_leads_identical(size):
    params = INTERLEAVED[size]
    cell = cmim_array.layout(f"cmim_{size}", params)
    grid = unit_grid(cell)
    assert len(grid) == len(cell.instances) == params.units

    # every unit leads straight out of its row with the same shapes
    shapes = {}
    for (column, row), (x, y) in grid.items():
        net = plate_net(cell, x, y, params)
        shapes[net], flip_x, flip_y = canonical(net_shapes(cell, net), x, y, params)
        assert flip_y == (row == 0)
    assert sorted(shapes) == sorted(f"T{number}" for number in range(1, params.units + 1))
    reference = shapes["T1"]
    assert all(found == reference for found in shapes.values())

    # cover every unit with the one bottom plate sheet
    sheet = max((box for layer, box in net_shapes(cell, "B") if layer == "Metal5"),
                key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    assert all(sheet[0][0] < x and x + params.width < sheet[1][0] and sheet[0][1] < y
               and y + params.length < sheet[1][1] for x, y in grid.values())
    print(f"{size}: {params.units} units, leads alike, one sheet {sheet}")


def test_ring_array_lists_its_dummies():
    for params in (SMALL, LARGE):
        names = params.required_dummies()
        assert len(names) == params.dummies
        cell = cmim_array.layout("cmim", params)
        placed = {name: instance for name, instance in cell.design.instances.items()}
        for name in names:
            x, y = (int(v) for v in placed[name].xy)
            assert plate_net(cell, x, y, params) == "B"
        print(f"{params.units} units: {len(names)} dummies listed and placed on B")


# hand calculation against the bench
def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerCAP.lib").is_file():
        pytest.fail(f"no cornerCAP.lib in the kit at {folder}")
    return folder


@pytest.mark.parametrize("name", list(CELLS))
def test_bench_against_hand(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    params = CELLS[name]
    models = kit_ngspice()

    # put the kit's typical models and the schematic in front of the bench
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text(cmim_array.netlist(name, params))
    bench = (ROOT / "benches" / BENCHES[name]).read_text().splitlines()
    (tmp_path / "bench.sp").write_text("\n".join([
        bench[0],
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        ".include cells.spice",
        *bench[1:]]) + "\n")

    # run ngspice in batch mode on one thread
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = tmp_path / "units.txt"
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    units = [float(value) * 1e15 for value in re.findall(r"^unit_\d+\s*=\s*(\S+)", output.read_text(), re.MULTILINE)]
    assert len(units) == params.units

    # compare with Cspec times area plus the sidewall term
    w, l = params.width / 1e3, params.length / 1e3
    area_only = AREA_FF_PER_UM2 * w * l
    hand = area_only + PERIMETER_FF_PER_UM * 2 * (w + l)
    total = math.fsum(units)
    error = (total - params.units * hand) / (params.units * hand) * 100
    print(f"{name}: bench sum {total:.3f} fF over {params.units} units, hand {params.units * hand:.3f} fF"
          f" ({error:+.3f} %), area term alone {params.units * area_only:.3f} fF")
    assert abs(error) < 1.0
    assert all(abs(unit - hand) / hand < 0.01 for unit in units)
