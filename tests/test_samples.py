import klayout.db as db
import pytest

from andrailkit.layout import Box, mirror_pattern
from andrailkit.layout.samples import SAMPLES, ringed_mirror
from andrailkit.layout.tech import PIN_LAYERS, TEXT_LAYERS

from conftest import assert_same_bbox, gate_regions

NAMES = sorted(SAMPLES)


@pytest.mark.parametrize("name", NAMES)
def test_bbox_matches_gds(samples, name):
    sample, written = samples[name]
    assert sample.cell.name == name
    assert_same_bbox(written, sample)


@pytest.mark.parametrize("name", NAMES)
def test_ports_lie_on_their_metal(samples, name):
    sample, written = samples[name]
    assert {port.net for port in sample.ports} == set(SAMPLES[name]["nets"])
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
    assert sample.fingers == pattern
    assert [dummy.index for dummy in sample.dummies] == [0, len(pattern) - 1]
    assert len(gate_regions(written, name)) == len(pattern)

    assert [(ring.kind, ring.net) for ring in sample.rings] == [(setup["ring"], setup["nets"][2])]
    row = written.cell(f"{name}_row").dbbox()
    assert sample.rings[0].inner.contains(Box.from_dbox(row))


BAD = [
    ("device", dict(device="nokit")),
    ("l", dict(l=0.12)),
    ("ratio", dict(ratio=2.5)),
    ("ratio", dict(ratio=0)),
    ("kind", dict(ring="x")),
]
BAD_IDS = ["unknown-device", "l-below-gat-a", "ratio-not-whole", "ratio-zero", "unknown-ring-kind"]


def bad_sample(layout, change):
    arguments = dict(SAMPLES["nmos_mirror_1to4"])
    arguments.update(change)
    ringed_mirror(layout, "bad", **arguments)


@pytest.mark.parametrize("parameter, change", BAD, ids=BAD_IDS)
def test_bad_parameter_names_itself(parameter, change):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        bad_sample(db.Layout(), change)


@pytest.mark.parametrize("parameter, change", BAD, ids=BAD_IDS)
def test_bad_parameter_draws_nothing(layout, parameter, change):
    cells = layout.cells()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        bad_sample(layout, change)
    assert layout.cells() == cells
