#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

from toucan import edges, waveform
from toucan.loop import Schedule, lock_figures, spine_figures

ROOT = Path(__file__).resolve().parent.parent

# the line's nmos starver, copied here so the bench finds its replica voltage
STARVER_W = 17.0
STARVER_L = 1.2

# preset level above the replica, near the short-delay end of the window
PRESET_OVERDRIVE = 0.6

# band1 and band2 for each band
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

LOGIC_EDGE = 100e-12
# the gate opens once the line's bias has settled, well before the pump is released
GATE_OPEN = 20e-9
# sampler clock inputs and wire, until the samplers exist
SAMPLE_CLOCK_LOAD = 26e-15
LOGIC_SOURCE_OHMS = 100
REFERENCE_SOURCE_OHMS = 50


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop: {name} is not set; run this bench through signoff")
    return value


def pwl(points):
    lines = []
    for i in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points[i:i + 4]))
    return "\n".join(lines)


def reference_points(schedule, stop, vdd):
    points = [(0.0, 0.0)]
    for rise in schedule.reference_edges(stop):
        high = schedule.period / 2
        points += [(rise, 0.0), (rise + schedule.edge, vdd),
                   (rise + high, vdd), (rise + high + schedule.edge, 0.0)]
    return points


def step_source(name, node, start_level, end_level, at, vdd):
    low, high = (vdd if start_level else 0.0), (vdd if end_level else 0.0)
    return (f"v{name} {name}_source 0 pwl(0 {low} {at:.6e} {low} "
            f"{at + LOGIC_EDGE:.6e} {high})\n"
            f"r{name} {name}_source {node} {LOGIC_SOURCE_OHMS}\n")


def corner_band(argument, corner):
    # the band search is not built yet, so the bench is told the band it would pick
    if "=" not in argument:
        bands = {corner: argument}
    else:
        bands = dict(pair.split("=", 1) for pair in argument.split(","))
    if corner not in bands or bands[corner] not in ("0", "1", "2"):
        sys.exit(f"loop: no band 0, 1 or 2 given for corner {corner} in '{argument}'")
    return int(bands[corner])


def replica_voltage(header, workdir):
    deck = workdir / "replica.sp"
    current = 0.1e-6 * STARVER_W / STARVER_L
    deck.write_text(
        "replica starver\n"
        f".include {header}\n"
        "vdd vdd 0 {vdd}\n"
        f"ibias vdd gate {current:.4e}\n"
        f"xreplica gate gate 0 0 sky130_fd_pr__nfet_01v8 w={STARVER_W} l={STARVER_L}\n"
        ".control\nset num_threads=1\nop\necho \"vrep = $&v(gate)\"\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("vrep = "):
            return float(line.split("=")[1])
    sys.exit("loop: the replica operating point failed\n" + result.stdout[-2000:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", default="1",
                        help="band for every corner, or CORNER=BAND pairs such as tt=1,slow=0")
    parser.add_argument("--locked-by", type=float, default=1100e-9,
                        help="time of the reference phase step")
    args = parser.parse_args()

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    period = 1 / 200e6
    schedule = Schedule(period=period, release=160e-9, phase_step_at=args.locked_by,
                        period_step_at=args.locked_by + 60 * period)
    stop = schedule.period_step_at + 60 * period * 1.01

    band = corner_band(args.band, env("SIGNOFF_CORNER"))
    preset_level = replica_voltage(header, workdir) + PRESET_OVERDRIVE
    band1, band2 = BAND_BITS[band]
    release = schedule.release

    deck = f"""toucan loop at 200 MHz, band {band}
.include {header}
.include {netlist}
.include {ROOT}/spice/toucan.spice
.options method=trap
vdd vdd 0 {{vdd}}
vpreset_level preset_level_source 0 {preset_level:.4f}
rpreset_level preset_level_source preset_level {LOGIC_SOURCE_OHMS}
vref ref_source 0 pwl(
{pwl(reference_points(schedule, stop, vdd))} )
rref ref_source ref {REFERENCE_SOURCE_OHMS}
{step_source("enable", "enable", 1, 1, release, vdd)}\
{step_source("gate", "gate", 0, 1, GATE_OPEN, vdd)}\
{step_source("duty_enable", "duty_enable", 1, 1, release, vdd)}\
{step_source("double", "double", 1, 1, release, vdd)}\
{step_source("sense_spine", "sense_spine", 1, 1, release, vdd)}\
{step_source("band1", "band1", band1, band1, release, vdd)}\
{step_source("band2", "band2", band2, band2, release, vdd)}\
{step_source("preset", "preset", 1, 0, release, vdd)}\
{step_source("hold", "hold", 1, 0, release, vdd)}\
{step_source("clear", "clear", 1, 0, release, vdd)}\
{step_source("pfd_enable", "pfd_enable", 0, 1, release, vdd)}\
xdut vdd 0 ref enable gate band1 band2 pfd_enable clear hold preset preset_level
+ duty_enable double sense_spine spine control tap0 tap4 tap8 sample_clock toucan
cspine spine 0 1p
csample_clock sample_clock 0 {SAMPLE_CLOCK_LOAD:.4g}
* the duty buffer's own preset, at its 200 MHz settling point
.ic v(xdut.xduty.integrate)=0.96 v(xdut.xduty.filtered)={{vdd/2}} v(xdut.xduty.average)={{vdd/2}}
.tran 10p {stop:.6e} 0 10p
.control
set num_threads=1
set filetype=binary
run
write loop.raw v(tap0) v(tap4) v(tap8) v(spine) v(control) i(vdd)
quit
.endc
.end
"""
    deck_path = workdir / "loop.sp"
    deck_path.write_text(deck)
    log_path = workdir / "loop.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    if result.returncode != 0:
        sys.exit(f"loop: ngspice exited with {result.returncode}; see {log_path}")

    try:
        traces = waveform.read_raw(workdir / "loop.raw",
                                   ["v(tap0)", "v(tap4)", "v(tap8)", "v(spine)", "i(vdd)"])
        t = traces["v(tap0)"][0]
        figures, window = lock_figures(t, traces["v(tap0)"][1], traces["v(tap4)"][1],
                                       traces["v(tap8)"][1],
                                       traces["i(vdd)"][1], vdd, schedule)
    except (waveform.WaveformError, edges.MeasurementError) as error:
        sys.exit(f"loop: {error}")

    # a spine that fails to toggle leaves its rows unmeasured, and the lock rows still stand
    try:
        figures.update(spine_figures(t, traces["v(spine)"][1], vdd, window, period))
    except edges.MeasurementError as error:
        print(f"loop: spine not measured: {error}", file=sys.stderr)

    figures["cpu_s"] = cpu
    figures["preset_level_v"] = preset_level
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
