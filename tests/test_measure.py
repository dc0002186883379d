# ---------------------------------------------------------------------------
# test_measure.py    measurement code on inputs with known answers
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import frames
from measure import burst, droop, held_levels, linearity, pedestal, replay, wake
from measure.waves import MeasureError, read

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
HERTZ = 2e6
DELAY = 3e-9
GAINS = np.array([0.97, 0.98, 0.96, 0.99])
OFFSETS = np.array([0.010, -0.004, 0.002, 0.0])


def sine(phase):
    return lambda time: 0.9 + 0.3 * np.sin(2 * np.pi * HERTZ * time + phase)


SOURCES = {f"vs{channel}": sine(channel * np.pi / 2) for channel in range(4)}


def burst_values(gains=GAINS, offsets=OFFSETS, delay=DELAY, sources=SOURCES):
    instants = frames.capture_edges() + delay
    return np.column_stack([gains[c] * sources[f"vs{c}"](instants) + offsets[c] for c in range(4)])


# ---------------------------------------------------------------------------
# Frame decoding
# ---------------------------------------------------------------------------

def test_capture_instants_are_the_cells_edges():
    waves = frames.frame(np.zeros((32, 4)))
    assert np.allclose(replay.capture_instants(waves), frames.capture_edges(), atol=1e-12)


def test_replayed_samples_keep_cell_and_channel_order():
    values = np.arange(128, dtype=float).reshape(32, 4) * 1e-3
    assert np.array_equal(replay.replayed(frames.frame(values)), values)


def test_missing_strobe_fails():
    waves = frames.frame(np.zeros((32, 4)))
    waves["v(valid)"][waves["time"] > frames.strobes()[-1] - 50e-9] = 0
    with pytest.raises(MeasureError, match="127 VALID strobes"):
        replay.replayed(waves)


# ---------------------------------------------------------------------------
# Burst
# ---------------------------------------------------------------------------

def test_clean_burst_recovers_delay_and_gains():
    result = burst.figures(frames.frame(burst_values(), SOURCES))
    assert result["fit_error_mv"] < 0.01
    assert result["aperture_ns"] == pytest.approx(DELAY * 1e9, abs=0.02)
    for channel in range(4):
        assert result[f"gain_ch{channel}"] == pytest.approx(GAINS[channel], abs=1e-4)


def test_odd_cell_error_is_reported_apart():
    values = burst_values()
    values[1::2] += 0.002
    result = burst.figures(frames.frame(values, SOURCES))
    assert result["odd_mv"] == pytest.approx(1.0, abs=0.15)
    assert result["even_mv"] == pytest.approx(1.0, abs=0.15)
    assert result["fit_error_mv"] == pytest.approx(1.0, abs=0.1)


def test_dead_channel_fails():
    values = burst_values()
    values[:, 1] = 0.91
    with pytest.raises(MeasureError, match="channel 1"):
        burst.figures(frames.frame(values, SOURCES))


def test_swapped_channels_fail():
    values = burst_values()[:, [0, 2, 1, 3]]
    with pytest.raises(MeasureError, match="channel"):
        burst.figures(frames.frame(values, SOURCES))


def test_inverted_channel_fails():
    values = burst_values()
    values[:, 3] = 1.8 - values[:, 3]
    with pytest.raises(MeasureError, match="channel 3"):
        burst.figures(frames.frame(values, SOURCES))


def test_burst_file_round_trip(tmp_path):
    frames.write(frames.frame(burst_values(), SOURCES), tmp_path / "burst.txt")
    result = subprocess.run([sys.executable, "-m", "measure.burst", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["fit_error_mv"]) < 0.01


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def bowed(bow):
    """A 0.6 to 1.2 V ramp read back with a planted square-law bow."""
    source = np.linspace(0.6, 1.2, 32)
    middle = (source - 0.9) / 0.3
    return source, source + 0.3 * bow * (middle ** 2 - np.mean(middle ** 2))


def test_planted_bow_gives_its_nonlinearity():
    # A symmetric parabola leaves the fitted line at slope 1, so the largest
    # residual is at the ends: bow * (1 - mean(x^2)) in units of half the span.
    source, replayed_values = bowed(0.02)
    expected = 100 * 0.02 * (1 - 33 / 93) / 2
    assert linearity.inl_percent(source, replayed_values) == pytest.approx(expected, rel=1e-6)


def test_nonlinearity_is_the_worst_channel_in_either_order():
    instants = frames.capture_edges()
    for order in ([0.02, 0.01], [0.01, 0.02]):
        values, sources = np.zeros((32, 4)), {}
        for channel in range(4):
            bow = order[0] if channel == 0 else order[1] if channel == 3 else 0.0
            source = lambda time: 0.6 + 0.6 * (time - instants[0]) / (instants[-1] - instants[0])
            sources[f"vs{channel}"] = source
            middle = (source(instants) - 0.9) / 0.3
            values[:, channel] = source(instants) + 0.3 * bow * (middle ** 2 - np.mean(middle ** 2))
        result = linearity.figures(frames.frame(values, sources))
        assert result["inl_pct"] == pytest.approx(100 * 0.02 * (1 - 33 / 93) / 2, rel=1e-3)


def ramp_frame(change=None):
    """A 0.6 to 1.2 V ramp on every channel, replayed as it is unless change rewrites a channel."""
    instants = frames.capture_edges()
    source = lambda time: 0.6 + 0.6 * (time - instants[0]) / (instants[-1] - instants[0])
    values = np.column_stack([source(instants)] * 4)
    if change:
        channel, function = change
        values[:, channel] = function(values[:, channel])
    return frames.frame(values, {f"vs{channel}": source for channel in range(4)})


def test_straight_ramp_passes_the_channel_checks():
    assert linearity.figures(ramp_frame())["inl_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("channel, function", [
    (1, lambda ramp: np.full_like(ramp, 0.91)),
    (2, lambda ramp: 1.8 - ramp),
    (3, lambda ramp: 0.65 + 0.5 * (ramp - 0.65)),
], ids=["dead", "inverted", "half gain"])
def test_dead_inverted_or_halved_channel_fails_the_linearity(channel, function):
    with pytest.raises(MeasureError, match=f"channel {channel} replays with gain"):
        linearity.figures(ramp_frame((channel, function)))


def test_inverted_ramp_has_no_nonlinearity():
    source = np.linspace(0.6, 1.2, 32)
    with pytest.raises(MeasureError, match="runs backwards"):
        linearity.inl_percent(source, 1.8 - source)


# ---------------------------------------------------------------------------
# Pedestals
# ---------------------------------------------------------------------------

TEST_SOURCES = {"vtest": frames.moved(0.9, 1.2)}
NORMAL_SOURCES = {**TEST_SOURCES, **{f"vs{channel}": frames.moved(0.9, 1.2) for channel in range(4)}}


def pedestal_table():
    return np.loadtxt(CASES / "pedestal_step.csv", delimiter=",", comments="#")


def test_known_odd_even_step():
    table = pedestal_table()
    figures = pedestal.channel_figures(table[:, 0] * 1e-3)
    assert figures["odd_even"] * 1e3 == pytest.approx(2.0, abs=1e-9)
    assert figures["spread"] * 1e3 == pytest.approx(1.0, abs=1e-9)
    assert figures["end_cells"] * 1e3 == pytest.approx(1.0, abs=1e-9)


def test_pedestal_frame_takes_the_worst_channel_in_either_order():
    table = pedestal_table() * 1e-3
    for columns in ([0, 1, 2, 3], [3, 2, 1, 0]):
        values = 0.9 + table[:, columns]
        result = pedestal.figures(frames.frame(values, TEST_SOURCES))
        assert result["odd_even_mv"] == pytest.approx(2.0, abs=1e-6)
        assert result["mean_ch0_mv"] == pytest.approx(1e3 * np.mean(table[:, columns[0]]), abs=1e-6)


@pytest.mark.parametrize("channel, level", [(2, 0.65), (1, 0.4), (3, 0.775)], ids=["dead", "inverted", "half gain"])
def test_dead_inverted_or_halved_channel_fails_the_pedestals(channel, level):
    # 0.9 V in: a dead channel reads VREF, an inverted one 0.4 V, a halved one 0.775 V
    values = 0.9 + pedestal_table() * 1e-3
    values[:, channel] = level + pedestal_table()[:, channel] * 1e-3
    with pytest.raises(MeasureError, match=f"channel {channel} replays"):
        pedestal.figures(frames.frame(values, TEST_SOURCES))


def test_channel_replaying_live_vtest_fails_the_pedestals():
    # VTEST is 0.9 V in capture and 1.2 V in readout, and channel 1 follows it
    values = 0.9 + pedestal_table() * 1e-3
    values[:, 1] += 0.3
    with pytest.raises(MeasureError, match=r"channel 1 replays 1.2\d\d V, its input's level in readout \(1.200 V\)"):
        pedestal.figures(frames.frame(values, TEST_SOURCES))


def test_vtest_that_does_not_move_fails_the_pedestals():
    values = 0.9 + pedestal_table() * 1e-3
    with pytest.raises(MeasureError, match="a replay of the live input would pass"):
        pedestal.figures(frames.frame(values, {"vtest": frames.moved(0.9, 0.92)}))


def pedestal_frames(offsets, live=None):
    """A TEST frame with the step table's pedestals and a normal frame offset from it channel by channel."""
    test = 0.9 + pedestal_table() * 1e-3
    normal = test + np.asarray(offsets)
    if live is not None:
        normal[:, live] = 1.2
    return frames.frame(test, TEST_SOURCES), frames.frame(normal, NORMAL_SOURCES)


def test_test_offset_is_the_largest_channel_in_either_order():
    for offsets, expected in (([0.2e-3, -0.5e-3, 0.1e-3, 0.0], (-0.5, 1)), ([0.5e-3, -0.2e-3, 0.0, 0.1e-3], (0.5, 0))):
        result = pedestal.test_offset(*pedestal_frames(offsets))
        assert result["test_offset_mv"] == pytest.approx(expected[0], abs=1e-6)
        assert result["test_offset_channel"] == expected[1]


def test_channel_replaying_its_live_input_fails_the_normal_frame():
    with pytest.raises(MeasureError, match="channel 2 replays 1.200 V, its input's level in readout"):
        pedestal.test_offset(*pedestal_frames(np.zeros(4), live=2))


def test_normal_frame_at_another_level_fails():
    test, _ = pedestal_frames(np.zeros(4))
    normal = frames.frame(0.91 + pedestal_table() * 1e-3, {**NORMAL_SOURCES, "vs3": frames.moved(0.91, 1.2)})
    with pytest.raises(MeasureError, match="channel 3 captures 0.9100 V in the normal frame and 0.9000 V"):
        pedestal.test_offset(test, normal)


def test_pedestal_files_round_trip(tmp_path):
    for name, waves in zip(("test", "normal"), pedestal_frames(np.full(4, 0.3e-3))):
        (tmp_path / name).mkdir()
        frames.write(waves, tmp_path / name / "pedestal.txt")
    result = subprocess.run([sys.executable, "-m", "measure.pedestal", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["odd_even_mv"]) == pytest.approx(2.0, abs=1e-5)
    assert float(figures["test_offset_mv"]) == pytest.approx(0.3, abs=1e-5)


def test_missing_normal_frame_fails(tmp_path):
    (tmp_path / "test").mkdir()
    frames.write(pedestal_frames(np.zeros(4))[0], tmp_path / "test" / "pedestal.txt")
    result = subprocess.run([sys.executable, "-m", "measure.pedestal", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "normal/pedestal.txt is missing" in result.stderr
    assert "spread_mv" not in result.stdout


def test_pedestal_decks_differ_in_the_frame_alone():
    bench = frames.bench_script("pedestal")
    test, normal = (bench.deck(name, "/h/header.spice", "/h/cells.spice").split("\n") for name in ("test", "normal"))
    differing = [(one, other) for one, other in zip(test, normal) if one != other]
    assert len(test) == len(normal)
    assert differing[1:] == [(".param test_mode=1 burst=0.3 vin_later=1.2", ".param test_mode=0 burst=0 vin_later=1.2")]
    assert test[-3:] == ['.include "/h/header.spice"', ".end", ""]
    assert not any(line.lower().startswith(".include ") and "/h/" not in line for line in test)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read(CASES / "garbled_burst.txt")


def test_short_row_fails():
    with pytest.raises(MeasureError, match="columns"):
        read(CASES / "short_row.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "burst.txt")


def test_garbled_file_fails_the_post_script(tmp_path):
    (tmp_path / "burst.txt").write_text((CASES / "garbled_burst.txt").read_text())
    result = subprocess.run([sys.executable, "-m", "measure.burst", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "fit_error_mv" not in result.stdout


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def wake_waves(time_constant, releases=(1e-6,), final=0.65):
    time = np.arange(0, 6e-6, 1e-9)
    pd = np.full_like(time, 1.8)
    for index, release in enumerate(releases):
        pd[time >= release] = 0.0 if index % 2 == 0 else 1.8
    start = releases[0]
    out = np.where(time < start, 0.0, final - final * np.exp(-(time - start) / time_constant))
    return {"time": time, "v(pd)": pd, "v(out)": out}


def test_wake_settles_when_the_exponential_enters_the_band():
    # 0.65 V decaying with 0.2 us enters a 2 mV band after 0.2 us * ln(325)
    result = wake.figures(wake_waves(0.2e-6))
    assert result["settle_us"] == pytest.approx(0.2 * np.log(325), abs=0.002)
    assert result["final_v"] == pytest.approx(0.65, abs=1e-6)


def test_wake_with_two_releases_fails():
    with pytest.raises(MeasureError, match="2 times"):
        wake.figures(wake_waves(0.2e-6, releases=(1e-6, 2e-6, 3e-6)))


@pytest.mark.parametrize("level", [0.0, 0.65, 1.8])
def test_stuck_output_fails(level):
    waves = wake_waves(0.2e-6)
    waves["v(out)"] = np.full_like(waves["time"], level)
    with pytest.raises(MeasureError, match="never moves"):
        wake.figures(waves)


@pytest.mark.parametrize("final", [0.62, 0.68])
def test_output_that_ends_away_from_vref_fails(final):
    with pytest.raises(MeasureError, match="mV from VREF"):
        wake.figures(wake_waves(0.2e-6, final=final))


def test_small_offset_from_vref_is_the_final_level():
    result = wake.figures(wake_waves(0.2e-6, final=0.66))
    assert result["final_v"] == pytest.approx(0.66, abs=1e-6)


def test_output_still_moving_at_the_end_fails():
    # a 30 mV/us ramp through VREF at the end leaves the band within the last 200 ns
    waves = wake_waves(0.2e-6)
    time = waves["time"]
    waves["v(out)"] = waves["v(out)"] + 30e3 * (time - time[-1] + 100e-9) * (time > 3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        wake.figures(waves)


def test_output_slower_than_the_run_fails():
    # 3 us time constant: 0.65 V less 0.65 V * exp(-5/3) at the end, 123 mV short
    with pytest.raises(MeasureError, match="from VREF"):
        wake.figures(wake_waves(3e-6))


# ---------------------------------------------------------------------------
# Droop
# ---------------------------------------------------------------------------

LATER = {0.9: 1.2, 1.2: 0.9}


def droop_frame(values, hold=0.0, source=0.9, channels=4, later=None):
    """The first strobes of a frame replay values, the rest VREF, with every input at source through capture."""
    later = LATER[source] if later is None else later
    sources = {f"vs{channel}": frames.moved(source, later) for channel in range(channels)}
    padded = np.concatenate([values, np.full(32 * channels - len(values), 0.65)])
    return frames.frame(padded.reshape(32, channels), sources, hold=hold)


def droop_pair(before, after, source=0.9, channels=4, later=None):
    return (droop_frame(before, source=source, channels=channels, later=later),
            droop_frame(after, droop.ADDED_HOLD, source, channels, later))


def cut(waves, end):
    keep = waves["time"] <= end
    return {name: values[keep] for name, values in waves.items()}


def test_droop_is_the_largest_change_of_either_sign():
    before = np.full(8, 0.9)
    for change, expected in (([0, 0, 0, 0, 0, -0.003, 0.001, 0], -3.0), ([0, 0.001, 0, 0.003, 0, -0.002, 0, 0], 3.0)):
        result = droop.figures(*droop_pair(before, before + np.array(change)))
        assert result["hold_mv"] == pytest.approx(abs(expected), abs=1e-6)
        assert result["signed_mv"] == pytest.approx(expected, abs=1e-6)


def test_run_cut_before_its_last_strobe_fails():
    short, long = droop_pair(np.full(8, 0.9), np.full(8, 0.9))
    short = cut(short, frames.strobes()[7] + 10e-9)
    with pytest.raises(MeasureError, match="short-hold run ends at 13.0100 us after 7 of its 8 strobes"):
        droop.figures(short, long)


def test_long_run_cut_before_its_last_strobe_fails():
    short, long = droop_pair(np.full(8, 0.9), np.full(8, 0.9))
    long = cut(long, frames.strobes(droop.ADDED_HOLD)[7] - 10e-9)
    with pytest.raises(MeasureError, match="long-hold run ends .* after 7 of its 8 strobes"):
        droop.figures(short, long)


def test_frames_that_differ_before_the_read_fail():
    # OUT of the long run sits at 1.26 V through capture and hold
    short, long = droop_pair(np.full(8, 1.2), np.full(8, 1.19), source=1.2)
    long["v(out)"][(long["time"] > 1e-6) & (long["time"] < 4e-6)] = 1.26
    with pytest.raises(MeasureError, match=r"OUT differs by \+610.0 mV"):
        droop.figures(short, long)


def test_small_difference_before_the_read_is_kept():
    short, long = droop_pair(np.full(8, 1.2), np.full(8, 1.19), source=1.2)
    long["v(out)"][(long["time"] > 1e-6) & (long["time"] < 4e-6)] += 0.5e-3
    assert droop.figures(short, long, [0])["signed_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_long_run_without_the_added_hold_fails():
    before = np.full(8, 0.9)
    with pytest.raises(MeasureError, match="0.000 us after the short one"):
        droop.figures(droop_frame(before), droop_frame(before - 0.01))


def test_runs_that_capture_apart_fail():
    short, long = droop_pair(np.full(8, 0.9), np.full(8, 0.9))
    long["v(cap)"] = np.roll(long["v(cap)"], 50)
    with pytest.raises(MeasureError, match="capture starts"):
        droop.figures(short, long)


@pytest.mark.parametrize("replayed", [0.65, 0.1, 0.925])
def test_dead_inverted_or_halved_channel_fails_the_droop(replayed):
    # 1.2 V in, replayed at VREF, mirrored about VREF, or at half gain
    before = np.full(8, 1.2)
    before[[0, 4]] = replayed
    with pytest.raises(MeasureError, match="channel 0 replays"):
        droop.figures(*droop_pair(before, before, source=1.2), [0])


def test_channel_replaying_its_live_input_fails_the_droop():
    # 1.2 V in capture, 0.9 V in readout, and the first cells read 0.9 V
    with pytest.raises(MeasureError, match=r"channel 0 replays 0.900 V, its input's level in readout \(0.900 V\)"):
        droop.figures(*droop_pair(np.full(2, 0.9), np.full(2, 0.9), source=1.2, channels=1), [0])


def test_droop_input_that_does_not_move_fails():
    with pytest.raises(MeasureError, match="a replay of the live input would pass"):
        droop.figures(*droop_pair(np.full(2, 1.2), np.full(2, 1.2), source=1.2, channels=1, later=1.2), [0])


def test_droop_takes_the_live_level_at_the_channels_own_strobes():
    # channel 1's input is back at its captured level when its cells are read
    short, long = droop_pair(np.full(8, 0.9), np.full(8, 0.9))
    for waves, hold in ((short, 0.0), (long, droop.ADDED_HOLD)):
        back = frames.strobes(hold)[1] - 0.5e-6
        waves["v(vs1)"] = np.where((waves["time"] > frames.MOVE) & (waves["time"] < back), 1.2, 0.9)
    with pytest.raises(MeasureError, match="input of channel 1 is at 0.900 V in readout"):
        droop.figures(short, long)


def test_droop_decks_differ_in_the_hold_alone():
    bench = frames.bench_script("droop")
    short, long = (bench.deck(hold, "/h/header.spice", "/h/cells.spice").split("\n") for hold in bench.HOLDS.values())
    differing = [(one, other) for one, other in zip(short, long) if one != other]
    assert len(short) == len(long)
    assert differing[1:] == [(".param added_hold=0", ".param added_hold=150u")]
    assert short[-3:] == ['.include "/h/header.spice"', ".end", ""]
    assert not any("$ROOT" in line or line.lower().startswith(".include ") and "/h/" not in line for line in short)


def test_fresh_runs_link_the_library(tmp_path):
    bench = frames.bench_script("fresh_runs")
    text = bench.linked('.model seq_logic d_cosim(simulation = "/X/y.so")'.replace("/X/y.so", str(ROOT / "build" / "logic" / "sca_seq_cosim.so")), tmp_path)
    assert 'simulation = "./cosim0.so"' in text
    assert (tmp_path / "cosim0.so").resolve() == (ROOT / "build" / "logic" / "sca_seq_cosim.so").resolve()
    with pytest.raises(bench.RunError, match="does not exist"):
        bench.linked('simulation = "/nowhere/nokit.so"', tmp_path)


# ---------------------------------------------------------------------------
# Held levels
# ---------------------------------------------------------------------------

def held_runs(replay_of, live=held_levels.live_level):
    """One one-channel frame a level, whose first two cells replay replay_of(level, cell)."""
    runs = {}
    for level in held_levels.LEVELS:
        values = np.full((32, 1), 0.65)
        values[:2, 0] = [replay_of(level, cell) for cell in range(2)]
        runs[level] = frames.frame(values, {"vs0": frames.moved(level, live(level))})
    return runs


def straight(level, cell):
    return 0.65 + 0.98 * (level - 0.65) + 0.002 * cell


def test_straight_replay_has_no_held_level_nonlinearity():
    result = held_levels.figures(held_runs(straight))
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain"] == pytest.approx(0.98, abs=1e-9)


def test_top_level_captured_low_gives_its_held_level_nonlinearity():
    # Six equally spaced levels with the top one d low: the fit's slope falls
    # by d/7 a step and the top residual is 10 d/21. With 0.12 V steps the
    # fitted gain is 0.98 - 0.023/0.84, and the span is that gain times 0.6 V.
    low = lambda level, cell: straight(level, cell) - (0.023 if level == 1.2 and cell == 1 else 0.0)
    result = held_levels.figures(held_runs(low))
    gain = 0.98 - 0.023 / 0.84
    assert result["inl_cell1_pct"] == pytest.approx(100 * (10 * 0.023 / 21) / (gain * 0.6), rel=1e-6)
    assert result["inl_cell0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_pct"] == result["inl_cell1_pct"]


def test_held_levels_replaying_the_live_input_fail():
    with pytest.raises(MeasureError, match="its input's level in readout"):
        held_levels.figures(held_runs(lambda level, cell: held_levels.live_level(level)))


def test_held_levels_with_a_level_missing_fail():
    runs = held_runs(straight)
    del runs[0.84]
    with pytest.raises(MeasureError, match="where the bench holds"):
        held_levels.figures(runs)


def test_held_level_decks_differ_in_the_level_alone():
    bench = frames.bench_script("held_levels")
    low, high = (bench.deck(level, "/h/header.spice", "/h/cells.spice").split("\n") for level in (0.6, 1.2))
    differing = [(one, other) for one, other in zip(low, high) if one != other]
    assert len(low) == len(high)
    assert differing[1:] == [(".param level=0.6 live=1.2", ".param level=1.2 live=0.6")]
    assert low[-3:] == ['.include "/h/header.spice"', ".end", ""]


# ---------------------------------------------------------------------------
# One channel of four
# ---------------------------------------------------------------------------

def test_one_channel_frame_judges_channel_zero_alone():
    # a one-channel frame reads 32 samples, and channel 0 carries a 2 mV odd/even step
    values = 0.9 + 1e-3 * pedestal_table()[:, :1]
    result = pedestal.figures(frames.frame(values, TEST_SOURCES), [0])
    assert result["odd_even_mv"] == pytest.approx(2.0, abs=1e-6)
    assert set(result) == {"spread_mv", "odd_even_mv", "end_cells_mv", "mean_ch0_mv"}


def test_four_channel_frame_fails_a_one_channel_measurement():
    values = 0.9 + 1e-3 * pedestal_table()
    with pytest.raises(MeasureError, match="128 VALID strobes where a frame of 1 channel has 32"):
        pedestal.figures(frames.frame(values, TEST_SOURCES), [0])


def test_one_channel_frame_fails_a_four_channel_measurement():
    values = np.column_stack([burst_values()[:, 0]])
    with pytest.raises(MeasureError, match="32 VALID strobes where a frame of 4 channels has 128"):
        burst.figures(frames.frame(values, SOURCES))


def test_droop_of_one_channel_is_the_worst_of_its_first_cells():
    # cells 0 and 1 of channel 0 alone; the third strobe is cell 2 and is not read
    before = np.full(3, 0.9)
    for change, expected in (([0.001, -0.002, 0.009], -2.0), ([-0.0015, 0.0005, -0.009], -1.5)):
        result = droop.figures(*droop_pair(before, before + np.array(change), channels=1), [0])
        assert result["signed_mv"] == pytest.approx(expected, abs=1e-6)
        assert result["channel"] == 0


def test_burst_refuses_a_channel_subset(tmp_path):
    frames.write(frames.frame(burst_values(), SOURCES), tmp_path / "burst.txt")
    result = subprocess.run([sys.executable, "-m", "measure.burst", str(tmp_path), "--channels", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "all four channels" in result.stderr
    assert "fit_error_mv" not in result.stdout
