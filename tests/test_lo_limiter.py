"""LO limiter netlist"""

import re
from collections import Counter

import pytest

from okelay.blocks import lo_limiter

TEXT = lo_limiter.netlist("lo_limiter")


def top_lines():
    body = TEXT[TEXT.index(".subckt lo_limiter LOP"):]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def test_netlist_uses_primitives():
    subcircuits = re.findall(r"^\.subckt (\S+)", TEXT, re.M)
    print(f"subcircuits: {subcircuits}")
    assert subcircuits[-1] == "lo_limiter"
    assert f".subckt lo_limiter {' '.join(lo_limiter.PORTS)}" in TEXT
    assert len(re.findall(r"^XS\d ", TEXT, re.M)) == len(lo_limiter.DEFAULT.stages)
    assert len(re.findall(r"^XT\d ", TEXT, re.M)) == len(lo_limiter.DEFAULT.stages) + 2


def test_offset_critical_devices_are_long():
    # every pair and mirror load ahead of the CMOS inverters, and the input stage's area
    params = lo_limiter.DEFAULT
    pairs = [params.pair(stage) for stage in params.stages] + [params.converter("nmos"), params.converter("pmos")]
    lengths = [pair.length for pair in pairs]
    area = params.stages[0].width_um * params.stages[0].length_um
    print(f"lengths {lengths} nm, input stage W L {area:g} um2 per side")
    assert min(lengths) >= 350
    assert area >= 8.4


def test_stages_are_coupled_through_capacitors():
    # each pair input after the first is reached only by a coupling cap, its bias resistor and the pair
    lines = top_lines()
    inputs = [net for words in lines if re.match(r"XS\d|XC[pn]$", words[0]) for net in words[3:5]]
    inputs = [net for net in inputs if net not in ("LOP", "LON")]
    print(f"coupled inputs {sorted(set(inputs))}")
    assert len(set(inputs)) == 2 * len(lo_limiter.DEFAULT.stages)
    for net in set(inputs):
        users = [words for words in lines if net in words[1:]]
        kinds = Counter(next(word for word in words if word in lo_limiter.DEVICES or word.startswith("lo_limiter_"))
                        for words in users)
        resistors = kinds["lo_limiter_coupling"] + kinds["lo_limiter_converter_coupling"]
        assert kinds["cap_cmim"] == 1 and resistors == 1, (net, kinds)
        assert set(kinds) <= {"cap_cmim", "lo_limiter_coupling", "lo_limiter_converter_coupling",
                              "lo_limiter_pair2", "lo_limiter_pair3", "lo_limiter_converter"}


def test_phases_are_alike():
    # The two output chains differ only in the nets they drive
    for stage in ("1", "2", "3", "L", "O"):
        p = re.search(rf"^XP{stage}P \S+ \S+ \S+ \S+ (.*)$", TEXT, re.M).group(1)
        n = re.search(rf"^XP{stage}N \S+ \S+ \S+ \S+ (.*)$", TEXT, re.M).group(1)
        assert p == n
    print("both phases drawn from the same sizes")


def test_tails_are_single_devices():
    tail = re.search(r"^\.subckt lo_limiter_tail .*?^\.ends", TEXT, re.M | re.S).group(0)
    devices = [line for line in tail.splitlines() if line.startswith("XM")]
    print(f"{len(devices)} tail units, no cascode and no bias resistor")
    assert all(line.startswith(("XM1", "XM2")) for line in devices)
    assert "rppd" not in tail


# Monte Carlo by stage
def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and any(
        device in line.split() for device in lo_limiter.DEVICES)]


def test_every_device_belongs_to_one_group():
    # a device keeps its mismatch in exactly one variant
    variants = {group: device_lines(lo_limiter.mismatch_only(TEXT, "lo_limiter", group))
                for group in lo_limiter.GROUPS}
    count = len(device_lines(TEXT))
    kept = [sum(1 for variant in variants.values() if not variant[index].endswith("mm_ok=0"))
            for index in range(count)]
    print(f"{count} devices, kept per group "
          f"{ {group: sum(1 for line in lines if not line.endswith('mm_ok=0')) for group, lines in variants.items()} }")
    assert kept == [1] * count


def test_unknown_group_fails():
    with pytest.raises(ValueError, match="no stage group 'nogroup'"):
        lo_limiter.mismatch_only(TEXT, "lo_limiter", "nogroup")
    with pytest.raises(ValueError, match="holds no device"):
        lo_limiter.mismatch_only(TEXT, "other_limiter", "inverters")
    print("refused an unknown group and a netlist without the group's devices")


# Layout
LAYOUT = lo_limiter.layout("lo_limiter")


def cell_named(cell, suffix):
    found = [sub for sub, _ in cell.subcells if sub.name == f"lo_limiter_{suffix}"]
    assert len(found) == 1, suffix
    return found[0]


def test_own_dummies_are_drawn_and_netlisted():
    listed = lo_limiter.DEFAULT.required_dummies()
    missing = [name for name in listed
               if name.split("/")[1] not in cell_named(LAYOUT, name.split("/")[0]).design.instances]
    top = TEXT[TEXT.index(".subckt lo_limiter LOP"):]
    netlisted = re.findall(r"^(XD[NP][LR]|XRDD\d) ", top, re.M)
    print(f"lists {listed}, netlist has {netlisted}")
    assert not missing
    assert len(set(listed)) == len(listed) == len(netlisted)


def test_layout_places_every_instance_once():
    names = sorted(sub.name for sub, _ in LAYOUT.subcells)
    counts = Counter(names)
    print(f"{len(names)} subcells: {dict(counts)}")
    assert counts["lo_limiter_tail"] == len(lo_limiter.DEFAULT.stages) + 2
    assert counts["lo_limiter_converter"] == counts["lo_limiter_converter_load"] == 2
    assert len(names) == len(lo_limiter.connections("lo_limiter"))


def test_layout_labels_every_port():
    labels = [name for name, _, _ in LAYOUT.labels]
    (x0, y0), (x1, y1) = LAYOUT.bbox()
    print(f"ports {labels}, {(x1 - x0) / 1e3:g} by {(y1 - y0) / 1e3:g} um")
    assert sorted(labels) == sorted(lo_limiter.PORTS)


def test_drive_nets_are_mirror_images_in_the_drivers():
    # every shape of LOP_D has a mirror image on LON_D, but for the crossing at the axis
    from okelay.blocks import lo_limiter_drivers
    drivers = lo_limiter_drivers.layout("drivers", lo_limiter.DEFAULT)

    def shapes(net):
        return {(shape.layer[0],) + tuple(tuple(int(v) for v in corner) for corner in shape.xy)
                for shape in drivers.design.rects.values() if shape.netname == net}

    lop = {(layer, (-x1, y0), (-x0, y1)) for layer, (x0, y0), (x1, y1) in shapes("LOP_D")}
    lon = shapes("LON_D")
    odd = lop ^ lon
    crossing = lo_limiter_drivers.CROSSING
    print(f"{len(lon)} LON_D shapes, {len(odd)} without a mirror image")
    assert odd and all(abs(x0) <= crossing and abs(x1) <= crossing for _, (x0, _), (x1, _) in odd)


def test_parts_refuse_bad_parameters():
    from okelay.blocks import lo_limiter_parts
    from okelay.layout.grid import LayoutError
    with pytest.raises(LayoutError, match="below or above the units, not 'left'"):
        lo_limiter_parts.cap_pair("pair", 10000, top="left")
    with pytest.raises(LayoutError, match="no room for both pins"):
        lo_limiter_parts.cap_pair("pair", 3000)
    with pytest.raises(LayoutError, match="tap vcm after 4 units is at the top"):
        lo_limiter_parts.divider("divider", 20, {"vcm": 4}, 3750)
    print("refused a pin side, a cap too small for its pins and a tap at the top of the divider")


def test_divider_ratio_from_units():
    params = lo_limiter.DEFAULT
    unit = params.divider_unit_nm()
    print(f"divider unit {unit} nm, taps {params.divider_taps()}")
    assert unit * sum(lo_limiter.DIVIDER_UNITS) == round(sum(params.divider_um) * 1000)
    import dataclasses
    with pytest.raises(Exception, match="is not 5 units"):
        dataclasses.replace(params, divider_um=(18.0, 7.5, 49.5)).divider_unit_nm()


def test_router_names_what_blocks_a_riser():
    from okelay.layout import route
    from okelay.layout.grid import Cell, LayoutError
    cell = Cell("blocked")
    router = route.Router(cell)
    router.rect("Metal5", ((-20000, 2000), (20000, 3000)), "other")
    with pytest.raises(LayoutError, match="other on Metal5 .* is in the way"):
        router.riser("net", "Metal4", ((0, 0), (1000, 1000)), (5000, 5400))
    print("a riser through another net's Metal5 is refused with the net named")


def test_tracks_share_only_with_the_gap():
    from okelay.layout import route
    spans = {"a": (0, 10000), "b": (12000, 20000), "c": (30000, 40000)}
    tracks, height = route.pack(spans, 700, {}, 5000)
    print(f"tracks {tracks}, height {height}")
    assert tracks["a"] != tracks["b"] and tracks["a"] == tracks["c"]
    tracks, _ = route.pack(spans, 700, {}, 2000)
    assert tracks["a"] == tracks["b"] == tracks["c"]
