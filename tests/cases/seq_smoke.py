#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_smoke.py    runs seq_smoke.sp and checks each output edge
# ---------------------------------------------------------------------------
"""Run the sequencer smoke deck in ngspice and check every output edge.

Usage, from the project root after logic/build.sh:

    python3 tests/cases/seq_smoke.py [--case NAME] [--jobs N] [--keep DIR]

Each case runs the deck with one of the two libraries, READ rising in the
high or the low phase of the 2 MHz clock, and its own readout duty and stop
time. Without --case every case runs.

ngspice does not expand $ROOT inside the d_cosim library path, so the deck is
run from a copy with $ROOT replaced. This deck also had that path's case
lowered when run from a folder with a capital letter, so the library is
linked into the run folder and named there by a relative path without
capitals.
"""

import argparse
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "seq_smoke.sp"
LOGIC = ROOT / "build" / "logic"
LIBRARY_LINE = "$ROOT/build/logic/sca_seq_cosim.so"

VDDD = 1.8
MAX_DELAY = 2e-9          # CLK edge to port, both at half supply
TCLK2 = 2.6e-6            # first rising edge of the 2 MHz clock
PERIOD2 = 500e-9
READ_DELAY = 10e-9        # READ rise after the CLK edge that opens its phase

OUTPUTS = ([f"SEL{i}" for i in range(32)] + ["CAP"]
           + [f"RDW{i}" for i in range(4)] + [f"RST{i}" for i in range(4)]
           + ["TRK", "TST", "RDO", "CLR"] + [f"M{i}" for i in range(4)]
           + ["VALID", "BUSY", "HOLD"])
RESET_HIGH = ["RST0", "RST1", "RST2", "RST3", "M0"]
ALL_SEL = [f"SEL{i}" for i in range(32)]
ALL_RDW = [f"RDW{i}" for i in range(4)]
ALL_RST = [f"RST{i}" for i in range(4)]


@dataclass(frozen=True)
class Case:
    name: str
    library: str
    channels: int
    read_phase: str       # CLK level when READ rises
    duty: float           # of the 2 MHz clock
    stop: float

    @property
    def read_time(self):
        edge = TCLK2 + PERIOD2
        if self.read_phase == "low":
            edge += self.duty * PERIOD2
        return edge + READ_DELAY


# The one-channel case with READ in the low phase runs to the end of readout
# and through the clear to ARM.
CASES = [
    Case("ch4_read_high", "sca_seq_cosim.so", 4, "high", 0.50, 13.2e-6),
    Case("ch4_read_low", "sca_seq_cosim.so", 4, "low", 0.45, 9.7e-6),
    Case("ch1_read_low", "sca_seq_cosim_ch1.so", 1, "low", 0.50, 46.0e-6),
    Case("ch1_read_high", "sca_seq_cosim_ch1.so", 1, "high", 0.55, 7.4e-6),
]


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def set_param(deck, name, value):
    deck, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}",
                          deck, flags=re.M)
    if count != 1:
        sys.exit(f"seq_smoke: {DECK} has no single .param {name}")
    return deck


def run_deck(case, folder):
    deck = DECK.read_text()
    if deck.count(LIBRARY_LINE) != 1:
        sys.exit(f"seq_smoke: {DECK} names its library other than as {LIBRARY_LINE}")
    library = LOGIC / case.library
    link = folder / case.library
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    deck = deck.replace(LIBRARY_LINE, f"./{case.library}").replace("$ROOT", str(ROOT))
    deck = set_param(deck, "tread", f"{case.read_time * 1e6:.4f}u")
    deck = set_param(deck, "duty2", f"{case.duty}")
    deck, count = re.subn(r"^tran 1n \S+ 0 1n$", f"tran 1n {case.stop * 1e6:.2f}u 0 1n",
                          deck, flags=re.M)
    if count != 1:
        sys.exit(f"seq_smoke: {DECK} has no single tran line")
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

def expected_events(edges, inputs, channels):
    """List of (edge index, signal, value, label); index -1 is power-up."""

    def first_rise_after(t):
        return next(i for i, (te, kind) in enumerate(edges) if te > t and kind == "R")

    events = [(-1, name, 1, "power-up (reset values)") for name in RESET_HIGH]
    marks = {}

    def add(edge, signals, value, label):
        for name in signals:
            events.append((edge, name, value, label))

    def clear(edge, after_readout):
        if after_readout:
            add(edge, ["RDO", "BUSY"], 0, "CLEAR period 0")
        add(edge, ALL_SEL, 1, "CLEAR period 0")
        add(edge + 2, ["CLR", "RDO"], 1, "CLEAR period 1")
        add(edge + 30, ["CLR", "RDO"], 0, "CLEAR period 15")
        add(edge + 32, ALL_SEL[1:], 0, "ARM")
        add(edge + 32, ["TRK"], 1, "ARM")
        return edge + 32

    # reset release and clear
    release = max(t for t, v in inputs["PD"] if v == 0)
    marks["PD fall"] = release
    marks["ARM"] = clear(first_rise_after(release) + 4, False)

    # static test select
    for t, v in inputs["TEST"]:
        add(first_rise_after(t) + 2, ["TST"], v, "TEST + 1 period")

    # trigger and capture, a second TRIG in readout is ignored
    trigger = first_rise_after(min(t for t, v in inputs["TRIG"] if v == 1))
    marks["TRIG sampled"] = trigger
    add(trigger + 4, ["BUSY"], 1, "TRIG sampled + 4 edges")
    add(trigger + 5, ["CAP"], 1, "F(-1)")
    marks["CAP rise"] = trigger + 5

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

    # readout, one cell period of 4 * channels steps at a time, step 0 being
    # the rising edge on which READ's edge detect moves the state
    read = first_rise_after(min(t for t, v in inputs["READ"] if v == 1))
    marks["READ sampled"] = read
    steps = 4 * channels
    for k in range(33):
        base = read + 4 + steps * k

        def step(s, signals, value):
            add(base + s, signals, value, f"cell {k} step {s}")

        if k == 0:
            step(1, ["HOLD"], 0)
            marks["first readout event"] = base + 1
        else:
            step(1, [f"SEL{k - 1}"], 0)
            step(1, ALL_RDW + ["VALID"], 0)
            step(1, ALL_RST, 1)
            if channels > 1:
                step(1, [f"M{channels - 1}"], 0)
                step(1, ["M0"], 1)
        if k == 32:
            marks["end of readout"] = base + 1
            marks["ARM after readout"] = clear(base + 2, True)
            break
        step(1, [f"SEL{k}"], 1)
        step(2, ALL_RST, 0)
        step(2, ALL_RDW, 1)
        step(3, ["VALID"], 1)
        for channel in range(1, channels):
            step(4 * channel + 1, [f"M{channel - 1}", "VALID"], 0)
            step(4 * channel + 1, [f"M{channel}"], 1)
            step(4 * channel + 3, ["VALID"], 1)

    return [event for event in events if event[0] < len(edges)], marks


# ---------------------------------------------------------------------------
# Check and report
# ---------------------------------------------------------------------------

def check_inputs(case, edges, inputs):
    """The READ pulse must be the shortest the pin allows, in its phase."""
    failures = []
    phases = [later - earlier for (earlier, _), (later, _) in zip(edges, edges[1:])]
    if min(phases) < 20e-9:
        failures.append(f"stimulus: CLK has a {min(phases) * 1e9:.1f} ns phase")
    rises = [t for t, v in inputs["READ"] if v == 1]
    falls = [t for t, v in inputs["READ"] if v == 0]
    if len(rises) != 1 or len(falls) != 1:
        return [f"stimulus: READ has {len(rises)} rises and {len(falls)} falls"]
    width = falls[0] - rises[0]
    if abs(width - PERIOD2 - 100e-9) > 1e-9:
        failures.append(f"stimulus: READ is {width * 1e9:.1f} ns wide")
    before = [kind for te, kind in edges if te < rises[0]][-1]
    phase = "high" if before == "R" else "low"
    if phase != case.read_phase:
        failures.append(f"stimulus: READ rises in the {phase} phase of CLK")
    sampled = [te for te, kind in edges if kind == "R" and rises[0] < te < falls[0]]
    if len(sampled) != 1:
        failures.append(f"stimulus: {len(sampled)} rising CLK edges sample READ high")
    return failures


def check_case(case, folder):
    table, elapsed = run_deck(case, folder)
    data = read_table(table)
    times = data["time"]
    level = VDDD / 2

    edges = [(t, "R" if v else "F") for t, v in crossings(times, data["clk"], level)]
    inputs = {name: crossings(times, data[name.lower()], level)
              for name in ("RSTN", "PD", "TRIG", "READ", "TEST")}
    expected, marks = expected_events(edges, inputs, case.channels)
    failures = check_inputs(case, edges, inputs)

    # every measured output edge, tied to the CLK edge before it
    measured = {}
    for name in OUTPUTS:
        for t, v in crossings(times, data[name.lower()], level):
            before = [i for i, (te, _) in enumerate(edges) if te < t]
            index = before[-1] if before else -1
            delay = t - edges[index][0] if index >= 0 else t
            measured.setdefault((index, name, v), []).append((t, delay))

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
    lines = [f"case {case.name}: {case.library}, CHANNELS = {case.channels}, "
             f"READ in the {case.read_phase} phase, {case.duty:.0%} duty",
             f"{'event':<24} {'edge':>4} {'CLK edge (ns)':>14} {'port (ns)':>11} "
             f"{'delay (ns)':>11}  outputs"]
    for (index, label), rows in sorted(groups.items()):
        kind = edges[index][1] if index >= 0 else "-"
        clock = f"{edges[index][0] * 1e9:.3f}" if index >= 0 else "-"
        first = min(t for _, _, t, _ in rows)
        delays = [d for _, _, _, d in rows]
        spread = (f"{min(delays) * 1e9:.3f}" if len(rows) == 1 else
                  f"{min(delays) * 1e9:.3f}-{max(delays) * 1e9:.3f}")
        names = " ".join(f"{n}{'+' if v else '-'}" for n, v, _, _ in rows)
        lines.append(f"{label:<24} {kind:>4} {clock:>14} {first * 1e9:>11.3f} "
                     f"{spread:>11}  {names}")

    # latencies in rising CLK edges and from the READ-sampling edge
    def rising_between(first, last):
        return sum(1 for i in range(first + 1, last + 1) if edges[i][1] == "R")

    lines.append("")
    first_rise = next(i for i, (te, kind) in enumerate(edges)
                      if te > marks["PD fall"] and kind == "R")
    lines.append(f"PD fall to ARM: rising edge {rising_between(first_rise, marks['ARM']) + 1} "
                 f"after PD falls")
    lines.append(f"TRIG sampled to CAP rise: {rising_between(marks['TRIG sampled'], marks['CAP rise'])} "
                 f"rising edges and the falling edge after them")
    read = marks["READ sampled"]
    marks["last readout event in the run"] = max(
        index for index, _, _, label in expected if label.startswith("cell "))
    for name in ("first readout event", "last readout event in the run", "end of readout",
                 "ARM after readout"):
        if marks[name] < len(edges):
            index = marks[name]
            lines.append(f"READ sampled to {name}: {rising_between(read, index)} rising edges, "
                         f"{(edges[index][0] - edges[read][0]) * 1e6:.3f} us "
                         f"({edges[index][1]} edge)")

    lines.append(f"\nngspice run time {elapsed:.1f} s, {len(edges)} CLK edges, "
                 f"{len(expected)} expected output edges")
    lines.extend(failures)
    passed = len(expected) - sum(1 for f in failures if f.startswith(("missing", "late")))
    lines.append(f"{passed} passed, {len(failures)} failed")
    return not failures, "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--case", choices=[case.name for case in CASES],
                        help="run this case only")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time")
    parser.add_argument("--keep", type=Path, help="folder for the run files")
    arguments = parser.parse_args()

    cases = [case for case in CASES if arguments.case in (None, case.name)]
    for case in cases:
        if not (LOGIC / case.library).exists():
            sys.exit(f"seq_smoke: {LOGIC / case.library} is missing, run logic/build.sh first")

    if arguments.keep:
        base = arguments.keep
    else:
        base = Path(tempfile.mkdtemp(prefix="seq_smoke_"))
    folders = {case.name: base / case.name for case in cases}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda case: check_case(case, folders[case.name]), cases))

    for passed, report in results:
        print(report)
        print()
    return 0 if all(passed for passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
