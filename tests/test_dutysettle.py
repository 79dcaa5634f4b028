import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import dutysettle
from toucan.waveform import WaveformError


@pytest.fixture
def short_window(monkeypatch):
    # the cases hold 16 reference periods a phase, not 256
    monkeypatch.setattr(dutysettle, "SETTLING_PERIODS", 16)


def run_dir_with(tmp_path, cases, name, reset="dutysettle_reset_near.ngraw"):
    shutil.copy(cases / name, tmp_path / "dutysettle.raw")
    shutil.copy(cases / reset, tmp_path / "dutysettle_reset.raw")
    return tmp_path


# known answers from an ngspice case

def test_known_answer(tmp_path, cases, short_window):
    # duty_enable rose at 20.05 ns, and the last window of 16 periods outside 51.5% holds three
    # 60% periods (51.875%), so the first one inside starts at 45.35 ns and ends at 85.35 ns; in
    # the later phases every window is inside, so the first one after 130.05 ns ends at
    # 170.35 ns and the first after 240.05 ns at 280.35 ns
    figures = dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_known.ngraw"))
    assert figures == {
        "preset_from_supply_v": pytest.approx(0.955, abs=1e-4),
        "preset_from_ground_v": pytest.approx(0.95, abs=1e-4),
        "settle_from_preset_ns": pytest.approx(65.3, abs=0.01),
        "settle_240_to_160_ns": pytest.approx(40.3, abs=0.01),
        "settle_160_to_240_ns": pytest.approx(40.3, abs=0.01),
        "duty_from_preset_pct": pytest.approx(50.0, abs=0.01),
        "duty_240_to_160_pct": pytest.approx(50.0, abs=0.01),
        "duty_160_to_240_pct": pytest.approx(50.0, abs=0.01),
        "integrate_from_preset_v": pytest.approx(0.95, abs=1e-4),
        "integrate_240_to_160_v": pytest.approx(0.95, abs=1e-4),
        "integrate_160_to_240_v": pytest.approx(0.95, abs=1e-4),
    }


def test_rails_apart_after_reset_refused(tmp_path, cases, short_window):
    # 0.97 V from the supply against 0.95 V from ground
    with pytest.raises(MeasurementError, match="more than 10 mV apart"):
        dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_known.ngraw", "dutysettle_reset_far.ngraw"))


def test_unsettled_refused(tmp_path, cases, short_window):
    with pytest.raises(MeasurementError, match="60.00% at .* not settled"):
        dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_unsettled.ngraw"))


def test_spine_at_reference_rate_refused(tmp_path, cases, short_window):
    with pytest.raises(MeasurementError, match="spine periods in 10 reference periods"):
        dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_undoubled.ngraw"))


def test_short_run_refused(tmp_path, cases):
    # the case holds far fewer than 256 reference periods after duty_enable
    with pytest.raises(MeasurementError, match="256 needed"):
        dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_known.ngraw"))


# windows and the settling pick

def test_window_duties_known_answer():
    # periods of 2 and 3 ns, each high 1.2 ns: two periods hold 2.4 of 5 ns, 48%
    samples = np.arange(10000)
    time = 0.01 * samples
    phase = np.mod(samples, 500)
    wave = np.where((phase < 120) | ((phase >= 200) & (phase < 320)), 1.0, 0.0)
    starts, ends, duties = dutysettle.window_duties(time, wave, 0.5, periods=4)
    assert duties == pytest.approx(48.0, abs=0.1)
    assert ends - starts == pytest.approx(10.0, abs=0.02)


def test_window_duties_follow_a_step():
    # 1 ns high in 2 ns periods (50%), then 1.5 ns (75%) from 20 ns; a window of two periods
    # that ends at 22 ns holds one of each, 62.5%
    samples = np.arange(4000)
    time = 0.01 * samples
    phase = np.mod(samples, 200)
    wave = np.where(phase < np.where(samples < 2000, 100, 150), 1.0, 0.0)
    _, ends, duties = dutysettle.window_duties(time, wave, 0.5, periods=2)
    assert duties[np.argmin(np.abs(ends - 22.0))] == pytest.approx(62.5, abs=0.5)
    assert duties[-1] == pytest.approx(75.0, abs=0.5)


@pytest.mark.parametrize("early, late", [(55.0, 45.0), (45.0, 55.0)])
def test_last_excursion_picked_in_both_orders(early, late):
    starts = np.arange(10.0)
    ends = starts + 2
    duties = np.array([early, 50, 50, late, 50, 50, 50, 50, 50, 50])
    settle, final = dutysettle.settling_time(starts, ends, duties, 0.0, 12.0)
    assert settle == pytest.approx(6.0)
    assert final == 50


@pytest.mark.parametrize("last", [48.4, 51.6])
def test_excursion_at_deadline_refused_either_side(last):
    starts = np.arange(5.0)
    duties = np.array([50, 50, 50, 50, last])
    with pytest.raises(MeasurementError, match="not settled"):
        dutysettle.settling_time(starts, starts + 2, duties, 0.0, 7.0)


def test_pairs_outside_the_window_ignored():
    # an excursion before start and one after the deadline do not count
    starts = np.arange(10.0)
    duties = np.array([60, 50, 50, 50, 50, 50, 50, 50, 50, 40])
    settle, _ = dutysettle.settling_time(starts, starts + 2, duties, 1.0, 10.0)
    assert settle == pytest.approx(2.0)


# missing and garbled input

def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        dutysettle.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases, short_window):
    with pytest.raises(WaveformError):
        dutysettle.main(run_dir_with(tmp_path, cases, "dutysettle_truncated.ngraw"))
