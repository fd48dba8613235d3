import klayout.db as db
import pytest

from andrailkit.layout.samples import SAMPLES, build_sample
from andrailkit.layout.tech import LAYERS

NM = 0.001


class Written:
    """A layout read back from the GDS file it was written to."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.dbu = self.layout.dbu

    def cell(self, name):
        cell = self.layout.cell(name)
        assert cell is not None, f"cell {name} is missing from the GDS"
        return cell

    def region(self, cell_name, layer):
        """Drawn shapes of one layer, flattened and merged."""
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell(cell_name).begin_shapes_rec(index)).merged()

    def texts(self, cell_name, layer):
        """Labels of one layer, flattened, as (string, x, y) in um."""
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [(text.string, text.x * self.dbu, text.y * self.dbu)
                for text in db.Texts(self.cell(cell_name).begin_shapes_rec(index)).each()]

    def to_region(self, box):
        return db.Region(box.to_dbox().to_itype(self.dbu))


@pytest.fixture
def layout():
    """A fresh layout holding one unrelated cell."""
    layout = db.Layout()
    layout.dbu = NM
    layout.create_cell("bystander")
    return layout


@pytest.fixture
def read_back(tmp_path):
    def read(layout, name="layout"):
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return Written(path)
    return read


@pytest.fixture(scope="session")
def samples(tmp_path_factory):
    """Every sample cell, built once and read back from its own GDS file."""
    folder = tmp_path_factory.mktemp("samples")
    built, layouts = {}, []
    for name in SAMPLES:
        layout, sample = build_sample(name)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        built[name] = (sample, Written(path))

        # the layouts are kept because a cell dies with its layout
        layouts.append(layout)
    yield built


def assert_same_bbox(written, primitive):
    reported = primitive.bbox
    drawn = written.cell(primitive.cell.name).dbbox()
    assert not drawn.empty(), f"{primitive.cell.name} is empty in the GDS"
    for side in ("left", "bottom", "right", "top"):
        assert getattr(drawn, side) == pytest.approx(getattr(reported, side), abs=NM), \
            f"{primitive.cell.name}: {side} is {getattr(drawn, side)} in the GDS, {getattr(reported, side)} reported"


def gate_regions(written, cell_name):
    """Channels of the drawn gates (GatPoly over Activ), left to right."""
    channels = written.region(cell_name, "GatPoly") & written.region(cell_name, "Activ")
    return sorted(channels.each(), key=lambda polygon: polygon.bbox().left)


def read_pattern(written, primitive, drains):
    """Finger letters read from the GDS: a finger is named by the drain net of its strips.

    drains maps a drain net to its device letter. Every strip is tied by its Via1 below
    the Activ to one Metal2 port, which gives the strip's net.
    """
    name = primitive.cell.name
    dbu = written.dbu
    activ = written.region(name, "Activ").bbox()
    strips = []
    for via in written.region(name, "Via1").each():
        box = via.bbox()
        if box.top > activ.bottom:
            continue
        x, y = box.center().x * dbu, box.center().y * dbu
        nets = [port.net for port in primitive.ports
                if port.layer == "Metal2" and port.box.left <= x <= port.box.right
                and port.box.bottom <= y <= port.box.top]
        assert len(nets) == 1, f"strip via at ({x}, {y}) meets ports {nets}"
        strips.append((box.center().x, nets[0]))
    strips.sort()

    letters = ""
    for gate in gate_regions(written, name):
        box = gate.bbox()
        left = [net for x, net in strips if x < box.left]
        right = [net for x, net in strips if x > box.right]
        assert left and right, f"gate at x = {box.left * dbu} has no strip on one side"
        found = {left[-1], right[0]} & set(drains)
        assert len(found) <= 1, f"gate at x = {box.left * dbu} lies between drains {found}"
        letters += drains[found.pop()] if found else "D"
    return letters
