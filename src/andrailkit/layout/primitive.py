from dataclasses import dataclass, field

import klayout.db as db

from .tech import GRID, LAYERS, PIN_LAYERS, TEXT_LAYERS, on_grid, snap, snap_down


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"box: corners out of order in {self}")

    @property
    def width(self):
        return round(self.right - self.left, 6)

    @property
    def height(self):
        return round(self.top - self.bottom, 6)

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def contains(self, other):
        return (self.left <= other.left and self.bottom <= other.bottom
                and self.right >= other.right and self.top >= other.top)

    def to_dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)

    @classmethod
    def from_dbox(cls, box):
        return cls(round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6))


# what a port is, so that a net with several ports can be told apart
ROLES = {
    "gate": "Metal2 track of a gate level, above a finger row",
    "diffusion": "Metal2 track of source or drain strips, below a finger row",
    "ring": "Metal1 band of a guard ring",
    "pin": "labelled pin of a top cell, with its pin shape and text",
}


@dataclass(frozen=True)
class Port:
    net: str
    layer: str
    box: Box
    role: str

    def __post_init__(self):
        if not isinstance(self.role, str) or self.role not in ROLES:
            raise ValueError(f"role: {self.role!r} is not one of {', '.join(ROLES)}")


@dataclass(frozen=True)
class Ring:
    kind: str          # "p" substrate ring or "n" well ring
    net: str
    outer: Box
    inner: Box


@dataclass(frozen=True)
class Dummy:
    index: int         # finger position in its row
    gate: Box


@dataclass
class Primitive:
    cell: db.Cell
    bbox: Box
    ports: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    fingers: str = ""

    def port(self, net, layer=None, role=None):
        """The one port of a net; layer and role narrow the choice, and two matches are an error."""
        if role is not None and (not isinstance(role, str) or role not in ROLES):
            raise ValueError(f"role: {role!r} is not one of {', '.join(ROLES)}")
        found = [port for port in self.ports
                 if port.net == net and (layer is None or port.layer == layer)
                 and (role is None or port.role == role)]
        if not found:
            where = "".join(f" {key} {value}" for key, value in (("on", layer), ("as", role)) if value)
            raise KeyError(f"{self.cell.name}: no port of net {net}{where}")
        if len(found) > 1:
            kinds = ", ".join(f"{port.role} on {port.layer}" for port in found)
            raise ValueError(f"{self.cell.name}: net {net} has {len(found)} ports ({kinds}); "
                             f"name a role ({', '.join(ROLES)})")
        return found[0]


class Canvas:
    """Draws boxes in um into one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        # edges rounded one by one can close a space by a grid step, so callers round once and pass grid values
        edges = (left, bottom, right, top)
        if not all(on_grid(edge) for edge in edges):
            raise ValueError(f"{self.cell.name}: {name} box {edges} is off the {GRID} um grid")
        box = Box(*(snap(edge) for edge in edges))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.cell.name}: empty {name} box {box}")
        self.cell.shapes(self.layer(name)).insert(box.to_dbox())
        return box

    def square(self, name, x, y, size):
        # round the corner down, not each edge, so an off-grid centre keeps the size (a 0.165 um cut is a
        # ContBar) and centres with the same offset from the grid move alike
        left, bottom = snap_down(x - size / 2), snap_down(y - size / 2)
        return self.box(name, left, bottom, left + size, bottom + size)

    def label(self, metal, net, box):
        """Pin shape and text of a port, on a metal that already carries the net."""
        self.cell.shapes(self.layer(PIN_LAYERS[metal])).insert(box.to_dbox())
        x, y = box.center
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.layer(TEXT_LAYERS[metal])).insert(text)
        return Port(net, metal, box, "pin")


def cell_bbox(cell):
    return Box.from_dbox(cell.dbbox())
