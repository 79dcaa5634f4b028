from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

# a pulse may be this much narrower than the reference phase it carries
WIDTH_MARGIN = 0.1

# the first burst must hold one period of delay within this, or the run is not at its point
DELAY_TOLERANCE = 0.05
SETTLING_PULSES = 12
MEASURED_PULSES = 4

# reference edges closer than this to a gate edge may go either way
GATE_RACE = 100e-12

# stage 1 and tap 1 are inverted copies of the reference
INVERTED = ("v(xline.square1)", "v(tap1)")
TRACES = ["v(reference)", "v(gate)", "v(xline.gated)", "v(tap0)", "v(tap8)", *INVERTED]


def whole_pulses(time, wave, level, polarity):
    """Widths of the pulses of one polarity that both start and end inside the run."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    starts, ends = (rises, falls) if polarity == "high" else (falls, rises)
    following = np.searchsorted(ends, starts, side="right")
    whole = following < ends.size
    return ends[following[whole]] - starts[whole]


def reference_phases(time, reference, level):
    high = whole_pulses(time, reference, level, "high")
    low = whole_pulses(time, reference, level, "low")
    if high.size < 3 or low.size < 3:
        raise MeasurementError("the reference has fewer than 3 whole pulses")
    return float(np.median(high)), float(np.median(low))


def short_pulses(time, wave, level, high_phase, low_phase):
    """Pulses of an inverted copy narrower than the reference phase they carry, less the margin."""
    carrying_high = whole_pulses(time, wave, level, "low")
    carrying_low = whole_pulses(time, wave, level, "high")
    return int(np.count_nonzero(carrying_high < (1 - WIDTH_MARGIN) * high_phase)
               + np.count_nonzero(carrying_low < (1 - WIDTH_MARGIN) * low_phase))


def line_delay(tap0_edges, tap8_edges, gate_close, period):
    """Mean tap 0 to tap 8 delay of the last pulses of the first burst."""
    launched = tap0_edges[tap0_edges < gate_close]
    if launched.size < SETTLING_PULSES + MEASURED_PULSES:
        raise MeasurementError(
            f"{launched.size} tap 0 edges in the first burst, "
            f"at least {SETTLING_PULSES + MEASURED_PULSES} are needed"
        )
    launched = launched[-MEASURED_PULSES:]
    index = np.searchsorted(tap8_edges, launched + period / 2)
    if np.any(index >= tap8_edges.size):
        raise MeasurementError("tap 8 has no edge after a tap 0 edge of the first burst")
    return float(np.mean(tap8_edges[index] - launched))


def main(run_dir):
    waves = read_raw(Path(run_dir) / "gate.raw", TRACES)
    time, reference = waves["v(reference)"]
    swing = float(np.max(reference) - np.min(reference))
    if swing < 0.5:
        raise MeasurementError(f"the reference swings only {swing:.3g} V")
    level = 0.5 * (np.max(reference) + np.min(reference))

    high_phase, low_phase = reference_phases(time, reference, level)
    period = high_phase + low_phase
    reference_edges = crossings(time, reference, level, "rise")
    gate_opens = crossings(time, waves["v(gate)"][1], level, "rise")
    gate_closes = crossings(time, waves["v(gate)"][1], level, "fall")
    if gate_opens.size < 2 or gate_closes.size < gate_opens.size:
        raise MeasurementError(
            f"the gate opens {gate_opens.size} times and closes {gate_closes.size} times, "
            "at least two whole bursts are needed"
        )

    tap0_edges = crossings(time, waves["v(tap0)"][1], level, "rise")
    tap8_edges = crossings(time, waves["v(tap8)"][1], level, "rise")
    entering_edges = crossings(time, waves["v(xline.gated)"][1], level, "rise")
    delay = line_delay(tap0_edges, tap8_edges, gate_closes[0], period)
    if abs(delay / period - 1) > DELAY_TOLERANCE:
        raise MeasurementError(
            f"the line holds {delay * 1e9:.3f} ns against a {period * 1e9:.3f} ns period, "
            "so the search did not set it up"
        )

    # each burst is judged from its opening to the next one, which leaves the line time to empty
    bounds = np.append(gate_opens, time[-1] + 1)
    lost = 0
    miscounted = 0
    for number, (opening, closing) in enumerate(zip(gate_opens, gate_closes)):
        if closing < opening:
            raise MeasurementError(f"burst {number} closes before it opens")
        start, stop = bounds[number], bounds[number + 1]
        entering = np.count_nonzero((entering_edges >= start) & (entering_edges < stop))
        arriving = np.count_nonzero((tap8_edges >= start) & (tap8_edges < stop))
        lost += max(0, entering - arriving)

        # the latch lets in the reference pulses that rise while the gate is open
        sure = np.count_nonzero((reference_edges > opening + GATE_RACE)
                                & (reference_edges < closing - GATE_RACE))
        possible = np.count_nonzero((reference_edges > opening - GATE_RACE)
                                    & (reference_edges < closing + GATE_RACE))
        if not sure <= entering <= possible:
            miscounted += 1

    short = sum(short_pulses(time, waves[name][1], level, high_phase, low_phase)
                for name in INVERTED)
    return {
        "short_pulses": short,
        "lost_pulses": int(lost),
        "miscounted_bursts": miscounted,
        "bursts": int(gate_opens.size),
        "line_delay_ns": delay * 1e9,
    }
