"""The PSR at 1 kHz of the core as drawn for each size change tried in step 4.

    PYTHONPATH=src python scripts/psr_study.py [--jobs N]

Writes runs/psr_study.md. Every attempt starts from the step-3 table (runs/psr_study/
step3_sizes.spice) and is run at every locked corner and at 0, 50 and 500 uA.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from andrailkit.sizing import analysis, core
from andrailkit.sizing.__main__ import commit
from andrailkit.sizing.design import CURRENTS, DEVICES, M19_OPTION, with_size
from andrailkit.sizing.kit import SizingError, check_kit, corner_named, locked_corners
from andrailkit.sizing.ngspice import figures, run_deck
from andrailkit.sizing.probe import _deck
from andrailkit.sizing.tables import SIZES_FILE, read_sizes

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "runs" / "psr_study" / "step3_sizes.spice"
REPORT = ROOT / "runs" / "psr_study.md"

REFERENCES = {"M16": {"w": 8.0, "l": 4.0}, "M18": {"w": 8.0, "l": 4.0}}
SINKS = {"M12": {"w": 8.0, "l": 4.0, "ng": 2}, "M14": {"w": 8.0, "l": 4.0, "ng": 2}}
WIDE = {"M11": {"w": 4.0}, "M13": {"w": 4.0}, "M15": {"w": 4.0}, "M17": {"w": 4.0},
        "M16": {"w": 8.0, "l": 4.0, "ng": 2}, "M18": {"w": 8.0, "l": 4.0, "ng": 2},
        "M12": {"w": 8.0, "l": 4.0, "ng": 4}, "M14": {"w": 8.0, "l": 4.0, "ng": 4}}
M9_LONG = {"M9": {"l": 2.0}}
MC_LARGE = {"MC": {"w": 52.0, "l": 52.0}}

# label, what the split pointed at, changes against the step-3 table
ATTEMPTS = [
    ("step 3", "the table committed for step 3, with M3's well on VDD", {}),
    ("M2 long", "the bias path: M2's drain-induced shift of VSG2 moves VSD3 with VDD",
     {"M2": {"l": 2.0, "ng": 16}}),
    ("M7 long", "the M7 and loop path: M7's own gain", {"M7": {"l": 1.0, "ng": 8}}),
    ("references", "the bias path: M15 and M16 at the gate of M1 follow VDD, so their output "
     "resistance sets I_B's supply sensitivity", REFERENCES),
    ("references, sinks", "then the sink path: the output resistance of M11 and M12 at D7",
     {**REFERENCES, **SINKS}),
    ("references, sinks, narrow M9", "then the M7 and loop path at no load, hot: M7's VSD, "
     "by a larger VSG9", {**REFERENCES, **SINKS, "M9": {"w": 2.0}}),
    ("references, sinks, long M9", "as above, VSG9 raised by L9 instead",
     {**REFERENCES, **SINKS, **M9_LONG}),
    ("wide mirrors, long M9", "every NMOS mirror at twice the width, deeper in weak "
     "inversion, for a lower knee of the sink at D7", {**WIDE, **M9_LONG}),
    ("wide mirrors, long M9, MC 52", "then the VC2 path at ff_hot and M7's gate: a larger MC",
     {**WIDE, **M9_LONG, **MC_LARGE}),
]


def attempt_devices(changes):
    devices = read_sizes(BASE, DEVICES + (M19_OPTION,))
    for name, change in changes.items():
        devices = with_size(devices, name, **change)
    return tuple(device for device in devices if device.name != "M19")


def corner_figures(devices, corner):
    bias, detail = analysis.bias_current(devices, corner)
    try:
        found = analysis.core_at(devices, corner, {"bias": bias, **detail})
    except SizingError as error:
        return corner.name, None, str(error).splitlines()[0]
    return corner.name, found["loads"], ""


def study(devices, corners, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: corner_figures(devices, corner), corners))
    failed = [f"{name}: {message}" for name, loads, message in found if loads is None]
    points = [(name, load, figures) for name, loads, _ in found if loads
              for load, figures in loads.items()]
    return points, failed


def summary(label, reason, changes, points, failed):
    if failed:
        return (label, reason, _changes(changes), "no operating point: " + "; ".join(failed),
                "", "", "", "")
    name, load, worst = max(points, key=lambda point: point[2]["psr"])
    paths = ", ".join(f"{key} {core.decibels(worst['paths'][key]):.1f}"
                      for key in ("bias", "sink", "m7", "vc2"))
    dropout = max(points, key=lambda point: point[2]["dropout"])
    iq = max(points, key=lambda point: point[2]["iq"])
    bias = min(points, key=lambda point: point[2]["ibias"])
    return (label, reason, _changes(changes),
            f"{worst['psr']:.2f} dB at {name}, {load * 1e6:g} uA", paths,
            f"{dropout[2]['dropout'] * 1e3:.0f} at {dropout[0]}",
            f"{iq[2]['iq'] * 1e6:.2f} at {iq[0]}", f"{bias[2]['ibias'] * 1e6:.3f} at {bias[0]}")


SENSITIVITY_STEP = 0.01   # V on the bias core's supply alone


def supply_sensitivity(devices, corner, ideal_mirror=False):
    """dI_B/dVDD over I_B of the core at full load, in 1/V.

    ideal_mirror puts a current-controlled source copying M17 and M18 in place of M15 and
    M16, so that the drain of the M1 branch's sink no longer feeds VDD into I_B.
    """
    load = CURRENTS.load_max
    bias, detail = analysis.bias_current(devices, corner)
    found = analysis.operating(devices, corner, bias, load)
    guess = analysis._guess(corner, detail, found)
    body = core._ammeters(core.netlist(devices, corner, load))
    if ideal_mirror:
        body = "".join(line + "\n" for line in body.splitlines()
                       if not line.startswith(("XM15 ", "XM16 "))) + "Fmirror g 0 Vam18 1\n"
    control = ("op\nlet i1 = i(Vam18)\n"
               f"alter Vbias dc={corner.vdd + SENSITIVITY_STEP:.6g}\nop\n"
               f"let sens = (i(Vam18) - op1.i1) / op1.i1 / {SENSITIVITY_STEP:g}\nprint sens\n")
    name = f"study-sensitivity-{'ideal' if ideal_mirror else 'drawn'}-{corner.name}"
    nodes = core.full_guess(guess, corner.vdd, core.units(devices))
    deck = _deck(name, core.header_for(corner), body + core._nodesets(nodes) + core.NEWTON,
                 control)
    output, _ = run_deck(deck, name)
    return figures(output, ["sens"], name)["sens"]


# M3's well sits about a diode drop below VDD when M19 pulls it
WELL_GUESS = 0.75


def with_m19(devices, corner):
    """The core at full load with M3's well on M19's drain, as the paper draws it."""
    load = CURRENTS.load_max
    bias, detail = analysis.bias_current(devices, corner)
    found = analysis.operating(devices, corner, bias, load)
    guess = analysis._guess(corner, detail, found)
    tries = []
    for well in (None, corner.vdd - WELL_GUESS):
        start = dict(guess, **({} if well is None else {"w3": well}))
        try:
            return corner.name, core.operating_point(devices + (M19_OPTION,), corner, load,
                                                     start, well3="m19"), ""
        except SizingError as error:
            tries.append(str(error).splitlines()[0])
    return corner.name, None, "; ".join(tries)


def _changes(changes):
    if not changes:
        return "none"
    return ", ".join(f"{name} " + " ".join(f"{key}={value:g}" for key, value in change.items())
                     for name, change in changes.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    check_kit()
    corners = locked_corners()
    start = time.monotonic()
    rows = []
    for label, reason, changes in ATTEMPTS:
        points, failed = study(attempt_devices(changes), corners, args.jobs)
        rows.append(summary(label, reason, changes, points, failed))
        print(" | ".join(rows[-1][:1] + rows[-1][3:4]), flush=True)
    points, failed = study(read_sizes(SIZES_FILE), corners, args.jobs)
    rows.append(summary("committed table", "the last attempt after `make sizing` re-sized M3, "
                        "M5, M8 and M29", {}, points, failed))
    ss_hot = corner_named("ss_hot", corners)
    step3 = attempt_devices({})
    sensitivities = [("step-3 table, M15 and M16 as drawn", supply_sensitivity(step3, ss_hot)),
                     ("step-3 table, an ideal mirror in place of M15 and M16",
                      supply_sensitivity(step3, ss_hot, ideal_mirror=True)),
                     ("committed table", supply_sensitivity(read_sizes(SIZES_FILE), ss_hot))]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        m19 = list(pool.map(lambda corner: with_m19(read_sizes(SIZES_FILE), corner), corners))
    elapsed = time.monotonic() - start

    header = ("Attempt", "Aimed at", "Changes against step 3 (w per finger, um)",
              "Worst PSR", "Paths there, dB", "Worst dropout mV", "Worst Iq uA", "Least I_B uA")
    lines = ["# PSR at 1 kHz by attempt", "",
             f"Generated by `PYTHONPATH=src python scripts/psr_study.py --jobs {args.jobs}` at "
             f"commit {commit(('src', 'scripts'))}, {len(corners)} corners at 0, 50 and "
             f"{CURRENTS.load_max * 1e6:g} uA, {elapsed:.0f} s; do not edit.", "",
             "Each attempt is the core as drawn (andrailkit.sizing.core) with M3's well on VDD, "
             "simulated from the step-3 device table with the changes shown and nothing "
             "re-sized. The worst PSR is taken over every corner and load, and its paths are "
             "given at that point (bias, sink, M7 and loop, VC2). The budget is "
             "-33 dB, 3 dB inside the psr_1k row.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", "The bias path is I_B's relative supply sensitivity times n VT of M7. That "
              "sensitivity at ss_hot and 500 uA, from two operating points with the bias core's "
              f"supply {SENSITIVITY_STEP * 1e3:g} mV apart:", "",
              "| Core | dI_B/dVDD over I_B, %/V |", "|---|---|"]
    lines += [f"| {label} | {value * 100:.1f} |" for label, value in sensitivities]
    lines += ["", "The committed table at 500 uA with M3's well on M19's drain (M19 0.15 / 8 um, "
              "gate on VBN), as the paper draws it; the same core with the well on VDD is in "
              "runs/sizing.md, section Core as drawn:",
              "", "| Corner | M3's source over its well, mV | I_B uA | Iq uA | dropout mV |",
              "|---|---|---|---|---|"]
    for name, found, message in m19:
        if found is None:
            lines.append(f"| {name} | no operating point: {message} | | | |")
        else:
            lines.append(f"| {name} | {found['forward3'] * 1e3:.0f} | {found['ibias'] * 1e6:.3f} "
                         f"| {found['iq'] * 1e6:.2f} | {found['dropout'] * 1e3:.1f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, ValueError) as error:
        print(f"psr_study: {error}", file=sys.stderr)
        sys.exit(1)
