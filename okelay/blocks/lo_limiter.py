"""LO limiter"""

import argparse
import os
import sys
from dataclasses import dataclass

from ..primitives import cascode_mirror, diff_pair
from ..tech import pcells
from . import lo_limiter_sizing as sizing

PORTS = ["LOP", "LON", "LOP_D", "LON_D", "VDD", "VSS"]

# Devices of each stage, by subcircuit name suffix and by instance prefix in
# the limiter, for Monte Carlo runs that draw mismatch in one stage at a time
GROUPS = {
    "input": (("_pair1", "_pair2", "_pair3"), ("XRL", "XCC1", "XCC2", "XRC1", "XRC2")),
    "converter": (("_converter", "_converter_load"), ("XCC3", "XRC3", "XCCI", "XRCI")),
    "inverters": ((), ("XN1", "XP1", "XNL", "XPL", "XNR", "XPR")),
    "buffers": ((), ("XN2", "XP2", "XN3", "XP3", "XNO", "XPO")),
    "bias": (("_tail",), ("XRR", "XRD", "XRI")),
}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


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
    reference_length_um: float = 30.0
    divider_um: tuple = sizing.DIVIDER_UM
    input_bias_um: float = 40.0
    stage_coupling: Coupling = Coupling(sizing.COUPLING_SIDE_UM, sizing.COUPLING_RESISTOR_UM)
    converter_nmos_um: float = sizing.CONVERTER_W_UM
    converter_pmos_um: float = sizing.CONVERTER_W_UM
    converter_length_um: float = sizing.CONVERTER_L_UM
    inverter_coupling: Coupling = Coupling(5.0, 40.0)
    replica: Inverter = Inverter(0.5, 1.5)
    first: Inverter = Inverter(1.0, 3.0)
    latch: Inverter = Inverter(0.3, 0.9)
    second: Inverter = Inverter(2.0, 6.0)
    third: Inverter = Inverter(5.0, 12.0)
    output_latch: Inverter = Inverter(2.0, 6.0)
    tail_width_um: float = 10.0
    tail_length_um: float = 1.0

    def pair(self, stage):
        """A stage's pair as the diff_pair primitive, 1 um fingers."""
        width = round(stage.width_um * 1000)
        return diff_pair.DiffPairParams(width=width, length=round(stage.length_um * 1000), fingers=width // 1000)

    def converter(self, kind):
        """The converter's NMOS pair or its PMOS mirror load, 1 um fingers."""
        width = round((self.converter_nmos_um if kind == "nmos" else self.converter_pmos_um) * 1000)
        return diff_pair.DiffPairParams(width=width, length=round(self.converter_length_um * 1000),
                                        fingers=width // 1000, kind=kind)

    def tail(self):
        """Every tail: 50 uA in, 150 uA out, one device per unit for the headroom under a pair."""
        return cascode_mirror.CascodeMirrorParams(
            width=round(self.tail_width_um * 1000), length=round(self.tail_length_um * 1000), cascode=False)


DEFAULT = LimiterParams()


def _mos(name, drain, gate, source, body, kind, width_um, length_um=0.13, fingers=1):
    params = {"w": pcells.um(width_um * 1000), "l": pcells.um(length_um * 1000), "ng": fingers}
    pcells.check_mos(params)
    return f"{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={params['w']} l={params['l']} ng={fingers}"


def _rppd(name, plus, minus, width_um, length_um):
    params = {"w": pcells.um(width_um * 1000), "l": pcells.um(length_um * 1000), "b": 0}
    pcells.check_resistor(params)
    return f"{name} {plus} {minus} VSS rppd w={params['w']} l={params['l']} b=0"


def _cmim(name, top, bottom, side_um):
    side = pcells.um(side_um * 1000)
    return f"{name} {top} {bottom} cap_cmim w={side} l={side}"


def _inverter(name, a, y, size):
    return [_mos(f"XN{name}", y, a, "VSS", "VSS", "nmos", size.nmos_um),
            _mos(f"XP{name}", y, a, "VDD", "VDD", "pmos", size.pmos_um)]


def _coupling(name, source, target, bias, coupling):
    return [_cmim(f"XCC{name}", source, target, coupling.cap_side_um),
            _rppd(f"XRC{name}", target, bias, 0.5, coupling.resistor_um)]


def subcells(name, params=DEFAULT):
    """Names and parameters of the primitive cells that the limiter holds."""
    cells = {f"{name}_pair{index}": (diff_pair, params.pair(stage))
             for index, stage in enumerate(params.stages, start=1)}
    cells[f"{name}_converter"] = (diff_pair, params.converter("nmos"))
    cells[f"{name}_converter_load"] = (diff_pair, params.converter("pmos"))
    cells[f"{name}_tail"] = (cascode_mirror, params.tail())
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


def netlist(name, params=DEFAULT):
    """SPICE of the limiter and its primitive cells, from the same parameters as its layout will be."""
    text = [module.netlist(cell, cell_params) for cell, (module, cell_params) in subcells(name, params).items()]
    tail = f"{name}_tail"
    lines = [f"* {name}: generated by okelay.blocks.lo_limiter", f".subckt {name} {' '.join(PORTS)}"]

    # Set the common mode of the gain stages' inputs, and a lower one for the
    # converters, whose mirror loads leave their pairs less headroom
    lines += [_rppd("XRD1", "VDD", "vcm", 0.5, params.divider_um[0]),
              _rppd("XRD2", "vcm", "vcc", 0.5, params.divider_um[1]),
              _rppd("XRD3", "vcc", "VSS", 0.5, params.divider_um[2]),
              _rppd("XRIP", "LOP", "vcm", 0.5, params.input_bias_um),
              _rppd("XRIN", "LON", "vcm", 0.5, params.input_bias_um)]

    # Reference every tail from the supply through a resistor
    for index in range(1, len(params.stages) + 3):
        lines += [_rppd(f"XRR{index}", "VDD", f"ref{index}", 0.5, params.reference_length_um),
                  f"XT{index} ref{index} tail{index} VSS {tail}"]

    # Chain the resistively loaded stages, each coupled to the next through a
    # capacitor, so that no stage passes its DC offset on
    inputs = ("LOP", "LON")
    for index, stage in enumerate(params.stages, start=1):
        outputs = (f"s{index}p", f"s{index}n")
        lines += [_rppd(f"XRL{index}P", "VDD", outputs[1], 1.0, params.load_length_um),
                  _rppd(f"XRL{index}N", "VDD", outputs[0], 1.0, params.load_length_um),
                  f"XS{index} {outputs[1]} {outputs[0]} {inputs[0]} {inputs[1]} tail{index} VSS {name}_pair{index}"]
        inputs = (f"g{index + 1}p", f"g{index + 1}n")
        bias = "vcm" if index < len(params.stages) else "vcc"
        lines += _coupling(f"{index}P", outputs[0], inputs[0], bias, params.stage_coupling)
        lines += _coupling(f"{index}N", outputs[1], inputs[1], bias, params.stage_coupling)

    # Convert to CMOS in two mirror-loaded pairs with swapped inputs
    for side, (positive, negative), index in (("p", inputs, 4), ("n", inputs[::-1], 5)):
        lines += [f"XC{side} m{side} c{side} {positive} {negative} tail{index} VSS {name}_converter",
                  f"XL{side} m{side} c{side} m{side} m{side} VDD VDD {name}_converter_load"]

    # Couple the converters into inverters held at their switching threshold by
    # a smaller replica, so that without LO the chain rests where it decides
    lines += _inverter("R", "vm", "vm", params.replica)
    lines += _coupling("IP", "cp", "ip", "vm", params.inverter_coupling)
    lines += _coupling("IN", "cn", "in", "vm", params.inverter_coupling)

    # Square up and hold the phases complementary
    lines += _inverter("1P", "ip", "bp", params.first) + _inverter("1N", "in", "bn", params.first)
    lines += _inverter("LP", "bp", "bn", params.latch) + _inverter("LN", "bn", "bp", params.latch)
    lines += _inverter("2P", "bp", "dp", params.second) + _inverter("2N", "bn", "dn", params.second)
    lines += _inverter("3P", "dp", "LON_D", params.third) + _inverter("3N", "dn", "LOP_D", params.third)
    lines += _inverter("OP", "LOP_D", "LON_D", params.output_latch) + _inverter("ON", "LON_D", "LOP_D", params.output_latch)
    lines.append(".ends")
    return "\n".join(text) + "\n".join(lines) + "\n"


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
