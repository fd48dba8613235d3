import klayout.db as db

from .mirror import check_mirror, mirror
from .primitive import Box, Canvas, Primitive, cell_bbox
from .rings import check_ring, guard_ring
from .tech import RULES

# unit fingers sized for the enhancer's cascode sinks and clamp
SAMPLES = {
    "nmos_mirror_1to4": dict(device="sg13_lv_nmos", w=1.0, l=2.0, ratio=4,
                             nets=("IN", "OUT", "VSS"), ring="p"),
    "pmos_mirror_1to2": dict(device="sg13_lv_pmos", w=2.0, l=0.5, ratio=2,
                             nets=("IN", "OUT", "VDD"), ring="n"),
}

# 1:1 sizes that once broke Cnt.b (odd-grid W), M2.c1 (odd-grid L) and M1.b (short L)
SAMPLES.update({
    f"{kind}_mirror_{size}": dict(device=f"sg13_lv_{kind}", w=w, l=l, ratio=1, nets=("IN", "OUT", rail), ring=ring)
    for kind, rail, ring in (("nmos", "VSS", "p"), ("pmos", "VDD", "n"))
    for size, w, l in (("w0p645_l0p24", 0.645, 0.24), ("w0p30_l0p515", 0.30, 0.515), ("w1p00_l0p18", 1.0, 0.18))
})


def ringed_mirror(layout, name, device, w, l, ratio, nets, ring):
    """A mirror inside a guard ring tied to the mirror's rail, ports labelled on top."""
    check_mirror(device, w, l, ratio, nets=nets)
    check_ring(ring, nets[2])
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    net_in, net_out, rail = nets
    core = mirror(layout, f"{name}_row", device, w, l, ratio, nets=nets)
    guard = guard_ring(layout, f"{name}_ring", core.bbox, ring, rail)
    for part in (core, guard):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))

    # rail track out to both sides of the ring
    outer = guard.rings[0].outer
    band = outer.width - guard.rings[0].inner.width
    track = core.port(rail).box
    y = track.center[1]
    tie = canvas.box("Metal2", outer.left, track.bottom, outer.right, track.top)
    for x in (outer.left + band / 4, outer.right - band / 4):
        canvas.square("Via1", x, y, RULES["V1.a"])

    ports = [canvas.label("Metal2", net_in, core.port(net_in).box),
             canvas.label("Metal2", net_out, core.port(net_out).box),
             canvas.label("Metal2", rail, Box(tie.left, tie.bottom, tie.right, tie.top))]
    return Primitive(cell=top, bbox=cell_bbox(top), ports=ports, rings=guard.rings,
                     dummies=core.dummies, fingers=core.fingers)


def build_sample(name, layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    return layout, ringed_mirror(layout, name, **SAMPLES[name])
