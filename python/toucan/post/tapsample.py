from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

SETTLE_TIME = 1e-9

# a sample is settled when it is within this fraction of the supply from a rail
SETTLED_FRACTION = 0.1

# data edges further than this from a clock edge belong to no sampling point
PAIRING_WINDOW = 300e-12

# the first clock edges come before the swept data, while the bench starts
CLOCK_TO_Q_SKIP = 2


def _edge_time(time, wave, start, low, high, edge):
    """Time the wave takes from low to high (rise) or high to low (fall) after start."""
    first = crossings(time, wave, low if edge == "rise" else high, edge)
    last = crossings(time, wave, high if edge == "rise" else low, edge)
    first = first[first >= start]
    if first.size == 0:
        raise MeasurementError(f"no clock {edge} after {start:.6g} s")
    last = last[last >= first[0]]
    if last.size == 0:
        raise MeasurementError(f"clock {edge} after {first[0]:.6g} s never completes")
    return last[0] - first[0]


def classify(time, sample, clock_edge, rising, supply):
    """'new', 'old' or 'unsettled' for the sample taken at clock_edge.

    The sample must be within SETTLED_FRACTION of the supply from the new or the
    old data value from SETTLE_TIME to twice SETTLE_TIME after the clock edge. A
    sample that crossed half the supply more than once after the clock edge
    glitched, and counts as unsettled. The sample may already hold the new value
    before the edge, when the previous sample missed its own data edge.
    """
    new, old = (supply, 0.0) if rising else (0.0, supply)
    band = SETTLED_FRACTION * supply
    held = sample[(time >= clock_edge + SETTLE_TIME) & (time <= clock_edge + 2 * SETTLE_TIME)]
    if held.size == 0:
        raise MeasurementError(f"no sample points after the clock edge at {clock_edge:.6g} s")

    span = (time >= clock_edge) & (time <= clock_edge + 2 * SETTLE_TIME)
    passes = sum(crossings(time[span], sample[span], supply / 2, edge).size for edge in ("rise", "fall"))

    if passes > 1:
        return "unsettled"
    if np.all(np.abs(held - new) <= band):
        return "new"
    if np.all(np.abs(held - old) <= band):
        return "old"
    return "unsettled"


def window_edges(offsets, outcomes):
    """Latest offset of the leading run of 'new' and earliest of the trailing run of 'old'."""
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    outcomes = [outcomes[i] for i in order]
    if not outcomes or outcomes[0] != "new":
        raise MeasurementError("the earliest data edge was not caught, the sweep starts too late")
    if outcomes[-1] != "old":
        raise MeasurementError("the latest data edge was caught, the sweep ends too early")
    first_other = next(i for i, outcome in enumerate(outcomes) if outcome != "new")
    last_other = max(i for i, outcome in enumerate(outcomes) if outcome != "old")
    return float(offsets[first_other - 1]), float(offsets[last_other + 1])


def main(run_dir):
    names = ["v(vdd)", "v(clock)", "v(tap1)", "v(sample1)", "v(tap2)", "v(sample2)"]
    waves = read_raw(Path(run_dir) / "tapsample.raw", names)
    time, clock = waves["v(clock)"]
    supply = float(np.median(waves["v(vdd)"][1]))
    if not supply > 0:
        raise MeasurementError(f"supply reads {supply} V")
    half = supply / 2
    sweep, sweep_sample = waves["v(tap1)"][1], waves["v(sample1)"][1]
    settled, settled_sample = waves["v(tap2)"][1], waves["v(sample2)"][1]

    clock_edges = crossings(time, clock, half, "rise")
    clock_edges = clock_edges[clock_edges + 2 * SETTLE_TIME <= time[-1]]
    if clock_edges.size < CLOCK_TO_Q_SKIP + 4:
        raise MeasurementError(f"{clock_edges.size} whole clock cycles, too few to measure")

    # swept data edge against each clock edge
    data_edges = [(edge, True) for edge in crossings(time, sweep, half, "rise")]
    data_edges += [(edge, False) for edge in crossings(time, sweep, half, "fall")]
    if not data_edges:
        raise MeasurementError("tap1 never switches")
    data_times = np.array([edge for edge, _ in data_edges])
    points = {True: ([], []), False: ([], [])}
    for clock_edge in clock_edges:
        nearest = int(np.argmin(np.abs(data_times - clock_edge)))
        if abs(data_times[nearest] - clock_edge) > PAIRING_WINDOW:
            continue
        data_edge, rising = data_edges[nearest]
        outcome = classify(time, sweep_sample, clock_edge, rising, supply)
        points[rising][0].append(data_edge - clock_edge)
        points[rising][1].append(outcome)

    setups, holds = [], []
    for rising in (True, False):
        offsets, outcomes = points[rising]
        if len(offsets) < 3:
            kind = "rising" if rising else "falling"
            raise MeasurementError(f"{len(offsets)} {kind} data edges near the clock, too few to sweep")
        latest_new, earliest_old = window_edges(offsets, outcomes)
        setups.append(-latest_new)
        holds.append(earliest_old)
    setup, hold = max(setups), max(holds)

    # clock to q on tap2, whose data settles 1.25 ns ahead of the clock
    delays = []
    for clock_edge in clock_edges[CLOCK_TO_Q_SKIP:]:
        before = np.interp(clock_edge, time, settled_sample)
        edge = "rise" if before < half else "fall"
        after = crossings(time, settled_sample, half, edge)
        after = after[(after > clock_edge) & (after < clock_edge + SETTLE_TIME)]
        if after.size != 1:
            raise MeasurementError(f"tap2 sample does not toggle once after the clock edge at {clock_edge:.6g} s")
        delays.append(after[0] - clock_edge)

    # sample clock edges with every flop on it
    low, high = 0.2 * supply, 0.8 * supply
    start = clock_edges[CLOCK_TO_Q_SKIP] - 1e-9
    rise = _edge_time(time, clock, start, low, high, "rise")
    fall = _edge_time(time, clock, start, low, high, "fall")

    return {
        "aperture_ps": (setup + hold) * 1e12,
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "clock_to_q_ps": max(delays) * 1e12,
        "clock_rise_ps": rise * 1e12,
        "clock_fall_ps": fall * 1e12,
    }
