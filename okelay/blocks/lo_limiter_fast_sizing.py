"""Second LO limiter sizing"""

import math
import re
import sys

from . import lo_limiter_fast as limiter
from . import switch_sizing

LO_HZ = 1e9
LO_AMPLITUDE_V = 0.05                 # each input pin, 100 mV peak differential
RPPD_SHEET_OHM = 260.0                # SG13G2 Open Source Process Specification, section 2.8 Rppd
CMIM_F_PER_UM2 = 1.5e-15              # same, section 2.12 MIM Capacitor, CMIMA
CMIM_F_PER_UM = 40e-18                # CMIMP
THERMAL_V = 0.02585
SLOPE = 1.3                           # subthreshold slope factor

# Estimates for a 0.13 um sg13_lv_nmos near 20 uA/um
INTRINSIC_GAIN = 5.0                  # gm ro
DRAIN_F_PER_UM = 1.0e-15              # junction and overlap at a drain
GATE_F_PER_UM = 0.5e-15               # gate input, overlaps and Miller share included

REFERENCE_VGS_V = 0.37                # the reference diode, 10 um by 1 um near 50 uA at tt
GATE_LOAD_F = 110e-15                 # the switch quad's gates on each drive net
TARGET_FF_HOT_A = 2.5e-3
LIMIT_A = 3.0e-3

# Wiring budget of every net that is not a port, in fF. Signal nets get the
# budget that the duty rows still meet at twice its value at ss_cold, the
# corner with least gain. Bias nets carry no signal and get more.
SIGNAL_BUDGET_FF = 10.0
BIAS_BUDGET_FF = {"ref": 50.0, "vcm": 50.0}
STACK_BUDGET_FF = {"xr": 5.0}
SEGMENT_BUDGET_FF = 50.0

CORNERS = (
    ("tt", "tt", 1.2, 27), ("tt_cold", "tt", 1.2, -40), ("tt_hot", "tt", 1.2, 125),
    ("ss_cold", "ss", 1.08, -40), ("ss_hot", "ss", 1.08, 125),
    ("ff_cold", "ff", 1.32, -40), ("ff_hot", "ff", 1.32, 125),
)

# Threshold shift of each process corner and with temperature, estimates
PROCESS_VT_V = {"tt": 0.0, "ss": 0.06, "ff": -0.06}
VT_PER_KELVIN = -1.0e-3


# Charge that the block draws above its mean supply current in one LO period,
# the limiter bench's switching_charge_fc at ff_cold, the largest of the seven
# corners on the extracted block of 078add2 (ff_hot gave 323 fC, tt 259 fC)
SWITCHING_CHARGE_C = 356e-15
DROOP = 0.10                          # of vdd, while the decoupling alone supplies half of it


def decoupling_f(vdd=1.32):
    """Decoupling on VDD that supplies half a period's switching charge within DROOP of vdd."""
    return SWITCHING_CHARGE_C / 2 / (DROOP * vdd)


def cmim_box_f(width_nm, length_nm):
    """A rectangular cmim, from the same area and perimeter densities."""
    width, length = width_nm / 1000, length_nm / 1000
    return CMIM_F_PER_UM2 * width * length + CMIM_F_PER_UM * 2 * (width + length)


def budgets(params=limiter.DEFAULT):
    """Wiring budget of every net of the limiter that is not a port, in fF."""
    found = {}
    for net in limiter.nets(params):
        found[net] = BIAS_BUDGET_FF.get(net, STACK_BUDGET_FF.get(net, SIGNAL_BUDGET_FF))

        # Joins inside a resistor drawn as segments carry no edge
        if re.fullmatch(r"r[a-z0-9]+_\d+", net):
            found[net] = SEGMENT_BUDGET_FF
    return found


def rppd_ohm(resistor):
    return RPPD_SHEET_OHM * resistor.length / resistor.width


def cmim_f(side_nm):
    side = side_nm / 1000
    return CMIM_F_PER_UM2 * side ** 2 + CMIM_F_PER_UM * 4 * side


def tail_a(params=limiter.DEFAULT, vdd=1.2):
    """One stage's tail current: the reference mirrored by the width ratio."""
    reference = (vdd - REFERENCE_VGS_V) / rppd_ohm(params.reference_resistor)
    ratio = params.tail.width * params.tail_units / params.reference.width
    return reference, reference * ratio


def pair_gm_s(params=limiter.DEFAULT, vdd=1.2):
    """Transconductance of one side: square law fitted to IDSN013, weak inversion as a bound."""
    _, tail = tail_a(params, vdd)
    side_um = params.pair.width * len(limiter.PAIR_ORDER) / 2 / 1000
    length_um = params.pair.length / 1000
    k = (2.0 * switch_sizing.IDSAT_A_PER_UM / (switch_sizing.IDSAT_VGS_V - switch_sizing.VT_V) ** 2
         * side_um * 0.13 / length_um)
    strong = math.sqrt(2 * k * tail / 2)
    weak = tail / 2 / (SLOPE * THERMAL_V)
    return min(strong, weak)


def node_f(params=limiter.DEFAULT, scale=1.0, last=False):
    """Capacitance at one pair output: budget, drain, and the next input seen through the coupling."""
    side_um = params.pair.width * len(limiter.PAIR_ORDER) / 2 / 1000
    own = SIGNAL_BUDGET_FF * 1e-15 * scale + DRAIN_F_PER_UM * side_um
    if last:
        coupling = cmim_f(params.inverter_coupling_side)
        beyond = SIGNAL_BUDGET_FF * 1e-15 * scale + GATE_F_PER_UM * (params.self_biased.nmos.width
                                                                     + params.self_biased.pmos.width) / 1000
    else:
        coupling = cmim_f(params.coupling_side)
        beyond = SIGNAL_BUDGET_FF * 1e-15 * scale + GATE_F_PER_UM * side_um
    return own + coupling * beyond / (coupling + beyond)


def stage_gain(params=limiter.DEFAULT, vdd=1.2, frequency=LO_HZ, scale=1.0, last=False):
    """Differential gain of one pair at a frequency, loads, output resistance and node capacitance."""
    gm = pair_gm_s(params, vdd)
    resistance = 1 / (1 / rppd_ohm(params.load) + gm / INTRINSIC_GAIN)
    admittance = complex(1 / resistance, 2 * math.pi * frequency * node_f(params, scale, last))
    return gm / abs(admittance)


def coupling_corner_hz(params=limiter.DEFAULT):
    return 1 / (2 * math.pi * rppd_ohm(params.bias) * cmim_f(params.coupling_side))


def inverter_corner_hz(params=limiter.DEFAULT, inverter_gain=5.0):
    """The self-biased inverter's input corner: its feedback resistor divided by 1 plus its gain."""
    return (1 + inverter_gain) / (2 * math.pi * rppd_ohm(params.feedback) * cmim_f(params.inverter_coupling_side))


def switching_f(params=limiter.DEFAULT, scale=1.0):
    """Capacitance that swings rail to rail once a period in both phases, budget included."""
    per_phase = 0.0
    for inverter, load in ((params.decision, params.predriver), (params.predriver, params.driver)):
        per_phase += SIGNAL_BUDGET_FF * 1e-15 * scale + GATE_F_PER_UM * (load.nmos.width + load.pmos.width) / 1000
        per_phase += DRAIN_F_PER_UM * (inverter.nmos.width + inverter.pmos.width) / 1000
    per_phase += GATE_LOAD_F + DRAIN_F_PER_UM * (params.driver.nmos.width + params.driver.pmos.width) / 1000
    return 2 * per_phase


def threshold_v(process="tt", temperature=27):
    return switch_sizing.VT_V + PROCESS_VT_V[process] + VT_PER_KELVIN * (temperature - 27)


def inverter_rest_a(params=limiter.DEFAULT, vdd=1.2, process="tt", temperature=27):
    """Current through both self-biased inverters resting at mid-rail, square law on the NMOS."""
    overdrive = max(vdd / 2 - threshold_v(process, temperature), 0.0)
    per_um = switch_sizing.IDSAT_A_PER_UM / (switch_sizing.IDSAT_VGS_V - switch_sizing.VT_V) ** 2
    return 2 * per_um * params.self_biased.nmos.width / 1000 * overdrive ** 2


def supply_a(params=limiter.DEFAULT, vdd=1.2, scale=1.0, process="tt", temperature=27):
    """Static current of the bias, the pairs and the self-biased inverters, and the switching current."""
    reference, tail = tail_a(params, vdd)
    divider = vdd / (rppd_ohm(params.divider_top) + rppd_ohm(params.divider_bottom))
    static = reference + limiter.STAGES * tail + divider + inverter_rest_a(params, vdd, process, temperature)
    return static, switching_f(params, scale) * vdd * LO_HZ


def rest_shift_pct(params=limiter.DEFAULT, vdd=1.2, swing_v=0.55):
    """Duty shift that the rest-state stacks add while the LO runs, an estimate.

    The stacks conduct only while both self-biased outputs are above an NMOS
    threshold, for 2 (Vm - VT) / slew around each crossing. They then take
    their rest current away from the decision inverter's drive."""
    middle = vdd / 2
    slew = 2 * math.pi * LO_HZ * swing_v
    window = 2 * (middle - switch_sizing.VT_V + 0.15) / slew
    stack = switch_sizing.IDSAT_A_PER_UM * params.rest.width / 1000 / 2 * ((middle - 0.35) / 0.85) ** 2
    drive = switch_sizing.IDSAT_A_PER_UM * params.decision.nmos.width / 1000 * ((vdd - 0.35) / 0.85) ** 2
    return 100 * window * stack / drive * LO_HZ


def main(argv=None):
    params = limiter.DEFAULT
    print("Second LO limiter, hand calculation")

    # Gain stages at tt
    reference, tail = tail_a(params)
    print(f"  tails       {tail * 1e6:.0f} uA a stage from {reference * 1e6:.1f} uA in the reference, "
          f"ratio {params.tail.width * params.tail_units / params.reference.width:g}")
    print(f"  pair        gm {pair_gm_s(params) * 1e3:.2f} mS a side, load {rppd_ohm(params.load):.0f} ohm, "
          f"ro about {INTRINSIC_GAIN / pair_gm_s(params):.0f} ohm")
    for stage in range(1, limiter.STAGES + 1):
        last = stage == limiter.STAGES
        print(f"  stage {stage}     node {node_f(params, last=last) * 1e15:.1f} fF with its budget, gain at 1 GHz "
              f"{stage_gain(params, last=last):.2f}, at twice the budget {stage_gain(params, scale=2, last=last):.2f}")
    print(f"  couplings   {cmim_f(params.coupling_side) * 1e15:.0f} fF and {rppd_ohm(params.bias):.0f} ohm, "
          f"corner {coupling_corner_hz(params) / 1e6:.0f} MHz; into the inverters "
          f"{cmim_f(params.inverter_coupling_side) * 1e15:.0f} fF, corner about "
          f"{inverter_corner_hz(params) / 1e6:.0f} MHz")
    print(f"  rest stacks shift each phase's duty by about {rest_shift_pct(params):.2f} % while the LO runs")
    print(f"  MOS fingers {limiter.fingers(params)}, dummies included")
    print(f"  decoupling  {decoupling_f() * 1e12:.2f} pF at least, for half of "
          f"{SWITCHING_CHARGE_C * 1e15:.0f} fC within {DROOP * 100:.0f} % of 1.32 V")
    print()

    # Supply current at every corner's supply
    print("  corner    vdd/V  static/mA  switching/mA  total/mA")
    for name, process, vdd, temperature in CORNERS:
        static, switching = supply_a(params, vdd, process=process, temperature=temperature)
        print(f"  {name:8} {vdd:6.2f} {static * 1e3:10.2f} {switching * 1e3:13.2f} {(static + switching) * 1e3:9.2f}")
    static, switching = supply_a(params, 1.32, process="ff", temperature=125)
    print(f"  ff_hot with the budget: {(static + switching) * 1e3:.2f} mA against a design target of "
          f"{TARGET_FF_HOT_A * 1e3:.1f} mA and the row's {LIMIT_A * 1e3:.0f} mA")
    print()

    # Wiring budget of every net
    print("  net   budget/fF")
    for net, value in budgets(params).items():
        print(f"  {net:5} {value:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
