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
