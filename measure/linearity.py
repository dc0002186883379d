# ---------------------------------------------------------------------------
# linearity.py    nonlinearity of a replayed ramp
# ---------------------------------------------------------------------------

import numpy as np

from . import checks, replay
from .waves import MeasureError, at, column, emit_all, main, read


def inl_percent(source, replay_values):
    """Largest deviation from the straight-line fit, in percent of the fitted output span."""
    gain, _, residuals = replay.line_fit(source, replay_values)
    span = gain * (np.max(source) - np.min(source))
    if span <= 0:
        raise MeasureError("the replayed ramp has no span or runs backwards")
    return 100 * np.max(np.abs(residuals)) / span


def figures(waves, channels=range(replay.CHANNELS)):
    instants = replay.capture_instants(waves)
    channels = list(channels)
    samples = replay.replayed(waves, len(channels))
    result = {}
    for slot, channel in enumerate(channels):
        source = at(waves["time"], column(waves, f"vs{channel}"), instants)
        checks.gain(channel, replay.line_fit(source, samples[:, slot])[0])
        result[f"inl_ch{channel}_pct"] = inl_percent(source, samples[:, slot])
    result["inl_pct"] = max(result.values())
    return result


def run(folder, channels, name="linearity.txt"):
    emit_all(figures(read(folder / name), channels))


if __name__ == "__main__":
    main(run)
