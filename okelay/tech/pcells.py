"""Kit PCells as laygo2 templates"""

import functools
import os
import re
import sys

import numpy as np

from . import layers
from .rules import PCELL_FINGER_GRID, PCELL_MIN_FREE_FINGER, RPPD_EVEN_BEND_MAX_PS, RPPD_MIN, RPPD_PSD_OVER, rule

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"


class PCellError(ValueError):
    """A parameter set that the kit's PCell would draw broken, or no kit."""


def kit_root():
    """Return the kit's folder, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PCellError("PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise PCellError(f"no {KIT} kit under PDK_ROOT ({path})")
    return path


@functools.lru_cache(maxsize=None)
def library():
    """Load the kit's SG13_dev PCell library into klayout.db once."""
    import klayout.db as db

    klayout_dir = os.path.join(kit_root(), "libs.tech", "klayout")
    for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        path = os.path.join(klayout_dir, sub)
        if path not in sys.path:
            sys.path.append(path)
    os.environ.setdefault("KLAYOUT_PATH", klayout_dir)

    # Load the kit's PCell code, which registers the library on import. It
    # writes and deletes fixed-name files in the temporary folder, so two
    # processes that load it at once break each other: give it a folder of its own.
    import shutil
    import tempfile

    shared, private = tempfile.tempdir, tempfile.mkdtemp(prefix="okelay_pcells_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise PCellError(f"the kit did not register the {LIBRARY} library")
    return lib


def microns(value):
    """Parse a kit parameter string such as '2u' or '130n' into nm."""
    if isinstance(value, (int, float)):
        return float(value) * 1e3
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([unp]?)\s*", str(value))
    if not match:
        raise PCellError(f"cannot read the length {value!r}")
    try:
        number, unit = float(match.group(1)), match.group(2)
    except ValueError:
        raise PCellError(f"cannot read the length {value!r}") from None
    scale = {"u": 1e3, "n": 1.0, "p": 1e-3, "": 1e9}[unit]
    return number * scale


def um(nm):
    """Format a length in nm as a kit parameter string in um."""
    # Print every nm. The six digits of :g would round a length of 1 mm and over.
    text = f"{round(nm) / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


# Parameter checks

def check_mos(params):
    """Refuse MOS parameters that the nmos and pmos PCells draw broken."""
    width = microns(params["w"])
    length = microns(params["l"])
    fingers = int(params.get("ng", 1))
    if fingers < 1:
        raise PCellError(f"ng = {fingers}: a MOS needs at least one finger")
    if length < 130 - 1e-6:
        raise PCellError(f"l = {params['l']} is under Gat.a1 (0.13 um)")
    finger = width / fingers
    if finger < 150 - 1e-6:
        raise PCellError(f"finger width {finger / 1e3:g} um is under Act.a (0.15 um)")
    if finger < PCELL_MIN_FREE_FINGER and abs(finger / PCELL_FINGER_GRID - round(finger / PCELL_FINGER_GRID)) > 1e-6:
        raise PCellError(
            f"finger width {finger / 1e3:g} um is under 0.3 um and no multiple of 10 nm,"
            " so the PCell draws it without contacts")
    return params


def check_resistor(params, segment_width=None):
    """Refuse rppd parameters that the PCell draws broken."""
    for key in ("w", "l"):
        if key in params and microns(params[key]) < RPPD_MIN - 1e-6:
            raise PCellError(f"{key} = {params[key]} is under the rppd minimum of 0.5 um (Rppd.a)")
    bends = int(params.get("b", 0))
    spacing = microns(params.get("ps", "0.18u"))
    if bends % 2 == 0 and spacing >= RPPD_EVEN_BEND_MAX_PS - 1e-6:
        raise PCellError(
            f"b = {bends} is even and ps = {params.get('ps')} is 0.4 um or more,"
            " so the PCell draws the bends broken")
    # The PCell's pSD notch fill fails between bends when the notch would be
    # narrower than pSD.b, and then it draws the resistor without its label.
    notch = spacing - 2 * RPPD_PSD_OVER
    if bends >= 2 and 0 < notch < rule("pSD.b"):
        raise PCellError(
            f"b = {bends} with ps = {params.get('ps')} leaves a pSD notch of {notch / 1e3:g} um,"
            " which the PCell fails to fill")
    segments = int(params.get("NumberOfSegments", 1))
    if segments > 1:
        pitch = microns(params.get("SegmentSpacing", "2u"))
        if segment_width is None:
            single = dict(params, NumberOfSegments=1)
            segment_width = shape(("rppd",) + _frozen(single)).bbox_width
        if pitch < segment_width - 1e-6:
            raise PCellError(
                f"SegmentSpacing {pitch / 1e3:g} um is under the {segment_width / 1e3:g} um"
                " width of one segment, so the segments overlap")
    return params


CHECKS = {"nmos": check_mos, "pmos": check_mos, "rppd": check_resistor}


def _frozen(params):
    return tuple(sorted((key, str(value)) for key, value in params.items()))


# Scratch drawing

class Drawn:
    """Bounding box and pin shapes of one PCell variant, in nm."""

    def __init__(self, bbox, pins, shapes):
        self.bbox = bbox
        self.pins = pins
        self.shapes = shapes

    @property
    def bbox_width(self):
        return self.bbox[1][0] - self.bbox[0][0]


@functools.lru_cache(maxsize=None)
def shape(key):
    """Draw a PCell once in a scratch layout and read its geometry."""
    import klayout.db as db

    cellname, items = key[0], key[1:]
    params = {name: _restore(value) for name, value in items}
    lib = library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    pcell_id = lib.layout().pcell_id(cellname)
    if pcell_id is None:
        raise PCellError(f"the {LIBRARY} library has no PCell {cellname}")
    cell = layout.cell(layout.add_pcell_variant(lib, pcell_id, params))
    box = cell.bbox()
    if box.empty():
        raise PCellError(f"the {cellname} PCell drew nothing for {params}")
    pins, shapes = [], {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = [s.bbox() for s in cell.shapes(index).each() if not s.is_text()]
        if not found:
            continue
        shapes[(info.layer, info.datatype)] = [((b.left, b.bottom), (b.right, b.top)) for b in found]
        if info.datatype == layers.PIN_DATATYPE:
            for b in found:
                pins.append((info.name or f"{info.layer}/{info.datatype}", ((b.left, b.bottom), (b.right, b.top))))
    return Drawn(((box.left, box.bottom), (box.right, box.top)), pins, shapes)


def _restore(value):
    return int(value) if re.fullmatch(r"-?\d+", value) else value


def draw(cellname, params):
    """Check a parameter set and return its scratch geometry."""
    check = CHECKS.get(cellname)
    if check is not None:
        check(params)
    return shape((cellname,) + _frozen(params))


# laygo2 templates

def template(cellname):
    """Return a laygo2 ParameterizedInstanceTemplate of a kit PCell."""
    from laygo2.object.physical import Pin
    from laygo2.object.template import ParameterizedInstanceTemplate

    def bbox_func(params):
        return np.array(draw(cellname, params).bbox)

    def pins_func(params):
        pins = {}
        for index, (layer_name, xy) in enumerate(draw(cellname, params).pins):
            name = f"{layer_name}_{index}"
            pins[name] = Pin(xy=np.array(xy), layer=[layer_name.split(".")[0], "pin"], netname=name)
        return pins

    return ParameterizedInstanceTemplate(libname=LIBRARY, cellname=cellname, bbox_func=bbox_func, pins_func=pins_func)

