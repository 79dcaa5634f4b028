import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.loop import (Schedule, bounded_step, largest_step, logic_figures, measure,
                         model_agreement, period_step_error_pct, phase_step_error_pct, read_trace,
                         step_edges, step_response)

VDD = 1.8
PERIOD = 5e-9
LATENCY = 1e-9
RAMP = 10e-12


def square(t, rises, falls):
    points = sorted([(r - RAMP, 0.0) for r in rises] + [(r + RAMP, VDD) for r in rises]
                    + [(f - RAMP, VDD) for f in falls] + [(f + RAMP, 0.0) for f in falls])
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=values[-1])


def synthetic(schedule, error_before=10e-12, unlocked_cycles=30, spine_split=0.49,
              spine_high=0.25, rate=2 * np.pi * 4e6, current=-1e-3, tap4_share=0.5, dither=0.0,
              scatter=0.0):
    stop = schedule.period_step_at + 60 * PERIOD
    tap0 = schedule.reference_edges(stop) + LATENCY
    errors = np.full(tap0.size, error_before)
    errors[:unlocked_cycles] = 300e-12
    after = tap0 > schedule.period_step_at + LATENCY
    errors[after] = -50e-12 * np.exp(-rate * (tap0[after] - tap0[after][0])) + error_before
    errors[after] += dither * (-1.0) ** np.arange(np.count_nonzero(after))
    errors[after] += scatter * np.random.default_rng(1).standard_normal(np.count_nonzero(after))
    tap8 = tap0 + errors

    first = tap0[:-1] + 0.3e-9
    second = first + spine_split * np.diff(tap0)
    spine_rises = np.sort(np.concatenate([first, second]))
    spine_falls = spine_rises + spine_high * PERIOD

    t = np.arange(0.0, stop, 1e-12)
    half = PERIOD / 2
    tap4 = tap0 + tap4_share * PERIOD
    return (t, square(t, tap0, tap0 + half), square(t, tap4, tap4 + half),
            square(t, tap8, tap8 + half),
            square(t, spine_rises, spine_falls), np.full(t.size, current))


@pytest.fixture(scope="module")
def schedule():
    return Schedule(period=PERIOD, release=20e-9, phase_step_at=700e-9, period_step_at=1000e-9)


def test_reference_edges_take_both_steps(schedule):
    edges = schedule.reference_edges(1300e-9)
    steps = np.diff(edges)
    assert steps[(edges[:-1] > 720e-9) & (edges[:-1] < 980e-9)] == pytest.approx(PERIOD)
    assert steps[edges[:-1] > 1000e-9] == pytest.approx(1.01 * PERIOD)
    crossing = np.flatnonzero((edges[:-1] < 700e-9) & (edges[1:] >= 700e-9))[0]
    assert steps[crossing] == pytest.approx(PERIOD + 0.5e-9)


def test_known_answers(schedule):
    figures = measure(*synthetic(schedule), VDD, schedule)
    cycles_before = np.count_nonzero(schedule.reference_edges(700e-9) + LATENCY < 697.5e-9)
    assert figures["held_cycles"] == cycles_before - 30
    assert figures["phase_error_ps"] == pytest.approx(10, abs=0.1)
    assert figures["alternation_ps"] == pytest.approx(0.02 * PERIOD * 1e12, abs=1)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["bandwidth_mhz"] == pytest.approx(4, rel=0.02)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("dither", [5e-12, -5e-12])
def test_bandwidth_reads_through_a_period_2_dither(schedule, dither):
    figures = measure(*synthetic(schedule, dither=dither), VDD, schedule)
    assert figures["bandwidth_mhz"] == pytest.approx(4, rel=0.02)
    assert measure(*synthetic(schedule, rate=2 * np.pi * 8e6, dither=dither), VDD,
                   schedule)["bandwidth_mhz"] == pytest.approx(8, rel=0.02)


def test_step_lost_in_scatter_leaves_the_bandwidth_unmeasured(schedule, capsys):
    figures = measure(*synthetic(schedule, rate=2 * np.pi * 40e6, scatter=15e-12), VDD, schedule)
    assert "bandwidth_mhz" not in figures
    assert figures["phase_error_ps"] == pytest.approx(10, abs=0.1)
    assert "bandwidth_mhz not measured: the deviation does not decay" in capsys.readouterr().err


def test_bandwidth_needs_50_cycles_after_the_period_step(schedule):
    t, tap0, tap4, tap8, spine, current = synthetic(schedule)
    stop = schedule.period_step_at + 40 * PERIOD
    kept = t < stop
    with pytest.raises(MeasurementError, match="50 cycles"):
        measure(t[kept], tap0[kept], tap4[kept], tap8[kept], spine[kept], current[kept], VDD,
                schedule)


def test_phase_error_is_a_magnitude_of_either_sign(schedule):
    late = measure(*synthetic(schedule, error_before=20e-12), VDD, schedule)
    early = measure(*synthetic(schedule, error_before=-20e-12), VDD, schedule)
    assert late["phase_error_ps"] == pytest.approx(20, abs=0.1)
    assert early["phase_error_ps"] == pytest.approx(20, abs=0.1)


def test_duty_follows_high_time_not_low_time(schedule):
    figures = measure(*synthetic(schedule, spine_high=0.2), VDD, schedule)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.2)


def test_held_cycles_stop_at_a_late_excursion(schedule):
    t, tap0, tap4, tap8, spine, current = synthetic(schedule, unlocked_cycles=120)
    figures = measure(t, tap0, tap4, tap8, spine, current, VDD, schedule)
    assert figures["held_cycles"] < 100


def test_too_few_cycles_before_the_step_are_refused():
    short = Schedule(period=PERIOD, release=20e-9, phase_step_at=300e-9, period_step_at=600e-9)
    with pytest.raises(MeasurementError):
        measure(*synthetic(short), VDD, short)


def test_flat_spine_is_refused(schedule):
    t, tap0, tap4, tap8, spine, current = synthetic(schedule)
    with pytest.raises(MeasurementError):
        measure(t, tap0, tap4, tap8, np.zeros_like(spine), current, VDD, schedule)


def test_spine_at_the_reference_rate_is_refused(schedule):
    t, tap0, tap4, tap8, _, current = synthetic(schedule)
    rises = schedule.reference_edges(schedule.period_step_at + 60 * PERIOD) + LATENCY + 0.3e-9
    undoubled = square(t, rises, rises + 0.5 * PERIOD)
    with pytest.raises(MeasurementError, match="not doubled"):
        measure(t, tap0, tap4, tap8, undoubled, current, VDD, schedule)


def test_lock_at_two_periods_is_refused(schedule):
    with pytest.raises(MeasurementError, match="not locked at one period"):
        measure(*synthetic(schedule, tap4_share=0.98), VDD, schedule)


TRACE = """logic_trace 0.000 state=STATE_RESET band=0 restarts=0
some other line of the log
logic_trace 260.000 state=STATE_PRESET band=0 restarts=0
logic_trace 340.000 state=STATE_TRACK band=0 restarts=0
logic_trace 420.000 state=STATE_PRESET band=1 restarts=0
logic_trace 500.000 state=STATE_TRACK band=1 restarts=0
logic_trace 700.000 state=STATE_CHECK band=1 restarts=0
logic_trace 860.000 state=STATE_PRESET band=0 restarts=1
logic_trace 940.000 state=STATE_TRACK band=0 restarts=1
logic_trace 1140.000 state=STATE_CHECK band=0 restarts=1
logic_trace 1300.000 state=STATE_LOCKED band=0 restarts=1
"""

LOGIC_STEP = 3200e-9


def logic_waveforms(run_rise=1300e-9 + 64 * 4 * PERIOD, band=(0.0, 0.0), run_fall=None):
    t = np.linspace(0.0, 3500e-9, 3501)
    run = np.where(t > run_rise, VDD, 0.0)
    if run_fall is not None:
        run = np.where(t > run_fall, 0.0, run)
    return t, run, np.full(t.size, band[0]), np.full(t.size, band[1])


@pytest.fixture(scope="module")
def logic_schedule():
    return Schedule(period=PERIOD, release=20e-9, phase_step_at=LOGIC_STEP,
                    period_step_at=LOGIC_STEP + 60 * PERIOD)


def test_trace_known_answer():
    trace = read_trace(TRACE)
    assert len(trace) == 10
    assert trace[3].time == pytest.approx(420e-9)
    assert (trace[3].state, trace[3].band, trace[3].restarts) == ("STATE_PRESET", 1, 0)
    assert trace[-1].state == "STATE_LOCKED"


def test_trace_garbled_or_missing_is_refused():
    with pytest.raises(MeasurementError):
        read_trace("ngspice ran, but the logic printed nothing\n")
    with pytest.raises(MeasurementError):
        read_trace("logic_trace 12.0 state=STATE_RESET band=zero restarts=0\n")
    with pytest.raises(MeasurementError):
        read_trace("logic_trace 12.0 state=STATE_RESET restarts=0\n")
    with pytest.raises(MeasurementError):
        read_trace("logic_trace 12.0 state=STATE_RESET band=0 restarts=0\n"
                   "logic_trace 11.0 state=STATE_PRESET band=0 restarts=0\n")


def test_logic_known_answers(logic_schedule):
    figures = logic_figures(read_trace(TRACE), *logic_waveforms(), VDD, logic_schedule)
    run_rise = 1300e-9 + 64 * 4 * PERIOD
    assert figures["band"] == 0
    assert figures["restarts"] == 1
    assert figures["locked_at_step"] == 1
    assert figures["logic_locked_ns"] == pytest.approx(1300, abs=0.01)
    assert figures["run_ns"] == pytest.approx(run_rise * 1e9, abs=1)
    assert figures["run_cycles"] == 124


def test_band_pins_decode_the_thermometer_code(logic_schedule):
    trace = read_trace(TRACE.replace("band=0 restarts=1\n", "band=2 restarts=1\n"))
    figures = logic_figures(trace, *logic_waveforms(band=(VDD, VDD)), VDD, logic_schedule)
    assert figures["band"] == 2
    with pytest.raises(MeasurementError, match="band pins"):
        logic_figures(trace, *logic_waveforms(band=(VDD, 0.0)), VDD, logic_schedule)
    with pytest.raises(MeasurementError, match="no band"):
        logic_figures(trace, *logic_waveforms(band=(0.0, VDD)), VDD, logic_schedule)


def test_logic_not_locked_at_the_step_fails(logic_schedule):
    unlocked = TRACE + "logic_trace 2000.000 state=STATE_TRACK band=0 restarts=1\n"
    with pytest.raises(MeasurementError, match="STATE_TRACK"):
        logic_figures(read_trace(unlocked), *logic_waveforms(), VDD, logic_schedule)


def test_run_too_late_or_dropped_fails(logic_schedule):
    with pytest.raises(MeasurementError, match="cycles before"):
        logic_figures(read_trace(TRACE), *logic_waveforms(run_rise=LOGIC_STEP - 90 * PERIOD),
                      VDD, logic_schedule)
    with pytest.raises(MeasurementError, match="falls again"):
        logic_figures(read_trace(TRACE), *logic_waveforms(run_fall=3000e-9), VDD, logic_schedule)
    with pytest.raises(MeasurementError, match="never rises"):
        logic_figures(read_trace(TRACE), *logic_waveforms(run_rise=4000e-9), VDD, logic_schedule)


def decay(first, second, gain, cycles=60):
    return np.array([first] + [second * (1 - gain) ** k for k in range(cycles - 1)])


def test_step_edges_of_the_schedule(schedule):
    phase, period = step_edges(schedule, 1300e-9)
    reference = schedule.reference_edges(1300e-9)
    assert phase > 700e-9 and np.diff(reference)[reference[1:] == phase] == pytest.approx(PERIOD + 0.5e-9)
    assert np.diff(reference)[reference[1:] == period] == pytest.approx(1.01 * PERIOD)
    assert np.diff(reference)[reference[1:] < period][-1] == pytest.approx(PERIOD)


def test_step_response_takes_off_the_baseline_and_starts_at_the_step():
    times = 100e-9 + PERIOD * np.arange(80) + 0.8e-9
    errors = np.full(80, 7e-12)
    errors[30:] += decay(-500e-12, -60e-12, 0.12, 50)
    response = step_response(times, errors, 100e-9 + 30 * PERIOD)
    assert response[0] == pytest.approx(-500e-12)
    assert response[1] == pytest.approx(-60e-12)
    assert response.size == 50


def test_step_response_refuses_garbled_or_short_input():
    times = PERIOD * np.arange(80)
    errors = np.zeros(80)
    with pytest.raises(MeasurementError):
        step_response(times, errors, 75 * PERIOD)
    with pytest.raises(MeasurementError):
        step_response(times, errors, 5 * PERIOD)
    broken = errors.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        step_response(times, broken, 20 * PERIOD)
    with pytest.raises(MeasurementError):
        step_response(times[:-1], errors, 20 * PERIOD)


def tail(first, second, ratio, offset=0.0, cycles=60):
    """A phase-step response: the step cycle, then second * ratio**(k - 1) + offset."""
    return np.array([first] + [second * ratio ** k + offset for k in range(cycles - 1)])


def test_phase_step_error_known_answer_with_the_worst_early_or_late():
    transistor = tail(-500e-12, -60e-12, 0.88)
    early = tail(-500e-12, -66e-12, 0.88, offset=1e-12)
    assert phase_step_error_pct(transistor, early) == pytest.approx(100 * 5 / 60, rel=1e-4)
    late = tail(-500e-12, -58e-12, 0.88, offset=-6e-12)
    assert phase_step_error_pct(transistor, late) == pytest.approx(
        100 * (6 - 2 * 0.88 ** 48) / 60, rel=1e-4)


def test_phase_step_error_swapped_takes_the_other_scale():
    transistor = tail(-500e-12, -60e-12, 0.88)
    model = tail(-500e-12, -66e-12, 0.88, offset=1e-12)
    assert phase_step_error_pct(model, transistor) == pytest.approx(100 * 5 / 65, rel=1e-4)


@pytest.mark.parametrize("dither", [4e-12, -4e-12])
def test_phase_step_error_removes_the_alternating_term(dither):
    transistor = tail(-500e-12, -60e-12, 0.88)
    model = tail(-500e-12, -66e-12, 0.88, offset=1e-12)
    alternating = dither * (-1.0) ** np.arange(transistor.size)
    assert phase_step_error_pct(transistor + alternating, transistor) == pytest.approx(0, abs=1e-4)
    assert phase_step_error_pct(transistor + alternating, model) == pytest.approx(
        100 * 5 / 60, rel=1e-4)
    # the model's own alternating term, of the other sign, goes as well
    assert phase_step_error_pct(transistor + alternating, model - 0.5 * alternating) == \
        pytest.approx(100 * 5 / 60, rel=1e-4)


def test_phase_step_error_leaves_out_the_step_cycle_and_the_tail_after_50():
    transistor = decay(-500e-12, -60e-12, 0.12)
    model = transistor.copy()
    model[0] = 0.0
    model[55] += 50e-12
    assert phase_step_error_pct(transistor, model) == pytest.approx(0)


def test_phase_step_error_scales_with_the_transistor_response():
    transistor = decay(-500e-12, -30e-12, 0.12)
    model = decay(-500e-12, -60e-12, 0.12)
    assert phase_step_error_pct(transistor, model) == pytest.approx(100)
    assert phase_step_error_pct(model, transistor) == pytest.approx(50)


def test_period_step_error_known_answer_with_the_worst_early_or_late():
    cycles = np.arange(60)
    transistor = 50e-12 * 0.88 ** cycles
    early = transistor - 5e-12 * 0.88 ** cycles + 2e-12
    assert period_step_error_pct(transistor, early, 50e-12) == pytest.approx(6, rel=1e-4)
    late = transistor + 3e-12 * 0.88 ** cycles - 5e-12
    assert period_step_error_pct(transistor, late, 50e-12) == pytest.approx(
        100 * (5 - 3 * 0.88 ** 49) / 50, rel=1e-4)
    assert period_step_error_pct(late, transistor, 50e-12) == pytest.approx(
        100 * (5 - 3 * 0.88 ** 49) / 50, rel=1e-4)


@pytest.mark.parametrize("dither", [4e-12, -4e-12])
def test_period_step_error_removes_the_alternating_term(dither):
    cycles = np.arange(60)
    transistor = 50e-12 * 0.88 ** cycles
    model = 45e-12 * 0.88 ** cycles
    alternating = dither * (-1.0) ** cycles
    assert period_step_error_pct(transistor + alternating, transistor, 50e-12) == \
        pytest.approx(0, abs=1e-4)
    assert period_step_error_pct(transistor + alternating, model, 50e-12) == \
        pytest.approx(10, rel=1e-4)
    assert period_step_error_pct(transistor, model + alternating, 50e-12) == \
        pytest.approx(10, rel=1e-4)


def test_comparisons_refuse_short_or_empty_responses():
    with pytest.raises(MeasurementError):
        phase_step_error_pct(np.zeros(20), np.zeros(50))
    with pytest.raises(MeasurementError):
        phase_step_error_pct(np.zeros(50), np.zeros(50))
    with pytest.raises(MeasurementError):
        period_step_error_pct(np.zeros(50), np.zeros(49), 50e-12)
    with pytest.raises(MeasurementError):
        period_step_error_pct(np.zeros(50), np.zeros(50), 0.0)
    response = 50e-12 * 0.88 ** np.arange(50)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        period_step_error_pct(broken, response, 50e-12)
    with pytest.raises(MeasurementError):
        period_step_error_pct(response, broken, 50e-12)
    with pytest.raises(MeasurementError):
        phase_step_error_pct(np.ones((2, 50)), np.ones((2, 50)))


def stepped_run(first_phase, first_period, phase_tail, period_tail, offset=3e-12, cycles=300,
                start=0.0, latency=0.9e-9, period_start=50e-12, dither=0.0):
    times = start + latency + PERIOD * np.arange(cycles)
    errors = np.full(cycles, offset)
    phase_index = int(np.searchsorted(times, first_phase))
    period_index = int(np.searchsorted(times, first_period))
    errors[phase_index:phase_index + 60] += decay(-500e-12, phase_tail, 0.12, 60)
    errors[period_index:period_index + 60] += decay(period_start, period_tail, 0.12, 60)
    errors += dither * (-1.0) ** np.arange(cycles)
    return times, errors, phase_index, period_index


def model_run():
    """A model step run on its own clock, from another start and with another static offset,
    10% off the transistors' tails."""
    times, errors, phase_index, period_index = stepped_run(
        150e-9, 700e-9, -66e-12, 39.6e-12, offset=-4e-12, start=2e-9, period_start=45e-12)
    return {"times": times, "errors": errors, "phase_index": phase_index,
            "period_index": period_index}


@pytest.mark.parametrize("dither", [0.0, 5e-12, -5e-12])
def test_model_agreement_known_answer(dither):
    schedule = Schedule(period=PERIOD, release=20e-9, phase_step_at=302e-9,
                        period_step_at=302e-9 + 100 * PERIOD)
    stop = 1500e-9
    phase_edge, period_edge = step_edges(schedule, stop)
    times, errors, _, _ = stepped_run(phase_edge, period_edge, -60e-12, 44e-12, dither=dither)
    figures = model_agreement(times, errors, schedule, stop, model_run())
    assert figures["model_error_pct"] == pytest.approx(10, abs=0.01)
    assert figures["model_period_error_pct"] == pytest.approx(10, abs=0.01)


def test_model_agreement_leaves_out_a_response_lost_in_scatter(capsys):
    schedule = Schedule(period=PERIOD, release=20e-9, phase_step_at=302e-9,
                        period_step_at=302e-9 + 100 * PERIOD)
    stop = 1500e-9
    phase_edge, period_edge = step_edges(schedule, stop)
    times, errors, _, period_index = stepped_run(phase_edge, period_edge, -60e-12, 44e-12)
    errors[period_index:period_index + 60] += 30e-12 * np.random.default_rng(1).standard_normal(60)

    figures = model_agreement(times, errors, schedule, stop, model_run())
    assert figures["model_error_pct"] == pytest.approx(10, abs=0.01)
    assert "model_period_error_pct" not in figures
    assert "model_period_error_pct not measured" in capsys.readouterr().err


def test_model_agreement_refuses_an_incomplete_model_run():
    schedule = Schedule(period=PERIOD, release=20e-9, phase_step_at=302e-9,
                        period_step_at=302e-9 + 60 * PERIOD)
    phase_edge, period_edge = step_edges(schedule, 1000e-9)
    times, errors, phase_index, period_index = stepped_run(phase_edge, period_edge, -60e-12, 44e-12)
    with pytest.raises(MeasurementError):
        model_agreement(times, errors, schedule, 1000e-9,
                        {"times": times, "errors": errors, "phase_index": phase_index})
    with pytest.raises(MeasurementError):
        model_agreement(times, errors, schedule, 1000e-9,
                        {"times": times[:100], "errors": errors[:100], "phase_index": phase_index,
                         "period_index": period_index})


def period_first_run(schedule, error_before=10e-12, rate=2 * np.pi * 4e6,
                     phase_rate=2 * np.pi * 9e6, latency=1.5e-9):
    stop = schedule.phase_step_at + 60 * PERIOD
    tap0 = schedule.reference_edges(stop) + latency
    errors = np.full(tap0.size, error_before)
    errors[:20] = 300e-12
    # the first tap 0 edge to move is the one launched at the end of the first stretched period
    _, period_edge = step_edges(schedule, stop)
    period = tap0 >= period_edge + latency - 1e-12
    errors[period] += -50e-12 * np.exp(-rate * (tap0[period] - tap0[period][0]))
    phase = tap0 > schedule.phase_step_at + latency
    errors[phase] += -500e-12 * np.exp(-phase_rate * (tap0[phase] - tap0[phase][0]))
    tap8 = tap0 + errors
    t = np.arange(0.0, stop, 1e-12)
    half = PERIOD / 2
    first = tap0[:-1] + 0.3e-9
    spine_rises = np.sort(np.concatenate([first, first + 0.49 * np.diff(tap0)]))
    return (t, square(t, tap0, tap0 + half), square(t, tap0 + half, tap0 + PERIOD),
            square(t, tap8, tap8 + half), square(t, spine_rises, spine_rises + 0.25 * PERIOD),
            np.full(t.size, -1e-3))


@pytest.fixture(scope="module")
def period_first():
    return Schedule(period=PERIOD, release=160e-9, phase_step_at=741.25e-9 + 60 * 1.01 * PERIOD,
                    period_step_at=741.25e-9)


def test_period_step_first_is_the_first_step(period_first):
    assert period_first.first_step == pytest.approx(741.25e-9)
    edges = period_first.reference_edges(1400e-9)
    steps = np.diff(edges)
    assert steps[(edges[:-1] > 200e-9) & (edges[:-1] < 735e-9)] == pytest.approx(PERIOD)
    assert np.count_nonzero(np.isclose(steps, 1.01 * PERIOD + 0.5e-9, rtol=1e-6, atol=0)) == 1
    assert steps[edges[:-1] > 1100e-9] == pytest.approx(1.01 * PERIOD)


def test_period_first_known_answers(period_first):
    figures = measure(*period_first_run(period_first), VDD, period_first)
    cycles_before = np.count_nonzero(period_first.reference_edges(741.25e-9) + 1.5e-9 < 738.75e-9)
    assert figures["held_cycles"] == cycles_before - 20
    assert figures["phase_error_ps"] == pytest.approx(10, abs=0.1)
    assert figures["alternation_ps"] == pytest.approx(0.02 * PERIOD * 1e12, abs=1)
    # the decay is read before the phase step, whose faster response would pull it up
    assert figures["bandwidth_mhz"] == pytest.approx(4, rel=0.02)


def test_period_first_lock_inside_the_window_is_refused(period_first):
    late = Schedule(period=PERIOD, release=160e-9, phase_step_at=period_first.phase_step_at,
                    period_step_at=600e-9)
    figures = measure(*period_first_run(late), VDD, late)
    assert figures["held_cycles"] < 100


def test_largest_step_known_answer():
    t = np.concatenate([np.arange(0, 100e-12, 20e-12), np.arange(100e-12, 200e-12, 12.5e-12),
                        np.arange(200e-12, 300e-12, 20e-12)])
    assert largest_step(t, 110e-12, 190e-12) == pytest.approx(12.5e-12)
    assert largest_step(t, 90e-12, 190e-12) == pytest.approx(20e-12)
    assert largest_step(t, 110e-12, 225e-12) == pytest.approx(20e-12)


def test_bounded_step_passes_at_its_bound_and_refuses_a_longer_step():
    t = np.concatenate([np.arange(0, 100e-12, 20e-12), np.arange(100e-12, 200e-12, 12.5e-12),
                        np.arange(200e-12, 300e-12, 20e-12)])
    assert bounded_step(t, 110e-12, 190e-12, 12.5e-12, "the window") == pytest.approx(12.5e-12)
    with pytest.raises(MeasurementError, match="20.00 ps time step inside the window"):
        bounded_step(t, 110e-12, 225e-12, 12.5e-12, "the window")
    with pytest.raises(MeasurementError):
        bounded_step(t, 110e-12, 190e-12, 10e-12, "the window")


def test_largest_step_refuses_a_window_outside_the_run_or_garbled_times():
    t = np.arange(0, 1e-9, 10e-12)
    with pytest.raises(MeasurementError):
        largest_step(t, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        largest_step(t, 0.6e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        largest_step(t[::-1], 0.1e-9, 0.5e-9)


def test_model_steps_period_first(tmp_path):
    from toucan import fit
    steps = fit.model_steps(None, tmp_path, period_first=True)
    phase, period = steps["phase_index"], steps["period_index"]
    assert phase - period == pytest.approx(60, abs=1)
    assert steps["errors"][period] == pytest.approx(-0.01 * steps["period"], rel=0.05)
    assert steps["errors"][phase] == pytest.approx(-0.5e-9, abs=10e-12)
    assert np.diff(steps["times"])[phase + 10] == pytest.approx(1.01 * steps["period"], rel=1e-3)
