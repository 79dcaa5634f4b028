import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toucan.edges import MeasurementError, crossings
from toucan.waveform import read_raw

PERIOD = 5e-9
FIRST_EDGE = 2e-9
RAMP = 100e-12

# tap 0 edges while the preset holds control; the release falls half a period before the next
PRESET_EDGES = 5
RELEASE = FIRST_EDGE + (PRESET_EDGES - 0.5) * PERIOD

# control is read over a short span this long before each tap 0 edge, after the pump has settled
READ_LEAD = 1.5e-9
READ_SPAN = 0.5e-9

# calibration pulses of 20 fC into control, away from the pump's own pulses
INJECTION_DELAY = 1.0e-9
INJECTION_CURRENT = 20e-6
INJECTION_FLAT = 0.9e-9
INJECTION_RAMP = 0.1e-9
INJECTION_CHARGE = INJECTION_CURRENT * (INJECTION_FLAT + INJECTION_RAMP)

# points in the order run, alternating in sign so that control stays near its preset
SWEEP_PS = (0, 2.5, -2.5, 5, -5, 10, -10, 15, -15, 20, -20, 30, -30, 40, -40, 50, -50, 60, -60)
REPEATS = 3
AFTER_PS = (-10, -5, 0, 5, 10)
PRIOR_PS = (-20, 20)

# the arming edge's own tap 8 edge comes well ahead of it, while the pfd is still held
ARM_PS = -200

# measured errors must follow the schedule this closely, or the taps were not driven as planned
ERROR_TOLERANCE = 5e-12

# plausible node capacitance, and the farthest control may leave its preset
CAPACITANCE_RANGE = (1e-12, 20e-12)
DRIFT_LIMIT = 20e-3

CENTRE_PS = 10
OUTER_PS = (40, 50, 60)
SIDE_PS = 20


@dataclass(frozen=True)
class Cycle:
    error: float
    role: str
    injection: float = 0.0


def schedule():
    """Cycles after the release, in order: arming, settling, calibration, sweep, then pairs
    of a prior cycle and the cycle after it, and one cycle that closes the last reading."""
    cycles = [Cycle(ARM_PS * 1e-12, "arm")]
    cycles += [Cycle(0.0, "settle")] * 3
    cycles += [
        Cycle(0.0, "calibrate", INJECTION_CHARGE),
        Cycle(0.0, "calibrate"),
        Cycle(0.0, "calibrate", -INJECTION_CHARGE),
        Cycle(0.0, "calibrate"),
    ]
    for point in SWEEP_PS:
        cycles += [Cycle(point * 1e-12, "sweep")] * REPEATS
    for point in AFTER_PS:
        for prior in PRIOR_PS:
            cycles += [Cycle(prior * 1e-12, "prior"), Cycle(point * 1e-12, "after")]
    cycles.append(Cycle(0.0, "tail"))
    return cycles


def edge_time(index):
    """Nominal tap 0 source edge of a cycle, counted from the first cycle after the release."""
    return FIRST_EDGE + (PRESET_EDGES + index) * PERIOD


def stop_time(cycles):
    return edge_time(len(cycles))


def _ns(seconds):
    text = f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def deck_sources(cycles=None):
    """Tap 8 source and calibration source of the deck, as its lines between the markers."""
    cycles = schedule() if cycles is None else cycles
    errors = [0.0] * PRESET_EDGES + [cycle.error for cycle in cycles]
    lines = ["vtap8 tap8_source 0 pwl(0 0"]
    for index, error in enumerate(errors):
        rise = FIRST_EDGE + index * PERIOD + error
        fall = rise + PERIOD / 2
        lines.append(
            f"+ {_ns(rise - RAMP / 2)} 0 {_ns(rise + RAMP / 2)} {{vdd}} "
            f"{_ns(fall - RAMP / 2)} {{vdd}} {_ns(fall + RAMP / 2)} 0"
        )
    lines[-1] += ")"

    lines.append("iinject 0 control pwl(0 0")
    for index, cycle in enumerate(cycles):
        if cycle.injection == 0.0:
            continue
        current = cycle.injection / (INJECTION_FLAT + INJECTION_RAMP)
        start = edge_time(index) + INJECTION_DELAY
        points = (start, start + INJECTION_RAMP, start + INJECTION_RAMP + INJECTION_FLAT,
                  start + 2 * INJECTION_RAMP + INJECTION_FLAT)
        values = (0.0, current, current, 0.0)
        lines.append("+ " + " ".join(f"{_ns(t)} {value * 1e6:g}u" for t, value in zip(points, values)))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


BEGIN_MARK = "* schedule, written by python -m toucan.pumptransfer deck\n"
END_MARK = "* end of schedule\n"


def write_deck(path):
    """Replace the schedule between the markers of the deck."""
    text = Path(path).read_text()
    if text.count(BEGIN_MARK) != 1 or text.count(END_MARK) != 1:
        raise ValueError(f"{path}: schedule markers missing or repeated")
    head, rest = text.split(BEGIN_MARK)
    _, tail = rest.split(END_MARK)
    Path(path).write_text(head + BEGIN_MARK + deck_sources() + END_MARK + tail)


def _read(time, control, instant):
    inside = (time >= instant - READ_SPAN / 2) & (time <= instant + READ_SPAN / 2)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"control has fewer than 2 points around {instant * 1e9:.3f} ns")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(control[inside], time[inside]) / span)


def cycle_readings(time, tap0, tap8, control, cycles=None):
    """Measured error and change of control of every scheduled cycle.

    The error is the tap 8 edge nearest each tap 0 edge minus that edge, at half the tap 0
    swing. The change of control runs from READ_LEAD before the cycle's tap 0 edge to the
    same point before the next one.
    """
    cycles = schedule() if cycles is None else cycles
    time = np.asarray(time, dtype=float)
    tap0, tap8, control = (np.asarray(wave, dtype=float) for wave in (tap0, tap8, control))
    if not (time.ndim == 1 and time.shape == tap0.shape == tap8.shape == control.shape):
        raise MeasurementError("time, taps and control must be one-dimensional and of one length")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise")
    needed = edge_time(len(cycles)) - READ_LEAD + READ_SPAN
    if time[-1] < needed:
        raise MeasurementError(
            f"the run ends at {time[-1] * 1e9:.2f} ns, the schedule needs {needed * 1e9:.2f} ns"
        )

    swing = float(np.max(tap0) - np.min(tap0))
    if swing < 0.5:
        raise MeasurementError(f"tap 0 swings only {swing:.3g} V")
    level = 0.5 * (np.max(tap0) + np.min(tap0))
    reference = crossings(time, tap0, level, "rise")
    feedback = crossings(time, tap8, level, "rise")
    if feedback.size == 0:
        raise MeasurementError("tap 8 has no rising edge")

    errors, changes = [], []
    for index, cycle in enumerate(cycles):
        nominal = edge_time(index)
        near = reference[np.abs(reference - nominal) < PERIOD / 4]
        if near.size != 1:
            raise MeasurementError(f"{near.size} tap 0 edges near {nominal * 1e9:.2f} ns, expected one")
        edge = near[0]
        error = feedback[np.argmin(np.abs(feedback - edge))] - edge
        if abs(error - cycle.error) > ERROR_TOLERANCE:
            raise MeasurementError(
                f"cycle {index} at {edge * 1e9:.2f} ns: tap 8 at {error * 1e12:+.1f} ps, "
                f"the schedule has {cycle.error * 1e12:+.1f} ps"
            )
        errors.append(error)
        start = _read(time, control, edge - READ_LEAD)
        end = _read(time, control, edge + PERIOD - READ_LEAD)
        changes.append(end - start)
    return np.array(errors), np.array(changes)


def capacitance(changes, cycles):
    """Node capacitance from the injected calibration charges of both signs."""
    injected = np.array([cycle.injection for cycle in cycles])
    plus, minus = injected > 0, injected < 0
    if not (np.any(plus) and np.any(minus)):
        raise MeasurementError("the schedule has no calibration charge of both signs")
    charge = np.mean(injected[plus]) - np.mean(injected[minus])
    step = np.mean(changes[plus]) - np.mean(changes[minus])
    if step <= 0:
        raise MeasurementError(f"control moved {step * 1e3:.3g} mV between opposite calibration charges")
    value = float(charge / step)
    low, high = CAPACITANCE_RANGE
    if not low <= value <= high:
        raise MeasurementError(f"calibration gives {value * 1e12:.3g} pF, outside {low * 1e12:g} to {high * 1e12:g} pF")
    return value


def _fit(points, low, high):
    chosen = [(x, q) for x, q in points if low <= x <= high]
    if len(chosen) < 2:
        raise MeasurementError(f"fewer than 2 steady points from {low * 1e12:g} to {high * 1e12:g} ps")
    x, q = np.array(chosen).T
    slope, intercept = np.polyfit(x, q, 1)
    return float(slope), float(intercept)


def transfer(time, tap0, tap8, control, level, cycles=None):
    """Charge a cycle against phase error, and the figures drawn from it.

    Returns the figures (charges in fC, slopes in fC/ps, errors in ps) and the points: the
    steady sweep as (error, charge, spread) and the cycles after a prior one as (prior, error,
    charge).
    """
    cycles = schedule() if cycles is None else cycles
    errors, changes = cycle_readings(time, tap0, tap8, control, cycles)
    node = capacitance(changes, cycles)
    charges = node * changes - np.array([cycle.injection for cycle in cycles])

    # a sweep cycle counts once the one before it had the same error
    steady = {}
    for index in range(1, len(cycles)):
        cycle, before = cycles[index], cycles[index - 1]
        if cycle.role == "sweep" and before.role == "sweep" and before.error == cycle.error:
            steady.setdefault(cycle.error, []).append((errors[index], charges[index]))
    if not steady:
        raise MeasurementError("the schedule has no repeated sweep cycle")
    sweep = sorted(
        (float(np.mean([e for e, _ in values])), float(np.mean([q for _, q in values])),
         float(np.ptp([q for _, q in values])))
        for values in steady.values()
    )
    points = [(x, q) for x, q, _ in sweep]

    figures = {"capacitance_pf": node * 1e12}
    centre = CENTRE_PS * 1e-12
    slope_centre, _ = _fit(points, -centre - 1e-12, centre + 1e-12)
    outer_low, outer_high = OUTER_PS[0] * 1e-12, OUTER_PS[-1] * 1e-12
    slope_plus, _ = _fit(points, outer_low - 1e-12, outer_high + 1e-12)
    slope_minus, _ = _fit(points, -outer_high - 1e-12, -outer_low + 1e-12)
    figures["slope_centre_fc_per_ps"] = slope_centre * 1e3
    figures["slope_plus50_fc_per_ps"] = slope_plus * 1e3
    figures["slope_minus50_fc_per_ps"] = slope_minus * 1e3

    zero = [q for x, q in points if abs(x) < 1e-12]
    if not zero:
        raise MeasurementError("no steady point at zero error")
    figures["charge_zero_fc"] = zero[0] * 1e15
    figures["offset_ps"] = -zero[0] / slope_centre * 1e12

    # lines through each side, each without its zero point, met at zero
    side = SIDE_PS * 1e-12
    _, above = _fit(points, 1e-12, side + 1e-12)
    _, below = _fit(points, -side - 1e-12, -1e-12)
    figures["zero_step_fc"] = (above - below) * 1e15

    # the flattest stretch between adjacent points inside the centre
    inside = [(x, q) for x, q in points if abs(x) <= centre + 1e-12]
    local = [(q1 - q0) / (x1 - x0) for (x0, q0), (x1, q1) in zip(inside, inside[1:])]
    figures["slope_centre_least_fc_per_ps"] = min(local) * 1e3
    figures["repeat_spread_fc"] = max(spread for _, _, spread in sweep) * 1e15

    after = []
    for index in range(1, len(cycles)):
        if cycles[index].role == "after":
            after.append((cycles[index - 1].error, errors[index], charges[index]))
    if after:
        differences = []
        for point in sorted({cycles[i].error for i in range(len(cycles)) if cycles[i].role == "after"}):
            by_prior = {prior: q for prior, x, q in after
                        if abs(x - point) < ERROR_TOLERANCE and prior in (min(PRIOR_PS) * 1e-12, max(PRIOR_PS) * 1e-12)}
            if len(by_prior) == 2:
                differences.append(by_prior[max(PRIOR_PS) * 1e-12] - by_prior[min(PRIOR_PS) * 1e-12])
        if not differences:
            raise MeasurementError("no error was run after both prior cycles")
        figures["previous_mean_fc"] = float(np.mean(differences)) * 1e15
        figures["previous_largest_fc"] = float(differences[int(np.argmax(np.abs(differences)))]) * 1e15

    reads = [_read(np.asarray(time, dtype=float), np.asarray(control, dtype=float),
                   edge_time(index) - READ_LEAD) for index in range(1, len(cycles) + 1)]
    drift = np.array(reads) - level
    figures["control_drift_mv"] = float(drift[int(np.argmax(np.abs(drift)))]) * 1e3
    if abs(drift).max() > DRIFT_LIMIT:
        raise MeasurementError(
            f"control left its preset by {abs(drift).max() * 1e3:.1f} mV, more than {DRIFT_LIMIT * 1e3:g} mV"
        )
    return figures, sweep, after


def read_run(run_dir):
    path = Path(run_dir) / "pumptransfer.raw"
    waves = read_raw(path, ["v(tap0)", "v(tap8)", "v(control)", "v(preset_level)"])
    time = waves["v(tap0)"][0]
    level = float(np.median(waves["v(preset_level)"][1]))
    try:
        return transfer(time, waves["v(tap0)"][1], waves["v(tap8)"][1], waves["v(control)"][1], level)
    except MeasurementError as failure:
        raise MeasurementError(f"{path}: {failure}") from failure


def main(run_dir):
    figures, _, _ = read_run(run_dir)
    return figures


def plot(runs, png_path, note):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for corner, run_dir in runs:
        _, sweep, after = read_run(run_dir)
        colour = colours.get(corner)
        x, q, _ = np.array(sweep).T
        axis.plot(x * 1e12, q * 1e15, "o-", color=colour, markersize=3, linewidth=1, label=f"{corner}, steady")
        for prior, marker in ((min(PRIOR_PS) * 1e-12, "v"), (max(PRIOR_PS) * 1e-12, "^")):
            chosen = np.array([(e, c) for p, e, c in after if p == prior])
            if chosen.size:
                axis.plot(chosen[:, 0] * 1e12, chosen[:, 1] * 1e15, marker, color=colour, markersize=5,
                          fillstyle="none", linestyle="none",
                          label=f"{corner}, after {prior * 1e12:+.0f} ps")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("phase error, tap 8 minus tap 0 (ps)")
    axis.set_ylabel("charge into control in the cycle (fC)")
    axis.set_title("PFD and pump transfer, 200 MHz")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.text(0.01, 0.005, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png_path, dpi=80, metadata={"Description": note})


def table(runs):
    rows = []
    for corner, run_dir in runs:
        figures = main(run_dir)
        rows.append(corner + " " + " ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    return "\n".join(rows)


def _runs(values):
    runs = []
    for value in values:
        corner, separator, run_dir = value.partition("=")
        if not separator or not corner or not run_dir:
            raise SystemExit(f"{value!r}: expected CORNER=RUN_DIR")
        runs.append((corner, run_dir))
    return runs


def cli(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toucan.pumptransfer")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the schedule into the deck")
    deck.add_argument("deck")
    report = commands.add_parser("report", help="figures of each run, and the plot")
    report.add_argument("runs", nargs="+", help="CORNER=RUN_DIR")
    report.add_argument("--plot")
    report.add_argument("--note", default="")
    arguments = parser.parse_args(argv)

    if arguments.command == "deck":
        write_deck(arguments.deck)
        return 0
    runs = _runs(arguments.runs)
    print(table(runs))
    if arguments.plot:
        plot(runs, arguments.plot, arguments.note)
    return 0


if __name__ == "__main__":
    sys.exit(cli())
