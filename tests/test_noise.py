# ---------------------------------------------------------------------------
# test_noise.py    noise estimate on spectra with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import noise
from measure.waves import MeasureError

FREQUENCY = np.logspace(0, 10, 201)
AMPLIFIER = "onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.1overf"
SWITCH = "onoise.m.xch.x2.msky130_fd_pr__nfet_01v8.id"
BUFFER = "onoise.m.xanalog.xbuf.xa.msky130_fd_pr__nfet_03v3_nvt.id"
CP = 360e-15
CELL = 240e-15
KELVIN = 300.0


def write_spectra(path, generators):
    """A wrdata file of one noise plot, its generators given as densities (V/rtHz)."""
    total = np.sqrt(sum(density ** 2 for density in generators.values()))
    columns = {"onoise_spectrum": total, **generators}
    header = " ".join(["frequency", "frequency", *columns])
    rows = [" ".join(f"{value:.12e}" for value in [f, f, *(column[index] for column in columns.values())])
            for index, f in enumerate(FREQUENCY)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def write_capacitance(path, cp=CP, cell=CELL, kelvin=KELVIN):
    path.write_text(f"cp cell kelvin\n{cp:.6e} {cell:.6e} {kelvin}\n")
    return path


def slow(level, corner):
    """A density flat up to corner and falling as f^-2 (power f^-4) above it."""
    return level * np.minimum(1.0, (corner / FREQUENCY) ** 2)


def estimate(tmp_path, reset, readout, **options):
    return noise.figures(write_spectra(tmp_path / "reset.txt", reset),
                         write_spectra(tmp_path / "readout.txt", readout),
                         write_capacitance(tmp_path / "capacitance.txt", **options.pop("capacitance", {})),
                         **options)


def quiet():
    return np.full_like(FREQUENCY, 1e-30)


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def test_flat_spectrum_integrates_to_its_band():
    power = np.full_like(FREQUENCY, 4e-16)
    assert noise.band_power(FREQUENCY, power, 1.0, 1e4) == pytest.approx(4e-16 * (1e4 - 1), rel=1e-9)


def test_flicker_spectrum_gives_its_log_band():
    power = 1e-12 / FREQUENCY
    assert noise.band_power(FREQUENCY, power, 10.0, 1e6) == pytest.approx(1e-12 * np.log(1e5), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError, match="spans"):
        noise.band_power(FREQUENCY, np.ones_like(FREQUENCY), 0.1, 1e3)


def test_cosine_integral_of_a_flat_spectrum_over_whole_periods_is_zero():
    cross = np.full_like(FREQUENCY, 1e-16)
    assert abs(noise.correlated_power(FREQUENCY, cross, 3.5e-6, 1.0)) < 1e-3 * 1e-16 * 1e6


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def test_terms_of_uncorrelated_white_noise(tmp_path):
    reset = {AMPLIFIER: quiet(), SWITCH: np.full_like(FREQUENCY, 2e-9), BUFFER: quiet()}
    readout = {AMPLIFIER: quiet(), SWITCH: quiet(), BUFFER: np.full_like(FREQUENCY, 3e-9)}
    with pytest.raises(MeasureError, match="noise power"):
        estimate(tmp_path, reset, readout)

    reset[AMPLIFIER] = np.full_like(FREQUENCY, 10e-9)
    readout[AMPLIFIER] = (1 + CP / CELL) * reset[AMPLIFIER]
    figures = estimate(tmp_path, reset, readout)
    band = 1e10 - 1
    assert figures["reset_refl_uv"] == pytest.approx(1e6 * np.sqrt((100 + 4) * 1e-18 * band), rel=1e-4)
    assert figures["reset_uv"] == pytest.approx(figures["reset_refl_uv"] * CP / CELL, rel=1e-9)
    readout_power = ((1 + CP / CELL) ** 2 * 100 + 9) * 1e-18 * band
    assert figures["readout_uv"] == pytest.approx(1e6 * np.sqrt(readout_power), rel=1e-4)
    assert figures["ktc_uv"] == pytest.approx(1e6 * np.sqrt(1.380649e-23 * KELVIN / CELL), rel=1e-9)
    assert abs(figures["correlated_uv"]) < 1e-3 * figures["readout_uv"]
    expected = np.sqrt(figures["ktc_uv"] ** 2 + figures["reset_uv"] ** 2 + figures["readout_uv"] ** 2)
    assert figures["total_mv"] == pytest.approx(1e-3 * expected, rel=1e-6)


def test_reset_removes_the_slow_amplifier_noise_it_carries(tmp_path):
    # Well below 1/T the amplifier's noise reaches OUT as -k v_reset + (1 + k) v_n
    # with v_reset = v_n, so only weight 1 of the 1 + k^2 + (1 + k)^2 - 1 remains.
    weight = CP / CELL
    amplifier = slow(2e-6, 100.0)
    reset = {AMPLIFIER: amplifier, SWITCH: quiet(), BUFFER: quiet()}
    readout = {AMPLIFIER: (1 + weight) * amplifier, SWITCH: quiet(), BUFFER: quiet()}
    figures = estimate(tmp_path, reset, readout)

    power = noise.band_power(FREQUENCY, amplifier ** 2, 1.0, 1e10)
    uncorrelated = (weight ** 2 + (1 + weight) ** 2) * power
    removed = 2 * weight * (1 + weight) * power
    assert (1e-6 * figures["correlated_uv"]) ** 2 == pytest.approx(removed, rel=2e-3)
    remaining = (1e-3 * figures["total_mv"]) ** 2 - (1e-6 * figures["ktc_uv"]) ** 2
    assert remaining == pytest.approx(uncorrelated - removed, rel=2e-2)
    assert remaining == pytest.approx(power, rel=2e-2)


def test_buffer_noise_is_never_removed(tmp_path):
    amplifier = slow(2e-6, 100.0)
    buffer = slow(1e-6, 100.0)
    reset = {AMPLIFIER: amplifier, SWITCH: quiet(), BUFFER: quiet()}
    readout = {AMPLIFIER: (1 + CP / CELL) * amplifier, SWITCH: quiet(), BUFFER: buffer}
    without = estimate(tmp_path, reset, {**readout, BUFFER: quiet()})
    figures = estimate(tmp_path, reset, readout)
    assert figures["correlated_uv"] == pytest.approx(without["correlated_uv"], rel=1e-6)
    added = (1e-3 * figures["total_mv"]) ** 2 - (1e-3 * without["total_mv"]) ** 2
    assert added == pytest.approx(noise.band_power(FREQUENCY, buffer ** 2, 1.0, 1e10), rel=1e-3)


def test_doubled_density_doubles_the_figure(tmp_path):
    reset = {AMPLIFIER: np.full_like(FREQUENCY, 10e-9), SWITCH: np.full_like(FREQUENCY, 2e-9), BUFFER: quiet()}
    readout = {AMPLIFIER: (1 + CP / CELL) * reset[AMPLIFIER], SWITCH: quiet(), BUFFER: np.full_like(FREQUENCY, 3e-9)}
    single = estimate(tmp_path, reset, readout)
    double = estimate(tmp_path, {name: 2 * value for name, value in reset.items()},
                      {name: 2 * value for name, value in readout.items()})
    assert double["reset_refl_uv"] == pytest.approx(2 * single["reset_refl_uv"], rel=1e-6)
    assert double["readout_uv"] == pytest.approx(2 * single["readout_uv"], rel=1e-6)


def test_leakage_rise_is_held_to_the_ratio_at_the_split(tmp_path):
    weight = CP / CELL
    amplifier = slow(2e-6, 100.0)
    rise = np.sqrt(1 + (30.0 / FREQUENCY) ** 2)
    reset = {AMPLIFIER: amplifier, SWITCH: quiet(), BUFFER: quiet()}
    readout = {AMPLIFIER: (1 + weight) * amplifier * rise, SWITCH: quiet(), BUFFER: quiet()}
    held = estimate(tmp_path, reset, readout)
    clean = estimate(tmp_path, reset, {**readout, AMPLIFIER: (1 + weight) * amplifier})
    assert held["readout_uv"] == pytest.approx(clean["readout_uv"], rel=1e-3)
    assert held["total_mv"] == pytest.approx(clean["total_mv"], rel=1e-3)
    assert held["leakage_uv"] > 0.5 * held["readout_uv"]


def test_leakage_reaching_the_split_fails(tmp_path):
    amplifier = slow(2e-6, 100.0)
    rise = np.sqrt(1 + (30e3 / FREQUENCY) ** 2)
    reset = {AMPLIFIER: amplifier, SWITCH: quiet(), BUFFER: quiet()}
    readout = {AMPLIFIER: (1 + CP / CELL) * amplifier * rise, SWITCH: quiet(), BUFFER: quiet()}
    with pytest.raises(MeasureError, match="leakage reaches the split"):
        estimate(tmp_path, reset, readout)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.read_spectra(tmp_path / "noise_reset.txt")
    with pytest.raises(MeasureError, match="missing"):
        noise.read_capacitance(tmp_path / "noise_capacitance.txt")


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectra(tmp_path / "reset.txt", {AMPLIFIER: np.full_like(FREQUENCY, 1e-9)})
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]))
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_spectra(path)
    path.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]))
    with pytest.raises(MeasureError, match="columns"):
        noise.read_spectra(path)
    path.write_text("\n".join([lines[0], lines[3], lines[2]] + lines[4:]))
    with pytest.raises(MeasureError, match="frequency runs backwards"):
        noise.read_spectra(path)


def test_generators_must_add_up():
    density = np.full(3, 1e-9)
    spectra = {"onoise_spectrum": 2 * density, AMPLIFIER: density, BUFFER: density}
    with pytest.raises(MeasureError, match="add up"):
        noise.generators(spectra)


def test_device_totals_are_not_counted_twice():
    density = np.full(3, 1e-9)
    spectra = {"onoise_spectrum": np.sqrt(2) * density,
               "onoise.m.xch.x1.msky130_fd_pr__nfet_01v8": np.sqrt(2) * density,
               "onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.id": density,
               "onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.1overf": density,
               "onoise_r.xanalog.xbuf.xrz.x0.rbody": 0 * density,
               "onoise_r.xanalog.xbuf.xrz.x0.rbody_thermal": 0 * density}
    own = noise.generators(spectra)
    assert sorted(own) == ["onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.1overf",
                           "onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.id",
                           "onoise_r.xanalog.xbuf.xrz.x0.rbody_thermal"]
    assert noise.in_channel("onoise.m.xch.x1.msky130_fd_pr__nfet_01v8.id")
    assert not noise.in_channel("onoise_r.xanalog.xbuf.xrz.x0.rbody_thermal")


def test_capacitance_out_of_reason_fails(tmp_path):
    with pytest.raises(MeasureError, match="out of reason"):
        noise.read_capacitance(write_capacitance(tmp_path / "capacitance.txt", cell=200.0))
