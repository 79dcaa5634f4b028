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


def test_unsettled_duty_toward_half_refused(tmp_path, cases):
    # 32% and rising
    with pytest.raises(MeasurementError, match="has not settled"):
        duty.main(run_dir_with(tmp_path, cases, "duty_drift_up.ngraw"))


def test_unsettled_duty_away_from_half_given(tmp_path, cases, capsys):
    # 32% and falling, the measured periods 26 to 45 are each 2 ps shorter than the one before
    figures = duty.main(run_dir_with(tmp_path, cases, "duty_drift_down.ngraw"))
    high = 0.8e-9 - 2e-12 * np.arange(26, 46).mean()
    assert figures == {"duty_pct": pytest.approx(100 * high / 2.5e-9, abs=0.05)}
    assert "bound" in capsys.readouterr().err


# duty loop settling, waveforms built here: tap 0 at 200 MHz, tap 8 one period later, the spine
# at 2.5 ns with 100 ps edges and a high time that starts at a given duty and steps by a given
# number of points every doubled period

SPINE_PERIOD = 2.5e-9
SPINE_PERIODS = 47


def square(time, first, period, high):
    phase = np.mod(time - first, period)
    return np.where((time >= first) & (phase < high), 1.8, 0.0)


def drifting_run(start_pct, step_pct):
    time = np.arange(0, 120e-9, 5e-12)
    tap0 = square(time, 1e-9, 5e-9, 2.5e-9)
    tap8 = square(time, 6e-9, 5e-9, 2.5e-9)
    highs = SPINE_PERIOD * (start_pct + step_pct * np.arange(SPINE_PERIODS)) / 100
    rises = 1.3e-9 + SPINE_PERIOD * np.arange(SPINE_PERIODS)
    corners_time = [0.0]
    corners_level = [0.0]
    for rise, high in zip(rises, highs):
        corners_time += [rise - 50e-12, rise + 50e-12, rise + high - 50e-12, rise + high + 50e-12]
        corners_level += [0.0, 1.8, 1.8, 0.0]
    spine = np.interp(time, corners_time, corners_level)
    measured = float(np.mean(highs[-duty.MEASURED_PERIODS - 1:-1])) / SPINE_PERIOD * 100
    return (time, spine, tap0, tap8, 0.9), measured


def test_settled_inside_gives_figure(capsys):
    run, measured = drifting_run(50.6, 0.0)
    assert duty.measure(*run) == {"duty_pct": pytest.approx(50.6, abs=0.01)}
    assert measured == pytest.approx(50.6)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("start, step", [(53.0, 0.08), (47.0, -0.08)])
def test_moving_away_outside_gives_figure(capsys, start, step):
    run, measured = drifting_run(start, step)
    figure = duty.measure(*run)["duty_pct"]
    assert figure == pytest.approx(measured, abs=0.01)
    assert not duty.DUTY_LOW <= figure <= duty.DUTY_HIGH
    assert (figure > 50) == (start > 50)
    assert "not settled" in capsys.readouterr().err


@pytest.mark.parametrize("start, step", [(56.0, -0.08), (44.0, 0.08)])
def test_moving_toward_half_from_outside_refused(start, step):
    run, measured = drifting_run(start, step)
    assert not duty.DUTY_LOW <= measured <= duty.DUTY_HIGH
    with pytest.raises(MeasurementError, match="has not settled"):
        duty.measure(*run)


@pytest.mark.parametrize("start, step", [(49.5, 0.03), (50.5, -0.03), (49.5, -0.03), (50.5, 0.03)])
def test_moving_inside_refused(start, step):
    run, measured = drifting_run(start, step)
    assert duty.DUTY_LOW < measured < duty.DUTY_HIGH
    with pytest.raises(MeasurementError, match="has not settled"):
        duty.measure(*run)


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
