#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload.py    reference and overloaded frames, each in its own ngspice
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import overload  # noqa: E402
from measure.waves import MeasureError, emit_all, read  # noqa: E402

DECK = ROOT / "benches" / "overload.sp"
DEFAULT = ".param overload_level=0.9"
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
FAILURE = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*|"
                     r".*cannot open shared.*|.*failed to load.*)$")
LIBRARY = re.compile(r'(?i)(simulation\s*=\s*")([^"]+)(")')


class RunError(Exception):
    """A simulation that did not finish cleanly."""


def levels(vdd):
    """Input level during the overload window of each run."""
    return {"reference": "0.9", "low": "0", "high": vdd}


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


def deck(name, level, header, netlist):
    """The frame deck at one overload level, with the corner's header last, so that its parameters win."""
    title, *body = flattened(DECK)
    default = [index for index, line in enumerate(body) if line.strip() == DEFAULT]
    if len(default) != 1:
        raise RunError(f"{DECK.name} holds '{DEFAULT}' {len(default)} times where the bench replaces one line")
    body[default[0]] = f".param overload_level={level}"
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if len(end) != 1:
        raise RunError(f"{DECK.name} has {len(end)} .end lines")
    body = body[:end[0]]
    return "\n".join([f"{title} ({name})", f'.include "{netlist}"', *body, f'.include "{header}"', ".end", ""])


def linked(text, place):
    """The deck with each d_cosim library linked into the run folder under a lower-case name.

    ngspice lowered the case of the library path in decks run this way, so a
    library under a path with a capital letter did not load.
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
    (place / "overload.sp").write_text(linked(text, place))
    (place / "overload.txt").unlink(missing_ok=True)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "overload.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    output = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} on the {name} run; see {place / 'run.log'}")
    problems = FAILURE.findall(output)
    if problems:
        raise RunError(f"the {name} run: {problems[0].strip()}; see {place / 'run.log'}")
    return place / "overload.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        print("overload: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set by the sign-off tool", file=sys.stderr)
        return 2
    try:
        results = {name: simulate(name, deck(name, level, header, netlist), folder)
                   for name, level in levels(vdd).items()}
        waves = {name: read(path) for name, path in results.items()}
        emit_all(overload.figures(waves["reference"], {"low": waves["low"], "high": waves["high"]}))
    except (RunError, MeasureError) as error:
        print(f"overload failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
