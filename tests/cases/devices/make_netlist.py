"""Writes psr_enhancer.spice, a netlist in xschem's style with the sizes of sizes.spice."""
from pathlib import Path

from andrailkit.sizing.tables import read_sizes

HERE = Path(__file__).resolve().parent

# one subcircuit per group; the pass device sits in the top cell itself
CELLS = {"CTAT bias": ("xbias", "psr_ctat_bias"),
         "bias start-up": ("xstart", "psr_bias_startup"),
         "output clamp": ("xclamp", "psr_output_clamp"),
         "level shifter": ("xshift", "psr_level_shifter"),
         "current sinks": ("xsinks", "psr_current_sinks"),
         "pass device": (None, None),
         "low-pass filter": ("xfilter", "psr_lowpass_filter"),
         "filter start-up": ("xprecharge", "psr_filter_startup"),
         "compensation": ("xcomp", "psr_compensation"),
         "bleeder": ("xbleed", "psr_bleeder"),
         "load-step detector": ("xdetect", "psr_load_step_detector"),
         "load-step pull-down": ("xpull", "psr_load_step_pulldown")}


def line(device):
    net = device.name.lower()
    if device.model == "cap_cmim":
        return f"X{device.name} {net}_p VSS cap_cmim w={device.w:.6g}e-6 l={device.l:.6g}e-6 m=1"
    if device.model == "rppd":
        return (f"X{device.name} {net}_a {net}_b VSS rppd w={device.w:.6g}e-6 "
                f"l={device.l:.6g}e-6 m=1 b=0")
    rail = "VSS" if device.model.endswith("nmos") else "VDD"
    return (f"X{device.name} {net}_d {net}_g {rail} {rail} {device.model} "
            f"w={device.width:.6g}u l={device.l:.6g}u ng={device.ng} m=1")


def netlist(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device.group, []).append(device)
    top = [f"{instance} VDD VOUT VSS {cell}" for instance, cell in
           dict.fromkeys(CELLS[group] for group in groups) if cell]
    top += [line(device) for device in groups["pass device"]]
    lines = ["* generated from sizes.spice by tests/cases/devices/make_netlist.py",
             ".subckt psr_enhancer VDD VOUT VSS", "*.PININFO VDD:B VOUT:B VSS:B", *top, ".ends"]
    for group, (instance, cell) in CELLS.items():
        if cell is None:
            continue
        lines += ["", f"* expanding   symbol:  {cell}.sym # of pins=3",
                  f".subckt {cell} VDD VOUT VSS", "*.PININFO VDD:B VOUT:B VSS:B",
                  *[line(device) for device in groups[group]], ".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "psr_enhancer.spice").write_text(netlist(read_sizes(HERE / "sizes.spice")))
