import hashlib
import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .kit import KIT, SizingError, pdk_root, spiceinit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|\*\*\* error|fatal)|error on line|could not find|unknown (model|subckt)|"
                   r"no such (vector|file)|doanalyses|simulation\(s\) aborted|timestep too small",
                   re.IGNORECASE)

# a hang is a failure, never a slow pass
HANG_SECONDS = 600

# when Newton and both steppings fail, ngspice quietly takes the end of a transient run as the
# operating point, in which every .ic and inductor tie is open; no deck here may use such a point
FALLBACK = "Transient op"

RUNS = itertools.count()


def run_root():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "sizing"
    return Path(__file__).resolve().parents[3] / "build" / "sizing"


def run_deck(deck, name, files=(), executable="ngspice"):
    """Run one deck in its own folder with one thread; returns stdout and the named files."""
    # the same deck may run twice at once from two threads or processes, so every run gets a
    # folder of its own
    digest = hashlib.sha1(deck.encode()).hexdigest()[:12]
    folder = run_root() / f"{name}-{digest}-{os.getpid()}-{next(RUNS)}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT, PDK_ROOT=str(pdk_root()))
    try:
        done = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise SizingError(f"{executable} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{name}: ngspice hung for {HANG_SECONDS} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)

    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        shown = "\n".join(errors[:5] or output.splitlines()[-5:])
        raise SizingError(f"{name}: ngspice failed (exit {done.returncode}) in {folder}:\n{shown}")
    if FALLBACK in output:
        raise SizingError(f"{name}: Newton found no operating point and ngspice fell back to a "
                          f"transient op, which is no operating point of the deck ({folder})")

    tables = {}
    for file in files:
        path = folder / file
        if not path.is_file():
            raise SizingError(f"{name}: ngspice wrote no {file} in {folder}")
        tables[file] = read_table(path, name)

    # a failed run keeps its folder for a look; thousands of good ones would fill build/
    shutil.rmtree(folder)
    return output, tables


def figures(output, names, run):
    """The values printed as 'name = number'; every name asked for must be there and finite."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SizingError(f"{run}: ngspice printed no value for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise SizingError(f"{run}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"{run}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


def read_table(path, run):
    """A wrdata file of one sweep: first column the sweep, the others the vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SizingError(f"{run}: {path.name} cannot be read: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise SizingError(f"{run}: {path.name} holds {data.shape[0]} rows of "
                          f"{data.shape[1]} columns, too few for a sweep")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{run}: {path.name} holds a value that is not finite")
    return data
