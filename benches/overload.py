#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload.py    reference and overloaded frames, each in its own ngspice
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fresh_runs import ROOT, RunError, together  # noqa: E402
import fresh_runs  # noqa: E402

sys.path.insert(0, str(ROOT))

from measure import overload  # noqa: E402
from measure.waves import MeasureError, emit_all, read  # noqa: E402

DECK = ROOT / "benches" / "overload.sp"
DEFAULT = ".param overload_level=0.9"


def levels(vdd):
    """Input level during the overload window of each run."""
    return {"reference": "0.9", "low": "0", "high": vdd}


def deck(name, level, header, netlist):
    """The frame deck at one overload level."""
    return fresh_runs.deck(DECK, DEFAULT, f".param overload_level={level}", name, header, netlist)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        print("overload: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set by the sign-off tool", file=sys.stderr)
        return 2
    try:
        decks = {name: deck(name, level, header, netlist) for name, level in levels(vdd).items()}
        results = together("overload", decks, folder)
        waves = {name: read(path) for name, path in results.items()}
        emit_all(overload.figures(waves["reference"], {"low": waves["low"], "high": waves["high"]}))
    except (RunError, MeasureError) as error:
        print(f"overload failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
