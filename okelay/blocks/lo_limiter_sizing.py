"""LO limiter sizing"""

import math
from dataclasses import dataclass

from . import switch_sizing

# Kit mismatch per device instance, from the kit's sg13_lv_nmos mismatch parameters
DELVTO_V_UM = 3.9e-3      # threshold sigma times sqrt(W L)
FACTUO_UM = 0.005         # mobility sigma times sqrt(W L)
LENGTH_SIGMA_M = 2e-9     # absolute length sigma, every instance

LO_AMPLITUDE_V = 0.05     # each input pin, 100 mV peak differential
LO_HZ = 1e9
RPPD_SHEET_OHM = 260.0    # SG13G2 Open Source Process Specification, section 2.8 Rppd
THERMAL_V = 0.02585
SLOPE = 1.3               # subthreshold slope factor


@dataclass(frozen=True)
class Stage:
    """One resistively loaded NMOS pair."""

    name: str
    width_um: float
    length_um: float
    tail_a: float
    load_ohm: float
    load_f: float

    def k_a_per_v2(self):
        # square-law k scaled from the switch fit at 0.13 um to this length
        per_um = 2.0 * switch_sizing.IDSAT_A_PER_UM / (switch_sizing.IDSAT_VGS_V - switch_sizing.VT_V) ** 2
        return per_um * self.width_um * 0.13 / self.length_um

    def gm_s(self):
        half = self.tail_a / 2
        strong = math.sqrt(2 * self.k_a_per_v2() * half)
        weak = half / (SLOPE * THERMAL_V)
        return min(strong, weak)

    def dc_gain(self):
        return self.gm_s() * self.load_ohm

    def pole_hz(self):
        return 1 / (2 * math.pi * self.load_ohm * self.load_f)

    def gain_at(self, frequency):
        return self.dc_gain() / math.sqrt(1 + (frequency / self.pole_hz()) ** 2)

    def offset_sigma_v(self):
        """Input offset sigma of the pair from threshold mismatch of both devices."""
        area = self.width_um * self.length_um
        return math.sqrt(2) * DELVTO_V_UM / math.sqrt(area)


LOAD_OHM = RPPD_SHEET_OHM * 15.4 / 1.0
STAGES = (
    Stage("stage 1", 32.0, 0.35, 200e-6, LOAD_OHM, 80e-15),
    Stage("stage 2", 8.0, 0.35, 200e-6, LOAD_OHM, 30e-15),
    Stage("stage 3", 8.0, 0.35, 200e-6, LOAD_OHM, 30e-15),
)
REFERENCE_A = 200e-6 / 3
REFERENCES = 5
CONVERTER_A = 2 * 200e-6
TAIL_RATIO = 3
DIVIDER_UM = (18.75, 7.5, 48.75)      # rppd 0.5 um wide, vdd to vcm to vcc to ground
DIVIDER_OHM_PER_UM = RPPD_SHEET_OHM / 0.5
GATE_LOAD_F = 110e-15
INTERNAL_F = 60e-15

# AC coupling between stages: a cap_cmim in series and an rppd to the common mode
CMIM_F_PER_UM2 = 1.5e-15              # CMIMA, section 2.12 MIM Capacitor
CMIM_F_PER_UM = 40e-18                # CMIMP
COUPLING_SIDE_UM = 10.0
COUPLING_RESISTOR_UM = 22.0
PAIR_INPUT_F = 30e-15                 # gate of an 8 um by 0.35 um pair side with its Miller share

# Converter offset, pairs of 16 um by 0.35 um
CONVERTER_W_UM = 16.0
CONVERTER_L_UM = 0.35
PMOS_DELVTO_V_UM = 2.2e-3             # the kit's sg13_lv_pmos threshold mismatch
CONVERTER_INPUT_V = 0.25              # peak differential at the converter, tt


def coupling_capacitance_f(side_um=COUPLING_SIDE_UM):
    return CMIM_F_PER_UM2 * side_um ** 2 + CMIM_F_PER_UM * 4 * side_um


def coupling_corner_hz():
    resistance = RPPD_SHEET_OHM * COUPLING_RESISTOR_UM / 0.5
    return 1 / (2 * math.pi * resistance * coupling_capacitance_f())


def coupling_loss():
    capacitance = coupling_capacitance_f()
    return capacitance / (capacitance + PAIR_INPUT_F)


def common_modes(vdd):
    """Input common mode of the gain stages and of the converters at a supply."""
    top, middle, bottom = DIVIDER_UM
    total = top + middle + bottom
    return vdd * (middle + bottom) / total, vdd * bottom / total


def converter_offset_sigma_v():
    """Offset sigma of one converter referred to its input: its NMOS pair and its PMOS mirror."""
    area = CONVERTER_W_UM * CONVERTER_L_UM
    nmos = math.sqrt(2) * DELVTO_V_UM / math.sqrt(area)
    pmos = math.sqrt(2) * PMOS_DELVTO_V_UM / math.sqrt(area)
    return math.sqrt(nmos ** 2 + pmos ** 2)


def saturation_floor_v(temperature_c):
    """Vds of a tail device in weak inversion at 50 mV past the model's saturation voltage (about 5 kT/q)."""
    return 5 * THERMAL_V * (temperature_c + 273.15) / 300.15 + 0.05


def input_offset_sigma_v(stages=STAGES):
    """Offset sigma of a DC-coupled chain referred to its input, each stage divided by the gain before it."""
    total, gain = 0.0, 1.0
    for stage in stages:
        total += (stage.offset_sigma_v() / gain) ** 2
        gain *= stage.dc_gain()
    return math.sqrt(total)


def duty_per_volt(amplitude=LO_AMPLITUDE_V):
    """Duty shift in percent per volt of offset, for a sine of the given amplitude on each pin."""
    return 100 / (math.pi * 2 * amplitude)


def supply_current_a(vdd=1.2):
    divider = vdd / (sum(DIVIDER_UM) * DIVIDER_OHM_PER_UM)
    static = sum(stage.tail_a for stage in STAGES) + CONVERTER_A + REFERENCES * REFERENCE_A + divider
    switching = 2 * (GATE_LOAD_F + INTERNAL_F) * vdd * LO_HZ
    return static, switching


def main():
    print("LO limiter, hand calculation at tt")
    print(f"{'stage':8} {'W/um':>5} {'L/um':>5} {'tail/uA':>8} {'gm/mS':>6} {'gain':>5} {'pole/GHz':>9} "
          f"{'gain@1G':>8} {'offset sigma/mV':>16}")
    for stage in STAGES:
        print(f"{stage.name:8} {stage.width_um:5g} {stage.length_um:5g} {stage.tail_a * 1e6:8.0f} "
              f"{stage.gm_s() * 1e3:6.2f} {stage.dc_gain():5.2f} {stage.pole_hz() / 1e9:9.2f} "
              f"{stage.gain_at(LO_HZ):8.2f} {stage.offset_sigma_v() * 1e3:16.2f}")
    print()

    # Coupling between the stages
    print(f"  coupling          {coupling_capacitance_f() * 1e15:.0f} fF cap_cmim of {COUPLING_SIDE_UM:g} um,"
          f" corner {coupling_corner_hz() / 1e6:.0f} MHz, {20 * math.log10(coupling_loss()):.1f} dB"
          " into the next pair")

    # Duty budget
    chain = input_offset_sigma_v()
    converter = converter_offset_sigma_v()
    print(f"  DC-coupled chain  {chain * 1e3:.2f} mV input offset sigma would move the duty by"
          f" {chain * duty_per_volt():.2f} % sigma; the coupling passes none of it on")
    print(f"  converter         {converter * 1e3:.2f} mV offset sigma against {CONVERTER_INPUT_V * 1e3:.0f} mV"
          f" peak differential, {converter * duty_per_volt(CONVERTER_INPUT_V / 2):.2f} % sigma at most")
    print(f"  length sigma      {LENGTH_SIGMA_M * 1e9:g} nm per instance, {LENGTH_SIGMA_M / 0.35e-6 * 100:.2f} % at 0.35 um")

    # Headroom of the tails
    for vdd, temperature in ((1.08, 125), (1.2, 27), (1.32, -40)):
        stages, converters = common_modes(vdd)
        print(f"  at {vdd:<4g} V         stage inputs at {stages:.3f} V, converter inputs at {converters:.3f} V;"
              f" tails need {saturation_floor_v(temperature) * 1e3:.0f} mV at {temperature} C")

    static, switching = supply_current_a()
    print(f"  supply current    {static * 1e3:.2f} mA static + {switching * 1e3:.2f} mA switching"
          f" = {(static + switching) * 1e3:.2f} mA of 3 mA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
