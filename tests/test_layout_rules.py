"""Layout rule check: tap rings and dummies"""

import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from okelay.layout import gds
from okelay.layout.grid import Cell
from okelay.primitives import cmim_array, diff_pair, rppd_array, switch_quad
from okelay.primitives.rings import ptap_ring
from okelay.rules import __main__ as command
from okelay.rules.layout import RuleCheckError, check
from okelay.rules.needs import Needs

REPOSITORY = Path(__file__).resolve().parents[1]

PMOS_PAIR = diff_pair.DiffPairParams(kind="pmos")

# name: (module, params, ring)
PRIMITIVES = {
    "switch_quad_small": (switch_quad, switch_quad.SMALL, "ptap"),
    "rppd_array_small": (rppd_array, rppd_array.SMALL, "ptap"),
    "diff_pair_small": (diff_pair, diff_pair.SMALL, "ptap"),
    "diff_pair_pmos": (diff_pair, PMOS_PAIR, "ntap"),
    "cmim_array_small": (cmim_array, cmim_array.SMALL, None),
}


def needs_for(name):
    _, params, ring = PRIMITIVES[name]
    return {name: Needs(dummies=tuple(params.required_dummies()), ring=ring)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, (module, params, _) in PRIMITIVES.items():
        paths[name] = folder / f"{name}.gds"
        gds.write(module.layout(name, params), paths[name])
        print(f"built {paths[name]}")
    return paths


# GDS edits

def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(Path(source).stem))
    layout.write(str(target))
    return target


def instance(top, name):
    found = [placed for placed in top.each_inst() if placed.property(gds.INSTANCE_NAME) == name]
    assert len(found) == 1, f"{len(found)} instances named {name}"
    return found[0]


def delete_instance(name):
    def edit(layout, top):
        instance(top, name).delete()
    return edit


def cut(band, side):
    """Flatten one ring side into the top cell and clear every layer of the top cell in a band."""
    def edit(layout, top):
        instance(top, side).flatten()
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            hit = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().overlaps(band)]
            for shape in hit:
                remainder = db.Region(shape.polygon) - db.Region(band)
                shapes.erase(shape)
                shapes.insert(remainder)
    return edit


def move_side(side, shift):
    """Move one ring side, its tap strip and the Metal1 drawn over it, along x."""
    def edit(layout, top):
        strip = instance(top, side)
        span = strip.bbox()
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            over = [shape for shape in shapes.each()
                    if not shape.is_text() and shape.bbox().left >= span.left and shape.bbox().right <= span.right]
            for shape in over:
                shape.transform(db.Trans(shift, 0))
        strip.transform(db.Trans(shift, 0))
    return edit


def flat_region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(Path(path).stem)
    return db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()


# Built primitives

@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_passes(built, name):
    report = check(built[name], name, needs_for(name))
    print(f"{name}: devices {report.devices[name]}, rings {report.rings}, dummies {report.dummies}")
    assert report.rings == []
    assert report.dummies == []
    assert report.passed


def test_devices_are_found(built):
    counts = {name: check(built[name], name, needs_for(name)).devices[name] for name in PRIMITIVES}
    print(f"devices {counts}")
    # 18 units of 2 fingers, 2 units and 2 dummies, 10 units of 2 fingers, 4 columns of 4
    assert counts["switch_quad_small"] == {"mos": 18, "rppd": 0, "gates": 36, "mim": 0}
    assert counts["rppd_array_small"] == {"mos": 0, "rppd": 4, "gates": 0, "mim": 0}
    assert counts["diff_pair_small"] == counts["diff_pair_pmos"] == {"mos": 10, "rppd": 0, "gates": 20, "mim": 0}
    assert counts["cmim_array_small"] == {"mos": 0, "rppd": 0, "gates": 0, "mim": 16}


@pytest.mark.parametrize("name, ring", [
    ("diff_pair_small", "ntap"),
    ("diff_pair_pmos", "ptap"),
    ("switch_quad_small", "nbl"),
    ("cmim_array_small", "ptap"),
])
def test_wrong_ring_kind_fails(built, name, ring):
    needs = {name: dataclasses.replace(needs_for(name)[name], ring=ring)}
    report = check(built[name], name, needs)
    print(f"{name} asked for {ring}: {report.rings}")
    assert report.rings
    assert all(problem.startswith(f"{name}: {ring} ring: ") for problem in report.rings)


# Ring gaps, cut across the left side of the switch quad ring at mid-height

def side_activ(path, side):
    layout = db.Layout()
    layout.read(str(path))
    return instance(layout.cell(Path(path).stem), side).bbox(layout.find_layer(1, 0))


def gap_band(path, stop=0):
    """A band 5 nm tall across the left ring side, from its inner edge out to stop nm short of its outer edge."""
    activ = side_activ(path, "TL")
    middle = activ.center().y // 5 * 5
    return activ, db.Box(activ.left + stop, middle, activ.right + 100, middle + 5)


def test_ring_gap_of_one_grid_step_fails(built, tmp_path):
    activ, band = gap_band(built["switch_quad_small"])
    path = edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", cut(band, "TL"))
    report = check(path, "switch_quad_small", needs_for("switch_quad_small"))
    print(f"5 nm cut through the left side at {band}: {report.rings}")
    assert len(report.rings) == 1
    assert "ptap ring" in report.rings[0] and "open" in report.rings[0]
    gap = f"({activ.left / 1000:.3f}, {band.bottom / 1000:.3f}; {activ.right / 1000:.3f}, {band.top / 1000:.3f}) um"
    assert gap in report.rings[0]
    assert report.dummies == []


def test_ring_neck_of_one_grid_step_passes(built, tmp_path):
    # The same cut stopped 5 nm short of the outer edge leaves the ring closed
    _, band = gap_band(built["switch_quad_small"], stop=5)
    path = edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", cut(band, "TL"))
    report = check(path, "switch_quad_small", needs_for("switch_quad_small"))
    print(f"cut at {band}, leaving a 5 nm neck: {report.rings}")
    assert report.rings == []


# A ring side drawn one grid step too far in. The resistor array's side is
# moved in until its tap Activ meets the outer resistor's PolyRes body, which
# passes, and then 5 nm further, so that the tap covers a strip of the body.

@pytest.mark.parametrize("side", ["TL", "TR"])
@pytest.mark.parametrize("overlap", [0, 5])
def test_ring_side_over_a_resistor(built, tmp_path, side, overlap):
    source = built["rppd_array_small"]
    activ = side_activ(source, side)
    bodies = flat_region(source, (128, 0)).bbox()
    if side == "TL":
        shift = bodies.left - activ.right + overlap
    else:
        shift = bodies.right - activ.left - overlap
    path = edited(source, tmp_path / "rppd_array_small.gds", move_side(side, shift))

    report = check(path, "rppd_array_small", needs_for("rppd_array_small"))
    print(f"{side} moved {shift} nm, {overlap} nm over the body: {report.rings}")
    if overlap == 0:
        assert report.rings == []
        return
    assert len(report.rings) == 1
    assert "ptap ring" in report.rings[0]
    area = overlap * bodies.height() / 1e6
    assert f"{area:.4g} um2 of the devices lies outside" in report.rings[0]
    edge = bodies.left if side == "TL" else bodies.right - overlap
    strip = f"({edge / 1000:.3f}, {bodies.bottom / 1000:.3f}; {(edge + overlap) / 1000:.3f}, {bodies.top / 1000:.3f}) um"
    assert strip in report.rings[0]


# Dummies

@pytest.mark.parametrize("end", [0, -1])
def test_missing_dummy_fails(built, tmp_path, end):
    dummy = switch_quad.SMALL.required_dummies()[end]
    path = edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", delete_instance(dummy))
    report = check(path, "switch_quad_small", needs_for("switch_quad_small"))
    print(f"{dummy} deleted: {report.dummies}")
    assert report.dummies == [
        f"switch_quad_small: dummy {dummy} is missing (no instance placed in the cell carries that name)"]
    assert report.rings == []


def test_dummy_in_a_subcell_does_not_count(built, tmp_path):
    # Wrapping the quad moves every instance one level down
    def wrap(layout, top):
        outer = layout.create_cell("wrapper")
        outer.insert(db.CellInstArray(top.cell_index(), db.Trans()))
    path = edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", wrap)
    report = check(path, "wrapper", {"wrapper": Needs(dummies=("U0",))})
    print(f"U0 one level down: {report.dummies}")
    assert len(report.dummies) == 1 and "U0" in report.dummies[0]


# Isolated ring: nmos in a ptap ring, in an ntap ring in an NWell ring, over nBuLay

NTAP_WIDTH = 1000
WELL_OVER_NTAP = 240
PTAP_TO_WELL = 1260
STRIPS = ("NB", "NT", "NL", "NR")


def isolated_cell(name, nbulay=True, strips=STRIPS):
    cell = Cell(name)
    _, drawn = cell.place_at("nmos", {"w": "2u", "l": "0.13u", "ng": 2}, (0, 0), name="N0")
    (x0, y0), (x1, y1) = drawn.bbox
    ptap = ptap_ring(cell, ((x0 - 1000, y0 - 1000), (x1 + 1000, y1 + 1000)))

    # Place the ntap strips, one well margin outside the well's inner edge
    (px0, py0), (px1, py1) = ptap
    gap = PTAP_TO_WELL + WELL_OVER_NTAP
    (ix0, iy0), (ix1, iy1) = (px0 - gap, py0 - gap), (px1 + gap, py1 + gap)
    (ox0, oy0), (ox1, oy1) = (ix0 - NTAP_WIDTH, iy0 - NTAP_WIDTH), (ix1 + NTAP_WIDTH, iy1 + NTAP_WIDTH)
    across, along, width = f"{(ox1 - ox0) / 1000:g}u", f"{(iy1 - iy0) / 1000:g}u", f"{NTAP_WIDTH / 1000:g}u"
    places = {
        "NB": ({"w": across, "l": width}, (ox0, oy0)),
        "NT": ({"w": across, "l": width}, (ox0, iy1)),
        "NL": ({"w": width, "l": along}, (ox0, iy0)),
        "NR": ({"w": width, "l": along}, (ix1, iy0)),
    }
    for strip in strips:
        params, origin = places[strip]
        cell.place_at("ntap1", params, origin, name=strip)

    # Draw the NWell ring and the nBuLay under all of it
    margin = WELL_OVER_NTAP
    (wx0, wy0), (wx1, wy1) = (ox0 - margin, oy0 - margin), (ox1 + margin, oy1 + margin)
    (hx0, hy0), (hx1, hy1) = (ix0 + margin, iy0 + margin), (ix1 - margin, iy1 - margin)
    cell.rect("NWell", ((wx0, wy0), (wx1, hy0)))
    cell.rect("NWell", ((wx0, hy1), (wx1, wy1)))
    cell.rect("NWell", ((wx0, hy0), (hx0, hy1)))
    cell.rect("NWell", ((hx1, hy0), (wx1, hy1)))
    if nbulay:
        cell.rect("nBuLay", ((wx0, wy0), (wx1, wy1)))
    return cell


def check_isolated(tmp_path, **options):
    path = tmp_path / "isolated.gds"
    gds.write(isolated_cell("isolated", **options), path)
    report = check(path, "isolated", {"isolated": Needs(dummies=("N0",), ring="nbl")})
    print(f"isolated {options}: devices {report.devices['isolated']}, rings {report.rings}")
    return report


def test_isolated_ring_passes(tmp_path):
    report = check_isolated(tmp_path)
    assert report.devices["isolated"] == {"mos": 1, "rppd": 0, "gates": 2, "mim": 0}
    assert report.passed


def test_isolated_ring_without_nbulay_fails(tmp_path):
    # The ntap1 strips still draw their own nBuLay, so only the well's hole is bare
    report = check_isolated(tmp_path, nbulay=False)
    assert len(report.rings) == 1
    assert report.rings[0].startswith("isolated: nbl ring: nBuLay leaves ")


@pytest.mark.parametrize("missing", ["NL", "NB"])
def test_isolated_ring_without_an_ntap_strip_fails(tmp_path, missing):
    report = check_isolated(tmp_path, strips=tuple(strip for strip in STRIPS if strip != missing))
    assert len(report.rings) == 1
    assert report.rings[0].startswith("isolated: nbl ring: ntap Activ in NWell is not closed around the ptap ring")


def test_ptap_ring_alone_fails_as_isolated(built):
    report = check(built["diff_pair_small"], "diff_pair_small", {"diff_pair_small": Needs(ring="nbl")})
    print(f"nmos pair asked for nbl: {report.rings}")
    assert any("ntap" in problem for problem in report.rings)
    assert any("NWell AND nBuLay" in problem for problem in report.rings)


# Inputs that cannot be checked

def test_missing_gds_raises(tmp_path):
    with pytest.raises(RuleCheckError, match="no GDS file"):
        check(tmp_path / "absent.gds", "absent", {"absent": Needs()})
    print("missing file raises")


def test_garbage_gds_raises(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is no stream file\x00\x01\x02")
    with pytest.raises(RuleCheckError, match="not a GDS file"):
        check(path, "garbage", {"garbage": Needs()})
    print("garbage bytes raise")


def test_truncated_gds_raises(built, tmp_path):
    data = built["switch_quad_small"].read_bytes()
    path = tmp_path / "switch_quad_small.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(RuleCheckError, match="cannot read"):
        check(path, "switch_quad_small", needs_for("switch_quad_small"))
    print(f"GDS cut to {len(data) // 2} of {len(data)} bytes raises")


def test_missing_top_raises(built):
    with pytest.raises(RuleCheckError, match="holds no cell named 'switch_quad_large'"):
        check(built["switch_quad_small"], "switch_quad_large", {"switch_quad_small": Needs()})
    print("missing top raises")


def test_needs_for_a_cell_not_in_the_gds_raises(built):
    with pytest.raises(RuleCheckError, match="'nmos_row', which .* does not hold"):
        check(built["switch_quad_small"], "switch_quad_small", {"nmos_row": Needs(ring="ptap")})
    print("needs for an absent cell raises")


def test_needs_for_a_cell_outside_the_top_raises(built, tmp_path):
    def stray(layout, top):
        layout.create_cell("stray")
    path = edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", stray)
    with pytest.raises(RuleCheckError, match="'stray', which is not placed under 'switch_quad_small'"):
        check(path, "switch_quad_small", {"stray": Needs()})
    print("needs for a cell beside the top raises")


def test_unknown_ring_kind_raises(built):
    with pytest.raises(ValueError, match="pwell"):
        Needs(ring="pwell")
    forced = Needs(ring="ptap")
    object.__setattr__(forced, "ring", "pwell")
    with pytest.raises(RuleCheckError, match="unknown ring kind 'pwell'"):
        check(built["switch_quad_small"], "switch_quad_small", {"switch_quad_small": forced})
    print("unknown ring kind raises")


def test_unknown_enclosing_kind_raises(built):
    with pytest.raises(ValueError, match="enclosed_by = 'pwell'"):
        Needs(enclosed_by="pwell")
    forced = Needs(enclosed_by="ptap")
    object.__setattr__(forced, "enclosed_by", "pwell")
    with pytest.raises(RuleCheckError, match="unknown ring kind 'pwell'"):
        check(built["rppd_array_small"], "rppd_array_small", {"rppd_array_small": forced})
    print("unknown enclosing ring kind raises")


# A ring drawn above a cell, read in the flattened top cell

def wrapped(source, target):
    """Place the cell twice in a wrapper, the second copy 200 um to its right."""
    def wrap(layout, top):
        outer = layout.create_cell("wrapper")
        for x in (0, 200000):
            outer.insert(db.CellInstArray(top.cell_index(), db.Trans(x, 0)))
    return edited(source, target, wrap)


@pytest.mark.parametrize("kind, passed", [("ptap", True), ("ntap", False), ("nbl", False)])
def test_enclosing_ring_is_read_in_the_top(built, tmp_path, kind, passed):
    # The resistor array brings its own ptap ring, which stands here for the ring of a block
    path = wrapped(built["rppd_array_small"], tmp_path / "rppd_array_small.gds")
    report = check(path, "wrapper", {"wrapper": Needs(), "rppd_array_small": Needs(enclosed_by=kind)})
    print(f"array in a wrapper, enclosed by {kind}: {report.rings}")
    assert report.passed == passed
    assert all(problem.startswith(f"rppd_array_small in wrapper: {kind} ring: ") for problem in report.rings)


def test_enclosing_ring_around_every_placement(tmp_path):
    # Place a ring-less array twice and ring the first copy only
    params = rppd_array.ResistorArrayParams(ring=False)
    array = rppd_array.layout("rppd_open", params)
    cell = Cell("wrapper")
    for x in (0, 100000):
        cell.add_cell(array, (x, 0))
    (x0, y0), (x1, y1) = array.bbox()
    ptap_ring(cell, ((x0 - 1000, y0 - 1000), (x1 + 1000, y1 + 1000)))
    path = tmp_path / "wrapper.gds"
    gds.write(cell, path)

    report = check(path, "wrapper", {"wrapper": Needs(), **rppd_array.needs("rppd_open", params)})
    print(f"second copy outside the ring: {report.rings}")
    assert len(report.rings) == 1
    assert report.rings[0].startswith("rppd_open in wrapper: ptap ring: ")
    assert "lies outside the hole of the ptap Activ, within (100.000, 0.000; 106.460, 7.500) um" in report.rings[0]


@pytest.mark.parametrize("needs", [{}, [("switch_quad_small", Needs())], {"switch_quad_small": {"ring": "ptap"}}],
                         ids=["empty", "list", "dict value"])
def test_garbled_needs_raise(built, needs):
    with pytest.raises(RuleCheckError):
        check(built["switch_quad_small"], "switch_quad_small", needs)
    print(f"needs {needs!r} raises")


# Command line

@pytest.fixture
def quad_needs(monkeypatch):
    def needs(name, params):
        return {name: Needs(dummies=tuple(params.required_dummies()), ring="ptap")}
    monkeypatch.setattr(switch_quad, "needs", needs, raising=False)


def run(capsys, *argv):
    code = command.main(list(argv))
    out, err = capsys.readouterr()
    print(f"exit {code}\nstdout:\n{out}stderr:\n{err}")
    return code, out, err


def test_command_good_cell(built, capsys, quad_needs):
    folder = built["switch_quad_small"].parent
    code, out, _ = run(capsys, "--gds", str(folder), "switch_quad_small")
    assert code == 0
    assert out == "ring_faults = 0\nmissing_dummies = 0\n"


def test_command_missing_dummy(built, tmp_path, capsys, quad_needs):
    edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", delete_instance("U0"))
    code, out, err = run(capsys, "--gds", str(tmp_path), "switch_quad_small")
    assert code == 0
    assert out == "ring_faults = 0\nmissing_dummies = 1\n"
    assert "switch_quad_small: dummy U0 is missing" in err


def test_command_ring_gap(built, tmp_path, capsys, quad_needs):
    _, band = gap_band(built["switch_quad_small"])
    edited(built["switch_quad_small"], tmp_path / "switch_quad_small.gds", cut(band, "TL"))
    code, out, err = run(capsys, "--gds", str(tmp_path), "switch_quad_small")
    assert code == 0
    assert out == "ring_faults = 1\nmissing_dummies = 0\n"
    assert "switch_quad_small: ptap ring:" in err


@pytest.mark.parametrize("cells", [["mixer_quad"], ["switch_quad_small", "mixer_quad"]])
def test_command_unknown_cell(built, capsys, quad_needs, cells):
    code, out, err = run(capsys, "--gds", str(built["switch_quad_small"].parent), *cells)
    assert code == 2
    assert out == ""
    assert "no cell named mixer_quad" in err


def test_command_missing_folder(tmp_path, capsys, quad_needs):
    code, out, err = run(capsys, "--gds", str(tmp_path / "absent"), "switch_quad_small")
    assert code == 2
    assert out == ""
    assert "no GDS folder" in err


def test_command_missing_gds(tmp_path, capsys, quad_needs):
    code, out, err = run(capsys, "--gds", str(tmp_path), "switch_quad_small")
    assert code == 2
    assert out == ""
    assert "no GDS file" in err


def test_command_module_without_needs(built, capsys, monkeypatch):
    monkeypatch.delattr(switch_quad, "needs", raising=False)
    code, out, err = run(capsys, "--gds", str(built["switch_quad_small"].parent), "switch_quad_small")
    assert code == 2
    assert out == ""
    assert "okelay.primitives.switch_quad has no needs" in err


@pytest.mark.parametrize("answer", [None, {"switch_quad_small": "ptap"}, ValueError("no ring for this size")],
                         ids=["none", "string value", "raises"])
def test_command_garbled_needs(built, capsys, monkeypatch, answer):
    def needs(name, params):
        if isinstance(answer, Exception):
            raise answer
        return answer
    monkeypatch.setattr(switch_quad, "needs", needs, raising=False)
    code, out, err = run(capsys, "--gds", str(built["switch_quad_small"].parent), "switch_quad_small")
    assert code == 2
    assert out == ""
    assert "switch_quad_small: cannot check" in err


def test_command_as_a_module(tmp_path):
    result = subprocess.run([sys.executable, "-m", "okelay.rules", "--gds", str(tmp_path / "absent"),
                             "switch_quad_small"], cwd=REPOSITORY, capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}, stderr {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stdout == ""


# Devices of the GDS against an extracted netlist

def extracted(path, nmos=0, rppd=0, cmim=0, extra=""):
    lines = ["* switch_quad_small, extracted by Magic", ".subckt switch_quad_small A B VSS"]
    lines += [f"X{n} A B A VSS sg13_lv_nmos w=2.5u l=0.13u" for n in range(nmos)]
    lines += [f"X{nmos + n} A B VSS rppd w=1u l=7.5u" for n in range(rppd)]
    lines += [f"X{nmos + rppd + n} A VSS cap_cmim w=6.5u l=6.5u" for n in range(cmim)]
    lines += [extra, "C1 A VSS 1f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("gates, unmatched", [(36, 0), (35, 1), (37, 1)])
def test_command_compares_devices_with_the_netlist(built, tmp_path, capsys, quad_needs, gates, unmatched):
    # the small quad holds 18 units of 2 fingers, and Magic extracts each finger
    folder = built["switch_quad_small"].parent
    netlist = extracted(tmp_path / "quad.spice", nmos=gates)
    code, out, err = run(capsys, "--gds", str(folder), "--netlist", netlist, "--netlist-cell", "switch_quad_small",
                         "switch_quad_small")
    assert code == 0
    assert out == f"ring_faults = 0\nmissing_dummies = 0\nunmatched_devices = {unmatched}\n"
    assert f"36 gates in the GDS, {gates} in" in err


def test_command_counts_every_kind(built, tmp_path, capsys, quad_needs):
    folder = built["switch_quad_small"].parent
    netlist = extracted(tmp_path / "quad.spice", nmos=36, rppd=2, cmim=1)
    code, out, _ = run(capsys, "--gds", str(folder), "--netlist", netlist, "--netlist-cell", "switch_quad_small",
                       "switch_quad_small")
    assert code == 0
    assert out.endswith("unmatched_devices = 3\n")


@pytest.mark.parametrize("problem", ["missing", "no devices", "no cell", "other cell"])
def test_command_refuses_a_bad_netlist(built, tmp_path, capsys, quad_needs, problem):
    folder = built["switch_quad_small"].parent
    netlist = str(tmp_path / "absent.spice") if problem == "missing" else extracted(tmp_path / "quad.spice")
    argv = ["--gds", str(folder), "--netlist", netlist]
    if problem != "no cell":
        argv += ["--netlist-cell", "switch_quad_large" if problem == "other cell" else "switch_quad_small"]
    code, out, _ = run(capsys, *argv, "switch_quad_small")
    assert code == 2
    assert out == ""
