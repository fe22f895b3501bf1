"""SG13G2 layers"""

# GDS layer and datatype of each drawing layer
DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopMetal2": (134, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
        "TopVia1": ("Metal5", "TopMetal1")}


def gds_layer(name, purpose="drawing"):
    """Return (layer, datatype) of a layer name and purpose."""
    if name not in DRAWING:
        raise KeyError(f"no SG13G2 layer named {name!r}")
    layer, datatype = DRAWING[name]
    if purpose == "drawing":
        return layer, datatype
    if purpose == "pin":
        return layer, PIN_DATATYPE
    if purpose == "text":
        return layer, TEXT_DATATYPE
    raise KeyError(f"no purpose {purpose!r} for layer {name}")
