import shutil

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.post import taps
from toucan.waveform import WaveformError


def run_folder(tmp_path, cases, name):
    shutil.copy(cases / f"{name}.ngraw", tmp_path / "taps.raw")
    return tmp_path


def test_known_alternation(tmp_path, cases):
    # tap-4 pulses 6 ps late give periods of 2506 and 2494 ps
    figures = taps.main(run_folder(tmp_path, cases, "taps_known"))
    assert figures["alternation_ps"] == pytest.approx(12.0, abs=0.1)


def test_known_tap_offsets(tmp_path, cases):
    figures = taps.main(run_folder(tmp_path, cases, "taps_known"))
    expected = {1: 3.0, 2: -2.0, 3: 7.0, 4: 6.0, 5: -5.0, 6: 0.0, 7: 1.0, 8: 0.0}
    for k, offset in expected.items():
        assert figures[f"tap{k}_offset_ps"] == pytest.approx(offset, abs=0.2)
    assert figures["tap_offset_worst_ps"] == pytest.approx(7.0, abs=0.2)


def test_worst_offset_keeps_its_sign_when_early(tmp_path, cases):
    figures = taps.main(run_folder(tmp_path, cases, "taps_early"))
    assert figures["tap5_offset_ps"] == pytest.approx(-9.0, abs=0.2)
    assert figures["tap_offset_worst_ps"] == pytest.approx(-9.0, abs=0.2)


def test_odd_tap_with_the_wrong_edge_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="tap 3 edge"):
        taps.main(run_folder(tmp_path, cases, "taps_swapped"))


@pytest.mark.parametrize("name", ["taps_rising", "taps_falling"])
def test_largest_difference_in_either_order(tmp_path, cases, name):
    figures = taps.main(run_folder(tmp_path, cases, name))
    assert figures["alternation_ps"] == pytest.approx(18.0, abs=0.1)


def cut_short(cases, tmp_path, stop):
    # the known case with its data cut at stop; tap 0 rises every 5 ns from 5 ns
    content = (cases / "taps_known.ngraw").read_bytes()
    marker = content.index(b"Binary:\n") + len(b"Binary:\n")
    header = content[:marker].decode("ascii")
    variables = int(header.split("No. Variables:")[1].split()[0])
    data = np.frombuffer(content[marker:], dtype="<f8").reshape(-1, variables)
    data = data[data[:, 0] < stop]
    lines = [f"No. Points: {len(data)}" if line.startswith("No. Points:") else line for line in header.split("\n")]
    header = "\n".join(lines)
    (tmp_path / "taps.raw").write_bytes(header.encode("ascii") + data.tobytes())
    return tmp_path


def test_four_measured_cycles_are_enough(tmp_path, cases):
    figures = taps.main(cut_short(cases, tmp_path, 92.5e-9))
    assert figures["alternation_ps"] == pytest.approx(12.0, abs=0.1)


def test_three_measured_cycles_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="at least 18"):
        taps.main(cut_short(cases, tmp_path, 87.5e-9))


def test_line_off_one_period_refused(tmp_path, cases):
    with pytest.raises(MeasurementError, match="one period"):
        taps.main(run_folder(tmp_path, cases, "taps_unlocked"))


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        taps.main(tmp_path)


def test_garbled_waveform_refused(tmp_path, cases):
    with pytest.raises(WaveformError):
        taps.main(run_folder(tmp_path, cases, "taps_truncated"))


def test_dispatcher_exits_non_zero_on_missing_waveform(tmp_path, capsys):
    from toucan.post.__main__ import main

    assert main(["taps", str(tmp_path)]) != 0
    assert "taps.raw" in capsys.readouterr().err
