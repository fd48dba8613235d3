import klayout.db as db
import pytest

from andrailkit.layout import Box, mirror_pattern, ringed_mirror
from andrailkit.layout.samples import SAMPLES
from andrailkit.layout.tech import PIN_LAYERS, TEXT_LAYERS

from conftest import assert_same_bbox, gate_regions

NAMES = sorted(SAMPLES)
PATTERNS = {
    "nmos_mirror_1to4": "DBBBBAABBBBD",
    "pmos_mirror_1to2": "DBBAABBD",
    **{f"{device}_mirror_{size}": "DBBAAAABBD" for device in ("nmos", "pmos")
       for size in ("w0p645_l0p24", "w0p30_l0p515", "w1p00_l0p18")},
}


@pytest.mark.parametrize("name", NAMES)
def test_bbox_matches_gds(samples, name):
    sample, written = samples[name]
    assert sample.cell.name == name
    assert_same_bbox(written, sample)


@pytest.mark.parametrize("name", NAMES)
def test_ports_lie_on_their_metal(samples, name):
    sample, written = samples[name]
    assert [port.net for port in sample.ports] == list(SAMPLES[name]["nets"])
    assert all(port.role == "pin" for port in sample.ports)
    for port in sample.ports:
        assert port.layer in TEXT_LAYERS, port
        box = written.to_region(port.box)
        assert not box.is_empty(), port
        assert (box - written.region(name, port.layer)).is_empty(), f"{port} is not all {port.layer}"
        assert (box - written.region(name, PIN_LAYERS[port.layer])).is_empty(), f"{port} has no pin shape"


@pytest.mark.parametrize("name", NAMES)
def test_ports_carry_their_labels(samples, name):
    sample, written = samples[name]
    for port in sample.ports:
        labels = [(x, y) for text, x, y in written.texts(name, TEXT_LAYERS[port.layer]) if text == port.net]
        inside = [(x, y) for x, y in labels
                  if port.box.left <= x <= port.box.right and port.box.bottom <= y <= port.box.top]
        assert inside, f"no {port.net} label on {TEXT_LAYERS[port.layer]} inside {port.box}, found {labels}"


@pytest.mark.parametrize("name", NAMES)
def test_every_label_names_a_port(samples, name):
    sample, written = samples[name]
    for metal, layer in TEXT_LAYERS.items():
        for text, x, y in written.texts(name, layer):
            assert any(port.net == text and port.layer == metal
                       and port.box.left <= x <= port.box.right and port.box.bottom <= y <= port.box.top
                       for port in sample.ports), f"label {text} at ({x}, {y}) on {layer} names no port"


@pytest.mark.parametrize("name", NAMES)
def test_ports_of_different_nets_do_not_touch(samples, name):
    sample, written = samples[name]
    islands = {}
    for port in sample.ports:
        metal = written.region(name, port.layer)
        touched = metal.interacting(written.to_region(port.box))
        touched = {(port.layer, str(polygon)) for polygon in touched.each()}
        islands.setdefault(port.net, set()).update(touched)
    nets = sorted(islands)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            assert not islands[net] & islands[other], f"{net} and {other} share a metal shape"


@pytest.mark.parametrize("name", NAMES)
def test_mirror_sits_inside_its_ring(samples, name):
    sample, written = samples[name]
    setup = SAMPLES[name]
    pattern = mirror_pattern(setup["ratio"])
    assert sample.fingers == pattern == PATTERNS[name]
    assert [dummy.index for dummy in sample.dummies] == [0, len(pattern) - 1]
    assert len(gate_regions(written, name)) == len(pattern)

    assert [(ring.kind, ring.net) for ring in sample.rings] == [(setup["kind"], setup["nets"][2])]
    row = written.cell(f"{name}_row").dbbox()
    assert sample.rings[0].inner.contains(Box.from_dbox(row))


BAD = [
    ("device", dict(device="nokit")),
    ("l", dict(l=0.12)),
    ("w", dict(w="1.0")),
    ("w", dict(w=float("nan"))),
    ("ratio", dict(ratio=2.5)),
    ("ratio", dict(ratio=0)),
    ("ratio", dict(ratio=1000)),
    ("diode_fingers", dict(ratio=3, diode_fingers=2)),
    ("nets", dict(nets=("IN", "OUT", ""))),
    ("kind", dict(kind="x")),
    ("kind", dict(kind="n")),
    ("width", dict(width=0.25)),
    ("width", dict(width=float("inf"))),
    ("clearance", dict(clearance=0.1)),
    ("clearance", dict(clearance=None)),
]
BAD_IDS = ["unknown-device", "l-below-gat-a", "w-text", "w-nan", "ratio-not-whole", "ratio-zero", "ratio-1000",
           "asymmetric-diode-fingers", "empty-rail", "unknown-ring-kind", "well-ring-around-nmos",
           "width-holds-no-contact", "width-inf", "clearance-below-act-b", "no-clearance"]


def bad_sample(layout, change, name="bad"):
    arguments = dict(SAMPLES["nmos_mirror_1to4"])
    arguments.update(change)
    ringed_mirror(layout, name, **arguments)


@pytest.mark.parametrize("parameter, change", BAD, ids=BAD_IDS)
def test_bad_parameter_names_itself(parameter, change):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        bad_sample(db.Layout(), change)


@pytest.mark.parametrize("parameter, change", BAD, ids=BAD_IDS)
def test_bad_parameter_draws_nothing(layout, parameter, change):
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        bad_sample(layout, change)
    assert layout.cells() == count


@pytest.mark.parametrize("taken", ["bad", "bad_row", "bad_ring"])
def test_taken_cell_name_draws_nothing(layout, taken):
    layout.create_cell(taken)
    count = layout.cells()
    with pytest.raises(ValueError, match=f"^name: cell '{taken}' is already in the layout"):
        bad_sample(layout, {})
    assert layout.cells() == count


@pytest.mark.parametrize("name", ["", None, "bad cell"], ids=["empty", "none", "space"])
def test_bad_cell_name_draws_nothing(layout, name):
    count = layout.cells()
    with pytest.raises(ValueError, match="^name:"):
        bad_sample(layout, {}, name)
    assert layout.cells() == count


@pytest.mark.parametrize("device, kind, rail", [("sg13_lv_nmos", "p", "VSS"), ("sg13_lv_pmos", "n", "VDD")])
def test_defaults_follow_the_device(layout, device, kind, rail):
    sample = ringed_mirror(layout, "block", device, 1.0, 0.5, 3)
    assert [(ring.kind, ring.net) for ring in sample.rings] == [(kind, rail)]
    assert [port.net for port in sample.ports] == ["IN", "OUT", rail]
    assert sample.fingers == "DBBBBBBAAAABBBBBBD"
    assert {cell.name for cell in layout.each_cell()} >= {"block", "block_row", "block_ring"}


def test_written_gds_reads_back(layout, read_back):
    ringed_mirror(layout, "block", "sg13_lv_nmos", 0.30, 0.13, 1)
    written = read_back(layout)
    assert {written.cell(name).name for name in ("block", "block_row", "block_ring")}
