#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# droop.py    short and long hold frames, each in its own ngspice
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import droop  # noqa: E402
from measure.waves import MeasureError, emit_all, read  # noqa: E402

DECK = ROOT / "benches" / "droop.sp"
HOLDS = {"short": "0", "long": f"{1e6 * droop.ADDED_HOLD:g}u"}
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
FAILURE = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*|"
                     r".*cannot open shared.*|.*failed to load.*)$")
LIBRARY = re.compile(r'(?i)(simulation\s*=\s*")([^"]+)(")')


class RunError(Exception):
    """A simulation that did not finish cleanly."""


def flattened(path, parents=()):
    """The deck's lines with every project include read in and $ROOT filled in."""
    if path in parents:
        raise RunError(f"{path} includes itself")
    if not path.is_file():
        raise RunError(f"{path}, included by {parents[-1] if parents else 'the bench'}, is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = INCLUDE.match(line)
        if match:
            lines += flattened((path.parent / match[1]).resolve(), (*parents, path))
        else:
            lines.append(line)
    return lines


def deck(hold, header, netlist):
    """The frame deck at one hold, with the corner's header last, so that its parameters win."""
    title, *body = flattened(DECK)
    default = [index for index, line in enumerate(body) if re.fullmatch(r"\.param added_hold=0", line.strip())]
    if len(default) != 1:
        raise RunError(f"{DECK.name} sets added_hold {len(default)} times where the bench replaces one line")
    body[default[0]] = f".param added_hold={hold}"
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if len(end) != 1:
        raise RunError(f"{DECK.name} has {len(end)} .end lines")
    body = body[:end[0]]
    return "\n".join([f"{title} ({hold} added)", f'.include "{netlist}"', *body, f'.include "{header}"', ".end", ""])


def linked(text, place):
    """The deck with each d_cosim library linked into the run folder.

    In decks run this way ngspice was seen to lower the case of the library
    path (the sequencer's smoke deck, from a folder with a capital letter), so
    the library was not found and the sequencer's outputs stayed low. A
    lower-case link beside the deck avoids that.
    """
    libraries = []

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise RunError(f"the d_cosim library {target} does not exist; build the logic first")
        name = f"cosim{len(libraries)}.so"
        (place / name).unlink(missing_ok=True)
        (place / name).symlink_to(target)
        libraries.append(name)
        return f"{match[1]}./{name}{match[3]}"

    return LIBRARY.sub(link, text)


def simulate(name, text, folder):
    """One frame in a fresh ngspice, in a folder of its own."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "droop.sp").write_text(linked(text, place))
    (place / "droop.txt").unlink(missing_ok=True)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "droop.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    output = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} on the {name} hold; see {place / 'run.log'}")
    problems = FAILURE.findall(output)
    if problems:
        raise RunError(f"the {name} hold: {problems[0].strip()}; see {place / 'run.log'}")
    return place / "droop.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("droop: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells", file=sys.stderr)
        return 2
    try:
        results = {name: simulate(name, deck(hold, header, netlist), folder) for name, hold in HOLDS.items()}
        emit_all(droop.figures(read(results["short"]), read(results["long"]), [0]))
    except (RunError, MeasureError) as error:
        print(f"droop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
