"""Mixer switch sizing."""

from __future__ import annotations

from dataclasses import dataclass

# NMOS targets, SG13G2 Open Source Process Specification Rev. 1.2, section 2.1 NMOS.
# IDSN013 is measured at Vgs = Vds = 1.2 V on W/L = 10/0.13 um (Attachment A, A.b1).
IDSAT_A_PER_UM = 480e-6  # IDSN013
IDSAT_VGS_V = 1.2
VT_V = 0.50  # VTN10x013

# contact resistance, same document, section 2.14
CONTACT_OHM = 17.0  # RCM1NSD per contact

# Cont rules, SG13G2 Open Source Layout Rules Rev. 0.4, section 5.14
CONTACT_WIDTH_NM = 160  # Cnt.a
CONTACT_SPACE_NM = 180  # Cnt.b
CONTACT_ENCLOSURE_NM = 70  # Cnt.c

# Each switch is drawn as four units of an even finger count
UNITS = 4


def ron_hand_ohm(width_um: float, vgs: float = 1.2) -> float:
    overdrive = vgs - VT_V
    if overdrive <= 0.0:
        raise ValueError(f"vgs = {vgs} V is not above VT = {VT_V} V")

    # square law fitted to IDSN013
    k_per_um = 2.0 * IDSAT_A_PER_UM / (IDSAT_VGS_V - VT_V) ** 2
    return 1.0 / (k_per_um * width_um * overdrive)


def contacts_per_strip(finger_width_um: float) -> int:
    # Count in whole nanometres. A 2 um strip holds exactly six contacts, and a
    # floor in floating point drops one of them.
    free_nm = round(finger_width_um * 1000) - 2 * CONTACT_ENCLOSURE_NM - CONTACT_WIDTH_NM
    return free_nm // (CONTACT_WIDTH_NM + CONTACT_SPACE_NM) + 1


def contact_ohm(fingers: int, finger_width_um: float) -> float:
    # split the fingers + 1 strips between source and drain
    strips = fingers + 1
    source_strips = (strips + 1) // 2
    drain_strips = strips // 2

    per_strip = CONTACT_OHM / contacts_per_strip(finger_width_um)
    return per_strip / source_strips + per_strip / drain_strips


@dataclass(frozen=True)
class SwitchSizing:
    width_um: float
    length_um: float
    fingers: int

    def __post_init__(self):
        if self.fingers % (2 * UNITS):
            raise ValueError(
                f"{self.fingers} fingers do not split into {UNITS} units of an even finger count")

    @property
    def finger_width_um(self) -> float:
        return self.width_um / self.fingers

    def ron_channel_ohm(self, vgs: float = 1.2) -> float:
        return ron_hand_ohm(self.width_um, vgs)

    def ron_contact_ohm(self) -> float:
        return contact_ohm(self.fingers, self.finger_width_um)


# The mixer switch, and the large cell at twice its width. Wider fingers halve
# the via and strap resistance of the large cell, whose Ron is half as high.
SMALL = SwitchSizing(20.0, 0.13, 8)
LARGE = SwitchSizing(40.0, 0.13, 8)
DESIGN_POINTS = {"small": SMALL, "large": LARGE}


def main() -> None:
    k_per_um = 2.0 * IDSAT_A_PER_UM / (IDSAT_VGS_V - VT_V) ** 2

    # print the terms
    print("Switch on-resistance by the square law, tt targets, Vgs = 1.2 V")
    print(f"  IDSN013    {IDSAT_A_PER_UM * 1e6:.0f} uA/um at Vgs = Vds = {IDSAT_VGS_V} V")
    print(f"  VTN10x013  {VT_V:.2f} V")
    print(f"  k          {k_per_um * 1e3:.3f} mA/V^2 per um of width")
    print("  channel    Ron = 1 / (k W (Vgs - VT))")
    print(f"  contacts   RCM1NSD {CONTACT_OHM:.0f} ohm per contact, source and drain in series")
    print()

    # print the design points
    print(f"{'cell':6} {'W/um':>6} {'L/um':>6} {'fingers':>8} {'contacts':>9} {'channel/ohm':>12} {'contacts/ohm':>13} {'total/ohm':>10}")
    for name, sizing in DESIGN_POINTS.items():
        channel = sizing.ron_channel_ohm()
        contacts = sizing.ron_contact_ohm()
        print(f"{name:6} {sizing.width_um:6g} {sizing.length_um:6g} {sizing.fingers:8d} "
              f"{contacts_per_strip(sizing.finger_width_um):9d} "
              f"{channel:12.2f} {contacts:13.2f} {channel + contacts:10.2f}")
    print()
    print("Metal1 and the wiring outside the device are not included.")


if __name__ == "__main__":
    main()
