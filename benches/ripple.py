#!/usr/bin/env python3
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, jitter, ripple, waveform
from toucan.deck import LOGIC_BUFFER, REFERENCE_SOURCE_OHMS, pwl, replay_sources
from toucan.fit import TAP_LOAD
from toucan.loop import HELD_LIMIT, bounded_step, check_one_period

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1 / 200e6
BAND = 0

# the ripple is 20 mV peak to peak on the ip's own vdd pin, after the package; the source
# amplitude is set from the supply network's gain at 20 MHz and the pin is measured
RIPPLE_FREQUENCY = 20e6
RIPPLE_PP = 20e-3

INTEGRATOR = "v(xdut.xduty.integrate)"

# one power bond wire and its package trace feed the pin; the surrounding die holds 1 nF of
# mos decoupling on this supply near the ip, with its channel resistance as esr, which damps
# the resonance with the wire (159 MHz, q near 3). none of it is part of the ip.
PACKAGE_OHMS = 0.1
PACKAGE_HENRY = 1e-9
DECOUPLING_FARAD = 1e-9
DECOUPLING_OHMS = 0.2

# control, the duty integrator and its filter start through .ic at the levels they settle to
# at tt, with both presets left off, and the loop is released before the first reference edge.
# the loop's first cycles still move the duty integrator by 20 mV, and it rings until about
# 170 ns. a release at 20 ns, as the replay has it, leaves the filter empty at the first spine
# pulse and the integrator needs 300 ns.
PRESETS = {"tt": {"v(control)": 0.8431, INTEGRATOR: 0.9594, "v(xdut.xduty.filtered)": 0.9,
                  "v(xdut.xduty.average)": 0.9}}
ARM = 0.5e-9
RELEASE = 1e-9
FIRST_RISE = 2.5e-9
REFERENCE_EDGE = 100e-12
# the integrator's ripple-period mean stops moving by about 300 ns, and the window of 10 ripple
# periods starts three ripple periods after its ringing has died out
MEASURE_START = 320e-9
MEASURED_PERIODS = 10
BLOCK_PERIODS = 10
# 200 steps a doubled-clock period over the whole run. A step guard over the window alone, with
# 20 ps before it, took 44% more newton iterations a nanosecond than this bound in the window.
MAXIMUM_STEP = 12.5e-12

# settled: the ripple-period means over the window spread no further than this
SETTLED_PHASE = 3e-12
SETTLED_CONTROL = 0.5e-3
SETTLED_INTEGRATOR = 5e-3

# the line alone settles for 100 ns and is measured over five ripple periods
LINE_SETTLE = 100e-9
LINE_STOP = LINE_SETTLE + 5 / RIPPLE_FREQUENCY + 2 * PERIOD

SAVED = ["v(vdd)", "v(tap0)", "v(tap4)", "v(tap8)", "v(spine)", "v(control)", INTEGRATOR]
# the clock along its path, for the share of each block
PATH = {"trigger": "v(xdut.trigger)", "duty": "v(xdut.dll_clock)", "select": "v(xdut.selected)"}
LINE_SAVED = ["v(vdd)", "v(tap0)", "v(tap8)"]


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"ripple: {name} is not set; run this bench through signoff")
    return value


def pin_gain(frequency):
    omega = 2 * math.pi * frequency
    shunt = DECOUPLING_OHMS + 1 / (1j * omega * DECOUPLING_FARAD)
    series = PACKAGE_OHMS + 1j * omega * PACKAGE_HENRY
    return abs(shunt / (shunt + series))


def supply_lines(vdd):
    amplitude = RIPPLE_PP / 2 / pin_gain(RIPPLE_FREQUENCY)
    return f"""vsupply supply_source 0 sin({vdd} {amplitude:.6e} {RIPPLE_FREQUENCY:.6e})
rpackage supply_source package {PACKAGE_OHMS}
lpackage package vdd {PACKAGE_HENRY}
cdecoupling vdd decoupling {DECOUPLING_FARAD}
rdecoupling decoupling 0 {DECOUPLING_OHMS}"""


def preset_sources(vdd):
    # the replay of deck.py with both presets left off and the detector armed earlier
    return replay_sources(BAND, RELEASE, vdd, {
        "pfd_enable": (0, 1, ARM), "select_reset_b": (0, 1, ARM),
        "pump_preset": (0, 0, RELEASE), "duty_preset": (0, 0, RELEASE)}, period=PERIOD)


def reference_points(stop, vdd):
    points = [(0.0, 0.0)]
    for rise in np.arange(FIRST_RISE, stop, PERIOD):
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + REFERENCE_EDGE, 0.0)]
    return points


def loop_deck(header, netlist, vdd, stop, preset):
    saved = " ".join(SAVED + list(PATH.values()))
    start = " ".join(f"{node}={level:.4f}" for node, level in preset.items())
    return f"""toucan loop at 200 MHz in band {BAND} with 20 mV of ripple at 20 MHz on vdd
.include {header}
.include {netlist}
.include {ROOT}/spice/toucan.spice
.options method=trap klu rshunt=1e10
{LOGIC_BUFFER}
{supply_lines(vdd)}
vref ref_source 0 pwl(
{pwl(reference_points(stop, vdd))} )
rref ref_source ref {REFERENCE_SOURCE_OHMS}
{preset_sources(vdd)}
xdut vdd 0 ref enable gate band1 band2 pfd_enable pfd_clear pump_hold pump_preset
+ duty_enable duty_preset double sense_spine select_reference run select_reset_b
+ refloss_clear reset_b
+ divided below above sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 lost
+ spine control tap0 tap4 tap8 toucan
cspine spine 0 1p
.ic {start}
.tran 10p {stop:.6e} 0 {MAXIMUM_STEP:.3e}
.control
set num_threads=1
set filetype=binary
save {saved}
run
write ripple.raw {saved}
quit
.endc
.end
"""


def line_deck(header, netlist, vdd, control):
    loads = [f"xedge{k} vdd 0 tap{k} pulse{k} edgedetect" if k in (0, 4, 8)
             else f"xload{k} vdd 0 tap{k} tapload" for k in range(9)]
    return f"""toucan line alone in band {BAND} at its locked control with 20 mV of ripple at 20 MHz on vdd
.include {header}
.include {netlist}
{TAP_LOAD}
vsupply vdd 0 sin({vdd} {RIPPLE_PP / 2:.6e} {RIPPLE_FREQUENCY:.6e})
vcontrol control 0 {control:.6f}
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
vband1 band1 0 0
vband2 band2 0 0
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rclock clock_source in {REFERENCE_SOURCE_OHMS}
xline vdd 0 enable gate in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
xload_sample vdd 0 sample_clock tapload
{chr(10).join(loads)}
.options method=trap
.tran 10p {LINE_STOP:.6e} 0 {MAXIMUM_STEP:.3e}
.control
set num_threads=1
set filetype=binary
save {' '.join(LINE_SAVED)}
run
write line.raw {' '.join(LINE_SAVED)}
quit
.endc
.end
"""


def simulate(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=workdir,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ripple: ngspice exited with {result.returncode}; see {log}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_figures(traces, vdd, periods):
    start = MEASURE_START
    stop = start + periods / RIPPLE_FREQUENCY
    t = traces["v(tap0)"][0]
    level = vdd / 2
    window_step = bounded_step(t, start, stop, MAXIMUM_STEP, "the window")
    tap0 = edges.crossings(t, traces["v(tap0)"][1], level, "rise")
    tap8 = edges.crossings(t, traces["v(tap8)"][1], level, "rise")
    worst = ripple.check_locked(tap0, tap8, start, stop, HELD_LIMIT)
    tap4 = edges.crossings(t, traces["v(tap4)"][1], level, "rise")
    check_one_period(tap0, tap4, start, stop, PERIOD)

    # settled: every ripple period of the window has the same mean phase error, control and
    # integrator, within bounds far below what would move a period
    launches = tap0[(tap0 >= start) & (tap0 < stop)]
    launches, errors = edges.phase_errors(launches, tap8)
    phase_drift = ripple.check_settled(
        "the phase error", ripple.event_period_means(launches, errors, start, RIPPLE_FREQUENCY, periods),
        SETTLED_PHASE)
    control_drift = ripple.check_settled(
        "control", ripple.ripple_period_means(t, traces["v(control)"][1], start, RIPPLE_FREQUENCY,
                                              periods), SETTLED_CONTROL)
    integrator_drift = ripple.check_settled(
        "the duty integrator", ripple.ripple_period_means(t, traces[INTEGRATOR][1], start,
                                                          RIPPLE_FREQUENCY, periods), SETTLED_INTEGRATOR)

    spine = ripple.clock_edges(edges.crossings(t, traces["v(spine)"][1], level, "rise"), start, stop,
                               PERIOD / 2)
    split = jitter.even_odd_jitter(spine)
    pin_pp = ripple.tone_pp(t, traces["v(vdd)"][1], RIPPLE_FREQUENCY, start, stop)
    ripple.check_ripple(pin_pp, RIPPLE_PP)

    inside = (t >= start) & (t <= stop)
    middle = start + periods // 2 / RIPPLE_FREQUENCY
    figures = {
        "jitter_pp_ps": split["jitter_pp"] * 1e12,
        "even_pp_ps": split["even_pp"] * 1e12,
        "odd_pp_ps": split["odd_pp"] * 1e12,
        "first_half_pp_ps": jitter.even_odd_jitter(spine[spine <= middle])["jitter_pp"] * 1e12,
        "second_half_pp_ps": jitter.even_odd_jitter(spine[spine >= middle])["jitter_pp"] * 1e12,
        "ripple_pp_mv": pin_pp * 1e3,
        "pin_total_pp_mv": float(np.ptp(traces["v(vdd)"][1][inside])) * 1e3,
        "spine_edges": int(spine.size),
        "largest_step_ps": window_step * 1e12,
        "phase_error_max_ps": worst * 1e12,
        "phase_error_mean_ps": float(np.mean(errors)) * 1e12,
        "phase_error_drift_ps": phase_drift * 1e12,
        "control_v": float(np.mean(traces["v(control)"][1][inside])),
        "control_drift_mv": control_drift * 1e3,
        "integrator_v": float(np.mean(traces[INTEGRATOR][1][inside])),
        "integrator_drift_mv": integrator_drift * 1e3,
    }
    # a longer run also gives every block of the bench's own length, to compare with the whole
    if periods > BLOCK_PERIODS:
        for block in range(periods // BLOCK_PERIODS):
            first = start + block * BLOCK_PERIODS / RIPPLE_FREQUENCY
            last = first + BLOCK_PERIODS / RIPPLE_FREQUENCY
            inside_block = spine[(spine >= first) & (spine <= last)]
            figures[f"block{block + 1}_pp_ps"] = jitter.even_odd_jitter(inside_block)["jitter_pp"] * 1e12
    # taps 4 and 8 merged are the doubled clock as the line gives it, before the edge detectors
    taps = ripple.clock_edges(np.sort(np.concatenate((tap4, tap8))), start, stop, PERIOD / 2)
    figures["taps_jitter_pp_ps"] = jitter.even_odd_jitter(taps)["jitter_pp"] * 1e12
    for name, trace in PATH.items():
        clock = ripple.clock_edges(edges.crossings(t, traces[trace][1], level, "rise"), start, stop,
                                   PERIOD / 2)
        figures[f"{name}_jitter_pp_ps"] = jitter.even_odd_jitter(clock)["jitter_pp"] * 1e12
    return figures


def line_sensitivity(traces, vdd):
    t = traces["v(tap0)"][0]
    level = vdd / 2
    tap0 = edges.crossings(t, traces["v(tap0)"][1], level, "rise")
    tap0 = tap0[(tap0 >= LINE_SETTLE) & (tap0 <= LINE_STOP - 1.5 * PERIOD)]
    tap8 = edges.crossings(t, traces["v(tap8)"][1], level, "rise")
    times, delays = ripple.line_delays(tap0, tap8, PERIOD)
    if times.size != tap0.size:
        raise edges.MeasurementError(f"{tap0.size - times.size} line pulses have no tap 8 edge")
    return {
        "line_supply_pct_per_pct": ripple.supply_sensitivity(times, delays, t, traces["v(vdd)"][1],
                                                             RIPPLE_FREQUENCY),
        "line_delay_ns": float(np.mean(delays)) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--periods", type=int, default=MEASURED_PERIODS,
                        help="ripple periods measured after the settling")
    parser.add_argument("--line", action="store_true",
                        help="also run the line alone for its supply sensitivity")
    args = parser.parse_args()
    if args.periods < BLOCK_PERIODS:
        sys.exit(f"ripple: at least {BLOCK_PERIODS} ripple periods are measured")

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in PRESETS:
        sys.exit(f"ripple: no locked control or integrator level is known for corner {corner}")

    stop = MEASURE_START + args.periods / RIPPLE_FREQUENCY + PERIOD
    simulate(workdir, "ripple", loop_deck(header, netlist, vdd, stop, PRESETS[corner]))
    print(f"loop_cpu_s = {cpu_seconds()}")
    sys.stdout.flush()
    try:
        traces = waveform.read_raw(workdir / "ripple.raw", SAVED + list(PATH.values()))
        figures = loop_figures(traces, vdd, args.periods)
    except (waveform.WaveformError, edges.MeasurementError) as error:
        sys.exit(f"ripple: {error}")

    if args.line:
        simulate(workdir, "line", line_deck(header, netlist, vdd, figures["control_v"]))
        try:
            figures.update(line_sensitivity(waveform.read_raw(workdir / "line.raw", LINE_SAVED), vdd))
        except (waveform.WaveformError, edges.MeasurementError) as error:
            sys.exit(f"ripple: line alone: {error}")

    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
