"""runs/sizing.md: the budgets over the locked corners with the chosen sizes."""
from . import budgets as bud
from . import core, loop, step
from .analysis import LOW_CLAMP, PASS_WINDOW, STARVED_CLAMP
from .design import CURRENTS, PULSE_EDGE, PULSE_WIDTH, table
from .tables import device_rows

PAPER_DROPOUT_MV = 87.3   # the paper's measured dropout, a 40 nm figure
PAPER_IQ_UA = 4.75        # the paper's quiescent current, a 40 nm figure


def _cell(value, scale=1.0, digits=3):
    return f"{value / scale:.{digits}g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


PATHS = (("bias", "bias"), ("sink", "sink"), ("m7", "M7 and loop"), ("vc2", "VC2"))


def core_section(results):
    lines = ["", "## Core as drawn", "",
             "The core is one netlist of the drawn devices, loaded by a current source and 50 pF. "
             "M3's well is on VDD and M19 is left out. Its supply is split in three sources, one "
             "for the bias core (M1, M4, M3), one for the clamp (M5, M6, M10) and one for M8, and "
             "the PSR at 1 kHz is VOUT over a ripple on all three. Each path is the ripple of one "
             "part alone. Bias is the bias core's supply, whose ripple moves I_B and so the sink "
             "current at D7, which M7 turns into VOUT through 1/gm7. VC2 is the clamp's supply "
             "(M5, M6, M10 and the gate of the off switch M30): VC1 follows it, and the string "
             "and MC filter VC1 onto M7's gate. At the cold corners the string passes almost "
             "nothing and the path falls below -70 dB. The ripple at M8's "
             "source is held down by the loop and is split by a second run with M11 and M12 "
             "replaced by a DC source of the control current: sink is the share of the sink's "
             "output resistance at D7, M7 and loop what is left with an ideal sink (M7's output "
             "conductance against its gm, and M8's own). The four paths add as phasors to the "
             "whole. A1 is D7 over VOUT at 1 kHz with the real sink and with the ideal one.", ""]
    rows = []
    for result in results:
        for load, v in result.values["core"]["loads"].items():
            rows.append((result.corner, f"{load * 1e6:g}", _cell(v["ibias"], 1e-6),
                         _cell(v["dropout"], 1e-3), _cell(v["iq"], 1e-6),
                         _cell(v["d7"], 1e-3), f"{v['psr']:.1f}",
                         *(f"{core.decibels(v['paths'][key]):.1f}" for key, _ in PATHS),
                         f"{v['gain_d7']:.0f} / {v['gain_d7_ideal']:.0f}"))
    lines += _table(("Corner", "load uA", "I_B uA", "dropout mV", "Iq uA", "D7 mV",
                     "PSR dB", *(f"{label} dB" for _, label in PATHS), "A1"), rows)
    lines += ["", "Iq is the supply current less the load. The paper takes M3's well to M19's "
              "drain, which as drawn forward-biases M3's source junction by about a diode drop and "
              "breaks the iq row (design review R13, and runs/psr_study.md for the same core "
              "with M19); here the well is on VDD, so the junction has no forward bias and I_B "
              "is held to the floor of the bias core budget instead."]
    return lines


def loop_section(results):
    lines = ["", "## Loop and load step", "",
             "The loop is broken at M8's gate and its return ratio found by Tian's method: one "
             "run with a voltage in series with the gate and one with a current into the node "
             "that drives it (M9's source), both of 1 in an .ac from "
             f"{loop.START_HZ:g} Hz to {loop.STOP_HZ:g} Hz. The phase margin is the least over "
             "every unity-gain crossing. The load step goes from 0 to "
             f"{CURRENTS.load_max * 1e6:g} uA in {core.STEP_EDGE * 1e6:g} us, holds "
             f"{core.STEP_HOLD * 1e6:g} us and falls back in {core.STEP_EDGE * 1e6:g} us. The "
             "undershoot is VOUT's mean before the step less its least value while the load is "
             "high, the overshoot VOUT's greatest value after the release less its last, and the "
             f"ringing VOUT's swing over the last {step.RING_WINDOW * 1e6:g} us of the run, "
             f"{core.STEP_TAIL * 1e6:g} us after the release. The currents are those of MB2 "
             "(bleeder), MD1 (replica), MF1 (inverter) and MF4 (pull-down) at rest with no load.",
             ""]
    rows = []
    for result in results:
        loads = result.values["core"]["loads"]
        stepped = result.values["core"]["step"]
        idle = loads[min(loads)]
        rows.append((result.corner,
                     " / ".join(f"{loads[load]['pm']:.1f}" for load in sorted(loads)),
                     " / ".join(_cell(loads[load]["unity"], 1e6) for load in sorted(loads)),
                     _cell(stepped["undershoot"], 1e-3), _cell(stepped["drop"], 1e-3),
                     _cell(stepped["overshoot"], 1e-3), _cell(stepped["dip_after_release"], 1e-3),
                     _cell(stepped["ringing"], 1e-3),
                     _cell(idle["ibleeder"], 1e-6), _cell(idle["ireplica"], 1e-6),
                     _cell(idle["iinverter"], 1e-9), _cell(idle["ipulldown"], 1e-9),
                     _cell(idle["gx"], 1e-3), _cell(result.values["r_hold"] / 1e9),
                     _cell(result.values["hold_offset"], 1e-3)))
    loads = " / ".join(f"{load * 1e6:g}" for load in sorted(results[0].values["core"]["loads"]))
    lines += _table(("Corner", f"PM deg at {loads} uA", "unity MHz", "undershoot mV",
                     "settled drop mV", "overshoot mV", "dip after release mV", "ringing mV",
                     "bleeder uA", "replica uA", "inverter nA", "pull-down nA", "GX mV",
                     "MD5 GOhm", "GH offset mV"), rows)
    lines += ["", "The dip after the release is VOUT's last value less its least value after "
              "the release, where the pull-down fires again as VOUT comes back from its "
              "overshoot. MD5 is the slow path's small-signal resistance at rest, and the GH "
              "offset is MD6's drain junction current times it: the junction pulls GH below DX, "
              "which moves the trip away from the rest point and does not trip the detector. "
              "The core ties GH to DX by "
              f"{core.HOLD_OHM:g} ohm for the operating point, as the precharge through MD6 "
              "leaves it, so neither figure enters the core's runs."]
    return lines


def render(devices, results, budget_list, fault, provenance, candidates=None, listed=()):
    parts = table(devices)
    candidates = candidates or {}
    by_corner = {result.corner: result for result in results}
    tt = by_corner.get("tt")
    lines = ["# Sizing of the PSR enhancer", "",
             "Generated by `python -m andrailkit.sizing`; do not edit. " + " ".join(provenance), "",
             "Device parameters come from ngspice probes of the kit's models at each corner of "
             "the locked limits file (cornerMOSlv and cornerMOShv at the corner's process and "
             "temperature, cornerRES and cornerCAP at its res and cap). The dropout is equation 14 "
             "with VSD7 of equation 15, solved together. The bias current is a simulation of the "
             "bias core, with equation 9 beside it. Every mirror current is simulated: the sinks "
             "from M17 over M18 carrying I_B, and M10 from the M5 over M6 composite carrying the "
             "clamp's sink current, each at the drain voltage that the clamp leaves it. The filter "
             "start-up switches are simulated charging MC through a pulse. "
             "The core as drawn (the bias core, M5 and M6, the string and MC, M7, the sinks, M9, "
             "M10 and M8, the compensation, the bleeder and the load-step path) is also simulated "
             "as one netlist, without the start-up circuits, for its operating point, its PSR at "
             "1 kHz, its loop gain and its load step.",
             "", "## Budgets", ""]
    rows = []
    for budget in budget_list:
        worst = budget.worst()
        side = "at most" if budget.sense == "max" else "at least"
        rows.append((budget.name, f"{side} {_cell(budget.limit, budget.scale, 4)} {budget.unit}",
                     f"{_cell(worst.value, budget.scale, 4)} {budget.unit}", worst.corner,
                     "met" if budget.met() else "NOT MET"))
    lines += _table(("Budget", "Limit", "Worst", "Corner", "Verdict"), rows)
    lines += ["", "Listed misses (andrailkit/sizing/listed_misses.toml): "
              + ("none." if not listed else "")]
    lines += [f"- {line}" for line in listed]
    lines += ["",
              "The first seven rows are read from the core as drawn (sections Core as drawn and "
              "Loop and load step). The "
              f"bias core row holds its least I_B above {bud.BIAS_FLOOR * 1e6:g} uA, half the "
              "current the first sizes were taken at, since the control current, and with it "
              "gm7, the loop gain and M8's leakage bound, scales with I_B. The PSR row holds the "
              f"whole core {bud.PSR_CORE_MARGIN_DB:g} dB inside the psr_1k row at 0, 50 and "
              f"{CURRENTS.load_max * 1e6:g} uA, which leaves that much to mismatch and the "
              "layout. The phase margin and undershoot limits stand "
              f"{bud.PHASE_MARGIN_LIMIT - 45:g} degrees and "
              f"{60 - bud.UNDERSHOOT_LIMIT * 1e3:g} mV inside the phase_margin and undershoot "
              "rows, for the extracted cell. The rows below come from the probes of each part.",
              "",
              "The filter offset is the current into VC2 times the string's resistance, plus what "
              "the precharge left between VC1 and VC2 (switch conduction), both taken as adding up. "
              "The M8 width rows hold the chosen width against the least width that carries "
              f"{CURRENTS.load_max * 1e6:g} uA plus the control current at the clamp's own dropout "
              "with the gate voltage that M9 and the sink of M7 leave it (so that the loop keeps "
              "regulating), and the greatest width whose leakage at VSG = 0 and VSD = 150 mV stays "
              "under half the control current. "
              "The filter corner limit is the highest first-order corner that still attenuates "
              f"by the psr_1k row plus {bud.PSR_MARGIN_DB:g} dB at 1 kHz. The filter offset and "
              "switch conduction limits, the headroom margin and the leakage fraction are the "
              "project's own (andrailkit.sizing.budgets), as are the PSR margin and the bias "
              "floor; the dropout, quiescent-current and psr_1k limits are the specification's.", "", "## Figures at each corner", ""]
    rows = []
    for result in results:
        v = result.values
        rows.append((result.corner, _cell(v["bias"], 1e-6), _cell(v["bias_eq9"], 1e-6),
                     _cell(v["dropout"], 1e-3), _cell(v["vsd7"], 1e-3),
                     _cell(v["drain7"], 1e-3), _cell(v["vsink"], 1e-3),
                     _cell(v["headroom"], 1e-3),
                     _cell(v["width_least"], 1, 4), _cell(v["width_greatest"], 1, 4),
                     _cell(sum(v["iq_branches"].values()), 1e-6)))
    lines += _table(("Corner", "I_B uA", "I_B eq 9 uA", "dropout mV", "VSD7 mV", "D7 mV",
                     "sink knee mV", "headroom mV", "M8 least um", "M8 greatest um", "Iq uA"),
                    rows)
    ratio = [r.values["bias_eq9"] / r.values["bias"] for r in results]
    eq8 = [abs(r.values["bias_eq8"] / r.values["bias"] - 1) for r in results]
    lines += ["", "I_B is the bias core (M1 over M4, M2 and M3) simulated with its two branch "
              "currents held equal, as the mirrors M15 to M18 hold them, with M2's drain at 0.4 V "
              "and M3's well on VDD. Equation 9 "
              f"gives {min(ratio):.2f} to {max(ratio):.2f} times as much: it puts VSG1 at the "
              "threshold of M1 and drops the VSD3/2 of equation 8 from M3's overdrive, and n is "
              "taken where M1 and M2 are no longer deep in weak inversion. Equation 8 with the "
              f"core's own VSG1 and VSD3 agrees with the simulated I_B within {max(eq8) * 100:.0f} %. "
              "The headroom is D7 (VDD minus VSG8 and VSG9 at 500 uA) less the knee of the sink "
              "M11 over M12, the least drain voltage at which it still carries 95 % of its "
              "saturation line."]

    lines += core_section(results)
    lines += loop_section(results)

    lines += ["", "## Mirror currents", "",
              "Every NMOS mirror is a self-cascode: the gates of a bottom and a top device share "
              "VBN, the drain of M18, into which the bias core forces I_B. M13 and M14 are read "
              "at VC1, M11 and M12 at D7, and M15 and M16 at the gate of M1 and M4. M10 mirrors "
              "the composite M5 over M6, in which M5 works at the small VSD shown, so M10 carries "
              "more than its aspect ratio gives; it is read at a VSD of VSG8 at 500 uA and at "
              "no load.", ""]
    rows = []
    for result in results:
        v = result.values
        branches = v["iq_branches"]
        m10_ratio = parts["M10"].aspect / parts["M5"].aspect
        rows.append((result.corner, _cell(v["bias"], 1e-6), _cell(v["vbn"], 1e-3),
                     _cell(branches["bias, M1 branch (M15, M16)"], 1e-6),
                     _cell(v["i_clamp"], 1e-6), _cell(v["i_control"], 1e-6),
                     _cell(v["i_shifter"], 1e-6), _cell(v["i_shifter_idle"], 1e-6),
                     f"{v['i_shifter'] / v['i_clamp']:.3g} ({m10_ratio:.3g})",
                     _cell(v["vsd5"], 1e-3), _cell(v["vsg8_idle"], 1e-3), _cell(v["knee10"], 1e-3)))
    lines += _table(("Corner", "I_B uA", "VBN mV", "M15 uA", "M13 uA", "M11 uA",
                     "M10 at 500 uA, uA",
                     "M10 at 0 uA, uA", "M10 / M13 (S10 / S5)", "VSD5 mV", "VSG8 at 0 uA, mV",
                     "M10 knee mV"), rows)

    lines += ["", "## Filter node", "",
              "The precharge pair M29 (sg13_hv_nmos, drain on VC2, substrate on VSS) and M30 "
              "(sg13_hv_pmos, in the string's n-well on VC1) stands from VC1 to VC2 in place of "
              "one switch across each unit, so that only M29's drain junction sits on VC2 outside "
              "the well. An hv NMOS with its gate at VDD conducts at the cold corners, where VC1 is "
              "low, and an hv PMOS with its gate at 0 V conducts at the hot and fast-PMOS corners, "
              "where VC1 is high; neither conducts at every corner alone. The n-well of the string "
              "and of M30 stays on VC1, so its junctions conduct only towards VC1.", "",
              f"The switch budget assumes this pulse from the filter start-up: once VDD has "
              f"reached {results[0].values['vdd']:g} V, M29's gate at VDD and M30's gate at "
              f"0 V for at least {PULSE_WIDTH * 1e6:g} us, then both turned off within "
              f"{PULSE_EDGE * 1e9:g} ns. The deck starts "
              "with MC empty, drives VC1 from the M5 over M6 composite with the simulated clamp "
              "current, and reads VC1 minus VC2 1 us after the switches open, so the charge that "
              "they inject on turning off is in the figure. A negative residual is VC2 above VC1.",
              ""]
    rows = []
    for result in results:
        v = result.values
        rows.append((result.corner, f"{v['vc1']:.3f}", _cell(v["r_string"], 1e9),
                     _cell(v["junction29"], 1e-15), _cell(v["offset_leak"], 1e-3),
                     _cell(v["residual"], 1e-3), _cell(v["residual_low_clamp"], 1e-3),
                     _cell(v["filter_offset"], 1e-3),
                     _cell(bud.FILTER_OFFSET_LIMIT / v["r_string"], 1e-15),
                     _cell(v["filter_corner"])))
    lines += _table(("Corner", "VC1 V", "string GOhm", "M29 junction fA", "leakage offset mV",
                     "residual mV", f"residual at {LOW_CLAMP * 100:g} % clamp current, mV",
                     "filter offset mV", "injection for 5 mV, fA", "filter corner Hz"), rows)
    lines += ["", "M29's gate drive at the end of the pulse is VDD minus VC1, which is VSG5, so it "
              "falls with the clamp current and not with VDD. The column at "
              f"{LOW_CLAMP * 100:g} % clamp current shows the precharge with that current cut, "
              "as a weaker bias core would leave it; it is not a budget."]
    spread = max(r.values["r_string"] for r in results) / min(r.values["r_string"] for r in results)
    lines += ["", f"The string's resistance, with both switches off across it, spans a factor of "
              f"{spread:.3g} over the corners. The column 'injection for 5 mV' is the current into "
              "the filter node that would use up the offset budget at that corner: at the cold "
              "corners it lies far below anything the kit models, so there the filter node is set "
              "by leakages that no probe here can see (see Not modelled)."]
    switch = candidates.get("switch")
    if switch:
        chosen = parts["M29"].width
        lines += ["", "### Width of M29", "",
                  "M29 carries the precharge at the cold corners and puts its junction on VC2, so "
                  "its width is taken where the worst filter offset over all corners is least, "
                  "among the widths whose precharge with the clamp current cut to "
                  f"{STARVED_CLAMP * 100:.0f} % still leaves at most "
                  f"{bud.SWITCH_RESIDUAL_LIMIT * 1e3:g} mV. Each candidate is one finger at L = "
                  f"{parts['M29'].l:g} um, with the other sizes as chosen.", ""]
        lines += _table(("W29 um", "worst filter offset mV", "at", "worst residual mV", "at",
                         f"worst residual at {STARVED_CLAMP * 100:.0f} % clamp current, mV", "at",
                         ""),
                        [(f"{row['w']:g}", _cell(row["offset"], 1e-3), row["offset_corner"],
                          _cell(row["residual"], 1e-3), row["residual_corner"],
                          _cell(row["starved"], 1e-3), row["starved_corner"],
                          "chosen" if abs(row["w"] - chosen) < 1e-9 else "")
                         for row in switch])

    worst = {key: max(results, key=lambda r, key=key: abs(r.values[key]))
             for key in ("offset_lv_m7", "offset_lv_switches", "offset_vdd_well",
                         "residual_five_pmos")}
    lines += ["", "### What the filter offset and the precharge rest on", "",
              "M7, M29 and M30 are thick-oxide devices: the kit's hv PSP parameters carry no "
              "gate tunnelling (the 7 nm oxide), so the probes give no gate current beyond the "
              "solver's residue of a few aA. Each alternative, probed at every corner with the "
              "same string:", ""]
    lines += _table(("Alternative", "Worst", "Corner"), [
        ("M7 an sg13_lv_pmos: filter offset (current times resistance; the node would go to a rail)",
         f"{_cell(worst['offset_lv_m7'].values['offset_lv_m7'], 1e-3)} mV", worst["offset_lv_m7"].corner),
        ("M29 and M30 as sg13_lv_nmos and sg13_lv_pmos: filter offset",
         f"{_cell(worst['offset_lv_switches'].values['offset_lv_switches'], 1e-3)} mV",
         worst["offset_lv_switches"].corner),
        ("M30 in an n-well of its own on VDD: filter offset",
         f"{_cell(worst['offset_vdd_well'].values['offset_vdd_well'], 1e-3)} mV",
         worst["offset_vdd_well"].corner),
        ("the first table's five sg13_hv_pmos switches of 0.3 / 0.45 um, one across each unit, "
         "gates at 0 V for the same pulse: VC1 minus VC2",
         f"{_cell(worst['residual_five_pmos'].values['residual_five_pmos'], 1e-3)} mV",
         worst["residual_five_pmos"].corner)])
    five = sorted(results, key=lambda r: -abs(r.values["residual_five_pmos"]))
    lines += ["", "With the five PMOS switches VC2 is left "
              + ", ".join(f"{r.values['residual_five_pmos'] * 1e3:.0f} mV below VC1 at {r.corner}"
                          for r in five[:3]) + "."]

    branches = {}
    for result in results:
        for branch, current in result.values["iq_branches"].items():
            branches.setdefault(branch, {})[result.corner] = current
    lengths = candidates.get("pass")
    if lengths:
        chosen = parts["M8"].l
        lines += ["", "## Length of M8", "",
                  "M8's bounds over all corners for each candidate length, with the first sizes of "
                  "the other devices. The shortest length whose greatest width is at least "
                  f"{PASS_WINDOW:g} times its least is taken (a longer M8 adds gate capacitance "
                  "that the loop must drive), and the width at the geometric mean of its bounds, "
                  "in whole fingers.", ""]
        lines += _table(("L8 um", "least um", "at", "greatest um", "at", "greatest / least", ""),
                        [(f"{row['l']:g}", f"{row['least']:.4g}", row["least_corner"],
                          f"{row['greatest']:.4g}", row["greatest_corner"],
                          f"{row['greatest'] / row['least']:.3g}",
                          "chosen" if abs(row["l"] - chosen) < 1e-9 else "")
                         for row in lengths])
    iq, total = bud.iq_table(branches)
    lines += ["", "## Quiescent current by branch", "",
              "Each branch at the corner where it is highest, from the simulated mirrors; the sum "
              "is therefore an upper bound on the total at any one corner. The level shifter is "
              "taken at 500 uA or at no load, whichever is higher.", ""]
    lines += _table(("Branch", "Corner", "Current uA"),
                    [(branch, corner, _cell(current, 1e-6)) for branch, (corner, current) in iq.items()]
                    + [("sum", "", f"{total * 1e6:.3g} (limit {bud.IQ_LIMIT * 1e6:g})")])

    lines += ["", "## Fault width", "",
              f"undersized_pass_dropout: at L8 = {parts['M8'].l:g} um, M8 needs at least "
              f"{fault['least']:.4g} um to carry {CURRENTS.load_max * 1e6:g} uA within the "
              f"{bud.DROPOUT_LIMIT * 1e3:g} mV dropout limit at {fault['corner']}; "
              f"half is {fault['least'] / 2:.4g} um, which is {fault['fingers']} fingers of "
              f"{parts['M8'].w:g} um ({fault['fingers'] * parts['M8'].w:g} um).", "",
              "## Comparison with the paper", "",
              "The paper's figures are from a 40 nm process and are not limits here."]
    if tt is not None:
        lines += ["", f"- dropout at 500 uA: {tt.values['dropout'] * 1e3:.1f} mV at tt here, "
                  f"{PAPER_DROPOUT_MV} mV in the paper",
                  f"- quiescent current: {sum(tt.values['iq_branches'].values()) * 1e6:.2f} uA at tt "
                  f"here (branch sum), {PAPER_IQ_UA} uA in the paper"]
    lines += ["", "## Not modelled", "",
              "- the n-well to substrate junction of the string's well (its current flows from VC1, "
              "which M5 drives, not through the string) and of M7's well on VOUT",
              "- leakage of the cap_cmim dielectric and surface leakage on the filter node: the kit "
              "models neither",
              "- mismatch: every figure is at a process corner with matched devices",
              "- in the probes, the bias core's NMOS mirror inside its own loop: there I_B is "
              "found with the two branch currents held equal, and M15's simulated current (column "
              "M15) is used only in the quiescent-current table; the core as drawn has the mirror "
              "in its loop",
              "- layout parasitics and the resistance of the wiring",
              "- the pulse generator (M22 to M28 and C2): the switch budget assumes its pulse, "
              "which the start-up step must deliver; its devices count here only by their "
              "off-state leakage",
              "- the load capacitor and the compensation except in the core as drawn",
              "- in the core as drawn, the real slow path of the detector: GH is tied to DX by "
              f"{core.HOLD_OHM:g} ohm, a hold time of milliseconds, so that the operating point "
              "puts GH on DX",
              "", "## Device table", "",
              "Written to xschem/psr_enhancer_sizes.spice with the same sizes; W / L in um, "
              "cap_cmim and rppd as w x l in um.", ""]
    lines += _table(("Device", "Model", "Size", "Group", "Role"), device_rows(devices))
    return "\n".join(lines) + "\n"
