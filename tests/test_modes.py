import numpy as np
import pytest

from toucan import modes
from toucan.edges import MeasurementError
from toucan.waveform import WaveformError

FASTER = 2.5e-9
SLOWER = 5e-9
RUNNING = [(12e-9, 98e-9, "times two"), (102e-9, 188e-9, "times one")]


def counted(cases, name, running=RUNNING):
    return modes.count_file(cases / f"{name}.ngraw", 1.8, FASTER, SLOWER, running)


def test_clean_change_counts_none(cases):
    assert counted(cases, "modes_clean") == []


def test_high_runt_found(cases):
    found = counted(cases, "modes_runt_high")
    assert [level for _, _, level in found] == [1]
    assert found[0][1] == pytest.approx(0.4e-9, abs=20e-12)


def test_low_runt_found(cases):
    found = counted(cases, "modes_runt_low")
    assert [level for _, _, level in found] == [0]
    assert found[0][1] == pytest.approx(0.6e-9, abs=20e-12)


def test_high_and_low_runts_both_counted(cases):
    found = counted(cases, "modes_two_runts")
    assert sorted(level for _, _, level in found) == [0, 1]


def test_half_period_is_not_a_runt_but_a_factor_of_two_is():
    # a 400 MHz clock judged against a 200 MHz one's period has every phase a runt
    t = np.linspace(0, 50e-9, 50001)
    v = 1.8 * ((t % FASTER) < FASTER / 2)
    times, kinds = modes.spine_edges(t, v, 1.8)
    assert modes.runts(times, kinds, modes.RUNT_FRACTION * FASTER) == []
    assert len(modes.runts(times, kinds, modes.RUNT_FRACTION * 2 * FASTER)) == len(times) - 1


def test_stuck_spine_fails(cases):
    with pytest.raises(MeasurementError, match="stuck in 'times one'"):
        counted(cases, "modes_stuck")


def test_stuck_outside_windows_is_allowed(cases):
    assert counted(cases, "modes_stuck", RUNNING[:1]) == []


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        modes.count_file(tmp_path / "none.ngraw", 1.8, FASTER, SLOWER, RUNNING)


def test_truncated_waveform_fails(cases):
    with pytest.raises(WaveformError):
        counted(cases, "modes_truncated")


def test_non_finite_spine_fails():
    t = np.linspace(0, 1e-9, 5)
    v = np.array([0, 1.8, np.nan, 0, 1.8])
    with pytest.raises(MeasurementError):
        modes.count(t, v, 1.8, FASTER, SLOWER, [])


def test_stuck_lists_only_the_silent_window(cases):
    trace = modes.read_raw(cases / "modes_stuck.ngraw", ["v(spine)"])["v(spine)"]
    times, _ = modes.spine_edges(trace[0], trace[1], 1.8)
    bound = modes.STUCK_PERIODS * SLOWER
    assert modes.stuck(times, RUNNING, bound) == ["times one"]
    assert modes.stuck(times, RUNNING[::-1], bound) == ["times one"]
    assert modes.stuck(times, RUNNING[:1], bound) == []


def test_stuck_rejects_an_empty_window():
    with pytest.raises(MeasurementError, match="empty"):
        modes.stuck(np.array([1e-9, 2e-9]), [(5e-9, 5e-9, "none")], 20e-9)


def test_held_edges_counts_edges_inside_held_windows(cases):
    trace = modes.read_raw(cases / "modes_clean.ngraw", ["v(spine)"])["v(spine)"]
    times, _ = modes.spine_edges(trace[0], trace[1], 1.8)
    # the spine toggles through both windows, one edge every 1.25 ns from 10 to 100 ns
    assert modes.held_edges(times, [(0.0, 9e-9, "before")]) == 0
    assert modes.held_edges(times, [(20e-9, 30e-9, "inside")]) == 8
    assert modes.held_edges(times, [(20e-9, 30e-9, "a"), (0.0, 9e-9, "b")]) == 8
    assert modes.held_edges(times, [(0.0, 9e-9, "b"), (20e-9, 30e-9, "a")]) == 8
    with pytest.raises(MeasurementError, match="empty"):
        modes.held_edges(times, [(30e-9, 20e-9, "reversed")])


def test_shortest_phase_picked_in_either_order():
    kinds = np.array([1, 0, 1, 0, 1, 0])
    # a 1.0 ns low phase, then a 0.8 ns low phase, among 1.25 ns high ones
    times = np.array([0.0, 1.25, 2.25, 3.5, 4.3, 5.55]) * 1e-9
    start, width, level = modes.shortest_phase(times, kinds)
    assert start == pytest.approx(3.5e-9) and width == pytest.approx(0.8e-9) and level == 0
    # a 0.8 ns high phase first, the 1.0 ns low phase later
    times = np.array([0.0, 0.8, 2.05, 3.3, 4.3, 5.55]) * 1e-9
    start, width, level = modes.shortest_phase(times, kinds)
    assert start == pytest.approx(0.0) and width == pytest.approx(0.8e-9) and level == 1
    with pytest.raises(MeasurementError):
        modes.shortest_phase(np.array([1e-9]), np.array([1]))
