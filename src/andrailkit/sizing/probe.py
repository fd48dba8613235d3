import math
from dataclasses import dataclass

import numpy as np

from .kit import Corner, SizingError, check_device, check_size, model_header, passive_header
from .ngspice import figures, run_deck

BOLTZMANN_OVER_Q = 8.617333262e-5
STEP = 0.001
SWEEP_TOP = 1.2

# a sink counts as saturated while it carries 95 % of its saturation line's current
SATURATED = 0.95

# the precharge transient runs at each tolerance, and its residual must agree within this
PRECHARGE_RELTOL = (1e-5, 1e-6)
PRECHARGE_AGREE = 50e-6
EMPTY_UNTIL = 2e-9
PRECHARGE_SHUNT = 1e12
EMPTY_START = 1e-3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


@dataclass(frozen=True)
class DeviceParams:
    device: str
    w: float
    l: float
    ng: int
    corner: str
    temp: float
    current: float
    vds: float
    vgs: float
    vth: float
    n: float
    lam: float
    vdsat: float

    @property
    def vt(self):
        return thermal_voltage(self.temp)


def _instance(device, w, l, ng, drain="d", gate="g", source="0", bulk="b"):
    return f"XM1 {drain} {gate} {source} {bulk} {device} w={w * ng:.6g}u l={l:.6g}u ng={ng}\n"


def _line(name, drain, gate, source, bulk, device):
    """One instance of a device of the table (model, width of every finger, l, ng)."""
    return (f"X{name} {drain} {gate} {source} {bulk} {device.model} "
            f"w={device.width:.6g}u l={device.l:.6g}u ng={device.ng}\n")


def _check_table_device(device, corner, sign=None):
    _check(corner, device.model, device.width / device.ng, device.l, device.ng)
    if sign is not None and check_device(device.model) != sign:
        kind = "an NMOS" if sign > 0 else "a PMOS"
        raise ValueError(f"{device.model} in this place must be {kind}")


def _deck(title, header, body, control):
    return (f"* {title}\n{header}{body}.control\nset num_threads=1\n{control}.endc\n.end\n")


def _check_corner(corner):
    if not isinstance(corner, Corner):
        raise ValueError(f"corner {corner!r} is not a Corner of the locked file")


def _check(corner, device, w, l, ng, current=None, vds=None):
    _check_corner(corner)
    check_size(device, w, l)
    if int(ng) != ng or ng < 1:
        raise ValueError(f"ng = {ng} of {device} must be a whole number of at least 1")
    if current is not None and not current > 0:
        raise ValueError(f"current {current} A of {device} must be positive")
    if vds is not None and not 0 < vds <= SWEEP_TOP:
        raise ValueError(f"vds = {vds} V of {device} must lie in (0, {SWEEP_TOP}]")


def _header(corner, header):
    _check_corner(corner)
    return header if header is not None else model_header(corner)


def _sweep(swept, device, w, l, corner, fixed, ng, vsb, header):
    """|Id| against |V| of the swept terminal ("g" or "d") from 0 to 1.2 V, the other held."""
    _check(corner, device, w, l, ng)
    sign = check_device(device)
    volts = {"d": "0", "g": "0"}
    volts["g" if swept == "d" else "d"] = f"{sign * fixed:.6g}"
    body = (f"Vd d 0 {volts['d']}\nVg g 0 {volts['g']}\nVb b 0 {-sign * vsb:.6g}\n"
            + _instance(device, w, l, ng))
    control = (f"dc V{swept} 0 {sign * SWEEP_TOP:g} {sign * STEP:g}\n"
               f"let id = {-sign} * i(Vd)\nwrdata sweep.txt id\n")
    name = f"v{swept}-{device}-{w:g}x{ng}-{l:g}-{corner.name}"
    _, tables = run_deck(_deck(name, _header(corner, header), body, control), name, ["sweep.txt"])
    data = tables["sweep.txt"]
    return np.abs(data[:, 0]), data[:, 1], name


def gate_sweep(device, w, l, corner, vds, ng=1, vsb=0.0, header=None):
    """|Id| against |VGS| from 0 to 1.2 V at a fixed |VDS|."""
    _check(corner, device, w, l, ng, vds=vds)
    return _sweep("g", device, w, l, corner, vds, ng, vsb, header)


def drain_sweep(device, w, l, corner, vgs, ng=1, vsb=0.0, header=None):
    """|Id| against |VDS| from 0 to 1.2 V at a fixed |VGS|."""
    return _sweep("d", device, w, l, corner, vgs, ng, vsb, header)


def _at_current(voltage, current, target, what, run):
    """The voltage of a rising sweep at which the current reaches target."""
    if np.any(current <= 0):
        raise SizingError(f"{run}: the current is not positive over the sweep")
    log = np.log(current)
    if not np.all(np.diff(log) > 0):
        raise SizingError(f"{run}: the current does not rise steadily with {what}")
    if not log[0] <= math.log(target) <= log[-1]:
        raise SizingError(f"{run}: {target:.3g} A lies outside {current[0]:.3g} to "
                          f"{current[-1]:.3g} A of the {what} sweep")
    return float(np.interp(math.log(target), log, voltage))


def knee(vd, id_d, vds, run):
    """Current, lambda and saturation voltage of a drain sweep at its working point vds.

    The saturation voltage is the highest swept voltage below vds at which the current still
    falls short of SATURATED times the saturation line through the working point.
    """
    if np.any(id_d[1:] <= 0):
        raise SizingError(f"{run}: the drain current is not positive over the sweep")
    if not vd[0] < vds <= vd[-1]:
        raise SizingError(f"{run}: the working point {vds:.3g} V lies outside the sweep "
                          f"{vd[0]:.3g} to {vd[-1]:.3g} V")
    at_vds = float(np.interp(vds, vd, id_d))
    gds = float(np.interp(vds, vd, np.gradient(id_d, vd)))
    lam = gds / at_vds
    line = at_vds * (1 + lam * (vd - vds))
    below = np.nonzero(id_d < SATURATED * line)[0]
    below = below[vd[below] < vds]
    if below.size == 0:
        raise SizingError(f"{run}: no triode region below {vds:.3g} V to find the knee")
    return at_vds, lam, float(vd[below[-1] + 1])


def params(device, w, l, corner, current, vds, ng=1, vsb=0.0, header=None):
    """n, lambda, threshold and saturation voltage of one device at one bias point."""
    _check(corner, device, w, l, ng, current=current, vds=vds)
    vg, id_g, run = gate_sweep(device, w, l, corner, vds, ng, vsb, header)
    vgs = _at_current(vg, id_g, current, "VGS", run)
    vth = _at_current(vg, id_g, 100e-9 * w * ng / l, "VGS", run)
    slope = np.gradient(np.log(id_g), vg)
    n = 1.0 / (thermal_voltage(corner.temp) * float(np.interp(vgs, vg, slope)))

    vd, id_d, run = drain_sweep(device, w, l, corner, vgs, ng, vsb, header)
    _, lam, vdsat = knee(vd, id_d, vds, run)
    if not n > 0.5 or not vdsat > 0:
        raise SizingError(f"{run}: n = {n:.3g} or vdsat = {vdsat:.3g} V is not physical")
    return DeviceParams(device, w, l, ng, corner.name, corner.temp, current, vds,
                        vgs, vth, n, lam, vdsat)


def drain_current(device, w, l, corner, vgs, vds, ng=1, vsb=0.0, header=None):
    """|Id| at one bias point."""
    _check(corner, device, w, l, ng, vds=vds)
    sign = check_device(device)
    body = (f"Vd d 0 {sign * vds:.6g}\nVg g 0 {sign * vgs:.6g}\nVb b 0 {-sign * vsb:.6g}\n"
            + _instance(device, w, l, ng))
    control = f"op\nlet id = {-sign} * i(Vd)\nprint id\n"
    name = f"id-{device}-{w:g}x{ng}-{l:g}-{corner.name}"
    output, _ = run_deck(_deck(name, _header(corner, header), body, control), name)
    return figures(output, ["id"], name)["id"]


def off_leakage_per_um(device, w, l, corner, vds, header=None):
    """Drain leakage at VGS = 0 per um of width."""
    return drain_current(device, w, l, corner, 0.0, vds, header=header) / w


def gate_current(device, w, l, corner, vg, vs, vd, vb, ng=1, header=None):
    """Gate current magnitude at the given terminal voltages, in A."""
    _check(corner, device, w, l, ng)
    body = (f"Vg g 0 {vg:.6g}\nVs s 0 {vs:.6g}\nVd d 0 {vd:.6g}\nVb b 0 {vb:.6g}\n"
            + _instance(device, w, l, ng, source="s"))
    control = "op\nlet ig = abs(i(Vg))\nprint ig\n"
    name = f"ig-{device}-{w:g}x{ng}-{l:g}-{corner.name}"
    output, _ = run_deck(_deck(name, _header(corner, header), body, control), name)
    return figures(output, ["ig"], name)["ig"]


def gate_current_per_um2(device, w, l, corner, vg, vs, vd, vb, header=None):
    return gate_current(device, w, l, corner, vg, vs, vd, vb, header=header) / (w * l)


def _ac_admittance(title, header, body, probe_source, frequency, run):
    control = (f"ac lin 1 {frequency:g} {frequency:g}\n"
               f"let y_re = real(-i({probe_source}))\nlet y_im = imag(-i({probe_source}))\n"
               "print y_re y_im\n")
    output, _ = run_deck(_deck(title, header, body, control), run)
    values = figures(output, ["y_re", "y_im"], run)
    return complex(values["y_re"], values["y_im"])


def string_resistance(device, w, l, count, corner, node, well="common", across=(), header=None):
    """Small-signal resistance of count pseudo-resistor units in series at 0 V across.

    Each unit is a PMOS with its gate tied to its end towards node a (the driven end). Its well
    is the string's common well on node a (well="common") or its own end towards node a
    (well="own"). across holds off switches from end to end as (device, gate volts, bulk),
    where bulk is "vss" or "well". It is read as 1/Re(Y) at 1 Hz, because a DC difference of
    femtoamps drowns in the solver's tolerances.
    """
    if well not in ("common", "own"):
        raise ValueError(f"well = {well!r} of the pseudo-resistor string is not common or own")
    _check(corner, device, w, l, 1)
    if check_device(device) != -1:
        raise ValueError(f"pseudo-resistor device {device} must be a PMOS")
    if int(count) != count or count < 1:
        raise ValueError(f"count = {count} of pseudo-resistor units must be a whole number of at least 1")
    body = f"Va n0 0 {node:.6g}\nVb b 0 {node:.6g} ac 1\n"
    for unit in range(count):
        far = "b" if unit == count - 1 else f"n{unit + 1}"
        bulk = "n0" if well == "common" else f"n{unit}"
        body += (f"XR{unit} n{unit} n{unit} {far} {bulk} {device} "
                 f"w={w:.6g}u l={l:.6g}u ng=1\n")
    for index, (switch, gate, bulk) in enumerate(across):
        if bulk not in ("vss", "well"):
            raise ValueError(f"bulk {bulk!r} of a switch across the string is not vss or well")
        body += (f"Vsw{index} sw{index} 0 {gate:.6g}\n"
                 + _line(f"S{index}", "b", f"sw{index}", "n0", "0" if bulk == "vss" else "n0", switch))
    name = f"rstring-{device}-{w:g}-{l:g}x{count}-{well}-{len(across)}-{corner.name}"
    admittance = _ac_admittance(name, _header(corner, header), body, "Vb", 1.0, name)
    if not admittance.real > 0:
        raise SizingError(f"{name}: the string conducts no real current ({admittance})")
    return 1.0 / admittance.real


def cmim_capacitance(w, l, corner, header=None):
    """cap_cmim of w x l um from an .ac at 1 kHz."""
    _check_corner(corner)
    if not w > 0 or not l > 0:
        raise ValueError(f"cap_cmim w = {w} um and l = {l} um must be positive")
    body = f"Vp p 0 0 ac 1\nXC1 p 0 cap_cmim w={w:.6g}e-6 l={l:.6g}e-6\n"
    name = f"cmim-{w:g}x{l:g}-{corner.name}"
    admittance = _ac_admittance(name, _cap_header(corner, header), body, "Vp", 1e3, name)
    return admittance.imag / (2 * math.pi * 1e3)


def rppd_resistance(w, l, corner, header=None):
    """rppd of w x l um from an operating point at 10 mV across."""
    _check_corner(corner)
    if not w > 0 or not l > 0:
        raise ValueError(f"rppd w = {w} um and l = {l} um must be positive")
    body = f"Vp p 0 0.01\nXR1 p 0 0 rppd w={w:.6g}e-6 l={l:.6g}e-6\n"
    control = "op\nlet r = 0.01 / abs(i(Vp))\nprint r\n"
    name = f"rppd-{w:g}x{l:g}-{corner.name}"
    output, _ = run_deck(_deck(name, _cap_header(corner, header), body, control), name)
    return figures(output, ["r"], name)["r"]


def _cap_header(corner, header):
    if header is not None:
        return _header(corner, header)
    return _header(corner, None) + passive_header(corner)


def _off_leakage(prefix, current, device, w, l, corner, node, gate, bulk, ng, header):
    """An off switch with drain and source both driven to node; current is the expression read."""
    _check(corner, device, w, l, ng)
    body = (f"Vn n 0 {node:.6g}\nVs s 0 {node:.6g}\nVg g 0 {gate:.6g}\nVb b 0 {bulk:.6g}\n"
            + _instance(device, w, l, ng, drain="n", source="s"))
    control = f"op\nlet ileak = abs({current})\nprint ileak\n"
    name = f"{prefix}-{device}-{w:g}x{ng}-{l:g}-{corner.name}"
    output, _ = run_deck(_deck(name, _header(corner, header), body, control), name)
    return figures(output, ["ileak"], name)["ileak"]


def terminal_leakage(device, w, l, corner, node, gate, bulk, ng=1, header=None):
    """Current that an off switch's source and drain, both at node, draw from it, in A."""
    return _off_leakage("leak", "i(Vn) + i(Vs)", device, w, l, corner, node, gate, bulk, ng, header)


def triode_mu_cox(device, w, l, corner, vth, overdrive=0.2, vds=0.01, header=None):
    """mu Cox from the channel conductance at a small VDS: gds = mu Cox (W/L) (VGS - Vth - VDS/2)."""
    current = drain_current(device, w, l, corner, vth + overdrive, vds, header=header)
    return current / (w / l * (overdrive - vds / 2) * vds)


def bias_loop(m1, m4, m2, m3, corner, drain2=0.4, low=20e-9, high=5e-6, step=5e-9, header=None):
    """The CTAT bias core with its two branch currents held equal, as its mirrors hold them.

    M1 over M4 is the diode on the gate net g; M3 (source at VDD, gate on g, triode) feeds the
    source x of M2 (gate on g, well on x), whose drain is held at drain2. The current forced into
    the diode is swept; the bias point is where M2's branch carries the same current, falling
    through it. Each device is an object with model, width (um, all fingers), l and ng.
    Returns the current and VSG1 and VSD3 there. The wells of M1, M4 and M3 are on VDD.
    """
    for device in (m1, m4, m2, m3):
        _check_table_device(device, corner, -1)
    if not 0 < low < high or not step > 0:
        raise ValueError(f"bias sweep {low} to {high} A in steps of {step} A is empty")

    body = (f"Vdd vdd 0 {corner.vdd:.6g}\nI1 g 0 {low:.6g}\n"
            + _line("M1", "mid", "g", "vdd", "vdd", m1) + _line("M4", "g", "g", "mid", "vdd", m4)
            + _line("M3", "x", "g", "vdd", "vdd", m3) + _line("M2", "d2", "g", "x", "x", m2)
            + f"Vd2 d2 0 {drain2:.6g}\n")
    control = (f"dc I1 {low:.6g} {high:.6g} {step:.6g}\n"
               "let i2 = i(Vd2)\nlet vsg1 = v(vdd) - v(g)\nlet vsd3 = v(vdd) - v(x)\n"
               "wrdata sweep.txt i2 vsg1 vsd3\n")
    name = f"bias-loop-{corner.name}"
    _, tables = run_deck(_deck(name, _header(corner, header), body, control), name, ["sweep.txt"])
    data = tables["sweep.txt"]
    if data.shape[1] < 6:
        raise SizingError(f"{name}: sweep.txt holds {data.shape[1]} columns, not 6")
    forced, i2, vsg1, vsd3 = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ratio = i2 / forced
    falling = np.nonzero((ratio[:-1] >= 1) & (ratio[1:] < 1))[0]
    rising = np.nonzero((ratio[:-1] < 1) & (ratio[1:] >= 1))[0]
    if falling.size != 1 or rising.size:
        raise SizingError(f"{name}: M2's branch meets the forced current {falling.size} times "
                          f"falling and {rising.size} times rising between {low:.3g} and "
                          f"{high:.3g} A; a bias core needs one stable point")
    k = int(falling[0])
    share = (ratio[k] - 1) / (ratio[k] - ratio[k + 1])
    at = lambda values: float(values[k] + share * (values[k + 1] - values[k]))
    return at(forced), {"vsg1": at(vsg1), "vsd3": at(vsd3)}


def drain_leakage(device, w, l, corner, node, gate, bulk, ng=1, header=None):
    """Current out of the drain of an off switch whose drain and source both sit at node, in A.

    The source is driven, so only the drain's junction and gate overlap load the node.
    """
    return _off_leakage("drainleak", "i(Vn)", device, w, l, corner, node, gate, bulk, ng, header)


def _output_sweep(name, header, body, corner, extra=None):
    """Sweep the output source Vout from 0 V to VDD; the current it takes in, and extra vectors
    given as {name: expression}, each in a column pair of its own."""
    extra = extra or {}
    lets = "".join(f"let {key} = {value}\n" for key, value in extra.items())
    control = (f"dc Vout 0 {corner.vdd:.6g} {STEP:g}\nlet iout = abs(i(Vout))\n{lets}"
               f"wrdata sweep.txt iout {' '.join(extra)}\n")
    _, tables = run_deck(_deck(name, header, body, control), name, ["sweep.txt"])
    return tables["sweep.txt"]


def sink_mirror(reference, output, current, corner, header=None):
    """Output current of an NMOS self-cascode mirror against its drain voltage, 0 V to VDD.

    reference is a (bottom, top) pair of table devices; output is such a pair, or a single
    device in a tuple of one. Every gate sits on vbn, the drain of the reference's top device,
    into which current is forced. Returns the drain voltages, the currents, the run's name and
    the voltage of vbn.
    """
    _check_corner(corner)
    if len(reference) != 2 or len(output) not in (1, 2):
        raise ValueError(f"a sink mirror takes a reference pair and an output of one or two "
                         f"devices, not {len(reference)} and {len(output)}")
    for device in (*reference, *output):
        _check_table_device(device, corner, +1)
    if not current > 0:
        raise ValueError(f"mirror current {current} A must be positive")
    if len(output) == 2:
        out = (_line("OB", "y", "vbn", "0", "0", output[0])
               + _line("OT", "out", "vbn", "y", "0", output[1]))
    else:
        out = _line("OB", "out", "vbn", "0", "0", output[0])
    body = (f"Vdd vdd 0 {corner.vdd:.6g}\nIref vdd vbn {current:.6g}\n"
            + _line("RB", "x", "vbn", "0", "0", reference[0])
            + _line("RT", "vbn", "vbn", "x", "0", reference[1])
            + out + "Vout out 0 0\n")
    name = "sink-" + "-".join(f"{device.width:g}" for device in output) + f"-{corner.name}"
    data = _output_sweep(name, _header(corner, header), body, corner, extra={"vbn": "v(vbn)"})
    if data.shape[1] < 4:
        raise SizingError(f"{name}: sweep.txt holds {data.shape[1]} columns, not 4")
    return data[:, 0], data[:, 1], name, float(data[-1, 3])


def clamp_mirror(top, bottom, output, current, corner, header=None):
    """Current of M10 against its VSD, 0 V to VDD, with its gate on the M5 over M6 composite.

    current is forced out of the composite's diode node vc1, as the clamp's sink draws it.
    Returns VSD and current, the run's name, and VSD of the top device (M5) inside the
    composite and VC1 as {"vsd5", "vc1"}.
    """
    _check_corner(corner)
    for device in (top, bottom, output):
        _check_table_device(device, corner, -1)
    if not current > 0:
        raise ValueError(f"mirror current {current} A must be positive")
    body = (f"Vdd vdd 0 {corner.vdd:.6g}\nIref vc1 0 {current:.6g}\n"
            + _line("CT", "mid", "vc1", "vdd", "vdd", top)
            + _line("CB", "vc1", "vc1", "mid", "vdd", bottom)
            + _line("CO", "out", "vc1", "vdd", "vdd", output) + "Vout out 0 0\n")
    name = f"clampmirror-{output.width:g}-{corner.name}"
    data = _output_sweep(name, _header(corner, header), body, corner,
                         extra={"vsd5": "v(vdd) - v(mid)", "vc1": "v(vc1)"})
    if data.shape[1] < 6:
        raise SizingError(f"{name}: sweep.txt holds {data.shape[1]} columns, not 6")
    vsd = corner.vdd - data[::-1, 0]
    return vsd, data[::-1, 1], name, {"vsd5": float(data[0, 3]), "vc1": float(data[0, 5])}


def precharge(top, bottom, unit, count, capacitor, switches, current, corner, pulse, edge=1e-9,
              settle=1e-6, header=None):
    """VC1 minus VC2 once the filter start-up switches have been on for pulse seconds and off again.

    The M5 over M6 composite, fed by current, drives VC1. count units of the string run from
    VC1 to VC2 in one n-well on VC1, and the cap_cmim capacitor (w x l um) holds VC2, which
    starts at 0 V. switches is a list of (device, drain, source, bulk, sense): nets are vc1,
    vc2, n1 to n(count - 1) between units, "well" (VC1) or "vss"; sense "high" puts the gate at
    VDD while on and 0 V after, "low" the opposite. The gates switch off in edge seconds, and
    the figure is read settle seconds later.
    """
    _check_corner(corner)
    for device in (top, bottom):
        _check_table_device(device, corner, -1)
    _check(corner, unit.model, unit.w, unit.l, 1)
    if int(count) != count or count < 1:
        raise ValueError(f"count = {count} of pseudo-resistor units must be a whole number of at least 1")
    if not switches:
        raise ValueError("a precharge needs at least one switch")
    if not pulse > 0 or not edge > 0 or not settle > 0:
        raise ValueError(f"pulse {pulse} s, edge {edge} s and settle {settle} s must be positive")
    if not current > 0:
        raise ValueError(f"clamp current {current} A must be positive")
    nets = {"vc1", "vc2", *(f"n{index}" for index in range(1, count))}
    vdd, off = corner.vdd, pulse + edge
    body = (f"Vdd vdd 0 {vdd:.6g}\nIclamp vc1 0 {current:.6g}\n"
            + _line("CT", "mid", "vc1", "vdd", "vdd", top)
            + _line("CB", "vc1", "vc1", "mid", "vdd", bottom)
            + f"Vhigh high 0 PWL(0 {vdd:.6g} {pulse:.6g} {vdd:.6g} {off:.6g} 0)\n"
            + f"Vlow low 0 PWL(0 0 {pulse:.6g} 0 {off:.6g} {vdd:.6g})\n"
            + f"XMC vc2 0 cap_cmim w={capacitor.w:.6g}e-6 l={capacitor.l:.6g}e-6\n")
    for index in range(count):
        near = "vc1" if index == 0 else f"n{index}"
        far = "vc2" if index == count - 1 else f"n{index + 1}"
        body += _line(f"R{index}", far, near, near, "vc1", unit)
    for index, (device, drain, source, bulk, sense) in enumerate(switches):
        if drain not in nets or source not in nets:
            raise ValueError(f"switch {index} runs from {source!r} to {drain!r}, not between "
                             "nets of the string")
        if bulk not in ("well", "vss") or sense not in ("high", "low"):
            raise ValueError(f"switch {index}: bulk {bulk!r} or sense {sense!r} is not known")
        _check_table_device(device, corner)
        body += _line(f"S{index}", drain, sense, source, "vc1" if bulk == "well" else "0", device)
    # MC starts empty: 1 S holds VC2 at ground through the operating point and lets go by
    # EMPTY_UNTIL, after which it carries exactly nothing. An .ic here failed gmin and source
    # stepping at every corner, and the transient op that ngspice fell back to left VC2 near VC1.
    body += (f"Vempty empty 0 PWL(0 1 {EMPTY_UNTIL / 2:.6g} 1 {EMPTY_UNTIL:.6g} 0)\n"
             "Bempty vc2 0 I=v(vc2)*v(empty)\n")
    # Newton cannot settle the string's inner nodes, which carry femtoamperes, at these
    # tolerances. 1e12 ohm from every node to ground lets it and moves the residual by about
    # 5 uV at sf_cold; it would drain MC over seconds, far longer than the deck runs.
    body += f".options rshunt={PRECHARGE_SHUNT:g} itl1=5000 gminsteps=500\n"
    stop = off + settle
    control = (f"tran {pulse / 1000:.6g} {stop + settle / 10:.6g}\n"
               "let residual = v(vc1) - v(vc2)\n"
               "meas tran start find v(vc2) at=0\n"
               f"meas tran residual find residual at={stop:.6g}\n"
               f"meas tran vc1 find v(vc1) at={stop:.6g}\n")
    name = f"precharge-{len(switches)}-{corner.name}"

    # the residual is millivolts left on a node of half a volt, which the default reltol does
    # not resolve (design review Z14), so the deck runs at two tight tolerances that must agree
    found = []
    for reltol in PRECHARGE_RELTOL:
        deck = _deck(name, _cap_header(corner, header), body + f".options reltol={reltol:g}\n",
                     control)
        output, _ = run_deck(deck, name)
        values = figures(output, ["start", "residual", "vc1"], name)
        if abs(values["start"]) > EMPTY_START:
            raise SizingError(f"{name}: VC2 starts at {values['start'] * 1e3:.3g} mV, not with "
                              f"MC empty (within {EMPTY_START * 1e3:g} mV of 0 V)")
        found.append(values)
    moved = abs(found[0]["residual"] - found[-1]["residual"])
    if moved > PRECHARGE_AGREE:
        raise SizingError(f"{name}: the residual moved by {moved * 1e3:.3g} mV between reltol "
                          f"{PRECHARGE_RELTOL[0]:g} and {PRECHARGE_RELTOL[-1]:g}")
    return found[-1]
