from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, alternation, crossings, phase_errors
from toucan.waveform import read_raw

SETTLING_CYCLES = 13
MEASURED_CYCLES = 4

# a line further than this from one period of delay was not set up by the search
DELAY_TOLERANCE = 5e-12

TAPS = [f"v(tap{k})" for k in range(9)]


def tap_offsets(time, waves, reference, period):
    """Mean time of each tap's edge after a tap 0 rise, less k/8 of the period, for taps 1 to 8.

    Every stage inverts, so an odd tap falls where an even tap rises. An edge further than a
    sixteenth of the period from its place is refused, as is a tap with no such edge.
    """
    offsets = {}
    for k in range(1, 9):
        wave = waves[f"v(tap{k})"][1]
        level = (wave.max() + wave.min()) / 2
        found = crossings(time, wave, level, "fall" if k % 2 else "rise")
        if found.size == 0:
            raise MeasurementError(f"tap {k} has no {'falling' if k % 2 else 'rising'} edge")
        expected = reference + k * period / 8
        nearest = found[np.clip(np.searchsorted(found, expected), 1, found.size - 1) - 1]
        later = found[np.clip(np.searchsorted(found, expected), 0, found.size - 1)]
        nearest = np.where(np.abs(later - expected) < np.abs(nearest - expected), later, nearest)
        errors = nearest - expected
        if np.max(np.abs(errors)) > period / 16:
            raise MeasurementError(
                f"tap {k} edge {np.max(np.abs(errors)) * 1e12:.0f} ps from k/8 of the period"
            )
        offsets[k] = float(np.mean(errors))
    return offsets


def main(run_dir):
    waves = read_raw(Path(run_dir) / "taps.raw", TAPS + ["v(trigger)"])
    time, tap0 = waves["v(tap0)"]
    tap8 = waves["v(tap8)"][1]
    trigger = waves["v(trigger)"][1]

    level = (tap0.max() + tap0.min()) / 2
    reference = crossings(time, tap0, level, "rise")
    if reference.size < SETTLING_CYCLES + MEASURED_CYCLES + 1:
        raise MeasurementError(
            f"{reference.size} tap0 edges, at least {SETTLING_CYCLES + MEASURED_CYCLES + 1} are needed"
        )
    start, stop = reference[SETTLING_CYCLES], reference[-1]

    # tap8 must sit on the next tap0 edge
    feedback = crossings(time, tap8, level, "rise")
    _, errors = phase_errors(reference[SETTLING_CYCLES:], feedback)
    if np.max(np.abs(errors)) > DELAY_TOLERANCE:
        raise MeasurementError(
            f"line not at one period of delay, tap8 up to {np.max(np.abs(errors)) * 1e12:.1f} ps from tap0"
        )

    # two trigger pulses a reference cycle, from tap4 and tap8, each later than its tap edge
    pulses = crossings(time, trigger, (trigger.max() + trigger.min()) / 2, "rise")
    pulses = pulses[(pulses >= start) & (pulses < stop)]
    cycles = reference.size - 1 - SETTLING_CYCLES
    if pulses.size != 2 * cycles:
        raise MeasurementError(f"{pulses.size} trigger pulses in {cycles} reference cycles, expected {2 * cycles}")

    figures = {"alternation_ps": alternation(pulses) * 1e12}

    # tap spacing at lock, tap 0 edges of the measured cycles
    measured = reference[SETTLING_CYCLES:-1]
    period = float(np.mean(np.diff(reference[SETTLING_CYCLES:])))
    offsets = tap_offsets(time, waves, measured, period)
    for k, offset in offsets.items():
        figures[f"tap{k}_offset_ps"] = offset * 1e12
    worst = max(offsets.values(), key=abs)
    figures["tap_offset_worst_ps"] = worst * 1e12
    return figures
