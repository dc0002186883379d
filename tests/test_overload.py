# ---------------------------------------------------------------------------
# test_overload.py    overload measurement on synthetic frames
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import frames
from measure import overload
from measure.waves import MeasureError

ROOT = Path(__file__).parent.parent
START = 1.4625e-6
END = 1.5625e-6


def ramp(time):
    return np.interp(time, [1.0e-6, 1.9e-6], [0.6, 1.2])


def source(level=None):
    def function(time):
        value = ramp(time)
        if level is not None:
            value = np.where((time >= START) & (time <= END), level, value)
        return value
    return function


def frame(level=None, change=None, replay=lambda values: values):
    """One frame of channel 0 alone replaying its input at each cell's edge."""
    values = np.zeros((32, 1))
    values[:, 0] = replay(ramp(frames.capture_edges()))
    if change is not None:
        values[:, 0] += change
    waves = frames.frame(values, {"vs0": source(level)})
    waves["v(xch0.pl)"] = np.maximum(waves["v(vs0)"], 0.45)
    return waves


def changed(cells, amount):
    change = np.zeros(32)
    change[cells] = amount
    return change


def cut(waves, end):
    keep = waves["time"] <= end
    return {name: values[keep] for name, values in waves.items()}


def test_changes_inside_the_window_and_its_guard_are_left_out():
    # cells 16 to 19 sample during the overload, cell 20 12.5 ns after it
    result = overload.figures(frame(), {"low": frame(0.0, changed([16, 17, 18, 19, 20], -0.3))})
    assert result["low_shift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["low_plate_min_v"] == pytest.approx(0.45)
    assert result["low_plate_held_v"] == pytest.approx(0.45)


def test_largest_change_outside_the_window_of_either_sign():
    change = changed([16, 17], -0.3) + changed([3], 0.002) + changed([21], -0.0035)
    result = overload.figures(frame(), {"low": frame(0.0, change), "high": frame(1.98, changed([30], 0.0007))})
    assert result["low_shift_mv"] == pytest.approx(3.5, abs=1e-6)
    assert result["low_signed_mv"] == pytest.approx(-3.5, abs=1e-6)
    assert result["low_cell"] == 21
    assert result["high_shift_mv"] == pytest.approx(0.7, abs=1e-6)
    assert result["high_plate_max_v"] == pytest.approx(1.98)


@pytest.mark.parametrize("replay", [lambda values: np.full_like(values, 0.65), lambda values: 1.3 - values,
                                    lambda values: 0.65 + 0.5 * (values - 0.65)])
def test_dead_inverted_or_halved_channel_fails(replay):
    with pytest.raises(MeasureError, match="channel 0 replays with gain"):
        overload.figures(frame(replay=replay), {"low": frame(0.0, replay=replay)})


def test_run_cut_before_its_last_strobe_fails():
    short = cut(frame(0.0), frames.strobes(channels=1)[-1] + 10e-9)
    with pytest.raises(MeasureError, match="low run ends at .* after 31 of its 32 strobes"):
        overload.figures(frame(), {"low": short})


def test_reference_cut_before_its_last_strobe_fails():
    with pytest.raises(MeasureError, match="reference run ends"):
        overload.figures(cut(frame(), frames.strobes(channels=1)[-1] + 10e-9), {"low": frame(0.0)})


def test_runs_that_disagree_before_the_overload_fail():
    waves = frame(0.0)
    waves["v(out)"][(waves["time"] > 0.5e-6) & (waves["time"] < 0.8e-6)] += 0.004
    with pytest.raises(MeasureError, match=r"OUT of the low run differs .* by \+4.0 mV at"):
        overload.figures(frame(), {"low": waves})


def test_plate_lines_that_disagree_before_the_overload_fail():
    waves = frame(1.98)
    waves["v(xch0.pl)"][waves["time"] < 1.2e-6] -= 0.002
    with pytest.raises(MeasureError, match=r"XCH0.PL of the high run differs .* by -2.0 mV"):
        overload.figures(frame(), {"high": waves})


def test_runs_that_capture_apart_fail():
    waves = frame(0.0)
    waves["v(cap)"] = np.roll(waves["v(cap)"], 5)
    with pytest.raises(MeasureError, match="starts capture apart"):
        overload.figures(frame(), {"low": waves})


def test_run_without_an_overload_fails():
    with pytest.raises(MeasureError, match="never leaves"):
        overload.figures(frame(), {"low": frame()})


def test_overload_outside_capture_fails():
    waves = frame()
    waves["v(vs0)"] = np.where(waves["time"] < 1.07e-6, 0.0, waves["v(vs0)"])
    with pytest.raises(MeasureError, match="not within capture"):
        overload.figures(frame(), {"low": waves})


def test_missing_run_fails(tmp_path):
    (tmp_path / "reference").mkdir()
    frames.write(frame(), tmp_path / "reference" / "overload.txt")
    result = subprocess.run([sys.executable, "-m", "measure.overload", str(tmp_path), "--channels", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "low/overload.txt is missing" in result.stderr
    assert "shift_mv" not in result.stdout


def test_overload_decks_differ_in_the_level_alone():
    bench = frames.bench_script("overload")
    decks = {name: bench.deck(name, level, "/h/header.spice", "/h/cells.spice").split("\n")
             for name, level in bench.levels("1.98").items()}
    reference = decks["reference"]
    for name, level in (("low", "0"), ("high", "1.98")):
        differing = [(one, other) for one, other in zip(reference, decks[name]) if one != other]
        assert len(decks[name]) == len(reference)
        assert differing[1:] == [(".param overload_level=0.9", f".param overload_level={level}")]
    assert reference[-3:] == ['.include "/h/header.spice"', ".end", ""]
    assert not any(line.lower().startswith(".include ") and "/h/" not in line for line in reference)
