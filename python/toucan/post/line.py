import sys
from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

BANDS = (0, 1, 2)

# overdrive 0.275 V gives the long end of a band, 0.675 V the short end
ENDS = ("low", "high")

# the first edge after the operating point differs while the floating
# plates of the unused band capacitors charge, so only the last two count
SETTLED_TOLERANCE = 0.02


def line_delay(path):
    """Rising tap 0 to tap 8 delay in seconds from the last edge pair of a run."""
    waves = read_raw(path, ["v(tap0)", "v(tap8)"])
    time, tap0 = waves["v(tap0)"]
    _, tap8 = waves["v(tap8)"]

    swing = float(np.max(tap0) - np.min(tap0))
    if swing < 0.5:
        raise MeasurementError(f"{path}: tap 0 swings only {swing:.3g} V")
    level = 0.5 * (np.max(tap0) + np.min(tap0))

    # pair edges by count, every tap 0 edge must reach tap 8 before the run ends
    reference = crossings(time, tap0, level, "rise")
    feedback = crossings(time, tap8, level, "rise")
    if reference.size < 2:
        raise MeasurementError(f"{path}: {reference.size} rising edges on tap 0, at least 2 are needed")
    if feedback.size != reference.size:
        raise MeasurementError(
            f"{path}: {feedback.size} rising edges on tap 8 for {reference.size} on tap 0"
        )
    delays = feedback - reference
    if np.any(delays <= 0):
        raise MeasurementError(f"{path}: tap 8 rises before tap 0")
    last, before = delays[-1], delays[-2]
    if abs(last - before) > SETTLED_TOLERANCE * last:
        raise MeasurementError(
            f"{path}: delay not settled, {before * 1e9:.4g} ns then {last * 1e9:.4g} ns"
        )
    return float(last)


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
