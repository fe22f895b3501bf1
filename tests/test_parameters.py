"""Parameter refusals of the primitives."""

import re

import pytest

from okelay.layout import gds
from okelay.layout.grid import LayoutError
from okelay.primitives import cascode_mirror, cmim_array, switch_quad
from okelay.primitives.cascode_mirror import CascodeMirrorParams
from okelay.primitives.cmim_array import CapArrayParams
from okelay.primitives.diff_pair import DiffPairParams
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
    assert accept(ResistorArrayParams, length=1000005).unit_params()["l"] == "1000.005u"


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
    (CapArrayParams, "units", 4.0, 4), (CapArrayParams, "interleaved", 1, True)])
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
    accept(CascodeMirrorParams, input_current=1e-9)
