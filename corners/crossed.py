#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py    short benches of each block at the crossed corners
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("corners/crossed.toml")
OUTPUT = Path("build/crossed")
REPORT = Path("doc/crossed_corners.rst")
DRAWN = ["sca_channel"]
SCHEMATIC = re.compile(r"Schematic of ([^;]+);")

# Longest benches first, so that the runs at a time finish close together.
BLOCKS = [
    ("sca_channel with its amplifier", ["linearity", "amp_loop", "amp_gap"]),
    ("whole recorder with its sequencer", ["wake"]),
    ("readout path (channel, multiplexer, buffer)", ["noise"]),
    ("cgm_bias", ["bias_startup"]),
    ("out_mux with out_buffer", ["buffer_loop", "buffer_sweep"]),
]

REASONS = {
    "ss_cold_rclow": "slow transistors at the lowest supply and 0 C with fast passives, "
                     "so the constant-gm current is highest where the headroom is least",
    "ss_cold_hv":    "slow transistors at 0 C with the highest supply, "
                     "which the locked corners hold at 1.62 V only",
    "ff_hot_lv":     "fast transistors at 70 C with the lowest supply, "
                     "which the locked corners hold at 1.98 V only",
    "ff_hot_rchigh": "fast transistors with slow passives, "
                     "so the constant-gm current is lowest and the capacitors largest",
}


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load(path):
    """A configuration with its includes, as lists of corners, rows and benches."""
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    if "include" in data:
        for key, entries in load(Path(data["include"])).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def crossed_corners():
    """The corners that the crossed configuration adds to the locked ones."""
    own = tomllib.loads(CONFIG.read_text()).get("corner", [])
    if not own:
        sys.exit(f"{CONFIG} adds no corner")
    return own


def rows_of(bench, rows):
    """Rows judged on a bench's figures, stretch rows and mismatch rows left out."""
    return [row for row in rows
            if row["figure"].split(".")[0] == bench
            and not row.get("stretch") and not row.get("samples")]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(corner, bench):
    """One signoff sim of one bench at one corner, with its log, exit code and time."""
    folder = OUTPUT / corner / bench
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner,
               "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder.with_suffix(".log").write_text(result.stdout + result.stderr)
    record = {"corner": corner, "bench": bench, "code": result.returncode, "seconds": seconds}
    folder.with_suffix(".json").write_text(json.dumps(record))
    print(f"{corner:16s} {bench:14s} exit {result.returncode}  {seconds:7.1f} s", flush=True)
    return recorded(corner, bench)


def recorded(corner, bench):
    """A finished run read back from its folder; a run without its record fails."""
    folder = OUTPUT / corner / bench
    log = folder.with_suffix(".log")
    try:
        record = json.loads(folder.with_suffix(".json").read_text())
        text = log.read_text()
    except (OSError, ValueError) as error:
        record, text = {"code": "no record", "seconds": float("nan")}, f"{error}"
    return {"corner": corner, "bench": bench, "code": record["code"], "seconds": record["seconds"],
            "log": log, "folder": folder, "text": text}


def verdicts(run, rows):
    """Each row's figure and signoff's verdict from one run; a row without a figure fails."""
    values = {}
    table = run["folder"] / "spec" / "values.csv"
    if table.is_file():
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == run["corner"]:
                    values[entry["row"]] = entry
    lines = [line for line in run["text"].splitlines() if line.startswith("row ")]
    result = {}
    for row in rows:
        said = [line for line in lines if line.startswith(f"row {row['name']}, ")]
        if row["name"] not in values or not said:
            result[row["name"]] = ("", "no figure", False)
            continue
        status = said[0].split(", ", 1)[1].split(":", 1)[0]
        met = status.startswith("met") and run["code"] == 0
        result[row["name"]] = (values[row["name"]]["value"], status, met)
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return " and ".join(words) + f" {row.get('unit', '')}".rstrip()


def figure_text(value, status, met):
    if not value:
        return "no figure"
    text = f"{float(value):.4g}"
    return text if met else f"**{text} missed**"


def cell(text):
    return text.replace("|", "/")


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + body:
        lines.append(f"   * - {cell(entries[0])}")
        lines += [f"     - {cell(entry)}" for entry in entries[1:]]
    return lines + [""]


def sources(runs):
    """Which blocks the runs simulated from their schematics and which extracted, as their logs say."""
    schematic = set()
    for run in runs.values():
        for match in SCHEMATIC.finditer(run["text"]):
            schematic.update(name.strip() for name in match[1].split(","))
    blocks = sorted(name for name in schematic if not name.startswith("sky130_"))
    drawn = sorted(set(DRAWN) - schematic)
    said = f"The runs simulated {', '.join(blocks) or 'no block'} from the schematic with estimated wire loads"
    if drawn:
        said += f" and {', '.join(drawn)} from its extracted layout"
    return said + ", as each run's log states."


def write_report(corners, rows, runs, wall_seconds, parallel):
    names = [corner["name"] for corner in corners]
    lines = [
        "Crossed corners of gigue-echo",
        "=============================",
        "",
        ".. This file is generated by corners/crossed.py (make crossed). Do not edit it.",
        "",
        "Each block's shortest benches were run once, outside CI, at corners that",
        "cross the specification's ranges of process, supply, temperature and",
        "passives in ways the locked corners do not, through ``signoff sim`` on",
        f"{CONFIG}, which judges each row at the corner named in place of the",
        f"row's own corners. {sources(runs)} The linearity bench replays channel 0",
        "alone, the wake bench runs the whole recorder with its sequencer, and the",
        "noise figure is an estimate from .noise plus kT/C. No mismatch sample was",
        "run here.",
        "",
        "1 Corners",
        "---------",
        "",
        "The crossed corners are listed below.",
        "",
    ]
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']}",
             corner.get("res", "typical"), corner.get("cap", "typical"),
             REASONS.get(corner["name"], "no reason recorded")] for corner in corners]
    lines += list_table(["Corner", "Process", "VDDA (V)", "Temperature (C)", "Resistors", "Capacitors",
                         "Crossing"], body, [14, 8, 8, 10, 9, 9, 42])

    lines += ["2 Results", "---------", "",
              "The figure of every row on each bench is listed below at each crossed corner.",
              "A missed row is marked in bold, and a run that printed no figure says so.", ""]
    body = []
    failures = []
    for block, benches in BLOCKS:
        for bench in benches:
            for row in rows_of(bench, rows):
                entries = [block, bench, row["name"], limit_text(row)]
                for name in names:
                    value, status, met = runs[(name, bench)]["verdicts"][row["name"]]
                    entries.append(figure_text(value, status, met))
                    if not met:
                        failures.append((name, bench, row, value, status, runs[(name, bench)]))
                body.append(entries)
    lines += list_table(["Block", "Bench", "Row", "Limit"] + names, body,
                        [16, 10, 16, 12] + [10] * len(names))

    lines += ["3 Failures", "----------", ""]
    if failures:
        lines += ["The rows missed, and the runs that gave no figure, are listed below.", ""]
        body = [[name, bench, row["name"], value or "none", status, f"exit {run['code']}, {run['log']}"]
                for name, bench, row, value, status, run in failures]
        lines += list_table(["Corner", "Bench", "Row", "Figure", "Verdict", "Run"], body,
                            [14, 12, 18, 10, 18, 28])
    else:
        lines += ["Every row listed above was met at every crossed corner.", ""]

    lines += ["4 Run time", "----------", "",
              "The wall time of each run is listed below, with "
              + (f"{parallel} runs at a time" if parallel else "an unrecorded number of runs at a time")
              + " on the eight cores.", ""]
    body = [[bench] + [f"{runs[(name, bench)]['seconds']:.0f}" for name in names]
            for _, benches in BLOCKS for bench in benches]
    lines += list_table(["Bench (s)"] + names, body, [16] + [12] * len(names))
    if wall_seconds is not None:
        lines += [f"The whole set took {wall_seconds / 60:.1f} minutes of wall time.", ""]
    REPORT.write_text("\n".join(lines))
    return failures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parallel", type=int, default=2, help="simulations at a time")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--report", action="store_true", help="write the report from the last runs")
    options = parser.parse_args()
    if options.benches:
        chosen = options.benches.split(",")
        BLOCKS[:] = [(block, [bench for bench in names if bench in chosen]) for block, names in BLOCKS]
        BLOCKS[:] = [(block, names) for block, names in BLOCKS if names]

    corners = crossed_corners()
    rows = load(CONFIG)["spec"]
    benches = [bench for _, names in BLOCKS for bench in names]
    configured = {bench["name"] for bench in load(CONFIG)["bench"]}
    missing = [bench for bench in benches if bench not in configured]
    if missing:
        sys.exit(f"benches not in {CONFIG}: {', '.join(missing)}")

    jobs = [(corner["name"], bench) for bench in benches for corner in corners]
    wall = OUTPUT / "wall.json"
    if options.report:
        results = [recorded(*job) for job in jobs]
        recorded_wall = json.loads(wall.read_text()) if wall.is_file() else {}
        wall_seconds, parallel = recorded_wall.get("seconds"), recorded_wall.get("parallel")
    else:
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=options.parallel) as pool:
            results = list(pool.map(lambda job: simulate(*job), jobs))
        wall_seconds, parallel = time.monotonic() - start, options.parallel
        wall.write_text(json.dumps({"seconds": wall_seconds, "parallel": parallel}))

    runs = {}
    for run in results:
        run["verdicts"] = verdicts(run, rows_of(run["bench"], rows))
        runs[(run["corner"], run["bench"])] = run
    failures = write_report(corners, rows, runs, wall_seconds, parallel)
    print(f"{len(failures)} rows missed or without a figure; results in {REPORT}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
