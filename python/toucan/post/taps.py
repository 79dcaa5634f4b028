from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, alternation, crossings, phase_errors
from toucan.waveform import read_raw

SETTLING_CYCLES = 13

# a line further than this from one period of delay was not set up by the search; the
# line still drifts by about 1 ps a cycle in the measured cycles, which stays inside it
DELAY_TOLERANCE = 5e-12


def main(run_dir):
    waves = read_raw(Path(run_dir) / "taps.raw", ["v(tap0)", "v(tap8)", "v(trigger)"])
    time, tap0 = waves["v(tap0)"]
    tap8 = waves["v(tap8)"][1]
    trigger = waves["v(trigger)"][1]

    level = (tap0.max() + tap0.min()) / 2
    reference = crossings(time, tap0, level, "rise")
    if reference.size < SETTLING_CYCLES + 3:
        raise MeasurementError(f"{reference.size} tap0 edges, at least {SETTLING_CYCLES + 3} are needed")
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

    return {"alternation_ps": alternation(pulses) * 1e12}
