# ---------------------------------------------------------------------------
# wake.py    settling of OUT after power-down release
# ---------------------------------------------------------------------------

import numpy as np

from .checks import VREF
from .waves import MeasureError, all_channels, column, crossings, emit_all, main, read

BAND = 2e-3
FINAL_SPAN = 200e-9
FINAL_TOLERANCE = 20e-3


def settle_time(time, release, out, band=BAND):
    """Time from release until out last leaves the band about its final value, which must be VREF."""
    after = time >= release
    if np.ptp(out[after]) <= band:
        raise MeasureError(f"OUT never moves after the power-down release (it stays at {out[after][0]:.3f} V)")
    final = float(np.mean(out[time >= time[-1] - FINAL_SPAN]))
    if abs(final - VREF) > FINAL_TOLERANCE:
        raise MeasureError(f"OUT ends at {final:.4f} V, {1e3 * (final - VREF):+.1f} mV from VREF "
                           f"where {1e3 * FINAL_TOLERANCE:.0f} mV is allowed")
    outside = np.nonzero((np.abs(out - final) > band) & after)[0]
    if len(outside) == 0:
        return 0.0, final

    # the final value is only one once OUT stays in the band over the span it is taken from
    settled = outside[-1] + 1
    if settled >= len(time) or time[settled] > time[-1] - FINAL_SPAN:
        raise MeasureError("OUT has not settled by the end of the run")
    return float(time[settled] - release), final


def figures(waves):
    time, pd = waves["time"], column(waves, "pd")
    falls = crossings(time, pd, 0.5 * (np.max(pd) + np.min(pd)), False)
    if len(falls) != 1:
        raise MeasureError(f"PD falls {len(falls)} times where the bench releases it once")
    settle, final = settle_time(time, falls[0], column(waves, "out"))
    return {"settle_us": 1e6 * settle, "final_v": final}


def run(folder, channels, name="wake.txt"):
    all_channels(channels, "wake-up")
    emit_all(figures(read(folder / name)))


if __name__ == "__main__":
    main(run)
