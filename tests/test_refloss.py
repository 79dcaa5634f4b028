import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import refloss
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "refloss.raw")
    return tmp_path


def test_known_trips_hold_and_clear(tmp_path, cases):
    figures = refloss.main(run_folder(tmp_path, cases, "refloss_known"))
    assert figures["trip_ns"] == pytest.approx(30.0, abs=0.05)
    assert figures["trip_high_ns"] == pytest.approx(25.0, abs=0.05)
    assert figures["false_trips"] == 0
    assert figures["held"] == 1
    assert figures["cleared"] == 1


def test_false_trip_counted(tmp_path, cases):
    figures = refloss.main(run_folder(tmp_path, cases, "refloss_false"))
    assert figures["false_trips"] == 1
    assert figures["trip_ns"] == pytest.approx(30.0, abs=0.05)


def test_drop_before_clear_is_not_held(tmp_path, cases):
    figures = refloss.main(run_folder(tmp_path, cases, "refloss_dropped"))
    assert figures["held"] == 0
    assert figures["cleared"] == 0


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        refloss.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        refloss.main(run_folder(tmp_path, cases, "refloss_truncated"))


# trips

def test_trips_split_by_stopped_level_in_either_order():
    edges = np.concatenate((np.arange(20) * 3e-9, 200e-9 + np.arange(20) * 3e-9))
    stops = {"low": 57e-9 + 30e-9, "high": 257e-9 + 25e-9}
    for order in (("low", "high"), ("high", "low")):
        times = [stops[name] for name in order]
        low, high, false = refloss.trips(
            np.sort(edges), sorted(times), lambda moment: moment > 250e-9
        )
        assert low == pytest.approx([30e-9])
        assert high == pytest.approx([25e-9])
        assert false == 0


def test_second_trip_of_one_kind_refused():
    with pytest.raises(MeasurementError, match="2 trips"):
        refloss.single([30e-9, 31e-9], "with the reference stopped low")


def test_clear_without_returned_edges_refused():
    edges = np.arange(20) * 3e-9
    with pytest.raises(MeasurementError, match="never rises with reference edges"):
        refloss.held_and_cleared(edges, 87e-9, [], [150e-9], [160e-9])
