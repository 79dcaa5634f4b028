import shutil

import pytest

from toucan.edges import MeasurementError
from toucan.post import line
from toucan.waveform import WaveformError

KNOWN = {0: (3.0, 9.0), 1: (4.5, 13.0), 2: (6.0, 18.0)}


def delays(bands):
    return {
        (band, end): value * 1e-9
        for band, (short, long) in bands.items()
        for end, value in (("high", short), ("low", long))
    }


@pytest.fixture
def run_dir(tmp_path, cases):
    for band in line.BANDS:
        for end in line.ENDS:
            shutil.copy(cases / f"line_band{band}_{end}.ngraw", tmp_path / f"band{band}_{end}.raw")
    return tmp_path


# known answer from ngspice cases

def test_main_known_answer(run_dir):
    figures = line.main(run_dir)

    assert figures["min_delay_ns"] == pytest.approx(3.0, rel=1e-9)
    assert figures["max_delay_ns"] == pytest.approx(18.0, rel=1e-9)
    assert figures["band1_short_ns"] == pytest.approx(4.5, rel=1e-9)
    assert figures["band1_long_ns"] == pytest.approx(13.0, rel=1e-9)

    # overlaps 4.5 and 7 ns over a 15 ns span
    assert figures["overlap_pct"] == pytest.approx(30.0, rel=1e-9)
    assert figures["replica_v"] == pytest.approx(0.5)


def test_line_delay_is_tap8_after_tap0(cases):
    assert line.line_delay(cases / "line_band2_low.ngraw") == pytest.approx(18e-9, rel=1e-9)
    assert line.line_delay(cases / "line_band0_high.ngraw") == pytest.approx(3e-9, rel=1e-9)


def test_line_delay_reads_period_after_switch(cases):
    assert line.line_delay(cases / "line_period_switch.ngraw") == pytest.approx(7.4e-9, rel=1e-9)


# worst-case pick

def test_overlap_picks_smaller_of_first_pair():
    figures = line.band_figures(delays({0: (3.0, 5.0), 1: (4.0, 10.0), 2: (6.0, 20.0)}))
    assert figures["overlap_pct"] == pytest.approx(100 * 1.0 / 17.0)


def test_overlap_picks_smaller_of_second_pair():
    figures = line.band_figures(delays({0: (3.0, 10.0), 1: (4.0, 12.0), 2: (11.0, 20.0)}))
    assert figures["overlap_pct"] == pytest.approx(100 * 1.0 / 17.0)


def test_gap_between_bands_is_negative():
    figures = line.band_figures(delays({0: (3.0, 5.0), 1: (6.0, 10.0), 2: (8.0, 20.0)}))
    assert figures["overlap_pct"] == pytest.approx(-100 * 1.0 / 17.0)


def test_ends_in_either_order():
    swapped = {(band, "low" if end == "high" else "high"): value for (band, end), value in delays(KNOWN).items()}
    assert line.band_figures(swapped) == line.band_figures(delays(KNOWN))


# refused inputs

def test_missing_file_refused(run_dir):
    (run_dir / "band1_high.raw").unlink()
    with pytest.raises(WaveformError, match="band1_high.raw"):
        line.main(run_dir)


def test_garbled_file_refused(run_dir, cases):
    shutil.copy(cases / "line_truncated.ngraw", run_dir / "band2_low.raw")
    with pytest.raises(WaveformError, match="band2_low.raw"):
        line.main(run_dir)


def test_lost_edge_refused(cases):
    with pytest.raises(MeasurementError, match="10 rising edges on tap 8 for 13 on tap 0"):
        line.line_delay(cases / "line_lost_edge.ngraw")


def test_period_off_the_delay_refused(cases):
    with pytest.raises(MeasurementError, match="clock period 10 ns does not match the delay 9 ns"):
        line.line_delay(cases / "line_period_mismatch.ngraw")


def test_period_off_after_switch_refused(cases):
    with pytest.raises(MeasurementError, match="clock period 8 ns does not match the delay 7.4 ns"):
        line.line_delay(cases / "line_period_switch_off.ngraw")


def test_pulse_lost_in_search_refused(cases):
    with pytest.raises(MeasurementError, match="lost a pulse while the bench searched"):
        line.line_delay(cases / "line_search_lost.ngraw")


def test_lost_pulse_refused_in_main(run_dir, cases):
    shutil.copy(cases / "line_lost_edge.ngraw", run_dir / "band0_low.raw")
    with pytest.raises(MeasurementError, match="lost a pulse"):
        line.main(run_dir)


def test_dispatcher_exits_non_zero(run_dir, capsys):
    from toucan.post.__main__ import main as post_main

    (run_dir / "band0_low.raw").unlink()
    assert post_main(["line", str(run_dir)]) != 0
    assert "band0_low.raw" in capsys.readouterr().err
