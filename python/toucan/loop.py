from dataclasses import dataclass

import numpy as np

from toucan import edges

HELD_LIMIT = 50e-12
LOCKED_CYCLES = 100


@dataclass
class Schedule:
    period: float
    release: float
    phase_step_at: float
    period_step_at: float
    phase_step: float = 0.5e-9
    period_step: float = 0.01
    edge: float = 100e-12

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
    before = times < schedule.phase_step_at - schedule.period / 2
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


def lock_figures(t, tap0, tap4, tap8, supply_current, vdd, schedule):
    level = vdd / 2
    tap0_edges = edges.crossings(t, tap0, level, "rise")
    times, errors = edges.phase_errors(tap0_edges, edges.crossings(t, tap8, level, "rise"))
    before, start, stop = locked_window(times, errors, schedule)
    check_one_period(tap0_edges, edges.crossings(t, tap4, level, "rise"), start, stop,
                     schedule.period)
    held = edges.held_cycles(errors[before], HELD_LIMIT)
    after = times > schedule.period_step_at + schedule.period
    figures = {
        "held_cycles": held,
        "phase_error_ps": abs(float(np.mean(errors[before][-LOCKED_CYCLES:]))) * 1e12,
        "power_mw": edges.average_power(t, supply_current, vdd, start, stop) * 1e3,
        "bandwidth_mhz": edges.decay_rate(times[after], errors[after]) / (2 * np.pi) * 1e-6,
    }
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


def measure(t, tap0, tap4, tap8, spine, supply_current, vdd, schedule):
    figures, window = lock_figures(t, tap0, tap4, tap8, supply_current, vdd, schedule)
    figures.update(spine_figures(t, spine, vdd, window, schedule.period))
    return figures
