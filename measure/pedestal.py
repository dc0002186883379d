# ---------------------------------------------------------------------------
# pedestal.py    cell pedestals of a TEST frame
# ---------------------------------------------------------------------------

import numpy as np

from . import checks, replay
from .waves import at, column, emit_all, main, read


def channel_figures(pedestals):
    """Spread, odd/even step and the end cells' distance from the mean of one channel's 32 pedestals."""
    mean = np.mean(pedestals)
    return {
        "spread": float(np.sqrt(np.mean((pedestals - mean) ** 2))),
        "odd_even": float(abs(np.mean(pedestals[0::2]) - np.mean(pedestals[1::2]))),
        "end_cells": float(max(abs(pedestals[0] - mean), abs(pedestals[-1] - mean))),
        "mean": float(mean),
    }


def worst(per_channel, key):
    return max(figures[key] for figures in per_channel)


def figures(waves, channels=range(replay.CHANNELS)):
    channels = list(channels)
    samples = replay.replayed(waves, len(channels))
    level = float(np.mean(at(waves["time"], column(waves, "vtest"), waves["time"][-1:])))
    for slot, channel in enumerate(channels):
        checks.level(channel, float(np.mean(samples[:, slot])), level)
    per_channel = [channel_figures(samples[:, slot] - level) for slot in range(len(channels))]
    result = {
        "spread_mv": 1e3 * worst(per_channel, "spread"),
        "odd_even_mv": 1e3 * worst(per_channel, "odd_even"),
        "end_cells_mv": 1e3 * worst(per_channel, "end_cells"),
    }
    for channel, values in zip(channels, per_channel):
        result[f"mean_ch{channel}_mv"] = 1e3 * values["mean"]
    return result


def run(folder, channels, name="pedestal.txt"):
    emit_all(figures(read(folder / name), channels))


if __name__ == "__main__":
    main(run)
