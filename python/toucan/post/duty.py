from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings, duty_cycle
from toucan.waveform import read_raw

# ten reference cycles, both doubled periods of each
MEASURED_PERIODS = 20


def main(run_dir):
    waves = read_raw(Path(run_dir) / "duty.raw", ["v(spine)", "v(tap0)", "v(vdd)"])
    time, spine = waves["v(spine)"]
    tap0 = waves["v(tap0)"][1]
    level = float(np.median(waves["v(vdd)"][1])) / 2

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

    return {"duty_pct": duty_cycle(time, spine, level, start, stop)}
