import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("modes_bench", ROOT / "benches" / "modes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


@pytest.fixture
def replay(committed_cases):
    return bench.parse_replay((committed_cases / "modes_replay.log").read_text())


@pytest.fixture
def timeline(replay):
    outputs, marks, _ = replay
    start = bench.sequence_start(outputs)
    stop = marks[bench.LAST_MARK] + 2 * bench.AFTER
    kept = bench.kept_spans(outputs, marks, start, stop)
    bench.check_cuts(outputs, marks, kept)
    return bench.Timeline(kept)


def test_replay_reads_the_sequence(replay):
    outputs, marks, states = replay
    for name in ("running_times_two", "mode_times_one", "running_times_one", "mode_bypass",
                 "mode_standby", "mode_reentry", "running_reentry", "mode_times_two",
                 "running_back_to_times_two", "reference_stopped", "reference_returned",
                 "running_after_loss"):
        assert name in marks
    assert marks["reference_returned"] - marks["reference_stopped"] == pytest.approx(1002.5e-9)
    assert ("STATE_LOCKED" in [state for _, state in states])
    # the change between times one and times two drops run, then moves double a clock later
    fall = bench.first_change(outputs, "run", 0, marks["mode_times_one"])
    double = bench.first_change(outputs, "double", 0, marks["mode_times_one"])
    assert double - fall == pytest.approx(20e-9)


def test_garbled_replay_fails(committed_cases):
    text = (committed_cases / "modes_replay.log").read_text().replace("outputs 1987.7800 1 1",
                                                                    "outputs 1987.7800 1 q", 1)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_replay(text)


def test_short_replay_fails(committed_cases):
    lines = (committed_cases / "modes_replay.log").read_text().splitlines()
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.parse_replay("\n".join(lines[:-1]))
    with pytest.raises(bench.BenchError, match="FAIL"):
        bench.parse_replay("replay FAIL: run never rose for times_two\nreplay end 1.0")


def test_cuts_are_whole_periods_and_keep_run(replay, timeline):
    outputs, marks, _ = replay
    kept = timeline.kept
    for (_, end), (begin, _) in zip(kept, kept[1:]):
        cut = (begin - end) / bench.PERIOD
        assert cut == pytest.approx(round(cut), abs=1e-6) and round(cut) >= 1
    # every span with run high is run whole, and lasts as long in the deck as in the replay
    spans = bench.run_spans(outputs, kept[0][0], kept[-1][1])
    windows = bench.deck_windows(outputs, marks, timeline)
    assert len(windows) == len(spans) == 6
    for (begin, end), (deck_begin, deck_end, _) in zip(spans, windows):
        # the spine cannot run once the reference has stopped
        for stopped, _ in bench.reference_gaps(marks):
            if begin < stopped < end:
                end = stopped
        assert deck_end - deck_begin == pytest.approx(end - begin)
    assert timeline.length < 0.5 * (kept[-1][1] - kept[0][0])


def test_reference_keeps_its_phase_across_cuts(replay, timeline):
    _, marks, _ = replay
    rises = np.array(bench.deck_reference(marks, timeline))
    gaps = np.diff(rises)
    lost = gaps > 1.5 * bench.PERIOD
    assert np.allclose(gaps[~lost], bench.PERIOD, rtol=1e-6, atol=0)
    assert np.count_nonzero(lost) == 2
    for last, (stopped, returned) in zip(rises[:-1][lost], bench.reference_gaps(marks)):
        assert last == pytest.approx(timeline.deck_time(stopped) - bench.PERIOD / 2)
        assert timeline.inside(returned)


def test_reference_gaps_pair_in_order():
    marks = {"reference_stopped": 1.0, "reference_returned": 2.0,
             "reference_stopped_bypass": 5.0, "reference_returned_bypass": 6.0}
    assert bench.reference_gaps(marks) == [(1.0, 2.0), (5.0, 6.0)]
    assert bench.reference_gaps({}) == []
    with pytest.raises(bench.BenchError, match="followed by its return"):
        bench.reference_gaps({"reference_stopped": 1.0})
    with pytest.raises(bench.BenchError, match="followed by its return"):
        bench.reference_gaps({"reference_stopped": 3.0, "reference_returned": 2.0})
    with pytest.raises(bench.BenchError, match="stops again"):
        bench.reference_gaps({"reference_stopped": 1.0, "reference_returned": 5.0,
                              "reference_stopped_bypass": 4.0, "reference_returned_bypass": 6.0})


def test_cut_over_a_change_fails(replay, timeline):
    outputs, marks, _ = replay
    kept = list(timeline.kept)
    # join two spans over the first cut, then cut across the change of run in between
    rise = bench.first_change(outputs, "run", 1, 0.0)
    with pytest.raises(bench.BenchError, match="hides an output change"):
        bench.check_cuts(outputs, marks, [(kept[0][0], rise - 10e-9), (rise + 10e-9, kept[-1][1])])


def test_cut_while_run_high_fails(replay):
    outputs, marks, _ = replay
    rise = bench.first_change(outputs, "run", 1, 0.0)
    # sense_spine is the last change before run falls again
    sensed = bench.first_change(outputs, "sense_spine", 1, rise)
    fall = bench.first_change(outputs, "run", 0, rise)
    with pytest.raises(bench.BenchError, match="run is high"):
        bench.check_cuts(outputs, marks, [(0.0, sensed + 5e-9), (fall - 5e-9, fall + 1e-6)])


def test_held_windows_lie_between_run_spans(replay, timeline):
    outputs, marks, _ = replay
    running = bench.deck_windows(outputs, marks, timeline)
    held = bench.held_windows(outputs, timeline)
    assert len(held) == len(running)
    for (_, stop, _), (start, _, _) in zip(running, held[1:]):
        assert start == pytest.approx(stop + bench.HOLD_DELAY) or start > stop
    # the last held span ends where run rises after the reference has returned
    assert held[-1][1] == pytest.approx(running[-1][0])


def test_replay_and_deck_times_agree(replay, timeline):
    _, marks, _ = replay
    for name in ("running_times_two", "reference_stopped", "running_after_loss"):
        at = marks[name]
        assert timeline.replay_time(timeline.deck_time(at)) == pytest.approx(at)
    with pytest.raises(bench.BenchError):
        timeline.replay_time(timeline.length + 1e-9)


def test_holds_end_before_every_rise_of_run(replay):
    outputs, marks, _ = replay
    start = bench.sequence_start(outputs)
    stop = marks[bench.LAST_MARK] + 2 * bench.AFTER
    holds = bench.settlings(outputs, start, stop)
    # bypass needs no settling, so only the rises of run on the line's clock have holds
    rises = [begin for begin, _ in bench.run_spans(outputs, start, stop)
             if not bench.level_at(outputs, "select_reference", begin)]
    assert len(rises) == 5
    assert [end + bench.SETTLED for _, end, _ in holds] == pytest.approx(rises)
    assert [double for _, _, double in holds] == [1, 0, 0, 1, 1]
    # times two to times one settles from the fall of double, a clock after run falls
    fall = bench.first_change(outputs, "double", 0, marks["mode_times_one"])
    assert holds[1][0] == pytest.approx(fall + bench.AFTER)
    # re-entry settles from the rise of duty_enable
    enabled = bench.first_change(outputs, "duty_enable", 1, marks["mode_reentry"])
    assert holds[2][0] == pytest.approx(enabled + bench.AFTER)


def test_holds_lie_in_the_deck(replay, timeline):
    outputs, marks, _ = replay
    start, stop = timeline.kept[0][0], timeline.kept[-1][1]
    for begin, end, _ in bench.settlings(outputs, start, stop):
        assert timeline.inside(begin) and timeline.inside(end)
        assert timeline.inside(end + bench.SETTLED) and timeline.inside(end - bench.FILTER_FREE)
        held = timeline.deck_time(end) - timeline.deck_time(begin)
        assert held == pytest.approx(2 * bench.FORCE_LEAD + bench.FILTER_FREE, abs=bench.PERIOD)


def test_other_change_in_a_settling_drops_its_hold(committed_cases):
    text = (committed_cases / "modes_replay.log").read_text().replace(
        "outputs 1987.7800", "outputs 1500.0000 1 1 0 0 1 0 1 0 1 0 1\noutputs 1987.7800", 1)
    outputs, marks, _ = bench.parse_replay(text)
    holds = bench.settlings(outputs, 300e-9, marks["running_after_loss"])
    assert len(holds) == 4
    assert holds[0][0] > 2e-6


def test_settled_levels_by_mode():
    assert bench.settled_levels("tt=0.9519/0.8692,fast=1/0.9", "tt") == {1: 0.9519, 0: 0.8692}
    with pytest.raises(SystemExit):
        bench.settled_levels("tt=0.9519/0.8692", "slow")
    with pytest.raises(SystemExit):
        bench.settled_levels("tt=0.9519", "tt")


def ramp(slope):
    t = np.linspace(0.0, 400e-9, 4001)
    return t, 0.95 + slope * t


def test_integrator_drift_before_run():
    holds = [(50e-9, 150e-9, 0.95), (200e-9, 250e-9, 0.95)]
    drifts = bench.integrator_drifts(ramp(20e3), holds)
    assert drifts == pytest.approx([20e3 * bench.DRIFT_SPAN] * 2)
    assert bench.integrator_drifts(ramp(-20e3), holds)[0] < 0
    with pytest.raises(bench.BenchError):
        bench.integrator_drifts(ramp(0.0), [])
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.integrator_drifts(ramp(0.0), [(300e-9, 350e-9, 0.95)])


def test_integrator_off_its_hold_fails():
    t = np.linspace(0.0, 400e-9, 4001)
    bench.check_holds((t, np.full_like(t, 0.9519)), [(100e-9, 200e-9, 0.9519)])
    with pytest.raises(bench.BenchError, match="off its held level"):
        bench.check_holds((t, np.full_like(t, 0.9540)), [(100e-9, 200e-9, 0.9519)])
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.check_holds((t, np.full_like(t, 0.9519)), [(300e-9, 500e-9, 0.9519)])


def test_deck_holds_the_integrator():
    levels = {name: [(0.0, 0.0)] for name in bench.REPLAYED}
    forcing = [(10e-9, 20e-9, "xduty.integrate", 0.9519), (10e-9, 15e-9, "xduty.average", 0.9),
               (40e-9, 60e-9, "xduty.integrate", 0.8692)]
    text = bench.clock_path(1.8, 0.9, 0, levels, [2.5e-9], 100e-9, forcing=forcing)
    lines = text.splitlines()
    assert "sforce0 xduty.integrate force_level0 force_gate0 0 forcing" in lines
    assert "sforce1 xduty.average force_level1 force_gate1 0 forcing" in lines
    assert "vforce_level2 force_level2 0 0.86920" in lines
    gate = text[text.index("vforce_gate1"):].split(")")[0]
    assert "1.000000e-08 0" in gate and "1.500000e-08 1.8" in gate
    assert sum(line.startswith(".model forcing sw") for line in lines) == 1
    assert "sforce" not in bench.clock_path(1.8, 0.9, 0, levels, [2.5e-9], 100e-9)


def test_each_mode_holds_for_the_write_latency(replay):
    outputs, marks, _ = replay
    # the reference stops in bypass once the write is done, run falls when the loss flag trips,
    # and standby is written once run is high on the reference again
    selected = bench.first_change(outputs, "select_reference", 1, marks["mode_bypass"])
    assert marks["mode_bypass"] < selected < marks["reference_stopped_bypass"]
    assert marks["reference_stopped_bypass"] - selected >= 8 * bench.PERIOD
    tripped = bench.first_change(outputs, "run", 0, selected)
    assert tripped - marks["reference_stopped_bypass"] == pytest.approx(27.5e-9, abs=1e-9)
    assert bench.level_at(outputs, "select_reset_b", tripped) == 0
    assert marks["running_bypass_after_loss"] <= marks["mode_standby"]
    assert bench.level_at(outputs, "select_reference", marks["mode_standby"]) == 1
    # run stays high long enough to show the duty loop's swing after it rises
    for begin, end in bench.run_spans(outputs, 300e-9, marks["reference_stopped"]):
        assert end - begin >= 60e-9
