import klayout.db as db
import pytest

from andrailkit.layout import Box, guard_ring
from andrailkit.layout.rings import CLEARANCE, side_positions
from andrailkit.layout.tech import GRID, RULES, on_grid

from conftest import assert_same_bbox

AROUNDS = {
    "square": Box(0.0, 0.0, 3.0, 3.0),
    "wide": Box(-1.575, -2.975, 29.89, 2.515),
    "tall": Box(0.5, -4.0, 1.2, 7.3),
}
COVER = {"p": "pSD", "n": "NWell"}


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
        assert port.net == "VDD" and port.layer == "Metal1"
        assert (written.to_region(port.box) - metal).is_empty()


@pytest.mark.parametrize("parameter, change", [
    ("kind", dict(kind="x")),
    ("kind", dict(kind="P")),
    ("width", dict(width=0.25)),
    ("clearance", dict(clearance=0.1)),
    ("net", dict(net="")),
], ids=["unknown-kind", "kind-case", "width-holds-no-contact", "clearance-below-act-b", "empty-net"])
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(around=AROUNDS["square"], kind="p", net="VSS")
    arguments.update(change)
    cells = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        guard_ring(layout, "ring", **arguments)
    assert layout.cells() == cells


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
