import math
import numbers

import klayout.db as db


def check_length(parameter, value):
    """A finite real number of um; bools and text are refused, numpy scalars pass."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{parameter}: {value!r} is no length in um")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        finite = False
    if not finite:
        raise ValueError(f"{parameter}: {value!r} is no finite length in um")


def check_net(parameter, value, what="net name"):
    if not isinstance(value, str) or not value:
        raise ValueError(f"{parameter}: {value!r} is no {what}")
    if any(character.isspace() for character in value):
        raise ValueError(f"{parameter}: {value!r} holds white space, so it is no {what}")


def check_names(layout, *names):
    """The layout, and every cell name that a call would create, before any cell is made."""
    if not isinstance(layout, db.Layout):
        raise ValueError(f"layout: {type(layout).__name__} is no klayout.db.Layout")
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError(f"name: {name!r} is no cell name")

        # klayout would write a cell with a space, but LVS reads the name as a subcircuit
        if any(character.isspace() for character in name):
            raise ValueError(f"name: cell name {name!r} holds white space")

        # klayout would quietly call a second cell name$1
        if layout.has_cell(name):
            raise ValueError(f"name: cell {name!r} is already in the layout")
    if len(set(names)) != len(names):
        raise ValueError(f"name: cells {list(names)} would share a name")
