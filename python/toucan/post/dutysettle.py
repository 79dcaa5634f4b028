from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.post.duty import line_period_error
from toucan.waveform import read_raw

# run rises 64 logic clocks of a quarter of the reference after duty_enable
SETTLING_PERIODS = 256
DUTY_LOW = 48.5
DUTY_HIGH = 51.5

# duty cycle over 8 reference periods, which averages out the few picoseconds of crossing-time
# noise that the 40 ps maximum step leaves on single edges, and is still short beside the loop
WINDOW_PERIODS = 16

# the spine and the line are checked over the last reference periods before run
CHECKED_PERIODS = 10
ALIGNMENT_LIMIT = 0.03
FIRST_DELAY_LIMIT = 0.2

# both rails must reach one preset level within this by the end of reset, so the settling
# run, which starts from ground, stands for a start from the supply too
PRESET_AGREEMENT = 0.01

# settling phases of the settling run, in the order they run
PHASES = ("from_preset", "240_to_160", "160_to_240")


def window_duties(time, wave, level, periods=WINDOW_PERIODS):
    """Start, end and duty cycle in percent of every run of consecutive periods of wave.

    A period runs from one rising edge to the next. Windows slide by one period, and an even
    number of periods holds as many of each doubled period.
    """
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    if rises.size < periods + 1:
        raise MeasurementError(f"{rises.size} rising edges, a window of {periods} periods needs {periods + 1}")
    following = np.append(falls, np.inf)[np.searchsorted(falls, rises[:-1], side="right")]
    high = np.where(following < rises[1:], following - rises[:-1], rises[1:] - rises[:-1])
    total = np.concatenate(([0.0], np.cumsum(high)))
    starts, ends = rises[:-periods], rises[periods:]
    return starts, ends, 100.0 * (total[periods:] - total[:-periods]) / (ends - starts)


def settling_time(starts, ends, duties, start, deadline, low=DUTY_LOW, high=DUTY_HIGH):
    """Time from start to the end of the first window from which every window up to the deadline
    lies within low to high percent. Raises if the last window before the deadline is outside."""
    inside = (starts >= start) & (ends <= deadline)
    ends, duties = ends[inside], duties[inside]
    if ends.size == 0:
        raise MeasurementError(f"no window of periods between {start:.6g} and {deadline:.6g} s")
    outside = np.flatnonzero((duties < low) | (duties > high))
    if outside.size and outside[-1] == duties.size - 1:
        raise MeasurementError(
            f"duty cycle {duties[-1]:.2f}% at {deadline:.6g} s, not settled to {low} to {high}%"
        )
    first = outside[-1] + 1 if outside.size else 0
    return float(ends[first] - start), float(duties[-1])


def phase_windows(time, enable, level):
    """Start and end of each interval in which enable is high; the last may run to the end."""
    rises = crossings(time, enable, level, "rise")
    falls = crossings(time, enable, level, "fall")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if later.size else float(time[-1])))
    return windows


def preset_level(time, integrate, preset, level):
    """Integrator voltage where preset falls, which ends reset."""
    falls = crossings(time, preset, level, "fall")
    if falls.size != 1:
        raise MeasurementError(f"preset falls {falls.size} times, expected once")
    return float(np.interp(falls[0], time, integrate))


def main(run_dir):
    run_dir = Path(run_dir)
    reset = read_raw(run_dir / "dutysettle_reset.raw", ["v(xdut.integrate)", "v(preset)", "v(vdd)"])
    waves = read_raw(
        run_dir / "dutysettle.raw",
        ["v(spine)", "v(tap0)", "v(tap8)", "v(vdd)", "v(duty_enable)", "v(preset)", "v(xdut.integrate)"],
    )
    time, spine = waves["v(spine)"]
    tap0 = waves["v(tap0)"][1]
    tap8 = waves["v(tap8)"][1]
    integrate = waves["v(xdut.integrate)"][1]
    level = float(np.median(waves["v(vdd)"][1])) / 2

    # reset from either rail
    reset_time, reset_integrate = reset["v(xdut.integrate)"]
    reset_level = float(np.median(reset["v(vdd)"][1])) / 2
    from_supply = preset_level(reset_time, reset_integrate, reset["v(preset)"][1], reset_level)
    from_ground = preset_level(time, integrate, waves["v(preset)"][1], level)
    if abs(from_supply - from_ground) > PRESET_AGREEMENT:
        raise MeasurementError(
            f"reset leaves the integrator at {from_supply:.4f} V from the supply and {from_ground:.4f} V "
            f"from ground, more than {1e3 * PRESET_AGREEMENT:.0f} mV apart"
        )
    figures = {"preset_from_supply_v": from_supply, "preset_from_ground_v": from_ground}

    # the line must start at one period, not on a harmonic
    references = crossings(time, tap0, level, "rise")
    feedbacks = crossings(time, tap8, level, "rise")
    if references.size < 2 or not np.any(feedbacks > references[0]):
        raise MeasurementError("tap 0 or tap 8 has too few edges to time the line")
    first_delay = (feedbacks[feedbacks > references[0]][0] - references[0]) / (references[1] - references[0])
    if abs(first_delay - 1) > FIRST_DELAY_LIMIT:
        raise MeasurementError(f"the line delays the first edge by {first_delay:.2f} periods, not one")

    windows = phase_windows(time, waves["v(duty_enable)"][1], level)
    if len(windows) != len(PHASES):
        raise MeasurementError(f"{len(windows)} enabled phases, expected {len(PHASES)}")
    starts, ends, duties = window_duties(time, spine, level)
    spine_rises = crossings(time, spine, level, "rise")

    failures = []
    for case, (start, stop) in zip(PHASES, windows):
        after = references[references > start]
        if after.size < SETTLING_PERIODS:
            raise MeasurementError(
                f"{case}: {after.size} reference periods after duty_enable, {SETTLING_PERIODS} needed"
            )
        deadline = float(after[SETTLING_PERIODS - 1])
        if deadline > stop:
            raise MeasurementError(f"{case}: duty_enable falls before the {SETTLING_PERIODS}th reference period")

        # the spine must run at twice the reference, and the line hold one period
        checked = float(after[SETTLING_PERIODS - 1 - CHECKED_PERIODS])
        count = np.count_nonzero((spine_rises >= checked) & (spine_rises < deadline))
        if abs(count - 2 * CHECKED_PERIODS) > 1:
            raise MeasurementError(
                f"{case}: {count} spine periods in {CHECKED_PERIODS} reference periods before run"
            )
        period = float(after[SETTLING_PERIODS - 1] - after[SETTLING_PERIODS - 2])
        near = (time >= after[SETTLING_PERIODS - 3 - CHECKED_PERIODS]) & (time <= deadline + 1.5 * period)
        alignment, _ = line_period_error(time[near], tap0[near], tap8[near], level, checked, deadline)
        if alignment > ALIGNMENT_LIMIT:
            raise MeasurementError(
                f"{case}: tap 8 is {100 * alignment:.2f}% of a period off tap 0, at most {100 * ALIGNMENT_LIMIT:.0f}%"
            )

        try:
            settle, final = settling_time(starts, ends, duties, start, deadline)
        except MeasurementError as error:
            failures.append(f"{case}: {error}")
            continue
        figures[f"settle_{case}_ns"] = 1e9 * settle
        figures[f"duty_{case}_pct"] = final
        figures[f"integrate_{case}_v"] = float(np.interp(deadline, time, integrate))

    if failures:
        settled = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        raise MeasurementError("; ".join(failures) + f" (measured: {settled})")
    return figures
