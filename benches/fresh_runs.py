# ---------------------------------------------------------------------------
# fresh_runs.py    one frame deck run in fresh ngspice processes
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, emit_all, read  # noqa: E402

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


def deck(path, default, value, name, header, netlist):
    """The deck with its one default parameter line replaced, and the corner's header last, so that its parameters win."""
    title, *body = flattened(path)
    found = [index for index, line in enumerate(body) if line.strip() == default]
    if len(found) != 1:
        raise RunError(f"{path.name} holds '{default}' {len(found)} times where the bench replaces one line")
    body[found[0]] = value
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if len(end) != 1:
        raise RunError(f"{path.name} has {len(end)} .end lines")
    body = body[:end[0]]
    return "\n".join([f"{title} ({name})", f'.include "{netlist}"', *body, f'.include "{header}"', ".end", ""])


def linked(text, place):
    """The deck with each d_cosim library linked into the run folder under a lower-case name.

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


def simulate(stem, name, text, folder):
    """One frame in a fresh ngspice, in a folder of its own; the path of the data it wrote."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{stem}.sp").write_text(linked(text, place))
    (place / f"{stem}.txt").unlink(missing_ok=True)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} on the {name} run; see {place / 'run.log'}")
    problems = FAILURE.findall(output)
    if problems:
        raise RunError(f"the {name} run: {problems[0].strip()}; see {place / 'run.log'}")
    return place / f"{stem}.txt"


def together(stem, decks, folder, workers=None):
    """Each deck in its own single-threaded ngspice, up to workers at once (all by default), since no run
    depends on another."""
    with ThreadPoolExecutor(max_workers=workers or len(decks)) as pool:
        futures = {name: pool.submit(simulate, stem, name, text, folder) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def bench(stem, decks, figures, vdd=False, workers=None):
    """A command bench's main: its decks from the corner's header and cells, run together (up to workers at
    once), then its figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, supply = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    if not header or not netlist or (vdd and not supply):
        needed = "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD" if vdd else "SIGNOFF_HEADER and SIGNOFF_NETLIST"
        print(f"{stem}: {needed} must be set by the sign-off tool", file=sys.stderr)
        return 2
    try:
        results = together(stem, decks(header, netlist, supply), folder, workers)
        emit_all(figures({name: read(path) for name, path in results.items()}))
    except (RunError, MeasureError) as error:
        print(f"{stem} failed: {error}", file=sys.stderr)
        return 1
    return 0
