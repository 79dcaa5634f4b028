import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.loop import Schedule, measure

VDD = 1.8
PERIOD = 5e-9
LATENCY = 1e-9
RAMP = 10e-12


def square(t, rises, falls):
    points = sorted([(r - RAMP, 0.0) for r in rises] + [(r + RAMP, VDD) for r in rises]
                    + [(f - RAMP, VDD) for f in falls] + [(f + RAMP, 0.0) for f in falls])
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=values[-1])


def synthetic(schedule, error_before=10e-12, unlocked_cycles=30, spine_split=0.49,
              spine_high=0.25, rate=2 * np.pi * 4e6, current=-1e-3, tap4_share=0.5):
    stop = schedule.period_step_at + 60 * PERIOD
    tap0 = schedule.reference_edges(stop) + LATENCY
    errors = np.full(tap0.size, error_before)
    errors[:unlocked_cycles] = 300e-12
    after = tap0 > schedule.period_step_at + LATENCY
    errors[after] = -50e-12 * np.exp(-rate * (tap0[after] - tap0[after][0])) + error_before
    tap8 = tap0 + errors

    first = tap0[:-1] + 0.3e-9
    second = first + spine_split * np.diff(tap0)
    spine_rises = np.sort(np.concatenate([first, second]))
    spine_falls = spine_rises + spine_high * PERIOD

    t = np.arange(0.0, stop, 1e-12)
    half = PERIOD / 2
    tap4 = tap0 + tap4_share * PERIOD
    return (t, square(t, tap0, tap0 + half), square(t, tap4, tap4 + half),
            square(t, tap8, tap8 + half),
            square(t, spine_rises, spine_falls), np.full(t.size, current))


@pytest.fixture(scope="module")
def schedule():
    return Schedule(period=PERIOD, release=20e-9, phase_step_at=700e-9, period_step_at=1000e-9)


def test_reference_edges_take_both_steps(schedule):
    edges = schedule.reference_edges(1300e-9)
    steps = np.diff(edges)
    assert steps[(edges[:-1] > 720e-9) & (edges[:-1] < 980e-9)] == pytest.approx(PERIOD)
    assert steps[edges[:-1] > 1000e-9] == pytest.approx(1.01 * PERIOD)
    crossing = np.flatnonzero((edges[:-1] < 700e-9) & (edges[1:] >= 700e-9))[0]
    assert steps[crossing] == pytest.approx(PERIOD + 0.5e-9)


def test_known_answers(schedule):
    figures = measure(*synthetic(schedule), VDD, schedule)
    cycles_before = np.count_nonzero(schedule.reference_edges(700e-9) + LATENCY < 697.5e-9)
    assert figures["held_cycles"] == cycles_before - 30
    assert figures["phase_error_ps"] == pytest.approx(10, abs=0.1)
    assert figures["alternation_ps"] == pytest.approx(0.02 * PERIOD * 1e12, abs=1)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["bandwidth_mhz"] == pytest.approx(4, rel=0.05)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_phase_error_is_a_magnitude_of_either_sign(schedule):
    late = measure(*synthetic(schedule, error_before=20e-12), VDD, schedule)
    early = measure(*synthetic(schedule, error_before=-20e-12), VDD, schedule)
    assert late["phase_error_ps"] == pytest.approx(20, abs=0.1)
    assert early["phase_error_ps"] == pytest.approx(20, abs=0.1)


def test_duty_follows_high_time_not_low_time(schedule):
    figures = measure(*synthetic(schedule, spine_high=0.2), VDD, schedule)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.2)


def test_held_cycles_stop_at_a_late_excursion(schedule):
    t, tap0, tap4, tap8, spine, current = synthetic(schedule, unlocked_cycles=120)
    figures = measure(t, tap0, tap4, tap8, spine, current, VDD, schedule)
    assert figures["held_cycles"] < 100


def test_too_few_cycles_before_the_step_are_refused():
    short = Schedule(period=PERIOD, release=20e-9, phase_step_at=300e-9, period_step_at=600e-9)
    with pytest.raises(MeasurementError):
        measure(*synthetic(short), VDD, short)


def test_flat_spine_is_refused(schedule):
    t, tap0, tap4, tap8, spine, current = synthetic(schedule)
    with pytest.raises(MeasurementError):
        measure(t, tap0, tap4, tap8, np.zeros_like(spine), current, VDD, schedule)


def test_spine_at_the_reference_rate_is_refused(schedule):
    t, tap0, tap4, tap8, _, current = synthetic(schedule)
    rises = schedule.reference_edges(schedule.period_step_at + 60 * PERIOD) + LATENCY + 0.3e-9
    undoubled = square(t, rises, rises + 0.5 * PERIOD)
    with pytest.raises(MeasurementError, match="not doubled"):
        measure(t, tap0, tap4, tap8, undoubled, current, VDD, schedule)


def test_lock_at_two_periods_is_refused(schedule):
    with pytest.raises(MeasurementError, match="not locked at one period"):
        measure(*synthetic(schedule, tap4_share=0.98), VDD, schedule)
