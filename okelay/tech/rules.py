"""SG13G2 rules used by the generators"""

# All lengths in nm, named as the kit's DRC deck names them (SG13G2 Open
# Source Layout Rules). Only the rules that the generators draw against are
# listed; the kit's deck judges the rest.

GRID = 5

RULES = {
    "Act.a": 150,    # Activ width
    "Act.b": 210,    # Activ space
    "Gat.a": 130,    # GatPoly width
    "Gat.b": 180,    # GatPoly space
    "Gat.c": 180,    # GatPoly end cap over Activ
    "Gat.d": 70,     # GatPoly space to Activ
    "Cnt.a": 160,    # Cont width
    "Cnt.b": 180,    # Cont space
    "Cnt.c": 70,     # Activ enclosure of Cont
    "Cnt.d": 70,     # GatPoly enclosure of Cont
    "Cnt.e": 140,    # Cont on GatPoly space to Activ
    "pSD.b": 310,    # pSD space or notch
    "pSD.c1": 30,    # pSD enclosure of P+Activ in PWell
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,     # Metal1 endcap enclosure of Cont
    "M1.e": 220,     # Metal1 space next to a line wider than 0.3 um
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.e": 240,     # Metal(n) space next to a line wider than 0.39 um
    "Mn.f": 600,     # Metal(n) space next to a line wider than 5 um over a run of more than 10 um
    "V1.a": 190,
    "V1.b": 220,
    "V1.b1": 290,    # Via1 space in arrays of more than 3 by 3
    "V1.c1": 50,     # endcap enclosure of Via1
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.b1": 290,
    "Vn.c1": 50,
    "NBL.a": 1000,   # nBuLay width, also an ntap1 width
    "MIM.a": 1140,   # MIM width, also the cmim PCell's Wmin and Lmin
    "MIM.b": 600,    # MIM space
    "MIM.c": 600,    # Metal5 enclosure of MIM
    "MIM.e": 600,    # TopMetal1 space to MIM
    "TV1.a": 420,    # TopVia1 width, exact
    "TV1.b": 420,    # TopVia1 space
    "TV1.d": 420,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,
    "TM1.b": 1640,
}

# Hazards of the kit's PCells (not deck rules, the PCells draw broken devices)
PCELL_MIN_FREE_FINGER = 300   # fingers under this must sit on the 10 nm grid
PCELL_FINGER_GRID = 10
RPPD_EVEN_BEND_MAX_PS = 400   # an even b needs ps under this
RPPD_PSD_OVER = 180           # pSD beyond the rppd body, Rppd.b
RPPD_MIN = 500                # rppd width and length, Rppd.a and the PCell's Lmin


def rule(name):
    """Return a rule value in nm."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule {name} is not in okelay.tech.rules") from None


def snap(value, grid=GRID):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(round(value)) // grid) * grid
