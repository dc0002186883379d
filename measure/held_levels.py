# ---------------------------------------------------------------------------
# held_levels.py    nonlinearity of inputs held at DC levels through capture
# ---------------------------------------------------------------------------

import numpy as np

from . import checks, replay
from .droop import CELLS_READ, first_samples
from .linearity import inl_percent
from .waves import MeasureError, emit_all, main, read

# Six levels across the input range, one frame each. Each input is held from
# the start of the run to after the last cell has sampled, so a limit that
# acts some time after the input reaches its level has acted by then.
LEVELS = (0.6, 0.72, 0.84, 0.96, 1.08, 1.2)


# After capture each input moves to the far end of the range, so that a
# channel that replays its live input fails checks.held.
def live_level(level):
    """The level that the input moves to after capture."""
    return 1.2 if level < 0.9 else 0.6


def figures(runs, channel=0):
    """Largest deviation from the straight-line fit of each cell read, over the held levels."""
    if sorted(runs) != sorted(LEVELS):
        raise MeasureError(f"runs at {sorted(runs)} V where the bench holds {list(LEVELS)} V")
    sources, samples = [], []
    for level in LEVELS:
        waves = runs[level]
        name = f"{level:g} V"
        read_back = first_samples(waves, name, 1)
        captured, live = replay.source_levels(waves, f"vs{channel}", CELLS_READ)
        if abs(captured - level) > 1e-3:
            raise MeasureError(f"the {name} run's input is at {captured:.4f} V when its cells sample")
        for value in read_back:
            checks.held(channel, float(value), captured, live)
        sources.append(captured)
        samples.append(read_back)
    sources, samples = np.array(sources), np.array(samples)
    result, gains = {}, []
    for cell in range(CELLS_READ):
        gain, _, _ = replay.line_fit(sources, samples[:, cell])
        checks.gain(channel, gain)
        gains.append(gain)
        result[f"inl_cell{cell}_pct"] = inl_percent(sources, samples[:, cell])
    result["inl_pct"] = max(result.values())
    result["gain"] = min(gains)
    return result


def run(folder, channels):
    emit_all(figures({level: read(folder / f"{level:g}" / "held_levels.txt") for level in LEVELS}, channels[0]))


if __name__ == "__main__":
    main(run)
