#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# held_levels.py    six frames, each with the input held at one level
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fresh_runs import ROOT  # noqa: E402
import fresh_runs  # noqa: E402

from measure import held_levels  # noqa: E402

DECK = ROOT / "benches" / "held_levels.sp"
DEFAULT = ".param level=1.2 live=0.6"

# One frame at a time: a one-channel frame takes up to 1 GB, and six at once
# at each of seven corners beside the other benches ran the CI machine's
# 24 GB out, so that the kernel killed ngspice runs.
WORKERS = 1


def deck(level, header, netlist):
    """The frame deck with the input held at one level."""
    value = f".param level={level:g} live={held_levels.live_level(level):g}"
    return fresh_runs.deck(DECK, DEFAULT, value, f"{level:g} V held", header, netlist)


def main():
    return fresh_runs.bench(
        "held_levels",
        lambda header, netlist, _: {f"{level:g}": deck(level, header, netlist) for level in held_levels.LEVELS},
        lambda waves: held_levels.figures({float(name): wave for name, wave in waves.items()}),
        workers=WORKERS)


if __name__ == "__main__":
    sys.exit(main())
