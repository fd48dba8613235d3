"""SG13G2 layers and the drawing rules that the primitives keep to.

Layer numbers follow the kit's GDS layer map (sg13g2.map in its KLayout
technology). Rule values are in um and carry the kit's rule names, as the
KLayout DRC deck reports them.
"""

import math

from ..sizing.kit import DEVICES as MODELS

GRID = 0.005
DBU = 0.001

# gds layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
}

PIN_LAYERS = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin", "Metal3": "Metal3.pin"}
TEXT_LAYERS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}

RULES = {
    # activ
    "Act.a": 0.15,   # width
    "Act.b": 0.21,   # space
    # gatpoly
    "Gat.a": 0.13,   # width, the least channel length
    "Gat.b": 0.18,   # space
    "Gat.c": 0.18,   # extension over Activ
    "Gat.d": 0.07,   # space to Activ
    # cont
    "Cnt.a": 0.16,   # exact size
    "Cnt.b": 0.18,   # space
    "Cnt.c": 0.07,   # Activ enclosure
    "Cnt.d": 0.07,   # GatPoly enclosure
    "Cnt.e": 0.14,   # Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # Cont on Activ to GatPoly
    "Cnt.g2": 0.09,  # pSD overlap of Cont on P+ Activ
    # metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,   # endcap enclosure of Cont
    "M1.d": 0.09,    # area, um2
    # via1
    "V1.a": 0.19,    # exact size
    "V1.b": 0.22,
    "V1.c": 0.01,    # Metal1 enclosure
    "V1.c1": 0.05,   # Metal1 endcap enclosure
    # metal2 and up
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,   # enclosure of Via(n-1)
    "Mn.c1": 0.05,   # endcap enclosure
    "Mn.d": 0.144,   # area, um2
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    # implants and wells
    "pSD.c": 0.18,   # enclosure of P+ Activ in NWell
    "pSD.c1": 0.03,  # enclosure of P+ Activ in PWell
    "pSD.d": 0.18,   # space to N+ Activ
    "pSD.i": 0.30,   # enclosure of PFET gate
    "NW.a": 0.62,    # width
    "NW.c": 0.31,    # enclosure of P+ Activ
    "NW.d": 0.31,    # space to N+ Activ
    "NW.e": 0.24,    # enclosure of N+ tap
    "NW.f": 0.24,    # space to substrate tie
}

# w_range and l_range per finger are the models' own, kept with the sizing code. max_gates is the
# kit's nmos_maxNG and pmos_maxNG (techParams of sg13g2_tech.json), the gates of one device.
DEVICES = {
    name: {"type": kind, "kit_name": kit_name, "max_gates": 100,
           "w_range": MODELS[name].w_range, "l_range": MODELS[name].l_range}
    for name, kind, kit_name in (("sg13_lv_nmos", "n", "nmos"), ("sg13_lv_pmos", "p", "pmos"))
}


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    """Round a length in um down to the manufacturing grid (a hair of float error is forgiven)."""
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def to_dbu(value):
    return int(round(value / DBU))
