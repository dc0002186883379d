# ---------------------------------------------------------------------------
# waves.py    waveform files and edge finding
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a result that a figure cannot be made from."""


def arguments():
    """The run folder (SIGNOFF_DIR under signoff, else the argument or here) and the channels that the frame reads."""
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--channels", default="0,1,2,3", help="channels that the frame reads, in order, e.g. 0")
    options = parser.parse_args()
    return Path(options.folder), [int(word) for word in options.channels.split(",")]


def read(path, scale="time"):
    """A file from ngspice's wrdata with wr_vecnames and wr_singlescale set, as {name: array}.

    scale names the first column, time for a transient and frequency for a
    noise or AC plot.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise MeasureError(f"{path}: the first line names no {scale} column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    """One waveform by its name, whether written as v(name) or name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the waveform file has no column {name}")


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instants):
    """value at each of the instants, interpolated."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the simulated time")
    return np.interp(instants, time, value)


def emit(name, value):
    """One figure, as signoff reads it."""
    print(f"{name} = {value:.6g}")


def emit_all(figures):
    for name, value in figures.items():
        emit(name, value)


def all_channels(channels, what):
    """Refuse a channel subset for a measurement that judges the whole recorder."""
    if sorted(channels) != [0, 1, 2, 3]:
        raise MeasureError(f"{what} judges all four channels, not {channels}")


def main(function):
    """Run a measurement, turning its error into a message and a failing exit."""
    try:
        function(*arguments())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
