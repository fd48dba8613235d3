import math

import klayout.db as db

from .checks import check_length, check_names, check_net
from .primitive import Box, Canvas, Port, Primitive, Ring, cell_bbox
from .tech import GRID, LAYERS, PIN_LAYERS, RULES, on_grid, snap_down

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
    """Every check that guard_ring makes but those of the cell name and the box, with nothing drawn."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"kind: {kind!r} is no ring kind, expected one of {sorted(KINDS)}")
    check_length("width", width)
    check_length("clearance", clearance)
    if not on_grid(width):
        raise ValueError(f"width: {width} um is off the {GRID} um grid")
    if not on_grid(clearance):
        raise ValueError(f"clearance: {clearance} um is off the {GRID} um grid")
    least = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    if width < least - 1e-9:
        raise ValueError(f"width: {width} um holds no contact (Cnt.a + 2 Cnt.c = {least:.3f} um)")
    if clearance < RULES["Act.b"] - 1e-9:
        raise ValueError(f"clearance: {clearance} um is below Act.b ({RULES['Act.b']} um)")
    check_net("net", net)


def check_around(around):
    if not isinstance(around, Box):
        raise ValueError(f"around: {around!r} is no Box(left, bottom, right, top) in um")
    for side in ("left", "bottom", "right", "top"):
        check_length("around", getattr(around, side))


def outward(value, sense):
    """Round to the grid away from the ringed box, so the clearance never shrinks."""
    steps = value / GRID
    steps = math.floor(steps + 1e-6) if sense < 0 else math.ceil(steps - 1e-6)
    return round(steps * GRID, 6)


def ring_edges(around, width, clearance):
    """Inner and outer edge of the ring around a box."""
    inner = Box(outward(around.left - clearance, -1), outward(around.bottom - clearance, -1),
                outward(around.right + clearance, 1), outward(around.top + clearance, 1))
    return inner, inner.grown(width)


def guard_ring(layout, name, around, kind, net, width=RING_WIDTH, clearance=CLEARANCE):
    """A closed tap ring whose inner edge keeps clearance from the box around.

    kind "p" is a p+ substrate ring, "n" an n-well ring whose well covers the whole ring and all
    it holds. width and clearance are in um. Every check is made before the cell is created.
    """
    check_names(layout, name)
    check_around(around)
    check_ring(kind, net, width, clearance)

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    inner, outer = ring_edges(around, width, clearance)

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
    ports = [Port(net, "Metal1", Box(outer.left, outer.bottom, outer.right, outer.bottom + width), "ring")]
    return Primitive(cell=cell, bbox=cell_bbox(cell), ports=ports, rings=[ring])


def drawn(core, layer):
    layout = core.cell.layout()
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(core.cell.begin_shapes_rec(index)).merged()


def check_core(layout, core, kind):
    if not isinstance(core, Primitive) or not isinstance(core.cell, db.Cell):
        raise ValueError(f"core: {core!r} is no Primitive")
    if core.cell.layout() is not layout:
        raise ValueError(f"core: cell {core.cell.name} is not in this layout")
    if kind == "p" and not drawn(core, "NWell").is_empty():
        raise ValueError(f"kind: a p+ substrate ring would leave the n-well of {core.cell.name} untied; use 'n'")
    if kind == "n" and not (drawn(core, "Activ") - drawn(core, "pSD")).is_empty():
        raise ValueError(f"kind: an n-well ring would put the n+ diffusion of {core.cell.name} in its well; "
                         f"use 'p'")


def rail_track(core, rail, tie):
    """The rail's diffusion track, whose tie out to the ring must meet no other Metal2 of the core."""
    try:
        track = core.port(rail, "Metal2", "diffusion")
    except KeyError:
        raise ValueError(f"rail: {core.cell.name} has no Metal2 diffusion track of {rail} "
                         f"to carry out to the ring") from None
    except ValueError as error:
        raise ValueError(f"rail: {error}") from None
    metal = drawn(core, "Metal2")
    crossed = metal.interacting(db.Region(tie(track).to_dbox().to_itype(core.cell.layout().dbu)))
    own = metal.interacting(db.Region(track.box.to_dbox().to_itype(core.cell.layout().dbu)))
    if not (crossed - own).is_empty():
        raise ValueError(f"rail: the tie of {rail} out to the ring would cross other Metal2 of {core.cell.name}")
    return track


def pin_ports(core, rail, pins):
    """The core's port under each pin: a net, or a (net, role) pair where a net has several."""
    if pins is None:
        pins = []
        for port in core.ports:
            if port.net != rail and port.net not in pins:
                pins.append(port.net)
    if isinstance(pins, str) or not isinstance(pins, (list, tuple)):
        raise ValueError(f"pins: {pins!r} is no list of nets or (net, role) pairs")
    ports = []
    for pin in pins:
        if isinstance(pin, str):
            net, role = pin, None
        elif isinstance(pin, (list, tuple)) and len(pin) == 2:
            net, role = pin
        else:
            raise ValueError(f"pins: {pin!r} is no net or (net, role) pair")
        if net == rail:
            raise ValueError(f"pins: the rail {rail} is labelled on its tie to the ring")
        if any(port.net == net for port in ports):
            raise ValueError(f"pins: {net} is given twice")
        try:
            port = core.port(net, role=role)
        except KeyError as error:
            raise ValueError(f"pins: {error.args[0]}") from None
        except ValueError as error:
            raise ValueError(f"pins: {error}") from None
        if port.layer not in PIN_LAYERS:
            raise ValueError(f"pins: {net} is on {port.layer}, which has no pin layer")
        ports.append(port)
    return ports


def ringed(layout, name, core, kind, rail, pins=None, width=RING_WIDTH, clearance=CLEARANCE):
    """A drawn primitive in a guard ring tied to its rail, its pins labelled in a new top cell.

    The top cell name holds the core and the ring, which is drawn as the cell name_ring. kind is
    "p" for a core in the substrate and "n" for one in an n-well. The rail's Metal2 diffusion
    track is carried out across the ring on both sides and tied to it by a Via1 at each end.
    pins lists the nets to label, each a net or a (net, role) pair where a net has several ports;
    None labels every net of the core but the rail, which is labelled on its tie. Every check is
    made before a cell is created.
    """
    check_names(layout, name, f"{name}_ring")
    check_net("rail", rail)
    check_ring(kind, rail, width, clearance)
    check_core(layout, core, kind)
    check_around(core.bbox)
    _, outer = ring_edges(core.bbox, width, clearance)

    def tie(track):
        return Box(outer.left, track.box.bottom, outer.right, track.box.top)

    track = rail_track(core, rail, tie)
    ports = pin_ports(core, rail, pins)

    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    guard = guard_ring(layout, f"{name}_ring", core.bbox, kind, rail, width, clearance)
    for part in (core, guard):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))

    # rail track out to both sides of the ring
    outer = guard.rings[0].outer
    band = outer.width - guard.rings[0].inner.width
    y = track.box.center[1]
    strap = tie(track)
    strap = canvas.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)
    for x in (outer.left + band / 4, outer.right - band / 4):
        canvas.square("Via1", x, y, RULES["V1.a"])

    pins = [canvas.label(port.layer, port.net, port.box) for port in ports]
    pins.append(canvas.label("Metal2", rail, strap))
    return Primitive(cell=top, bbox=cell_bbox(top), ports=pins, rings=guard.rings,
                     dummies=core.dummies, fingers=core.fingers)
