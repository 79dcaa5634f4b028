import math
from pathlib import Path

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
