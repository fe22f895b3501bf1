"""Kit PCell checks and templates."""

import pytest

from okelay.tech import pcells
from okelay.tech.pcells import PCellError


# broken MOS fingers
@pytest.mark.parametrize("w, ng", [("0.295u", 1), ("2.95u", 10)])
def test_mos_refuses_off_grid_narrow_finger(w, ng):
    with pytest.raises(PCellError, match="under 0.3 um and no multiple of 10 nm"):
        pcells.check_mos({"w": w, "l": "0.13u", "ng": ng})
    print(f"refused w={w} ng={ng} (0.295 um fingers)")


@pytest.mark.parametrize("w, ng", [("0.29u", 1), ("0.305u", 1), ("0.3u", 1), ("2.9u", 10), ("3u", 10)])
def test_mos_accepts_finger_just_inside(w, ng):
    params = {"w": w, "l": "0.13u", "ng": ng}
    assert pcells.check_mos(params) is params
    print(f"accepted w={w} ng={ng}")


# broken rppd bends
@pytest.mark.parametrize("b, ps", [(0, "0.4u"), (2, "0.5u")])
def test_resistor_refuses_even_bends_at_wide_ps(b, ps):
    with pytest.raises(PCellError, match="is even and ps .* 0.4 um or more"):
        pcells.check_resistor({"b": b, "ps": ps})
    print(f"refused b={b} ps={ps}")


@pytest.mark.parametrize("b, ps", [(0, "0.395u"), (1, "0.5u")])
def test_resistor_accepts_bends_just_inside(b, ps):
    params = {"b": b, "ps": ps}
    assert pcells.check_resistor(params) is params
    print(f"accepted b={b} ps={ps}")


# The kit's rppd PCell fails in its pSD notch fill for three or more stripes
# when 0.36 um < ps < 0.67 um, and the cell comes out without its label.
@pytest.mark.parametrize("b, ps", [(2, "0.38u"), (3, "0.5u")])
def test_resistor_refuses_notch_fill_window(b, ps):
    with pytest.raises(PCellError):
        pcells.check_resistor({"b": b, "ps": ps})
    print(f"refused b={b} ps={ps}")


# overlapping rppd segments
def test_resistor_segment_spacing():
    width = pcells.draw("rppd", {"NumberOfSegments": 1}).bbox_width
    print(f"one rppd segment is {width} nm wide")

    # check under, at and just above one segment width
    with pytest.raises(PCellError, match="segments overlap"):
        pcells.check_resistor({"NumberOfSegments": 2, "SegmentSpacing": pcells.um(width - 5)})
    print(f"refused SegmentSpacing {pcells.um(width - 5)}")
    for pitch in (width, width + 5):
        pcells.check_resistor({"NumberOfSegments": 2, "SegmentSpacing": pcells.um(pitch)})
        print(f"accepted SegmentSpacing {pcells.um(pitch)}")

    # pass the width in to skip the scratch drawing
    with pytest.raises(PCellError, match="segments overlap"):
        pcells.check_resistor({"NumberOfSegments": 2, "SegmentSpacing": "0.5u"}, segment_width=width)
    print("refused SegmentSpacing 0.5u with segment_width given")


# drawing through the kit
def test_draw_nmos():
    drawn = pcells.draw("nmos", {"w": "2u", "l": "0.13u", "ng": 2})
    (x0, y0), (x1, y1) = drawn.bbox
    assert x1 > x0 and y1 > y0
    strips = drawn.shapes[(8, 0)]
    assert len(strips) == 3
    for (_, bottom), (_, top) in strips:
        assert top - bottom == 1000
    print(f"nmos 2u/0.13u ng=2: bbox {drawn.bbox}, {len(strips)} Metal1 strips")


def test_template_generates_instance_with_pins():
    params = {"w": "2u", "l": "0.13u", "ng": 2}
    instance = pcells.template("nmos").generate(name="N0", params=params)
    drawn = pcells.draw("nmos", params)
    assert instance.cellname == "nmos" and instance.libname == pcells.LIBRARY
    assert len(instance.pins) == len(drawn.pins) > 0
    metal = [pin for pin in instance.pins.values() if pin.layer[0] == "Metal1"]
    assert len(metal) == 2 and all(pin.layer[1] == "pin" for pin in metal)
    print(f"template instance has pins {sorted(instance.pins)}")


# finding the kit
def test_kit_root_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PCellError, match="PDK_ROOT is not set"):
        pcells.kit_root()
    print("refused an unset PDK_ROOT")


def test_kit_root_without_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PCellError, match="no ihp-sg13g2 kit under PDK_ROOT"):
        pcells.kit_root()
    print(f"refused PDK_ROOT {tmp_path} holding only nokit")


# length strings
@pytest.mark.parametrize("value, nm", [("2u", 2000), ("130n", 130), (0.13, 130), (2, 2000), (" 0.5u ", 500)])
def test_microns_reads_lengths(value, nm):
    assert pcells.microns(value) == pytest.approx(nm)
    print(f"read {value!r} as {nm} nm")


@pytest.mark.parametrize("value", ["abc", "", "2 um", "-1u"])
def test_microns_refuses_garbage(value):
    with pytest.raises(PCellError, match="cannot read the length"):
        pcells.microns(value)
    print(f"refused {value!r}")


@pytest.mark.parametrize("value", ["1.2.3u", "."])
def test_microns_refuses_malformed_number(value):
    with pytest.raises(PCellError, match="cannot read the length"):
        pcells.microns(value)
    print(f"refused {value!r}")


def test_library_loads_in_parallel_processes():
    # the kit's loader writes fixed-name files in the temporary folder
    import subprocess
    import sys

    code = "from okelay.tech import pcells; pcells.library(); print('loaded')"
    runs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for _ in range(4)]
    results = [run.communicate(timeout=300) + (run.returncode,) for run in runs]
    for out, err, status in results:
        print(f"exit {status}: {out.strip()} {err.strip()[-200:]}")
    assert all(status == 0 and out.strip() == "loaded" for out, _, status in results)
