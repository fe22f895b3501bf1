"""LO limiter"""

import argparse
import os
import sys
from dataclasses import dataclass

from ..layout import route
from ..layout.grid import Cell, LayoutError
from ..rules.needs import Needs
from ..primitives import cascode_mirror, diff_pair, rppd_array
from . import lo_limiter_drivers as drivers
from . import lo_limiter_parts as parts
from . import lo_limiter_sizing as sizing

PORTS = ["LOP", "LON", "LOP_D", "LON_D", "VDD", "VSS"]

# Devices of each stage, by subcircuit name suffix and by instance prefix in
# the limiter, for Monte Carlo runs that draw mismatch in one stage at a time
GROUPS = {
    "input": (("_pair1", "_pair2", "_pair3", "_loads", "_input_bias", "_coupling"), ("XCC1", "XCC2")),
    "converter": (("_converter", "_converter_load", "_converter_coupling"), ("XCC3",)),
    "inverters": (("_inverter_coupling",), ("XCCI", "XN1", "XP1", "XNL", "XPL", "XNR", "XPR")),
    "buffers": ((), ("XN2", "XP2", "XN3", "XP3", "XNO", "XPO", "XDN", "XDP")),
    "bias": (("_tail", "_references"), ("XRD",)),
}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# Units of the bias divider, VDD to vcm to vcc to VSS
DIVIDER_UNITS = (5, 2, 13)
REFERENCE_UNITS = 2

@dataclass(frozen=True)
class Inverter:
    nmos_um: float
    pmos_um: float


@dataclass(frozen=True)
class Coupling:
    """A series cap_cmim of side x side um and an rppd bias resistor of 0.5 um by length um."""

    cap_side_um: float
    resistor_um: float


@dataclass(frozen=True)
class LimiterParams:
    """Device sizes of the limiter; lengths in um, 0.13 um unless given."""

    stages: tuple = sizing.STAGES
    load_length_um: float = 15.4
    reference_length_um: float = 22.5
    divider_um: tuple = sizing.DIVIDER_UM
    input_bias_um: float = sizing.COUPLING_RESISTOR_UM
    stage_coupling: Coupling = Coupling(sizing.COUPLING_SIDE_UM, sizing.COUPLING_RESISTOR_UM)
    converter_nmos_um: float = sizing.CONVERTER_W_UM
    converter_pmos_um: float = sizing.CONVERTER_W_UM
    converter_length_um: float = sizing.CONVERTER_L_UM
    inverter_coupling: Coupling = Coupling(7.5, sizing.COUPLING_RESISTOR_UM)
    replica: Inverter = Inverter(0.6, 1.8)
    first: Inverter = Inverter(2.0, 6.0)
    latch: Inverter = Inverter(0.3, 0.9)
    second: Inverter = Inverter(2.0, 6.0)
    third: Inverter = Inverter(5.0, 12.0)
    output_latch: Inverter = Inverter(2.0, 6.0)
    tail_width_um: float = 10.0
    tail_length_um: float = 1.0

    def pair(self, stage):
        """A stage's pair as the diff_pair primitive, two fingers a unit."""
        width = round(stage.width_um * 1000)
        return diff_pair.DiffPairParams(width=width, length=round(stage.length_um * 1000), fingers=FINGERS)

    def converter(self, kind):
        """The converter's NMOS pair or its PMOS mirror load, two fingers a unit."""
        width = round((self.converter_nmos_um if kind == "nmos" else self.converter_pmos_um) * 1000)
        return diff_pair.DiffPairParams(width=width, length=round(self.converter_length_um * 1000),
                                        fingers=FINGERS, kind=kind)

    def tail(self):
        """Every tail: 67 uA in, 200 uA out, one device per unit for the headroom under a pair."""
        return cascode_mirror.CascodeMirrorParams(
            width=round(self.tail_width_um * 1000), length=round(self.tail_length_um * 1000), cascode=False,
            ratio=sizing.TAIL_RATIO)

    def loads(self):
        """One stage's two load resistors."""
        return rppd_array.ResistorArrayParams(units=2, width=1000, length=round(self.load_length_um * 1000))

    def coupling(self, length_um=None):
        """The two bias resistors of one coupling, or of the input pins."""
        length = self.stage_coupling.resistor_um if length_um is None else length_um
        return rppd_array.ResistorArrayParams(units=2, width=500, length=round(length * 1000))

    def references(self):
        """The reference of every tail at once: two units in parallel feed all the tails' inputs.

        Each unit is the single tail's reference resistor divided by half the tail count."""
        tails = len(self.stages) + 2
        length = round(self.reference_length_um * 1000 * REFERENCE_UNITS / tails)
        return rppd_array.ResistorArrayParams(units=REFERENCE_UNITS, width=500, length=length)

    def divider_unit_nm(self):
        units = sum(DIVIDER_UNITS)
        length = round(sum(self.divider_um) * 1000 / units)
        for share, count in zip(self.divider_um, DIVIDER_UNITS):
            if round(share * 1000) != count * length:
                raise LayoutError(f"the divider's {share:g} um is not {count} units of {length / 1e3:g} um")
        return length

    def divider_taps(self):
        top, middle, _ = DIVIDER_UNITS
        return {"vcm": top, "vcc": top + middle}

    def required_dummies(self):
        """Dummies of the limiter's own cells, as CELL/INSTANCE with the cell named as connections() names it.

        The primitive cells list their own."""
        units = sum(DIVIDER_UNITS)
        return ([f"drivers/{name}" for name in drivers.required_dummies()]
                + [f"divider/R{column}" for column in (0, units + 1)])


DEFAULT = LimiterParams()
FINGERS = 2 * diff_pair.UNITS


def subcells(name, params=DEFAULT):
    """Names and parameters of the primitive cells that the limiter holds."""
    cells = {f"{name}_pair{index}": (diff_pair, params.pair(stage))
             for index, stage in enumerate(params.stages, start=1)}
    cells[f"{name}_converter"] = (diff_pair, params.converter("nmos"))
    cells[f"{name}_converter_load"] = (diff_pair, params.converter("pmos"))
    cells[f"{name}_tail"] = (cascode_mirror, params.tail())
    cells[f"{name}_loads"] = (rppd_array, params.loads())
    cells[f"{name}_input_bias"] = (rppd_array, params.coupling(params.input_bias_um))
    cells[f"{name}_coupling"] = (rppd_array, params.coupling())
    cells[f"{name}_converter_coupling"] = (rppd_array, params.coupling())
    cells[f"{name}_inverter_coupling"] = (rppd_array, params.coupling(params.inverter_coupling.resistor_um))
    cells[f"{name}_references"] = (rppd_array, params.references())
    return cells


def mismatch_only(text, name, group):
    """The limiter's netlist with mismatch switched off in every device outside one group of stages."""
    if group not in GROUPS:
        raise ValueError(f"no stage group {group!r}; the groups are {', '.join(GROUPS)}")
    cells, prefixes = GROUPS[group]
    inside = {f"{name}{suffix}" for suffix in cells}
    lines, current, kept = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and words[0].upper().startswith("X") and any(device in words for device in DEVICES):
            own = current in inside or (current == name and words[0].upper().startswith(prefixes))
            if own:
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    if not kept:
        raise ValueError(f"stage group {group!r} holds no device of {name}")
    return "\n".join(lines) + "\n"


def connections(name, params=DEFAULT):
    """Every instance of the limiter: its cell, and the limiter's net on each of its ports.

    Each matched pair of resistors is one array of two units, and the unit
    whose signal is on top of the array comes first."""
    stages = len(params.stages)
    items = [("XRB", f"{name}_input_bias", _array_nets(["vcm", "vcm"], ["LOP", "LON"]))]

    # Chain the resistively loaded stages through coupling capacitors
    inputs = ("LOP", "LON")
    for index in range(1, stages + 1):
        outputs = (f"s{index}p", f"s{index}n")
        items.append((f"XS{index}", f"{name}_pair{index}",
                      {"DA": outputs[1], "DB": outputs[0], "GA": inputs[0], "GB": inputs[1],
                       "S": f"tail{index}", "VSS": "VSS"}))
        items.append((f"XRL{index}", f"{name}_loads", _array_nets([outputs[1], outputs[0]], ["VDD", "VDD"])))
        inputs = (f"g{index + 1}p", f"g{index + 1}n")
        items.append((f"XCC{index}", ("caps", params.stage_coupling.cap_side_um),
                      {"TP": outputs[0], "BP": inputs[0], "TN": outputs[1], "BN": inputs[1]}))
        if index < stages:
            items.append((f"XRC{index}", f"{name}_coupling", _array_nets(["vcm", "vcm"], list(inputs))))
        else:
            items.append(("XRK", f"{name}_converter_coupling", _array_nets(list(inputs), ["vcc", "vcc"])))

    # Convert to CMOS in two mirror-loaded pairs with swapped inputs
    for side, (positive, negative), index in (("p", inputs, stages + 1), ("n", inputs[::-1], stages + 2)):
        items.append((f"XC{side}", f"{name}_converter",
                      {"DA": f"m{side}", "DB": f"c{side}", "GA": positive, "GB": negative,
                       "S": f"tail{index}", "VSS": "VSS"}))
        items.append((f"XL{side}", f"{name}_converter_load",
                      {"DA": f"m{side}", "DB": f"c{side}", "GA": f"m{side}", "GB": f"m{side}",
                       "S": "VDD", "VDD": "VDD"}))
    items.append(("XCCI", ("caps", params.inverter_coupling.cap_side_um),
                  {"TP": "cp", "BP": "ip", "TN": "cn", "BN": "in"}))
    items.append(("XRCI", f"{name}_inverter_coupling", _array_nets(["vm", "vm"], ["ip", "in"])))

    # Feed every tail's input from one reference
    for index in range(1, stages + 3):
        items.append((f"XT{index}", f"{name}_tail", {"IIN": "ref", "IOUT": f"tail{index}", "VSS": "VSS"}))
    items.append(("XRR", f"{name}_references", _array_nets(["VDD"] * REFERENCE_UNITS, ["ref"] * REFERENCE_UNITS)))
    items.append(("XRD", "divider", {"VDD": "VDD", "vcm": "vcm", "vcc": "vcc", "VSS": "VSS"}))
    items.append(("XD", "drivers", {net: net for net in ("ip", "in", "vm", "LOP_D", "LON_D", "VDD", "VSS")}))
    return items


def _array_nets(tops, bottoms):
    nets = {"VSS": "VSS"}
    for number, (top, bottom) in enumerate(zip(tops, bottoms), start=1):
        nets[f"A{number}"] = top
        nets[f"B{number}"] = bottom
    return nets


def needs(name, params=DEFAULT):
    """What the layout rule check asks of the limiter and its cells."""
    found = {name: Needs()}
    for cell, (module, cell_params) in subcells(name, params).items():
        found.update(module.needs(cell, cell_params))
    own = {}
    for listed in params.required_dummies():
        cell, instance = listed.split("/")
        own.setdefault(f"{name}_{cell}", []).append(instance)
    found[f"{name}_divider"] = Needs(own.pop(f"{name}_divider"), "ptap")
    found[f"{name}_drivers"] = Needs(own.pop(f"{name}_drivers"))
    if own:
        raise LayoutError(f"the limiter lists dummies in cells it does not draw: {sorted(own)}")
    return found


def netlist(name, params=DEFAULT):
    """SPICE of the limiter and its primitive cells, from the same parameters as its layout."""
    cells = subcells(name, params)
    text = [module.netlist(cell, cell_params) for cell, (module, cell_params) in cells.items()]
    lines = [f"* {name}: generated by okelay.blocks.lo_limiter", f".subckt {name} {' '.join(PORTS)}"]
    for instance, cell, nets in connections(name, params):
        if isinstance(cell, tuple):
            side = round(cell[1] * 1000)
            lines += parts.cap_pair_netlist(instance[1:], side, nets)
        elif cell == "divider":
            lines += parts.divider_netlist("RD", sum(DIVIDER_UNITS), params.divider_taps(), params.divider_unit_nm())
        elif cell == "drivers":
            lines += drivers.netlist_lines(params)
        else:
            module, cell_params = cells[cell]
            ports = module.ports(cell_params) if hasattr(module, "ports") else module.PORTS
            lines.append(f"{instance} {' '.join(nets[port] for port in ports)} {cell}")
    lines.append(".ends")
    return "\n".join(text) + "\n".join(lines) + "\n"


# Floorplan, bottom row first. Each stage's loads sit beside its pair and its
# coupling right above, so that every signal net stays within one channel.
FLOORPLAN = (
    ("XT4", "XT5", "XRD"),
    ("XT1", "XT2", "XT3"),
    ("XRL1", "XS1", "XRL2", "XS2", "XRL3", "XS3"),
    ("XCC1", "XRB", "XRC1", "XCC2", "XRC2", "XCC3", "XRK"),
    ("XLp", "XCp", "XCn", "XLn"),
    ("XD", "XCCI", "XRCI", "XRR"),
)
CAP_PINS = {"XCC1": ("below", "below"), "XCC2": ("below", "below"), "XCC3": ("below", "above"),
            "XCCI": ("below", "below")}
CELL_GAP = 1000
WELL_GAP = 2000       # beside a PMOS pair, whose ntap ring lies on nBuLay (NBL.b)
CHANNEL_MARGIN = 500
TRACK_SPACE = 300
TRACK = 400
SUPPLY_TRACK = 800
SUPPLIES = ("VDD", "VSS")
SPINE_GAP = 1200
SPINE = 600
SUPPLY_SPINE = 1500


def _cells(name, params):
    """Layout of every kind of cell that the limiter places, by the name connections() gives it."""
    made = {cell: module.layout(cell, cell_params) for cell, (module, cell_params) in subcells(name, params).items()}
    made["divider"] = parts.divider(f"{name}_divider", sum(DIVIDER_UNITS), params.divider_taps(),
                                    params.divider_unit_nm())
    made["drivers"] = drivers.layout(f"{name}_drivers", params)
    return made


def _directions(instance, cell, port):
    """Channels a pin may use: below its row, above it, or either."""
    if instance in CAP_PINS:
        top, bottom = CAP_PINS[instance]
        return {"below"} if (top if port.startswith("T") else bottom) == "below" else {"above"}
    if cell == "drivers":
        return {"above"} if port in ("LOP_D", "LON_D") else {"below"}
    if cell.endswith(("_loads", "_coupling", "_input_bias", "_references")):
        if port.startswith("A"):
            return {"above"}
        if port.startswith("B"):
            return {"below"}
    return {"below", "above"}


def layout(name, params=DEFAULT):
    """Place the limiter's cells in rows and route every net in the channels between them."""
    top = Cell(name)
    router = route.Router(top)
    made = _cells(name, params)
    items = {}
    for instance, kind, nets in connections(name, params):
        if isinstance(kind, tuple):
            top_side, bottom_side = CAP_PINS[instance]
            cap = parts.cap_pair(f"{name}_{instance.lower()}", round(kind[1] * 1000), top_side, bottom_side)
            items[instance] = (cap, "caps", nets)
        else:
            items[instance] = (made[kind], kind, nets)

    # Place the rows left to right, each cell on the row's floor
    placements, rows = {}, []
    for row in FLOORPLAN:
        x, height = 0, 0
        for instance in row:
            cell = items[instance][0]
            (bx0, by0), (bx1, by1) = cell.bbox()
            placements[instance] = (x - bx0, -by0)
            x += bx1 - bx0 + (WELL_GAP if items[instance][1] == f"{name}_converter_load" else CELL_GAP)
            height = max(height, by1 - by0)
        rows.append((row, height))

    # Choose every pin's channel; a net that no one channel serves runs on the spine
    pins = {}
    for number, (members, height) in enumerate(rows):
        for instance in members:
            cell, kind, nets = items[instance]
            for port, net in nets.items():
                directions = _directions(instance, kind, port)
                metal, box = route.Placed(cell, (0, 0), {}).access(port)
                channels = {number - 1 if direction == "below" else number for direction in directions}
                inner = channels & set(range(len(FLOORPLAN) - 1))
                channels = inner or channels
                middle = (box[0][1] + box[1][1]) / 2 + placements[instance][1]
                nearest = min(channels, key=lambda channel: abs(middle - (height if channel == number else 0)))
                pins.setdefault(net, []).append((instance, port, metal, box, number, channels, nearest))
    channel_of, spine = {}, []
    for net, members in pins.items():
        common = set.intersection(*(set(member[5]) for member in members))
        if common:
            votes = [member[6] for member in members if member[6] in common]
            channel_of[net] = {member[:2]: max(common, key=lambda c: (votes.count(c), -c)) for member in members}
        else:
            channel_of[net] = {member[:2]: member[6] for member in members}
            spine.append(net)
    for net in SUPPLIES:
        if net not in spine:
            spine.append(net)

    # Give every spine net its column right of the rows
    right = max(placements[instance][0] + items[instance][0].bbox()[1][0] for members, _ in rows for instance in members)
    spine_x, x = {}, right + SPINE_GAP
    for net in sorted(spine, key=lambda net: (net not in SUPPLIES, net)):
        width = SUPPLY_SPINE if net in SUPPLIES else SPINE
        spine_x[net] = (x, x + width)
        x += width + SPINE_GAP // 2

    # Pack every channel's tracks
    channels = sorted({channel for net in channel_of.values() for channel in net.values()})
    spans = {channel: {} for channel in channels}
    for net, members in pins.items():
        for instance, port, metal, box, number, _, _ in members:
            channel = channel_of[net][(instance, port)]
            left, right_edge = box[0][0] + placements[instance][0], box[1][0] + placements[instance][0]
            if net in spine_x:
                right_edge = spine_x[net][1]
            old = spans[channel].get(net, (left, right_edge))
            spans[channel][net] = (min(old[0], left), max(old[1], right_edge))
    widths = {net: SUPPLY_TRACK if net in SUPPLIES else TRACK for net in pins}
    tracks, heights = {}, {}
    for channel in channels:
        packed, end = route.pack(spans[channel], TRACK + TRACK_SPACE, widths, route.JOG + CELL_GAP)
        tracks[channel] = packed
        heights[channel] = end + 2 * CHANNEL_MARGIN

    # Stack rows and channels bottom up
    y = heights.get(-1, 0)
    row_y = []
    for number, (members, height) in enumerate(rows):
        row_y.append(y)
        y += height + heights.get(number, 2 * CHANNEL_MARGIN)
    channel_y = {channel: (row_y[channel] + rows[channel][1] if channel >= 0 else 0) + CHANNEL_MARGIN
                 for channel in channels}

    # Place the cells
    for number, (members, _) in enumerate(rows):
        for instance in members:
            cell, _, nets = items[instance]
            x0, y0 = placements[instance]
            placements[instance] = (x0, y0 + row_y[number])
            router.add(cell, placements[instance], nets)

    # Draw the tracks, then a riser from every pin to its track
    drawn = {}
    every = sorted(((net,) + member for net, members in pins.items() for member in members),
                   key=lambda m: (m[4][1][0] - m[4][0][0], m[0], m[1], m[2]))
    for net, instance, port, metal, box, _, _, _ in every:
        channel = channel_of[net][(instance, port)]
        low, high = tracks[channel][net]
        target = (channel_y[channel] + low, channel_y[channel] + high)
        pin = route.moved(box, placements[instance])
        x = router.riser(net, metal, pin, target, width=SPINE)
        drawn.setdefault((channel, net), []).append(x)
    for (channel, net), xs in drawn.items():
        low, high = tracks[channel][net]
        band = (channel_y[channel] + low, channel_y[channel] + high)
        left = min(xs) - SPINE // 2
        right_edge = spine_x[net][1] if net in spine_x else max(xs) + SPINE // 2
        track = ((left, band[0]), (right_edge, band[1]))
        if not router.free("Metal4", track, net):
            raise LayoutError(f"the {net} track of {name} runs into another net's track")
        router.rect("Metal4", track, net)
        for x in xs:
            router.via("Via4", ((x - SPINE // 2, band[0]), (x + SPINE // 2, band[1])), net)
        if net in spine_x:
            router.via("Via4", ((spine_x[net][0], band[0]), (spine_x[net][1], band[1])), net)

    # Join each spine net's tracks
    for net, (x0, x1) in spine_x.items():
        bands = [channel_y[channel] + tracks[channel][net][index]
                 for channel in channels if net in tracks[channel] for index in (0, 1)]
        router.rect("Metal5", ((x0, min(bands)), (x1, max(bands))), net)

    # Label the ports
    for port in PORTS:
        if port in spine_x:
            x0, x1 = spine_x[port]
            bands = [channel_y[channel] + tracks[channel][port][0] for channel in channels if port in tracks[channel]]
            top.pin(port, "Metal5", ((x0, min(bands)), (x1, min(bands) + 1000)))
            continue
        (channel, xs), = [(channel, xs) for (channel, net), xs in drawn.items() if net == port]
        low, high = tracks[channel][port]
        x = min(xs) - SPINE // 2
        top.pin(port, "Metal4", ((x, channel_y[channel] + low), (x + 1000, channel_y[channel] + high)))
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the limiter's netlist with mismatch in one group of stages only")
    parser.add_argument("folder", help="one subfolder per group is written here")
    args = parser.parse_args(argv)
    text = netlist("lo_limiter")
    for group in GROUPS:
        folder = os.path.join(args.folder, group)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "lo_limiter.spice")
        with open(path + ".partial", "w") as handle:
            handle.write(mismatch_only(text, "lo_limiter", group))
        os.replace(path + ".partial", path)
        print(f"lo_limiter: {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
