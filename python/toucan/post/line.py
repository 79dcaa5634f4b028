import sys
from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

BANDS = (0, 1, 2)

# the low end of the usable window gives the long end of a band, the high end the short end
ENDS = ("low", "high")

# pulses measured at the end of each run, after the start-up drift
MEASURED_PULSES = 4
SETTLED_TOLERANCE = 0.01

# the bench sets the clock period from a shorter run at the same point
PERIOD_TOLERANCE = 0.03


def line_delay(path):
    """Rising tap 0 to tap 8 delay in seconds with a continuous clock whose period equals it."""
    waves = read_raw(path, ["v(tap0)", "v(tap8)", "searched"])
    if np.any(waves["searched"][1] < 0.5):
        raise MeasurementError(
            f"{path}: the line lost a pulse while the bench searched for the clock period, "
            "so no period equal to the delay was found"
        )
    time, tap0 = waves["v(tap0)"]
    _, tap8 = waves["v(tap8)"]

    swing = float(np.max(tap0) - np.min(tap0))
    if swing < 0.5:
        raise MeasurementError(f"{path}: tap 0 swings only {swing:.3g} V")
    level = 0.5 * (np.max(tap0) + np.min(tap0))

    reference = crossings(time, tap0, level, "rise")
    feedback = crossings(time, tap8, level, "rise")
    if reference.size < MEASURED_PULSES + 2:
        raise MeasurementError(
            f"{path}: {reference.size} rising edges on tap 0, at least {MEASURED_PULSES + 2} are needed"
        )
    if feedback.size == 0:
        raise MeasurementError(f"{path}: tap 8 never rises, the line lost every pulse")
    period = float(np.median(np.diff(reference[-MEASURED_PULSES - 1:])))

    # pulse k on tap 8 pairs with pulse k on tap 0, so a lost pulse leaves
    # tap 0 edges without a partner before the last delay of the run
    rough = feedback[0] - reference[0]
    expected = int(np.count_nonzero(reference + rough < time[-1] - 0.1 * period))
    if feedback.size < expected:
        raise MeasurementError(
            f"{path}: {feedback.size} rising edges on tap 8 for {expected} on tap 0, the line lost a pulse"
        )
    if feedback.size > reference.size:
        raise MeasurementError(
            f"{path}: {feedback.size} rising edges on tap 8 for {reference.size} on tap 0"
        )
    delays = feedback - reference[:feedback.size]
    if np.any(delays <= 0):
        raise MeasurementError(f"{path}: tap 8 rises before tap 0")
    if delays.size < MEASURED_PULSES:
        raise MeasurementError(f"{path}: only {delays.size} pulses reach tap 8")

    last = delays[-MEASURED_PULSES:]
    delay = float(np.mean(last))
    if np.ptp(last) > SETTLED_TOLERANCE * delay:
        raise MeasurementError(
            f"{path}: delay not settled, {np.min(last) * 1e9:.4g} to {np.max(last) * 1e9:.4g} ns"
        )
    if abs(delay - period) > PERIOD_TOLERANCE * delay:
        raise MeasurementError(
            f"{path}: clock period {period * 1e9:.4g} ns does not match the delay {delay * 1e9:.4g} ns"
        )
    return delay


def band_figures(delays):
    """Figures from a dict (band, end) -> delay in seconds."""
    shorts = [min(delays[(band, end)] for end in ENDS) for band in BANDS]
    longs = [max(delays[(band, end)] for end in ENDS) for band in BANDS]
    span = max(longs) - min(shorts)
    if span <= 0:
        raise MeasurementError("the bands cover no delay span")

    # negative when adjacent bands leave a gap
    overlaps = [
        min(longs[band], longs[band + 1]) - max(shorts[band], shorts[band + 1])
        for band in BANDS[:-1]
    ]

    figures = {
        "min_delay_ns": shorts[0] * 1e9,
        "max_delay_ns": longs[-1] * 1e9,
        "overlap_pct": 100 * min(overlaps) / span,
    }
    for band in BANDS:
        figures[f"band{band}_short_ns"] = shorts[band] * 1e9
        figures[f"band{band}_long_ns"] = longs[band] * 1e9
    return figures


def main(run_dir):
    run_dir = Path(run_dir)
    delays = {
        (band, end): line_delay(run_dir / f"band{band}_{end}.raw") for band in BANDS for end in ENDS
    }
    figures = band_figures(delays)

    _, replica = read_raw(run_dir / "band0_low.raw", ["v(replica)"])["v(replica)"]
    figures["replica_v"] = float(replica[-1])
    return figures


if __name__ == "__main__":
    try:
        results = main(sys.argv[1])
    except Exception as error:
        sys.exit(f"line: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
