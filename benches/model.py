#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

from toucan import edges, fit, model

FREF = 200e6
BANDWIDTH_FREFS = (160e6, 200e6, 240e6)
RANGE_FREFS = (160e6, 240e6)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set; run this bench through signoff")
    return value


def forced_restart_run(parameters, include, workdir):
    """Lock from reset at 200 MHz with one false-lock restart forced, and how it was forced."""
    plan = fit.harmonic_plan(parameters, FREF)
    if plan is not None:
        # the search starts in the plan's band from the band register and a restart command,
        # and its first preset lands beyond two periods, so check finds the harmonic
        band, offset = plan
        program = model.compile_bench(workdir, include, name="forced", forced_presets=1,
                                      forced_band=band, forced_preset_offset=offset)
        run = model.run_bench(program, workdir, allow_timeout=True, fref_mhz=FREF / 1e6,
                              start_band=band)
        return run, {"forced_harmonic_band": band, "forced_preset_offset_v": offset}

    # no band holds a two-period lock inside the window here, so the first attempt
    # gets a stuck line, which the check also restarts
    program = model.compile_bench(workdir, include, name="forced", stuck_attempts=1)
    run = model.run_bench(program, workdir, allow_timeout=True, fref_mhz=FREF / 1e6)
    return run, {"forced_harmonic_band": -1}


def lock_figures(run, event, names):
    """Held and logic lock times after an event, or None with the reason when the model did not
    lock; the rows of those figures then have no value and fail."""
    try:
        if event not in run.events:
            raise model.NotLocked(f"the model stopped at its stop time before {event}")
        start = run.event(event)
        return {names[0]: model.held_lock_time(run, start) * 1e9,
                names[1]: model.lock_time(run, start) * 1e9}
    except model.NotLocked as error:
        print(f"model: {names[0]} not measured: {error}", file=sys.stderr)
        return None


def range_locks(program, workdir):
    """Locks from reset with nothing forced at each end of the reference range, the longer of
    them as plain_lock_ns, and how many of the runs did not lock."""
    figures = {}
    locks = []
    for fref in RANGE_FREFS:
        mhz = f"{fref / 1e6:.0f}"
        run = model.run_bench(program, workdir, allow_timeout=True, fref_mhz=fref / 1e6)
        lock = lock_figures(run, "reset_release",
                            (f"plain_lock_{mhz}_ns", f"plain_logic_lock_{mhz}_ns"))
        if lock is None:
            locks.append(None)
        else:
            locks.append(lock[f"plain_lock_{mhz}_ns"])
            figures.update(lock)
            figures[f"plain_restarts_{mhz}"] = model.restarts(run)
            figures[f"plain_band_{mhz}"] = (run.status >> 3) & 3
    longest = longer_lock(locks)
    if longest is not None:
        figures["plain_lock_ns"] = longest
    return figures, sum(lock is None for lock in locks)


def longer_lock(locks):
    """The longest of the lock times, or None when any end did not lock."""
    if not locks or any(lock is None for lock in locks):
        return None
    return edges.worst(locks, "max")


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    try:
        parameters = fit.measure(header, netlist, vdd, workdir)
        include = fit.include_text(parameters)
        figures = {}
        unlocked = 0

        run, forcing = forced_restart_run(parameters, include, workdir)
        lock = lock_figures(run, "reset_release", ("lock_ns", "logic_lock_ns"))
        if lock is None:
            unlocked += 1
        else:
            figures.update(lock)
            figures["restarts"] = model.restarts(run)
            figures["lock_band"] = (run.status >> 3) & 3
        figures.update(forcing)

        # lock at the ends of the range, with nothing forced
        program = model.compile_bench(workdir, include, name="plain")
        ends, missed = range_locks(program, workdir)
        figures.update(ends)
        unlocked += missed

        run = model.run_bench(program, workdir, allow_timeout=True, fref_mhz=FREF / 1e6,
                              reentry=1, stop_ns=10000)
        lock = lock_figures(run, "reentry", ("reentry_ns", "logic_reentry_ns"))
        if lock is None:
            unlocked += 1
        else:
            figures.update(lock)

        # bandwidth from the per-cycle gain at every lock point inside the window
        rows = fit.bandwidths(parameters, BANDWIDTH_FREFS)
        shares = []
        for fref_row, band, overdrive, gain, bandwidth in rows:
            figures[f"bandwidth_{fref_row / 1e6:.0f}_band{band}_mhz"] = bandwidth / 1e6
            share = fit.starved_share(parameters, band, fref_row)
            figures[f"starved_share_{fref_row / 1e6:.0f}_band{band}"] = share
            shares.append(share)
        figures["starved_share_min"] = edges.worst(shares, "min")
        figures["starved_share_max"] = edges.worst(shares, "max")
        figures["bandwidth_min_mhz"] = edges.worst([row[4] for row in rows], "min") / 1e6
        figures["bandwidth_max_mhz"] = edges.worst([row[4] for row in rows], "max") / 1e6

        # the band a search from reset settles in, the lowest that locks in the window
        first = [min((row for row in rows if row[0] == f), key=lambda row: row[1])
                 for f in BANDWIDTH_FREFS]
        figures["bandwidth_search_min_mhz"] = edges.worst([row[4] for row in first], "min") / 1e6

        # the model's own decay after the period step, as a check on the gain; the error
        # settles back to its value before the step, which a slow loop does not reach in
        # 60 cycles, so that value is given rather than taken from the tail
        try:
            steps = fit.model_steps(parameters, workdir, FREF)
        except model.NotLocked as error:
            print(f"model: bandwidth_step_mhz not measured: {error}", file=sys.stderr)
            unlocked += 1
        else:
            # a loop that settles within two cycles leaves too few points for the fit; the figure
            # has no row, and the bandwidth rows above stand on the per-cycle gain
            start = steps["period_index"]
            settled = float(np.mean(steps["errors"][start - 10:start]))
            try:
                rate = edges.decay_rate(steps["times"][start:start + 60],
                                        steps["errors"][start:start + 60], final=settled)
            except edges.MeasurementError as error:
                print(f"model: bandwidth_step_mhz not measured: {error}", file=sys.stderr)
            else:
                figures["bandwidth_step_mhz"] = rate / (2 * np.pi) / 1e6
            figures["step_band"] = steps["band"]

        line = parameters["delayline"]
        pump = parameters["pump"]
        figures.update({
            "replica_v": line["replica_v"],
            "line_alpha": line["alpha"],
            "line_threshold_overdrive_v": line["threshold_overdrive"],
            "line_fit_error_pct": parameters["fit"]["line_worst_error"] * 100,
            "pump_resistance_kohm": pump["resistance"] / 1e3,
            "pump_up_down_ratio": pump["up_gain"] / pump["down_gain"],
            "loop_capacitance_pf": pump["capacitance"] * 1e12,
            "reset_overlap_ps": parameters["pfd"]["reset_delay_ns"] * 1e3,
            "slow_capacitance_pf": pump["slow_capacitance"] * 1e12,
            "pump_charge_gain": parameters["fit"]["charge_gain"],
            "line_prompt_share": line["prompt_share"],
            "line_lag_ns": line["lag_ns"],
            "line_running_slope_ns_per_v": parameters["fit"]["running_slope"] * 1e9,
        })
        for block in fit.CELL_BLOCKS:
            figures[f"{block}_measured"] = parameters["fit"][f"{block}_measured"]
        window = fit.effective(parameters, "window")
        figures.update({
            "window_low_overdrive_v": window["low_overdrive"],
            "window_high_overdrive_v": window["high_overdrive"],
            "window_hysteresis_mv": window["hysteresis"] * 1e3,
            "preset_overdrive_v": window["preset_overdrive"],
            "preset_time_constant_ns": fit.effective(parameters, "pump")["preset_time_constant_ns"],
            "divider_delay_ps": fit.effective(parameters, "divider")["delay_ns"] * 1e3,
            "refloss_trip_ns": fit.effective(parameters, "refloss")["trip_ns"],
            "tapsample_aperture_ps": fit.effective(parameters, "tapsample")["aperture_ps"],
            "tapsample_decision_delay_ps":
                fit.effective(parameters, "tapsample")["decision_delay_ps"],
        })
    except (fit.FitError, model.ModelError, edges.MeasurementError) as error:
        sys.exit(f"model: {error}")

    # runs that ended without the lock their figures need; the model itself ran to its end
    figures["unlocked_runs"] = unlocked
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
