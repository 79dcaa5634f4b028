import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import divider
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "divider.raw")
    return tmp_path


def test_known_division_and_delays(tmp_path, cases):
    figures = divider.main(run_folder(tmp_path, cases, "divider_known"))
    assert figures["division"] == 4
    assert figures["divided_cycles"] >= 16
    assert figures["divided_delay_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["divided_fall_delay_ps"] == pytest.approx(200.0, abs=1.0)


def test_division_by_three_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="division is wrong"):
        divider.main(run_folder(tmp_path, cases, "divider_by_three"))


def test_rise_in_reset_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="reset_b held it"):
        divider.main(run_folder(tmp_path, cases, "divider_early"))


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        divider.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        divider.main(run_folder(tmp_path, cases, "divider_truncated"))


# counting

def test_one_slipped_cycle_refused_in_either_place():
    clock = np.arange(100) * 4e-9
    for slip in (3, 12):
        divided = clock[:80:4] + 0.3e-9
        divided[slip:] += 4e-9
        with pytest.raises(MeasurementError, match="1 of"):
            divider.check_division(divider.edges_per_cycle(clock, divided))


def test_too_few_cycles_refused():
    clock = np.arange(100) * 4e-9
    with pytest.raises(MeasurementError, match="at least 17"):
        divider.edges_per_cycle(clock, clock[:40:4] + 0.3e-9)


def test_delay_from_the_last_clock_edge_before():
    clock = np.arange(10) * 4e-9
    assert divider.delays(clock, [8.3e-9, 24.2e-9]) == pytest.approx([0.3e-9, 0.2e-9])
