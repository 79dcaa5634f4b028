import shutil

import pytest

from toucan.edges import MeasurementError
from toucan.post import window
from toucan.waveform import WaveformError


def run_dir_with(tmp_path, cases, low="window_sweep_low", high="window_sweep_high",
                 down="window_settle_down", up="window_settle_up"):
    for case, name in ((low, "sweep_low"), (high, "sweep_high"), (down, "settle_down"), (up, "settle_up")):
        shutil.copy(cases / f"{case}.ngraw", tmp_path / f"{name}.raw")
    return tmp_path


# known answers from ngspice cases

def test_trip_points_known_answer(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases))

    assert figures["low_threshold_rise_v"] == pytest.approx(0.26, abs=2e-4)
    assert figures["low_threshold_fall_v"] == pytest.approx(0.25, abs=2e-4)
    assert figures["high_threshold_rise_v"] == pytest.approx(0.70, abs=2e-4)
    assert figures["high_threshold_fall_v"] == pytest.approx(0.69, abs=2e-4)
    assert figures["low_hysteresis_mv"] == pytest.approx(10.0, abs=0.3)
    assert figures["high_hysteresis_mv"] == pytest.approx(10.0, abs=0.3)


def test_power_known_answer(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases))
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_preset_known_answer(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases))

    assert figures["preset_settle_down_ns"] == pytest.approx(29.69, abs=0.2)
    assert figures["preset_settle_up_ns"] == pytest.approx(49.73, abs=0.2)
    assert figures["preset_overdrive_v"] == pytest.approx(0.60, abs=1e-6)
    assert figures["preset_margin_mv"] == pytest.approx(90.0, abs=0.3)


# the worst settling time, picked in both orders

def test_slower_settling_is_picked(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases))
    assert figures["preset_settle_ns"] == pytest.approx(49.73, abs=0.2)


def test_slower_settling_is_picked_with_the_runs_swapped(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases, down="window_settle_up", up="window_settle_down"))
    assert figures["preset_settle_ns"] == pytest.approx(49.73, abs=0.2)
    assert figures["preset_settle_down_ns"] == pytest.approx(49.73, abs=0.2)


def test_preset_error_known_answer(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases, down="window_settle_down_slow",
                                       up="window_settle_up_slow"))

    assert figures["preset_error_down_mv"] == pytest.approx(316.48, abs=0.3)
    assert figures["preset_error_up_mv"] == pytest.approx(-376.10, abs=0.3)
    assert figures["preset_error_mv"] == pytest.approx(376.10, abs=0.3)


def test_preset_error_of_settled_runs_is_small(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases))
    assert figures["preset_error_mv"] == pytest.approx(0.0, abs=0.05)


# the larger preset error, picked in both orders

def test_larger_preset_error_is_picked_from_the_down_run(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases, down="window_settle_down_slow"))
    assert figures["preset_error_mv"] == pytest.approx(316.48, abs=0.3)


def test_larger_preset_error_is_picked_from_the_up_run(tmp_path, cases):
    figures = window.main(run_dir_with(tmp_path, cases, up="window_settle_up_slow"))
    assert figures["preset_error_mv"] == pytest.approx(376.10, abs=0.3)


# the flag in the wrong sweep gives a wrong sign, which the known answers catch

def test_sweeps_swapped_are_refused(tmp_path, cases):
    with pytest.raises(WaveformError, match="no trace v\\(below\\)"):
        window.main(run_dir_with(tmp_path, cases, low="window_sweep_high", high="window_sweep_low"))


# refused inputs

def test_flag_that_never_switches_is_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="swings only"):
        window.main(run_dir_with(tmp_path, cases, high="window_sweep_stuck"))


def test_chattering_flag_is_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="makes 2 rise edges"):
        window.main(run_dir_with(tmp_path, cases, high="window_sweep_chatter"))


def test_unsettled_control_is_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="has not settled"):
        window.main(run_dir_with(tmp_path, cases, down="window_settle_late"))


def test_truncated_sweep_is_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        window.main(run_dir_with(tmp_path, cases, high="window_sweep_truncated"))


def test_missing_run_is_refused(tmp_path, cases):
    run_dir = run_dir_with(tmp_path, cases)
    (run_dir / "settle_up.raw").unlink()
    with pytest.raises(WaveformError, match="not found"):
        window.main(run_dir)


def test_preset_that_never_rises_is_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="preset swings only"):
        window.main(run_dir_with(tmp_path, cases, up="window_settle_no_preset"))


def test_run_shorter_than_the_preset_is_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="ends before the preset has lasted"):
        window.main(run_dir_with(tmp_path, cases, down="window_settle_short"))
