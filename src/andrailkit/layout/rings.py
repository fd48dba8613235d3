import math

from .primitive import Box, Canvas, Port, Primitive, Ring, cell_bbox
from .tech import GRID, RULES, on_grid, snap_down

RING_WIDTH = 0.40
CLEARANCE = 0.60
KINDS = {"p": "p+ substrate ring", "n": "n-well ring"}


def side_positions(start, stop, pitch):
    """Contact centres from start to stop inclusive on the grid, evenly spread, no closer than pitch."""
    steps = round((stop - start) / GRID)
    least = round(pitch / GRID)
    gaps = max(1, steps // least)
    return [round(start + (k * steps // gaps) * GRID, 6) for k in range(gaps + 1)]


def ring_contacts(outer, width):
    """Contact centres along the centre line of a ring, on the grid."""
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    half = snap_down(width / 2)
    left, right = outer.left + half, outer.right - half
    bottom, top = outer.bottom + half, outer.top - half
    points = []
    for x in side_positions(left, right, pitch):
        points += [(x, bottom), (x, top)]
    for y in side_positions(bottom, top, pitch)[1:-1]:
        points += [(left, y), (right, y)]
    return points


def check_ring(kind, net, width=RING_WIDTH, clearance=CLEARANCE):
    """Every check that guard_ring makes, with nothing drawn."""
    if kind not in KINDS:
        raise ValueError(f"kind: {kind!r} is no ring kind, expected one of {sorted(KINDS)}")
    if not on_grid(width):
        raise ValueError(f"width: {width} um is off the {GRID} um grid")
    if not on_grid(clearance):
        raise ValueError(f"clearance: {clearance} um is off the {GRID} um grid")
    least = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    if width < least - 1e-9:
        raise ValueError(f"width: {width} um holds no contact (Cnt.a + 2 Cnt.c = {least:.3f} um)")
    if clearance < RULES["Act.b"] - 1e-9:
        raise ValueError(f"clearance: {clearance} um is below Act.b ({RULES['Act.b']} um)")
    if not net:
        raise ValueError("net: empty net name")


def outward(value, sense):
    """Round to the grid away from the ringed box, so the clearance never shrinks."""
    steps = value / GRID
    steps = math.floor(steps + 1e-6) if sense < 0 else math.ceil(steps - 1e-6)
    return round(steps * GRID, 6)


def guard_ring(layout, name, around, kind, net, width=RING_WIDTH, clearance=CLEARANCE):
    """A closed tap ring whose inner edge keeps clearance from the box around."""
    check_ring(kind, net, width, clearance)

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    inner = Box(outward(around.left - clearance, -1), outward(around.bottom - clearance, -1),
                outward(around.right + clearance, 1), outward(around.top + clearance, 1))
    outer = inner.grown(width)

    def frame(layer, box, band):
        canvas.box(layer, box.left, box.bottom, box.right, box.bottom + band)
        canvas.box(layer, box.left, box.top - band, box.right, box.top)
        canvas.box(layer, box.left, box.bottom + band, box.left + band, box.top - band)
        canvas.box(layer, box.right - band, box.bottom + band, box.right, box.top - band)

    frame("Activ", outer, width)
    frame("Metal1", outer, width)
    for x, y in ring_contacts(outer, width):
        canvas.square("Cont", x, y, RULES["Cnt.a"])
    if kind == "p":
        frame("pSD", outer.grown(RULES["pSD.c1"]), width + 2 * RULES["pSD.c1"])
    else:
        well = outer.grown(RULES["NW.e"])
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    ring = Ring(kind, net, outer, inner)
    ports = [Port(net, "Metal1", Box(outer.left, outer.bottom, outer.right, outer.bottom + width))]
    return Primitive(cell=cell, bbox=cell_bbox(cell), ports=ports, rings=[ring])

