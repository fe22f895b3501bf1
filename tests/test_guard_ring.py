"""NBL guard ring"""

import os
import re
import subprocess

import pytest

from okelay.layout import gds
from okelay.layout.grid import Cell, LayoutError
from okelay.primitives import guard_ring
from okelay.primitives.guard_ring import GuardRingParams
from okelay.tech import pcells
from okelay.tech.layers import gds_layer


def region(path, name, layer):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(*gds_layer(layer)))).merged()


@pytest.fixture(scope="module", params=["SMALL", "LARGE"])
def written(request, tmp_path_factory):
    params = getattr(guard_ring, request.param)
    name = f"guard_ring_{request.param.lower()}"
    path = tmp_path_factory.mktemp("ring") / f"{name}.gds"
    cell = guard_ring.layout(name, params)
    gds.write(cell, path)
    return params, name, cell, path


def test_netlist_holds_the_probe():
    text = guard_ring.netlist("guard_ring_small", guard_ring.SMALL)
    print(text)
    assert ".subckt guard_ring_small D G S VSS VDD" in text
    assert re.search(r"^XM D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1$", text, re.M)


def test_layout_pins(written):
    _, name, cell, _ = written
    labels = sorted(label for label, _, _ in cell.labels)
    print(f"{name}: {labels}")
    assert labels == sorted(guard_ring.PORTS)


def test_rings_are_closed_around_the_probe(written):
    import klayout.db as db

    params, name, _, path = written
    activ = region(path, name, "Activ")
    nwell = region(path, name, "NWell")
    buried = region(path, name, "nBuLay")
    gate = activ & region(path, name, "GatPoly")
    ptap = (activ & region(path, name, "pSD")) - nwell
    ntap = (activ - region(path, name, "pSD")) & nwell

    # Every ring is one polygon with one hole
    for label, ring in (("ptap", ptap), ("ntap", ntap), ("NWell", nwell)):
        polygons = list(ring.each())
        print(f"{name}: {label} {len(polygons)} polygon(s), {[p.holes() for p in polygons]} hole(s)")
        assert len(polygons) == 1 and polygons[0].holes() == 1

    # The probe sits in the ptap ring's hole, the ptap ring in the NWell's hole, all over nBuLay
    inner = db.Polygon(list(next(ptap.each()).each_point_hole(0)))
    well_hole = db.Polygon(list(next(nwell.each()).each_point_hole(0)))
    assert (gate - db.Region(inner)).is_empty()
    assert (ptap - db.Region(well_hole)).is_empty()
    assert (db.Region(well_hole) - buried).is_empty()
    assert (nwell - buried).is_empty()

    # The ptap Activ keeps exactly nmosi.c (0.39 um) from the NWell
    assert ptap.separation_check(nwell, guard_ring.WELL_SPACE).count() == 0
    assert ptap.separation_check(nwell, guard_ring.WELL_SPACE + 5).count() > 0
    print(f"{name}: ptap Activ {guard_ring.WELL_SPACE} nm from the NWell, all over nBuLay {buried.bbox()}")


def test_margin_matches_drawing(written):
    params, name, cell, _ = written
    (x0, y0), (x1, y1) = cell.bbox()
    print(f"{name}: {x1 - x0} by {y1 - y0} nm, margin {params.margin()} nm")
    assert (x1 - x0, y1 - y0) == (params.width + 2 * params.margin(), params.height + 2 * params.margin())


# Parameters refused when the object is made
@pytest.mark.parametrize("fields, pattern", [
    ({"width": 10001}, "width = 10001 nm is off the 5 nm grid"),
    ({"height": -6000}, "height = -6000 nm is not positive"),
    ({"width": 10000.0}, "width = 10000.0 is of type float"),
    ({"ptap_width": "780"}, "ptap_width = '780' is of type str"),
    ({"ntap_width": 995}, "ntap_width = 995 nm is under NBL.a"),
    ({"ptap_width": 295}, "ptap_width = 295 nm holds no contact"),
])
def test_refused(fields, pattern):
    with pytest.raises(LayoutError, match=pattern):
        GuardRingParams(**fields)
    print(f"refused {fields}")


@pytest.mark.parametrize("fields", [{"ntap_width": 1100}, {"ptap_width": 340}, {"width": 10005}])
def test_accepted_at_the_limit(fields):
    params = GuardRingParams(**fields)
    print(f"accepted {params}")


def test_inner_box_must_match():
    with pytest.raises(LayoutError, match="is not the 10000 by 6000 nm"):
        guard_ring.guard_ring(Cell("ring"), ((0, 0), (10000, 6005)), guard_ring.SMALL)
    print("refused an inner box one grid step taller than its parameters")


def run_front_deck(path, top, folder):
    """Run the kit's KLayout DRC deck without the BEOL rules, and return the rules that fired."""
    deck = os.path.join(pcells.kit_root(), "libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")
    report = os.path.join(folder, f"{top}.lyrdb")
    subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={path}", "-rd", f"report={report}",
                    "-rd", f"topcell={top}", "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "no_beol=true"],
                   check=True, capture_output=True, timeout=600)
    text = open(report).read()
    return re.findall(r"<category>'?([A-Za-z0-9.]+)'?</category>", text.split("<items>")[1])


# The ntap1 PCell centres its contacts, so 1 um strips clash at some corners
@pytest.mark.parametrize("height, clash", [(6000, True), (6040, False)])
def test_corner_refusal_agrees_with_deck(tmp_path, height, clash):
    side = height + 2 * (guard_ring.SMALL.ptap_width + guard_ring.WELL_SPACE + guard_ring.WELL_OVER)
    span = guard_ring.SMALL.width + side - height
    try:
        GuardRingParams(height=height, ntap_width=1000)
        refused = False
    except LayoutError as error:
        refused = "Cnt.b" in str(error)

    # Draw the 1 um ntap ring of those strips anyway and judge it with the kit's deck
    cell = Cell("ntap_ring")
    guard_ring.ntap_ring(cell, ((0, 0), (span, side)), 1000, "VDD")
    path = tmp_path / "ntap_ring.gds"
    gds.write(cell, path)
    fired = run_front_deck(path, "ntap_ring", tmp_path)
    print(f"height {height} nm: refused {refused}, deck reports {sorted(set(fired))} ({len(fired)} items)")
    assert refused == clash
    assert ("Cnt.b" in fired) == clash
