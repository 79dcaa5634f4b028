#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, fit, model, waveform
from toucan.deck import (LOGIC_BUFFER, LOGIC_EDGE, LOGIC_INPUT_LOAD, LOGIC_INPUTS,
                         LOGIC_OUTPUTS, LOGIC_SOURCE_OHMS, PIN_OUTPUTS, REFERENCE_SOURCE_OHMS,
                         RESET_RELEASE, corner_band, corner_number, pwl, reference_points,
                         replay_levels, replay_sources, step_guard)
from toucan.loop import (LOCKED_CYCLES, Schedule, bounded_step, lock_figures, logic_figures,
                         model_agreement, read_trace, spine_figures)

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1 / 200e6
# a search through every band raises run near 2.7 us, which leaves 100 cycles with run high
LOGIC_STEP_AT = 3.2e-6
# enable is high from the first time point, so the bias is at its operating point from there and
# the gate can open at 80 ns. From the control preset the loop locks within 10 cycles, but the
# duty loop rings for about 300 ns after its release, so the held cycles start 80 cycles in.
RELEASE = 80e-9
SETTLE_CYCLES = 80
STEP_SPACING = 60
PHASE_TAIL_CYCLES = 54

# 20 ps halves the run against 10 ps; over 60 ns of the earlier loop deck it moved tap edges by
# at most 5 ps and doubled-clock periods by at most 3.4 ps. The alternation is read over the
# held cycles, which get 200 steps a doubled-clock period.
MAXIMUM_STEP = 20e-12
HELD_STEP = 12.5e-12

# sky130_fd_sc_hd flop clock to output, and the input bridges' own delay
LOGIC_DELAY = 300e-12
BRIDGE_DELAY = 50e-12

SAVED = ["v(tap0)", "v(tap4)", "v(tap8)", "v(spine)", "v(control)", "i(vdd)", "v(run)",
         "v(locked)", "v(band1)", "v(band2)", "v(gate)", "v(pump_preset)", "v(duty_enable)",
         "v(xdut.xduty.integrate)"]


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop: {name} is not set; run this bench through signoff")
    return value


def folder(path):
    path.mkdir(exist_ok=True)
    return path


def rtl_sources():
    listing = ROOT / "rtl" / "files.f"
    if not listing.is_file():
        sys.exit(f"loop: {listing} is missing")
    sources = [ROOT / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not sources:
        sys.exit(f"loop: {listing} lists no source")
    return sources + [ROOT / "benches" / "loop_cosim.sv"]


def compile_logic(workdir):
    target = workdir / "logic.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(target)]
    command += [str(path) for path in rtl_sources()]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("loop: the logic does not compile\n" + result.stdout + result.stderr)
    return target


def logic_bridges(vdd, compiled):
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    bridged = " ".join(f"{name}_bridge" for name in LOGIC_OUTPUTS)
    lines = [
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{digital_in}] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e}",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f'.model logic d_cosim simulation="/usr/local/lib/ngspice/ivlng.so" '
        f'sim_args=["{compiled}"] delay={LOGIC_DELAY:.3e}',
        f"alogic_out [{digital_out}] [{bridged}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.4f} "
        f"t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}",
    ]
    for name in LOGIC_INPUTS:
        if name != "reset_b":
            lines.append(f"cload_{name} {name} 0 {LOGIC_INPUT_LOAD:.3e}")
    for name in LOGIC_OUTPUTS:
        lines.append(f"xbuffer_{name} vdd 0 {name}_bridge {name} logic_buffer")
        if name in PIN_OUTPUTS:
            lines.append(f"cload_{name} {name} 0 {LOGIC_INPUT_LOAD:.3e}")
    return "\n".join(lines)


def deck_text(header, netlist, compiled, schedule, stop, vdd, band=None, control=None):
    guard_start = schedule.first_step - (LOCKED_CYCLES + 3) * schedule.period
    guard = step_guard(guard_start, schedule.first_step + schedule.period, HELD_STEP)
    if band is None:
        title = "toucan loop at 200 MHz with the logic in the loop"
        drives = (f"vreset reset_source 0 pwl(0 0 {schedule.release:.6e} 0 "
                  f"{schedule.release + LOGIC_EDGE:.6e} {vdd})\n"
                  f"rreset reset_source reset_b {LOGIC_SOURCE_OHMS}\n"
                  f"{logic_bridges(vdd, compiled)}")
    else:
        title = f"toucan loop at 200 MHz in band {band}, the logic's outputs driven by the bench"
        # the pump's own preset is left off, since control starts at the given level instead
        preset = {"pump_preset": (0, 0, schedule.release)}
        drives = (f"{replay_sources(band, schedule.release, vdd, preset, period=schedule.period)}\n"
                  f".ic v(control)={control:.4f}")
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/toucan.spice
* klu solves this deck about a fifth faster than the default solver, with the same time points.
* rshunt puts 10 Gohm from every node to ground, at most 0.2 nA, far under the junction leakage;
* it took a third of the Newton iterations off a 100 ns cut of this deck with the line running.
.options method=trap klu rshunt=1e10
{LOGIC_BUFFER}
vdd vdd 0 {{vdd}}
vref ref_source 0 pwl(
{pwl(reference_points(schedule, stop, vdd))} )
rref ref_source ref {REFERENCE_SOURCE_OHMS}
{drives}
xdut vdd 0 ref enable gate band1 band2 pfd_enable pfd_clear pump_hold pump_preset
+ duty_enable duty_preset double sense_spine select_reference run select_reset_b
+ refloss_clear reset_b
+ divided below above sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 lost
+ spine control tap0 tap4 tap8 toucan
cspine spine 0 1p
{guard}
.tran 10p {stop:.6e} 0 {MAXIMUM_STEP:.3e}
.control
set num_threads=1
set filetype=binary
save {' '.join(SAVED)}
run
write loop.raw {' '.join(SAVED)}
quit
.endc
.end
"""


def run_schedule(band):
    """Schedule and stop time of a run from reset (band None) or from preset in a given band."""
    # both steps fall a quarter period after a reference edge, never on one
    if band is None:
        release, period_step_at = RESET_RELEASE, LOGIC_STEP_AT + PERIOD / 4
    else:
        release = RELEASE
        period_step_at = release + (SETTLE_CYCLES + LOCKED_CYCLES + 0.25) * PERIOD
    phase_step_at = period_step_at + STEP_SPACING * PERIOD * 1.01
    schedule = Schedule(period=PERIOD, release=release, phase_step_at=phase_step_at,
                        period_step_at=period_step_at)
    return schedule, phase_step_at + PHASE_TAIL_CYCLES * PERIOD * 1.01


def corner_control(argument, corner):
    control = corner_number(argument, corner, "loop", "control level")
    if not 0.5 <= control <= 1.3:
        sys.exit(f"loop: control level {control} V for corner {corner} is outside the pump's range")
    return control


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", help="CORNER=BAND pairs such as tt=0,slow=0,fast=2: the bench "
                        "drives the logic's outputs itself in that band, from preset")
    parser.add_argument("--control", help="CORNER=VOLTS pairs, the control level the run starts "
                        "from with --band, near that corner's lock point")
    args = parser.parse_args()
    if bool(args.band) != bool(args.control):
        sys.exit("loop: --band and --control go together")

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    corner = env("SIGNOFF_CORNER")
    band = corner_band(args.band, corner, "loop") if args.band else None
    control = corner_control(args.control, corner) if args.control else None
    schedule, stop = run_schedule(band)

    compiled = compile_logic(workdir) if band is None else None
    deck_path = workdir / "loop.sp"
    deck_path.write_text(deck_text(header, netlist, compiled, schedule, stop, vdd, band, control))
    log_path = workdir / "loop.log"
    with open(log_path, "w") as log:
        simulation = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                      stdout=log, stderr=subprocess.STDOUT)

    # the block fit for the model needs nothing from the loop deck, so it runs meanwhile
    fit_start = children_cpu()
    try:
        parameters = fit.measure(header, netlist, vdd, folder(workdir / "fit"), band)
    except (fit.FitError, model.ModelError, edges.MeasurementError) as error:
        parameters = error
    fit_cpu = children_cpu() - fit_start
    _, status, usage = os.wait4(simulation.pid, 0)
    returncode = simulation.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if returncode != 0:
        sys.exit(f"loop: ngspice exited with {returncode}; see {log_path}")

    try:
        traces = waveform.read_raw(workdir / "loop.raw", SAVED)
        t = traces["v(tap0)"][0]
        if band is None:
            logic = logic_figures(read_trace(log_path.read_text()), t, traces["v(run)"][1],
                                  traces["v(band1)"][1], traces["v(band2)"][1], vdd, schedule)
        else:
            logic = {"band": band}
        figures, window = lock_figures(t, traces["v(tap0)"][1], traces["v(tap4)"][1],
                                       traces["v(tap8)"][1],
                                       traces["i(vdd)"][1], vdd, schedule)
        held_step = bounded_step(t, *window, HELD_STEP, "the held cycles")
    except (waveform.WaveformError, edges.MeasurementError) as error:
        sys.exit(f"loop: {error}")
    figures.update(logic)
    figures["held_step_ps"] = held_step * 1e12
    held = (t >= window[0]) & (t <= window[1])
    figures["control_v"] = float(np.mean(traces["v(control)"][1][held]))
    figures["integrator_v"] = float(np.mean(traces["v(xdut.xduty.integrate)"][1][held]))

    # a spine that fails to toggle leaves its rows unmeasured, and the lock rows still stand
    try:
        figures.update(spine_figures(t, traces["v(spine)"][1], vdd, window, PERIOD))
    except edges.MeasurementError as error:
        print(f"loop: spine not measured: {error}", file=sys.stderr)

    figures["cpu_s"] = cpu
    figures["fit_cpu_s"] = fit_cpu
    for name, value in figures.items():
        print(f"{name} = {value}")
    sys.stdout.flush()

    # the model, fitted to the blocks at this corner, on the same steps
    model_start = children_cpu()
    try:
        times, errors = edges.phase_errors(
            edges.crossings(t, traces["v(tap0)"][1], vdd / 2, "rise"),
            edges.crossings(t, traces["v(tap8)"][1], vdd / 2, "rise"))
        if isinstance(parameters, Exception):
            raise parameters
        steps = fit.model_steps(parameters, folder(workdir / "model"), band=logic["band"],
                                period_first=True)
        agreement = model_agreement(times, errors, schedule, stop, steps)
    except (fit.FitError, model.ModelError, edges.MeasurementError) as error:
        sys.exit(f"loop: model comparison failed: {error}")
    print(f"model_band = {steps['band']}")
    if steps["band"] != logic["band"]:
        print(f"loop: the model settled in band {steps['band']}, the transistors ran in band "
              f"{logic['band']}", file=sys.stderr)
    for name, value in agreement.items():
        print(f"{name} = {value}")
    print(f"model_cpu_s = {children_cpu() - model_start}")


if __name__ == "__main__":
    main()
