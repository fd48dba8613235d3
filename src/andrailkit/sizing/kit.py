import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

@dataclass(frozen=True)
class DeviceKind:
    sign: int
    library: str
    l_range: tuple
    w_range: tuple


# valid ranges per finger from the headers of cornerMOSlv.lib and cornerMOShv.lib
DEVICES = {
    "sg13_lv_nmos": DeviceKind(+1, "cornerMOSlv.lib", (0.13, 10.0), (0.15, 10.0)),
    "sg13_lv_pmos": DeviceKind(-1, "cornerMOSlv.lib", (0.13, 10.0), (0.15, 10.0)),
    "sg13_hv_nmos": DeviceKind(+1, "cornerMOShv.lib", (0.45, 10.0), (0.30, 10.0)),
    "sg13_hv_pmos": DeviceKind(-1, "cornerMOShv.lib", (0.40, 10.0), (0.30, 10.0)),
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-20.0, 80.0)
LIMITS_FILE = Path(__file__).resolve().parents[3] / "signoff" / "psr_enhancer.limits.toml"


class SizingError(RuntimeError):
    """A probe or a budget that could not give a number."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.2
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: process {self.process!r} is not one of "
                             f"{', '.join(PROCESSES)} of cornerMOSlv")
        if not TEMP_RANGE[0] <= self.temp <= TEMP_RANGE[1]:
            raise ValueError(f"corner {self.name}: temp {self.temp} C is outside "
                             f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
        if self.vdd <= 0:
            raise ValueError(f"corner {self.name}: vdd {self.vdd} must be positive")


def locked_corners(path=LIMITS_FILE):
    """The corners of the locked limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits file {path} is missing")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if table.get("kit") != KIT:
        raise SizingError(f"{path}: kit is {table.get('kit')!r}, the sizing code knows only {KIT}")
    corners = [Corner(name=entry["name"], process=entry["process"], temp=float(entry["temp"]),
                      vdd=float(entry.get("vdd", 1.2)), res=entry.get("res", "typ"),
                      cap=entry.get("cap", "typ"))
               for entry in table.get("corner", [])]
    if not corners:
        raise SizingError(f"{path} holds no [[corner]]")
    return corners


def corner_named(name, corners=None):
    for corner in corners or locked_corners():
        if corner.name == name:
            return corner
    raise ValueError(f"corner {name!r} is not in the locked limits file")


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set; it names the folder that holds the kit")
    return Path(os.environ["PDK_ROOT"])


def check_kit():
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise ValueError(f"PDK is {pdk!r}; the sizing code works only on {KIT}")


def models_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit():
    path = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SizingError(f"the kit's .spiceinit is missing: {path}")
    return path


def model_header(corner, models=None):
    """Model and temperature lines of a probe deck at one corner."""
    check_kit()
    folder = Path(models) if models else models_folder()
    lines = []
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        library = folder / name
        if not library.is_file():
            raise SizingError(f"model file {library} is missing")
        lines.append(f".lib {library} mos_{corner.process}\n")
    return "".join(lines) + f".temp {corner.temp:g}\n"


def passive_header(corner, models=None):
    """Resistor and capacitor corner lines; the MOS corner comes from model_header."""
    folder = Path(models) if models else models_folder()
    lines = []
    for name, kind, choice in (("cornerRES.lib", "res", corner.res), ("cornerCAP.lib", "cap", corner.cap)):
        library = folder / name
        if not library.is_file():
            raise SizingError(f"model file {library} is missing")
        lines.append(f".lib {library} {kind}_{choice}\n")
    return "".join(lines)


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device].sign


def check_size(device, w, l):
    check_device(device)
    if not w > 0:
        raise ValueError(f"w = {w} um of {device} must be positive")
    if not l > 0:
        raise ValueError(f"l = {l} um of {device} must be positive")
    kind = DEVICES[device]
    if not kind.w_range[0] <= w <= kind.w_range[1]:
        raise ValueError(f"w = {w} um per finger of {device} is outside the model's "
                         f"{kind.w_range[0]} to {kind.w_range[1]} um")
    if not kind.l_range[0] <= l <= kind.l_range[1]:
        raise ValueError(f"l = {l} um of {device} is outside the model's "
                         f"{kind.l_range[0]} to {kind.l_range[1]} um")
