import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import SizingError

LISTED_FILE = Path(__file__).resolve().parent / "listed_misses.toml"
KEYS = ("budget", "best", "attempts", "row", "reason")
LEAST_ATTEMPTS = 3


@dataclass(frozen=True)
class Miss:
    budget: str
    best: str
    attempts: tuple
    row: str
    reason: str


def _text(value):
    return isinstance(value, str) and bool(value.strip())


def _entry(path, index, entry):
    where = f"{path}: miss {index + 1}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        raise SizingError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise SizingError(f"{where}: missing keys {', '.join(missing)}")
    where = f"{path}: miss {entry['budget']!r}" if _text(entry["budget"]) else where
    for key in ("budget", "best", "row", "reason"):
        if not _text(entry[key]):
            raise SizingError(f"{where}: {key} must be a non-empty string")
    attempts = entry["attempts"]
    if not isinstance(attempts, list) or not all(_text(attempt) for attempt in attempts):
        raise SizingError(f"{where}: attempts must be a list of non-empty strings")
    if len(attempts) < LEAST_ATTEMPTS:
        raise SizingError(f"{where}: {len(attempts)} attempts recorded, a listed miss needs "
                          f"at least {LEAST_ATTEMPTS}")
    return Miss(entry["budget"], entry["best"], tuple(attempts), entry["row"], entry["reason"])


def read_listed(path=LISTED_FILE):
    """The listed misses of a TOML file of [[miss]] entries; an empty file lists none."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"listed misses file {path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"listed misses file {path} cannot be read: {error}") from None
    unknown = sorted(set(table) - {"miss"})
    if unknown:
        raise SizingError(f"{path}: unknown keys {', '.join(unknown)}; entries are [[miss]]")
    entries = table.get("miss", [])
    if not isinstance(entries, list):
        raise SizingError(f"{path}: miss must be an array of tables, written [[miss]]")
    listed = [_entry(path, index, entry) for index, entry in enumerate(entries)]
    names = [miss.budget for miss in listed]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"{path}: listed more than once: {', '.join(twice)}")
    return listed


def judge(budget_list, listed):
    """The lines for the listed misses and the failures of the check."""
    budgets = {budget.name: budget for budget in budget_list}
    names = {miss.budget for miss in listed}
    lines, failures = [], []
    for miss in listed:
        budget = budgets.get(miss.budget)
        if budget is None:
            failures.append(f"{miss.budget}: listed but no such budget")
            continue
        worst = budget.worst()
        lines.append(f"listed miss: {budget.name}: worst {worst.value / budget.scale:.4g} "
                     f"{budget.unit} at {worst.corner}, best {miss.best}, keeps {miss.row} open")
        if budget.met():
            failures.append(f"{budget.name}: listed as a miss but met: take it off the list")
    for budget in budget_list:
        if not budget.met() and budget.name not in names:
            failures.append(f"{budget.name}: not met and not listed")
    return lines, failures
