import numpy as np
import pytest

from toucan import edges
from toucan.jitter import even_odd_jitter

PERIOD = 1 / 400e6


def modulated_edges(amplitude, alternation=0.0, count=800, ripple=20e6):
    times = [0.0]
    for index in range(count):
        period = PERIOD + (alternation if index % 2 else -alternation)
        period += amplitude * np.sin(2 * np.pi * ripple * times[-1])
        times.append(times[-1] + period)
    return np.array(times)


def test_sinusoidal_modulation_gives_twice_its_amplitude():
    result = even_odd_jitter(modulated_edges(10e-12))
    assert result["jitter_pp"] == pytest.approx(20e-12, rel=0.05)


def test_alternation_is_not_counted():
    plain = even_odd_jitter(modulated_edges(10e-12))
    alternating = even_odd_jitter(modulated_edges(10e-12, alternation=30e-12))
    assert alternating["jitter_pp"] == pytest.approx(plain["jitter_pp"], rel=0.05)


def test_doubled_amplitude_doubles_jitter():
    small = even_odd_jitter(modulated_edges(5e-12))["jitter_pp"]
    large = even_odd_jitter(modulated_edges(10e-12))["jitter_pp"]
    assert large / small == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("first, second", [(4e-12, 12e-12), (12e-12, 4e-12)])
def test_larger_of_even_and_odd_is_picked(first, second):
    period_list = np.full(40, PERIOD)
    period_list[0:20:2] += first * np.tile([1, -1], 5)
    period_list[1:20:2] += second * np.tile([1, -1], 5)
    times = np.concatenate(([0.0], np.cumsum(period_list)))
    result = even_odd_jitter(times)
    assert result["even_pp"] == pytest.approx(2 * first)
    assert result["odd_pp"] == pytest.approx(2 * second)
    assert result["jitter_pp"] == pytest.approx(2 * max(first, second))


@pytest.mark.parametrize("times", [[], [0.0, 1e-9, 2e-9], [0.0, np.nan] + [1e-9] * 20,
                                   list(np.arange(20) * -PERIOD)])
def test_missing_garbled_or_short_input_fails(times):
    with pytest.raises(edges.MeasurementError):
        even_odd_jitter(times)
