from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

# a high or low phase shorter than this share of the faster clock's period is a runt
RUNT_FRACTION = 0.45

# a clock is on the output once every rising edge there follows it within this share of its period
PERIOD_TOLERANCE = 0.1

NAMES = ["v(vdd)", "v(dll_clock)", "v(reference)", "v(run)", "v(select_reference)", "v(clock)", "v(spine)"]


def clock_period(time, wave, level, name):
    rises = crossings(time, wave, level, "rise")
    if rises.size < 3:
        raise MeasurementError(f"{name} has {rises.size} rising edges, at least 3 are needed")
    return float(np.median(np.diff(rises)))


def phases(rises, falls):
    """Durations of the whole high and low phases between consecutive edges."""
    edges = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise MeasurementError(f"two {first} edges in a row on the output")
    return np.diff([t for t, _ in edges])


def runts(rises, falls, shortest):
    return int(np.count_nonzero(phases(rises, falls) < shortest))


def choices(time, run, select, level):
    """Times at which run or select_reference cross level, with the choice made after each."""
    events = []
    for wave in (run, select):
        events += list(crossings(time, wave, level, "rise")) + list(crossings(time, wave, level, "fall"))
    result = []
    for event in sorted(events):
        after = min(event + 1e-12, time[-1])
        running = np.interp(after, time, run) > level
        reference = np.interp(after, time, select) > level
        result.append((event, "low" if not running else ("reference" if reference else "dll")))
    return result


def switch_time(event, end, choice, output_rises, output_falls, clock_rises, period):
    """Time from event to the output following the chosen clock, or to its last fall for low."""
    rises = output_rises[(output_rises > event) & (output_rises < end)]
    falls = output_falls[(output_falls > event) & (output_falls < end)]
    if choice == "low":
        if rises.size and (not falls.size or rises[-1] > falls[-1]):
            raise MeasurementError(f"output is not held low after the change at {event * 1e9:.3f} ns")
        return float(falls[-1] - event) if falls.size else 0.0

    clock_rises = clock_rises[(clock_rises > event - period) & (clock_rises < end)]
    for start in range(rises.size):
        following = rises[start:]
        if following.size < 2:
            break
        lag = np.array([following[i] - clock_rises[clock_rises <= following[i]].max(initial=-np.inf)
                        for i in range(following.size)])
        if np.all(np.abs(np.diff(following) - period) <= PERIOD_TOLERANCE * period) and np.ptp(lag) <= PERIOD_TOLERANCE * period:
            return float(following[0] - event)
    raise MeasurementError(f"output never follows the {choice} clock after the change at {event * 1e9:.3f} ns")


def edge_delays(time, source, output, level, start, stop):
    """Largest rising-edge and falling-edge delays from source to output in [start, stop]."""
    delays = {}
    for edge in ("rise", "fall"):
        inputs = crossings(time, source, level, edge)
        outputs = crossings(time, output, level, edge)
        inputs = inputs[(inputs > start) & (inputs < stop)]
        if inputs.size == 0:
            raise MeasurementError(f"no {edge} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        values = []
        for edge_time in inputs:
            later = outputs[outputs > edge_time]
            if later.size == 0:
                raise MeasurementError(f"no output {edge} after the input edge at {edge_time * 1e9:.3f} ns")
            values.append(later[0] - edge_time)
        delays[edge] = np.array(values)
    return delays


def main(run_dir):
    waves = read_raw(Path(run_dir) / "clockselect.raw", NAMES)
    time = waves["v(spine)"][0]
    supply = float(np.median(waves["v(vdd)"][1]))
    if not supply > 0:
        raise MeasurementError(f"supply reads {supply} V")
    level = supply / 2
    dll, reference = waves["v(dll_clock)"][1], waves["v(reference)"][1]
    spine, output = waves["v(spine)"][1], waves["v(clock)"][1]

    dll_period = clock_period(time, dll, level, "dll_clock")
    reference_period = clock_period(time, reference, level, "reference")
    shortest = RUNT_FRACTION * min(dll_period, reference_period)

    spine_rises = crossings(time, spine, level, "rise")
    spine_falls = crossings(time, spine, level, "fall")
    runt_pulses = runts(spine_rises, spine_falls, shortest)

    events = choices(time, waves["v(run)"][1], waves["v(select_reference)"][1], level)
    if len({choice for _, choice in events}) < 3:
        raise MeasurementError("the bench does not reach all three choices")
    clocks = {"dll": (crossings(time, dll, level, "rise"), dll_period),
              "reference": (crossings(time, reference, level, "rise"), reference_period),
              "low": (np.empty(0), 0.0)}
    switches = []
    skews = []
    bounds = [event for event, _ in events[1:]] + [time[-1]]
    for (event, choice), end in zip(events, bounds):
        clock_rises, period = clocks[choice]
        switch = switch_time(event, end, choice, spine_rises, spine_falls, clock_rises, period)
        switches.append(switch)

        # rising and falling edges through the block, once the new clock is on
        if choice != "low":
            source = dll if choice == "dll" else reference
            delays = edge_delays(time, source, output, level, event + switch + period, end - period)
            skews.append(abs(np.median(delays["rise"]) - np.median(delays["fall"])))

    return {
        "runt_pulses": runt_pulses,
        "switch_ns": max(switches) * 1e9,
        "edge_skew_ps": max(skews) * 1e12,
    }
