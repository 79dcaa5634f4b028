from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings, phase_errors
from toucan.waveform import read_raw

# one run for each reference period, written as pump1.raw .. pump4.raw
RUNS = 4

SETTLING_CYCLES = 3
MEASURED_CYCLES = 10


def _integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def operating_point(path):
    """Mean phase error (tap 8 minus the nearest tap 0 edge) and mean pump output current of one run."""
    waves = read_raw(path, ["v(tap0)", "v(tap8)", "i(vcontrol)"])
    time, tap0 = waves["v(tap0)"]
    _, tap8 = waves["v(tap8)"]

    # the bench source sits between the held level and control, so it carries the pump's output negated
    current = -waves["i(vcontrol)"][1]

    swing = float(np.max(tap0) - np.min(tap0))
    if swing < 0.5:
        raise MeasurementError(f"{path}: tap 0 swings only {swing:.3g} V")
    level = 0.5 * (np.max(tap0) + np.min(tap0))

    reference = crossings(time, tap0, level, "rise")
    needed = SETTLING_CYCLES + MEASURED_CYCLES + 1
    if reference.size < needed:
        raise MeasurementError(f"{path}: {reference.size} rising edges on tap 0, at least {needed} are needed")
    measured = reference[SETTLING_CYCLES:needed]

    feedback = crossings(time, tap8, level, "rise")
    paired, errors = phase_errors(measured[:-1], feedback)
    if paired.size != MEASURED_CYCLES:
        raise MeasurementError(
            f"{path}: tap 8 within half a period of {paired.size} of {MEASURED_CYCLES} tap 0 edges"
        )

    # whole periods from mid-cycle to mid-cycle, so no pump pulse is cut
    half = 0.5 * np.diff(measured)
    start, stop = measured[0] + half[0], measured[-1] + half[-1]
    average = _integral(time, current, start, stop) / (stop - start)
    return float(np.mean(errors)), average, float(np.mean(np.diff(measured)))


def offset(errors, currents):
    """Phase error at zero average current from a line through the runs, and the slope in A/s."""
    errors = np.asarray(errors, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if errors.size < 2 or np.ptp(errors) <= 0:
        raise MeasurementError("the runs do not span a range of phase error")
    slope, intercept = np.polyfit(errors, currents, 1)

    # a late tap 8 means a slow line, which must make the pump source current
    if slope <= 0:
        raise MeasurementError(
            f"average current falls as tap 8 lags ({slope * 1e-3:.3g} uA/ns), up and down are swapped"
        )
    zero = -intercept / slope
    span = np.ptp(errors)
    if not errors.min() - span <= zero <= errors.max() + span:
        raise MeasurementError(f"zero current at {zero * 1e12:.1f} ps, far outside the runs")
    return float(zero), float(slope)


def main(run_dir):
    run_dir = Path(run_dir)
    points = [operating_point(run_dir / f"pump{run}.raw") for run in range(1, RUNS + 1)]
    errors, currents, periods = zip(*points)
    zero, slope = offset(errors, currents)
    return {
        "offset_ps": abs(zero) * 1e12,
        "offset_signed_ps": zero * 1e12,
        "slope_ua_per_ns": slope * 1e-3,
        "pump_current_ua": slope * float(np.mean(periods)) * 1e6,
    }
