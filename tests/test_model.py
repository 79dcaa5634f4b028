import numpy as np
import pytest

from toucan import edges, fit, model

OUTPUT = """\
period_ns 5.000000
locked 1.000000 0
reset_release 20.000000
reference 2.500000
tap0 3.700000
tap8 8.650000
locked 700.000000 1
run 1980.000000 1
status 41
end 2100.000000
"""



def test_parse_known_output():
    run = model.parse(OUTPUT)

    assert run.period == pytest.approx(5e-9)
    assert run.tap8 == pytest.approx([8.65e-9])
    assert model.lock_time(run, run.event("reset_release")) == pytest.approx(680e-9)
    assert model.restarts(run) == 1
    assert (run.status >> 3) & 3 == 1


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("tap8 8.650000", "tap8 8.6x"), "garbled"),
    (OUTPUT.replace("period_ns 5.000000\n", ""), "no reference period"),
    ("", "no reference period"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.parse(text)


def test_lock_time_and_restarts_need_their_events():
    run = model.parse(OUTPUT.replace("locked 700.000000 1\n", "").replace("status 41\n", ""))

    with pytest.raises(model.ModelError, match="never locked"):
        model.lock_time(run, run.event("reset_release"))
    with pytest.raises(model.ModelError, match="no status"):
        model.restarts(run)
    with pytest.raises(model.ModelError, match="no standby"):
        run.event("standby")


def test_nominal_model_locks_at_the_predicted_point(tmp_path):
    program = model.compile_bench(tmp_path)
    run = model.run_bench(program, tmp_path, trace=1)

    line = fit.effective(None, "delayline")
    overdrive = fit.lock_overdrive(line, 0, 5.0)
    control = [row[1] for row in run.trace if row[0] < run.rises("run")[0]][-1]
    times, errors = edges.phase_errors(run.tap0, run.tap8)

    assert model.restarts(run) == 0
    assert (run.status >> 3) & 3 == 0
    assert control == pytest.approx(line["replica_v"] + overdrive, abs=2e-3)
    assert abs(np.mean(errors[-20:])) < 5e-12


def test_model_steps_give_the_spike_and_the_period_error(tmp_path):
    steps = fit.model_steps(None, tmp_path)
    phase, period = steps["phase_index"], steps["period_index"]

    assert steps["errors"][phase] == pytest.approx(-0.5e-9, abs=10e-12)
    assert steps["errors"][phase + 1] > 0
    assert steps["errors"][period] == pytest.approx(-0.01 * steps["period"], rel=0.05)
    assert abs(steps["errors"][period + 30]) < 0.2 * abs(steps["errors"][period])


def synthetic_run(errors, locked_at, period=5e-9):
    run = model.Run(period=period)
    run.tap0 = period * np.arange(len(errors) + 1)
    run.tap8 = run.tap0[1:] + np.asarray(errors)
    run.changes["locked"] = [(0.0, 0), (locked_at, 1)]
    return run


def test_held_lock_waits_for_the_phase_error():
    errors = np.concatenate([np.full(20, -300e-12), [-100e-12, -80e-12, -60e-12, -40e-12],
                             np.zeros(30)])
    run = synthetic_run(errors, locked_at=50e-9)

    # cycle 23 is the first within 50 ps, and its tap 8 edge meets tap 0 edge 24
    assert model.held_lock_time(run, 0.0) == pytest.approx(24 * 5e-9)
    assert model.held_lock_time(run, 0.0, limit=400e-12) == pytest.approx(50e-9)


def test_held_lock_refuses_a_lock_that_is_lost_or_never_settles():
    run = synthetic_run(np.zeros(40), locked_at=50e-9)
    run.changes["locked"].append((150e-9, 0))
    with pytest.raises(model.ModelError, match="dropped lock"):
        model.held_lock_time(run, 0.0)

    run = synthetic_run(np.concatenate([np.zeros(40), [80e-12] * 3]), locked_at=50e-9)
    with pytest.raises(model.ModelError, match="only 0 cycles"):
        model.held_lock_time(run, 0.0)


TIMED_OUT = OUTPUT.replace("locked 700.000000 1\n", "").replace("run 1980.000000 1\n", "") \
    .replace("status 41\nend 2100.000000\n", "timeout 4001.000000\n")


def test_a_run_that_reached_its_stop_time_is_marked_and_never_locked():
    run = model.parse(TIMED_OUT)

    assert run.timed_out and not run.finished
    with pytest.raises(model.NotLocked, match="never locked before its stop time at 4001 ns"):
        model.lock_time(run, run.event("reset_release"))
    assert not model.parse(OUTPUT).timed_out


def _model_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_lock_figures_give_none_without_lock_and_times_with_it(capsys):
    bench = _model_bench()

    assert bench.lock_figures(model.parse(TIMED_OUT), "reset_release", ("a_ns", "b_ns")) is None
    assert "a_ns not measured: the model never locked" in capsys.readouterr().err
    # a run that stopped before the event it is timed from has no lock either
    assert bench.lock_figures(model.parse(TIMED_OUT), "reentry", ("a_ns", "b_ns")) is None
    assert "before reentry" in capsys.readouterr().err


def test_lock_figures_time_a_held_lock():
    bench = _model_bench()
    lines = ["period_ns 5.000000", "reset_release 20.000000", "locked 100.000000 1"]
    for k in range(40):
        lines += [f"tap0 {200 + 5 * k:.6f}", f"tap8 {205 + 5 * k + 0.010:.6f}"]
    lines += ["status 0", "end 500.000000"]
    figures = bench.lock_figures(model.parse("\n".join(lines)), "reset_release",
                                 ("a_ns", "b_ns"))

    # the flag rose at 100 ns and the 10 ps error is held from the first tap pair at 205 ns
    assert figures["b_ns"] == pytest.approx(80.0)
    assert figures["a_ns"] == pytest.approx(185.0, abs=1e-6)


def test_longer_lock_picks_the_longest_end_in_either_order():
    bench = _model_bench()

    assert bench.longer_lock([859.0, 587.0]) == 859.0
    assert bench.longer_lock([587.0, 859.0]) == 859.0


def test_longer_lock_has_no_value_when_an_end_did_not_lock():
    bench = _model_bench()

    assert bench.longer_lock([None, 587.0]) is None
    assert bench.longer_lock([859.0, None]) is None
    assert bench.longer_lock([]) is None


def test_range_locks_run_both_ends_of_the_range(tmp_path):
    bench = _model_bench()
    program = model.compile_bench(tmp_path, None, name="plain")
    figures, missed = bench.range_locks(program, tmp_path)

    assert missed == 0
    assert 0 < figures["plain_lock_160_ns"] < 2000
    assert 0 < figures["plain_lock_240_ns"] < 2000
    assert figures["plain_lock_160_ns"] != figures["plain_lock_240_ns"]
    assert figures["plain_lock_ns"] == max(figures["plain_lock_160_ns"],
                                           figures["plain_lock_240_ns"])
