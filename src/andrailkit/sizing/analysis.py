import math
import numbers
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace

import numpy as np

from . import budgets as bud
from . import core, loop, probe, step
from .design import (BIAS_TARGET, CURRENTS, DEVICES, DROPOUT_TARGET, PULSE_EDGE, PULSE_WIDTH,
                     composite_aspect, table, with_size)
from .equations import ctat_bias_eq9, dropout_solved, paper_lambda
from .kit import SizingError
from .probe import thermal_voltage

SAT_VDS = 0.6

# the mirror currents and the clamp's voltages settle together; a change below this between
# two passes ends the loop
MIRROR_SETTLED = 2e-3
MIRROR_PASSES = 6


@dataclass
class CornerFigures:
    corner: str
    temp: float
    values: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Branches:
    """Currents of the clamp (M5 and M6), the control device (M7) and the level shifter (M10)."""
    clamp: float
    control: float
    shifter: float

    @classmethod
    def nominal(cls, bias):
        return cls(CURRENTS.clamp * bias, CURRENTS.control * bias, CURRENTS.shifter * bias)

    def close_to(self, other, tolerance=MIRROR_SETTLED):
        return all(abs(a / b - 1) < tolerance for a, b in
                   ((self.clamp, other.clamp), (self.control, other.control),
                    (self.shifter, other.shifter)))


def _params(device, corner, current, vds, header):
    return probe.params(device.model, device.w, device.l, corner, current, vds,
                        ng=device.ng, header=header)


def bias_current(devices, corner, header=None):
    """I_B of the bias core simulated with equal branch currents, and of equation 9.

    The sizes and budgets use the simulated core. Equation 9 is the paper's estimate from
    thresholds, n and mu Cox taken at the corner; equation 8 with the core's own VSG1 and VSD3
    checks the simulated figure.
    """
    parts = table(devices)
    m1, m2, m3, m4 = parts["M1"], parts["M2"], parts["M3"], parts["M4"]
    s1 = composite_aspect(m1, m4)
    p1 = _params(m1, corner, BIAS_TARGET, SAT_VDS, header)
    p2 = _params(m2, corner, BIAS_TARGET, SAT_VDS, header)
    p3 = _params(m3, corner, BIAS_TARGET * 0.2, SAT_VDS, header)
    mu_cox = probe.triode_mu_cox(m3.model, m3.width, m3.l, corner, p3.vth, header=header)
    n = 0.5 * (p1.n + p2.n)
    eq9 = ctat_bias_eq9(corner.temp + 273.15, mu_cox, m3.aspect, n, m2.aspect / s1,
                        -p1.vth, -p2.vth, -p3.vth)
    current, loop = probe.bias_loop(m1, m4, m2, m3, corner, header=header)
    eq8 = loop["vsd3"] * mu_cox * m3.aspect * (loop["vsg1"] - p3.vth - 0.5 * loop["vsd3"])
    return current, {"vth1": p1.vth, "vth2": p2.vth, "vth3": p3.vth, "n_bias": n,
                     "mu_cox3": mu_cox, "s2_over_s1": m2.aspect / s1, "bias_eq9": eq9,
                     "bias_eq8": eq8, "vsg1": loop["vsg1"], "vsd3": loop["vsd3"]}


def clamp(devices, corner, currents, load, header=None):
    """Equations 14 and 15 at one load: dropout, VSD7 and the gate voltages of M8 and M9.

    currents is a Branches of the clamp, control and level-shifter currents.
    """
    parts = table(devices)
    m5, m6, m7, m8, m9 = (parts[name] for name in ("M5", "M6", "M7", "M8", "M9"))
    i5, i7, i10 = currents.clamp, currents.control, currents.shifter
    p5 = _params(m5, corner, i5 * m5.aspect / composite_aspect(m5, m6), SAT_VDS, header)
    ratio = m7.aspect / composite_aspect(m5, m6) * i5 / i7
    first = _params(m7, corner, i7, SAT_VDS, header)
    n = 0.5 * (p5.n + first.n)
    vt = thermal_voltage(corner.temp)

    estimate = n * vt * math.log(ratio)
    p8 = _params(m8, corner, load + i7, min(estimate, bud.DROPOUT_LIMIT), header)
    p9 = _params(m9, corner, i10, corner.vdd - p8.vgs, header)
    if not p8.vgs + p9.vgs < corner.vdd:
        raise SizingError(f"{corner.name}: VSG8 + VSG9 = {p8.vgs + p9.vgs:.3f} V at "
                          f"{load * 1e6:g} uA is more than VDD, so the loop cannot drive M8")
    vsd7 = p8.vgs + p9.vgs - estimate
    if not vsd7 > 0:
        raise SizingError(f"{corner.name}: M7 has no drain voltage left (VSD7 = {vsd7:.3f} V)")
    p7 = _params(m7, corner, i7, vsd7, header)
    dropout, vsd7 = dropout_solved(n, vt, ratio, paper_lambda(p7.lam), p8.vgs, p9.vgs)
    return {"dropout": dropout, "vsd7": vsd7, "n_clamp": n, "lam7": p7.lam,
            "density_ratio": ratio, "vsg8": p8.vgs, "vsg9": p9.vgs, "vsg5": p5.vgs,
            "vsg7": p7.vgs}


def _current_at(curve, voltage):
    """Current of an output sweep (volts, amps, run) at one voltage inside it."""
    volts, amps, run = curve
    if not volts[0] <= voltage <= volts[-1]:
        raise SizingError(f"{run}: {voltage:.3g} V lies outside the sweep")
    return float(np.interp(voltage, volts, amps))


def _knee(curve):
    """Least output voltage at which a mirror still carries 95 % of its saturation line,
    the line taken at SAT_VDS as for the devices' own vdsat."""
    volts, amps, run = curve
    return probe.knee(volts, amps, SAT_VDS, run)[2]


def shifter_curve(devices, corner, clamp_current, header=None):
    """M10's current against its VSD, mirrored from the M5 over M6 composite, and the VSD of
    M5 inside the composite."""
    parts = table(devices)
    vsd, amps, run, inside = probe.clamp_mirror(parts["M5"], parts["M6"], parts["M10"],
                                                clamp_current, corner, header=header)
    return (vsd, amps, run), inside["vsd5"]


def sink_curve(devices, corner, bias, *names, header=None):
    """Output sweep of one NMOS sink (a bottom and top device, or one device), mirrored from
    M17 over M18 carrying the bias current, as (volts, amps, run), and the voltage of VBN."""
    parts = table(devices)
    volts, amps, run, vbn = probe.sink_mirror((parts["M17"], parts["M18"]),
                                              tuple(parts[name] for name in names), bias, corner,
                                              header=header)
    return (volts, amps, run), vbn


def operating(devices, corner, bias, load, header=None):
    """The clamp at one load with its branch currents taken from the simulated mirrors.

    M13 and M14 sink the clamp at VC1, M11 and M12 sink M7 at D7, and M10 mirrors the clamp
    at a VSD of VSG8. Each depends on the voltages that the currents set, so the two are
    solved together, starting from the nominal ratios.
    """
    control_sink, vbn = sink_curve(devices, corner, bias, "M11", "M12", header=header)
    clamp_sink, _ = sink_curve(devices, corner, bias, "M13", "M14", header=header)
    currents = Branches.nominal(bias)
    for _ in range(MIRROR_PASSES):
        figures = clamp(devices, corner, currents, load, header)
        vc1 = corner.vdd - figures["vsg5"]
        drain7 = corner.vdd - figures["vsg8"] - figures["vsg9"]
        i5 = _current_at(clamp_sink, vc1)
        i7 = _current_at(control_sink, drain7)
        shifter, vsd5 = shifter_curve(devices, corner, i5, header)
        found = Branches(i5, i7, _current_at(shifter, figures["vsg8"]))
        if found.close_to(currents):
            break
        currents = found
    else:
        raise SizingError(f"{corner.name}: the mirror currents did not settle in "
                          f"{MIRROR_PASSES} passes")
    return {**figures, "i_clamp": currents.clamp, "i_control": currents.control,
            "i_shifter": currents.shifter, "vc1": vc1, "drain7": drain7,
            "vsink": _knee(control_sink), "knee10": _knee(shifter), "vsd5": vsd5, "vbn": vbn,
            "shifter_curve": shifter}


def _switches(parts):
    """The precharge pair as probe.precharge takes it: M29 on while its gate is high."""
    return [(parts["M29"], "vc2", "vc1", "vss", "high"), (parts["M30"], "vc2", "vc1", "well", "low")]


def filter_node(devices, corner, node, drain7, vout, clamp_current, header=None):
    """Offset, corner and precharge residual of the filter node with the table's switches.

    The string and M30 sit in one n-well on VC1, so their junctions conduct only towards VC1,
    in parallel with the string, and move no DC. What drives a current through the string is
    the gate of M7, the gates of the off switches and the drain junction of M29 (in the
    substrate). The off switches also stand across the string and lower its resistance.
    """
    parts = table(devices)
    m7, unit, mc, m29, m30 = (parts[name] for name in ("M7", "MR1", "MC", "M29", "M30"))
    ig7 = probe.gate_current(m7.model, m7.w, m7.l, corner, node, vout, drain7, vout,
                             ng=m7.ng, header=header)
    ig_switches = (probe.gate_current(m29.model, m29.w, m29.l, corner, 0.0, node, node, 0.0,
                                      ng=m29.ng, header=header)
                   + probe.gate_current(m30.model, m30.w, m30.l, corner, corner.vdd, node, node,
                                        node, ng=m30.ng, header=header))
    junction = probe.drain_leakage(m29.model, m29.w, m29.l, corner, node, 0.0, 0.0, ng=m29.ng,
                                   header=header)
    units = sum(1 for name in parts if name.startswith("MR"))
    resistance = probe.string_resistance(unit.model, unit.w, unit.l, units, corner, node,
                                         well="common",
                                         across=[(m29, 0.0, "vss"), (m30, corner.vdd, "well")],
                                         header=header)
    capacitance = probe.cmim_capacitance(mc.w, mc.l, corner, header=header)
    settled = probe.precharge(parts["M5"], parts["M6"], unit, units, mc, _switches(parts),
                              clamp_current, corner, PULSE_WIDTH, PULSE_EDGE, header=header)
    injected = ig7 + ig_switches + junction
    return {"ig7": ig7, "ig_switches": ig_switches, "junction29": junction,
            "injected": injected, "r_string": resistance, "c_filter": capacitance,
            "offset_leak": bud.filter_offset(injected, resistance),
            "residual": settled["residual"], "vc1_precharge": settled["vc1"],
            "filter_offset": bud.filter_total_offset(injected, resistance, settled["residual"]),
            "filter_corner": bud.filter_corner(resistance, capacitance)}


# M29's gate drive is VSG5, so the precharge is also run with the clamp current cut to this share
LOW_CLAMP = 0.6


def filter_alternatives(devices, corner, values, header=None):
    """The choices the filter offset and the precharge rest on, each against what it replaced."""
    parts = table(devices)
    m7, unit, m29, m30 = (parts[name] for name in ("M7", "MR1", "M29", "M30"))
    node, vout = values["vc1"], corner.vdd - values["dropout"]
    resistance = values["r_string"]
    ig7_lv = probe.gate_current("sg13_lv_pmos", m7.w, m7.l, corner, node, vout,
                                values["drain7"], vout, ng=m7.ng, header=header)
    lv_switches = (probe.gate_current("sg13_lv_nmos", m29.w, m29.l, corner, 0.0, node, node, 0.0,
                                      ng=m29.ng, header=header)
                   + probe.gate_current("sg13_lv_pmos", m30.w, m30.l, corner, corner.vdd, node,
                                        node, node, ng=m30.ng, header=header)
                   + probe.drain_leakage("sg13_lv_nmos", m29.w, m29.l, corner, node, 0.0, 0.0,
                                         ng=m29.ng, header=header))
    vdd_well = probe.drain_leakage(m30.model, m30.w, m30.l, corner, node, corner.vdd, corner.vdd,
                                   ng=m30.ng, header=header)
    others = values["injected"] - values["ig7"]
    units = sum(1 for name in parts if name.startswith("MR"))
    first = replace(parts["M30"], name="first", w=0.3, ng=1)
    across_units = [(first, f"n{index + 1}" if index < units - 1 else "vc2",
                     "vc1" if index == 0 else f"n{index}", "well", "low")
                    for index in range(units)]
    five = probe.precharge(parts["M5"], parts["M6"], unit, units, parts["MC"], across_units,
                           values["i_clamp"], corner, PULSE_WIDTH, PULSE_EDGE, header=header)
    starved = probe.precharge(parts["M5"], parts["M6"], unit, units, parts["MC"], _switches(parts),
                              LOW_CLAMP * values["i_clamp"], corner, PULSE_WIDTH, PULSE_EDGE,
                              header=header)
    return {"offset_lv_m7": bud.filter_offset(ig7_lv + others, resistance),
            "offset_lv_switches": bud.filter_offset(values["ig7"] + lv_switches, resistance),
            "offset_vdd_well": bud.filter_offset(values["injected"] + vdd_well, resistance),
            "residual_five_pmos": five["residual"], "residual_low_clamp": starved["residual"]}


def hold_node(devices, corner, diode, header=None):
    """The slow path's resistance at rest and the shift of GH that MD6's drain junction, the
    one junction on GH outside MD5's well, drives through it. The junction pulls GH below DX,
    which moves the trip away from the rest point."""
    parts = table(devices)
    md5, md6 = parts["MD5"], parts["MD6"]
    resistance = probe.string_resistance(md5.model, md5.w, md5.l, 1, corner, diode,
                                         well="common", header=header)
    junction = probe.drain_leakage(md6.model, md6.w, md6.l, corner, diode, 0.0, 0.0, ng=md6.ng,
                                   header=header)
    return {"r_hold": resistance, "junction_md6": junction, "hold_offset": junction * resistance}


CORE_LOADS = (0.0, 50e-6, CURRENTS.load_max)

# branches of the quiescent-current table that only the core as drawn gives
IQ_FROM_CORE = {"bleeder (MB1, MB2)": "ibleeder", "load-step replica (MD1)": "ireplica",
                "load-step inverter (MF1)": "iinverter"}


def _guess(corner, values, figures):
    return {"vout": corner.vdd - figures["dropout"], "vc1": figures["vc1"], "vbn": figures["vbn"],
            "g": corner.vdd - values["vsg1"], "d7": figures["drain7"],
            "g8": corner.vdd - figures["vsg8"]}


def core_at(devices, corner, values, header=None):
    """The core as drawn at every load of CORE_LOADS: operating point, PSR paths at 1 kHz and
    phase margin, and the load step from the least to the greatest load.

    Each operating point starts from the clamp's equations at that load.
    """
    loads = {}
    for load in CORE_LOADS:
        figures = operating(devices, corner, values["bias"], load, header)
        point = core.operating_point(devices, corner, load, _guess(corner, values, figures),
                                     header=header)
        guess = {node: point[node] for node in ("vout", "vc1", "vbn", "g", "d7", "g8")}
        paths = core.psr_paths(devices, corner, load, guess, point["icontrol"], header=header)
        margins = loop.phase_margin(devices, corner, load, guess, header=header)
        loads[load] = {**point, **paths, "guess": guess, "pm": margins["pm"],
                       "unity": margins["unity"], "loop_dc_gain": margins["dc_gain"],
                       "crossings": margins["crossings"]}
    low, high = min(CORE_LOADS), max(CORE_LOADS)
    stepped = step.load_step(devices, corner, low, high, loads[low]["guess"], header=header)
    return {"loads": loads, "step": stepped}


def at_corner(devices, corner, header=None, alternatives=True):
    parts = table(devices)
    bias, bias_detail = bias_current(devices, corner, header)
    values = {"vdd": corner.vdd, "bias": bias, **bias_detail}

    # clamp, dropout and the mirror currents at full load
    values.update(operating(devices, corner, bias, CURRENTS.load_max, header))
    i5, i7 = values["i_clamp"], values["i_control"]
    values["headroom"] = bud.pass_headroom(corner.vdd, values["vsg8"], values["vsg9"],
                                           values["vsink"])

    # pass width from both ends, per um of M8's finger. To keep regulating, M8 must carry the
    # full load at the clamp's own dropout with the gate voltage that M9 and the sink leave it;
    # the fault width is taken at the specification's dropout limit instead.
    m8 = parts["M8"]
    gate = corner.vdd - values["vsg9"] - values["vsink"]
    values.update(pass_bounds(m8, corner, gate, values["dropout"], i7, header))
    values["gate_available"] = gate

    # level shifter at no load: M10's VSD is VSG8 with M8 carrying M7's current only
    vsg8_idle = _params(m8, corner, i7, values["dropout"], header).vgs
    i10_idle = _current_at(values.pop("shifter_curve"), vsg8_idle)
    values.update({"vsg8_idle": vsg8_idle, "i_shifter_idle": i10_idle})

    # M1 branch of the bias core: M15 and M16 mirror M17 and M18 at the gate of M1 and M4
    i15 = _current_at(sink_curve(devices, corner, bias, "M15", "M16", header=header)[0],
                      corner.vdd - values["vsg1"])

    values.update(filter_node(devices, corner, values["vc1"], values["drain7"],
                              corner.vdd - values["dropout"], i5, header))
    if alternatives:
        values.update(filter_alternatives(devices, corner, values, header))
        values["core"] = core_at(devices, corner, values, header)
        idle = values["core"]["loads"][min(CORE_LOADS)]
        values.update(hold_node(devices, corner, idle["dx"], header))

    # quiescent branches
    off = {}
    for name in ("M20", "M21", "M22", "M23", "M24"):
        device = parts[name]
        off[name] = probe.off_leakage_per_um(device.model, device.w, device.l, corner,
                                             corner.vdd, header=header) * device.width
    values["iq_branches"] = {
        "bias, M1 branch (M15, M16)": i15,
        "bias, M2 branch (M17, M18)": bias,
        "clamp, M5 (M13, M14)": i5,
        "control, M7 through M8 (M11, M12)": i7,
        "level shifter, M10": max(values["i_shifter"], i10_idle),
        "start-up devices, off": off["M20"] + off["M21"] + off["M22"]
        + 3 * (off["M23"] + off["M24"]),
    }
    # the bleeder and the load-step path, read from the core as drawn at its loads
    if "core" in values:
        loads = values["core"]["loads"].values()
        values["iq_branches"].update({
            name: max(figures[key] for figures in loads) for name, key in IQ_FROM_CORE.items()})
    return CornerFigures(corner.name, corner.temp, values)


def size_bias_and_clamp(devices, tt, header=None, rounds=3):
    """W3 for the bias target and W5 for the dropout target at tt."""
    for _ in range(rounds):
        parts = table(devices)
        bias, _ = bias_current(devices, tt, header)
        m3 = parts["M3"]
        width3 = round(m3.width * BIAS_TARGET / bias, 2)
        devices = with_size(devices, "M3", w=width3 / m3.ng)

        bias, _ = bias_current(devices, tt, header)
        figures = operating(devices, tt, bias, CURRENTS.load_max, header)
        parts = table(devices)
        m5, m6, m7 = parts["M5"], parts["M6"], parts["M7"]
        vt = thermal_voltage(tt.temp)
        clm = figures["dropout"] - figures["n_clamp"] * vt * math.log(figures["density_ratio"])
        ratio = math.exp((DROPOUT_TARGET - clm) / (figures["n_clamp"] * vt))
        s5_composite = m7.aspect / ratio * figures["i_clamp"] / figures["i_control"]
        s5 = 1.0 / (1.0 / s5_composite - 1.0 / m6.aspect)
        if not s5 > 0:
            raise SizingError("M6 is too small for the composite aspect ratio M5 needs")
        devices = with_size(devices, "M5", w=round(s5 * m5.l / m5.ng, 2))
    return devices


PASS_LENGTHS = (0.2, 0.25, 0.3, 0.35)   # um; the plan leaves L8 free to grow against leakage


def pass_bounds(m8, corner, gate, dropout, control, header=None):
    """Least and greatest width of M8 at one corner, for its finger width and length."""
    load = CURRENTS.load_max + control
    on = probe.drain_current(m8.model, m8.w, m8.l, corner, gate, dropout, header=header) / m8.w
    on_limit = probe.drain_current(m8.model, m8.w, m8.l, corner, gate, bud.DROPOUT_LIMIT,
                                   header=header) / m8.w
    leak = probe.off_leakage_per_um(m8.model, m8.w, m8.l, corner, bud.DROPOUT_LIMIT, header=header)
    return {"on_per_um": on, "leak_per_um": leak,
            "width_least": bud.least_pass_width(load, on),
            "width_limit": bud.least_pass_width(load, on_limit),
            "width_greatest": bud.greatest_pass_width(control, leak)}


def pass_lengths(devices, corners, results, lengths=PASS_LENGTHS, header=None, jobs=2,
                 progress=None):
    """For each candidate L8, M8's least and greatest width over every corner."""
    m8 = table(devices)["M8"]
    by_name = {result.corner: result for result in results}

    def bounds(length):
        device = replace(m8, l=length)
        rows = [pass_bounds(device, corner, by_name[corner.name].values["gate_available"],
                            by_name[corner.name].values["dropout"],
                            by_name[corner.name].values["i_control"], header)
                for corner in corners]
        least = max(zip(rows, corners), key=lambda pair: pair[0]["width_least"])
        greatest = min(zip(rows, corners), key=lambda pair: pair[0]["width_greatest"])
        return {"l": length, "least": least[0]["width_least"], "least_corner": least[1].name,
                "greatest": greatest[0]["width_greatest"], "greatest_corner": greatest[1].name}

    if m8.l not in lengths:
        lengths = (*lengths, m8.l)
    return in_parallel(bounds, sorted(lengths), jobs, progress,
                       label=lambda length: f"L8 {length:g} um")


# the shortest L8 whose width window spans this factor is taken: a longer L8 leaks less but
# adds gate capacitance on M8's gate, which the loop of step 3 has to drive
PASS_WINDOW = 1.5


def pass_length(candidates, window=PASS_WINDOW):
    """The shortest candidate L8 whose greatest width is window times its least, or else the
    candidate with the widest window."""
    if not candidates:
        raise SizingError("no candidate length for M8")
    wide = [row for row in candidates if row["greatest"] >= window * row["least"]]
    if wide:
        return min(wide, key=lambda row: row["l"])
    return max(candidates, key=lambda row: row["greatest"] / row["least"])


def size_pass(devices, least, greatest):
    """M8's fingers at the geometric mean of its two width bounds."""
    if not least < greatest:
        raise SizingError(f"M8 has no width: it needs {least:.1f} um but may leak only at "
                          f"{greatest:.1f} um")
    m8 = table(devices)["M8"]
    fingers = math.ceil(math.sqrt(least * greatest) / m8.w)
    return with_size(devices, "M8", ng=fingers)


def workers(jobs):
    """The number of simulations run at once; anything but a whole number of at least 1 fails."""
    if isinstance(jobs, bool) or not isinstance(jobs, numbers.Integral) or jobs < 1:
        raise ValueError(f"jobs: {jobs!r} is no whole number of at least 1")
    return int(jobs)


def in_parallel(work, items, jobs, progress=None, label=str):
    """work(item) for every item, in the order of items; progress gets a line as each ends."""
    start = time.monotonic()
    done = {}
    with ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        futures = {pool.submit(work, item): index for index, item in enumerate(items)}
        for future in as_completed(futures):
            index = futures[future]
            done[index] = future.result()
            if progress:
                progress(f"{label(items[index])} done, {len(done)} of {len(items)} after "
                         f"{time.monotonic() - start:.0f} s")
    return [done[index] for index in range(len(items))]


def evaluate(devices, corners, header=None, jobs=2, alternatives=True, progress=None):
    return in_parallel(lambda corner: at_corner(devices, corner, header, alternatives),
                       list(corners), jobs, progress, label=lambda corner: corner.name)


# um of M29, one finger at the least hv length
SWITCH_WIDTHS = (0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5)

# M29's gate drive is VSG5, which falls with the clamp current; the width is chosen so that
# the precharge also closes with 30 % less current than the corner's own
STARVED_CLAMP = 0.7


def switch_widths(devices, corners, results, widths=SWITCH_WIDTHS, header=None, jobs=2,
                  progress=None):
    """For each candidate width of M29, the worst filter offset and residual over every corner.

    A wider M29 closes the precharge faster but puts more junction on VC2; both land in the
    offset at ss_cold, so the two are taken together. The precharge is also run with the clamp
    current cut to STARVED_CLAMP of its value.
    """
    by_name = {result.corner: result.values for result in results}

    def worst(width):
        trial = with_size(devices, "M29", w=width, ng=1)
        parts = table(trial)
        rows, starved = [], []
        for corner in corners:
            values = by_name[corner.name]
            found = filter_node(trial, corner, values["vc1"], values["drain7"],
                                corner.vdd - values["dropout"], values["i_clamp"], header)
            rows.append((corner.name, found))
            cut = probe.precharge(parts["M5"], parts["M6"], parts["MR1"], core.units(trial),
                                  parts["MC"], _switches(parts),
                                  STARVED_CLAMP * values["i_clamp"], corner, PULSE_WIDTH,
                                  PULSE_EDGE, header=header)
            starved.append((corner.name, abs(cut["residual"])))
        offset = max(rows, key=lambda row: row[1]["filter_offset"])
        residual = max(rows, key=lambda row: abs(row[1]["residual"]))
        weak = max(starved, key=lambda row: row[1])
        return {"w": width, "offset": offset[1]["filter_offset"], "offset_corner": offset[0],
                "residual": abs(residual[1]["residual"]), "residual_corner": residual[0],
                "starved": weak[1], "starved_corner": weak[0]}

    return in_parallel(worst, list(widths), jobs, progress, label=lambda width: f"W29 {width:g} um")


def switch_width(candidates, limit=bud.SWITCH_RESIDUAL_LIMIT):
    """The candidate width of M29 with the least worst filter offset, among those whose
    precharge with the clamp current cut to STARVED_CLAMP still meets the residual limit."""
    if not candidates:
        raise SizingError("no candidate width for M29")
    robust = [row for row in candidates if row["starved"] <= limit]
    return min(robust or candidates, key=lambda row: row["offset"])


def _stage(progress, name):
    return (lambda line: progress(f"{name}: {line}")) if progress else None


def choose(corners, jobs=2, progress=None):
    """First sizes: bias and clamp at tt, L8 and W8 from M8's bounds over every corner, then
    M29 from the filter offset over every corner.

    Returns the device table, the figures at every corner and the candidate tables of L8 and
    of M29's width.
    """
    workers(jobs)
    tt = next(corner for corner in corners if corner.process == "tt")
    devices = size_bias_and_clamp(DEVICES, tt)
    first = evaluate(devices, corners, jobs=jobs, alternatives=False,
                     progress=_stage(progress, "first pass"))
    candidates = pass_lengths(devices, corners, first, jobs=jobs,
                              progress=_stage(progress, "pass length"))
    best = pass_length(candidates)
    devices = size_pass(with_size(devices, "M8", l=best["l"]), best["least"], best["greatest"])
    second = evaluate(devices, corners, jobs=jobs, alternatives=False,
                      progress=_stage(progress, "second pass"))
    switches = switch_widths(devices, corners, second, jobs=jobs,
                             progress=_stage(progress, "switch width"))
    devices = with_size(devices, "M29", w=switch_width(switches)["w"], ng=1)
    final = evaluate(devices, corners, jobs=jobs, progress=_stage(progress, "last pass"))
    return devices, final, {"pass": candidates, "switch": switches}


CORE_KEYS = ("psr", "dropout", "iq", "ibias", "pm")


def core_budgets(results):
    """The budgets of the core as drawn, over every corner and load."""
    core_rows = {key: [] for key in ("psr", "dropout", "iq", "pm")}
    bias_rows = []
    for result in results:
        loads = result.values.get("core", {}).get("loads")
        if not loads:
            raise SizingError(f"{result.corner}: the core as drawn was not simulated")
        for load, figures in loads.items():
            missing = [key for key in CORE_KEYS if key not in figures]
            if missing:
                raise SizingError(f"{result.corner} at {load * 1e6:g} uA: the core gave no "
                                  f"{', '.join(missing)}")
            where = f"{result.corner}, {load * 1e6:g} uA"
            for key in core_rows:
                core_rows[key].append(bud.Row(where, figures[key], figures))
        least = min(loads.values(), key=lambda figures: figures["ibias"])
        bias_rows.append(bud.Row(result.corner, least["ibias"], least))
    step_rows = {key: [] for key in ("undershoot", "ringing")}
    for result in results:
        stepped = result.values["core"].get("step")
        if not stepped:
            raise SizingError(f"{result.corner}: the load step of the core was not simulated")
        for key in step_rows:
            if key not in stepped:
                raise SizingError(f"{result.corner}: the load step gave no {key}")
            step_rows[key].append(bud.Row(result.corner, stepped[key], stepped))
    return [
        bud.Budget("bias core", "uA", bud.BIAS_FLOOR, "min", bias_rows, 1e-6),
        bud.Budget("PSR paths", "dB", bud.PSR_CORE_LIMIT_DB, "max", core_rows["psr"]),
        bud.Budget("dropout as drawn", "mV", bud.DROPOUT_LIMIT, "max", core_rows["dropout"], 1e-3),
        bud.Budget("quiescent current as drawn", "uA", bud.IQ_LIMIT, "max", core_rows["iq"], 1e-6),
        bud.Budget("phase margin", "deg", bud.PHASE_MARGIN_LIMIT, "min", core_rows["pm"]),
        bud.Budget("undershoot", "mV", bud.UNDERSHOOT_LIMIT, "max", step_rows["undershoot"], 1e-3),
        bud.Budget("release ringing", "mV", bud.RINGING_LIMIT, "max", step_rows["ringing"], 1e-3),
    ]


def budgets(results, devices):
    return core_budgets(results) + part_budgets(results, devices)


def part_budgets(results, devices):
    """The budgets of the parts, from the probes."""
    m8 = table(devices)["M8"]
    rows = {key: [bud.Row(result.corner, result.values[key], result.values) for result in results]
            for key in ("filter_offset", "filter_corner", "headroom", "width_least",
                        "width_greatest")}
    residual = [bud.Row(result.corner, abs(result.values["residual"])) for result in results]
    # a corner whose core was not simulated lacks the bleeder and the load-step branches, and
    # its sum counts as unbounded, so the budget fails there while the other budgets still read
    iq_total = [bud.Row(result.corner, sum(result.values["iq_branches"].values())
                        if set(IQ_FROM_CORE) <= set(result.values["iq_branches"]) else math.inf)
                for result in results]
    return [
        bud.Budget("filter offset", "mV", bud.FILTER_OFFSET_LIMIT, "max", rows["filter_offset"], 1e-3),
        bud.Budget("switch conduction", "mV", bud.SWITCH_RESIDUAL_LIMIT, "max", residual, 1e-3),
        bud.Budget("filter corner", "Hz", bud.filter_corner_limit(), "max", rows["filter_corner"]),
        bud.Budget("pass headroom", "mV", bud.HEADROOM_MARGIN, "min", rows["headroom"], 1e-3),
        bud.Budget("M8 least width", "um", m8.width, "max", rows["width_least"]),
        bud.Budget("M8 greatest width", "um", m8.width, "min", rows["width_greatest"]),
        bud.Budget("quiescent current", "uA", bud.IQ_LIMIT, "max", iq_total, 1e-6),
    ]
