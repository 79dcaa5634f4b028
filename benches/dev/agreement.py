#!/usr/bin/env python3
import argparse
import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy as np

from toucan import edges, fit, loop, waveform

ROOT = Path(__file__).resolve().parents[2]


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def supply(run):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", (run / "header.spice").read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"agreement: no vdd in {run / 'header.spice'}")
    return float(match.group(1))


def transistor_run(run, vdd):
    """Tap 0 times, phase errors, control, schedule and stop time of a kept loop bench run."""
    bench = loop_bench()
    deck = (run / "loop.sp").read_text()
    title = re.search(r"in band (\d), the logic's outputs driven by the bench", deck.splitlines()[0])
    if not title:
        sys.exit(f"agreement: {run / 'loop.sp'} is not a run from preset with the band given")
    schedule, stop = bench.run_schedule(band=0)
    traces = waveform.read_raw(run / "loop.raw", ["v(tap0)", "v(tap8)", "v(control)"])
    t = traces["v(tap0)"][0]
    times, errors = edges.phase_errors(
        edges.crossings(t, traces["v(tap0)"][1], vdd / 2, "rise"),
        edges.crossings(t, traces["v(tap8)"][1], vdd / 2, "rise"))
    control = np.interp(times, t, traces["v(control)"][1])
    return times, errors, control, schedule, stop, int(title.group(1))


def parameters_of(run, source, workdir, vdd, band):
    if source.endswith(".json"):
        return json.loads(Path(source).read_text())
    if source == "include":
        return fit.parameters_from_include((run / "model" / "fit.svh").read_text())
    # the run's own header and netlist, measured again by the fit of this tree
    return fit.measure(run / "header.spice", run / "cells.spice", vdd, workdir, band)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a loop bench run (loop.raw, loop.sp, "
                        "model/fit.svh, header.spice, cells.spice)")
    parser.add_argument("--fit", default="include",
                        help="include: the run's own fit.svh; measure: measure the blocks again "
                        "with this tree's fit; or a parameters.json that an earlier run wrote")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--scale", action="append", default=[], metavar="BLOCK.NAME=FACTOR",
                        help="multiply one fitted parameter, to see what a change would do")
    parser.add_argument("--set", action="append", default=[], metavar="BLOCK.NAME=VALUE",
                        help="set one model parameter, to see what a change would do")
    args = parser.parse_args()
    args.run, args.out = args.run.resolve(), args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)

    vdd = supply(args.run)
    times, errors, control, schedule, stop, band = transistor_run(args.run, vdd)
    parameters = parameters_of(args.run, args.fit, args.out, vdd, band)
    for item in args.scale:
        name, factor = item.split("=")
        block, parameter = name.split(".")
        parameters[block][parameter] *= float(factor)
    for item in args.set:
        name, value = item.split("=")
        block, parameter = name.split(".")
        parameters.setdefault(block, {})[parameter] = float(value)
    (args.out / "parameters.json").write_text(json.dumps(parameters, indent=1))
    # the model searches from the band the transistors ran in, as the loop bench has it
    steps = fit.model_steps(parameters, args.out, band=band, period_first=True)
    agreement = loop.model_agreement(times, errors, schedule, stop, steps)

    phase_edge, period_edge = loop.step_edges(schedule, stop)
    cycles = loop.COMPARED_CYCLES
    responses = {
        "transistor_phase": loop.step_response(times, errors, phase_edge, cycles),
        "model_phase": loop.step_response(steps["times"], steps["errors"],
                                          steps["times"][steps["phase_index"]], cycles),
        "transistor_period": loop.step_response(times, errors, period_edge, cycles),
        "model_period": loop.step_response(steps["times"], steps["errors"],
                                           steps["times"][steps["period_index"]], cycles),
    }
    first = int(np.searchsorted(times, phase_edge - 0.25 * schedule.period))
    responses["transistor_control"] = control[first - 10:first + 2 * cycles]
    np.savez(args.out / "responses.npz", **responses)

    print(f"model_band = {steps['band']}")
    for name, value in agreement.items():
        print(f"{name} = {value:.2f}")

    # the fits behind the figures: ratio a cycle, alternating term and residual
    bandwidth, decay = loop.period_step_decay(times, errors, schedule)
    print(f"bandwidth_mhz = {bandwidth * 1e-6:.3f}")
    fits = {"bandwidth": decay}
    for name, response in responses.items():
        if name != "transistor_control":
            fits[name] = loop.without_alternation(response, 1 if name.endswith("phase") else 0)[1]
    for name, decay in fits.items():
        print(f"{name}_fit: ratio {decay.ratio:.4f}, alternating {decay.alternation * 1e12:.2f} "
              f"ps, residual {decay.residual_rms * 1e12:.2f} ps rms")


if __name__ == "__main__":
    main()
