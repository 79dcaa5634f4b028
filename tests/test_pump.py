import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import pump
from toucan.waveform import WaveformError

# the cases cross zero current at 12 ps of error, 26 uA of pump current over 5 ns
ERRORS = (-60e-12, -20e-12, 20e-12, 60e-12)


@pytest.fixture
def run_dir(tmp_path, cases):
    for run in range(1, pump.RUNS + 1):
        shutil.copy(cases / f"pump_run{run}.ngraw", tmp_path / f"pump{run}.raw")
    return tmp_path


# known answer from ngspice cases

def test_main_known_answer(run_dir):
    figures = pump.main(run_dir)

    assert figures["offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["offset_signed_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["slope_ua_per_ns"] == pytest.approx(5.2, rel=1e-3)
    assert figures["pump_current_ua"] == pytest.approx(26.0, rel=1e-3)


def test_operating_point_reads_error_and_current(cases):
    error, current, period = pump.operating_point(cases / "pump_run4.ngraw")

    assert error == pytest.approx(60e-12, abs=0.05e-12)
    assert current == pytest.approx(26e-6 * (60e-12 - 12e-12) / 5e-9, rel=1e-3)
    assert period == pytest.approx(5e-9, rel=1e-6)


# the fit

def test_offset_below_zero_is_reported_as_magnitude():
    currents = [5.2e3 * (error + 12e-12) for error in ERRORS]
    zero, slope = pump.offset(ERRORS, currents)
    assert zero == pytest.approx(-12e-12)
    assert slope == pytest.approx(5.2e3)


def test_offset_independent_of_run_order():
    currents = [5.2e3 * (error - 7e-12) for error in ERRORS]
    forward = pump.offset(ERRORS, currents)
    backward = pump.offset(ERRORS[::-1], currents[::-1])
    assert forward == pytest.approx(backward)


def test_swapped_up_and_down_refused():
    currents = [-5.2e3 * (error - 12e-12) for error in ERRORS]
    with pytest.raises(MeasurementError, match="swapped"):
        pump.offset(ERRORS, currents)


def test_zero_far_outside_the_runs_refused():
    currents = [5.2e3 * (error - 500e-12) for error in ERRORS]
    with pytest.raises(MeasurementError, match="outside"):
        pump.offset(ERRORS, currents)


def test_runs_at_one_error_refused():
    with pytest.raises(MeasurementError, match="span"):
        pump.offset([10e-12, 10e-12], [1e-7, 2e-7])


# refused inputs

def test_missing_file_refused(run_dir):
    (run_dir / "pump3.raw").unlink()
    with pytest.raises(WaveformError, match="pump3.raw"):
        pump.main(run_dir)


def test_garbled_file_refused(run_dir, cases):
    shutil.copy(cases / "pump_truncated.ngraw", run_dir / "pump2.raw")
    with pytest.raises(WaveformError, match="pump2.raw"):
        pump.main(run_dir)


def test_missing_current_trace_refused(run_dir, cases):
    shutil.copy(cases / "rc_binary.ngraw", run_dir / "pump1.raw")
    with pytest.raises(WaveformError, match="pump1.raw"):
        pump.main(run_dir)


def test_dispatcher_exits_non_zero_on_missing_file(run_dir):
    from toucan.post.__main__ import main

    (run_dir / "pump4.raw").unlink()
    assert main(["pump", str(run_dir)]) != 0


def test_currents_are_finite(run_dir):
    figures = pump.main(run_dir)
    assert all(np.isfinite(value) for value in figures.values())
