"""Ring mixer sizing"""

import math
from dataclasses import dataclass

from ..measure import gain_model
from ..primitives import rppd_array
from . import switch_sizing

# Process figures, SG13G2 Open Source Process Specification
RPPD_SHEET_OHM = 260.0     # RSRPPD, section 2.8 Rppd
CMIM_AREA_F_PER_UM2 = 1.5e-15   # CMIMA, section 2.12 MIM Capacitor
CMIM_PERIMETER_F_PER_UM = 40e-18  # CMIMP, section 2.12 MIM Capacitor

SOURCE_OHM = 50.0
RF_COUPLING_F = 20e-12     # the block benches' RF coupling capacitor, each side
NEXT_STAGE_F = 100e-15
LO_HZ = 1e9
IF_HZ = 10e6


@dataclass(frozen=True)
class Load:
    """IF load of one side: one rppd unit and a group of cap_cmim units to VSS."""

    resistor: rppd_array.ResistorArrayParams = rppd_array.SMALL
    cap_side_um: float = 9.2
    caps_per_side: int = 4

    def resistance_ohm(self):
        return RPPD_SHEET_OHM * self.resistor.length / self.resistor.width

    def capacitance_f(self):
        side = self.cap_side_um
        unit = CMIM_AREA_F_PER_UM2 * side * side + CMIM_PERIMETER_F_PER_UM * 4 * side
        return self.caps_per_side * unit


LOAD = Load()


def if_pole_hz(ron_ohm, capacitance_f):
    """Pole of an IF node, which the on switches drive from the source."""
    return 1 / (2 * math.pi * (SOURCE_OHM + ron_ohm) * capacitance_f)


def commutated_ohm(resistance_ohm, capacitance_f, f_lo_hz=LO_HZ):
    """Resistance that a differential DC at the RF pins sees, per side.

    The on switches carry the RF pins' difference onto each IF node as a square
    wave at the LO frequency. Each IF capacitor is charged through the pins by
    the full difference twice a period, and each load resistor holds half the
    difference all the time, so the difference draws 2 C f + 1 / (2 RL) from
    the pins. Switch resistance is left out."""
    if resistance_ohm <= 0 or capacitance_f <= 0 or f_lo_hz <= 0:
        raise ValueError("resistance, capacitance and frequency must be positive")
    differential = 1 / (2 * capacitance_f * f_lo_hz + 1 / (2 * resistance_ohm))
    return differential / 2


def rf_coupling_tau_s(resistance_ohm, capacitance_f, coupling_f=RF_COUPLING_F, f_lo_hz=LO_HZ):
    """Time constant with which the RF pins' differential DC settles through the coupling capacitors."""
    return coupling_f * (SOURCE_OHM + commutated_ohm(resistance_ohm, capacitance_f, f_lo_hz))


def main():
    ron = switch_sizing.SMALL.ron_channel_ohm() + switch_sizing.SMALL.ron_contact_ohm()
    resistance = LOAD.resistance_ohm()
    own = LOAD.capacitance_f()
    total = own + NEXT_STAGE_F
    conversion = gain_model.mixer_gain(ron, SOURCE_OHM, resistance, total, LO_HZ, IF_HZ)

    # Print the load and the switch
    print("Ring mixer load, hand calculation at tt")
    print(f"  switch Ron       {ron:8.1f} ohm   (okelay.blocks.switch_sizing, channel and contacts)")
    print(f"  load resistor    {resistance:8.0f} ohm   RSRPPD {RPPD_SHEET_OHM:g} ohm x {LOAD.resistor.length / 1e3:g} um"
          f" / {LOAD.resistor.width / 1e3:g} um")
    print(f"  load capacitor   {own * 1e15:8.0f} fF    {LOAD.caps_per_side} cap_cmim of {LOAD.cap_side_um:g} um,"
          f" CMIMA and CMIMP")
    print(f"  next stage       {NEXT_STAGE_F * 1e15:8.0f} fF")
    print()

    # Print the gain both ways, then the poles
    print(f"  gain to the RF pins   {conversion.gain_pins_db:6.2f} dB  (specification reference)")
    print(f"  gain to the EMF       {conversion.gain_emf_db:6.2f} dB")
    print(f"  ideal balanced switch {20 * math.log10(2 / math.pi):6.2f} dB")
    print(f"  RF input, per side    {conversion.zin_ohm.real:6.0f} {conversion.zin_ohm.imag:+.0f}j ohm")
    print(f"  IF pole, (Rs + Ron) C {if_pole_hz(ron, total) / 1e9:6.2f} GHz")
    print(f"  RL C, for reference   {1 / (2 * math.pi * resistance * total) / 1e6:6.0f} MHz (not the IF pole)")
    print()

    # Print how fast the RF pins settle in the block benches
    tau = rf_coupling_tau_s(resistance, total)
    print(f"  commutated load, DC at the RF pins {commutated_ohm(resistance, total):6.0f} ohm per side")
    print(f"  RF coupling {RF_COUPLING_F * 1e12:g} pF, time constant {tau * 1e9:6.2f} ns,"
          f" ten of them {10 * tau * 1e9:6.1f} ns")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
