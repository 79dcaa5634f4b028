from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

# a high or low phase shorter than this share of the faster clock's period is a runt
RUNT_FRACTION = 0.45

# a running spine with no edge for this many periods of the slower clock has stuck
STUCK_PERIODS = 4


def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and spine must be one-dimensional arrays of one length")
    if t.size < 3:
        raise MeasurementError(f"the spine has {t.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the spine holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("the spine's time axis does not rise")
    return t, v


def spine_edges(t, v, vdd):
    """Rising and falling mid-supply crossings, in time order, checked to alternate."""
    t, v = check_trace(t, v)
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    for (first_time, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            kind = "rising" if first else "falling"
            raise MeasurementError(f"two {kind} edges in a row on the spine at {first_time * 1e9:.3f} ns")
    return np.array([time for time, _ in edges]), np.array([kind for _, kind in edges], dtype=int)


def phases(times, kinds):
    """Each whole phase between two edges as (start, duration, level), level 1 for high."""
    return [(float(start), float(stop - start), int(kind))
            for start, stop, kind in zip(times[:-1], times[1:], kinds[:-1])]


def shortest_phase(times, kinds):
    """The shortest whole phase as (start, duration, level)."""
    found = phases(times, kinds)
    if not found:
        raise MeasurementError("the spine has no whole phase")
    return min(found, key=lambda phase: phase[1])


def runts(times, kinds, shortest):
    return [phase for phase in phases(times, kinds) if phase[1] < shortest]


def check_running(times, windows, bound):
    """Fail if a window in which the spine must run holds a gap between edges longer than bound."""
    for start, stop, label in windows:
        if not stop > start:
            raise MeasurementError(f"window '{label}' is empty ({start:.6g} to {stop:.6g} s)")
        inside = times[(times > start) & (times < stop)]
        marks = np.concatenate(([start], inside, [stop]))
        gaps = np.diff(marks)
        longest = int(np.argmax(gaps))
        if gaps[longest] > bound:
            raise MeasurementError(
                f"spine stuck in '{label}': no edge for {gaps[longest] * 1e9:.2f} ns from "
                f"{marks[longest] * 1e9:.3f} ns, bound {bound * 1e9:.2f} ns")


def stuck(times, windows, bound):
    """Labels of the windows in which the spine holds still for longer than bound."""
    found = []
    for start, stop, label in windows:
        try:
            check_running(times, [(start, stop, label)], bound)
        except MeasurementError as error:
            if not str(error).startswith("spine stuck"):
                raise
            found.append(label)
    return found


def held_edges(times, windows):
    """Edges that fall inside windows in which the spine must be held still."""
    found = 0
    for start, stop, label in windows:
        if not stop > start:
            raise MeasurementError(f"window '{label}' is empty ({start:.6g} to {stop:.6g} s)")
        found += int(np.count_nonzero((times > start) & (times < stop)))
    return found


def count(t, v, vdd, faster_period, slower_period, running):
    """Runt phases of the spine, and a MeasurementError if the spine sticks where it must run.

    running lists (start, stop, label) windows in which the spine must toggle.
    """
    if not (faster_period > 0 and slower_period >= faster_period):
        raise MeasurementError("the clock periods must be positive, the slower one the longer")
    times, kinds = spine_edges(t, v, vdd)
    check_running(times, running, STUCK_PERIODS * slower_period)
    return runts(times, kinds, RUNT_FRACTION * faster_period)


def count_file(path, vdd, faster_period, slower_period, running, name="v(spine)"):
    trace = read_raw(Path(path), [name])[name]
    return count(trace[0], trace[1], vdd, faster_period, slower_period, running)
