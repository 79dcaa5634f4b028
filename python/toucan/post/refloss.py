from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

# the reference counts as running at a time if it had an edge this recently
RUNNING_GAP = 10e-9

# lost must fall within this time after clear does
CLEAR_DELAY = 5e-9


def reference_edges(time, clock, level):
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    return np.sort(np.concatenate((rises, falls)))


def last_edge_before(edges, times):
    """The last reference edge before each time, or -inf where there is none."""
    index = np.searchsorted(edges, times) - 1
    padded = np.concatenate(([-np.inf], edges))
    return padded[index + 1]


def running(edges, times, gap=RUNNING_GAP):
    return np.asarray(times) - last_edge_before(edges, times) < gap


def trips(edges, lost_rises, clock_high_at, gap=RUNNING_GAP):
    """Trip times from the last reference edge, split by the level the reference stopped at.

    Returns the trips with the reference stopped low, those with it stopped high, and the
    number of false trips, rises of lost while the reference was running.
    """
    lost_rises = np.asarray(lost_rises, dtype=float)
    live = running(edges, lost_rises, gap)
    delays = lost_rises - last_edge_before(edges, lost_rises)
    stopped = ~live & np.isfinite(delays)
    high = np.asarray([clock_high_at(t) for t in lost_rises], dtype=bool)
    return delays[stopped & ~high], delays[stopped & high], int(np.count_nonzero(live))


def single(values, what):
    values = np.asarray(values, dtype=float)
    if values.size != 1:
        raise MeasurementError(f"{values.size} trips {what}, exactly one is expected")
    return float(values[0])


def held_and_cleared(edges, trip_time, lost_falls, clear_rises, clear_falls, gap=RUNNING_GAP):
    """Whether lost stayed high from its trip until clear came with edges, and whether that clear dropped it.

    A clear pulse while the reference is still absent must leave lost high, so it counts
    towards held.
    """
    clear_rises = np.asarray(clear_rises, dtype=float)
    clear_falls = np.asarray(clear_falls, dtype=float)
    lost_falls = np.asarray(lost_falls, dtype=float)

    later = clear_rises[clear_rises > trip_time]
    with_edges = later[running(edges, later, gap)]
    if with_edges.size == 0:
        raise MeasurementError("clear never rises with reference edges present after the trip")
    clear_time = with_edges[0]
    if not np.any((edges > trip_time) & (edges < clear_time)):
        raise MeasurementError("the reference did not return between the trip and the clear")
    ending = clear_falls[clear_falls > clear_time]
    if ending.size == 0:
        raise MeasurementError("clear never falls after the clear that should drop lost")

    held = not np.any((lost_falls > trip_time) & (lost_falls < clear_time))
    cleared = bool(np.any((lost_falls >= clear_time) & (lost_falls <= ending[0] + CLEAR_DELAY)))
    return int(held), int(cleared)


def main(run_dir):
    path = Path(run_dir) / "refloss.raw"
    waves = read_raw(path, ["v(clock)", "v(clear)", "v(lost)"])
    time, clock = waves["v(clock)"]
    clear = waves["v(clear)"][1]
    lost = waves["v(lost)"][1]
    try:
        swing = float(np.max(clock) - np.min(clock))
        if swing < 0.5:
            raise MeasurementError(f"clock swings only {swing:.3g} V")
        level = 0.5 * (np.max(clock) + np.min(clock))

        edges = reference_edges(time, clock, level)
        lost_rises = crossings(time, lost, level, "rise")
        lost_falls = crossings(time, lost, level, "fall")

        def clock_high_at(moment):
            return np.interp(moment, time, clock) > level

        stopped_low, stopped_high, false_trips = trips(edges, lost_rises, clock_high_at)
        trip_low = single(stopped_low, "with the reference stopped low")
        trip_high = single(stopped_high, "with the reference stopped high")
        trip_time = lost_rises[np.isclose(lost_rises - last_edge_before(edges, lost_rises), trip_low)][0]
        held, cleared = held_and_cleared(
            edges,
            trip_time,
            lost_falls,
            crossings(time, clear, level, "rise"),
            crossings(time, clear, level, "fall"),
        )
    except MeasurementError as failure:
        raise MeasurementError(f"{path}: {failure}") from failure

    return {
        "trip_ns": trip_low * 1e9,
        "trip_high_ns": trip_high * 1e9,
        "false_trips": false_trips,
        "held": held,
        "cleared": cleared,
    }
