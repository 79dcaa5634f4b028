import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import clockselect
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "clockselect.raw")
    return tmp_path


def test_known_switches(tmp_path, cases):
    # switches of 5.4, 16.07 and 9.082 ns, edges 200 ps rising and 212 ps falling
    figures = clockselect.main(run_folder(tmp_path, cases, "clockselect_known"))
    assert figures["runt_pulses"] == 0
    assert figures["switch_ns"] == pytest.approx(16.07, abs=0.005)
    assert figures["edge_skew_ps"] == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("name, switch", [("clockselect_slow_first", 20.4), ("clockselect_slow_last", 19.082)])
def test_longest_switch_in_either_order(tmp_path, cases, name, switch):
    figures = clockselect.main(run_folder(tmp_path, cases, name))
    assert figures["switch_ns"] == pytest.approx(switch, abs=0.005)


def test_planted_high_runt_found(tmp_path, cases):
    figures = clockselect.main(run_folder(tmp_path, cases, "clockselect_runt_high"))
    assert figures["runt_pulses"] == 1


def test_planted_notch_found(tmp_path, cases):
    # a 0.3 ns low phase splits a high phase into 0.4 and 0.562 ns
    figures = clockselect.main(run_folder(tmp_path, cases, "clockselect_runt_notch"))
    assert figures["runt_pulses"] == 3


def test_runt_limit_is_a_share_of_the_faster_period():
    rises = np.array([0.0, 2.5e-9, 5.0e-9])
    falls = np.array([1.2e-9, 3.6e-9, 6.2e-9])
    # phases of 1.2, 1.3, 1.1, 1.4 and 1.2 ns against 1.125 ns
    assert clockselect.runts(rises, falls, 0.45 * 2.5e-9) == 1
    assert clockselect.runts(rises, falls, 0.45 * 5e-9) == 5


def test_two_rises_in_a_row_refused():
    with pytest.raises(MeasurementError, match="two rise edges"):
        clockselect.phases(np.array([0.0, 1e-9]), np.array([2e-9]))


def test_clock_that_never_arrives_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="never follows the dll clock"):
        clockselect.main(run_folder(tmp_path, cases, "clockselect_stuck"))


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        clockselect.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        clockselect.main(run_folder(tmp_path, cases, "clockselect_truncated"))
