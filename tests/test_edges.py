import numpy as np
import pytest

from toucan.edges import (
    MeasurementError,
    alternation,
    average_power,
    alternating_decay,
    crossings,
    decay_bandwidth,
    decay_rate,
    duty_cycle,
    held_cycles,
    periods,
    phase_errors,
    worst,
)

EDGE = 100e-12


def clock(rises, highs, stop, low=0.0, high=1.8, step=5e-12):
    """Clock with 100 ps ramps, rising at each of rises for the matching high time.

    Both high times and ramps are measured between the ramp midpoints.
    """
    corners_t, corners_v = [0.0], [low]
    for rise, width in zip(rises, highs):
        for time, value in ((rise - EDGE / 2, low), (rise + EDGE / 2, high)):
            corners_t.append(time)
            corners_v.append(value)
        fall = rise + width
        for time, value in ((fall - EDGE / 2, high), (fall + EDGE / 2, low)):
            corners_t.append(time)
            corners_v.append(value)
    corners_t.append(stop)
    corners_v.append(low)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t, corners_v)


# crossings

def test_crossings_rise_and_fall():
    rises = 1e-9 + 5e-9 * np.arange(4)
    t, v = clock(rises, [2e-9] * 4, 22e-9)
    assert crossings(t, v, 0.9, "rise") == pytest.approx(rises, rel=1e-9)
    assert crossings(t, v, 0.9, "fall") == pytest.approx(rises + 2e-9, rel=1e-9)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([1.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([3.75])


def test_crossings_ignore_ringing():
    t = np.arange(8.0)
    v = np.array([0.0, 1.0, 0.88, 1.0, 0.89, 1.8, 1.8, 0.0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([0.9])
    assert crossings(t, v, 0.9, "rise", hysteresis=0.0) == pytest.approx([0.9, 2.0 + 1 / 6, 4.0 + 0.01 / 0.91])


def test_crossings_need_the_other_side_first():
    t = np.arange(5.0)
    v = np.array([0.88, 1.8, 0.0, 1.8, 1.8])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([2.5])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([1.5])


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# periods and alternation

def test_periods():
    assert periods([1.0, 3.0, 6.0, 10.0]) == pytest.approx([2.0, 3.0, 4.0])


@pytest.mark.parametrize(
    "steps",
    [[2.5e-9, 2.4e-9, 2.5e-9, 2.56e-9], [2.56e-9, 2.5e-9, 2.4e-9, 2.5e-9]],
)
def test_alternation_picks_largest_difference(steps):
    edges = np.concatenate(([0.0], np.cumsum(steps)))
    assert alternation(edges) == pytest.approx(100e-12, rel=1e-6)


def test_alternation_of_doubled_clock():
    # odd periods 2.48 ns, even 2.52 ns
    edges = np.cumsum([0.0] + [2.48e-9, 2.52e-9] * 50)
    assert alternation(edges) == pytest.approx(40e-12, rel=1e-6)


def test_alternation_needs_three_edges():
    with pytest.raises(MeasurementError):
        alternation([0.0, 1.0])


# duty cycle

def test_duty_cycle_known():
    rises = 1e-9 + 5e-9 * np.arange(6)
    t, v = clock(rises, [2e-9] * 6, 32e-9)
    assert duty_cycle(t, v, 0.9) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_of_inverted_clock():
    rises = 1e-9 + 5e-9 * np.arange(6)
    t, v = clock(rises, [2e-9] * 6, 32e-9)
    assert duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(60.0, abs=1e-6)


def test_duty_cycle_averages_both_doubled_periods():
    # 2.4 ns periods high 1.3 ns, 2.6 ns periods high 1.2 ns
    rises = np.cumsum([1e-9] + [2.4e-9, 2.6e-9] * 5)
    highs = [1.3e-9, 1.2e-9] * 5 + [1.3e-9]
    t, v = clock(rises, highs, 28e-9)
    assert duty_cycle(t, v, 0.9, start=0.5e-9, stop=27e-9) == pytest.approx(50.0, abs=1e-6)

    # an odd count of periods weights one of them twice
    odd = (1.3 + 1.2 + 1.3) / (2.4 + 2.6 + 2.4) * 100
    assert duty_cycle(t, v, 0.9, start=0.5e-9, stop=8.5e-9) == pytest.approx(odd, abs=1e-6)


def test_duty_cycle_window():
    rises = 1e-9 + 5e-9 * np.arange(8)
    highs = [1.5e-9] * 4 + [2.5e-9] * 4
    t, v = clock(rises, highs, 42e-9)
    assert duty_cycle(t, v, 0.9, start=20e-9, stop=42e-9) == pytest.approx(50.0, abs=1e-6)
    assert duty_cycle(t, v, 0.9, start=0.0, stop=17e-9) == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_needs_two_periods():
    rises = 1e-9 + 5e-9 * np.arange(6)
    t, v = clock(rises, [2e-9] * 6, 32e-9)
    with pytest.raises(MeasurementError):
        duty_cycle(t, v, 0.9, start=0.0, stop=7e-9)


def test_duty_cycle_refuses_runt_pulse():
    # the runt at t = 3 to 4 rises past 0.9 V but never above 0.95 V
    t = np.arange(10.0)
    v = np.array([0.0, 1.8, 0.0, 0.92, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8])
    with pytest.raises(MeasurementError, match="no falling edge"):
        duty_cycle(t, v, 0.9)


# phase errors

REFERENCE = 5e-9 * np.arange(1, 11)


def test_phase_errors_late_feedback():
    times, errors = phase_errors(REFERENCE, REFERENCE + 30e-12)
    assert times == pytest.approx(REFERENCE)
    assert errors == pytest.approx(np.full(10, 30e-12), rel=1e-6)


def test_phase_errors_early_feedback():
    times, errors = phase_errors(REFERENCE, REFERENCE - 30e-12)
    assert errors == pytest.approx(np.full(10, -30e-12), rel=1e-6)


def test_phase_errors_pick_nearest():
    # each reference edge sits 1 ns after one feedback edge and 4 ns before the next
    feedback = np.concatenate(([4e-9], REFERENCE + 4e-9))
    times, errors = phase_errors(REFERENCE, feedback)
    assert errors == pytest.approx(np.full(10, -1e-9), rel=1e-6)


def test_phase_errors_skip_unpaired_reference_edge():
    feedback = np.delete(REFERENCE + 30e-12, 4)
    feedback = np.concatenate((feedback[:4], [REFERENCE[4] + 2.6e-9], feedback[4:]))
    times, errors = phase_errors(REFERENCE, feedback)
    assert times == pytest.approx(np.delete(REFERENCE, 4))
    assert errors == pytest.approx(np.full(9, 30e-12), rel=1e-6)


def test_phase_errors_without_pairs_fail():
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, [100e-9])
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, [])


# held cycles

def test_held_cycles_count_trailing():
    errors = [100e-12, 10e-12, -60e-12, 20e-12, -30e-12, 40e-12]
    assert held_cycles(errors, 50e-12) == 3
    assert held_cycles(errors, 70e-12) == 5
    assert held_cycles(errors, 200e-12) == 6


@pytest.mark.parametrize("errors, held", [([10e-12, -80e-12], 0), ([-80e-12, 10e-12], 1)])
def test_held_cycles_both_orders(errors, held):
    assert held_cycles(errors, 50e-12) == held


def test_held_cycles_stop_at_nan():
    assert held_cycles([0.0, np.nan, 0.0], 1.0) == 1


# decay rate

RATE = 2 * np.pi * 4e6


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_rate_known(sign):
    times = 5e-9 * np.arange(200)
    errors = 2e-12 + sign * 50e-12 * np.exp(-RATE * times)
    assert decay_rate(times, errors) == pytest.approx(RATE, rel=1e-3)
    assert decay_rate(times, errors, final=2e-12) == pytest.approx(RATE, rel=1e-6)


def test_decay_rate_skips_first_cycle():
    # first point off the exponential, as after a period step
    times = 5e-9 * np.arange(100)
    errors = 50e-12 * np.exp(-RATE * times)
    errors[0] = 80e-12
    assert decay_rate(times, errors, final=0.0) == pytest.approx(RATE, rel=1e-6)


def test_decay_rate_growing_error_fails():
    times = 5e-9 * np.arange(50)
    errors = 50e-12 * (1 - 0.5 * np.exp(-RATE * times))
    with pytest.raises(MeasurementError):
        decay_rate(times, errors, final=0.0)


def test_decay_rate_rising_tail_fails():
    times = 5e-9 * np.arange(50)
    errors = 20e-12 * np.exp(RATE * times / 100)
    errors[0] = 100e-12
    with pytest.raises(MeasurementError, match="does not decay"):
        decay_rate(times, errors, final=0.0)


def test_decay_rate_too_fast_fails():
    times = 5e-9 * np.arange(50)
    errors = 50e-12 * np.exp(-1e10 * times)
    with pytest.raises(MeasurementError):
        decay_rate(times, errors)


# decay with an alternating term

CYCLE = 5.05e-9
RATIO = 0.88
BANDWIDTH = -np.log(RATIO) / CYCLE / (2 * np.pi)


def dithered_decay(dither, noise=0.0, cycles=50):
    n = np.arange(cycles)
    errors = 3e-12 - 50e-12 * RATIO ** n + dither * (-1.0) ** n
    # a deterministic ripple away from both zero frequency and the alternation
    errors += noise * np.sin(1.3 * n + 0.4)
    return 1e-6 + CYCLE * n, errors


@pytest.mark.parametrize("dither", [5e-12, -5e-12, 0.0])
def test_decay_bandwidth_known(dither):
    bandwidth, fit = decay_bandwidth(*dithered_decay(dither))
    assert bandwidth == pytest.approx(BANDWIDTH, rel=1e-5)
    assert bandwidth == pytest.approx(4.0e6, rel=0.02)
    assert fit.ratio == pytest.approx(RATIO, rel=1e-6)
    assert fit.amplitude == pytest.approx(-50e-12, rel=1e-4)
    assert fit.alternation == pytest.approx(dither, abs=1e-16)
    assert fit.final == pytest.approx(3e-12, rel=1e-4)
    assert fit.residual_rms < 1e-16


@pytest.mark.parametrize("dither", [5e-12, -5e-12, 0.0])
def test_decay_bandwidth_with_small_noise(dither):
    bandwidth, fit = decay_bandwidth(*dithered_decay(dither, noise=1e-12))
    assert bandwidth == pytest.approx(BANDWIDTH, rel=0.02)
    assert fit.alternation == pytest.approx(dither, abs=0.1e-12)
    assert fit.residual_rms == pytest.approx(1e-12 / np.sqrt(2), rel=0.1)


def test_decay_bandwidth_follows_the_cycle_times():
    times, errors = dithered_decay(5e-12)
    assert decay_bandwidth(2 * times, errors)[0] == pytest.approx(BANDWIDTH / 2, rel=1e-5)


def test_alternating_decay_counts_cycles_from_first():
    _, errors = dithered_decay(5e-12)
    fit = alternating_decay(errors[1:], first=1)
    assert fit.ratio == pytest.approx(RATIO, rel=1e-6)
    assert fit.amplitude == pytest.approx(-50e-12, rel=1e-4)
    assert fit.alternation == pytest.approx(5e-12, abs=1e-16)
    assert fit.alternating(3) == pytest.approx([5e-12, -5e-12, 5e-12])


def test_decay_too_short_fails():
    with pytest.raises(MeasurementError, match="at least 10 cycles"):
        decay_bandwidth(*dithered_decay(5e-12, cycles=8))


@pytest.mark.parametrize("ratio", [1.02, 0.995, 0.1])
def test_decay_ratio_at_the_edge_fails(ratio):
    n = np.arange(50)
    with pytest.raises(MeasurementError, match="edge of its range"):
        decay_bandwidth(CYCLE * n, 50e-12 * ratio ** n)


def test_deviation_that_does_not_decay_fails():
    n = np.arange(50)
    with pytest.raises(MeasurementError, match="constant"):
        alternating_decay(np.full(50, 3e-12))
    with pytest.raises(MeasurementError, match="does not decay"):
        alternating_decay(3e-12 + 5e-12 * (-1.0) ** n)
    with pytest.raises(MeasurementError):
        alternating_decay(1e-12 * np.sin(1.3 * n + 0.4))


def test_decay_garbled_input_fails():
    times, errors = dithered_decay(5e-12)
    broken = errors.copy()
    broken[20] = np.nan
    with pytest.raises(MeasurementError):
        decay_bandwidth(times, broken)
    broken = times.copy()
    broken[20] = np.inf
    with pytest.raises(MeasurementError):
        decay_bandwidth(broken, errors)
    with pytest.raises(MeasurementError):
        decay_bandwidth(times[:-1], errors)
    with pytest.raises(MeasurementError):
        decay_bandwidth(times[::-1], errors)
    with pytest.raises(MeasurementError):
        alternating_decay(errors.reshape(5, 10))


# power

def test_average_power_of_delivering_supply():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert average_power(t, current, 1.8, 0.0, 4e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(t, current, 1.8, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-9)
    assert average_power(t, -current, 1.8, 6e-9, 10e-9) == pytest.approx(-5.4e-3, rel=1e-9)


def test_average_power_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, -2.0, -2.0])
    assert average_power(t, current, 2.0, 0.5, 1.5) == pytest.approx(3.5)


def test_average_power_with_supply_waveform():
    t = np.linspace(0.0, 1e-6, 1001)
    vdd = 1.8 + 0.01 * np.sin(2 * np.pi * 20e6 * t)
    current = -1e-3 * vdd / 1.8
    expected = 1e-3 / 1.8 * np.mean(vdd[:-1] ** 2 + vdd[1:] ** 2) / 2
    assert average_power(t, current, vdd, 0.0, 1e-6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (6e-9, 5e-9)])
def test_average_power_window_outside_data_fails(start, stop):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        average_power(t, np.full(11, -1e-3), 1.8, start, stop)


# worst-case picks

@pytest.mark.parametrize("values", [[48.7, 51.2, 49.9], [49.9, 51.2, 48.7], [51.2, 48.7, 49.9]])
def test_worst_both_ways(values):
    assert worst(values, "max") == 51.2
    assert worst(values, "min") == 48.7


def test_worst_defaults_to_max():
    assert worst([1.0, 3.0, 2.0]) == 3.0
    assert worst(np.array([3.0, 1.0])) == 3.0


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        worst([1.0, np.nan, 2.0])
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0], "largest")
