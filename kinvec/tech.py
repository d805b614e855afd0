# SG13G2 layers and rules
import os

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
}

# Rule values in um, named as in the kit's rule deck
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M4.a": 0.20,
    "M4.b": 0.21,
    "M5.a": 0.20,
    "M5.b": 0.21,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V2.a": 0.19,
    "V3.a": 0.19,
    "V4.a": 0.19,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.b": 1.06,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "pSD.c1": 0.03,
    "NW.b1": 1.8,
}

GRID = 0.005


class KitError(RuntimeError):
    pass


def check_kit(name=None):
    """Return the kit folder, or raise KitError for a kit this library does not draw."""
    name = name or os.environ.get("KINVEC_KIT", KIT)
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: kinvec draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = os.path.join(root, name)
    if not os.path.isdir(folder):
        raise KitError(f"kit '{name}' is not installed under PDK_ROOT ({root})")
    return folder


def um(value):
    """Database units from micrometres, on the manufacturing grid."""
    steps = round(value / GRID)
    return int(steps * round(GRID / DBU))


def rule(name):
    return um(RULES[name])
