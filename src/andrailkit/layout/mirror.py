import math
import numbers

from .checks import check_names, check_net
from .fingers import DUMMY, Terminals, check_row, check_size, finger_row
from .rings import CLEARANCE, KINDS, RING_WIDTH, check_ring, ringed
from .tech import DEVICES

DIODE = "A"
OUTPUT = "B"
RAILS = {"n": "VSS", "p": "VDD"}
RING_KINDS = {"n": "p", "p": "n"}


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real):
        raise ValueError(f"ratio: {ratio!r} is no whole number")
    if not isinstance(ratio, numbers.Integral) and (not math.isfinite(ratio) or ratio != int(ratio)):
        raise ValueError(f"ratio: {ratio!r} is no whole number")
    if ratio < 1:
        raise ValueError(f"ratio: {ratio} is below 1")
    return int(ratio)


def least_diode_fingers(ratio):
    """The least even diode count whose outputs split into two equal even runs."""
    return 2 if check_ratio(ratio) % 2 == 0 else 4


def check_gates(ratio, diode_fingers, most, source):
    """Fingers of the diode and of the output against the gates one device may have."""
    if diode_fingers > most:
        raise ValueError(f"diode_fingers: {diode_fingers} fingers are past the {most} gates of one "
                         f"device ({source})")
    if ratio * diode_fingers > most:
        raise ValueError(f"ratio: {ratio} x {diode_fingers} diode fingers is {ratio * diode_fingers} output "
                         f"fingers, past the {most} gates of one device ({source})")


def centroid(pattern, letter):
    places = [index for index, found in enumerate(pattern) if found == letter]
    return sum(places) / len(places)


def mirror_counts(ratio, diode_fingers=None):
    """ratio and diode_fingers as whole numbers, the default diode count filled in."""
    ratio = check_ratio(ratio)
    if diode_fingers is None:
        return ratio, least_diode_fingers(ratio)
    if (isinstance(diode_fingers, bool) or not isinstance(diode_fingers, numbers.Integral)
            or diode_fingers < 1):
        raise ValueError(f"diode_fingers: {diode_fingers!r} is no positive whole number")
    return ratio, int(diode_fingers)


def mirror_pattern(ratio, diode_fingers=None):
    """Dummy, outputs, diodes, outputs, dummy, with both centroids at the middle of the row.

    A run of one device between others or dummies has an even count, because runs meet on the
    source and dummies on the rail. The two output runs are equal, so ratio x diode_fingers must
    be a multiple of 4. diode_fingers=None takes the least count that gives this: 2 at an even
    ratio, 4 at an odd one. Any other count is refused with the offset it would leave, and so is
    a run past the 100 gates of one device of the kit.
    """
    ratio, diode_fingers = mirror_counts(ratio, diode_fingers)
    check_gates(ratio, diode_fingers, max(device["max_gates"] for device in DEVICES.values()),
                "nmos_maxNG and pmos_maxNG of the kit")
    if diode_fingers % 2:
        raise ValueError(f"diode_fingers: {diode_fingers} is odd, so a run would end on a drain")

    output = ratio * diode_fingers
    if output % 4:
        # offset of the nearest split into even runs
        left = 2 * ((output + 3) // 4)
        pattern = OUTPUT * left + DIODE * diode_fingers + OUTPUT * (output - left)
        offset = abs(centroid(pattern, OUTPUT) - centroid(pattern, DIODE))
        least = least_diode_fingers(ratio)
        counts = [count for count in (diode_fingers - 2, diode_fingers + 2) if count >= least]
        raise ValueError(f"diode_fingers: {diode_fingers} at ratio {ratio} leaves the output's centroid "
                         f"{offset:.2f} finger pitches off the diode's; use {' or '.join(map(str, counts))} "
                         f"(ratio x diode_fingers must be a multiple of 4)")
    side = OUTPUT * (output // 2)
    return DUMMY + side + DIODE * diode_fingers + side + DUMMY


def mirror_nets(device, nets):
    """nets, or the default by device type: the rail is VSS under NMOS and VDD under PMOS."""
    if nets is None:
        return ("IN", "OUT", RAILS[DEVICES[device]["type"]])
    if not isinstance(nets, (tuple, list)) or len(nets) != 3:
        raise ValueError(f"nets: {nets!r} must be three names (input, output, rail)")
    for net in nets:
        check_net("nets", net)
    if len(set(nets)) != 3:
        raise ValueError(f"nets: {nets!r} must be three different names (input, output, rail)")
    return tuple(nets)


def mirror_devices(nets):
    net_in, net_out, rail = nets
    return {
        DIODE: Terminals(gate=net_in, drain=net_in, source=rail),
        OUTPUT: Terminals(gate=net_in, drain=net_out, source=rail),
    }


def check_mirror(device, w, l, ratio, diode_fingers=None, nets=None):
    """Every check that mirror makes but the cell name's, with nothing drawn; gives pattern and nets."""
    check_size(device, w, l)
    nets = mirror_nets(device, nets)
    counts = mirror_counts(ratio, diode_fingers)
    check_gates(*counts, DEVICES[device]["max_gates"], f"{DEVICES[device]['kit_name']}_maxNG of the kit")
    pattern = mirror_pattern(ratio, diode_fingers)
    check_row(device, w, l, pattern, mirror_devices(nets), nets[2])
    return pattern, nets


def mirror(layout, name, device, w, l, ratio, diode_fingers=None, nets=None):
    """Ratioed 1:N current mirror on one finger row, its output and diode centroids at the middle.

    w and l are the width and length of one finger in um. The diode has diode_fingers fingers and
    the output ratio x diode_fingers, so the schematic gives the diode as W = diode_fingers x w
    with ng = diode_fingers, and the output as W = ratio x diode_fingers x w with
    ng = ratio x diode_fingers.
    See mirror_pattern for diode_fingers=None and the counts that are refused. nets are input,
    output and rail; None gives ("IN", "OUT", "VSS") for NMOS and ("IN", "OUT", "VDD") for PMOS.
    The input has two ports, the gate track (role gate) and the diode's drain track (diffusion).
    Every check is made before the cell is created.
    """
    check_names(layout, name)
    pattern, nets = check_mirror(device, w, l, ratio, diode_fingers, nets)
    return finger_row(layout, name, device, w, l, pattern, mirror_devices(nets), nets[2])


def mirror_ring(device, kind):
    """kind, or the ring that suits the device: p+ substrate under NMOS, n-well under PMOS."""
    suited = RING_KINDS[DEVICES[device]["type"]]
    if kind is None:
        return suited
    if isinstance(kind, str) and kind in KINDS and kind != suited:
        raise ValueError(f"kind: {kind!r} ({KINDS[kind]}) does not suit {device}; "
                         f"use {suited!r} ({KINDS[suited]})")
    return kind


def ringed_mirror(layout, name, device, w, l, ratio, diode_fingers=None, nets=None, kind=None,
                  width=RING_WIDTH, clearance=CLEARANCE):
    """A mirror in a guard ring tied to its rail, with IN, OUT and the rail labelled on Metal2.

    w, l (per finger, in um), ratio, diode_fingers and nets are those of mirror. The top cell name
    holds the row name_row and the ring name_ring (see ringed). kind=None takes the ring that
    suits the device. The input is labelled on its gate track. Every check is made before a cell
    is created.
    """
    check_names(layout, name, f"{name}_row", f"{name}_ring")
    _, nets = check_mirror(device, w, l, ratio, diode_fingers, nets)
    kind = mirror_ring(device, kind)
    check_ring(kind, nets[2], width, clearance)

    net_in, net_out, rail = nets
    core = mirror(layout, f"{name}_row", device, w, l, ratio, diode_fingers, nets)
    return ringed(layout, name, core, kind, rail, pins=[(net_in, "gate"), (net_out, "diffusion")],
                  width=width, clearance=clearance)
