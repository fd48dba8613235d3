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
    "pass": "Vpass",      # M8: what the loop leaves of the ripple at M8's source
}
WELL3 = ("vdd", "m19")

LOAD_CAP = 50e-12
FREQUENCY = 1e3

# VC2 hangs on 1e10 to 1e14 ohm, below anything the solver resolves at DC, so the .op holds it
# on VC1 through an inductor. At 1 kHz its admittance is 1e-3 of the string's at ss_cold; the
# offset it leaves out is the filter offset budget's.
TIE_HENRY = 1e13

# a bias core whose current falls below this share of BIAS_TARGET has found its zero-current state
ZERO_STATE = 0.1

# At the cold corners the string's inner nodes hang on 1e13 ohm and more, and Newton needs
# many more steps than the default to settle them (ss_cold fails gmin and source stepping
# with the defaults). When Newton gives up, ngspice falls back to a transient op, in which
# the tie is open and VC2 runs down on the capacitor: such a point is no operating point.
NEWTON = ".option itl1=5000 gminsteps=500\n"
FALLBACK = "Transient op"


def _converged(output, name):
    if FALLBACK in output:
        raise SizingError(f"{name}: Newton found no operating point and ngspice fell back to a "
                          "transient op, which leaves the tie open")


def _group_sources(vdd):
    return "".join(f"{source} vdd_{group} 0 {vdd:.6g} ac 0\n" for group, source in GROUPS.items())


def netlist(devices, corner, load, well3="vdd", ideal_sink=None):
    """The output core and the CTAT bias core as drawn, without the start-up circuits and the
    compensation, loaded by a current source and 50 pF.

    M3's well is on VDD (well3="vdd") or on M19's drain (well3="m19"). ideal_sink puts a DC
    source of that many amps in place of M11 and M12.
    """
    _check_corner(corner)
    if well3 not in WELL3:
        raise ValueError(f"M3's well {well3!r} is not one of {', '.join(WELL3)}")
    if not load >= 0:
        raise ValueError(f"load {load} A must not be negative")
    parts = table(devices)
    for name, sign in (("M1", -1), ("M2", -1), ("M3", -1), ("M4", -1), ("M5", -1), ("M6", -1),
                       ("M7", -1), ("M8", -1), ("M9", -1), ("M10", -1), ("M11", 1), ("M12", 1),
                       ("M13", 1), ("M14", 1), ("M15", 1), ("M16", 1), ("M17", 1), ("M18", 1),
                       ("M29", 1), ("M30", -1)) + ((("M19", 1),) if well3 == "m19" else ()):
        if name not in parts:
            raise SizingError(f"the device table has no {name}")
        _check_table_device(parts[name], corner, sign)
    line = lambda name, d, g, s, b: _line(name, d, g, s, b, parts[name])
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
    body += (line("M10", "g8", "vc1", "vdd_clamp", "vdd_clamp") + line("M9", "0", "d7", "g8", "g8")
             + line("M8", "vout", "g8", "vdd_pass", "vdd_pass")
             + f"Iload vout 0 {load:.6g}\nCload vout 0 {LOAD_CAP:g}\n")
    return body


# inner nodes that the guess does not name: the string's nodes sit on VC1, the nodes between
# the composite halves of M1 and M4 and of M5 and M6 sit a weak-inversion drop below VDD,
# M3's drain a VSD3 below it and the nodes between the stacked sinks near ground
INNER_DROP = 0.05
VSD3_GUESS = 0.15
SINK_MID = 0.1


def full_guess(guess, vdd, units=5):
    """The guess with a nodeset for every inner node of the core."""
    missing = [node for node in ("vout", "vc1", "vbn", "g", "d7", "g8") if node not in guess]
    if missing:
        raise SizingError(f"the operating-point guess has no {', '.join(missing)}")
    full = {"vc2": guess["vc1"], **{f"n{index}": guess["vc1"] for index in range(1, units)},
            "m1": vdd - INNER_DROP, "m5": vdd - INNER_DROP, "x": vdd - VSD3_GUESS,
            **{f"r{index}": SINK_MID for index in (11, 13, 15, 17)}}
    full.update(guess)
    return full


def units(devices):
    return sum(1 for device in devices if device.name.startswith("MR"))


def _nodesets(guess):
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()) + "\n"


OP_FIGURES = ("vout", "vc1", "vc2", "vbn", "g", "d7", "g8", "x", "w3", "ibias", "icontrol",
              "isupply")


def _op_control(well3):
    return ("op\n"
            "let vout = v(vout)\nlet vc1 = v(vc1)\nlet vc2 = v(vc2)\nlet vbn = v(vbn)\n"
            "let g = v(g)\nlet d7 = v(d7)\nlet g8 = v(g8)\nlet x = v(x)\n"
            f"let w3 = {'v(vdd_bias)' if well3 == 'vdd' else 'v(w3)'}\n"
            "let isupply = -(i(Vbias) + i(Vclamp) + i(Vpass))\n")


def header_for(corner, header=None):
    return header if header is not None else model_header(corner) + passive_header(corner)


def operating_point(devices, corner, load, guess, well3="vdd", header=None):
    """Voltages and branch currents of the core at one load, steered by guess {node: volts}.

    The branch currents are read as the currents of the NMOS sinks through series sources.
    """
    body = netlist(devices, corner, load, well3)
    body = _ammeters(body)
    control = (_op_control(well3)
               + "let ibias = i(Vam18)\nlet icontrol = i(Vam12)\n"
               "print " + " ".join(OP_FIGURES) + "\n")
    name = f"core-op-{well3}-{load * 1e6:g}u-{corner.name}"
    nodes = full_guess(guess, corner.vdd, units(devices))
    deck = _deck(name, header_for(corner, header), body + _nodesets(nodes) + NEWTON, control)
    output, _ = run_deck(deck, name)
    _converged(output, name)
    values = figures(output, list(OP_FIGURES), name)
    if not values["ibias"] > ZERO_STATE * BIAS_TARGET:
        raise SizingError(f"{name}: the bias core carries {values['ibias'] * 1e9:.3g} nA, its "
                          "zero-current state")
    values["dropout"] = corner.vdd - values["vout"]
    values["iq"] = values["isupply"] - load
    values["forward3"] = corner.vdd - values["w3"]
    return values


def _ammeters(body):
    """A 0 V source in the drain of M18 and of M12, to read the bias and control currents."""
    lines = []
    for text in body.splitlines():
        words = text.split()
        if words and words[0] in ("XM18", "XM12"):
            drain = words[1]
            tag = words[0][2:]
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
    nodes = full_guess(guess, corner.vdd, units(devices))
    deck = _deck(name, header_for(corner, header), body + _nodesets(nodes) + NEWTON, control)
    output, _ = run_deck(deck, name)
    _converged(output, name)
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
