# ---------------------------------------------------------------------------
# noise.py    output noise of one replayed sample
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .waves import MeasureError, emit_all, main, read

BOLTZMANN = 1.380649e-23
CHANNEL = "xch"

# band
LOW = 1.0
HIGH = 10e9

# The recorder takes nothing off a sample but its own reset level, so noise
# slower than a frame still reaches every sample. The band therefore starts at
# 1 Hz, and the reset's share of the slow noise is taken off through the
# correlated part below rather than by a higher lower edge.

# Channel 3 is read 3.5 us after the reset releases in the 2 MHz readout,
# channel 0 after 0.5 us. The longest interval removes the least.
INTERVAL = 3.5e-6

# The correlated part is taken over whole periods of cos(2 pi f T) below
# 1 MHz, where the amplifier's and the buffer's transfers still have almost
# no phase. Above, both instants are taken as uncorrelated.
CORRELATED_LIMIT = 1e6

# The readout's noise gain on the amplifier must lie within a factor of two in
# power of 1 + Cp/C, which catches an open cell or a misread capacitance.
GAIN_TOLERANCE = 2.0

# The summing node's only DC paths in readout are switch leakage, which the
# stationary .noise sees as settled and which then raises the noise gain at
# low frequency. In a sample it acts for the interval alone. Below SPLIT a
# channel generator's readout response is therefore held to its own ratio to
# the reset response at SPLIT, and that ratio must still be flat there.
SPLIT = 10e3
FLATNESS = 0.1


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def read_spectra(path):
    """A noise plot from wrdata with wr_vecnames and wr_singlescale set, as (frequency, {name: V/rtHz})."""
    spectra = read(path, "frequency")
    frequency = spectra.pop("frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    if any(np.any(density < 0) for density in spectra.values()):
        raise MeasureError(f"{path} holds a value that is not a finite density")
    if "onoise_spectrum" not in spectra:
        raise MeasureError(f"{path} has no onoise_spectrum")
    return frequency, spectra


def read_capacitance(path):
    """Summing-node and cell capacitance (F) and temperature (K) as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) != 2 or lines[0] != ["cp", "cell", "kelvin"] or len(lines[1]) != 3:
        raise MeasureError(f"{path} is not a line of cp, cell and kelvin under its header")
    try:
        cp, cell, kelvin = (float(word) for word in lines[1])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not (0 < cp < 10e-12 and 0 < cell < 10e-12 and 200 < kelvin < 450):
        raise MeasureError(f"{path}: Cp {cp:.4g} F, C {cell:.4g} F or {kelvin:.4g} K is out of reason")
    return cp, cell, kelvin


# ---------------------------------------------------------------------------
# Generators
# ---------------------------------------------------------------------------

def generators(spectra):
    """The noise generators' own densities, without device totals, checked against onoise_spectrum."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = set()
    for name in names:
        for separator in "._":
            cut = name.rfind(separator)
            while cut > 0:
                totals.add(name[:cut])
                cut = name.rfind(separator, 0, cut)
    own = {name: spectra[name] for name in names if name not in totals}
    if not own:
        raise MeasureError("the noise plot lists no generators; run noise with a points-per-summary of 1")
    power = sum(density ** 2 for density in own.values())
    total = spectra["onoise_spectrum"] ** 2
    if not np.allclose(power, total, rtol=1e-3, atol=1e-40):
        raise MeasureError("the generators do not add up to onoise_spectrum")
    return own


def in_channel(name):
    """A generator inside the channel, e.g. onoise.m.xch.xamp.xmn1.msky130_fd_pr__nfet_01v8.id."""
    parts = name[len("onoise") + 1:].split(".")
    return len(parts) > 2 and parts[1] == CHANNEL


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def band_power(frequency, power, low, high):
    """Integral of a power density over low to high, a power law between points as in ngspice."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"not {low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[at(frequency, power, low)], power[inside], [at(frequency, power, high)]])
    start, stop = points[:-1], points[1:]
    first, last = values[:-1], values[1:]
    total = 0.0
    for f1, f2, s1, s2 in zip(start, stop, first, last):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def at(frequency, power, point):
    """A power density at one frequency, interpolated on log-log axes."""
    floor = 1e-300
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(np.maximum(power, floor)))))


def correlated_power(frequency, cross, interval, low):
    """Integral of cross(f) cos(2 pi f T) over whole periods from low up to CORRELATED_LIMIT."""
    periods = max(int(np.floor(CORRELATED_LIMIT * interval)), 1)
    high = min(periods / interval, frequency[-1])
    grid = np.unique(np.concatenate([np.geomspace(low, high, 4000),
                                     np.arange(1, int(high * interval * 200) + 1) / (200 * interval)]))
    grid = grid[(grid >= low) & (grid <= high)]
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(cross, 1e-300))))
    return float(np.trapezoid(values * np.cos(2 * np.pi * grid * interval), grid))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def hold_leakage(frequency, reset, readout, weight):
    """Readout densities with the channel's leakage-driven rise below SPLIT taken off."""
    channel = [name for name in readout if in_channel(name)]
    if not channel:
        raise MeasureError(f"no generator lies in the channel {CHANNEL}")
    reset_power = sum(reset[name] ** 2 for name in channel)
    readout_power = sum(readout[name] ** 2 for name in channel)
    ratios = [at(frequency, readout_power, point) / at(frequency, reset_power, point) for point in (SPLIT, 10 * SPLIT)]
    if abs(ratios[0] / ratios[1] - 1) > FLATNESS:
        raise MeasureError(f"the channel's readout-to-reset noise ratio is {ratios[0]:.3g} at {SPLIT:.3g} Hz "
                           f"and {ratios[1]:.3g} a decade above: the summing node's leakage reaches the split")
    expected = (1 + weight) ** 2
    if not expected / GAIN_TOLERANCE <= ratios[1] <= expected * GAIN_TOLERANCE:
        raise MeasureError(f"the readout raises the channel's noise power {ratios[1]:.3g} times over the reset's "
                           f"where (1 + Cp/C)^2 is {expected:.3g}")

    below = frequency < SPLIT
    held = dict(readout)
    for name in channel:
        a, b = reset[name] ** 2, readout[name] ** 2
        reference = at(frequency, a, SPLIT)
        if reference <= 0:
            continue
        ratio = at(frequency, b, SPLIT) / reference
        held[name] = np.where(below, np.sqrt(np.minimum(b, ratio * a)), readout[name])
    return held


def figures(reset_file, readout_file, capacitance_file, interval=INTERVAL, low=LOW, high=HIGH):
    frequency, reset_spectra = read_spectra(reset_file)
    readout_frequency, readout_spectra = read_spectra(readout_file)
    if not np.allclose(frequency, readout_frequency, rtol=1e-9):
        raise MeasureError("the reset and readout spectra are on different frequencies")
    cp, cell, kelvin = read_capacitance(capacitance_file)
    weight = cp / cell

    reset = generators(reset_spectra)
    readout = generators(readout_spectra)
    if set(reset) != set(readout):
        raise MeasureError("the reset and readout analyses list different generators")
    held = hold_leakage(frequency, reset, readout, weight)

    reset_power = band_power(frequency, reset_spectra["onoise_spectrum"] ** 2, low, high)
    direct_power = band_power(frequency, readout_spectra["onoise_spectrum"] ** 2, low, high)
    readout_power = band_power(frequency, sum(density ** 2 for density in held.values()), low, high)
    cross = sum(reset[name] * held[name] for name in held if in_channel(name))
    removed = 2 * weight * correlated_power(frequency, cross, interval, low)
    ktc_power = BOLTZMANN * kelvin / cell

    total = ktc_power + weight ** 2 * reset_power + readout_power - removed
    if total <= 0:
        raise MeasureError("the correlated part exceeds the terms it is taken from")
    return {
        "ktc_uv":        1e6 * np.sqrt(ktc_power),
        "reset_refl_uv": 1e6 * np.sqrt(reset_power),
        "reset_uv":      1e6 * weight * np.sqrt(reset_power),
        "readout_uv":    1e6 * np.sqrt(readout_power),
        "leakage_uv":    1e6 * np.sqrt(max(direct_power - readout_power, 0.0)),
        "correlated_uv": 1e6 * np.sign(removed) * np.sqrt(abs(removed)),
        "cp_ff":         1e15 * cp,
        "cell_ff":       1e15 * cell,
        "total_mv":      1e3 * np.sqrt(total),
    }


def run(folder, channels):
    emit_all(figures(folder / "noise_reset.txt", folder / "noise_readout.txt", folder / "noise_capacitance.txt"))


if __name__ == "__main__":
    main(run)
