#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, modes, waveform
from toucan.deck import LOGIC_BUFFER, corner_band, corner_number, corner_pairs

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 5e-9
FIRST_RISE = 2.5e-9
EDGE = 100e-12
REFERENCE_SOURCE_OHMS = 50
LOGIC_EDGE = 100e-12

# band1 and band2 for each band
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

# the logic's outputs into the clock path, in the order the replay prints them
REPLAYED = ["enable", "gate", "band1", "band2", "duty_enable", "duty_preset", "double",
            "sense_spine", "select_reference", "run", "select_reset_b"]

INTEGRATOR_NODES = ["v(xduty.integrate)", "v(xduty.filtered)", "v(xduty.average)"]
SAVED = ["v(spine)", "v(tap0)", "v(tap8)", "v(dll_clock)", "v(run)", "v(select_reference)",
         "v(double)", "v(enable)", "v(gate)"] + INTEGRATOR_NODES


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"modes: {name} is not set; run this bench through signoff")
    return value


def pwl(points):
    lines = []
    for i in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points[i:i + 4]))
    return "\n".join(lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log_path}")
    text = Path(log_path).read_text(errors="replace")
    if re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE) or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice reported an error; see {log_path}")


def clock_path(vdd, control, band, levels, reference, stop, initial=None, step=20e-12,
               forcing=()):
    """Deck of the clock path with the logic's outputs as PWL sources.

    levels maps each replayed output to its PWL points, reference lists the rising edges, and
    forcing lists (begin, end, node, volts) spans in which a node is held.
    """
    band1, band2 = BAND_BITS[band]
    drives = []
    for name in REPLAYED:
        if name == "band1":
            points = [(0.0, band1 * vdd)]
        elif name == "band2":
            points = [(0.0, band2 * vdd)]
        else:
            points = levels[name]
        drives.append(f"v{name} {name}_bridge 0 pwl(\n{pwl(points)} )")
        drives.append(f"xbuffer_{name} vdd 0 {name}_bridge {name} logic_buffer")
    reference_points = [(0.0, 0.0)]
    for rise in reference:
        reference_points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                             (rise + PERIOD / 2 + EDGE, 0.0)]
    if stop > reference_points[-1][0]:
        reference_points.append((stop, 0.0))
    start = ""
    if initial:
        start = ".ic " + " ".join(f"{node}={value:.5f}" for node, value in initial.items())
    if forcing:
        drives.append(f".model forcing sw vt={vdd / 2:.4g} vh=0 ron={FORCE_OHMS} roff=1e12")
    for index, (begin, end, node, volts) in enumerate(forcing):
        gate = [(0.0, 0.0), (begin, 0.0), (begin + LOGIC_EDGE, vdd), (end, vdd),
                (end + LOGIC_EDGE, 0.0)]
        drives.append(f"vforce_gate{index} force_gate{index} 0 pwl(\n{pwl(gate)} )")
        drives.append(f"vforce_level{index} force_level{index} 0 {volts:.5f}")
        drives.append(f"sforce{index} {node} force_level{index} force_gate{index} 0 forcing")
    drives_text = "\n".join(drives)
    return f"""toucan clock path through mode changes, the logic's outputs replayed
.include {{header}}
.include {{netlist}}
.options method=trap klu rshunt=1e10
{LOGIC_BUFFER}
vdd vdd 0 {vdd}
vref ref_source 0 pwl(
{pwl(reference_points)} )
rref ref_source ref {REFERENCE_SOURCE_OHMS}
{drives_text}
vcontrol control 0 {control:.5f}
xclockin vdd 0 ref ref_clock clockin
xline vdd 0 enable gate ref_clock control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 sample_clock delayline
csample_clock sample_clock 0 26f
xedge0 vdd 0 tap0 pulse0 edgedetect
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xcombiner vdd 0 pulse4 pulse8 double_retimed trigger combiner
xduty vdd 0 duty_enable trigger spine sense_spine double double_retimed dll_clock duty_preset
+ dutybuffer
xselect vdd 0 select_reset_b dll_clock ref_clock select_reference run selected clockselect
xout vdd 0 selected spine outbuf
cspine spine 0 1p
{start}
.tran 10p {stop:.6e} 0 {step:.3e}
.control
set num_threads=1
set filetype=binary
save {' '.join(SAVED)}
run
write modes.raw {' '.join(SAVED)}
quit
.endc
.end
"""


def run_deck(text, folder, name, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("{header}", header).replace("{netlist}", netlist))
    run_ngspice(deck, folder / f"{name}.log")
    return waveform.read_raw(folder / "modes.raw", SAVED)


# control search

SEARCH_STOP = 80e-9
# the line drifts for tens of cycles after the gate opens, so only the last tap-0 edges count
SEARCH_FROM = 50e-9
SEARCH_TOLERANCE = 10e-12
SEARCH_RUNS = 10
SEARCH_STEP_LIMIT = 0.05


def line_delay(traces, vdd):
    t = traces["v(tap0)"][0]
    tap0 = edges.crossings(t, traces["v(tap0)"][1], vdd / 2, "rise")
    tap8 = edges.crossings(t, traces["v(tap8)"][1], vdd / 2, "rise")
    delays = []
    for start in tap0[tap0 > SEARCH_FROM]:
        later = tap8[tap8 > start + PERIOD / 2]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < 3:
        # a line that swallows its edges reads as far too slow
        return 10 * PERIOD
    return float(np.mean(delays))


def search_control(vdd, band, start, folder, header, netlist):
    """Control at which tap 8 trails tap 0 by one period, by a secant on the inverse delay."""
    levels = {"enable": [(0.0, vdd)], "gate": [(0.0, vdd)], "duty_enable": [(0.0, 0.0)],
              "duty_preset": [(0.0, 0.0)], "double": [(0.0, vdd)], "sense_spine": [(0.0, 0.0)],
              "select_reference": [(0.0, 0.0)], "run": [(0.0, 0.0)], "select_reset_b": [(0.0, 0.0)]}
    reference = [FIRST_RISE + PERIOD * k for k in range(int(SEARCH_STOP / PERIOD))]
    tried = []
    control = start
    for attempt in range(SEARCH_RUNS):
        traces = run_deck(clock_path(vdd, control, band, levels, reference, SEARCH_STOP, step=STEP),
                          folder, f"search_{attempt}", header, netlist)
        delay = line_delay(traces, vdd)
        print(f"modes: search {attempt}: control {control:.4f} V, tap 0 to tap 8 "
              f"{delay * 1e9:.4f} ns", file=sys.stderr)
        tried.append((control, delay))
        if abs(delay - PERIOD) < SEARCH_TOLERANCE:
            return control, delay
        if len(tried) == 1 or delay > 2 * PERIOD:
            step = SEARCH_STEP_LIMIT if delay > PERIOD else -SEARCH_STEP_LIMIT
        else:
            (c0, d0), (c1, d1) = tried[-2], tried[-1]
            if 1 / d1 == 1 / d0:
                raise BenchError("the line delay does not move with control")
            step = (1 / PERIOD - 1 / d1) * (c1 - c0) / (1 / d1 - 1 / d0)
        control += float(np.clip(step, -SEARCH_STEP_LIMIT, SEARCH_STEP_LIMIT))
    raise BenchError(f"no control within {SEARCH_TOLERANCE * 1e12:.0f} ps of one period in "
                     f"{SEARCH_RUNS} runs: " + ", ".join(f"{c:.4f} V {d * 1e9:.4f} ns" for c, d in tried))


# replay of the logic

def compile_replay(workdir):
    listing = ROOT / "rtl" / "files.f"
    if not listing.is_file():
        raise BenchError(f"{listing} is missing")
    sources = [ROOT / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    sources += sorted(path for path in (ROOT / "model").glob("*.sv")
                      if not path.stem.endswith("_bench"))
    sources.append(ROOT / "benches" / "modes_replay.sv")
    image = workdir / "replay.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "modes_replay", "-o", str(image)]
                            + [str(path) for path in sources], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("the replay does not compile\n" + result.stdout + result.stderr)
    return image


def parse_replay(text):
    """Output changes, mode writes, run rises and reference marks from the replay's log."""
    outputs, marks, states = [], {}, []
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "outputs":
            if len(words) != 2 + len(REPLAYED) or any(bit not in ("0", "1", "x", "z")
                                                      for bit in words[2:]):
                raise BenchError(f"replay: garbled line '{line}'")
            outputs.append((float(words[1]) * 1e-9, dict(zip(REPLAYED, words[2:]))))
        elif words[0] in ("mode", "running", "reference") and len(words) == 3:
            marks[f"{words[0]}_{words[2]}"] = float(words[1]) * 1e-9
        elif words[0] == "state" and len(words) == 3:
            states.append((float(words[1]) * 1e-9, words[2]))
        elif words[:2] == ["replay", "end"]:
            finished = True
        elif "FAIL" in line:
            raise BenchError(f"replay: {line}")
    if not finished or not outputs:
        raise BenchError("replay: the log ends before the sequence does")
    return outputs, marks, states


def run_replay(workdir):
    image = compile_replay(workdir)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (workdir / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the replay exited with {result.returncode}")
    return parse_replay(result.stdout)


def level_at(outputs, name, time):
    value = None
    for at, levels in outputs:
        if at > time:
            break
        value = levels[name]
    if value not in ("0", "1"):
        raise BenchError(f"replay: {name} is {value} at {time * 1e9:.2f} ns")
    return int(value)


# waits shortened
# every wait in which the logic's outputs hold still and run is low (the 64 settling clocks, the
# track and check time, standby, the lost reference) is cut short to a whole number of reference
# periods, so the reference keeps its phase across the cut.
BEFORE = 20e-9
AFTER = 30e-9
LAST_MARK = "running_after_loss"
# the clock selector lets go of a clock on its second falling edge after run falls
HOLD_DELAY = 4 * PERIOD
LINE_SETTLE = 60e-9
# the line's starver bias parks and returns with enable
BIAS_SETTLE = 150e-9
# the stages' ramp finishers switch fast enough that a 50 ps step left tap 8 scattering by 39 ps
# rms against tap 0 at tt, with control from a source, and 30 ps by 20 ps; 25 ps gave 0.7 ps and
# 20 ps 1.3 ps, for 1.5 times the CPU of 50 ps over a 350 ns cut of the sequence
STEP = 20e-12

# settled duty loop
# the 64 settling clocks are not simulated. From AFTER past the change that starts them until
# SETTLED before run rises, the duty integrator is held through a switch at the level it settles
# to in that mode at that corner. The filter nodes are held at half supply, where the loop puts
# their average, until FILTER_FREE before that, so their ripple builds up while the integrator
# still holds. A level that is off shows as drift over the last DRIFT_SPAN before run rises.
SETTLED = 60e-9
DRIFT_SPAN = 50e-9
DRIFT_LIMIT = 5e-3
FORCE_LEAD = 5e-9
FILTER_FREE = 30e-9
FORCE_OHMS = 10
HOLD_TOLERANCE = 1e-3


def settlings(outputs, start, stop):
    """Spans in which the duty integrator is held at its settled level, as (begin, end, double).

    Each ends SETTLED before a rise of run and begins AFTER past the last change before it that
    starts the duty loop's settling: duty_enable rising, or double or run moving while the duty
    buffer runs.
    """
    found = []
    previous = {name: level_at(outputs, name, start) for name in REPLAYED}
    begun = None
    for at, values in outputs:
        if not start < at <= stop:
            continue
        moved = {name for name in REPLAYED
                 if values[name] in ("0", "1") and int(values[name]) != previous[name]}
        for name in moved:
            previous[name] = int(values[name])
        if "run" in moved and previous["run"]:
            if begun is not None and at - SETTLED - begun >= 2 * PERIOD:
                found.append((begun, at - SETTLED, previous["double"]))
            begun = None
            continue
        starts = ("duty_enable" in moved and previous["duty_enable"]) or (
            previous["duty_enable"] and moved & {"double", "run"})
        if starts:
            begun = at + AFTER
        elif moved:
            begun = None
    return found


# the deck starts in reset, so the clock selector's state comes from its own reset
def sequence_start(outputs):
    return min(first_change(outputs, "duty_preset", 0, 0.0),
               first_change(outputs, "select_reset_b", 1, 0.0)) - BEFORE


def first_change(outputs, name, level, after):
    for at, values in outputs:
        if at > after and values[name] == str(level):
            return at
    raise BenchError(f"replay: {name} never goes to {level} after {after * 1e9:.2f} ns")


def kept_spans(outputs, marks, start, stop):
    """Spans of the replay that the deck runs, the rest cut out."""
    spans = []
    previous = {name: level_at(outputs, name, start) for name in REPLAYED}
    for at, values in outputs:
        if not start < at <= stop:
            continue
        for name in REPLAYED:
            if values[name] not in ("0", "1") or int(values[name]) == previous[name]:
                continue
            level = int(values[name])
            after = AFTER
            if name == "gate" and level:
                after = LINE_SETTLE
            if name == "enable":
                after = BIAS_SETTLE
            spans.append((at - BEFORE, at + after))
            previous[name] = level
    for begin, end, _ in settlings(outputs, start, stop):
        spans.append((begin, begin + FORCE_LEAD))
        spans.append((end - FILTER_FREE - FORCE_LEAD, end + SETTLED))
    for stopped, returned in reference_gaps(marks):
        for at in (stopped, returned):
            if start < at < stop:
                spans.append((at - BEFORE, at + LINE_SETTLE))
    for begin, end in run_spans(outputs, start, stop):
        spans.append((begin - BEFORE, end + AFTER))
    spans.append((start, start + BEFORE))
    spans.append((stop - AFTER, stop))

    # merge, then shrink each cut to whole reference periods
    spans.sort()
    merged = []
    for begin, end in spans:
        begin, end = max(begin, start), min(end, stop)
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((begin, end))
    kept = [merged[0]]
    for begin, end in merged[1:]:
        gap = begin - kept[-1][1]
        whole = np.floor(gap / PERIOD + 1e-9) * PERIOD
        if whole < PERIOD:
            kept[-1] = (kept[-1][0], end)
        else:
            kept.append((kept[-1][1] + whole, end))
    return kept


def check_cuts(outputs, marks, kept):
    """Fail if a cut hides a change of the outputs, a reference mark or a high run."""
    for (_, end), (begin, _) in zip(kept, kept[1:]):
        for at, values in outputs:
            if end < at < begin:
                raise BenchError(f"cut from {end * 1e9:.2f} to {begin * 1e9:.2f} ns hides an "
                                 f"output change at {at * 1e9:.2f} ns")
        for name, at in marks.items():
            if name.startswith("reference") and end < at < begin:
                raise BenchError(f"cut from {end * 1e9:.2f} to {begin * 1e9:.2f} ns hides {name}")
        if level_at(outputs, "run", end):
            raise BenchError(f"cut from {end * 1e9:.2f} ns while run is high")


class Timeline:
    """Replay time to deck time over the kept spans."""

    def __init__(self, kept):
        self.kept = kept
        self.offsets = []
        elapsed = 0.0
        for begin, end in kept:
            self.offsets.append(elapsed - begin)
            elapsed += end - begin
        self.length = elapsed

    def inside(self, at):
        return any(begin <= at <= end for begin, end in self.kept)

    def replay_time(self, at):
        for (begin, end), offset in zip(self.kept, self.offsets):
            if begin + offset <= at <= end + offset:
                return at - offset
        raise BenchError(f"{at * 1e9:.2f} ns is past the deck's end")

    def deck_time(self, at):
        for (begin, end), offset in zip(self.kept, self.offsets):
            if begin <= at <= end:
                return at + offset
        raise BenchError(f"{at * 1e9:.2f} ns of the replay is cut out")


def deck_levels(outputs, timeline, vdd):
    start = timeline.kept[0][0]
    levels = {}
    for name in REPLAYED:
        level = level_at(outputs, name, start)
        points = [(0.0, level * vdd)]
        for at, values in outputs:
            if at <= start or values[name] not in ("0", "1") or int(values[name]) == level:
                continue
            if not timeline.inside(at):
                break
            moved = timeline.deck_time(at)
            points += [(moved, level * vdd), (moved + LOGIC_EDGE, int(values[name]) * vdd)]
            level = int(values[name])
        levels[name] = points
    return levels


def reference_gaps(marks):
    """Each stop of the reference and its return, from the marks reference_stopped* and
    reference_returned* of the replay, in order."""
    stops = sorted(at for name, at in marks.items() if name.startswith("reference_stopped"))
    returns = sorted(at for name, at in marks.items() if name.startswith("reference_returned"))
    if len(stops) != len(returns) or any(not a < b for a, b in zip(stops, returns)):
        raise BenchError("replay: every stop of the reference must be followed by its return")
    if any(returned >= stopped for returned, stopped in zip(returns, stops[1:])):
        raise BenchError("replay: the reference stops again before it has returned")
    return list(zip(stops, returns))


def deck_reference(marks, timeline):
    gaps = reference_gaps(marks)
    rises = []
    for begin, end in timeline.kept:
        first = int(np.ceil((begin - FIRST_RISE) / PERIOD - 1e-6))
        for k in range(max(first, 0), int(np.floor((end - FIRST_RISE) / PERIOD + 1e-6)) + 1):
            at = FIRST_RISE + k * PERIOD
            if not begin <= at <= end or any(stopped - 1e-12 < at < returned - 1e-12
                                             for stopped, returned in gaps):
                continue
            # a cut that ends on a rise starts on the next one, at the same deck time
            moved = timeline.deck_time(at)
            if rises and moved - rises[-1] < PERIOD / 2:
                continue
            rises.append(moved)
    return rises


def run_spans(outputs, start, stop):
    """Spans of the replay in which run is high."""
    windows, rise = [], None
    if level_at(outputs, "run", start):
        rise = start
    for at, values in outputs:
        if not start < at <= stop:
            continue
        if values["run"] == "1" and rise is None:
            rise = at
        elif values["run"] == "0" and rise is not None:
            windows.append((rise, at))
            rise = None
    if rise is not None:
        windows.append((rise, stop))
    return windows


def deck_windows(outputs, marks, timeline):
    """Spans in which the spine must run, in deck time: run high with the reference present."""
    windows = []
    gaps = reference_gaps(marks)
    for begin, end in run_spans(outputs, timeline.kept[0][0], timeline.kept[-1][1]):
        for stopped, returned in gaps:
            if begin < stopped < end:
                end = stopped
        if any(stopped <= begin < returned for stopped, returned in gaps):
            continue
        windows.append((timeline.deck_time(begin), timeline.deck_time(end),
                        f"run high from {begin * 1e9:.1f} ns"))
    return windows


def held_windows(outputs, timeline):
    """Spans in which the spine must stay low, in deck time: run low, after the selector's delay."""
    start, stop = timeline.kept[0][0], timeline.kept[-1][1]
    windows, low_from = [], start
    for begin, end in run_spans(outputs, start, stop):
        if begin > low_from:
            windows.append((low_from, begin))
        low_from = end + HOLD_DELAY
    if low_from < stop:
        windows.append((low_from, stop))
    return [(timeline.deck_time(a), timeline.deck_time(b), f"run low from {a * 1e9:.1f} ns")
            for a, b in windows]


def settled_levels(argument, corner):
    """Settled integrator levels for corner from pairs such as tt=0.95/0.87, keyed by double."""
    try:
        levels = corner_pairs(argument)[corner].split("/")
        times_two, times_one = (float(value) for value in levels)
    except (KeyError, ValueError):
        sys.exit(f"modes: no settled levels TIMES_TWO/TIMES_ONE given for corner {corner} in "
                 f"'{argument}'")
    return {1: times_two, 0: times_one}


def check_holds(trace, holds):
    """Fail unless the integrator sits at its level at the end of every hold."""
    t, v = trace
    for begin, end, volts in holds:
        at = end - LOGIC_EDGE
        if not t[0] <= begin < at <= t[-1]:
            raise BenchError(f"the integrator trace does not cover the hold ending at "
                             f"{end * 1e9:.2f} ns")
        missed = float(np.interp(at, t, v)) - volts
        if abs(missed) > HOLD_TOLERANCE:
            raise BenchError(f"the integrator is {missed * 1e3:.2f} mV off its held level "
                             f"{volts:.4f} V at {at * 1e9:.2f} ns of the deck")


def integrator_drifts(trace, holds):
    """How far the integrator moves in the DRIFT_SPAN before each rise of run that follows a hold."""
    if not holds:
        raise BenchError("no settling of the duty integrator found in the sequence")
    t, v = trace
    drifts = []
    for _, end, _ in holds:
        rise = end + SETTLED
        if not (t[0] <= rise - DRIFT_SPAN and rise <= t[-1]):
            raise BenchError(f"the integrator trace does not cover {rise * 1e9:.2f} ns")
        drifts.append(float(np.interp(rise, t, v) - np.interp(rise - DRIFT_SPAN, t, v)))
    return drifts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", required=True, help="CORNER=BAND pairs such as tt=0,slow=0,fast=2")
    parser.add_argument("--control", required=True,
                        help="CORNER=VOLTS pairs, the control level the search starts from")
    parser.add_argument("--settled", required=True,
                        help="CORNER=TIMES_TWO/TIMES_ONE pairs, the duty integrator's settled "
                             "levels in volts")
    args = parser.parse_args()

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    band = corner_band(args.band, corner, "modes")
    start_control = corner_number(args.control, corner, "modes", "control level")
    settled = settled_levels(args.settled, corner)

    figures = {"band": band}
    try:
        outputs, marks, _ = run_replay(workdir)
        control, delay = search_control(vdd, band, start_control, workdir / "search",
                                        header, netlist)
        figures["control_v"] = round(control, 4)
        figures["line_delay_ns"] = round(delay * 1e9, 4)

        # from the preset before the first opening of the gate to just after run returns
        start = sequence_start(outputs)
        stop = marks[LAST_MARK] + 2 * AFTER
        kept = kept_spans(outputs, marks, start, stop)
        check_cuts(outputs, marks, kept)
        timeline = Timeline(kept)
        with open(workdir / "kept.txt", "w") as listing:
            for (begin, end), offset in zip(kept, timeline.offsets):
                listing.write(f"{begin * 1e9:.2f} {end * 1e9:.2f} {(begin + offset) * 1e9:.2f}\n")
        holds = [(timeline.deck_time(begin), timeline.deck_time(end), settled[double])
                for begin, end, double in settlings(outputs, start, stop)]
        forcing = []
        for begin, end, volts in holds:
            forcing.append((begin, end, "xduty.integrate", volts))
            forcing += [(begin, end - FILTER_FREE, node, vdd / 2)
                        for node in ("xduty.filtered", "xduty.average")]
        text = clock_path(vdd, control, band, deck_levels(outputs, timeline, vdd),
                          deck_reference(marks, timeline), timeline.length, step=STEP,
                          forcing=forcing)
        traces = run_deck(text, workdir / "sequence", "sequence", header, netlist)

        t, spine = traces["v(spine)"]
        times, kinds = modes.spine_edges(t, spine, vdd)
        found = modes.runts(times, kinds, modes.RUNT_FRACTION * PERIOD / 2)
        stuck = modes.stuck(times, deck_windows(outputs, marks, timeline),
                            modes.STUCK_PERIODS * PERIOD)
        held_spans = held_windows(outputs, timeline)
        held = modes.held_edges(times, held_spans)
        for begin, end, label in held_spans:
            inside = times[(times > begin) & (times < end)]
            if inside.size:
                print(f"modes: {inside.size} spine edges with {label}, the first at "
                      f"{inside[0] * 1e9:.2f} ns of the deck, "
                      f"{timeline.replay_time(inside[0]) * 1e9:.2f} ns of the replay",
                      file=sys.stderr)
        for begin, width, high in found:
            print(f"modes: {'high' if high else 'low'} runt of {width * 1e12:.0f} ps at "
                  f"{begin * 1e9:.2f} ns of the deck, {timeline.replay_time(begin) * 1e9:.2f} ns "
                  f"of the replay", file=sys.stderr)
        for window in stuck:
            print(f"modes: spine stuck with {window}", file=sys.stderr)

        check_holds(traces["v(xduty.integrate)"], holds)
        drifts = integrator_drifts(traces["v(xduty.integrate)"], holds)
        for (_, end, _), drift in zip(holds, drifts):
            print(f"modes: integrator drift {drift * 1e3:.2f} mV in the {DRIFT_SPAN * 1e9:.0f} ns "
                  f"before run rises at {timeline.replay_time(end + SETTLED) * 1e9:.2f} ns of the "
                  f"replay", file=sys.stderr)
        shortest = modes.shortest_phase(times, kinds)
        print(f"modes: shortest phase {shortest[1] * 1e12:.0f} ps, "
              f"{'high' if shortest[2] else 'low'}, at {shortest[0] * 1e9:.2f} ns of the deck, "
              f"{timeline.replay_time(shortest[0]) * 1e9:.2f} ns of the replay", file=sys.stderr)
        figures["spine_edges"] = len(times)
        figures["shortest_phase_ps"] = round(shortest[1] * 1e12, 1)
        figures["held_edges"] = held
        figures["integrator_drift_mv"] = round(max(drifts, key=abs) * 1e3, 2)
        figures["integrator_holds"] = len(holds)
        figures["simulated_ns"] = round(timeline.length * 1e9, 1)
        worst = max(drifts, key=abs)
        if abs(worst) > DRIFT_LIMIT:
            raise BenchError(f"the duty integrator moves {worst * 1e3:.2f} mV in the "
                             f"{DRIFT_SPAN * 1e9:.0f} ns before run rises, more than "
                             f"{DRIFT_LIMIT * 1e3:.0f} mV; the settled levels for {corner} are off")
    except (BenchError, waveform.WaveformError, edges.MeasurementError) as error:
        sys.exit(f"modes: {error}")

    figures["runt_pulses"] = len(found)
    figures["stuck"] = int(bool(stuck))
    figures["cpu_s"] = round(cpu_seconds(), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
