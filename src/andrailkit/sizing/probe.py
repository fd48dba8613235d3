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


def params(device, w, l, corner, current, vds, ng=1, vsb=0.0, header=None):
    """n, lambda, threshold and saturation voltage of one device at one bias point."""
    _check(corner, device, w, l, ng, current=current, vds=vds)
    vg, id_g, run = gate_sweep(device, w, l, corner, vds, ng, vsb, header)
    vgs = _at_current(vg, id_g, current, "VGS", run)
    vth = _at_current(vg, id_g, 100e-9 * w * ng / l, "VGS", run)
    slope = np.gradient(np.log(id_g), vg)
    n = 1.0 / (thermal_voltage(corner.temp) * float(np.interp(vgs, vg, slope)))

    vd, id_d, run = drain_sweep(device, w, l, corner, vgs, ng, vsb, header)
    if np.any(id_d[1:] <= 0):
        raise SizingError(f"{run}: the drain current is not positive over the sweep")
    at_vds = float(np.interp(vds, vd, id_d))
    gds = float(np.interp(vds, vd, np.gradient(id_d, vd)))
    lam = gds / at_vds
    line = at_vds * (1 + lam * (vd - vds))
    below = np.nonzero(id_d < SATURATED * line)[0]
    below = below[vd[below] < vds]
    if below.size == 0:
        raise SizingError(f"{run}: no triode region below vds = {vds} V to find vdsat")
    vdsat = float(vd[below[-1] + 1])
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


def string_resistance(device, w, l, count, corner, node, well="common", header=None):
    """Small-signal resistance of count pseudo-resistor units in series at 0 V across.

    Each unit is a PMOS with its gate tied to its end towards node a (the driven end). Its well
    is the string's common well on node a (well="common") or its own end towards node a
    (well="own"). It is read as 1/Re(Y) at 1 Hz, because a DC difference of femtoamps drowns
    in the solver's tolerances.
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
    name = f"rstring-{device}-{w:g}-{l:g}x{count}-{well}-{corner.name}"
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


def terminal_leakage(device, w, l, corner, node, gate, bulk, ng=1, header=None):
    """Current that an off switch's source and drain, both at node, draw from it, in A."""
    _check(corner, device, w, l, ng)
    body = (f"Vn n 0 {node:.6g}\nVs s 0 {node:.6g}\nVg g 0 {gate:.6g}\nVb b 0 {bulk:.6g}\n"
            + _instance(device, w, l, ng, drain="n", source="s"))
    control = "op\nlet ileak = abs(i(Vn) + i(Vs))\nprint ileak\n"
    name = f"leak-{device}-{w:g}x{ng}-{l:g}-{corner.name}"
    output, _ = run_deck(_deck(name, _header(corner, header), body, control), name)
    return figures(output, ["ileak"], name)["ileak"]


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
        _check(corner, device.model, device.width / device.ng, device.l, device.ng)
        if check_device(device.model) != -1:
            raise ValueError(f"bias core device {device.model} must be a PMOS")
    if not 0 < low < high or not step > 0:
        raise ValueError(f"bias sweep {low} to {high} A in steps of {step} A is empty")

    def line(name, drain, gate, source, bulk, device):
        return (f"X{name} {drain} {gate} {source} {bulk} {device.model} "
                f"w={device.width:.6g}u l={device.l:.6g}u ng={device.ng}\n")

    body = (f"Vdd vdd 0 {corner.vdd:.6g}\nI1 g 0 {low:.6g}\n"
            + line("M1", "mid", "g", "vdd", "vdd", m1) + line("M4", "g", "g", "mid", "vdd", m4)
            + line("M3", "x", "g", "vdd", "vdd", m3) + line("M2", "d2", "g", "x", "x", m2)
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
