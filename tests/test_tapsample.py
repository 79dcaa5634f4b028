import shutil

import pytest

from toucan.edges import MeasurementError
from toucan.post import tapsample
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "tapsample.raw")
    return tmp_path


def test_known_window(tmp_path, cases):
    # falling data caught up to -5 ps, rising data missed from 10 ps
    figures = tapsample.main(run_folder(tmp_path, cases, "tapsample_known"))
    assert figures["setup_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["hold_ps"] == pytest.approx(10.0, abs=0.1)
    assert figures["aperture_ps"] == pytest.approx(15.0, abs=0.1)


def test_worst_polarity_in_either_order(tmp_path, cases):
    figures = tapsample.main(run_folder(tmp_path, cases, "tapsample_swapped"))
    assert figures["setup_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures["hold_ps"] == pytest.approx(9.0, abs=0.1)
    assert figures["aperture_ps"] == pytest.approx(15.0, abs=0.1)


def test_glitch_widens_the_window(tmp_path, cases):
    figures = tapsample.main(run_folder(tmp_path, cases, "tapsample_glitch"))
    assert figures["setup_ps"] == pytest.approx(9.0, abs=0.1)
    assert figures["aperture_ps"] == pytest.approx(19.0, abs=0.1)


def test_clock_to_q_and_clock_edges(tmp_path, cases):
    # sample2 rises 150 ps and falls 180 ps after the clock, clock edges of 100 and 80 ps
    figures = tapsample.main(run_folder(tmp_path, cases, "tapsample_known"))
    assert figures["clock_to_q_ps"] == pytest.approx(180.0, abs=0.5)
    assert figures["clock_rise_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["clock_fall_ps"] == pytest.approx(48.0, abs=0.5)


@pytest.mark.parametrize(
    "outcomes, message",
    [
        (["old", "new", "old"], "starts too late"),
        (["new", "unsettled", "new"], "ends too early"),
    ],
)
def test_sweep_that_misses_the_window_refused(outcomes, message):
    with pytest.raises(MeasurementError, match=message):
        tapsample.window_edges([-2e-12, 0.0, 2e-12], outcomes)


def test_window_edges_in_any_order():
    offsets = [4e-12, -4e-12, 0.0, 2e-12, -2e-12]
    outcomes = ["old", "new", "unsettled", "old", "new"]
    assert tapsample.window_edges(offsets, outcomes) == (-2e-12, 2e-12)


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        tapsample.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        tapsample.main(run_folder(tmp_path, cases, "tapsample_truncated"))
