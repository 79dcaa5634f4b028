from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    pass


class NoDecay(MeasurementError):
    """A decay fit whose first deviation does not stand out of the fit's residual."""


def crossings(t, v, level, edge="rise", hysteresis=0.05):
    """Times at which v crosses level, linearly interpolated.

    A crossing counts only once the signal has been beyond level by more than
    hysteresis on the other side since the last counted one, so ringing about
    the level gives one edge.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be one-dimensional arrays of one length")
    if edge == "fall":
        v, level = -v, -level

    # candidates: sample i-1 below level, sample i at or above it
    after = np.flatnonzero((v[:-1] < level) & (v[1:] >= level)) + 1
    if after.size == 0:
        return np.empty(0)

    # keep a candidate only if the signal was armed since the previous one
    index = np.arange(v.size)
    last_armed = np.maximum.accumulate(np.where(v < level - hysteresis, index, -1))
    armed = last_armed[after - 1]
    previous = np.concatenate(([-1], after[:-1]))
    after = after[(armed >= 0) & (armed > previous)]

    t0, t1 = t[after - 1], t[after]
    v0, v1 = v[after - 1], v[after]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(np.asarray(edges, dtype=float))


def alternation(edges):
    """Largest difference of adjacent periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"alternation needs at least 3 edges, got {edges.size}")
    return float(np.max(np.abs(np.diff(periods(edges)))))


def duty_cycle(t, v, level, start=None, stop=None, hysteresis=0.05):
    """High time as a percentage of the period, over the whole periods in [start, stop].

    A period runs from one rising edge to the next, and both edges must lie
    inside the window.
    """
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    rises = crossings(t, v, level, "rise", hysteresis)
    falls = crossings(t, v, level, "fall", hysteresis)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasurementError(
            f"duty cycle needs 2 whole periods in {start:.6g} to {stop:.6g} s, "
            f"found {max(rises.size - 1, 0)}"
        )

    # first falling edge after each rise
    following = np.append(falls, np.inf)[np.searchsorted(falls, rises[:-1], side="right")]
    if np.any(following >= rises[1:]):
        raise MeasurementError("a period between two rising edges has no falling edge")
    high = following - rises[:-1]
    return float(100.0 * np.sum(high) / (rises[-1] - rises[0]))


def phase_errors(reference_edges, feedback_edges):
    """Nearest feedback edge minus each reference edge (positive when feedback is late).

    A reference edge whose nearest feedback edge lies further than half the
    local reference period is skipped. The local period is the mean of the
    reference periods on either side.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2:
        raise MeasurementError(f"phase errors need at least 2 reference edges, got {reference.size}")
    if feedback.size == 0:
        raise MeasurementError("no feedback edges")

    gaps = np.diff(reference)
    before = np.concatenate(([gaps[0]], gaps))
    after = np.concatenate((gaps, [gaps[-1]]))
    local_period = 0.5 * (before + after)

    right = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    left = np.clip(right - 1, 0, feedback.size - 1)
    late = feedback[right] - reference
    early = feedback[left] - reference
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) <= 0.5 * local_period
    if not np.any(paired):
        raise MeasurementError("no feedback edge within half a period of any reference edge")
    return reference[paired], errors[paired]


def held_cycles(errors, limit):
    """Number of trailing errors with magnitude at most limit."""
    outside = np.flatnonzero(~(np.abs(np.asarray(errors, dtype=float)) <= limit))
    size = np.asarray(errors).size
    return int(size if outside.size == 0 else size - 1 - outside[-1])


def decay_rate(times, errors, final=None):
    """Rate in 1/s of an exponential fit to |errors - final|.

    The fit is a least-squares line through the log of the deviations that lie
    between 90% and 10% of the first one, taken before the deviation first
    drops under 10%. final defaults to the mean of the last quarter of the
    errors.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 4:
        raise MeasurementError(f"decay rate needs at least 4 matching points, got {errors.size}")
    if final is None:
        final = float(np.mean(errors[-(errors.size // 4):]))
    deviation = np.abs(errors - final)
    first = deviation[0]
    if not first > 0:
        raise MeasurementError("the first error equals the final value, nothing decays")

    settled = np.flatnonzero(deviation < 0.1 * first)
    end = settled[0] if settled.size else deviation.size
    window = np.arange(end)
    window = window[(deviation[window] <= 0.9 * first) & (deviation[window] >= 0.1 * first)]
    if window.size < 3:
        raise MeasurementError(
            f"decay rate needs 3 points between 90% and 10% of the first deviation, got {window.size}"
        )

    slope = np.polyfit(times[window], np.log(deviation[window]), 1)[0]
    if not slope < 0:
        raise MeasurementError("the error does not decay")
    return float(-slope)


RATIO_RANGE = (0.3, 0.99)
RATIO_STEP = 1e-3
MINIMUM_DECAY_CYCLES = 10
# the decay at its first fitted cycle must stand this far above the residual rms
DECAY_SIGNIFICANCE = 5


@dataclass
class Decay:
    """errors[k] = amplitude * ratio**n + alternation * (-1)**n + final, with n = first + k."""
    ratio: float
    amplitude: float
    alternation: float
    final: float
    residual_rms: float
    first: int = 0

    def alternating(self, size):
        """The fitted alternating term at n = 0 to size - 1."""
        return self.alternation * (-1.0) ** np.arange(size)


def _decay_residual(errors, n, ratio):
    columns = np.column_stack([ratio ** n, (-1.0) ** n, np.ones_like(n)])
    coefficients = np.linalg.lstsq(columns, errors, rcond=None)[0]
    return float(np.sum((columns @ coefficients - errors) ** 2)), coefficients


def alternating_decay(errors, first=0):
    """Least-squares fit of a geometric decay with a period-2 term of its own, one value a cycle.

    The ratio is scanned over RATIO_RANGE and refined by a golden-section search about the best
    step of the scan. A ratio at either end of the range is refused, and so is a decay whose size
    at the first cycle is under DECAY_SIGNIFICANCE times the residual rms or a tenth of the
    errors' spread.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise MeasurementError("a decay fit needs one error a cycle")
    if errors.size < MINIMUM_DECAY_CYCLES:
        raise MeasurementError(
            f"a decay fit needs at least {MINIMUM_DECAY_CYCLES} cycles, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error to fit is not finite")
    scale = float(np.ptp(errors))
    if not scale > 0:
        raise MeasurementError("the errors are constant, nothing decays")
    n = first + np.arange(errors.size, dtype=float)

    # scan
    low, high = RATIO_RANGE
    ratios = np.linspace(low, high, int(round((high - low) / RATIO_STEP)) + 1)
    residuals = [_decay_residual(errors, n, ratio)[0] for ratio in ratios]
    best = int(np.argmin(residuals))
    if best in (0, ratios.size - 1):
        raise MeasurementError(
            f"the decay ratio lies at the edge of its range, {ratios[best]:.3f} a cycle")

    # golden-section refinement between the neighbours of the best step
    left, right = ratios[best - 1], ratios[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    inner_left = right - golden * (right - left)
    inner_right = left + golden * (right - left)
    residual_left = _decay_residual(errors, n, inner_left)[0]
    residual_right = _decay_residual(errors, n, inner_right)[0]
    while right - left > 1e-9:
        if residual_left <= residual_right:
            right, inner_right, residual_right = inner_right, inner_left, residual_left
            inner_left = right - golden * (right - left)
            residual_left = _decay_residual(errors, n, inner_left)[0]
        else:
            left, inner_left, residual_left = inner_left, inner_right, residual_right
            inner_right = left + golden * (right - left)
            residual_right = _decay_residual(errors, n, inner_right)[0]
    ratio = 0.5 * (left + right)
    residual, (amplitude, alternation, final) = _decay_residual(errors, n, ratio)

    rms = float(np.sqrt(residual / errors.size))
    start = abs(amplitude) * ratio ** first
    if not (start > DECAY_SIGNIFICANCE * rms and start > 0.1 * scale):
        raise NoDecay(
            f"the deviation does not decay: {start:.3g} at the first cycle against a residual "
            f"of {rms:.3g} rms")
    return Decay(float(ratio), float(amplitude), float(alternation), float(final), rms, first)


def decay_bandwidth(times, errors):
    """Bandwidth in Hz of an alternating_decay fit to errors at times, one a reference cycle.

    The reference frequency is that of the fitted cycles, from their times.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise MeasurementError("a decay fit needs matching one-dimensional times and errors")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("the cycle times of a decay fit must be finite and rising")
    fit = alternating_decay(errors)
    frequency = (times.size - 1) / (times[-1] - times[0])
    return float(-np.log(fit.ratio) * frequency / (2 * np.pi)), fit


def average_power(t, current, vdd, start, stop):
    """Mean power in W delivered by a supply over [start, stop].

    ngspice gives the current through a voltage source from its + to its -
    terminal inside the source, so a supply that delivers power shows a
    negative current. The result is -vdd * mean(current), positive for a
    delivering supply. vdd is a number or an array on the same time axis.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(
            f"power window {start:.6g} to {stop:.6g} s lies outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    power = -np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * current

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.trapezoid(values, times) / (stop - start))


def worst(values, pick="max"):
    """Largest (pick="max") or smallest (pick="min") of values."""
    if pick not in ("max", "min"):
        raise ValueError(f"pick must be 'max' or 'min', not {pick!r}")
    values = np.asarray(list(values), dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value to pick the worst from is not finite")
    return float(np.max(values) if pick == "max" else np.min(values))
