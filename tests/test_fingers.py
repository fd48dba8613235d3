import klayout.db as db
import pytest

from andrailkit.layout import Terminals, finger_row
from andrailkit.layout.tech import RULES

from conftest import assert_same_bbox, gate_regions, read_pattern

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
TERMINALS = {
    "A": Terminals(gate="GA", drain="DA", source="S"),
    "B": Terminals(gate="GB", drain="DB", source="S"),
}
DRAINS = {"DA": "A", "DB": "B"}
GATES = {"GA": "A", "GB": "B"}


def row(layout, pattern, device=NMOS, w=1.0, l=0.5, devices=None, name="row"):
    if devices is None:
        devices = {letter: TERMINALS[letter] for letter in sorted(set(pattern) - {"D"})}
    return finger_row(layout, name, device, w, l, pattern, devices, "S")


def read_gates(written, primitive):
    """Finger letters read from the GDS: a finger is named by the Metal2 track under its gate contact."""
    name = primitive.cell.name
    dbu = written.dbu
    poly = written.region(name, "GatPoly")
    contacts = written.region(name, "Cont")
    letters = ""
    for channel in gate_regions(written, name):
        gate = poly.interacting(db.Region(channel))
        nets = set()
        for contact in (contacts & gate).each():
            x, y = contact.bbox().center().x * dbu, contact.bbox().center().y * dbu
            nets |= {port.net for port in primitive.ports
                     if port.box.left <= x <= port.box.right and port.box.bottom <= y <= port.box.top}
        assert len(nets) <= 1, f"gate at x = {channel.bbox().left * dbu} meets tracks {nets}"
        letters += GATES[nets.pop()] if nets else "D"
    return letters


@pytest.mark.parametrize("device, w, l, pattern", [
    (NMOS, 1.0, 0.13, "DAABBBBD"),
    (PMOS, 2.0, 0.5, "DBBBBAAD"),
    (PMOS, 0.5, 2.0, "DAAD"),
])
def test_bbox_matches_gds(layout, read_back, device, w, l, pattern):
    primitive = row(layout, pattern, device, w, l)
    assert_same_bbox(read_back(layout), primitive)


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("pattern", ["DAABBBBD", "DBBBBAAD"])
def test_fingers_follow_the_pattern(layout, read_back, device, pattern):
    primitive = row(layout, pattern, device)
    written = read_back(layout)
    name = primitive.cell.name

    assert primitive.fingers == pattern
    assert read_pattern(written, primitive, DRAINS) == pattern
    assert read_gates(written, primitive) == pattern

    # every finger crosses the whole activ
    activ = written.region(name, "Activ")
    assert activ.count() == 1
    channels = gate_regions(written, name)
    assert len(channels) == len(pattern)
    for channel in channels:
        assert channel.bbox().height() == activ.bbox().height()
    poly = written.region(name, "GatPoly").interacting(activ)
    assert (poly - activ).count() == 2 * len(pattern)

    # dummies at both ends
    assert [dummy.index for dummy in primitive.dummies] == [0, len(pattern) - 1]
    for dummy, channel in zip(primitive.dummies, (channels[0], channels[-1])):
        assert dummy.gate.to_dbox().to_itype(written.dbu) == channel.bbox()


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("w, l", [(0.645, 0.24), (0.30, 0.515), (1.0, 0.18), (0.305, 0.135), (3.335, 0.13)])
def test_odd_grid_and_short_sizes_draw(layout, read_back, device, w, l):
    # the canvas refuses an off-grid edge, so a row that draws at all was rounded once
    pattern = "DAABBBBD"
    primitive = row(layout, pattern, device, w, l)
    written = read_back(layout)
    assert_same_bbox(written, primitive)
    assert read_gates(written, primitive) == pattern
    assert read_pattern(written, primitive, DRAINS) == pattern


def test_swapped_roles_mirror_each_other(layout):
    left = row(layout, "DAABBBBD", name="left")
    right = row(layout, "DBBBBAAD", name="right")
    assert left.fingers == right.fingers[::-1]
    assert left.bbox == right.bbox
    assert left.fingers.count("A") == 2 and left.fingers.count("B") == 4


@pytest.mark.parametrize("device, implant", [(NMOS, None), (PMOS, "pSD")])
def test_implant_and_well_cover_the_activ(layout, read_back, device, implant):
    primitive = row(layout, "DAAD", device)
    written = read_back(layout)
    activ = written.region(primitive.cell.name, "Activ")
    if implant is None:
        assert written.region(primitive.cell.name, "pSD").is_empty()
        assert written.region(primitive.cell.name, "NWell").is_empty()
    else:
        assert (activ - written.region(primitive.cell.name, "pSD")).is_empty()
        assert (activ - written.region(primitive.cell.name, "NWell")).is_empty()


@pytest.mark.parametrize("parameter, change", [
    ("device", dict(device="nokit")),
    ("l", dict(l=0.12)),
    ("pattern", dict(pattern="AABBAA")),
    ("pattern", dict(pattern="DAABBAA")),
    ("pattern", dict(pattern="AABBAAD")),
    ("pattern", dict(pattern="")),
    ("pattern", dict(pattern="DAD")),
    ("w", dict(w=0.25)),
    ("w", dict(w=0.295)),
    ("l", dict(l=0.125)),
    ("w, l", dict(w=0.6425)),
    ("w, l", dict(l=0.2425)),
], ids=["unknown-device", "l-below-gat-a", "no-dummy-ends", "no-dummy-right", "no-dummy-left",
        "zero-fingers", "run-ends-on-drain", "w-holds-no-contact", "w-one-step-short",
        "l-one-step-short", "w-off-grid", "l-off-grid"])
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(device=NMOS, w=1.0, l=0.5, pattern="DAABBAAD")
    arguments.update(change)
    cells = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        row(layout, arguments["pattern"], arguments["device"], arguments["w"], arguments["l"])
    assert layout.cells() == cells


def test_pattern_without_device_fingers_draws_nothing(layout):
    cells = layout.cells()
    with pytest.raises(ValueError, match="^pattern:"):
        row(layout, "DD", devices={})
    assert layout.cells() == cells


def test_least_width_is_accepted(layout, read_back):
    least = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 6)
    primitive = row(layout, "DAAD", w=least)
    assert_same_bbox(read_back(layout), primitive)


def test_psd_encloses_pmos_gates_by_psd_i(layout, read_back):
    primitive = row(layout, "DAABBBBD", PMOS)
    written = read_back(layout)
    psd = written.region(primitive.cell.name, "pSD")
    margin = round(RULES["pSD.i"] / written.dbu)
    for channel in gate_regions(written, primitive.cell.name):
        assert (db.Region(channel.bbox().enlarged(margin, margin)) - psd).is_empty()
