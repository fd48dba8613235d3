import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from . import budgets as bud
from . import probe
from .design import BIAS_TARGET, CURRENTS, DEVICES, DROPOUT_TARGET, composite_aspect, table, with_size
from .equations import ctat_bias_eq9, dropout_solved, paper_lambda
from .kit import SizingError
from .probe import thermal_voltage

SAT_VDS = 0.6


@dataclass
class CornerFigures:
    corner: str
    temp: float
    values: dict = field(default_factory=dict)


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


def clamp(devices, corner, bias, load, header=None):
    """Equations 14 and 15 at one load: dropout, VSD7 and the gate voltages of M8 and M9."""
    parts = table(devices)
    m5, m6, m7, m8, m9 = (parts[name] for name in ("M5", "M6", "M7", "M8", "M9"))
    i5, i7, i10 = CURRENTS.clamp * bias, CURRENTS.control * bias, CURRENTS.shifter * bias
    p5 = _params(m5, corner, i5 * m5.aspect / composite_aspect(m5, m6), SAT_VDS, header)
    ratio = m7.aspect / composite_aspect(m5, m6) * i5 / i7
    first = _params(m7, corner, i7, SAT_VDS, header)
    n = 0.5 * (p5.n + first.n)
    vt = thermal_voltage(corner.temp)

    estimate = n * vt * math.log(ratio)
    p8 = _params(m8, corner, load + i7, min(estimate, bud.DROPOUT_LIMIT), header)
    p9 = _params(m9, corner, i10, corner.vdd - p8.vgs, header)
    vsd7 = p8.vgs + p9.vgs - estimate
    if not vsd7 > 0:
        raise SizingError(f"{corner.name}: M7 has no drain voltage left (VSD7 = {vsd7:.3f} V)")
    p7 = _params(m7, corner, i7, vsd7, header)
    dropout, vsd7 = dropout_solved(n, vt, ratio, paper_lambda(p7.lam), p8.vgs, p9.vgs)
    return {"dropout": dropout, "vsd7": vsd7, "n_clamp": n, "lam7": p7.lam,
            "density_ratio": ratio, "vsg8": p8.vgs, "vsg9": p9.vgs, "vsg5": p5.vgs,
            "vsg7": p7.vgs}


def at_corner(devices, corner, header=None):
    parts = table(devices)
    bias, bias_detail = bias_current(devices, corner, header)
    values = {"bias": bias, **bias_detail}
    i7, i10 = CURRENTS.control * bias, CURRENTS.shifter * bias

    # clamp and dropout at full load
    values.update(clamp(devices, corner, bias, CURRENTS.load_max, header))

    # sink of M7: bottom and cascode each at their saturation voltage
    m11, m12 = parts["M11"], parts["M12"]
    vsink = (_params(m11, corner, i7, SAT_VDS, header).vdsat
             + _params(m12, corner, i7, SAT_VDS, header).vdsat)
    values["vsink"] = vsink
    values["headroom"] = bud.pass_headroom(corner.vdd, values["vsg8"], values["vsg9"], vsink)

    # pass width from both ends, per um of M8's finger. To keep regulating, M8 must carry the
    # full load at the clamp's own dropout with the gate voltage that M9 and the sink leave it;
    # the fault width is taken at the specification's dropout limit instead.
    m8 = parts["M8"]
    gate = corner.vdd - values["vsg9"] - vsink
    values.update(pass_bounds(m8, corner, gate, values["dropout"], i7, header))
    values["gate_available"] = gate

    # filter node. The string and its switches sit in one n-well on VC1, so their junctions
    # only conduct towards VC1, in parallel with the string, and move no DC. What drives a
    # current through the string is the gate of M7 (source at VOUT) and the gates of the off
    # switches (at VDD). Every switch's current is counted as if it entered at the filter end.
    m7, unit, mc = parts["M7"], parts["MR1"], parts["MC"]
    switches = [parts[f"M{index}"] for index in range(29, 34)]
    switch = switches[0]
    node = corner.vdd - values["vsg5"]
    vout = corner.vdd - values["dropout"]
    drain7 = corner.vdd - values["vsg8"] - values["vsg9"]
    ig7 = probe.gate_current(m7.model, m7.w, m7.l, corner, node, vout, drain7, vout,
                             ng=m7.ng, header=header)
    ig_switch = probe.gate_current(switch.model, switch.w, switch.l, corner, corner.vdd,
                                   node, node, node, ng=switch.ng, header=header)
    units = sum(1 for name in parts if name.startswith("MR"))
    resistance = probe.string_resistance(unit.model, unit.w, unit.l, units, corner, node,
                                         well="common", header=header)
    capacitance = probe.cmim_capacitance(mc.w, mc.l, corner, header=header)
    injected = ig7 + len(switches) * ig_switch
    values.update({"ig7": ig7, "ig_switch": ig_switch, "injected": injected,
                   "r_string": resistance,
                   "c_filter": capacitance,
                   "filter_offset": bud.filter_offset(injected, resistance),
                   "filter_corner": bud.filter_corner(resistance, capacitance)})

    # the choices the figure rests on, each against what it replaced (design review R1)
    ig7_lv = probe.gate_current("sg13_lv_pmos", m7.w, m7.l, corner, node, vout, drain7, vout,
                                ng=m7.ng, header=header)
    ig_switch_lv = probe.gate_current("sg13_lv_pmos", switch.w, switch.l, corner, corner.vdd,
                                      node, node, node, ng=switch.ng, header=header)
    junction_vdd_well = probe.terminal_leakage(switch.model, switch.w, switch.l, corner, node,
                                               corner.vdd, corner.vdd, ng=switch.ng,
                                               header=header)
    values.update({
        "ig7_lv": ig7_lv, "ig_switch_lv": ig_switch_lv, "junction_vdd_well": junction_vdd_well,
        "offset_lv_m7": bud.filter_offset(ig7_lv + len(switches) * ig_switch, resistance),
        "offset_lv_switches": bud.filter_offset(ig7 + len(switches) * ig_switch_lv, resistance),
        "offset_vdd_well": bud.filter_offset(injected + junction_vdd_well, resistance),
    })

    # quiescent branches
    off = {}
    for name in ("M20", "M21", "M22", "M23", "M24"):
        device = parts[name]
        off[name] = probe.off_leakage_per_um(device.model, device.w, device.l, corner,
                                             corner.vdd, header=header) * device.width
    values["iq_branches"] = {
        "bias, M1 branch": bias,
        "bias, M2 branch": bias,
        "M3 well, M19": bias * parts["M19"].aspect / parts["M15"].aspect,
        "clamp, M5": CURRENTS.clamp * bias,
        "control, M7 through M8": i7,
        "level shifter, M10": i10,
        "start-up devices, off": off["M20"] + off["M21"] + off["M22"]
        + 3 * (off["M23"] + off["M24"]),
    }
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
        figures = clamp(devices, tt, bias, CURRENTS.load_max, header)
        parts = table(devices)
        m5, m6, m7 = parts["M5"], parts["M6"], parts["M7"]
        vt = thermal_voltage(tt.temp)
        clm = figures["dropout"] - figures["n_clamp"] * vt * math.log(figures["density_ratio"])
        ratio = math.exp((DROPOUT_TARGET - clm) / (figures["n_clamp"] * vt))
        s5_composite = m7.aspect / ratio * CURRENTS.clamp / CURRENTS.control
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


def pass_lengths(devices, corners, results, lengths=PASS_LENGTHS, header=None, jobs=2):
    """For each candidate L8, M8's least and greatest width over every corner."""
    m8 = table(devices)["M8"]
    by_name = {result.corner: result for result in results}

    def bounds(length):
        device = replace(m8, l=length)
        rows = [pass_bounds(device, corner, by_name[corner.name].values["gate_available"],
                            by_name[corner.name].values["dropout"],
                            CURRENTS.control * by_name[corner.name].values["bias"], header)
                for corner in corners]
        least = max(zip(rows, corners), key=lambda pair: pair[0]["width_least"])
        greatest = min(zip(rows, corners), key=lambda pair: pair[0]["width_greatest"])
        return {"l": length, "least": least[0]["width_least"], "least_corner": least[1].name,
                "greatest": greatest[0]["width_greatest"], "greatest_corner": greatest[1].name}

    if m8.l not in lengths:
        lengths = (*lengths, m8.l)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(bounds, sorted(lengths)))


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


def evaluate(devices, corners, header=None, jobs=2):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: at_corner(devices, corner, header), corners))
    return results


def choose(corners, jobs=2):
    """First sizes: bias and clamp at tt, then L8 and W8 from M8's bounds over every corner.

    Returns the device table, the figures at every corner and the table of L8 candidates.
    """
    tt = next(corner for corner in corners if corner.process == "tt")
    devices = size_bias_and_clamp(DEVICES, tt)
    first = evaluate(devices, corners, jobs=jobs)
    candidates = pass_lengths(devices, corners, first, jobs=jobs)
    best = pass_length(candidates)
    devices = size_pass(with_size(devices, "M8", l=best["l"]), best["least"], best["greatest"])
    return devices, evaluate(devices, corners, jobs=jobs), candidates


def budgets(results, devices):
    m8 = table(devices)["M8"]
    rows = {key: [bud.Row(result.corner, result.values[key], result.values) for result in results]
            for key in ("filter_offset", "filter_corner", "headroom", "width_least",
                        "width_greatest")}
    iq_total = [bud.Row(result.corner, sum(result.values["iq_branches"].values()))
                for result in results]
    return [
        bud.Budget("filter offset", "mV", bud.FILTER_OFFSET_LIMIT, "max", rows["filter_offset"], 1e-3),
        bud.Budget("filter corner", "Hz", bud.filter_corner_limit(), "max", rows["filter_corner"]),
        bud.Budget("pass headroom", "mV", bud.HEADROOM_MARGIN, "min", rows["headroom"], 1e-3),
        bud.Budget("M8 least width", "um", m8.width, "max", rows["width_least"]),
        bud.Budget("M8 greatest width", "um", m8.width, "min", rows["width_greatest"]),
        bud.Budget("quiescent current", "uA", bud.IQ_LIMIT, "max", iq_total, 1e-6),
    ]
