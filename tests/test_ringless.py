"""Primitives without their own tap ring"""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from okelay.layout import gds
from okelay.layout.grid import Cell
from okelay.primitives import cmim_array, diff_pair, rppd_array
from okelay.primitives.checks import ParameterTypeError
from okelay.primitives.cmim_array import CapArrayParams
from okelay.primitives.diff_pair import DiffPairParams
from okelay.primitives.guard_ring import METAL_INSET, WELL_OVER, ntap_ring
from okelay.primitives.rings import PTAP_INSET, contact_gap, ptap_ring
from okelay.primitives.rppd_array import ResistorArrayParams
from okelay.rules.layout import check
from okelay.rules.needs import Needs
from okelay.tech import pcells
from okelay.tech.layers import gds_layer
from okelay.tech.rules import GRID, rule

ROOT = Path(__file__).resolve().parents[1]

# name: (module, without ring, with ring)
CELLS = {
    "pair_open": (diff_pair, DiffPairParams(ring=False), diff_pair.SMALL),
    "pmos_pair_open": (diff_pair, DiffPairParams(kind="pmos", ring=False), DiffPairParams(kind="pmos")),
    "rppd_open": (rppd_array, ResistorArrayParams(ring=False), rppd_array.SMALL),
    "cmim_open": (cmim_array, CapArrayParams(ring=False), cmim_array.SMALL),
}

# Rings and room of the test blocks, in nm
GAP = 3000
CLEARANCE = 1000
PTAP_WIDTH = 780
NTAP_WIDTH = 1000   # NBL.a


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("open")
    found = {}
    for name, (module, params, ringed) in CELLS.items():
        cell = module.layout(name, params)
        found[name] = (cell, folder / f"{name}.gds")
        gds.write(cell, found[name][1])
        gds.write(module.layout(f"{name}_ringed", ringed), folder / f"{name}_ringed.gds")
        print(f"wrote {name} at {cell.bbox()} and its ringed form")
    return found


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(Path(path).stem)
    index = layout.find_layer(*gds_layer(layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def taps(path):
    """Activ that no MOS uses: the tap strips of a ring."""
    activ = region(path, "Activ")
    gates = region(path, "GatPoly") & activ
    return activ - activ.interacting(gates)


def placed_names(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(Path(path).stem)
    return {str(instance.property(gds.INSTANCE_NAME)) for instance in top.each_inst()
            if instance.property(gds.INSTANCE_NAME) is not None}


# The cells alone

@pytest.mark.parametrize("name", CELLS)
def test_draws_no_tap_ring(written, name):
    cell, path = written[name]
    kinds = sorted({cellname for cellname, *_ in cell.instances})
    ringed = taps(path.with_name(f"{name}_ringed.gds"))
    print(f"{name}: places {kinds}, tap Activ {taps(path).area()} nm2, ringed form {ringed.area()} nm2")
    assert not {"ptap1", "ntap1"} & set(kinds)
    assert taps(path).is_empty()
    assert ringed.is_empty() == (name == "cmim_open")


@pytest.mark.parametrize("name", CELLS)
def test_keeps_every_listed_dummy(written, name):
    module, params, _ = CELLS[name]
    _, path = written[name]
    listed = params.required_dummies()
    missing = sorted(set(listed) - placed_names(path))
    print(f"{name}: lists {len(listed)} dummies, {len(missing)} missing from the GDS")
    assert listed and not missing
    report = check(path, name, {name: Needs(listed)})
    assert report.dummies == []


@pytest.mark.parametrize("name", CELLS)
def test_netlist_keeps_ports_and_devices(name):
    module, params, ringed = CELLS[name]
    lines = [line for line in module.netlist(name, params).splitlines() if not line.startswith("*")]
    expected = [line for line in module.netlist(name, ringed).splitlines() if not line.startswith("*")]
    print(f"{name}: {lines[0]}")
    assert module.ports(params) == module.ports(ringed)
    assert lines == expected


@pytest.mark.parametrize("name, kind", [("pair_open", "ptap"), ("pmos_pair_open", "ntap"),
                                        ("rppd_open", "ptap"), ("cmim_open", None)])
def test_needs_leave_the_ring_to_the_block(name, kind):
    module, params, ringed = CELLS[name]
    need = module.needs(name, params)[name]
    print(f"{name}: {need}")
    assert need == Needs(params.required_dummies(), enclosed_by=kind)
    assert module.needs(name, ringed)[name] == Needs(ringed.required_dummies(), kind)


@pytest.mark.parametrize("name, kind", [("pair_open", "ptap"), ("pmos_pair_open", "ntap"), ("rppd_open", "ptap")])
def test_cell_alone_fails_the_rule_check(written, name, kind):
    module, params, _ = CELLS[name]
    _, path = written[name]
    report = check(path, name, module.needs(name, params))
    print(f"{name} alone: {report.rings}")
    assert len(report.rings) == 1
    assert report.rings[0].startswith(f"{name}: {kind} ring: no {kind} Activ")


def test_pmos_pair_has_one_well(written):
    _, path = written["pmos_pair_open"]
    well = region(path, "NWell")
    gates = region(path, "GatPoly") & region(path, "Activ")
    print(f"pmos pair: {well.count()} NWell polygon at {well.bbox()}")
    assert well.count() == 1
    assert (region(path, "Activ") - well).is_empty() and not gates.is_empty()


@pytest.mark.parametrize("make", [DiffPairParams, ResistorArrayParams, CapArrayParams])
@pytest.mark.parametrize("value", [0, 1, "False", None])
def test_ring_must_be_a_bool(make, value):
    with pytest.raises(ParameterTypeError, match=re.escape(f"ring = {value!r} is of type")):
        make(ring=value)
    print(f"refused {make.__name__}(ring={value!r})")


# Test blocks: the ring-less cells inside one shared ring

def body_straps(top, placed, net, bottom):
    """Strap each cell's body pin down to the Metal1 of the ring's lower side."""
    for cell, (dx, dy) in placed:
        for port, metal, ((x0, _), (x1, y1)) in cell.labels:
            if port == net and metal == "Metal1":
                top.rect("Metal1", ((x0 + dx, bottom), (x1 + dx, y1 + dy)), net)


def around(placed):
    """The box CLEARANCE outside every placed cell."""
    boxes = [((x0 + dx, y0 + dy), (x1 + dx, y1 + dy)) for cell, (dx, dy) in placed
             for (x0, y0), (x1, y1) in [cell.bbox()]]
    return ((min(box[0][0] for box in boxes) - CLEARANCE, min(box[0][1] for box in boxes) - CLEARANCE),
            (max(box[1][0] for box in boxes) + CLEARANCE, max(box[1][1] for box in boxes) + CLEARANCE))


def shared_block(name, ring=True):
    """An nmos pair, a resistor array and a capacitor array, all ring-less, in one ptap ring."""
    top = Cell(name)
    parts = [part for part in CELLS if part != "pmos_pair_open"]

    # Place the cells in a row
    placed, x = [], 0
    for part in parts:
        module, params, _ = CELLS[part]
        cell = module.layout(part, params)
        (x0, _), (x1, _) = cell.bbox()
        placed.append((cell, (x - x0, 0)))
        x += x1 - x0 + GAP

    # Ring them with ptap and strap their VSS to the ring
    inner = around(placed)
    (ix0, iy0), (ix1, _) = inner
    bottom = iy0 - PTAP_WIDTH
    if ring:
        ptap_ring(top, inner, PTAP_WIDTH)
    body_straps(top, placed, "VSS", bottom + PTAP_INSET)
    middle = (ix0 + ix1) // 2 // GRID * GRID
    top.pin("VSS", "Metal1", ((middle - 500, bottom + PTAP_INSET), (middle + 500, iy0 - PTAP_INSET)))
    for cell, at in placed:
        top.add_cell(cell, at)
    return top, parts


def pmos_block(name):
    """A ring-less pmos pair in an ntap ring and one NWell over both."""
    top = Cell(name)
    pair = diff_pair.layout("pmos_pair_open", CELLS["pmos_pair_open"][1])
    top.add_cell(pair, (0, 0))

    # Grow the ring until the ntap1 corner contacts keep Cnt.b
    (x0, y0), (x1, y1) = around([(pair, (0, 0))])
    while contact_gap("ntap1", NTAP_WIDTH, (x1 - x0 + 2 * NTAP_WIDTH, y1 - y0)) < rule("Cnt.b"):
        y0, y1 = y0 - GRID, y1 + GRID

    # Ring the pair with ntap, cover both with NWell and strap VDD
    (ox0, oy0), (ox1, oy1) = ntap_ring(top, ((x0, y0), (x1, y1)), NTAP_WIDTH, "VDD")
    top.rect("NWell", ((ox0 - WELL_OVER, oy0 - WELL_OVER), (ox1 + WELL_OVER, oy1 + WELL_OVER)), "VDD")
    body_straps(top, [(pair, (0, 0))], "VDD", oy0 + METAL_INSET)
    middle = (ox0 + ox1) // 2 // GRID * GRID
    top.pin("VDD", "Metal1", ((middle - 500, oy0 + METAL_INSET), (middle + 500, oy0 + NTAP_WIDTH - METAL_INSET)))
    return top, ["pmos_pair_open"]


def block_needs(name, parts):
    needs = {name: Needs()}
    for part in parts:
        module, params, _ = CELLS[part]
        needs.update(module.needs(part, params))
    return needs


def block_netlist(name, parts, body):
    """SPICE of the block: its cells, each pin on a net of its own but the body."""
    text = ""
    lines = [f".subckt {name} {body}"]
    for number, part in enumerate(parts):
        module, params, _ = CELLS[part]
        text += module.netlist(part, params)
        nets = [port if port == body else f"{part}_{port}" for port in module.ports(params)]
        lines.append(f"X{number} {' '.join(nets)} {part}")
    return text + f"* {name}\n" + "\n".join(lines) + "\n.ends\n"


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    found = {}
    for name, (top, parts), body in (("shared_ring", shared_block("shared_ring"), "VSS"),
                                     ("shared_open", shared_block("shared_open", ring=False), "VSS"),
                                     ("pmos_block", pmos_block("pmos_block"), "VDD")):
        path = folder / f"{name}.gds"
        gds.write(top, path)
        (folder / f"{name}.spice").write_text(block_netlist(name, parts, body))
        found[name] = (path, parts)
        print(f"wrote {path.name} at {top.bbox()} with {parts}")
    return found


def edited(source, target, strip):
    """Delete one strip of the block's ring."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(Path(source).stem)
    found = [instance for instance in top.each_inst() if instance.property(gds.INSTANCE_NAME) == strip]
    assert len(found) == 1, f"{len(found)} ring strips named {strip}"
    found[0].delete()
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name", ["shared_ring", "pmos_block"])
def test_block_passes_the_rule_check(blocks, name):
    path, parts = blocks[name]
    report = check(path, name, block_needs(name, parts))
    print(f"{name}: devices {report.devices}, problems {report.problems}")
    assert report.passed


def test_block_without_its_ring_fails(blocks):
    path, parts = blocks["shared_open"]
    report = check(path, "shared_open", block_needs("shared_open", parts))
    print("\n".join(report.rings))
    assert report.dummies == []
    assert len(report.rings) == 2
    for part, problem in zip(("pair_open", "rppd_open"), report.rings):
        assert problem.startswith(f"{part} in shared_open: ptap ring: no ptap Activ drawn around the devices within (")


@pytest.mark.parametrize("name, strip, kind", [("shared_ring", "TL", "ptap"), ("pmos_block", "NB", "ntap")])
def test_block_with_an_open_ring_fails(blocks, tmp_path, name, strip, kind):
    source, parts = blocks[name]
    path = edited(source, tmp_path / f"{name}.gds", strip)
    report = check(path, name, block_needs(name, parts))
    print(f"{name} without {strip}: {report.rings}")
    assert report.rings
    assert all(problem.startswith(tuple(f"{part} in {name}: {kind} ring: " for part in parts))
               for problem in report.rings)
    if name == "shared_ring":
        assert [problem.split(" in ")[0] for problem in report.rings] == ["pair_open", "rppd_open"]


# The kit's DRC deck and LVS on the blocks

@pytest.fixture(scope="module")
def drc(blocks):
    """Run the kit's DRC deck on every block at once, and return the rules that fired in each."""
    deck = os.path.join(pcells.kit_root(), "libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")
    runs = {}
    for name, (path, _) in blocks.items():
        report = path.with_suffix(".lyrdb")
        command = ["klayout", "-b", "-r", deck, "-rd", f"input={path}", "-rd", f"report={report}",
                   "-rd", f"topcell={name}", "-rd", "run_mode=flat", "-rd", "thr=1"]
        runs[name] = (subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True), report)
    fired = {}
    for name, (run, report) in runs.items():
        log, _ = run.communicate(timeout=600)
        assert run.returncode == 0, f"the deck failed on {name}:\n{log[-2000:]}"
        assert report.is_file(), f"the deck wrote no report for {name}"
        text = report.read_text()
        assert "<items>" in text, f"the report of {name} has no items section"
        fired[name] = re.findall(r"<category>'?([A-Za-z0-9.]+)'?</category>", text.split("<items>")[1])
        print(f"{name}: deck reports {sorted(set(fired[name]))} ({len(fired[name])} items)")
    return fired


@pytest.mark.parametrize("name", ["shared_ring", "pmos_block"])
def test_block_is_drc_clean(drc, name):
    assert drc[name] == []


def test_deck_finds_the_missing_ring(drc):
    # Without the ring no ptap is within 20 um of the pair's N+ Activ
    assert set(drc["shared_open"]) == {"LU.b"}
