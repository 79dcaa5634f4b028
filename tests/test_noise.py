import math
from pathlib import Path

import numpy as np
import pytest

from toucan import noise

CASES = Path(__file__).parent / "cases"


def test_flat_density_through_high_pass():
    frequency, density = noise.read_spectrum(CASES / "noise_flat.txt")
    sensitivity, bandwidth = 2e-3, 5e6
    low, high = noise.BAND_LOW, noise.BAND_HIGH
    by_hand = 1e-22 * sensitivity ** 2 * ((high - low) - bandwidth * (
        math.atan(high / bandwidth) - math.atan(low / bandwidth)))
    got = noise.jitter_variance(frequency, density, sensitivity, bandwidth, "line")
    assert got == pytest.approx(by_hand, rel=1e-3)
    pumped = noise.jitter_variance(frequency, density, sensitivity, bandwidth, "pump")
    assert pumped == pytest.approx(1e-22 * sensitivity ** 2 * bandwidth * (
        math.atan(high / bandwidth) - math.atan(low / bandwidth)), rel=1e-3)


def test_budget_rms_and_shares():
    frequency, density = noise.read_spectrum(CASES / "noise_flat.txt")
    rms, shares = noise.budget({"a": (frequency, density, 1e-3, "flat"),
                                "b": (frequency, density, 2e-3, "flat")}, 5e6)
    span = noise.BAND_HIGH - noise.BAND_LOW
    assert rms == pytest.approx(math.sqrt(1e-22 * 5e-6 * span) * 1e12, rel=1e-3)
    assert shares["b"] == pytest.approx(0.8, rel=1e-3)


def test_worst_in_both_orders():
    assert noise.worst({"tt": 3.0, "slow": 7.5}) == ("slow", 7.5)
    assert noise.worst({"slow": 7.5, "tt": 3.0}) == ("slow", 7.5)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_missing.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_edge_shifts_sign_and_targets():
    baseline = np.arange(10) * 2.5e-9
    kicked = baseline.copy()
    kicked[6] += 3e-12
    kicked[8] -= 1e-12
    shifts = noise.edge_shifts(baseline, kicked, [6, 8], quiet_until=10e-9)
    assert shifts == pytest.approx([3e-12, -1e-12], abs=1e-18)
    # the baseline comes first: swapped runs give the opposite sign
    assert noise.edge_shifts(kicked, baseline, [6], 10e-9)[0] == pytest.approx(-3e-12)


@pytest.mark.parametrize("change", ["count", "early", "nan", "target"])
def test_edge_shifts_reject_bad_runs(change):
    baseline = np.arange(10) * 2.5e-9
    kicked = baseline.copy()
    targets = [6]
    if change == "count":
        kicked = kicked[:-1]
    elif change == "early":
        kicked[1] += 1e-12
    elif change == "nan":
        kicked[7] = np.nan
    else:
        targets = [10]
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(baseline, kicked, targets, quiet_until=10e-9)


def test_impulse_response_sorted_per_coulomb():
    offsets, response = noise.impulse_response([2e-10, 0.0, 1e-10], [4e-12, 0.0, 2e-12], 1e-16)
    assert list(offsets) == [0.0, 1e-10, 2e-10]
    assert response == pytest.approx([0.0, 2e4, 4e4])


@pytest.mark.parametrize("offsets, shifts, charge", [
    ([0.0, 1e-10], [1e-12, 1e-12], 1e-16),
    ([0.0, 1e-10, 1e-10], [1e-12, 1e-12, 1e-12], 1e-16),
    ([0.0, 1e-10, 2e-10], [1e-12, np.nan, 1e-12], 1e-16),
    ([0.0, 1e-10, 2e-10], [1e-12, 1e-12, 1e-12], 0.0),
])
def test_impulse_response_rejects_bad_kicks(offsets, shifts, charge):
    with pytest.raises(noise.NoiseError):
        noise.impulse_response(offsets, shifts, charge)


def test_response_moments_of_a_triangle():
    area, energy = noise.response_moments([0.0, 1.0, 2.0], [0.0, 3.0, 0.0])
    assert area == pytest.approx(3.0)
    assert energy == pytest.approx(6.0)


def rectangle(height, width):
    offsets = np.array([-1e-12, 0.0, width, width + 1e-12])
    return offsets, np.array([0.0, height, height, 0.0])


def test_folded_white_noise_keeps_its_variance():
    # white current noise through a rectangular window: each edge's variance is S/2 * h^2 * W
    rate, height, width, white = 200e6, 2e4, 0.5e-9, 1e-22
    frequency = np.logspace(2, 11, 181)
    density = np.full_like(frequency, white)
    grid = np.linspace(1.0, rate / 2, 4001)
    folded = noise.folded_density(frequency, density, *rectangle(height, width), rate, grid)
    total = np.trapezoid(folded, grid)
    assert total == pytest.approx(white / 2 * height ** 2 * width, rel=0.02)
    # far below the rate the aliases add up to a flat floor of S * h^2 * W / (rate / 2)
    assert folded[0] == pytest.approx(white * height ** 2 * width / (rate / 2), rel=0.05)


def test_folded_slow_noise_sees_the_window_area():
    # noise only below a tenth of the rate passes with the window's area, no alias
    rate, height, width = 200e6, 2e4, 0.5e-9
    frequency = np.logspace(2, 11, 181)
    density = np.where(frequency < rate / 10, 1e-20, 1e-60)
    grid = np.logspace(3, 6, 7)
    folded = noise.folded_density(frequency, density, *rectangle(height, width), rate, grid)
    assert folded == pytest.approx(1e-20 * (height * width) ** 2, rel=0.01)


def test_folded_density_rejects_a_grid_past_half_the_rate():
    with pytest.raises(noise.NoiseError):
        noise.folded_density([1.0, 1e9], [1.0, 1.0], *rectangle(1.0, 1e-9), 200e6,
                             [1e3, 150e6])


def test_spectra_table_round_trip(tmp_path):
    path = tmp_path / "spectra.txt"
    grid = np.logspace(3, 8, 6)
    noise.write_spectra(path, grid, {"a": grid * 0 + 1e-30, "b": grid * 1e-36},
                        {"a": "line", "b": "pump"})
    frequency, columns, kinds = noise.read_spectra(path)
    assert frequency == pytest.approx(grid, rel=1e-6)
    assert columns["b"] == pytest.approx(grid * 1e-36, rel=1e-6)
    assert kinds == {"a": "line", "b": "pump"}


@pytest.mark.parametrize("name", ["spectra_garbled.txt", "spectra_no_header.txt",
                                  "spectra_missing.txt"])
def test_bad_spectra_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / name)
