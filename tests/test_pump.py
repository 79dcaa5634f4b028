import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import pump
from toucan.waveform import WaveformError

PERIOD = 5e-9


def run_dir_with(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "pump.raw")
    return tmp_path


def edges(errors, start=2e-9):
    reference = start + PERIOD * np.arange(len(errors) + 1)
    feedback = reference[:-1] + np.asarray(errors)
    return reference, feedback


# known answers from ngspice cases

def test_late_feedback_known_answer(tmp_path, cases):
    figures = pump.main(run_dir_with(tmp_path, cases, "pump_late"))

    assert figures["offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["offset_signed_ps"] == pytest.approx(12.0, abs=0.05)
    assert abs(figures["drift_ps"]) < 0.05
    assert figures["control_v"] == pytest.approx(1.05, abs=1e-6)


def test_early_feedback_gives_negative_sign(tmp_path, cases):
    figures = pump.main(run_dir_with(tmp_path, cases, "pump_early"))

    assert figures["offset_ps"] == pytest.approx(7.0, abs=0.05)
    assert figures["offset_signed_ps"] == pytest.approx(-7.0, abs=0.05)


def test_drifting_case_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="drifts by 9.8 ps"):
        pump.main(run_dir_with(tmp_path, cases, "pump_drifting"))


# the settled window

def test_mean_taken_over_the_last_cycles_only():
    errors = np.concatenate((np.full(30, 200e-12), np.full(40, 5e-12)))
    error, drift = pump.settled_error(*edges(errors))
    assert error == pytest.approx(5e-12)
    assert drift == pytest.approx(0.0, abs=1e-15)


def test_alternating_error_is_settled():
    errors = 5e-12 + 2e-12 * (-1.0) ** np.arange(60)
    error, drift = pump.settled_error(*edges(errors))
    assert error == pytest.approx(5e-12, abs=0.2e-12)
    assert abs(drift) < 0.5e-12


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_drift_refused_in_either_direction(direction):
    errors = 5e-12 + direction * 0.1e-12 * np.arange(60)
    with pytest.raises(MeasurementError, match="not settled"):
        pump.settled_error(*edges(errors))


def test_drift_under_the_limit_passes():
    errors = 5e-12 + 0.05e-12 * np.arange(60)
    error, drift = pump.settled_error(*edges(errors))
    assert drift == pytest.approx(0.05e-12 * 39, rel=1e-6)
    assert error == pytest.approx(5e-12 + 0.05e-12 * (20 + 39 / 2), rel=1e-6)


def test_too_few_cycles_refused():
    with pytest.raises(MeasurementError, match="at least 41"):
        pump.settled_error(*edges(np.full(30, 5e-12)))


def test_unpaired_tap8_edges_refused():
    errors = np.full(60, 5e-12)
    errors[-5] = 2.6e-9
    with pytest.raises(MeasurementError, match="39 of the last 40"):
        pump.settled_error(*edges(errors))


# refused inputs

def test_missing_file_refused(tmp_path):
    with pytest.raises(WaveformError, match="pump.raw"):
        pump.main(tmp_path)


def test_garbled_file_refused(tmp_path, cases):
    with pytest.raises(WaveformError, match="pump.raw"):
        pump.main(run_dir_with(tmp_path, cases, "pump_truncated"))


def test_missing_trace_refused(tmp_path, cases):
    shutil.copy(cases / "rc_binary.ngraw", tmp_path / "pump.raw")
    with pytest.raises(WaveformError, match="pump.raw"):
        pump.main(tmp_path)


def test_flat_tap0_refused(tmp_path, edited_raw):
    def flatten(header, data):
        header = header.replace("\tv(in)\tvoltage", "\tv(tap8)\tvoltage")
        header = header.replace("\ti(vdd)\tcurrent", "\tv(control)\tvoltage")
        data[:, 1] = 0.3
        return header, data

    shutil.copy(edited_raw(flatten), tmp_path / "pump.raw")
    with pytest.raises(MeasurementError, match="tap 0 swings only"):
        pump.main(tmp_path)


def test_dispatcher_exits_non_zero_on_missing_file(tmp_path):
    from toucan.post.__main__ import main

    assert main(["pump", str(tmp_path)]) != 0


def test_dispatcher_exits_non_zero_on_drift(tmp_path, cases):
    from toucan.post.__main__ import main

    assert main(["pump", str(run_dir_with(tmp_path, cases, "pump_drifting"))]) != 0
