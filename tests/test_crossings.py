import pytest

from toucan import crossings


def test_met_and_missed_rows(committed_cases):
    folder = committed_cases / "crossings"
    results = crossings.collect(folder, ["line"], ["slow_cold", "fast_hot_low"])
    text = crossings.render(results, "make crossings")
    assert "slow_cold: every row met" in text
    assert "fast_hot_low: band_cover_short missed on the schematic: 4.4 ns" in text
    assert "min_delay_ns 4.4" in text


def test_log_without_figures_did_not_run(committed_cases):
    folder = committed_cases / "crossings"
    results = crossings.collect(folder, ["line"], ["tt_passives_low", "slow_passives_low"])
    text = crossings.render(results, "make crossings")
    assert "tt_passives_low: no figure, the run failed or was stopped" in text
    assert "slow_passives_low: not run" in text


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "line_slow_cold.log"
    log.write_text("line slow_cold: min_delay_ns=3.5, garbled\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(log)
