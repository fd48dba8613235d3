"""The device table file that the schematics take their sizes from, written and read back."""
import re
from pathlib import Path

from .design import DEVICES, Device, table
from .kit import SizingError

SIZES_FILE = Path(__file__).resolve().parents[3] / "xschem" / "psr_enhancer_sizes.spice"

# .param <device>_<key>=<number><u>
PARAM = re.compile(r"^\.param\s+(.*)$")
ASSIGN = re.compile(r"^([a-z][a-z0-9]*)_(w|l|ng)=([0-9.eE+-]+)(u?)$")


def _number(value, unit):
    return f"{value:.6g}{unit}"


def write_sizes(devices, path, provenance, fault_fingers=None):
    Path(path).write_text(sizes_text(devices, provenance, fault_fingers))


def sizes_text(devices, provenance, fault_fingers=None):
    """One .param line per device: total width w, length l and fingers ng (w and l in um)."""
    lines = ["* psr_enhancer device table",
             "* generated file, do not edit: written by python -m andrailkit.sizing",
             *[f"* {line}" for line in provenance],
             "* w is the total width (every finger), l the length; a cap_cmim or rppd has w and l only",
             "* a device's model and role stand in the sizing code's table (andrailkit.sizing.design)"]
    for device in devices:
        key = device.name.lower()
        parts = [f"{key}_w={_number(device.width, 'u')}", f"{key}_l={_number(device.l, 'u')}"]
        if device.model.startswith("sg13_"):
            parts.append(f"{key}_ng={device.ng}")
        lines.append(f".param {' '.join(parts)}")
    if fault_fingers is not None:
        lines.append("* undersized_pass_dropout: M8 with half the least width that carries 500 uA "
                     "within 150 mV at ss and -20 C, rounded down to whole fingers")
        lines.append(f".param m8fault_ng={fault_fingers}")
    return "\n".join(lines) + "\n"


def _read_params(path):
    """Every name_key = value of the .param lines, as {(name, key): value}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"device table {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise SizingError(f"{path}:{number}: not a .param line: {line!r}")
        for assign in match.group(1).split():
            item = ASSIGN.match(assign)
            if not item:
                raise SizingError(f"{path}:{number}: cannot read {assign!r}")
            name, key, value, unit = item.groups()
            if key in ("w", "l") and unit != "u":
                raise SizingError(f"{path}:{number}: {assign!r} has no unit u")
            if (name, key) in found:
                raise SizingError(f"{path}:{number}: {name}_{key} is given twice")
            try:
                found[(name, key)] = float(value)
            except ValueError:
                raise SizingError(f"{path}:{number}: {value!r} is not a number") from None
    return found


def read_sizes(path=SIZES_FILE, devices=DEVICES):
    """The device table with the sizes of the file; every device must be there, once."""
    path = Path(path)
    found = _read_params(path)
    result = []
    for device in devices:
        key = device.name.lower()
        wanted = ("w", "l", "ng") if device.model.startswith("sg13_") else ("w", "l")
        missing = [k for k in wanted if (key, k) not in found]
        if missing:
            raise SizingError(f"{path}: {device.name} has no {', '.join(missing)}")
        ng = int(found.get((key, "ng"), 1))
        if ng != found.get((key, "ng"), 1) or ng < 1:
            raise SizingError(f"{path}: {device.name}_ng is not a whole number of at least 1")
        width, length = found[(key, "w")], found[(key, "l")]
        if not width > 0 or not length > 0:
            raise SizingError(f"{path}: {device.name} has w = {width} um and l = {length} um")
        result.append(Device(device.name, device.model, width / ng, length, ng, device.group,
                             device.role))
    known = {(d.name.lower(), k) for d in devices for k in ("w", "l", "ng")}
    unknown = [f"{n}_{k}" for n, k in found if (n, k) not in known and n != "m8fault"]
    if unknown:
        raise SizingError(f"{path}: {', '.join(sorted(unknown))} name no device of the table")
    return tuple(result)


def fault_fingers(path=SIZES_FILE):
    fingers = _read_params(Path(path)).get(("m8fault", "ng"))
    if fingers is None:
        raise SizingError(f"{path} holds no m8fault_ng")
    if int(fingers) != fingers or fingers < 1:
        raise SizingError(f"{path}: m8fault_ng = {fingers:g} is not a whole number of at least 1")
    return int(fingers)


def device_rows(devices):
    """Rows of the report's device table."""
    rows = []
    for device in devices:
        if device.model.startswith("sg13_"):
            size = f"{device.width:g} / {device.l:g}" + (f" ({device.ng} x {device.w:g})"
                                                          if device.ng > 1 else "")
        else:
            size = f"{device.w:g} x {device.l:g}"
        rows.append((device.name, device.model, size, device.group, device.role))
    return rows


def same_sizes(left, right, tolerance=1e-9):
    """Names of the devices whose sizes differ between two tables."""
    a, b = table(left), table(right)
    if set(a) != set(b):
        raise SizingError(f"the tables hold different devices: {sorted(set(a) ^ set(b))}")
    return [name for name in a
            if abs(a[name].width - b[name].width) > tolerance * max(1.0, a[name].width)
            or abs(a[name].l - b[name].l) > tolerance or a[name].ng != b[name].ng]
