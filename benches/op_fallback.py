"""Post script of the dc bench: fails the run when ngspice fell back to a transient op, or when
the deck names a net of the block that the block's netlist does not have."""
import os
import re
import sys
from pathlib import Path

FALLBACK = "Transient op started"
FINISHED = "Simulation executed from .control section"
INSTANCE = "xdut"
CELL = "psr_enhancer"


def fallbacks(text):
    """The count of transient ops in an ngspice log that ran to its end."""
    if FINISHED not in text:
        raise ValueError("the log does not reach the end of the .control section")
    return text.count(FALLBACK)


def cell_nets(text, cell=CELL):
    """Every node name in the .subckt of cell, in lower case."""
    nets, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif inside and words[0].lower() == ".ends":
            return nets
        elif inside:
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    if not inside:
        raise ValueError(f"no .subckt {cell}")
    raise ValueError(f".subckt {cell} has no .ends")


def missing_nets(deck, cells, instance=INSTANCE, cell=CELL):
    """The nets that the deck probes inside the instance and the cell does not have.

    An extracted net may come in pieces (NET__1 and so on), which count as the net.
    """
    nets = cell_nets(cells, cell)
    named = {name.lower() for name in re.findall(rf"\b{instance}\.(\w+)", deck, re.I)}
    return sorted(name for name in named
                  if name not in nets and not any(net.startswith(f"{name}__") for net in nets))


def main(environ=os.environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_fallback: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        count = fallbacks(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"op_fallback: {log}: {error}", file=sys.stderr)
        return 1

    # a net the cell lacks would be a new floating node, and the rows on it would pass
    deck, cells = Path(folder) / "run.sp", Path(folder) / "cells.spice"
    try:
        missing = missing_nets(deck.read_text(), cells.read_text())
    except (OSError, ValueError) as error:
        print(f"op_fallback: {cells}: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"op_fallback: {deck} probes {', '.join(missing)} of {INSTANCE}, which {cells} "
              f"does not have", file=sys.stderr)
        return 1
    print(f"fallback_ops = {count}")
    if count:
        # the solver gave up on the operating point, so no figure of this run is one
        print(f"op_fallback: {log}: ngspice fell back to a transient op {count} times",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
