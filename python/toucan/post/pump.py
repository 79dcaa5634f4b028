from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings, phase_errors
from toucan.waveform import read_raw

MEASURED_CYCLES = 40

# the loop has settled when a line through the window's errors moves less than this across it
DRIFT_LIMIT = 3e-12


def tap_edges(time, tap0, tap8):
    """Rising edges of tap 0 and tap 8 at half the swing of tap 0."""
    swing = float(np.max(tap0) - np.min(tap0))
    if swing < 0.5:
        raise MeasurementError(f"tap 0 swings only {swing:.3g} V")
    level = 0.5 * (np.max(tap0) + np.min(tap0))
    return crossings(time, tap0, level, "rise"), crossings(time, tap8, level, "rise")


def settled_error(reference, feedback, cycles=MEASURED_CYCLES, drift_limit=DRIFT_LIMIT):
    """Mean phase error (tap 8 minus the tap 0 edge it meets) over the last cycles reference edges.

    Returns the mean error and its drift, the change of a fitted line across the window.
    """
    if reference.size < cycles + 1:
        raise MeasurementError(
            f"{reference.size} rising edges on tap 0, at least {cycles + 1} are needed"
        )

    # one edge more, so the last measured edge has a period on both sides
    window = reference[-(cycles + 1):]
    times, errors = phase_errors(window, feedback)
    inside = times < window[-1]
    times, errors = times[inside], errors[inside]
    if times.size != cycles:
        raise MeasurementError(f"tap 8 within half a period of {times.size} of the last {cycles} tap 0 edges")

    slope = np.polyfit(times, errors, 1)[0]
    drift = float(slope * (times[-1] - times[0]))
    if abs(drift) > drift_limit:
        raise MeasurementError(
            f"the phase error still drifts by {drift * 1e12:.1f} ps over the last {cycles} cycles, "
            f"more than {drift_limit * 1e12:.0f} ps, so the loop has not settled"
        )
    return float(np.mean(errors)), drift


def main(run_dir):
    path = Path(run_dir) / "pump.raw"
    waves = read_raw(path, ["v(tap0)", "v(tap8)", "v(control)"])
    time, tap0 = waves["v(tap0)"]
    try:
        reference, feedback = tap_edges(time, tap0, waves["v(tap8)"][1])
        error, drift = settled_error(reference, feedback)
    except MeasurementError as failure:
        raise MeasurementError(f"{path}: {failure}") from failure

    control = waves["v(control)"][1]
    held = time >= reference[-(MEASURED_CYCLES + 1)]
    level = np.trapezoid(control[held], time[held]) / (time[held][-1] - time[held][0])
    return {
        "offset_ps": abs(error) * 1e12,
        "offset_signed_ps": error * 1e12,
        "drift_ps": drift * 1e12,
        "control_v": float(level),
    }
