import klayout.db as db
import pytest

from andrailkit.layout import Terminals, finger_row
from andrailkit.layout.fingers import strip_nets
from andrailkit.layout.tech import DEVICES, RULES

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
    ("device", dict(device=None)),
    ("l", dict(l=0.12)),
    ("pattern", dict(pattern="AABBAA")),
    ("pattern", dict(pattern="DAABBAA")),
    ("pattern", dict(pattern="AABBAAD")),
    ("pattern", dict(pattern="")),
    ("pattern", dict(pattern="DAD")),
    ("pattern", dict(pattern=["D", "A", "A", "D"])),
    ("w", dict(w=0.25)),
    ("w", dict(w=0.295)),
    ("l", dict(l=0.125)),
    ("w", dict(w=0.6425)),
    ("l", dict(l=0.2425)),
    ("w", dict(w="2")),
    ("w", dict(w=None)),
    ("w", dict(w=True)),
    ("w", dict(w=float("nan"))),
    ("w", dict(w=float("inf"))),
    ("w", dict(w=10 ** 400)),
    ("l", dict(l="0.5")),
    ("l", dict(l=float("nan"))),
    ("l", dict(l=-float("inf"))),
    ("w", dict(w=10.005)),
    ("w", dict(w=1000.0)),
    ("l", dict(l=10.005)),
], ids=["unknown-device", "no-device", "l-below-gat-a", "no-dummy-ends", "no-dummy-right", "no-dummy-left",
        "zero-fingers", "run-ends-on-drain", "pattern-not-text", "w-holds-no-contact", "w-one-step-short",
        "l-one-step-short", "w-off-grid", "l-off-grid", "w-text", "w-none", "w-bool", "w-nan", "w-inf",
        "w-huge-integer", "l-text", "l-nan", "l-minus-inf", "w-one-step-past-the-model",
        "w-1000-um", "l-one-step-past-the-model"])
def test_bad_parameter_draws_nothing(layout, parameter, change):
    arguments = dict(device=NMOS, w=1.0, l=0.5, pattern="DAABBAAD")
    arguments.update(change)
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        row(layout, arguments["pattern"], arguments["device"], arguments["w"], arguments["l"])
    assert layout.cells() == count


@pytest.mark.parametrize("parameter, devices, dummy_net", [
    ("devices", {"A": Terminals(gate="GA", drain="", source="S")}, "S"),
    ("devices", {"A": Terminals(gate=None, drain="DA", source="S")}, "S"),
    ("devices", {"A": ("GA", "DA", "S")}, "S"),
    ("devices", {"AB": TERMINALS["A"]}, "S"),
    ("devices", [("A", TERMINALS["A"])], "S"),
    ("dummy_net", {"A": TERMINALS["A"]}, ""),
    ("dummy_net", {"A": TERMINALS["A"]}, None),
    ("dummy_net", {"A": TERMINALS["A"]}, "V SS"),
], ids=["empty-drain", "no-gate", "tuple-not-terminals", "two-letters", "list-not-dict", "empty-dummy-net",
        "no-dummy-net", "dummy-net-with-space"])
def test_bad_devices_draw_nothing(layout, parameter, devices, dummy_net):
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        finger_row(layout, "row", NMOS, 1.0, 0.5, "DAAD", devices, dummy_net)
    assert layout.cells() == count


@pytest.mark.parametrize("name", ["", None, 5, "row one", "bystander"],
                         ids=["empty", "none", "number", "space", "taken"])
def test_bad_name_draws_nothing(layout, name):
    count = layout.cells()
    with pytest.raises(ValueError, match="^name:"):
        row(layout, "DAAD", name=name)
    assert layout.cells() == count
    assert not layout.has_cell("bystander$1")


def test_layout_that_is_no_layout():
    with pytest.raises(ValueError, match="^layout:"):
        finger_row(None, "row", NMOS, 1.0, 0.5, "DAAD", {"A": TERMINALS["A"]}, "S")


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("w, l", [(10.0, 0.5), (1.0, 10.0), (10.0, 10.0)])
def test_largest_model_sizes_draw(layout, read_back, device, w, l):
    primitive = row(layout, "DAABBD", device, w, l)
    written = read_back(layout)
    assert_same_bbox(written, primitive)
    assert read_gates(written, primitive) == "DAABBD"


def test_greatest_gates_of_one_device_draw(layout, read_back):
    pattern = "D" + "A" * 100 + "BB" + "D"
    primitive = row(layout, pattern)
    assert primitive.fingers.count("A") == DEVICES[NMOS]["max_gates"] == 100
    written = read_back(layout)
    assert len(gate_regions(written, "row")) == len(pattern)


# one finger of B after an odd run of A is a valid row, so only the gate count refuses it
PAST = {"A": Terminals(gate="GA", drain="X", source="S"), "B": Terminals(gate="GB", drain="X", source="S")}


@pytest.mark.parametrize("pattern, devices", [
    ("D" + "A" * 101 + "B" + "D", PAST),
    ("D" + "A" * 102 + "BB" + "D", TERMINALS),
    ("D" + "AA" + "B" * 102 + "D", TERMINALS),
], ids=["101-of-a", "102-of-a", "102-of-b"])
@pytest.mark.parametrize("device, kit_name", [(NMOS, "nmos_maxNG"), (PMOS, "pmos_maxNG")])
def test_gates_past_the_kit_draw_nothing(layout, pattern, devices, device, kit_name):
    strip_nets(pattern, devices, "S")
    count = layout.cells()
    with pytest.raises(ValueError, match=rf"^pattern: 10[12] fingers of device [AB] .*\({kit_name} of the kit\)"):
        row(layout, pattern, device, devices=devices)
    assert layout.cells() == count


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
