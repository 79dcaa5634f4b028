import sys
from dataclasses import dataclass

import numpy as np

from toucan import edges

HELD_LIMIT = 50e-12
LOCKED_CYCLES = 100
# the decay is not a single exponential, so its fit depends on the cycles it spans. 50 cycles
# take the slow corner's decay to about 1% and end 10 cycles before the phase step.
DECAY_CYCLES = 50


@dataclass
class Schedule:
    period: float
    release: float
    phase_step_at: float
    period_step_at: float
    phase_step: float = 0.5e-9
    period_step: float = 0.01
    edge: float = 100e-12

    @property
    def first_step(self):
        return min(self.phase_step_at, self.period_step_at)

    def reference_edges(self, stop):
        # rising edge starts; the phase step delays every edge from phase_step_at on,
        # and the period step stretches every period from period_step_at on
        times = []
        t = self.period
        while t < stop:
            times.append(t)
            if t >= self.period_step_at:
                t += self.period * (1 + self.period_step)
            else:
                t += self.period
            if times[-1] < self.phase_step_at <= t:
                t += self.phase_step
        return np.array(times)


def locked_window(times, errors, schedule):
    before = times < schedule.first_step - schedule.period / 2
    if np.count_nonzero(before) < LOCKED_CYCLES + 1:
        raise edges.MeasurementError(
            f"only {np.count_nonzero(before)} tap 0 cycles before the first step")
    locked_times = times[before][-LOCKED_CYCLES - 1:]
    return before, locked_times[0], locked_times[-1]


def check_one_period(tap0_edges, tap4_edges, start, stop, period):
    # a line locked to two periods also meets the phase error, but puts tap 4 on tap 0
    launch = tap0_edges[(tap0_edges >= start) & (tap0_edges < stop)]
    index = np.searchsorted(tap4_edges, launch)
    if launch.size == 0 or np.any(index >= tap4_edges.size):
        raise edges.MeasurementError("tap 4 has no edge after a locked tap 0 edge")
    share = float(np.mean(tap4_edges[index] - launch)) / period
    if not 0.35 < share < 0.65:
        raise edges.MeasurementError(
            f"tap 4 lags tap 0 by {share:.2f} of a period, so the line is not locked at one period")


def period_step_decay(times, errors, schedule, cycles=DECAY_CYCLES):
    """Bandwidth in Hz and alternating_decay fit of the first cycles after the period step."""
    # the decay starts at the tap 0 edge launched at the end of the first stretched period, as
    # in step_response, and must not reach the phase step when that comes later
    stretched = schedule.reference_edges(times[-1] + 2 * schedule.period)
    stretched = stretched[stretched >= schedule.period_step_at]
    if stretched.size < 2:
        raise edges.MeasurementError("the run stops before the period step")
    after = times >= stretched[1] - schedule.period / 4
    if schedule.phase_step_at > schedule.period_step_at:
        after &= times < schedule.phase_step_at - schedule.period / 2
    decay = np.flatnonzero(after)[:cycles]
    if decay.size < cycles:
        raise edges.MeasurementError(
            f"the bandwidth needs {cycles} cycles after the period step, got {decay.size}")
    return edges.decay_bandwidth(times[decay], errors[decay])


def lock_figures(t, tap0, tap4, tap8, supply_current, vdd, schedule):
    level = vdd / 2
    tap0_edges = edges.crossings(t, tap0, level, "rise")
    times, errors = edges.phase_errors(tap0_edges, edges.crossings(t, tap8, level, "rise"))
    before, start, stop = locked_window(times, errors, schedule)
    check_one_period(tap0_edges, edges.crossings(t, tap4, level, "rise"), start, stop,
                     schedule.period)
    held = edges.held_cycles(errors[before], HELD_LIMIT)
    figures = {
        "held_cycles": held,
        "phase_error_ps": abs(float(np.mean(errors[before][-LOCKED_CYCLES:]))) * 1e12,
        "power_mw": edges.average_power(t, supply_current, vdd, start, stop) * 1e3,
    }
    # a step response lost in the cycle-to-cycle scatter leaves the bandwidth unmeasured, and
    # the lock rows, which do not rest on it, stand
    try:
        bandwidth, _ = period_step_decay(times, errors, schedule, DECAY_CYCLES)
    except edges.NoDecay as error:
        print(f"loop: bandwidth_mhz not measured: {error}", file=sys.stderr)
    else:
        figures["bandwidth_mhz"] = bandwidth * 1e-6
    if held:
        figures["lock_ns"] = float(times[before][-held]) * 1e9
    return figures, (start, stop)


def spine_figures(t, spine, vdd, window, period):
    start, stop = window
    spine_edges = edges.crossings(t, spine, vdd / 2, "rise")
    inside = spine_edges[(spine_edges >= start) & (spine_edges <= stop)]
    if len(inside) < 3:
        raise edges.MeasurementError("the spine has too few edges in the locked window")
    mean_period = float(np.mean(np.diff(inside)))
    if abs(mean_period / (period / 2) - 1) > 0.1:
        raise edges.MeasurementError(
            f"the spine is not doubled: mean period {mean_period * 1e9:.3f} ns "
            f"against {period / 2 * 1e9:.3f} ns")
    return {
        "alternation_ps": edges.alternation(inside) * 1e12,
        "duty_pct": edges.duty_cycle(t, spine, vdd / 2, start, stop),
    }


def largest_step(t, start, stop):
    """Largest simulator time step that ends inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise edges.MeasurementError("time points must rise")
    if not t[0] < start < stop <= t[-1]:
        raise edges.MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the run, {t[0]:.6g} to {t[-1]:.6g} s")
    inside = np.flatnonzero((t > start) & (t <= stop))
    return float(np.max(t[inside] - t[inside - 1]))


def bounded_step(t, start, stop, bound, where):
    """Largest time step inside [start, stop], refused when it exceeds bound."""
    step = largest_step(t, start, stop)
    if step > bound * (1 + 1e-6):
        raise edges.MeasurementError(
            f"a {step * 1e12:.2f} ps time step inside {where}, where {bound * 1e12:g} ps is the "
            f"largest allowed")
    return step


def measure(t, tap0, tap4, tap8, spine, supply_current, vdd, schedule):
    figures, window = lock_figures(t, tap0, tap4, tap8, supply_current, vdd, schedule)
    figures.update(spine_figures(t, spine, vdd, window, schedule.period))
    return figures


@dataclass
class TraceEntry:
    time: float
    state: str
    band: int
    restarts: int


def read_trace(text):
    """Logic state changes from the lines the cosimulated logic prints into the run's log."""
    entries = []
    for line in text.splitlines():
        if not line.startswith("logic_trace"):
            continue
        fields = line.split()
        try:
            values = dict(field.split("=", 1) for field in fields[2:])
            entries.append(TraceEntry(float(fields[1]) * 1e-9, values["state"],
                                      int(values["band"]), int(values["restarts"])))
        except (IndexError, KeyError, ValueError) as error:
            raise edges.MeasurementError(f"garbled logic trace line {line!r}") from error
    if not entries:
        raise edges.MeasurementError("the log holds no logic trace")
    if any(later.time < earlier.time for earlier, later in zip(entries, entries[1:])):
        raise edges.MeasurementError("the logic trace runs backwards in time")
    return entries


def last_lock_entry(trace):
    """The entry at which the trace's last unbroken run of STATE_LOCKED begins."""
    entered = len(trace) - 1
    while entered > 0 and trace[entered - 1].state == "STATE_LOCKED":
        entered -= 1
    return trace[entered]


def band_at(t, band1, band2, vdd, at):
    # thermometer code: band 0 is 00, band 1 is 10, band 2 is 11
    bits = (float(np.interp(at, t, band1)) > vdd / 2, float(np.interp(at, t, band2)) > vdd / 2)
    codes = {(False, False): 0, (True, False): 1, (True, True): 2}
    if bits not in codes:
        raise edges.MeasurementError("band2 is high with band1 low, which is no band")
    return codes[bits]


def logic_figures(trace, t, run, band1, band2, vdd, schedule):
    step = schedule.first_step
    before = [entry for entry in trace if entry.time <= step]
    if not before:
        raise edges.MeasurementError("the logic trace starts after the first step")
    last = before[-1]
    if last.state != "STATE_LOCKED":
        raise edges.MeasurementError(f"the logic is in {last.state} at the first step, not locked")
    band = band_at(t, band1, band2, vdd, step)
    if band != last.band:
        raise edges.MeasurementError(
            f"the band pins read band {band} at the first step while the logic holds band {last.band}")

    rises = edges.crossings(t, run, vdd / 2, "rise")
    falls = edges.crossings(t, run, vdd / 2, "fall")
    rises = rises[rises < step]
    if rises.size == 0:
        raise edges.MeasurementError("run never rises before the first step")
    run_rise = float(rises[-1])
    if np.any((falls > run_rise) & (falls < step)):
        raise edges.MeasurementError("run falls again before the first step")
    run_cycles = (step - run_rise) / schedule.period
    if run_cycles < LOCKED_CYCLES:
        raise edges.MeasurementError(
            f"run rises only {run_cycles:.0f} cycles before the first step")
    return {
        "band": band,
        "restarts": last.restarts,
        "locked_at_step": 1,
        "logic_locked_ns": last_lock_entry(before).time * 1e9,
        "run_ns": run_rise * 1e9,
        "run_cycles": int(run_cycles),
    }


COMPARED_CYCLES = 50
BASELINE_CYCLES = 10


def step_edges(schedule, stop):
    """First reference edge moved by the phase step, and first edge after a stretched period."""
    reference = schedule.reference_edges(stop)
    phase = reference[reference > schedule.phase_step_at]
    period = reference[reference >= schedule.period_step_at]
    if phase.size == 0 or period.size < 2:
        raise edges.MeasurementError("the run stops before its steps")
    return float(phase[0]), float(period[1])


def step_response(times, errors, first_edge, cycles=COMPARED_CYCLES):
    """Phase error of the cycles from first_edge on, less the mean of the cycles before it.

    Cycle k of the response is element k - 1. A feedback edge is paired within a quarter period
    of its own tap 0 edge, so the cycle that carries the step itself is the first one.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise edges.MeasurementError("step response needs matching one-dimensional times and errors")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(times) <= 0):
        raise edges.MeasurementError("step response needs finite errors at rising times")
    margin = 0.25 * float(np.median(np.diff(times)))
    before = errors[times < first_edge - margin]
    after = errors[times >= first_edge - margin]
    if before.size < BASELINE_CYCLES or after.size < cycles:
        raise edges.MeasurementError(
            f"step response needs {BASELINE_CYCLES} cycles before and {cycles} after the step, "
            f"got {before.size} and {after.size}")
    return after[:cycles] - float(np.mean(before[-BASELINE_CYCLES:]))


def without_alternation(response, first):
    """The first COMPARED_CYCLES of a step response less the alternating term of an
    alternating_decay fit from cycle first + 1 on, with that fit."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < COMPARED_CYCLES:
        raise edges.MeasurementError(f"a step comparison needs {COMPARED_CYCLES} cycles")
    response = response[:COMPARED_CYCLES]
    fit = edges.alternating_decay(response[first:], first)
    return response - fit.alternating(response.size), fit


def phase_step_error_pct(transistor, model):
    """Largest model error over cycles 2 to 50 of the phase-step responses, in % of the
    transistors' own second cycle, each response less its own alternating term."""
    transistor, _ = without_alternation(transistor, 1)
    model, _ = without_alternation(model, 1)
    scale = abs(transistor[1])
    if not scale > 0:
        raise edges.MeasurementError("the transistors show no response in the second cycle")
    return float(100 * np.max(np.abs(model[1:] - transistor[1:])) / scale)


def period_step_error_pct(transistor, model, step):
    """Largest model error over the first 50 cycles of the period-step responses, in % of the
    step in period, each response less its own alternating term."""
    if not step > 0:
        raise edges.MeasurementError("the period step must be positive")
    transistor, _ = without_alternation(transistor, 0)
    model, _ = without_alternation(model, 0)
    return float(100 * np.max(np.abs(model - transistor)) / step)


def model_agreement(transistor_times, transistor_errors, schedule, stop, steps):
    """model_error_pct and model_period_error_pct of a model run against the transistor run.

    steps is what toucan.fit.model_steps returns: times and errors of the model's tap 0 edges,
    and phase_index and period_index, the first cycles that see each step.
    """
    try:
        model_times = np.asarray(steps["times"], dtype=float)
        model_errors = np.asarray(steps["errors"], dtype=float)
        model_phase = model_times[int(steps["phase_index"])]
        model_period = model_times[int(steps["period_index"])]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise edges.MeasurementError(f"the model's step run is incomplete: {error!r}") from error
    phase_edge, period_edge = step_edges(schedule, stop)
    responses = {
        "model_error_pct": lambda: phase_step_error_pct(
            step_response(transistor_times, transistor_errors, phase_edge),
            step_response(model_times, model_errors, model_phase)),
        "model_period_error_pct": lambda: period_step_error_pct(
            step_response(transistor_times, transistor_errors, period_edge),
            step_response(model_times, model_errors, model_period),
            schedule.period * schedule.period_step),
    }
    # a response lost in the cycle-to-cycle scatter leaves its own figure unmeasured
    figures = {}
    for name, compare in responses.items():
        try:
            figures[name] = compare()
        except edges.NoDecay as error:
            print(f"loop: {name} not measured: {error}", file=sys.stderr)
    return figures
