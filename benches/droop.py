#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# droop.py    short and long hold frames, each in its own ngspice
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fresh_runs import ROOT, RunError, linked, together  # noqa: E402,F401
import fresh_runs  # noqa: E402

sys.path.insert(0, str(ROOT))

from measure import droop  # noqa: E402
from measure.waves import MeasureError, emit_all, read  # noqa: E402

DECK = ROOT / "benches" / "droop.sp"
DEFAULT = ".param added_hold=0"
HOLDS = {"short": "0", "long": f"{1e6 * droop.ADDED_HOLD:g}u"}


def deck(hold, header, netlist):
    """The frame deck at one hold."""
    return fresh_runs.deck(DECK, DEFAULT, f".param added_hold={hold}", f"{hold} added", header, netlist)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("droop: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells", file=sys.stderr)
        return 2
    try:
        decks = {name: deck(hold, header, netlist) for name, hold in HOLDS.items()}
        results = together("droop", decks, folder)
        emit_all(droop.figures(read(results["short"]), read(results["long"]), [0]))
    except (RunError, MeasureError) as error:
        print(f"droop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
