#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, waveform
from toucan.deck import (LOGIC_BUFFER, LOGIC_EDGE, LOGIC_SOURCE_OHMS, REFERENCE_SOURCE_OHMS,
                         TOUCAN_INSTANCE, pwl, transient)
from toucan.loop import last_lock_entry, read_trace

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import MAXIMUM_STEP, compile_logic, env, logic_bridges  # noqa: E402

# supply from 0 V, then the reference, then the chip and divider resets together
SUPPLY_RAMP = 20e-9
REFERENCE_START = 30e-9
RELEASE = 60e-9
# the lock from reset is held to 2 us, and the run goes on 100 ns past that
LOCK_LIMIT = 2e-6
STOP = RELEASE + LOCK_LIMIT + 100e-9

SAVED = ["v(vdd)", "v(tap0)", "v(tap8)", "v(control)", "v(xdut.preset_level)", "v(locked)",
         "v(run)", "v(band1)", "v(band2)", "v(pump_preset)", "v(gate)", "v(xdut.bias_n)",
         "v(xdut.xwindow.preset_tap)"]


def reference_points(period, stop, vdd):
    points = [(0.0, 0.0)]
    rise = REFERENCE_START
    while rise < stop:
        points += [(rise, 0.0), (rise + LOGIC_EDGE, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + LOGIC_EDGE, 0.0)]
        rise += period
    return points


def deck_text(header, netlist, compiled, period, vdd):
    return f"""toucan start-up from a supply ramp at {1e-6 / period:.0f} MHz with the logic in the loop
.include {header}
.include {netlist}
.include {Path(__file__).resolve().parent.parent}/spice/toucan.spice
.options method=trap klu rshunt=1e10
{LOGIC_BUFFER}
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.6e} {vdd})
vref ref_source 0 pwl(
{pwl(reference_points(period, STOP, vdd))} )
rref ref_source ref {REFERENCE_SOURCE_OHMS}
vreset reset_source 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + LOGIC_EDGE:.6e} {vdd})
rreset reset_source reset_b {LOGIC_SOURCE_OHMS}
{logic_bridges(vdd, compiled)}
{TOUCAN_INSTANCE}
{transient(STOP, MAXIMUM_STEP, "startup.raw", SAVED)}
"""


def startup_figures(trace, t, control, preset_level, pump_preset, locked, vdd):
    """Lock and failed searches from the logic trace, and control less preset_level where the
    first pulse on pump_preset ends."""
    rises = edges.crossings(t, pump_preset, vdd / 2, "rise")
    if rises.size == 0:
        raise edges.MeasurementError("pump_preset never rises")
    falls = edges.crossings(t, pump_preset, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise edges.MeasurementError("the run ends inside the first preset")
    end = falls[0]
    figures = {
        "failed_searches": sum(entry.state == "STATE_FAILED" for entry in trace),
        "first_preset_error_mv": 1e3 * float(np.interp(end, t, control)
                                             - np.interp(end, t, preset_level)),
        "first_preset_end_ns": end * 1e9,
        "restarts": trace[-1].restarts,
    }
    held = trace[-1].state == "STATE_LOCKED" and float(locked[-1]) > vdd / 2
    figures["locked"] = int(held)
    if held:
        figures["lock_ns"] = (last_lock_entry(trace).time - RELEASE) * 1e9
        figures["band"] = trace[-1].band
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frequency", type=float, default=240e6, help="reference in Hz")
    args = parser.parse_args()

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    period = 1 / args.frequency

    compiled = compile_logic(workdir)
    deck_path = workdir / "startup.sp"
    deck_path.write_text(deck_text(header, netlist, compiled, period, vdd))
    log_path = workdir / "startup.log"
    with open(log_path, "w") as log:
        simulation = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                      stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(simulation.pid, 0)
    returncode = simulation.returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        sys.exit(f"startup: ngspice exited with {returncode}; see {log_path}")

    try:
        traces = waveform.read_raw(workdir / "startup.raw", SAVED)
        t = traces["v(tap0)"][0]
        figures = startup_figures(read_trace(log_path.read_text()), t, traces["v(control)"][1],
                                  traces["v(xdut.preset_level)"][1], traces["v(pump_preset)"][1],
                                  traces["v(locked)"][1], vdd)
    except (waveform.WaveformError, edges.MeasurementError) as error:
        sys.exit(f"startup: {error}")
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
