"""Parameter refusals of the primitives."""

import os
import re
import subprocess
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from okelay.layout import gds
from okelay.layout.grid import LayoutError
from okelay.primitives import cascode_mirror, cmim_array, diff_pair, guard_ring, switch_quad
from okelay.primitives.cascode_mirror import CascodeMirrorParams
from okelay.primitives.cmim_array import CapArrayParams
from okelay.primitives.diff_pair import DiffPairParams
from okelay.primitives.guard_ring import GuardRingParams
from okelay.primitives.rppd_array import ResistorArrayParams
from okelay.primitives.switch_quad import SwitchQuadParams
from okelay.tech import pcells
from okelay.tech.layers import gds_layer
from okelay.tech.rules import rule


def refuse(error, pattern, make, **fields):
    with pytest.raises(error, match=pattern):
        make(**fields)
    print(f"refused {make.__name__}({fields})")


def accept(make, **fields):
    params = make(**fields)
    print(f"accepted {make.__name__}({fields})")
    return params


def top_metal_spaces(cell, path, space):
    """Count TopMetal1 spaces under `space` nm in the written GDS."""
    import klayout.db as db

    gds.write(cell, str(path))
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*gds_layer("TopMetal1")))
    return db.Region(shapes).merged().space_check(space).count()


# cmim units longer than wide
@pytest.mark.parametrize("width, length, interleaved", [(6500, 9000, False), (9000, 6500, False),
                                                        (6500, 9000, True), (9000, 6500, True)])
def test_cmim_unit_not_square_keeps_tm1_b(tmp_path, width, length, interleaved):
    params = accept(CapArrayParams, width=width, length=length, interleaved=interleaved)
    cell = cmim_array.layout("cmim_unit", params)

    # Check the plates at TM1.b exactly, and that the check sees a space 5 nm wider
    inside = top_metal_spaces(cell, tmp_path / "cmim_unit.gds", rule("TM1.b"))
    past = top_metal_spaces(cell, tmp_path / "cmim_unit.gds", rule("TM1.b") + 5)
    print(f"{width} x {length} nm units: {inside} TopMetal1 spaces under TM1.b, {past} under TM1.b + 5 nm")
    assert inside == 0
    assert past > 0


# fingers that are no whole nm
@pytest.mark.parametrize("make, width, fingers, finger", [
    (DiffPairParams, 8000, 24, "333.33"), (DiffPairParams, 8020, 8, "1002.50"),
    (SwitchQuadParams, 8000, 24, "333.33"), (CascodeMirrorParams, 5000, 6, "833.33")])
def test_finger_of_no_whole_nm(make, width, fingers, finger):
    pattern = f"width = {width} nm over fingers = {fingers} gives {finger} nm fingers, not a whole nm"
    refuse(LayoutError, pattern, make, width=width, fingers=fingers)


@pytest.mark.parametrize("make, width, fingers", [
    (DiffPairParams, 8040, 8), (SwitchQuadParams, 20080, 8), (CascodeMirrorParams, 7080, 6)])
def test_finger_of_whole_nm(make, width, fingers):
    params = accept(make, width=width, fingers=fingers)
    assert params.width % params.fingers == 0


# widths that were rounded
def test_width_off_grid_refused():
    refuse(LayoutError, "width = 20001 nm is off the 5 nm grid", SwitchQuadParams, width=20001)
    refuse(LayoutError, "width = 5001 nm is off the 5 nm grid", CascodeMirrorParams, width=5001)
    refuse(LayoutError, "cascode_width = 10001 nm is off the 5 nm grid", CascodeMirrorParams, cascode_width=10001)


def test_width_exact_in_netlist():
    params = accept(SwitchQuadParams, width=20080)
    units = re.findall(r" w=([0-9.]+)u ", switch_quad.netlist("quad", params))
    print(f"{len(units)} units of w = {units[0]} um")
    assert len(units) == 4 * 4 + 2 and set(units) == {"5.02"}


def test_kit_string_keeps_every_nm():
    for nm, text in ((999995, "999.995u"), (1000005, "1000.005u"), (130, "0.13u"), (5000, "5u")):
        print(f"{nm} nm is {pcells.um(nm)}")
        assert pcells.um(nm) == text
    assert accept(ResistorArrayParams, length=999995).unit_params()["l"] == "999.995u"


# widths that are not positive
@pytest.mark.parametrize("make, field, least", [
    (SwitchQuadParams, "width", 9440), (DiffPairParams, "width", 7360), (CascodeMirrorParams, "width", 2360),
    (CascodeMirrorParams, "cascode_width", 4720), (ResistorArrayParams, "width", 500),
    (CapArrayParams, "width", 2400)])
def test_width_not_positive(make, field, least):
    for value in (-least, 0):
        refuse(LayoutError, f"{field} = {value} nm is not positive", make, **{field: value})
    accept(make, **{field: least})


# too few fingers
@pytest.mark.parametrize("make, pattern, least", [
    (SwitchQuadParams, "fingers = {} do not split into 4 units of an even finger count", 8),
    (DiffPairParams, "fingers = {} per side do not split into 4 units of an even finger count", 8),
    (CascodeMirrorParams, "fingers = {}: a unit needs an even finger count", 2)])
def test_fingers_zero(make, pattern, least):
    for value in (0, -least):
        refuse(LayoutError, pattern.format(value), make, fingers=value)
    accept(make, fingers=least)


# counts and flags of the wrong type
@pytest.mark.parametrize("make, field, wrong, right", [
    (SwitchQuadParams, "units", "4", 4), (SwitchQuadParams, "fingers", 8.0, 8),
    (SwitchQuadParams, "dummies", True, 1), (SwitchQuadParams, "width", 20000.0, 20000),
    (DiffPairParams, "fingers", 8.0, 8), (DiffPairParams, "kind", 3, "nmos"),
    (CascodeMirrorParams, "ratio", 3.0, 3), (CascodeMirrorParams, "input_units", 2.0, 2),
    (CascodeMirrorParams, "cascode", "yes", True), (CascodeMirrorParams, "input_current", "50u", 50e-6),
    (ResistorArrayParams, "dummies", "1", 1), (ResistorArrayParams, "units", 2.0, 2),
    (CapArrayParams, "units", 4.0, 4), (CapArrayParams, "interleaved", 1, True),
    (DiffPairParams, "ring", 0, False), (ResistorArrayParams, "ring", "no", False),
    (CapArrayParams, "ring", None, False)])
def test_wrong_type(make, field, wrong, right):
    refuse(TypeError, re.escape(f"{field} = {wrong!r} is of type {type(wrong).__name__}"), make, **{field: wrong})
    accept(make, **{field: right})


# lengths off the grid
def test_resistor_width_off_grid():
    refuse(LayoutError, "width = 1002 nm is off the 5 nm grid", ResistorArrayParams, width=1002)
    refuse(LayoutError, "width = 1005 nm is off the 10 nm grid", ResistorArrayParams, width=1005)
    refuse(LayoutError, "length = 7502 nm is off the 5 nm grid", ResistorArrayParams, length=7502)
    refuse(LayoutError, "bias_resistor_width = 502 nm is off the 5 nm grid", CascodeMirrorParams,
           bias_resistor_width=502)
    accept(ResistorArrayParams, width=1010, length=7505)
    accept(CascodeMirrorParams, bias_resistor_width=505, bias_resistor_length=7505)


def test_gate_length_off_grid():
    refuse(LayoutError, "length = 132 nm is off the 5 nm grid", SwitchQuadParams, length=132)
    refuse(LayoutError, "length = 135 nm is off the 10 nm grid", SwitchQuadParams, length=135)
    refuse(LayoutError, "length = 355 nm is off the 10 nm grid", DiffPairParams, length=355)
    refuse(LayoutError, "cascode_length = 355 nm is off the 10 nm grid", CascodeMirrorParams, cascode_length=355)
    accept(SwitchQuadParams, length=140)
    accept(DiffPairParams, length=360)
    accept(CascodeMirrorParams, length=3010, cascode_length=360)


# fingers that the buses and stacks need
def test_finger_off_bus_grid():
    refuse(LayoutError, "width = 20040 nm over fingers = 8 gives 2505 nm fingers, off the 10 nm grid",
           SwitchQuadParams, width=20040)
    refuse(LayoutError, "width = 5010 nm over fingers = 2 gives 2505 nm fingers, off the 10 nm grid",
           CascodeMirrorParams, width=5010)
    accept(SwitchQuadParams, width=20080)
    accept(CascodeMirrorParams, width=5020)


def test_finger_room_for_buses():
    refuse(LayoutError, "gives 1170 nm fingers, which leave no room", SwitchQuadParams, width=9360)
    accept(SwitchQuadParams, width=9440)


# The mirror refuses narrow fingers when it is drawn, because netlists of narrower tails are made too
@pytest.mark.parametrize("past, inside, pattern", [
    ({"width": 2340}, {"width": 2360}, "width = 2340 nm"),
    ({"cascode_width": 4680}, {"cascode_width": 4720}, "cascode_width = 4680 nm"),
    ({"width": 2340, "cascode": False}, {"width": 2360, "cascode": False}, "width = 2340 nm")])
def test_mirror_room_for_buses(past, inside, pattern):
    with pytest.raises(LayoutError, match=f"{pattern} .* which leave no room"):
        cascode_mirror.layout("mirror", accept(CascodeMirrorParams, **past))
    print(f"refused to draw {past}")
    cell = cascode_mirror.layout("mirror", accept(CascodeMirrorParams, **inside))
    print(f"drew {inside} with {len(cell.instances)} instances")


def test_pair_source_pad_area():
    for kind in ("nmos", "pmos"):
        refuse(LayoutError, "length = 160 nm .* under M3.d", DiffPairParams, length=160, kind=kind)
        accept(DiffPairParams, length=170, kind=kind)


def test_input_current_not_positive():
    for value in (0.0, -50e-6, float("nan")):
        refuse(LayoutError, "input_current = .* A is not positive", CascodeMirrorParams, input_current=value)
    accept(CascodeMirrorParams, input_current=1e-6)


# Refusals at once, with nothing drawn

def drawing_refused(cellname, params):
    raise AssertionError(f"drew a {cellname} PCell before refusing")


@pytest.fixture
def undrawn(monkeypatch):
    monkeypatch.setattr(pcells, "draw", drawing_refused)


def refuse_at_once(pattern, make, **fields):
    start = time.perf_counter()
    with pytest.raises(LayoutError, match=pattern):
        make(**fields)
    took = time.perf_counter() - start
    print(f"refused {make.__name__}({fields}) in {took * 1e3:.1f} ms")
    assert took < 0.5


def deck_findings(path, top):
    """Count what the kit's KLayout DRC deck reports on a written cell, by rule."""
    report = path.with_suffix(".lyrdb")
    deck = os.path.join(pcells.kit_root(), "libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")
    run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={path}", "-rd", f"report={report}",
                          "-rd", f"topcell={top}", "-rd", "run_mode=flat", "-rd", "thr=1"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"the deck failed on {path}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    text = report.read_text()
    return Counter(re.findall(r"<category>'?([A-Za-z0-9.]+)'?</category>", text.split("<items>")[1]))


def judge(cells, folder):
    """Run the deck on several cells side by side."""
    paths = []
    for cell in cells:
        (folder / cell.name).mkdir()
        paths.append(folder / cell.name / f"{cell.name}.gds")
        gds.write(cell, paths[-1])
    with ThreadPoolExecutor(len(cells)) as pool:
        found = list(pool.map(lambda item: deck_findings(*item), zip(paths, [cell.name for cell in cells])))
    for cell, counts in zip(cells, found):
        print(f"{cell.name}: deck reports {dict(counts)}")
    return found


# Lengths far past their bounds (a 10 m pair ran for more than 9.5 minutes)
def test_pair_width_of_ten_metres(undrawn):
    refuse_at_once(r"width = 10000000000 nm is over 4000000 nm, the most that 4 units of the kit's largest MOS",
                   DiffPairParams, width=10_000_000_000, fingers=8)


# One value past every length bound, and the bound itself
KIT_MOS = "the kit's largest MOS"
LONGEST_GATE = re.escape("the longest gate of the kit's MOS (nmos_maxL)")
WIDEST_FINGER = re.escape("over 10000 nm, the widest finger of the kit's MOS (nmos_maxW)")
LARGEST_RPPD = re.escape("the largest rppd of the kit (rppd_maxL, rppd_maxW)")
LONGEST_CMIM = re.escape("the longest side of the kit's cmim (cmim_maxLW)")
BLOCK = re.escape("more than the 20,000 um2 that the whole block may take (area row)")


@pytest.mark.parametrize("make, past, inside, pattern", [
    (DiffPairParams, {"width": 4_000_005, "fingers": 400}, {"width": 4_000_000, "fingers": 400, "length": 2000},
     f"width = 4000005 nm is over 4000000 nm, .*{KIT_MOS}"),
    (DiffPairParams, {"length": 10_010}, {"length": 10_000}, f"length = 10010 nm is over 10000 nm, {LONGEST_GATE}"),
    (DiffPairParams, {"width": 80_040}, {"width": 80_000}, f"gives 10005 nm fingers, {WIDEST_FINGER}"),
    (DiffPairParams, {"width": 408_000, "fingers": 408}, {"width": 400_000, "fingers": 400},
     "fingers = 408 per side is over 400 per side"),
    (DiffPairParams, {"width": 4_000_000, "fingers": 400, "length": 2010},
     {"width": 4_000_000, "fingers": 400, "length": 2000}, f"gate area of 20,100 um2, {BLOCK}"),
    (SwitchQuadParams, {"width": 4_000_005, "fingers": 400}, {"width": 4_000_000, "fingers": 400},
     f"width = 4000005 nm is over 4000000 nm, .*{KIT_MOS}"),
    (SwitchQuadParams, {"length": 10_010}, {"length": 10_000}, f"length = 10010 nm is over 10000 nm, {LONGEST_GATE}"),
    (SwitchQuadParams, {"width": 80_040}, {"width": 80_000}, f"gives 10005 nm fingers, {WIDEST_FINGER}"),
    (SwitchQuadParams, {"width": 816_000, "fingers": 408}, {"width": 800_000, "fingers": 400},
     "fingers = 408 is over 400"),
    (SwitchQuadParams, {"width": 4_000_000, "fingers": 400, "length": 1120},
     {"width": 4_000_000, "fingers": 400, "length": 1110}, f"gate area of 20,160 um2, {BLOCK}"),
    (CascodeMirrorParams, {"width": 1_000_005, "fingers": 100}, {"width": 1_000_000, "fingers": 100, "length": 130},
     f"width = 1000005 nm is over 1000000 nm, the most that one unit, one PCell of {KIT_MOS}"),
    (CascodeMirrorParams, {"cascode_width": 1_000_005, "cascode_fingers": 100},
     {"cascode_width": 1_000_000, "cascode_fingers": 100},
     "cascode_width = 1000005 nm is over 1000000 nm"),
    (CascodeMirrorParams, {"length": 10_010}, {"length": 10_000},
     f"length = 10010 nm is over 10000 nm, {LONGEST_GATE}"),
    (CascodeMirrorParams, {"cascode_length": 10_010}, {"cascode_length": 10_000},
     f"cascode_length = 10010 nm is over 10000 nm, {LONGEST_GATE}"),
    (CascodeMirrorParams, {"cascode_width": 40_040}, {"cascode_width": 40_000},
     f"cascode_width = 40040 nm over cascode_fingers = 4 gives 10010 nm fingers, {WIDEST_FINGER}"),
    (CascodeMirrorParams, {"fingers": 102, "width": 102_000}, {"fingers": 100, "width": 100_000},
     "fingers = 102 is over 100, the largest finger count of one kit MOS"),
    (CascodeMirrorParams, {"bias_resistor_width": 1_000_005}, {"bias_resistor_width": 1_000_000},
     f"bias_resistor_width = 1000005 nm is over 1000000 nm, {LARGEST_RPPD}"),
    (CascodeMirrorParams, {"bias_resistor_length": 1_000_005}, {"bias_resistor_length": 1_000_000},
     f"bias_resistor_length = 1000005 nm is over 1000000 nm, {LARGEST_RPPD}"),
    (CascodeMirrorParams, {"width": 1_000_000, "fingers": 100, "length": 2000},
     {"width": 1_000_000, "fingers": 100, "length": 1990}, f"device area of 20,038.8 um2, {BLOCK}"),
    (ResistorArrayParams, {"width": 1_000_005, "length": 500}, {"width": 1_000_000, "length": 500},
     f"width = 1000005 nm is over 1000000 nm, {LARGEST_RPPD}"),
    (ResistorArrayParams, {"length": 1_000_005}, {"length": 1_000_000},
     f"length = 1000005 nm is over 1000000 nm, {LARGEST_RPPD}"),
    (ResistorArrayParams, {"width": 5010, "length": 1_000_000}, {"width": 5000, "length": 1_000_000},
     f"resistor area of 20,040 um2, {BLOCK}"),
    (CapArrayParams, {"width": 1_000_005, "length": 5000, "interleaved": True},
     {"width": 1_000_000, "length": 5000, "interleaved": True},
     f"width = 1000005 nm is over 1000000 nm, {LONGEST_CMIM}"),
    (CapArrayParams, {"length": 1_000_005, "width": 5000, "interleaved": True},
     {"length": 1_000_000, "width": 5000, "interleaved": True},
     f"length = 1000005 nm is over 1000000 nm, {LONGEST_CMIM}"),
    (CapArrayParams, {"width": 35_360, "length": 35_360}, {"width": 35_350, "length": 35_350},
     f"MIM area of 20,005.3 um2, {BLOCK}"),
    (CapArrayParams, {"width": 70_715, "length": 70_715, "interleaved": True},
     {"width": 70_710, "length": 70_710, "interleaved": True}, f"MIM area of 20,002.4 um2, {BLOCK}"),
    (GuardRingParams, {"width": 135_925, "height": 135_925}, {"width": 135_920, "height": 135_920},
     re.escape("ring of 141.425 by 141.425 um, an area of 20,001 um2, more than the 20,000 um2")),
    (GuardRingParams, {"width": 10_000, "height": 6000, "ntap_width": 1_739_130},
     {"width": 10_000, "height": 6000, "ntap_width": 1_100}, f"area of .* um2, {BLOCK}"),
])
def test_length_bound(monkeypatch, make, past, inside, pattern):
    with monkeypatch.context() as patch:
        patch.setattr(pcells, "draw", drawing_refused)
        refuse_at_once(pattern, make, **past)
    start = time.perf_counter()
    accept(make, **inside)
    print(f"  made in {time.perf_counter() - start:.2f} s")


# Mirror ratio (1000 was accepted and its layout ran on past 25 s)
def test_mirror_ratio_of_a_thousand(undrawn):
    refuse_at_once("ratio = 1000 is over 32, the largest ratio the mirror is drawn for", CascodeMirrorParams,
                   ratio=1000)


def test_mirror_ratio_bound():
    refuse_at_once("ratio = 33 is over 32", CascodeMirrorParams, ratio=33, input_current=10e-6)
    params = accept(CascodeMirrorParams, ratio=32, input_current=10e-6)
    start = time.perf_counter()
    cell = cascode_mirror.layout("mirror_32", params)
    took = time.perf_counter() - start
    print(f"drew ratio 32 with {len(cell.instances)} instances in {took:.2f} s")
    assert took < 5


def test_mirror_output_current():
    refuse_at_once(re.escape("ratio = 32 with input_current = 0.0001 A gives 3.2 mA out, more than the 3 mA"),
                   CascodeMirrorParams, ratio=32, input_current=100e-6)
    accept(CascodeMirrorParams, ratio=30, input_current=100e-6)


# Input current in A (50 was taken as 50 A)
def test_input_current_of_fifty(undrawn):
    refuse_at_once(re.escape("input_current = 50 A is outside 1 uA to 3 mA (it is given in A, so 50 uA is 50e-6)"),
                   CascodeMirrorParams, input_current=50)


@pytest.mark.parametrize("past, inside", [(3.1e-3, 3e-3), (0.99e-6, 1e-6), (1e-9, 1e-6)])
def test_input_current_range(past, inside):
    refuse_at_once(f"input_current = {past!r} A is outside 1 uA to 3 mA", CascodeMirrorParams,
                   input_current=past, ratio=1)
    accept(CascodeMirrorParams, input_current=inside, ratio=1)


# Guard ring ptap width (300 nm was accepted and failed M1.a and M1.b)
def test_guard_ring_ptap_of_300(undrawn):
    refuse_at_once(re.escape("ptap_width = 300 nm leaves 120 nm of Metal1 inside the ring's 90 nm insets,"
                             " under M1.a (160 nm), so the least is 340 nm"),
                   GuardRingParams, width=30000, height=30000, ptap_width=300)


def test_guard_ring_ptap_bound_agrees_with_deck(tmp_path):
    refuse_at_once("ptap_width = 335 nm leaves 155 nm of Metal1", GuardRingParams, width=30000, height=30000,
                   ptap_width=335)
    accept(GuardRingParams, width=30000, height=30000, ptap_width=340)

    # Draw the refused rings anyway and judge them with the kit's deck
    cells = [guard_ring.layout(f"ring_ptap_{width}", SimpleNamespace(width=30000, height=30000, ptap_width=width,
                                                                     ntap_width=1100))
             for width in (300, 335, 340)]
    user, past, inside = judge(cells, tmp_path)
    assert user == Counter({"M1.a": 12, "M1.b": 4})
    assert past["M1.a"] > 0
    assert not inside


# pmos pair ntap ring (12 um a side failed Cnt.b 28 times)
@pytest.mark.parametrize("width", [12000, 19880, 19920, 20000])
def test_pmos_pair_ring_grows_at_known_clashes(width):
    params = accept(DiffPairParams, width=width, length=350, fingers=8, kind="pmos")
    cell = diff_pair.layout("pair_p", params)
    rows = [y for cellname, _, (_, y), _ in cell.instances if cellname == "ntap1"]
    plain = DiffPairParams(width=width, length=350, fingers=8)
    nmos = [y for cellname, _, (_, y), _ in diff_pair.layout("pair_n", plain).instances if cellname == "ptap1"]
    print(f"{width} nm: ntap ring from {min(rows)} nm, ptap ring of the nmos pair from {min(nmos)} nm")
    assert min(rows) < min(nmos) - (diff_pair.NTAP_RING - diff_pair.PTAP_RING)


# Fingers of 1455 nm keep Cnt.b at the ring's corners, 1460 and 1500 nm do not unless the ring grows
def test_pmos_pair_of_12um_drawn_clean(tmp_path, monkeypatch):
    widths = {11640: False, 11680: True, 12000: True}
    room = diff_pair._ntap_room
    grown, cells = {}, []
    for width in widths:
        params = DiffPairParams(width=width, length=350, fingers=8, kind="pmos")
        with monkeypatch.context() as patch:
            patch.setattr(diff_pair, "_ntap_room", lambda across, side: grown.setdefault(width, room(across, side)))
            cells.append(diff_pair.layout(f"pair_{width}", params))
            patch.setattr(diff_pair, "_ntap_room", lambda across, side: 0)
            cells.append(diff_pair.layout(f"pair_{width}_plain", params))
    found = judge(cells, tmp_path)
    for (width, clash), drawn, plain in zip(widths.items(), found[::2], found[1::2]):
        print(f"{width} nm: ring grown by {grown[width]} nm a side")
        assert (grown[width] > 0) == clash
        assert ("Cnt.b" in plain) == clash
        assert not drawn


# Guard ring too small for its probe (refused only by layout())
def test_guard_ring_of_one_micron():
    refuse_at_once(re.escape("width = 1000 nm does not hold the probe nmos with its Activ 210 nm (Act.b)"),
                   GuardRingParams, width=1000, height=1000)


def test_guard_ring_probe_room_agrees_with_deck(tmp_path):
    refuse_at_once(re.escape("width = 1225 nm does not hold the probe nmos with its Activ 210 nm (Act.b) from the"
                             " ptap ring; the least width is 1230 nm"), GuardRingParams, width=1225)
    refuse_at_once(re.escape("height = 3105 nm does not hold the probe nmos with its gate 70 nm (Gat.d) from the"
                             " ptap ring; the least height is 3110 nm"), GuardRingParams, height=3105)
    for width, height in ((1230, 3110), (1235, 3115)):
        accept(GuardRingParams, width=width, height=height)

    # Draw the refused boxes anyway, and the least accepted ones, and judge them with the kit's deck
    boxes = ((1220, 3110), (1230, 3100), (1230, 3110), (1235, 3115))
    cells = [guard_ring.layout(f"ring_{width}_{height}", SimpleNamespace(width=width, height=height,
                                                                          ptap_width=780, ntap_width=1100))
             for width, height in boxes]
    narrow, low, least, odd = judge(cells, tmp_path)
    assert set(narrow) == {"Act.b"}
    assert set(low) == {"Gat.d"}
    assert not least and not odd


# Gate lengths and rppd sizes that the PCells refused as PCellError, naming l or w
def test_pair_length_of_100(undrawn):
    refuse_at_once(re.escape("length = 100 nm is under Gat.a1 (130 nm)"), DiffPairParams, length=100)


def test_resistor_width_of_100(undrawn):
    refuse_at_once(re.escape("width = 100 nm is under the rppd minimum of 500 nm (Rppd.a)"),
                   ResistorArrayParams, width=100)


@pytest.mark.parametrize("make, field, past, inside, pattern", [
    (SwitchQuadParams, "length", 120, 130, "length = 120 nm is under Gat.a1"),
    (DiffPairParams, "length", 120, 170, "length = 120 nm is under Gat.a1"),
    (CascodeMirrorParams, "length", 120, 130, "length = 120 nm is under Gat.a1"),
    (CascodeMirrorParams, "cascode_length", 120, 130, "cascode_length = 120 nm is under Gat.a1"),
    (ResistorArrayParams, "width", 490, 500, "width = 490 nm is under the rppd minimum"),
    (ResistorArrayParams, "length", 495, 500, "length = 495 nm is under the rppd minimum"),
    (CascodeMirrorParams, "bias_resistor_width", 495, 500, "bias_resistor_width = 495 nm is under the rppd minimum"),
    (CascodeMirrorParams, "bias_resistor_length", 495, 500, "bias_resistor_length = 495 nm is under the rppd minimum"),
])
def test_kit_minimum_names_the_parameter(monkeypatch, make, field, past, inside, pattern):
    with monkeypatch.context() as patch:
        patch.setattr(pcells, "draw", drawing_refused)
        with pytest.raises(LayoutError, match=pattern) as error:
            make(**{field: past})
    assert isinstance(error.value, pcells.PCellError)
    print(f"refused {make.__name__}({field}={past}): {error.value}")
    accept(make, **{field: inside})
