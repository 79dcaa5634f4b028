from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

DIVISION = 4
MEASURED_CYCLES = 16


def divided_edges(time, clock, divided, reset_b):
    """Rising edges of clock and divided, and falling edges of divided, at half the clock swing.

    Only divided edges after reset_b has risen are returned, and the run fails if divided rose
    while reset_b was low.
    """
    swing = float(np.max(clock) - np.min(clock))
    if swing < 0.5:
        raise MeasurementError(f"clock swings only {swing:.3g} V")
    level = 0.5 * (np.max(clock) + np.min(clock))

    releases = crossings(time, reset_b, level, "rise")
    if releases.size != 1:
        raise MeasurementError(f"reset_b rises {releases.size} times, once is expected")
    clock_rises = crossings(time, clock, level, "rise")
    divided_rises = crossings(time, divided, level, "rise")
    divided_falls = crossings(time, divided, level, "fall")
    if np.any(divided_rises < releases[0]) or divided[0] > level:
        raise MeasurementError("divided was high while reset_b held it")
    return clock_rises, divided_rises, divided_falls


def edges_per_cycle(clock_rises, divided_rises):
    """Clock rising edges in each divided cycle, from one divided rising edge to the next."""
    divided_rises = np.asarray(divided_rises, dtype=float)
    if divided_rises.size < MEASURED_CYCLES + 1:
        raise MeasurementError(
            f"{divided_rises.size} divided rising edges, at least {MEASURED_CYCLES + 1} are needed"
        )
    counts = np.diff(np.searchsorted(clock_rises, divided_rises))
    return counts


def check_division(counts, division=DIVISION):
    counts = np.asarray(counts)
    wrong = np.flatnonzero(counts != division)
    if wrong.size:
        raise MeasurementError(
            f"division is wrong in {wrong.size} of {counts.size} divided cycles "
            f"(first at cycle {wrong[0]} with {counts[wrong[0]]} clock edges, mean {np.mean(counts):.4g}), "
            f"{division} are expected"
        )
    return float(np.mean(counts))


def delays(clock_rises, divided_edges):
    """Each divided edge less the last clock rising edge before it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    before = np.searchsorted(clock_rises, divided_edges) - 1
    if np.any(before < 0):
        raise MeasurementError("a divided edge comes before the first clock edge")
    return divided_edges - clock_rises[before]


def main(run_dir):
    path = Path(run_dir) / "divider.raw"
    waves = read_raw(path, ["v(clock)", "v(divided)", "v(reset_b)"])
    time, clock = waves["v(clock)"]
    try:
        clock_rises, divided_rises, divided_falls = divided_edges(
            time, clock, waves["v(divided)"][1], waves["v(reset_b)"][1]
        )
        division = check_division(edges_per_cycle(clock_rises, divided_rises))
        rise_delays = delays(clock_rises, divided_rises)
        falls = divided_falls[(divided_falls > divided_rises[0]) & (divided_falls < divided_rises[-1])]
        fall_delays = delays(clock_rises, falls)
    except MeasurementError as failure:
        raise MeasurementError(f"{path}: {failure}") from failure

    return {
        "division": division,
        "divided_cycles": int(divided_rises.size - 1),
        "divided_delay_ps": float(np.mean(rise_delays)) * 1e12,
        "divided_fall_delay_ps": float(np.mean(fall_delays)) * 1e12,
    }
