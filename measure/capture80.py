# ---------------------------------------------------------------------------
# capture80.py    gain of a burst captured at 80 MS/s
# ---------------------------------------------------------------------------

import numpy as np

from . import replay
from .burst import BURST_HZ
from .waves import emit_all, main, read


def figures(waves, channels=range(replay.CHANNELS)):
    instants = replay.capture_instants(waves)
    channels = list(channels)
    samples = replay.replayed(waves, len(channels))
    sources = [replay.sine(waves, f"vs{channel}", BURST_HZ) for channel in channels]
    delay, gains, _, errors = replay.aperture_fit(sources, instants, samples)
    return {"gain": float(np.min(np.abs(gains))), "fit_error_mv": 1e3 * np.sqrt(np.mean(errors ** 2)), "aperture_ns": 1e9 * delay}


def run(folder, channels, name="capture80.txt"):
    emit_all(figures(read(folder / name), channels))


if __name__ == "__main__":
    main(run)
