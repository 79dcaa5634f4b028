import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError, crossings
from toucan.post import duty
from toucan.waveform import WaveformError, read_raw


def run_dir_with(tmp_path, cases, name):
    shutil.copy(cases / name, tmp_path / "duty.raw")
    return tmp_path


# known answer from an ngspice case

def test_known_answer(tmp_path, cases):
    # 0.8 ns high in each 2.5 ns period at half supply; swapped edges would give 68%
    figures = duty.main(run_dir_with(tmp_path, cases, "duty_doubled.ngraw"))
    assert figures == {"duty_pct": pytest.approx(32.0, abs=0.05)}


def test_spine_at_reference_rate_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="reference cycles"):
        duty.main(run_dir_with(tmp_path, cases, "duty_undoubled.ngraw"))


def test_line_off_one_period_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="did not converge"):
        duty.main(run_dir_with(tmp_path, cases, "duty_line_short.ngraw"))


def test_line_on_harmonic_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="2.00 periods, not one"):
        duty.main(run_dir_with(tmp_path, cases, "duty_line_harmonic.ngraw"))


@pytest.mark.parametrize("name", ["duty_drift_up.ngraw", "duty_drift_down.ngraw"])
def test_unsettled_duty_refused(tmp_path, cases, name):
    with pytest.raises(MeasurementError, match="has not settled"):
        duty.main(run_dir_with(tmp_path, cases, name))


def test_cycle_duties_known_answer(tmp_path, cases):
    # 2 ps more high time every 2.5 ns period moves the duty by 0.16 points a reference cycle
    waves = read_raw(run_dir_with(tmp_path, cases, "duty_drift_up.ngraw") / "duty.raw", ["v(spine)"])
    time, spine = waves["v(spine)"]
    rises = crossings(time, spine, 0.9, "rise")[-9:]
    steps = np.diff(duty.cycle_duties(time, spine, 0.9, rises))
    assert steps == pytest.approx([0.16] * 3, abs=2e-3)


def test_line_timing_known_answer(tmp_path, cases):
    # 0.15 ns early in a 5 ns period is 3%, and the first edge 0.97 periods through
    waves = read_raw(run_dir_with(tmp_path, cases, "duty_line_short.ngraw") / "duty.raw",
                     ["v(tap0)", "v(tap8)"])
    time, tap0 = waves["v(tap0)"]
    alignment, first = duty.line_period_error(time, tap0, waves["v(tap8)"][1], 0.9, 50e-9, 100e-9)
    assert alignment == pytest.approx(0.03, abs=1e-3)
    assert first == pytest.approx(0.97, abs=1e-3)


# missing and garbled input

def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        duty.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        duty.main(run_dir_with(tmp_path, cases, "duty_truncated.ngraw"))


def test_dispatcher_exits_non_zero_on_missing_waveform(tmp_path, capsys):
    from toucan.post.__main__ import main

    assert main(["duty", str(tmp_path)]) == 1
    assert "duty.raw" in capsys.readouterr().err
