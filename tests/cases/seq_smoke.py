#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_smoke.py    runs seq_smoke.sp and checks each output edge
# ---------------------------------------------------------------------------
"""Run the sequencer smoke deck in ngspice and check every output edge.

Usage, from the project root after logic/build.sh:

    python3 tests/cases/seq_smoke.py [--keep DIR]

ngspice does not expand $ROOT inside the d_cosim library path, so the deck
and cells/sca_seq_io.sp are run from copies with $ROOT replaced. This deck
also had that path's case lowered when run from a folder with a capital
letter, so the library is linked into the run folder and named there by a
relative path without capitals.
"""

import argparse
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "seq_smoke.sp"
CELL = ROOT / "cells" / "sca_seq_io.sp"
LIBRARY = ROOT / "build" / "logic" / "sca_seq_cosim.so"
LIBRARY_LINE = "$ROOT/build/logic/sca_seq_cosim.so"

VDDD = 1.8
MAX_DELAY = 2e-9          # CLK edge to port, both at half supply

OUTPUTS = ([f"SEL{i}" for i in range(32)] + ["CAP"]
           + [f"RDW{i}" for i in range(4)] + [f"RST{i}" for i in range(4)]
           + ["TRK", "TST", "RDO", "CLR"] + [f"M{i}" for i in range(4)]
           + ["VALID", "BUSY", "HOLD"])
RESET_HIGH = ["RST0", "RST1", "RST2", "RST3", "M0"]


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_deck(folder):
    cell = CELL.read_text()
    if cell.count(LIBRARY_LINE) != 1:
        sys.exit(f"seq_smoke: {CELL} names its library other than as {LIBRARY_LINE}")
    (folder / "sca_seq_cosim.so").symlink_to(LIBRARY)
    cell = cell.replace(LIBRARY_LINE, "./sca_seq_cosim.so").replace("$ROOT", str(ROOT))
    (folder / "sca_seq_io.sp").write_text(cell)
    deck = DECK.read_text()
    deck = deck.replace("$ROOT/cells/sca_seq_io.sp", str(folder / "sca_seq_io.sp"))
    deck = deck.replace("$ROOT", str(ROOT))
    (folder / "seq_smoke.sp").write_text(deck)

    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "seq_smoke.sp"], cwd=folder,
                            capture_output=True, text=True)
    elapsed = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "seq_smoke.log").write_text(log)

    # ngspice carries on when d_cosim cannot load its library.
    if result.returncode != 0 or re.search(r"failed to load|Cannot open shared", log):
        sys.exit(f"seq_smoke: ngspice failed, see {folder / 'seq_smoke.log'}")
    return folder / "seq_smoke.txt", elapsed


def read_table(path):
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            continue
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def crossings(times, values, level):
    """Return (time, new level) for each crossing of level."""
    result = []
    for i in range(1, len(values)):
        low, high = values[i - 1], values[i]
        if (low < level) != (high < level):
            t = times[i - 1] + (level - low) / (high - low) * (times[i] - times[i - 1])
            result.append((t, 1 if high >= level else 0))
    return result


# ---------------------------------------------------------------------------
# Expected edges
# ---------------------------------------------------------------------------

def expected_events(edges, inputs):
    """List of (edge index, signal, value, label); index -1 is power-up."""

    def first_rise_after(t):
        return next(i for i, (te, kind) in enumerate(edges) if te > t and kind == "R")

    events = [(-1, name, 1, "power-up (reset values)") for name in RESET_HIGH]

    def add(edge, signals, value, label):
        for name in signals:
            events.append((edge, name, value, label))

    # reset release and clear
    release = max(t for t, v in inputs["PD"] if v == 0)
    clear = first_rise_after(release) + 4
    add(clear, [f"SEL{i}" for i in range(32)], 1, "CLEAR period 0")
    add(clear + 4, ["CLR", "RDO"], 1, "CLEAR period 2")
    add(clear + 60, ["CLR", "RDO"], 0, "CLEAR period 30")
    arm = clear + 64
    add(arm, [f"SEL{i}" for i in range(1, 32)], 0, "ARM")
    add(arm, ["TRK"], 1, "ARM")

    # static test select
    for t, v in inputs["TEST"]:
        add(first_rise_after(t) + 2, ["TST"], v, "TEST + 1 period")

    # trigger and capture
    trigger = first_rise_after(min(t for t, v in inputs["TRIG"] if v == 1))
    add(trigger + 4, ["BUSY"], 1, "TRIG sampled + 4 edges")
    add(trigger + 5, ["CAP"], 1, "F(-1)")

    def rise(k):
        return trigger + 6 + 2 * k

    def fall(k):
        return trigger + 7 + 2 * k

    for k in range(16):
        add(rise(k), [f"SEL{2 * k + 1}"], 1, f"R({k})")
        add(rise(k + 1), [f"SEL{2 * k + 1}"], 0, f"R({k + 1})")
        add(fall(k), [f"SEL{2 * k}"], 0, f"F({k})")
        if k > 0:
            add(fall(k - 1), [f"SEL{2 * k}"], 1, f"F({k - 1})")
    add(fall(16), ["CAP", "TRK"], 0, "F(16)")
    add(fall(16), ["HOLD"], 1, "F(16)")
    add(fall(20), ["RDO"], 1, "F(20)")

    # readout start
    read = first_rise_after(min(t for t, v in inputs["READ"] if v == 1))
    add(read + 5, ["HOLD"], 0, "READ sampled + 5 edges")
    start = read + 6

    # readout, one row of the edge table at a time
    for k in range(33):
        base = start + 32 * k

        def step(e, signals, value):
            add(base + e, signals, value, f"cell {k} e={e}")

        if k > 0:
            step(1, ["RDW3", "M3", "VALID"], 0)
            step(1, ["M0"], 1)
            step(2, [f"SEL{k - 1}"], 0)
            step(2, ["RST3"], 1)
        if k == 32:
            break
        step(2, [f"SEL{k}"], 1)
        step(2, ["RST0", "RST1", "RST2"], 0)
        step(3, ["RDW0", "RDW1", "RDW2"], 1)
        step(6, ["RST3"], 0)
        step(7, ["RDW3", "VALID"], 1)
        for channel, e in ((0, 9), (1, 17), (2, 25)):
            step(e, [f"RDW{channel}", f"M{channel}", "VALID"], 0)
            step(e, [f"M{channel + 1}"], 1)
            step(e + 1, [f"RST{channel}"], 1)
            step(e + 6, ["VALID"], 1)

    return [event for event in events if event[0] < len(edges)]


# ---------------------------------------------------------------------------
# Check and report
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--keep", type=Path, help="folder for the run files")
    arguments = parser.parse_args()

    if not LIBRARY.exists():
        sys.exit(f"seq_smoke: {LIBRARY} is missing, run logic/build.sh first")

    if arguments.keep:
        arguments.keep.mkdir(parents=True, exist_ok=True)
        folder = arguments.keep
    else:
        folder = Path(tempfile.mkdtemp(prefix="seq_smoke_"))
    table, elapsed = run_deck(folder)
    data = read_table(table)
    times = data["time"]
    level = VDDD / 2

    edges = [(t, "R" if v else "F") for t, v in crossings(times, data["clk"], level)]
    inputs = {name: crossings(times, data[name.lower()], level)
              for name in ("RSTN", "PD", "TRIG", "READ", "TEST")}
    expected = expected_events(edges, inputs)

    # every measured output edge, tied to the CLK edge before it
    measured = {}
    for name in OUTPUTS:
        for t, v in crossings(times, data[name.lower()], level):
            before = [i for i, (te, _) in enumerate(edges) if te < t]
            index = before[-1] if before else -1
            delay = t - edges[index][0] if index >= 0 else t
            measured.setdefault((index, name, v), []).append((t, delay))

    failures = []
    groups = {}
    for index, name, value, label in expected:
        hits = measured.pop((index, name, value), [])
        if len(hits) != 1:
            failures.append(f"missing: {name} -> {value} at {label}")
            continue
        t, delay = hits[0]
        if index >= 0 and not 0 < delay < MAX_DELAY:
            failures.append(f"late: {name} -> {value} at {label}, {delay * 1e9:.2f} ns")
        groups.setdefault((index, label), []).append((name, value, t, delay))
    for (index, name, value), hits in measured.items():
        for t, _ in hits:
            failures.append(f"unexpected: {name} -> {value} at {t * 1e9:.2f} ns")

    # report
    print(f"{'event':<24} {'edge':>4} {'CLK edge (ns)':>14} {'port (ns)':>11} "
          f"{'delay (ns)':>11}  outputs")
    for (index, label), rows in sorted(groups.items()):
        kind = edges[index][1] if index >= 0 else "-"
        clock = f"{edges[index][0] * 1e9:.3f}" if index >= 0 else "-"
        first = min(t for _, _, t, _ in rows)
        delays = [d for _, _, _, d in rows]
        spread = (f"{min(delays) * 1e9:.3f}" if len(rows) == 1 else
                  f"{min(delays) * 1e9:.3f}-{max(delays) * 1e9:.3f}")
        names = " ".join(f"{n}{'+' if v else '-'}" for n, v, _, _ in rows)
        print(f"{label:<24} {kind:>4} {clock:>14} {first * 1e9:>11.3f} {spread:>11}  {names}")

    print(f"\nngspice run time {elapsed:.1f} s, {len(edges)} CLK edges, "
          f"{len(expected)} expected output edges")
    for failure in failures:
        print(failure)
    passed = len(expected) - sum(1 for f in failures if not f.startswith("unexpected"))
    print(f"{passed} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
