from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings, worst
from toucan.waveform import read_raw

# control must stay this close to its final value once the preset has settled it
SETTLED_TOLERANCE = 5e-3

# the last part of a preset run, where preset_level is taken as final
FINAL_SHARE = 0.1

# the logic presets for 4 of its clocks, a quarter of the reference, so 66.7 ns at 240 MHz
PRESET_TIME = 4 * 4 / 240e6


def flag_edges(time, flag, level, edge):
    return crossings(time, flag, level, edge, hysteresis=0.1 * level)


def trip_overdrive(time, control, replica, flag, level, edge, start, stop, name):
    """Control over the replica where flag makes its one edge of the given kind between start and stop."""
    edges = flag_edges(time, flag, level, edge)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size != 1:
        raise MeasurementError(
            f"{name} makes {edges.size} {edge} edges in the sweep from {start * 1e6:.3g} to "
            f"{stop * 1e6:.3g} us, expected one"
        )
    return float(np.interp(edges[0], time, control) - np.interp(edges[0], time, replica))


def sweep(path, flag):
    """Time, control, replica, flag and supply current of one sweep, and its rising and falling halves."""
    waves = read_raw(path, ["v(control)", "v(replica)", f"v({flag})", "v(window_vdd)", "i(vwindow)"])
    time, control = waves["v(control)"]

    # the sweep turns at the highest control
    turn = time[int(np.argmax(control))]
    if not time[0] < turn < time[-1]:
        raise MeasurementError(f"{path}: control does not rise and fall again")
    power = -waves["v(window_vdd)"][1] * waves["i(vwindow)"][1]
    return (time, control, waves["v(replica)"][1], waves[f"v({flag})"][1], power,
            (time[0], turn), (turn, time[-1]))


def trip_points(path, flag, edge_up):
    """Overdrives at which flag trips while control rises and while it falls.

    edge_up is the flag's edge while control rises: "fall" for below, "rise" for above.
    """
    time, control, replica, values, _, rising, falling = sweep(path, flag)
    swing = float(np.max(values) - np.min(values))
    if swing < 1.0:
        raise MeasurementError(f"{path}: {flag} swings only {swing:.3g} V")
    level = float(np.min(values)) + swing / 2
    edge_down = "rise" if edge_up == "fall" else "fall"
    try:
        up = trip_overdrive(time, control, replica, values, level, edge_up, *rising, flag)
        down = trip_overdrive(time, control, replica, values, level, edge_down, *falling, flag)
    except MeasurementError as failure:
        raise MeasurementError(f"{path}: {failure}") from failure
    return up, down


def sweep_figures(low_path, high_path):
    """Trip points as overdrives over the replica, hysteresis, and power over the high sweep."""
    figures = {}
    figures["low_threshold_rise_v"], figures["low_threshold_fall_v"] = trip_points(low_path, "below", "fall")
    figures["high_threshold_rise_v"], figures["high_threshold_fall_v"] = trip_points(high_path, "above", "rise")
    figures["low_hysteresis_mv"] = 1e3 * (figures["low_threshold_rise_v"] - figures["low_threshold_fall_v"])
    figures["high_hysteresis_mv"] = 1e3 * (figures["high_threshold_rise_v"] - figures["high_threshold_fall_v"])

    time, _, _, _, power, _, _ = sweep(high_path, "above")
    figures["power_uw"] = 1e6 * float(np.trapezoid(power, time) / (time[-1] - time[0]))
    return figures


def settling(path):
    """Time from the preset edge until control stays within the tolerance of its final value,
    the final preset level over the replica, and control less preset_level once the preset
    has lasted PRESET_TIME."""
    waves = read_raw(path, ["v(control)", "v(replica)", "v(preset)", "v(preset_level)"])
    time, control = waves["v(control)"]
    preset = waves["v(preset)"][1]

    swing = float(np.max(preset) - np.min(preset))
    if swing < 1.0:
        raise MeasurementError(f"{path}: preset swings only {swing:.3g} V")
    starts = crossings(time, preset, np.min(preset) + swing / 2, "rise")
    if starts.size != 1:
        raise MeasurementError(f"{path}: preset rises {starts.size} times, expected once")

    final_start = time[-1] - FINAL_SHARE * (time[-1] - starts[0])
    final = time >= final_start
    target = float(np.mean(waves["v(preset_level)"][1][final]))
    overdrive = target - float(np.mean(waves["v(replica)"][1][final]))

    away = np.flatnonzero((time > starts[0]) & (np.abs(control - target) > SETTLED_TOLERANCE))
    if away.size == 0:
        raise MeasurementError(f"{path}: control starts within {SETTLED_TOLERANCE * 1e3:.3g} mV of the preset level")
    last = away[-1]
    if time[last] >= final_start:
        raise MeasurementError(f"{path}: control has not settled to the preset level by the end of the run")

    end = starts[0] + PRESET_TIME
    if end > time[-1]:
        raise MeasurementError(f"{path}: the run ends before the preset has lasted {PRESET_TIME * 1e9:.1f} ns")
    error = float(np.interp(end, time, control) - np.interp(end, time, waves["v(preset_level)"][1]))
    return float(time[last + 1] - starts[0]), overdrive, error


def main(run_dir):
    run_dir = Path(run_dir)
    figures = sweep_figures(run_dir / "sweep_low.raw", run_dir / "sweep_high.raw")

    down, overdrive_down, error_down = settling(run_dir / "settle_down.raw")
    up, overdrive_up, error_up = settling(run_dir / "settle_up.raw")
    figures["preset_settle_down_ns"] = down * 1e9
    figures["preset_settle_up_ns"] = up * 1e9
    figures["preset_settle_ns"] = worst([down, up], "max") * 1e9
    figures["preset_error_down_mv"] = error_down * 1e3
    figures["preset_error_up_mv"] = error_up * 1e3
    figures["preset_error_mv"] = worst([abs(error_down), abs(error_up)], "max") * 1e3

    # the higher of the two runs' levels leaves the smaller margin
    figures["preset_overdrive_v"] = worst([overdrive_down, overdrive_up], "max")
    figures["preset_margin_mv"] = 1e3 * (figures["high_threshold_fall_v"] - figures["preset_overdrive_v"])
    return figures
