# ---------------------------------------------------------------------------
# burst.py    replay error of the four-channel burst
# ---------------------------------------------------------------------------

import numpy as np

from . import checks, replay
from .waves import all_channels, emit_all, main, read

BURST_HZ = 2e6


def figures(waves):
    """The burst's figures as a dict, after checking that every channel replays its own input."""
    instants = replay.capture_instants(waves)
    samples = replay.replayed(waves)
    sources = [replay.sine(waves, f"vs{channel}", BURST_HZ) for channel in range(replay.CHANNELS)]
    delay, gains, offsets, errors = replay.aperture_fit(sources, instants, samples)
    for channel, gain in enumerate(gains):
        checks.gain(channel, gain)
    result = {
        "fit_error_mv": 1e3 * np.sqrt(np.mean(errors ** 2)),
        "even_mv": 1e3 * np.sqrt(np.mean(errors[0::2] ** 2)),
        "odd_mv": 1e3 * np.sqrt(np.mean(errors[1::2] ** 2)),
        "worst_mv": 1e3 * np.max(np.abs(errors)),
        "aperture_ns": 1e9 * delay,
    }
    for channel in range(replay.CHANNELS):
        result[f"gain_ch{channel}"] = gains[channel]
        result[f"error_ch{channel}_mv"] = 1e3 * np.sqrt(np.mean(errors[:, channel] ** 2))
    return result


def run(folder, channels, name="burst.txt"):
    all_channels(channels, "the burst")
    emit_all(figures(read(folder / name)))


if __name__ == "__main__":
    main(run)
