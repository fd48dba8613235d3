import math
import numbers

from .fingers import DUMMY, Terminals, check_row, finger_row

DIODE = "A"
OUTPUT = "B"


def mirror_pattern(ratio, diode_fingers=2):
    """Diode fingers in the middle, output fingers split into two even runs."""
    if (isinstance(ratio, bool) or not isinstance(ratio, numbers.Real)
            or not math.isfinite(ratio) or ratio != int(ratio)):
        raise ValueError(f"ratio: {ratio!r} is no whole number")
    if ratio < 1:
        raise ValueError(f"ratio: {ratio} is below 1")
    if (isinstance(diode_fingers, bool) or not isinstance(diode_fingers, numbers.Integral)
            or diode_fingers < 1):
        raise ValueError(f"diode_fingers: {diode_fingers!r} is no positive whole number")
    if diode_fingers % 2:
        raise ValueError(f"diode_fingers: {diode_fingers} is odd, so a run would end on a drain")
    output = int(ratio) * int(diode_fingers)
    left = 2 * ((output + 3) // 4)
    right = output - left
    return DUMMY + OUTPUT * left + DIODE * diode_fingers + OUTPUT * right + DUMMY


def mirror(layout, name, device, w, l, ratio, diode_fingers=2, nets=("IN", "OUT", "VSS")):
    """Ratioed 1:N current mirror on one finger row."""
    check_mirror(device, w, l, ratio, diode_fingers, nets)
    pattern = mirror_pattern(ratio, diode_fingers)
    devices = mirror_devices(nets)
    return finger_row(layout, name, device, w, l, pattern, devices, nets[2])


def mirror_devices(nets):
    net_in, net_out, rail = nets
    return {
        DIODE: Terminals(gate=net_in, drain=net_in, source=rail),
        OUTPUT: Terminals(gate=net_in, drain=net_out, source=rail),
    }


def check_mirror(device, w, l, ratio, diode_fingers=2, nets=("IN", "OUT", "VSS")):
    """Every check that mirror makes, with nothing drawn."""
    if len(nets) != 3 or len(set(nets)) != 3 or not all(nets):
        raise ValueError(f"nets: {nets!r} must be three different names (input, output, rail)")
    pattern = mirror_pattern(ratio, diode_fingers)
    check_row(device, w, l, pattern, mirror_devices(nets), nets[2])
