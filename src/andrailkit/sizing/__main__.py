"""python -m andrailkit.sizing: choose the first sizes and write runs/sizing.md and the device table.

    python -m andrailkit.sizing [--jobs N]          choose sizes, write the report and the table
    python -m andrailkit.sizing --check [--jobs N]  judge the committed table at every corner
    python -m andrailkit.sizing --bench             under signoff: dropout_mv at $SIGNOFF_CORNER
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import analysis
from .design import table
from .kit import Corner, SizingError, check_kit, locked_corners
from .misses import LISTED_FILE, judge, read_listed
from .report import render
from .tables import SIZES_FILE, read_sizes, same_sizes, sizes_text

ROOT = Path(__file__).resolve().parents[3]
REPORT = ROOT / "runs" / "sizing.md"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A SPICE value such as 50u or 1.5meg."""
    text = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIX[suffix]
    return float(text)


def commit(paths=("src",)):
    """The checkout's short hash, and whether the paths hold uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return head + (f" with uncommitted changes under {', '.join(paths)}" if dirty else "")


def job_count(text):
    try:
        return analysis.workers(int(text))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no whole number of at least 1") from None


def check_output(path):
    """Refuse a file that cannot be written, before the first simulation."""
    path = Path(path)
    if path.is_dir():
        raise SizingError(f"cannot write {path}: it is a folder")
    folder = path.parent
    while not folder.exists():
        folder = folder.parent
    if not folder.is_dir():
        raise SizingError(f"cannot write {path}: {folder} is a file, not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise SizingError(f"cannot write {path}: {folder} is not writable")


def write_together(texts, check=None):
    """Write every {path: text}, or leave every path as it was.

    Each text goes to a file beside its path first; check(staged) may read those before they
    take the place of the old files.
    """
    staged = {}
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            staged[path] = path.with_name(f".{path.name}.partial")
            staged[path].write_text(text)
        if check:
            check(staged)
        for path, partial in staged.items():
            os.replace(partial, path)
    except OSError as error:
        raise SizingError(f"cannot write {error.filename or ', '.join(map(str, texts))}: "
                          f"{error.strerror}") from None
    finally:
        for partial in staged.values():
            partial.unlink(missing_ok=True)


def progress(line):
    print(line, file=sys.stderr, flush=True)


def bench_corner(environ):
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
                               "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_ILOAD")
               if not environ.get(key)]
    if missing:
        raise SizingError(f"--bench runs under signoff; {', '.join(missing)} not set")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), spice_number(environ["SIGNOFF_VDD"])
        load = spice_number(environ["SIGNOFF_ILOAD"])
    except ValueError as error:
        raise SizingError(f"--bench: a corner or load value cannot be read: {error}") from None
    if not load > 0:
        raise SizingError(f"--bench: SIGNOFF_ILOAD = {environ['SIGNOFF_ILOAD']} is no load")
    corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], temp, vdd)
    header_file = Path(environ["SIGNOFF_HEADER"])
    if not header_file.is_file():
        raise SizingError(f"--bench: SIGNOFF_HEADER {header_file} is missing")
    header = f".include {header_file.resolve()}\n"
    netlist = environ.get("SIGNOFF_NETLIST")
    if netlist:
        if not Path(netlist).is_file():
            raise SizingError(f"--bench: SIGNOFF_NETLIST {netlist} is missing")
        header += f".include {Path(netlist).resolve()}\n"
    return corner, header, load


def bench(sizes, environ):
    corner, header, load = bench_corner(environ)
    devices = read_sizes(sizes)
    bias, _ = analysis.bias_current(devices, corner, header)
    figures = analysis.operating(devices, corner, bias, load, header)
    print(f"dropout_mv = {figures['dropout'] * 1e3:.4f}")
    print(f"vsd7_mv = {figures['vsd7'] * 1e3:.4f}")
    print(f"ibias_ua = {bias * 1e6:.4f}")


def fault(results, devices):
    coldest = min(result.temp for result in results)
    cold = [r for r in results if r.corner.startswith("ss") and r.temp == coldest]
    if not cold:
        raise SizingError("no ss corner at the lowest temperature for the fault width")
    worst = max(cold, key=lambda r: r.values["width_limit"])
    least = worst.values["width_limit"]
    finger = table(devices)["M8"].w
    return {"least": least, "corner": worst.corner, "fingers": int(least / 2 // finger)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrailkit.sizing", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--bench", action="store_true", help="print dropout_mv under signoff")
    parser.add_argument("--check", action="store_true",
                        help="judge the committed device table; write nothing")
    parser.add_argument("--jobs", type=job_count, default=min(4, os.cpu_count() or 1),
                        help="simulations at once, at least 1")
    parser.add_argument("--sizes", type=Path, default=SIZES_FILE)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--listed", type=Path, default=LISTED_FILE,
                        help="the committed list of the sizing code's listed misses")
    args = parser.parse_args(argv)
    try:
        check_kit()
        if args.bench:
            bench(args.sizes, os.environ)
            return 0
        listed = read_listed(args.listed)
        corners = locked_corners()
        if not args.check:
            if args.report.resolve() == args.sizes.resolve():
                raise SizingError(f"--report and --sizes both name {args.report}")
            for path in (args.report, args.sizes):
                check_output(path)
        start = time.monotonic()
        if args.check:
            devices = read_sizes(args.sizes)
            results = analysis.evaluate(devices, corners, jobs=args.jobs, progress=progress)
        else:
            devices, results, candidates = analysis.choose(corners, jobs=args.jobs,
                                                           progress=progress)
        budget_list = analysis.budgets(results, devices)
        elapsed = time.monotonic() - start
        for budget in budget_list:
            worst = budget.worst()
            print(f"{budget.name}: worst {worst.value / budget.scale:.4g} {budget.unit} at "
                  f"{worst.corner}, limit {budget.limit / budget.scale:.4g} "
                  f"({'met' if budget.met() else 'NOT MET'})")
        lines, failures = judge(budget_list, listed)
        for line in lines:
            print(line)
        if args.check:
            print(f"{len(corners)} corners in {elapsed:.0f} s with {args.jobs} jobs")
            for failure in failures:
                print(f"failed: {failure}")
            return 1 if failures else 0
        provenance = [f"Command: `python -m andrailkit.sizing --jobs {args.jobs}` at commit "
                      f"{commit()}, {len(corners)} corners in {elapsed:.0f} s."]
        fault_width = fault(results, devices)

        def reads_back(staged):
            changed = same_sizes(devices, read_sizes(staged[args.sizes]))
            if changed:
                raise SizingError(f"the written table reads back different sizes for {changed}")

        write_together({args.report: render(devices, results, budget_list, fault_width,
                                            provenance, candidates, lines),
                        args.sizes: sizes_text(devices, provenance, fault_width["fingers"])},
                       check=reads_back)
        print(f"wrote {args.report} and {args.sizes}")
        for failure in failures:
            print(f"--check would fail: {failure}", file=sys.stderr)
        return 0
    except (SizingError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
