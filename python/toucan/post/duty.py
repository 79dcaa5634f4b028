import sys
from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings, duty_cycle
from toucan.waveform import read_raw

# ten reference cycles, both doubled periods of each; the duty of single cycles scatters by up
# to 0.14 points at the fast corner
MEASURED_PERIODS = 20

# the mean duty of the first five measured cycles against that of the last five, which a loop
# still settling (time constant about 40 ns) moves by about half its remaining error
SETTLED_LIMIT = 0.1

# the row's limits; an unsettled duty outside them and moving away from 50% can only end further
# out, so its measured value is a true bound and is given as the figure
DUTY_LOW = 48
DUTY_HIGH = 52

# the line must hold one period, tap 4 then sits half way; the first edge through the line
# differs from the settled delay by about 1%, so a line at two periods is far outside
ALIGNMENT_LIMIT = 0.01
FIRST_DELAY_LIMIT = 0.2


def line_period_error(time, tap0, tap8, level, start, stop):
    """Largest error of tap 8 from one period after tap 0, as a fraction of the period,
    and the first edge's delay through the line in periods."""
    references = crossings(time, tap0, level, "rise")
    feedbacks = crossings(time, tap8, level, "rise")
    if references.size < 2 or feedbacks.size < 1:
        raise MeasurementError("tap 0 or tap 8 has too few edges to time the line")
    period = float(np.median(np.diff(references)))
    inside = references[(references >= start) & (references < stop)]
    if inside.size == 0:
        raise MeasurementError("no tap 0 edge in the measured window")
    nearest = feedbacks[np.abs(feedbacks[:, None] - inside[None, :]).argmin(axis=0)]
    alignment = float(np.max(np.abs(nearest - inside))) / period
    first = feedbacks[feedbacks > references[0]]
    if first.size == 0:
        raise MeasurementError("no tap 8 edge after the first tap 0 edge")
    return alignment, float(first[0] - references[0]) / period


def cycle_duties(time, spine, level, rises):
    """Duty of each reference cycle, from every other rise to the rise two later."""
    return [duty_cycle(time, spine, level, rises[k], rises[k + 2]) for k in range(0, rises.size - 2, 2)]


def main(run_dir):
    waves = read_raw(Path(run_dir) / "duty.raw", ["v(spine)", "v(tap0)", "v(tap8)", "v(vdd)"])
    time, spine = waves["v(spine)"]
    level = float(np.median(waves["v(vdd)"][1])) / 2
    return measure(time, spine, waves["v(tap0)"][1], waves["v(tap8)"][1], level)


def measure(time, spine, tap0, tap8, level):
    rises = crossings(time, spine, level, "rise")
    if rises.size < MEASURED_PERIODS + 1:
        raise MeasurementError(f"{rises.size} spine edges, at least {MEASURED_PERIODS + 1} are needed")
    start, stop = rises[-MEASURED_PERIODS - 1], rises[-1]

    # the spine must run at twice the reference in the window
    references = crossings(time, tap0, level, "rise")
    cycles = np.count_nonzero((references >= start) & (references < stop))
    if abs(2 * cycles - MEASURED_PERIODS) > 1:
        raise MeasurementError(
            f"{MEASURED_PERIODS} spine periods span {cycles} reference cycles, expected {MEASURED_PERIODS // 2}"
        )

    # the line must be at one period, not off it or on a harmonic
    alignment, first_delay = line_period_error(time, tap0, tap8, level, start, stop)
    if alignment > ALIGNMENT_LIMIT:
        raise MeasurementError(
            f"tap 8 is {100 * alignment:.2f}% of a period off tap 0, at most {100 * ALIGNMENT_LIMIT:.0f}%: "
            "the control search did not converge"
        )
    if abs(first_delay - 1) > FIRST_DELAY_LIMIT:
        raise MeasurementError(f"the line delays the first edge by {first_delay:.2f} periods, not one")

    # the duty loop must have settled, unless it is outside the limits and running away
    duty = duty_cycle(time, spine, level, start, stop)
    cycles = cycle_duties(time, spine, level, rises[-MEASURED_PERIODS - 1:])
    half = len(cycles) // 2
    shift = float(np.mean(cycles[half:]) - np.mean(cycles[:half]))
    if abs(shift) > SETTLED_LIMIT:
        running_away = (duty > DUTY_HIGH and shift > 0) or (duty < DUTY_LOW and shift < 0)
        if not running_away:
            raise MeasurementError(
                f"the duty moves by {shift:+.3f} points between the halves of the measured cycles, "
                f"at most {SETTLED_LIMIT}: the duty loop has not settled"
            )
        print(
            f"toucan.post duty: the duty loop has not settled, it moves by {shift:+.3f} points between "
            f"the halves of the measured cycles away from 50%, so {duty:.3f}% is given as a bound "
            f"outside {DUTY_LOW} to {DUTY_HIGH}%",
            file=sys.stderr,
        )

    return {"duty_pct": duty}
