"""Layout rule check"""

import os
from dataclasses import dataclass, field

import klayout.db as db

from ..layout import gds
from ..tech.layers import gds_layer
from .needs import RING_KINDS, Needs

# The kit's rppd draws its body on PolyRes alone, with GatPoly only in the
# heads, and its LVS takes the body from PolyRes too
POLY_RES = (128, 0)

GDS_HEADER = b"\x00\x06\x00\x02"

# Gaps in an open ring up to twice this, in um, are located in the report
GAP_SEARCH = 1.0
GAP_CANDIDATES = 50


class RuleCheckError(Exception):
    """A layout or a set of needs that cannot be checked."""


@dataclass
class Report:
    """Problems found under one top cell, as readable lines."""

    top: str
    rings: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)

    @property
    def problems(self):
        return self.rings + self.dummies

    @property
    def passed(self):
        return not self.problems


def _validate(needs):
    if not isinstance(needs, dict):
        raise RuleCheckError(f"needs is a {type(needs).__name__}, not a dict of GDS cell names to Needs")
    if not needs:
        raise RuleCheckError("needs names no cell, so nothing would be checked")
    for name, need in needs.items():
        if not isinstance(name, str):
            raise RuleCheckError(f"needs key {name!r} is not a GDS cell name")
        if not isinstance(need, Needs):
            raise RuleCheckError(f"needs[{name!r}] is a {type(need).__name__}, not a Needs")
        for kind in (need.ring, need.enclosed_by):
            if kind is not None and kind not in RING_KINDS:
                raise RuleCheckError(f"needs[{name!r}] asks for an unknown ring kind {kind!r}"
                                     f" (known: {', '.join(RING_KINDS)})")
        if isinstance(need.dummies, str) or not all(isinstance(dummy, str) for dummy in need.dummies):
            raise RuleCheckError(f"needs[{name!r}] lists dummies {need.dummies!r}, not instance names")


def _read(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RuleCheckError(f"no GDS file {path}")
    with open(path, "rb") as handle:
        header = handle.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise RuleCheckError(f"{path} is not a GDS file (it does not begin with a GDS HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path} as GDS: {error}") from None
    return layout


class _Flat:
    """Flattened, merged layers of one cell and everything under it.

    With `only`, the layers hold only the shapes of that cell and its
    subcells, wherever it is placed under the cell, in the cell's coordinates."""

    def __init__(self, layout, cell, only=None):
        self.layout = layout
        self.cell = cell
        self.only = only

    def __getitem__(self, layer):
        number, datatype = layer if isinstance(layer, tuple) else gds_layer(layer)
        region = db.Region()
        index = self.layout.find_layer(number, datatype)
        if index is not None:
            shapes = self.cell.begin_shapes_rec(index)
            # Unselect the top and select the cell alone. Each subcell takes
            # the mark of the nearest marked cell above it, so unselecting
            # every cell would drop the devices placed in the cell.
            if self.only is not None:
                shapes.unselect_cells([self.cell.cell_index()])
                shapes.select_cells([self.only.cell_index()])
            region.insert(shapes)
        region.remove_properties()
        return _merged(region)


def _merged(region):
    # Keep polygons that only touch at a corner apart, so that a corner
    # contact never closes a ring
    return region.merged(True, 0)


def _holes(polygons):
    holes = db.Region()
    for polygon in polygons.each():
        for number in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return holes


def _around(polygons, inner):
    """The polygons with a hole that holds some of inner."""
    around = db.Region()
    for polygon in polygons.each():
        single = db.Region(polygon)
        if polygon.holes() and not (_holes(single) & inner).is_empty():
            around += single
    return around


class _Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def box(self, region):
        box = region.bbox()
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f};"
                f" {box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def area(self, region):
        return f"{region.area() * self.dbu ** 2:.4g} um2"


class _Devices:
    """MOS and rppd devices of a flattened cell."""

    def __init__(self, flat):
        activ = flat["Activ"]
        gate_poly = flat["GatPoly"]
        poly_res = flat[POLY_RES]

        # Leave out the rppd heads, which touch the PolyRes body, so that a
        # resistor under a tap reads as a resistor outside its ring, not as a MOS
        self.gates = gate_poly.not_interacting(poly_res) & activ
        self.mos = activ.interacting(self.gates)
        self.resistors = poly_res
        self.all = _merged(self.mos + self.resistors)
        self.capacitors = flat["MIM"]

    def counts(self):
        return {"mos": self.mos.count(), "rppd": self.resistors.count(),
                "gates": self.gates.count(), "mim": self.capacitors.count()}


class _RingCheck:
    """Closed ring checks of one cell, which append to a list of problems.

    The taps are the Activ of flat that no device of `devices` uses. The ring
    must enclose `inner`, which defaults to every device of flat."""

    def __init__(self, name, flat, devices, units, problems, inner=None, what="the devices"):
        self.name = name
        self.flat = flat
        self.devices = devices
        self.inner = devices.all if inner is None else inner
        self.what = what
        self.units = units
        self.problems = problems

        activ, psd, nwell = flat["Activ"], flat["pSD"], flat["NWell"]
        self.ptap = _merged(((activ & psd) - nwell) - devices.mos)
        self.ntap = _merged(((activ - psd) & nwell) - devices.mos)

    def problem(self, kind, text):
        self.problems.append(f"{self.name}: {kind} ring: {text}")

    def closed(self, kind, label, ring, inner, what):
        """Check that ring holds inner wholly in its holes, and return the polygons around inner."""
        polygons = _merged(ring)
        if polygons.is_empty():
            self.problem(kind, f"no {label} drawn around {what}")
            return db.Region()
        outside = inner - _holes(polygons)
        if outside.is_empty():
            return _around(polygons, inner)

        # Say where an open ring would close, or what pokes out of a closed one
        gaps = self._gaps(polygons, inner)
        if gaps:
            places = ", ".join(self.units.box(gap) for gap in gaps[:3])
            self.problem(kind, f"{label} around {what} is open, with a gap at {places}")
        elif _holes(polygons).is_empty():
            count = polygons.count()
            self.problem(kind, f"{label} is not closed around {what} ({count} polygon{'s' if count > 1 else ''},"
                               f" none with a hole, within {self.units.box(polygons)})")
        else:
            self.problem(kind, f"{self.units.area(outside)} of {what} lies outside the hole of the {label},"
                               f" within {self.units.box(outside)}")
        return _around(polygons, inner)

    def _gaps(self, polygons, inner):
        if not _around(polygons, inner).is_empty():
            return []
        reach = max(1, round(GAP_SEARCH / self.units.dbu))
        fill = _merged(polygons.sized(reach).sized(-reach)) - polygons
        gaps = []
        for number, piece in enumerate(fill.each()):
            if number >= GAP_CANDIDATES:
                break
            piece = db.Region(piece)
            if (inner - _holes(_merged(polygons + piece))).is_empty():
                gaps.append(piece)
        return gaps

    def run(self, kind):
        if self.inner.is_empty():
            self.problem(kind, "the cell holds no device (no MOS gate, no rppd body) for the ring to enclose")
            return
        if kind == "ptap":
            self.closed(kind, "ptap Activ", self.ptap, self.inner, self.what)
        elif kind == "ntap":
            self.closed(kind, "ntap Activ in NWell", self.ntap, self.inner, self.what)
        else:
            self.isolated(kind)

    def isolated(self, kind):
        devices = self.inner
        nwell, nbulay = self.flat["NWell"], self.flat["nBuLay"]

        # Nest a ptap ring inside an ntap ring
        ptap_ring = self.closed(kind, "ptap Activ", self.ptap, devices, self.what)
        inner = ptap_ring.hulls() if not ptap_ring.is_empty() else devices
        ntap_ring = self.closed(kind, "ntap Activ in NWell", self.ntap, inner,
                                "the ptap ring" if not ptap_ring.is_empty() else self.what)

        # Run the ntap ring in a closed NWell ring
        well_ring = self.closed(kind, "NWell", nwell, devices, self.what)
        stray = ntap_ring - well_ring
        if not well_ring.is_empty() and not stray.is_empty():
            self.problem(kind, f"the ntap ring leaves the closed NWell ring within {self.units.box(stray)}")

        # Cover the well's hole with nBuLay
        hole = _holes(well_ring)
        bare = hole - nbulay
        if not bare.is_empty():
            self.problem(kind, f"nBuLay leaves {self.units.area(bare)} of the NWell ring's hole uncovered,"
                               f" within {self.units.box(bare)}")

        # Close NWell AND nBuLay around the devices (nmosi.d)
        self.closed(kind, "NWell AND nBuLay", nwell & nbulay, devices, self.what)


def _dummies(name, cell, need):
    placed = set()
    for instance in cell.each_inst():
        value = instance.property(gds.INSTANCE_NAME)
        if value is not None:
            placed.add(str(value))
    return [f"{name}: dummy {dummy} is missing (no instance placed in the cell carries that name)"
            for dummy in need.dummies if dummy not in placed]


def check(path, top, needs):
    """Check the rings and dummies that needs asks of the cells under top in a GDS file."""
    _validate(needs)
    layout = _read(path)

    # Find the top cell and every needed cell under it
    top_cell = layout.cell(top) if isinstance(top, str) else None
    if top_cell is None:
        raise RuleCheckError(f"{os.fspath(path)} holds no cell named {top!r}")
    under = {top_cell.cell_index()} | set(top_cell.called_cells())
    for name in needs:
        cell = layout.cell(name)
        if cell is None:
            raise RuleCheckError(f"needs names cell {name!r}, which {os.fspath(path)} does not hold")
        if cell.cell_index() not in under:
            raise RuleCheckError(f"needs names cell {name!r}, which is not placed under {top!r}")

    # Check each needed cell
    report = Report(top)
    units = _Units(layout.dbu)
    for name, need in needs.items():
        cell = layout.cell(name)
        report.dummies += _dummies(name, cell, need)
        flat = _Flat(layout, cell)
        devices = _Devices(flat)
        report.devices[name] = devices.counts()
        if need.ring is not None:
            _RingCheck(name, flat, devices, units, report.rings).run(need.ring)

    # Look for the rings that ring-less cells leave to the cells above them
    enclosed = {name: need.enclosed_by for name, need in needs.items() if need.enclosed_by is not None}
    if enclosed:
        top_flat = _Flat(layout, top_cell)
        top_devices = _Devices(top_flat)
        for name, kind in enclosed.items():
            placed = _Devices(_Flat(layout, top_cell, only=layout.cell(name))).all
            what = f"the devices within {units.box(placed)}" if not placed.is_empty() else "the devices"
            label = name if name == top else f"{name} in {top}"
            _RingCheck(label, top_flat, top_devices, units, report.rings, inner=placed, what=what).run(kind)
    return report
