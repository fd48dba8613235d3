import klayout.db as db
import pytest

from andrailkit.layout import Box, Port, Primitive, Terminals, finger_row, guard_ring, mirror, ringed
from andrailkit.layout.primitive import Canvas, cell_bbox
from andrailkit.layout.rings import CLEARANCE, RING_WIDTH, side_positions
from andrailkit.layout.tech import GRID, LAYERS, PIN_LAYERS, RULES, TEXT_LAYERS, on_grid

from conftest import assert_same_bbox

AROUNDS = {
    "square": Box(0.0, 0.0, 3.0, 3.0),
    "wide": Box(-1.575, -2.975, 29.89, 2.515),
    "tall": Box(0.5, -4.0, 1.2, 7.3),
}
COVER = {"p": "pSD", "n": "NWell"}
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def only_hole(region):
    """The single hole of a region that must be one polygon with one hole."""
    polygons = list(region.each())
    assert len(polygons) == 1, f"{len(polygons)} polygons"
    polygon = polygons[0]
    assert polygon.holes() == 1, f"{polygon.holes()} holes"
    return db.Polygon(list(polygon.each_point_hole(0)))


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("around", AROUNDS.values(), ids=list(AROUNDS))
def test_bbox_matches_gds(layout, read_back, kind, around):
    primitive = guard_ring(layout, "ring", around, kind, "VSS")
    assert_same_bbox(read_back(layout), primitive)


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("around", AROUNDS.values(), ids=list(AROUNDS))
def test_ring_is_closed(layout, read_back, kind, around):
    primitive = guard_ring(layout, "ring", around, kind, "VSS")
    written = read_back(layout)
    ring = primitive.rings[0]
    inside = written.to_region(around)

    for layer in ("Activ", "Metal1"):
        region = written.region("ring", layer)
        hole = only_hole(region)
        assert (inside - db.Region(hole)).is_empty(), f"{layer} hole does not hold the around box"
        assert hole.bbox() == ring.inner.to_dbox().to_itype(written.dbu), layer
        assert region.bbox() == ring.outer.to_dbox().to_itype(written.dbu), layer

    activ = written.region("ring", "Activ")
    assert (activ - written.region("ring", COVER[kind])).is_empty()
    other = COVER["n" if kind == "p" else "p"]
    assert written.region("ring", other).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_keeps_its_clearance(layout, read_back, kind):
    around = AROUNDS["wide"]
    guard_ring(layout, "ring", around, kind, "VSS")
    written = read_back(layout)
    hole = only_hole(written.region("ring", "Activ"))
    keep = written.to_region(around.grown(CLEARANCE))
    assert (keep - db.Region(hole)).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_contacts_and_port_sit_on_the_ring(layout, read_back, kind):
    primitive = guard_ring(layout, "ring", AROUNDS["square"], kind, "VDD")
    written = read_back(layout)
    contacts = written.region("ring", "Cont")
    metal = written.region("ring", "Metal1")
    assert contacts.count() > 0
    assert (contacts - written.region("ring", "Activ")).is_empty()
    assert (contacts - metal).is_empty()

    assert [ring.net for ring in primitive.rings] == ["VDD"]
    assert [ring.kind for ring in primitive.rings] == [kind]
    for port in primitive.ports:
        assert (port.net, port.layer, port.role) == ("VDD", "Metal1", "ring")
        assert (written.to_region(port.box) - metal).is_empty()


@pytest.mark.parametrize("parameter, change", [
    ("kind", dict(kind="x")),
    ("kind", dict(kind="P")),
    ("kind", dict(kind=None)),
    ("width", dict(width=0.25)),
    ("width", dict(width="0.4")),
    ("width", dict(width=True)),
    ("width", dict(width=float("nan"))),
    ("width", dict(width=float("inf"))),
    ("clearance", dict(clearance=0.1)),
    ("clearance", dict(clearance="0.6")),
    ("clearance", dict(clearance=float("nan"))),
    ("clearance", dict(clearance=-float("inf"))),
    ("net", dict(net="")),
    ("net", dict(net=None)),
    ("around", dict(around=(0, 0, 5, 5))),
    ("around", dict(around=None)),
    ("around", dict(around=Box(0.0, 0.0, float("nan"), 1.0))),
    ("around", dict(around=Box(0.0, 0.0, float("inf"), 1.0))),
    ("name", dict(name="")),
    ("name", dict(name=7)),
    ("name", dict(name="bystander")),
], ids=["unknown-kind", "kind-case", "no-kind", "width-holds-no-contact", "width-text", "width-bool",
        "width-nan", "width-inf", "clearance-below-act-b", "clearance-text", "clearance-nan",
        "clearance-minus-inf", "empty-net", "no-net", "around-tuple", "no-around", "around-nan", "around-inf",
        "empty-name", "name-number", "taken-name"])
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(name="ring", around=AROUNDS["square"], kind="p", net="VSS")
    arguments.update(change)
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        guard_ring(layout, **arguments)
    assert layout.cells() == count


def test_least_width_is_accepted(layout, read_back):
    least = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 6)
    primitive = guard_ring(layout, "ring", AROUNDS["square"], "p", "VSS", width=least)
    assert_same_bbox(read_back(layout), primitive)


def test_off_grid_width_is_refused_or_reported_as_drawn(layout, read_back):
    try:
        primitive = guard_ring(layout, "ring", AROUNDS["square"], "p", "VSS", width=0.333)
    except ValueError as error:
        assert str(error).startswith("width:")
        return
    written = read_back(layout)
    metal = written.region("ring", "Metal1")
    assert metal.bbox() == primitive.rings[0].outer.to_dbox().to_itype(written.dbu)
    for port in primitive.ports:
        assert all(on_grid(edge) for edge in (port.box.left, port.box.bottom, port.box.right, port.box.top))


def test_off_grid_around_keeps_its_clearance(layout, read_back):
    around = Box(0.003, 0.003, 2.003, 1.003)
    guard_ring(layout, "ring", around, "p", "VSS")
    written = read_back(layout)
    hole = only_hole(written.region("ring", "Activ"))
    assert (written.to_region(around.grown(CLEARANCE)) - db.Region(hole)).is_empty()


@pytest.mark.parametrize("start, stop", [(0.2, 3.205), (-1.0, 0.0), (0.0, 0.34), (0.1, 7.775), (-2.97, 29.665)])
def test_side_positions_are_on_the_grid_and_even(start, stop):
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    positions = side_positions(start, stop, pitch)
    assert positions[0] == pytest.approx(start) and positions[-1] == pytest.approx(stop)
    assert all(on_grid(x) for x in positions)
    steps = [round((b - a) / GRID) for a, b in zip(positions, positions[1:])]
    assert min(steps) >= round(pitch / GRID)
    assert max(steps) - min(steps) <= 1


def test_ringed_row_is_closed_and_tied(layout, read_back):
    core = mirror(layout, "core", NMOS, 1.0, 0.5, 2)
    top = ringed(layout, "block", core, "p", "VSS", pins=[("IN", "gate"), "OUT"])
    written = read_back(layout)

    assert [(ring.kind, ring.net) for ring in top.rings] == [("p", "VSS")]
    assert top.rings[0].inner.contains(core.bbox)
    assert top.fingers == core.fingers and top.dummies == core.dummies
    assert_same_bbox(written, top)
    assert [(port.net, port.layer, port.role) for port in top.ports] == [
        ("IN", "Metal2", "pin"), ("OUT", "Metal2", "pin"), ("VSS", "Metal2", "pin")]
    assert top.port("IN").box == core.port("IN", role="gate").box

    # rail tie across the ring, a via on the ring's metal at each end
    outer = top.rings[0].outer
    tie = top.port("VSS").box
    assert (tie.left, tie.right) == (outer.left, outer.right)
    vias = db.Region(written.cell("block").shapes(written.layout.find_layer(*LAYERS["Via1"])))
    assert vias.count() == 2
    ring_metal = written.region("block_ring", "Metal1")
    assert (vias - ring_metal).is_empty()
    assert (vias - written.to_region(tie)).is_empty()

    for port in top.ports:
        box = written.to_region(port.box)
        assert (box - written.region("block", PIN_LAYERS[port.layer])).is_empty()
        labels = [text for text, x, y in written.texts("block", TEXT_LAYERS[port.layer])
                  if port.box.left <= x <= port.box.right and port.box.bottom <= y <= port.box.top]
        assert labels == [port.net]


def test_ringed_pmos_row_takes_the_well_ring(layout, read_back):
    core = mirror(layout, "core", PMOS, 2.0, 0.5, 2)
    top = ringed(layout, "block", core, "n", "VDD", pins=[("IN", "diffusion"), ("OUT", "diffusion")])
    written = read_back(layout)
    assert top.port("IN").box == core.port("IN", role="diffusion").box
    assert (written.region("block", "Activ") - written.region("block", "NWell")).is_empty()


def custom_core(layout, tracks):
    """A bare cell with Metal2 tracks, each (net, role, box), standing in for a drawn primitive."""
    cell = layout.create_cell("custom")
    canvas = Canvas(layout, cell)
    ports = [Port(net, "Metal2", canvas.box("Metal2", *edges), role) for net, role, edges in tracks]
    return Primitive(cell=cell, bbox=cell_bbox(cell), ports=ports)


def test_default_pins_label_every_net_but_the_rail(layout):
    core = custom_core(layout, [("A", "diffusion", (0.0, 0.0, 2.0, 0.26)),
                                ("B", "gate", (0.0, 1.0, 2.0, 1.26)),
                                ("VSS", "diffusion", (0.0, -1.0, 2.0, -0.74))])
    top = ringed(layout, "block", core, "p", "VSS")
    assert [port.net for port in top.ports] == ["A", "B", "VSS"]


def bad_ringed(layout, change):
    core = mirror(layout, "core", NMOS, 1.0, 0.5, 2)
    arguments = dict(name="block", core=core, kind="p", rail="VSS", pins=[("IN", "gate"), "OUT"])
    arguments.update(change)
    count = layout.cells()
    return count, lambda: ringed(layout, **arguments)


@pytest.mark.parametrize("parameter, change", [
    ("name", dict(name="")),
    ("name", dict(name="core")),
    ("name", dict(name="bystander")),
    ("kind", dict(kind="n")),
    ("kind", dict(kind="x")),
    ("rail", dict(rail="")),
    ("rail", dict(rail="GND")),
    ("pins", dict(pins=None)),
    ("pins", dict(pins=["IN", "OUT"])),
    ("pins", dict(pins="OUT")),
    ("pins", dict(pins=["NONE"])),
    ("pins", dict(pins=[("IN", "ring")])),
    ("pins", dict(pins=[("IN", "drain")])),
    ("pins", dict(pins=["OUT", "OUT"])),
    ("pins", dict(pins=["VSS"])),
    ("pins", dict(pins=[("IN",)])),
    ("width", dict(width=0.25)),
    ("width", dict(width=float("nan"))),
    ("clearance", dict(clearance="0.6")),
    ("core", dict(core=None)),
    ("core", dict(core=Box(0.0, 0.0, 1.0, 1.0))),
], ids=["empty-name", "name-of-the-core", "taken-name", "well-ring-around-nmos", "unknown-kind", "empty-rail",
        "rail-not-in-core", "default-pins-ambiguous", "pin-ambiguous",
        "pins-text", "pin-not-in-core", "pin-role-absent", "pin-role-unknown", "pin-twice", "rail-as-pin",
        "pin-one-tuple", "width-holds-no-contact", "width-nan", "clearance-text", "no-core", "core-box"])
def test_bad_ringed_draws_nothing(layout, parameter, change):
    count, call = bad_ringed(layout, change)
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        call()
    assert layout.cells() == count


def test_rail_needs_a_diffusion_track(layout):
    terminals = {"A": Terminals(gate="GA", drain="DA", source="S")}
    core = finger_row(layout, "core", NMOS, 1.0, 0.5, "DAAD", terminals, "S")
    count = layout.cells()
    with pytest.raises(ValueError, match="^rail: core has no Metal2 diffusion track of GA"):
        ringed(layout, "block", core, "p", "GA", pins=["DA", "S"])
    assert layout.cells() == count
    assert ringed(layout, "block", core, "p", "S").port("GA").role == "pin"


def test_ringed_refuses_a_taken_ring_name(layout):
    layout.create_cell("block_ring")
    count, call = bad_ringed(layout, {})
    with pytest.raises(ValueError, match="^name: cell 'block_ring' is already in the layout"):
        call()
    assert layout.cells() == count


def test_ringed_refuses_a_substrate_ring_around_a_well(layout):
    core = mirror(layout, "core", PMOS, 2.0, 0.5, 2)
    count = layout.cells()
    with pytest.raises(ValueError, match="^kind: a p\\+ substrate ring would leave the n-well of core untied"):
        ringed(layout, "block", core, "p", "VDD", pins=[("IN", "gate"), "OUT"])
    assert layout.cells() == count


def test_ringed_refuses_a_core_of_another_layout(layout):
    other = db.Layout()
    other.dbu = layout.dbu
    core = mirror(other, "core", NMOS, 1.0, 0.5, 2)
    count = layout.cells()
    with pytest.raises(ValueError, match="^core: cell core is not in this layout"):
        ringed(layout, "block", core, "p", "VSS", pins=[("IN", "gate"), "OUT"])
    assert layout.cells() == count


def test_rail_tie_that_would_cross_other_metal_is_refused(layout):
    core = custom_core(layout, [("VSS", "diffusion", (0.0, 0.0, 1.0, 0.26)),
                                ("OUT", "diffusion", (2.0, 0.0, 3.0, 0.26))])
    count = layout.cells()
    with pytest.raises(ValueError, match="^rail: the tie of VSS out to the ring would cross other Metal2"):
        ringed(layout, "block", core, "p", "VSS")
    assert layout.cells() == count
