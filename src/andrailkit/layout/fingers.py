from dataclasses import dataclass

from .checks import check_length, check_names, check_net
from .primitive import Box, Canvas, Dummy, Port, Primitive, cell_bbox
from .tech import DEVICES, GRID, RULES, on_grid, snap, snap_down

DUMMY = "D"

# strap geometry, um
STRIP = 0.22              # metal1 over a diffusion strip
PAD = 0.31                # metal1 pad over a gate contact, meets M1.d
HEAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
TRACK = 0.26              # metal2 tracks and metal3 jumpers
LEVEL = 0.50              # pitch of gate levels and of tracks
# activ edge to gate contact: the pad above then clears the strips' metal1 by M1.b, which binds at short L
GATE_CONTACT_GAP = round(RULES["M1.b"] + PAD / 2 - RULES["Cnt.a"] / 2, 6)
TRACK_GAP = 0.80          # activ edge to the first source/drain track
JUMPER_GAP = 0.40         # activ edge to the first metal3 jumper
MIN_TRACK = 0.60          # metal2 track length, meets Mn.d


@dataclass(frozen=True)
class Terminals:
    gate: str
    drain: str
    source: str


def contact_count(width):
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    return int((width - 2 * RULES["Cnt.c"] + RULES["Cnt.b"]) / pitch + 1e-9)


def check_size(device, w, l):
    """Device, and the W and L of one finger against the contact column, Gat.a and the models."""
    if not isinstance(device, str) or device not in DEVICES:
        raise ValueError(f"device: unknown device {device!r}, expected one of {sorted(DEVICES)}")
    check_length("w", w)
    check_length("l", l)
    for parameter, value in (("w", w), ("l", l)):
        if not on_grid(value):
            raise ValueError(f"{parameter}: {value} um is off the {GRID} um grid")
    least_w = snap(RULES["Cnt.a"] + 2 * RULES["Cnt.c"])
    low_w, high_w = DEVICES[device]["w_range"]
    low_l, high_l = DEVICES[device]["l_range"]
    if w < least_w - 1e-9:
        raise ValueError(f"w: {w} um holds no contact column (Cnt.a + 2 Cnt.c = {least_w} um)")
    if w > high_w + 1e-9:
        raise ValueError(f"w: {w} um per finger is past the {device} model's {low_w} to {high_w} um")
    if l < RULES["Gat.a"] - 1e-9:
        raise ValueError(f"l: {l} um is below Gat.a ({RULES['Gat.a']} um)")
    if not low_l - 1e-9 <= l <= high_l + 1e-9:
        raise ValueError(f"l: {l} um is outside the {device} model's {low_l} to {high_l} um")


def check_row(device, w, l, pattern, devices, dummy_net):
    """Every check that finger_row makes on its row, with nothing drawn."""
    check_size(device, w, l)
    if not isinstance(pattern, str):
        raise ValueError(f"pattern: {pattern!r} is no string of finger letters")
    if not isinstance(devices, dict):
        raise ValueError(f"devices: {devices!r} is no dict of letters to Terminals")
    for letter, terminals in devices.items():
        if not isinstance(letter, str) or len(letter) != 1:
            raise ValueError(f"devices: {letter!r} is no single letter")
        if not isinstance(terminals, Terminals):
            raise ValueError(f"devices: {letter} maps to {terminals!r}, not to Terminals")
        for role in ("gate", "drain", "source"):
            check_net("devices", getattr(terminals, role), f"name for the {role} of {letter}")
    check_net("dummy_net", dummy_net)
    if not pattern:
        raise ValueError("pattern: zero fingers")
    if pattern[0] != DUMMY or pattern[-1] != DUMMY:
        raise ValueError(f"pattern: {pattern!r} must begin and end with a dummy {DUMMY!r}")
    if not pattern.strip(DUMMY):
        raise ValueError(f"pattern: {pattern!r} has zero device fingers")
    if DUMMY in devices:
        raise ValueError(f"devices: {DUMMY!r} is reserved for dummies")
    unknown = sorted(set(pattern) - set(devices) - {DUMMY})
    if unknown:
        raise ValueError(f"pattern: letters {unknown} name no device")
    unused = sorted(set(devices) - set(pattern))
    if unused:
        raise ValueError(f"pattern: devices {unused} have no finger")
    most = DEVICES[device]["max_gates"]
    for letter in sorted(devices):
        if pattern.count(letter) > most:
            raise ValueError(f"pattern: {pattern.count(letter)} fingers of device {letter} are past the "
                             f"{most} gates of one device ({DEVICES[device]['kit_name']}_maxNG of the kit)")
    strip_nets(pattern, devices, dummy_net)


def strip_nets(pattern, devices, dummy_net):
    """Net of every diffusion strip; strip i lies left of finger i."""
    nets = [None] * (len(pattern) + 1)
    for index, letter in enumerate(pattern):
        left = nets[index]
        if letter == DUMMY:
            if left not in (None, dummy_net):
                raise ValueError(f"pattern: dummy at finger {index} would short {left} to {dummy_net}")
            nets[index] = nets[index + 1] = dummy_net
            continue
        terminals = devices[letter]
        if left is None or left == terminals.source:
            nets[index], nets[index + 1] = terminals.source, terminals.drain
        elif left == terminals.drain:
            nets[index + 1] = terminals.source
        else:
            raise ValueError(f"pattern: finger {index} ({letter}) cannot share a strip with {left}; "
                             f"runs of one device must meet on its source")
    return nets


def finger_row(layout, name, device, w, l, pattern, devices, dummy_net):
    """One row of unit fingers on shared diffusion, assigned by pattern.

    w and l are the width and length of one finger in um. Each letter of pattern is one finger: a
    letter of devices, or D for a dummy tied to dummy_net. A schematic gives a device of n fingers
    as W = n x w with ng = n, and one device holds at most the kit's 100 gates (nmos_maxNG and
    pmos_maxNG). Every check is made before the cell is created.
    """
    check_names(layout, name)
    check_row(device, w, l, pattern, devices, dummy_net)
    nets = strip_nets(pattern, devices, dummy_net)

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    inner = RULES["Cnt.a"] + 2 * RULES["Cnt.f"]
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    pitch = snap(l + inner)
    count = len(pattern)
    width = snap(2 * end + count * l + (count - 1) * inner)

    def gate_left(index):
        return snap(end + index * pitch)

    def strip_x(index):
        return snap(gate_left(index) - RULES["Cnt.f"] - RULES["Cnt.a"] / 2)

    def gate_center(index):
        # an odd number of grid steps in L puts the middle between grid points; the contact goes left
        return snap_down(gate_left(index) + l / 2)

    def gate_head(index, y):
        left, center = gate_left(index), gate_center(index)
        canvas.box("GatPoly", min(left, center - HEAD / 2), y - HEAD / 2,
                   max(left + l, center + HEAD / 2), y + HEAD / 2)

    # diffusion, implant and well
    activ = canvas.box("Activ", 0, 0, width, w)
    if DEVICES[device]["type"] == "p":
        # gates reach the diffusion's edge, so pSD.i sets the enclosure across the row
        canvas.box("pSD", -RULES["pSD.c"], -RULES["pSD.i"], width + RULES["pSD.c"], w + RULES["pSD.i"])

    # levels of gate nets above, tracks of strip nets below
    gate_nets = []
    for letter in pattern:
        if letter != DUMMY and devices[letter].gate not in gate_nets:
            gate_nets.append(devices[letter].gate)
    track_nets = []
    for net in nets:
        if net not in track_nets:
            track_nets.append(net)
    gate_y = {net: snap(w + GATE_CONTACT_GAP + RULES["Cnt.a"] / 2 + k * LEVEL)
              for k, net in enumerate(gate_nets)}
    track_y = {net: snap(-TRACK_GAP - k * LEVEL) for k, net in enumerate(track_nets)}

    # gates
    contacts = contact_count(w)
    contact_pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    dummies = []
    gate_vias = {net: [] for net in gate_nets}
    for index, letter in enumerate(pattern):
        left = gate_left(index)
        center = gate_center(index)
        if letter == DUMMY:
            y = -GATE_CONTACT_GAP - RULES["Cnt.a"] / 2
            poly = canvas.box("GatPoly", left, y - HEAD / 2, left + l, w + RULES["Gat.c"])
            gate_head(index, y)
            canvas.square("Cont", center, y, RULES["Cnt.a"])
            canvas.box("Metal1", strip_x(index) - STRIP / 2, y - PAD / 2, strip_x(index + 1) + STRIP / 2, y + PAD / 2)
            dummies.append(Dummy(index, Box(poly.left, 0, poly.right, w)))
            continue
        net = devices[letter].gate
        y = gate_y[net]
        canvas.box("GatPoly", left, -RULES["Gat.c"], left + l, y + HEAD / 2)
        gate_head(index, y)
        canvas.square("Cont", center, y, RULES["Cnt.a"])
        canvas.square("Metal1", center, y, PAD)
        canvas.square("Via1", center, y, RULES["V1.a"])
        gate_vias[net].append(center)

    # diffusion strips
    strip_vias = {net: [] for net in track_nets}
    column = contacts * RULES["Cnt.a"] + (contacts - 1) * RULES["Cnt.b"]
    first = snap_down((w - column) / 2) + RULES["Cnt.a"] / 2
    for index, net in enumerate(nets):
        x = strip_x(index)
        for k in range(contacts):
            canvas.square("Cont", x, first + k * contact_pitch, RULES["Cnt.a"])
        y = track_y[net]
        canvas.box("Metal1", x - STRIP / 2, y - RULES["V1.a"] / 2 - RULES["V1.c1"], x + STRIP / 2, w)
        canvas.square("Via1", x, y, RULES["V1.a"])
        strip_vias[net].append(x)

    # metal2 tracks, metal3 jumpers where a net is both gate and strip
    jumpers = [net for net in gate_nets if net in track_nets]
    jumper_x = {net: snap(-JUMPER_GAP - k * LEVEL) for k, net in enumerate(jumpers)}
    ports = []
    for net, y, xs, role in ([(n, gate_y[n], gate_vias[n], "gate") for n in gate_nets]
                             + [(n, track_y[n], strip_vias[n], "diffusion") for n in track_nets]):
        xs = list(xs)
        if net in jumper_x:
            xs.append(jumper_x[net])
            canvas.square("Via2", jumper_x[net], y, RULES["Vn.a"])
        reach = RULES["V1.a"] / 2 + RULES["Mn.c1"]
        left, right = min(xs) - reach, max(xs) + reach
        if right - left < MIN_TRACK:
            left = snap_down((left + right - MIN_TRACK) / 2)
            right = left + MIN_TRACK
        track = canvas.box("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)
        ports.append(Port(net, "Metal2", track, role))
    for net, x in jumper_x.items():
        low, high = sorted((gate_y[net], track_y[net]))
        reach = RULES["Vn.a"] / 2 + RULES["Vn.c1"]
        canvas.box("Metal3", x - TRACK / 2, low - reach, x + TRACK / 2, high + reach)

    if DEVICES[device]["type"] == "p":
        well = activ.grown(RULES["NW.c"])
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    return Primitive(cell=cell, bbox=cell_bbox(cell), ports=ports, dummies=dummies, fingers=pattern)
