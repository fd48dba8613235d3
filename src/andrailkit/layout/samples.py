import klayout.db as db

from .mirror import ringed_mirror
from .tech import DBU

# unit fingers sized for the enhancer's cascode sinks and clamp
SAMPLES = {
    "nmos_mirror_1to4": dict(device="sg13_lv_nmos", w=1.0, l=2.0, ratio=4,
                             nets=("IN", "OUT", "VSS"), kind="p"),
    "pmos_mirror_1to2": dict(device="sg13_lv_pmos", w=2.0, l=0.5, ratio=2,
                             nets=("IN", "OUT", "VDD"), kind="n"),
}

# 1:1 sizes that once broke Cnt.b (odd-grid W), M2.c1 (odd-grid L) and M1.b (short L)
SAMPLES.update({
    f"{device}_mirror_{size}": dict(device=f"sg13_lv_{device}", w=w, l=l, ratio=1, nets=("IN", "OUT", rail),
                                    kind=kind)
    for device, rail, kind in (("nmos", "VSS", "p"), ("pmos", "VDD", "n"))
    for size, w, l in (("w0p645_l0p24", 0.645, 0.24), ("w0p30_l0p515", 0.30, 0.515), ("w1p00_l0p18", 1.0, 0.18))
})


def build_sample(name, layout=None):
    layout = layout or db.Layout()
    layout.dbu = DBU
    return layout, ringed_mirror(layout, name, **SAMPLES[name])
