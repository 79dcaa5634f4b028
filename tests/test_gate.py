import shutil

import pytest

from toucan.edges import MeasurementError
from toucan.post import gate
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "gate.raw")
    return tmp_path


def test_whole_pulses_pass(tmp_path, cases):
    # one pulse is 0.95 of the high phase, inside the margin
    figures = gate.main(run_folder(tmp_path, cases, "gate_clean"))
    assert figures["short_pulses"] == 0
    assert figures["lost_pulses"] == 0
    assert figures["miscounted_bursts"] == 0
    assert figures["bursts"] == 4
    assert figures["line_delay_ns"] == pytest.approx(4.0, abs=1e-3)


def test_short_pulses_counted_on_stage_1_and_tap_1(tmp_path, cases):
    figures = gate.main(run_folder(tmp_path, cases, "gate_short"))
    assert figures["short_pulses"] == 4
    assert figures["lost_pulses"] == 0


def test_lost_pulses_counted_in_each_burst(tmp_path, cases):
    figures = gate.main(run_folder(tmp_path, cases, "gate_lost"))
    assert figures["lost_pulses"] == 2
    assert figures["short_pulses"] == 0


def test_pulse_let_in_while_closed(tmp_path, cases):
    figures = gate.main(run_folder(tmp_path, cases, "gate_extra"))
    assert figures["miscounted_bursts"] == 1
    assert figures["lost_pulses"] == 0


def test_line_off_one_period_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="period"):
        gate.main(run_folder(tmp_path, cases, "gate_long_line"))


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        gate.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    content = (cases / "gate_clean.ngraw").read_bytes()
    (tmp_path / "gate.raw").write_bytes(content[:len(content) // 2 + 3])
    with pytest.raises(WaveformError):
        gate.main(tmp_path)
