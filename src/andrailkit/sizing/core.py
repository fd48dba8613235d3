import math

from .design import BIAS_TARGET, table
from .kit import SizingError, model_header, passive_header
from .ngspice import figures, run_deck
from .probe import _check_corner, _check_table_device, _deck, _line

# the supply is split into the groups whose ripple takes different paths to VOUT; each has a
# source of its own, and the PSR paths are the .ac of one source at a time
GROUPS = {
    "bias": "Vbias",      # M1, M4, M3 (and M3's well): ripple of the bias current, through the sinks
    "clamp": "Vclamp",    # M5, M6, M10 and M30's gate: VC1 follows VDD, the string filters it onto VC2
    "pass": "Vpass",      # M8 and MF1: what the loop leaves of the ripple at M8's source
}
WELL3 = ("vdd", "m19")

LOAD_CAP = 50e-12
FREQUENCY = 1e3

# VC2 hangs on 1e10 to 1e14 ohm, below anything the solver resolves at DC, so the .op holds it
# on VC1 through an inductor. At 1 kHz its admittance is 1e-3 of the string's at ss_cold; the
# offset it leaves out is the filter offset budget's.
TIE_HENRY = 1e13

# GH is held on CH through MD5, a pseudo-resistor of 1e9 to 1e14 ohm that carries no current at
# rest, and MD6 sets it on DX during the filter start-up pulse, which the core leaves out. Here
# GH is tied to DX by a resistor, the state that the pulse leaves. An inductor tie as on VC2
# made an LC with CH inside the loop (8 kHz at 1e9 H) and stopped the transient on a time step
# too small at ss_cold and ff_hot. The resistor sets a hold time of 4 ms, well above the 22 us
# of the step, and leaves GH within 0.01 mV of DX at ff_hot.
HOLD_OHM = 1e10

# load step: the rise starts at STEP_START, and the fall ends STEP_TAIL before the run does
STEP_START = 2e-6
STEP_EDGE = 1e-6
STEP_HOLD = 20e-6
STEP_TAIL = 20e-6
STEP_RELEASE = STEP_START + STEP_EDGE + STEP_HOLD
STEP_END = STEP_RELEASE + STEP_EDGE + STEP_TAIL

# a bias core whose current falls below this share of BIAS_TARGET has found its zero-current state
ZERO_STATE = 0.1

# At the cold corners the string's inner nodes hang on 1e13 ohm and more, and Newton needs
# many more steps than the default to settle them (ss_cold fails gmin and source stepping
# with the defaults). run_deck refuses the transient op that ngspice falls back to, in which
# the tie is open and VC2 runs down on the capacitor.
NEWTON = ".option itl1=5000 gminsteps=500\n"


def _group_sources(vdd):
    return "".join(f"{source} vdd_{group} 0 {vdd:.6g} ac 0\n" for group, source in GROUPS.items())


def netlist(devices, corner, load, well3="vdd", ideal_sink=None, loop_probe=False, step=None):
    """The output core and the CTAT bias core as drawn, with the compensation, the bleeder and
    the load-step path, without the start-up circuits, loaded by a current source and 50 pF.

    M3's well is on VDD (well3="vdd") or on M19's drain (well3="m19"). ideal_sink puts a DC
    source of that many amps in place of M11 and M12, and CC then ends on VSS. loop_probe breaks
    the loop at M8's gate with the sources of Tian's method (Vlp in series, Ilp into G8). step
    is the load the current source steps to and back, starting from load.
    """
    _check_corner(corner)
    if well3 not in WELL3:
        raise ValueError(f"M3's well {well3!r} is not one of {', '.join(WELL3)}")
    if not load >= 0:
        raise ValueError(f"load {load} A must not be negative")
    parts = table(devices)
    signs = (("M1", -1), ("M2", -1), ("M3", -1), ("M4", -1), ("M5", -1), ("M6", -1),
             ("M7", -1), ("M8", -1), ("M9", -1), ("M10", -1), ("M11", 1), ("M12", 1),
             ("M13", 1), ("M14", 1), ("M15", 1), ("M16", 1), ("M17", 1), ("M18", 1),
             ("M29", 1), ("M30", -1), ("MB1", 1), ("MB2", 1), ("MD1", -1), ("MD2", 1),
             ("MD3", 1), ("MD4", -1), ("MD5", -1), ("MD6", 1), ("MF1", -1), ("MF2", 1),
             ("MF3", 1), ("MF4", 1), ("MF5", 1), ("MF6", 1), ("MF7", 1))
    for name, sign in signs + ((("M19", 1),) if well3 == "m19" else ()):
        if name not in parts:
            raise SizingError(f"the device table has no {name}")
        _check_table_device(parts[name], corner, sign)
    for name in ("RM", "CM", "CC", "CH", "CK"):
        if name not in parts:
            raise SizingError(f"the device table has no {name}")
    if step is not None and not step > load:
        raise ValueError(f"load step to {step} A must rise above the load of {load} A")
    line = lambda name, d, g, s, b: _line(name, d, g, s, b, parts[name])
    cap = lambda name, a, b: (f"X{name} {a} {b} cap_cmim w={parts[name].w:.6g}e-6 "
                              f"l={parts[name].l:.6g}e-6\n")
    well = "vdd_bias" if well3 == "vdd" else "w3"

    # bias core
    body = _group_sources(corner.vdd)
    body += (line("M1", "m1", "g", "vdd_bias", "vdd_bias") + line("M4", "g", "g", "m1", "vdd_bias")
             + line("M3", "x", "g", "vdd_bias", well) + line("M2", "vbn", "g", "x", "x")
             + line("M18", "vbn", "vbn", "r17", "0") + line("M17", "r17", "vbn", "0", "0")
             + line("M16", "g", "vbn", "r15", "0") + line("M15", "r15", "vbn", "0", "0"))
    if well3 == "m19":
        body += line("M19", "w3", "vbn", "0", "0")

    # clamp and filter
    body += (line("M5", "m5", "vc1", "vdd_clamp", "vdd_clamp")
             + line("M6", "vc1", "vc1", "m5", "vdd_clamp")
             + line("M14", "vc1", "vbn", "r13", "0") + line("M13", "r13", "vbn", "0", "0"))
    units = sorted((name for name in parts if name.startswith("MR")), key=lambda n: int(n[2:]))
    for index, name in enumerate(units):
        near = "vc1" if index == 0 else f"n{index}"
        far = "vc2" if index == len(units) - 1 else f"n{index + 1}"
        body += line(name, far, near, near, "vc1")
    body += (line("M29", "vc2", "0", "vc1", "0") + line("M30", "vc2", "vdd_clamp", "vc1", "vc1")
             + f"XMC vc2 0 cap_cmim w={parts['MC'].w:.6g}e-6 l={parts['MC'].l:.6g}e-6\n"
             + f"Ltie vc1 vc2 {TIE_HENRY:g}\n")

    # control device, sink, level shifter and pass device
    body += line("M7", "d7", "vc2", "vout", "vout")
    if ideal_sink is None:
        body += line("M12", "d7", "vbn", "r11", "0") + line("M11", "r11", "vbn", "0", "0")
    else:
        if not ideal_sink > 0:
            raise ValueError(f"ideal sink current {ideal_sink} A must be positive")
        body += f"Isink d7 0 {ideal_sink:.9g}\n"
    gate8 = "g8m" if loop_probe else "g8"
    body += (line("M10", "g8", "vc1", "vdd_clamp", "vdd_clamp") + line("M9", "0", "d7", "g8", "g8")
             + line("M8", "vout", gate8, "vdd_pass", "vdd_pass"))
    if loop_probe:
        body += "Vlp g8m g8 0 ac 0\nIlp 0 g8 0 ac 0\n"

    # compensation and bleeder
    rm = parts["RM"]
    body += (f"XRM d7 rm 0 rppd w={rm.w:.6g}e-6 l={rm.l:.6g}e-6\n" + cap("CM", "rm", "vout")
             + cap("CC", "vout", "r11" if ideal_sink is None else "0")
             + line("MB2", "vout", "vbn", "rb", "0") + line("MB1", "rb", "vbn", "0", "0"))

    # load-step detector: MD1 copies M7, MD2 holds its share of MD1's current on CH, and GX
    # falls once MD1 carries less than MD2 holds
    body += (line("MD1", "gx", "vc2", "vout", "vout") + line("MD2", "gx", "gh", "0", "0")
             + line("MD4", "dx", "dx", "gx", "gx") + line("MD3", "dx", "dx", "0", "0")
             + line("MD5", "gh", "dx", "dx", "dx") + line("MD6", "gh", "0", "dx", "0")
             + cap("CH", "gh", "0")
             + f"Rhold dx gh {HOLD_OHM:g}\n")

    # load-step pull-down: the inverter drives a mirror that pulls D7 into the bucket CK
    body += (line("MF1", "inv", "gx", "vdd_pass", "vdd_pass") + line("MF2", "inv", "vbn", "0", "0")
             + line("MF3", "inv", "inv", "0", "0") + line("MF4", "d7", "inv", "ck", "0")
             + line("MF5", "inv", "ck", "0", "0") + line("MF6", "ck", "vbn", "0", "0")
             + line("MF7", "ck", "inv", "0", "0") + cap("CK", "ck", "0"))

    if step is None:
        body += f"Iload vout 0 {load:.6g}\n"
    else:
        rise = STEP_START + STEP_EDGE
        body += (f"Iload vout 0 pwl(0 {load:.6g} {STEP_START:g} {load:.6g} {rise:g} {step:.6g} "
                 f"{STEP_RELEASE:g} {step:.6g} {STEP_RELEASE + STEP_EDGE:g} {load:.6g})\n")
    return body + f"Cload vout 0 {LOAD_CAP:g}\n"


# inner nodes that the guess does not name: the string's nodes sit on VC1, the nodes between
# the composite halves of M1 and M4 and of M5 and M6 sit a weak-inversion drop below VDD,
# M3's drain a VSD3 below it and the nodes between the stacked sinks near ground; the
# detector's diode DX and GH an hv NMOS threshold up, GX a VSG above them, and the inverter's
# output and the bucket near ground
INNER_DROP = 0.05
VSD3_GUESS = 0.15
SINK_MID = 0.1
DIODE_GUESS = 0.6
SHIFT_GUESS = 0.35


def full_guess(guess, vdd, units=5):
    """The guess with a nodeset for every inner node of the core."""
    missing = [node for node in ("vout", "vc1", "vbn", "g", "d7", "g8") if node not in guess]
    if missing:
        raise SizingError(f"the operating-point guess has no {', '.join(missing)}")
    full = {"vc2": guess["vc1"], **{f"n{index}": guess["vc1"] for index in range(1, units)},
            "m1": vdd - INNER_DROP, "m5": vdd - INNER_DROP, "x": vdd - VSD3_GUESS,
            **{f"r{index}": SINK_MID for index in (11, 13, 15, 17)}, "rb": SINK_MID,
            "rm": guess["d7"], "dx": DIODE_GUESS, "gh": DIODE_GUESS,
            "gx": DIODE_GUESS + SHIFT_GUESS, "inv": 0.0, "ck": 0.0}
    full.update(guess)
    return full


def units(devices):
    return sum(1 for device in devices if device.name.startswith("MR"))


def _nodesets(guess):
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()) + "\n"


OP_FIGURES = ("vout", "vc1", "vc2", "vbn", "g", "d7", "g8", "x", "w3", "gx", "dx", "inv",
              "ibias", "icontrol", "ibleeder", "ireplica", "iinverter", "ipulldown", "isupply")

# a 0 V source in the drain of each, to read its current; a PMOS's current leaves its drain
AMMETERS = {"M18": "ibias", "M12": "icontrol", "MB2": "ibleeder", "MD1": "ireplica",
            "MF1": "iinverter", "MF4": "ipulldown"}
PMOS_AMMETERS = ("MD1", "MF1")


def _op_control(well3):
    return ("op\n"
            "let vout = v(vout)\nlet vc1 = v(vc1)\nlet vc2 = v(vc2)\nlet vbn = v(vbn)\n"
            "let g = v(g)\nlet d7 = v(d7)\nlet g8 = v(g8)\nlet x = v(x)\n"
            "let gx = v(gx)\nlet dx = v(dx)\nlet inv = v(inv)\n"
            f"let w3 = {'v(vdd_bias)' if well3 == 'vdd' else 'v(w3)'}\n"
            "let isupply = -(i(Vbias) + i(Vclamp) + i(Vpass))\n")


def header_for(corner, header=None):
    return header if header is not None else model_header(corner) + passive_header(corner)


def run(devices, corner, body, guess, control, name, header=None, files=()):
    """One deck of the core, steered by guess, that must reach its operating point."""
    nodes = full_guess(guess, corner.vdd, units(devices))
    deck = _deck(name, header_for(corner, header), body + _nodesets(nodes) + NEWTON, control)
    return run_deck(deck, name, files)


def operating_point(devices, corner, load, guess, well3="vdd", header=None):
    """Voltages and branch currents of the core at one load, steered by guess {node: volts}.

    The branch currents are read as the currents of the NMOS sinks through series sources.
    """
    body = netlist(devices, corner, load, well3)
    body = _ammeters(body)
    control = (_op_control(well3)
               + "".join(f"let {figure} = {'-' if name in PMOS_AMMETERS else ''}i(Vam{name})\n"
                         for name, figure in AMMETERS.items())
               + "print " + " ".join(OP_FIGURES) + "\n")
    name = f"core-op-{well3}-{load * 1e6:g}u-{corner.name}"
    output, _ = run(devices, corner, body, guess, control, name, header)
    values = figures(output, list(OP_FIGURES), name)
    if not values["ibias"] > ZERO_STATE * BIAS_TARGET:
        raise SizingError(f"{name}: the bias core carries {values['ibias'] * 1e9:.3g} nA, its "
                          "zero-current state")
    values["dropout"] = corner.vdd - values["vout"]
    values["iq"] = values["isupply"] - load
    values["forward3"] = corner.vdd - values["w3"]
    return values


def _ammeters(body):
    """A 0 V source in the drain of each device of AMMETERS."""
    lines = []
    for text in body.splitlines():
        words = text.split()
        if words and words[0][1:] in AMMETERS:
            drain = words[1]
            tag = words[0][1:]
            lines.append(f"Vam{tag} {drain} am{tag} 0")
            words[1] = f"am{tag}"
            text = " ".join(words)
        lines.append(text)
    return "\n".join(lines) + "\n"


def _ac_control(sources):
    """Run the .ac once with every group on, then once for each group alone."""
    text = "op\n"
    runs = [("total", sources)] + [(group, (source,)) for group, source in GROUPS.items()
                                   if source in sources]
    for label, on in runs:
        for source in GROUPS.values():
            text += f"alter {source} acmag={1 if source in on else 0}\n"
        text += (f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                 f"let {label}_re = real(v(vout))\nlet {label}_im = imag(v(vout))\n"
                 f"let {label}_a1 = abs(v(d7)) / abs(v(vout))\n"
                 f"print {label}_re {label}_im {label}_a1\n")
    return text, [label for label, _ in runs]


def _ac(devices, corner, load, guess, well3, header, ideal_sink=None, sources=None):
    sources = tuple(GROUPS.values()) if sources is None else sources
    body = netlist(devices, corner, load, well3, ideal_sink)
    control, labels = _ac_control(sources)
    name = f"core-psr-{'ideal-' if ideal_sink else ''}{well3}-{load * 1e6:g}u-{corner.name}"
    output, _ = run(devices, corner, body, guess, control, name, header)
    keys = [f"{label}_{part}" for label in labels for part in ("re", "im", "a1")]
    values = figures(output, keys, name)
    return ({label: complex(values[f"{label}_re"], values[f"{label}_im"]) for label in labels},
            {label: values[f"{label}_a1"] for label in labels})


def decibels(value):
    if not abs(value) > 0:
        raise SizingError(f"a transfer of {value} has no level in dB")
    return 20 * math.log10(abs(value))


# the paths add as phasors, and the sum must give back the run with every group on
SUPERPOSITION = 1e-3


def psr_paths(devices, corner, load, guess, icontrol, well3="vdd", header=None):
    """VOUT over VDD at 1 kHz of the whole core, and its split into paths.

    bias: the bias core's supply, whose ripple reaches D7 through the sinks; vc2: the clamp's
    supply, whose ripple VC1 carries and the string filters; sink and m7: the ripple at M8's
    source, which the loop holds down by the gain at D7. That share is split by a second run
    with M11 and M12 replaced by a DC source of the control current: what it leaves is M7's
    output conductance and the loop gain, and the difference is the sink's output resistance.
    """
    transfers, gains = _ac(devices, corner, load, guess, well3, header)
    ideal, ideal_gains = _ac(devices, corner, load, guess, well3, header, ideal_sink=icontrol,
                             sources=(GROUPS["pass"],))
    paths = {"bias": transfers["bias"], "vc2": transfers["clamp"],
             "sink": transfers["pass"] - ideal["pass"], "m7": ideal["pass"]}
    total = transfers["total"]
    summed = sum(paths.values())
    if abs(summed - total) > SUPERPOSITION * abs(total):
        raise SizingError(f"{corner.name} at {load * 1e6:g} uA: the paths sum to "
                          f"{decibels(summed):.2f} dB, the whole core gives {decibels(total):.2f} dB")
    return {"psr": decibels(total), "paths": paths, "gain_d7": gains["pass"],
            "gain_d7_ideal": ideal_gains["pass"]}
