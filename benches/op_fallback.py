"""Post script of the dc bench: fails the run when ngspice fell back to a transient op."""
import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"
FINISHED = "Simulation executed from .control section"


def fallbacks(text):
    """The count of transient ops in an ngspice log that ran to its end."""
    if FINISHED not in text:
        raise ValueError("the log does not reach the end of the .control section")
    return text.count(FALLBACK)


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
    print(f"fallback_ops = {count}")
    if count:
        # the solver gave up on the operating point, so no figure of this run is one
        print(f"op_fallback: {log}: ngspice fell back to a transient op {count} times",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
