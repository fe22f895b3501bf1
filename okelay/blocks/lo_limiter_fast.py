"""Second LO limiter"""

import argparse
import os
import sys
from dataclasses import dataclass, fields

from ..layout.grid import LayoutError
from ..primitives import checks, cmim_array
from ..tech import pcells

PORTS = ["LOP", "LON", "LOP_D", "LON_D", "VDD", "VSS"]
STAGES = 3
PHASES = ("p", "n")
DRIVEN = {"p": "LOP_D", "n": "LON_D"}

# Pair units along the row, common centroid
PAIR_ORDER = "ABBA"

# Devices of each group of stages, by instance prefix, for Monte Carlo runs
# that draw mismatch in one group at a time
GROUPS = {
    "input": ("XS1", "XRB", "XRL1"),
    "gain": ("XS2", "XS3", "XRL2", "XRL3", "XCC", "XRC"),
    "inverters": ("XCI", "XRF", "XNA", "XPA"),
    "decision": ("XND", "XPD", "XNL", "XPL", "XNR"),
    "drivers": ("XNE", "XPE", "XNO", "XPO", "XDN", "XDP"),
    "bias": ("XT", "XMREF", "XRREF", "XRV"),
}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# Gates of the tails and their reference must be this long or longer
BIAS_LENGTH_MIN = 500

# Longest rppd body in the layout's rows; a longer resistor is drawn as equal
# segments in series
SEGMENT_MAX = 20000


@dataclass(frozen=True)
class Mos:
    """One MOS in nm: total width, fingers and gate length."""

    width: int
    fingers: int = 1
    length: int = 130

    def __post_init__(self):
        checks.integer("fingers", self.fingers)
        checks.length("width", self.width)
        checks.length("length", self.length, checks.GATE_PITCH, checks.GATE_REASON)
        if self.fingers < 1:
            raise LayoutError(f"fingers = {self.fingers}: a MOS needs at least one finger")
        checks.finger("width", self.width, "fingers", self.fingers)
        pcells.check_mos(self.kit())

    def kit(self):
        return {"w": pcells.um(self.width), "l": pcells.um(self.length), "ng": self.fingers}

    def line(self, name, drain, gate, source, body, model):
        size = self.kit()
        return f"{name} {drain} {gate} {source} {body} {model} w={size['w']} l={size['l']} ng={self.fingers}"


@dataclass(frozen=True)
class Inverter:
    nmos: Mos
    pmos: Mos


@dataclass(frozen=True)
class Rppd:
    """One rppd body in nm, drawn straight (b = 0)."""

    width: int
    length: int

    def __post_init__(self):
        checks.length("width", self.width)
        checks.length("length", self.length)
        pcells.check_resistor(self.kit())

    def kit(self):
        return {"w": pcells.um(self.width), "l": pcells.um(self.length), "b": 0}

    def segments(self):
        """Equal series segments of at most SEGMENT_MAX, each on the 5 nm grid."""
        count = -(-self.length // SEGMENT_MAX)
        while self.length % count or (self.length // count) % 5:
            count += 1
            if self.length // count < 500:
                raise LayoutError(f"rppd length = {self.length} nm splits into no segments on the 5 nm grid")
        return count, self.length // count

    def line(self, name, a, b):
        """One or more SPICE lines; segment k of a split body is {name}_k, joined through {name}_k nets."""
        count, length = self.segments()
        size = f"w={pcells.um(self.width)} l={pcells.um(length)} b=0"
        if count == 1:
            return f"{name} {a} {b} VSS rppd {size}"
        middle = [f"{name[1:].lower()}_{k}" for k in range(1, count)]
        ends = [a] + middle + [b]
        return "\n".join(f"{name}_{k} {ends[k - 1]} {ends[k]} VSS rppd {size}" for k in range(1, count + 1))


@dataclass(frozen=True)
class FastLimiterParams:
    """Device sizes of the second limiter, in nm."""

    pair: Mos = Mos(4000)                        # one unit, PAIR_ORDER gives two a side
    load: Rppd = Rppd(1000, 12000)
    tail: Mos = Mos(20000, 1, 1000)              # one unit, three a stage
    tail_units: int = 3
    reference: Mos = Mos(10000, 1, 1000)
    reference_resistor: Rppd = Rppd(500, 40000)
    divider_top: Rppd = Rppd(500, 8000)           # VDD to vcm
    divider_bottom: Rppd = Rppd(500, 52000)       # vcm to VSS
    bias: Rppd = Rppd(500, 20000)                 # every input and coupling to vcm
    coupling_side: int = 8000                     # cap_cmim between the gain stages
    inverter_coupling_side: int = 11000           # cap_cmim into the self-biased inverters
    feedback: Rppd = Rppd(500, 40000)
    self_biased: Inverter = Inverter(Mos(3000), Mos(6000, 2))
    decision: Inverter = Inverter(Mos(2000), Mos(4000, 2))
    latch: Inverter = Inverter(Mos(1500), Mos(3000))
    rest: Mos = Mos(500)                          # each of two in series
    predriver: Inverter = Inverter(Mos(4000), Mos(8000, 2))
    driver: Inverter = Inverter(Mos(8000, 2), Mos(13000, 4))
    driver_dummy: Inverter = Inverter(Mos(1000), Mos(3000))

    def __post_init__(self):
        checks.integer("tail_units", self.tail_units)
        if self.tail_units < 1:
            raise LayoutError(f"tail_units = {self.tail_units}: every stage needs a tail")
        for name in ("coupling_side", "inverter_coupling_side"):
            side = checks.length(name, getattr(self, name))
            cmim_array.CapArrayParams(width=side, length=side)
        for name in ("tail", "reference"):
            if getattr(self, name).length < BIAS_LENGTH_MIN:
                raise LayoutError(f"{name} length = {getattr(self, name).length} nm is under "
                                  f"{BIAS_LENGTH_MIN} nm, the shortest gate that bias devices may have here")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type in (Mos, Rppd, Inverter) and not isinstance(value, item.type):
                raise checks.ParameterTypeError(f"{item.name} = {value!r} is not a {item.type.__name__}")


DEFAULT = FastLimiterParams()


def _stage_lines(params, index, inputs):
    """One resistively loaded pair with its tail, loads and the coupling to what follows."""
    positive, negative = f"s{index}p", f"s{index}n"
    tail = f"t{index}"
    lines = [params.tail.line(f"XT{index}_{unit}", tail, "ref", "VSS", "VSS", "sg13_lv_nmos")
             for unit in range(params.tail_units)]

    # Side A takes the positive input and drains the negative output
    ends = {"A": (negative, inputs[0]), "B": (positive, inputs[1])}
    for position, side in enumerate(PAIR_ORDER):
        drain, gate = ends[side]
        lines.append(params.pair.line(f"XS{index}{side}{position}", drain, gate, tail, "VSS", "sg13_lv_nmos"))
    lines += [params.pair.line(f"XS{index}D{end}", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos") for end in (0, 1)]
    lines += [params.load.line(f"XRL{index}P", "VDD", positive), params.load.line(f"XRL{index}N", "VDD", negative)]
    return lines, (positive, negative)


def _coupling_lines(prefix, side, sources, sinks):
    size = pcells.um(side)
    return [f"X{prefix}P {sources[0]} {sinks[0]} cap_cmim w={size} l={size}",
            f"X{prefix}N {sources[1]} {sinks[1]} cap_cmim w={size} l={size}"]


def _inverter_lines(prefix, inverter, input_net, output):
    return [inverter.nmos.line(f"XN{prefix}", output, input_net, "VSS", "VSS", "sg13_lv_nmos"),
            inverter.pmos.line(f"XP{prefix}", output, input_net, "VDD", "VDD", "sg13_lv_pmos")]


def device_lines(params=DEFAULT):
    """Every device of the limiter, as SPICE lines on the limiter's nets."""
    lines = []

    # Bias: tail reference, common mode of every pair input
    lines.append(params.reference_resistor.line("XRREF", "VDD", "ref"))
    lines.append(params.reference.line("XMREF", "ref", "ref", "VSS", "VSS", "sg13_lv_nmos"))
    lines.append(params.divider_top.line("XRV1", "VDD", "vcm"))
    lines.append(params.divider_bottom.line("XRV2", "vcm", "VSS"))
    lines += [params.tail.line(f"XTD{end}", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos") for end in (0, 1)]

    # Gain stages, each coupled into the next
    inputs = ("LOP", "LON")
    lines += [params.bias.line("XRBP", "vcm", "LOP"), params.bias.line("XRBN", "vcm", "LON")]
    for index in range(1, STAGES + 1):
        stage, outputs = _stage_lines(params, index, inputs)
        lines += stage
        if index < STAGES:
            inputs = (f"g{index + 1}p", f"g{index + 1}n")
            lines += _coupling_lines(f"CC{index}", params.coupling_side, outputs, inputs)
            lines += [params.bias.line(f"XRC{index}P", "vcm", inputs[0]),
                      params.bias.line(f"XRC{index}N", "vcm", inputs[1])]
    lines += _coupling_lines("CI", params.inverter_coupling_side, outputs, ("ip", "in"))

    # Each phase: self-biased inverter, decision, pre-driver, driver
    for phase in PHASES:
        first, middle, decided, buffered = (f"{net}{phase}" for net in ("i", "a", "d", "e"))
        lines.append(params.feedback.line(f"XRF{phase.upper()}", middle, first))
        lines += _inverter_lines(f"A{phase.upper()}", params.self_biased, first, middle)
        lines += _inverter_lines(f"D{phase.upper()}", params.decision, middle, decided)
        lines += _inverter_lines(f"E{phase.upper()}", params.predriver, decided, buffered)
        lines += _inverter_lines(f"O{phase.upper()}", params.driver, buffered, DRIVEN[phase])

    # Latch between the decisions
    lines += _inverter_lines("LP", params.latch, "dp", "dn")
    lines += _inverter_lines("LN", params.latch, "dn", "dp")

    # Tilt the latch toward a low dp while both phases sit near mid-rail
    lines.append(params.rest.line("XNR1", "dp", "ap", "xr", "VSS", "sg13_lv_nmos"))
    lines.append(params.rest.line("XNR2", "xr", "an", "VSS", "VSS", "sg13_lv_nmos"))

    # End dummies of the driver row
    for end in (0, 1):
        lines.append(params.driver_dummy.nmos.line(f"XDN{end}", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos"))
        lines.append(params.driver_dummy.pmos.line(f"XDP{end}", "VDD", "VDD", "VDD", "VDD", "sg13_lv_pmos"))
    return [line for entry in lines for line in entry.split("\n")]


def netlist(name, params=DEFAULT):
    """SPICE of the limiter as one subcircuit of kit devices."""
    lines = [f"* {name}: generated by okelay.blocks.lo_limiter_fast", f".subckt {name} {' '.join(PORTS)}"]
    lines += device_lines(params)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def nets(params=DEFAULT):
    """Every net of the limiter that is not a port, in the order the netlist first names it."""
    found = []
    for line in device_lines(params):
        words = line.split()
        terminals = words[1:3] if words[0].startswith(("XR", "XC")) else words[1:5]
        for net in terminals:
            if net not in PORTS and net not in found:
                found.append(net)
    return found


def fingers(params=DEFAULT):
    """MOS fingers of the limiter, dummies included."""
    total = 0
    for line in device_lines(params):
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            total += int(next(word for word in words if word.startswith("ng=")).split("=")[1])
    return total


def mismatch_only(text, name, group):
    """The limiter's netlist with mismatch switched off in every device outside one group of stages."""
    if group not in GROUPS:
        raise ValueError(f"no stage group {group!r}; the groups are {', '.join(GROUPS)}")
    prefixes = GROUPS[group]
    lines, inside, kept = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper().startswith("X") and any(device in words for device in DEVICES):
            if words[0].upper().startswith(prefixes):
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    if not kept:
        raise ValueError(f"stage group {group!r} holds no device of {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the limiter's netlist with mismatch in one group of stages only")
    parser.add_argument("folder", help="one subfolder per group is written here")
    parser.add_argument("--name", default="lo_limiter_fast")
    args = parser.parse_args(argv)
    text = netlist(args.name)
    for group in GROUPS:
        folder = os.path.join(args.folder, group)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{args.name}.spice")
        with open(path + ".partial", "w") as handle:
            handle.write(mismatch_only(text, args.name, group))
        os.replace(path + ".partial", path)
        print(f"{args.name}: {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
