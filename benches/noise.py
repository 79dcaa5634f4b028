#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, fit, noise
from toucan.deck import corner_band, corner_number
from toucan.fit import FitError, figures_from, instance, subckt_ports

FREF = 200e6
PERIOD = 1 / FREF
EDGE = 100e-12
REFERENCE_OHMS = 50
SOURCE_OHMS = 100
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

# the pump presets control to the lock point, then holds it on the loop capacitor
PRESET_END = 30e-9
WARM_CYCLES = 8
CONTROL_TAIL_CYCLES = 10
KICK_WIDTH = 40e-12
SPINE_LOAD = 1e-12

# the line is read 3% of a period off lock at most, about 6 mV of control
LOCK_TOLERANCE = 150e-12

# the warm-up runs once, with 50 steps a cycle, and the baseline and the kicked run restart
# from its state 1 ns before the reference edge that launches the first kicked wave
RESTART = WARM_CYCLES * PERIOD
PREFIX_STEP = PERIOD / 50

# 200 steps a doubled-clock cycle where the edge shifts are read
KICK_STEP = 12.5e-12

# kicked nodes: node, its crossing, the spine edge it moves, kicks, charge. The charges give
# edge shifts near 10 ps, against about 0.5 ps of spread from the changed time steps, and
# move each node by well under a tenth of its swing.
KICKS = {
    "line_nmos": ("ramp2", "fall", "rise", 7, 1e-15),
    "line_pmos": ("ramp3", "rise", "rise", 7, 1e-15),
    "line_inverters": ("square2", "rise", "rise", 4, 2e-15),
    "duty_ramp": ("duty_ramp", "fall", "fall", 7, 1e-15),
    "outbuf": ("stage3", "fall", "rise", 4, 50e-15),
    "spine": ("spine", "rise", "rise", 4, 100e-15),
}
CONTROL_CHARGE = 4e-15
LINE_KEYS = ("ramp2", "ramp3", "square2")
KICK_SPAN = (-2.0, 0.7)
LINE_SOURCES = ("line_nmos", "line_pmos", "line_inverters")
FALL_SOURCES = ("duty_ramp",)
RISE_SOURCES = ("outbuf", "spine")

# stages whose noise reaches the spine edge launched by tap 8: falling ramps in stages
# 0, 2, 4, 6 and 8, rising ramps in 1, 3, 5 and 7, a restoring inverter in every one
STAGE_COUNTS = {"line_nmos": 5, "line_pmos": 4, "line_inverters": 9}
PMOS_RAMPS = 4

# the pfd's reset overlap, the time both pump sides are on in lock
PUMP_ON_TIME = 150e-12

NOISE_SWEEP = "dec 10 1k 100g"
GRID_POINTS = 161


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"noise: {name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck, path):
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                            capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode} on {path}")
    return result.stdout


def line_nodes(text):
    """Flattened names of the line's internal nodes, drawn or schematic."""
    if re.search(r"\bxs2_ramp\b", text):
        return {"ramp2": "xline.xs2_ramp", "ramp3": "xline.xs3_ramp",
                "square2": "xline.square2", "pbias": "xline.pbias"}
    return {"ramp2": "xline.xs2.ramp", "ramp3": "xline.xs3.ramp",
            "square2": "xline.square2", "pbias": "xline.pbias"}


def replica_lines():
    current = 0.1e-6 * fit.STARVER_W / fit.STARVER_L
    w, length = fit.STARVER_W, fit.STARVER_L
    return (f"irep vdd replica {current:.5e}\n"
            f"xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w={w} l={length} "
            f"as={w * 0.29:.4g} ad={w * 0.29:.4g} ps={2 * (w + 0.29):.4g} pd={2 * (w + 0.29):.4g}")


def corner_levels(argument, corner):
    """The lock overdrive given for corner in pairs such as tt=0.338,slow=0.432."""
    level = corner_number(argument, corner, "noise", "lock overdrive")
    if not 0.1 < level < 1.0:
        sys.exit(f"noise: lock overdrive {level} V at {corner} is outside 0.1 to 1 V")
    return level


def line_instance(text, control):
    ports = subckt_ports(text, "delayline")
    connections = {"vdd": "vdd", "vss": "0", "enable": "vdd", "gate": "vdd", "in": "ref_clock",
                   "control": control, "band1": "band1", "band2": "band2",
                   "sample_clock": "sample_clock"}
    connections.update({f"tap{k}": f"tap{k}" for k in range(9)})
    return instance("line", "delayline", ports,
                    {port: node for port, node in connections.items() if port in ports})


def clock_front(text, vdd, band, start=0.0):
    band1, band2 = BAND_BITS[band]
    delay = (1e-9 - start) % PERIOD
    return "\n".join([
        f"vref ref_source 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} "
        f"{PERIOD:.4e})",
        f"rref ref_source ref {REFERENCE_OHMS}",
        instance("clockin", "clockin", subckt_ports(text, "clockin"),
                 {"vdd": "vdd", "vss": "0", "ref": "ref", "clock": "ref_clock"}),
        f"vband1 band1_source 0 {band1 * vdd}",
        f"rband1 band1_source band1 {SOURCE_OHMS}",
        f"vband2 band2_source 0 {band2 * vdd}",
        f"rband2 band2_source band2 {SOURCE_OHMS}",
    ])


# running path with charge kicks

def path_deck(header, netlist, vdd, band, overdrive, start, extra, analysis):
    """The running line, doubler, duty buffer and spine with time taken from start."""
    text = Path(netlist).read_text()

    def logic(name, level):
        return f"v{name} {name}_source 0 {level}\nr{name} {name}_source {name} {SOURCE_OHMS}"

    blocks = [
        instance("bias", "bias", subckt_ports(text, "bias"),
                 {"vdd": "vdd", "vss": "0", "enable": "vdd", "bias_n": "bias_n",
                  "bias_p": "bias_p"}),
        line_instance(text, "control"),
        instance("pfd", "pfd", subckt_ports(text, "pfd"),
                 {"vdd": "vdd", "vss": "0", "reference": "tap0", "feedback": "tap8",
                  "enable": "pfd_enable", "clear": "pfd_clear", "up": "up", "up_b": "up_b",
                  "down": "down", "down_b": "down_b"}),
        instance("pfd_load", "pfd", subckt_ports(text, "pfd"),
                 {"vdd": "vdd", "vss": "0", "reference": "tap4", "feedback": "0",
                  "enable": "0", "clear": "vdd", "up": "load_up", "up_b": "load_up_b",
                  "down": "load_down", "down_b": "load_down_b"}),
        instance("pump", "pump", subckt_ports(text, "pump"),
                 {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "up", "up_b": "up_b",
                  "down": "down", "down_b": "down_b", "hold": "pump_hold",
                  "preset": "pump_preset", "preset_level": "preset_level",
                  "control": "control"}),
    ]
    for k in (0, 4, 8):
        blocks.append(instance(f"edge{k}", "edgedetect", subckt_ports(text, "edgedetect"),
                               {"vdd": "vdd", "vss": "0", "in": f"tap{k}",
                                "pulse": f"pulse{k}"}))
    blocks += [
        instance("combiner", "combiner", subckt_ports(text, "combiner"),
                 {"vdd": "vdd", "vss": "0", "tap4_pulse": "pulse4", "tap8_pulse": "pulse8",
                  "double_retimed": "double_retimed", "trigger": "trigger"}),
        instance("duty", "dutybuffer", subckt_ports(text, "dutybuffer"),
                 {"vdd": "vdd", "vss": "0", "enable": "duty_enable", "trigger": "trigger",
                  "sense": "spine", "sense_spine": "sense_spine", "double": "double",
                  "double_retimed": "double_retimed", "clock": "dll_clock",
                  "preset": "duty_preset"}),
        instance("select", "clockselect", subckt_ports(text, "clockselect"),
                 {"vdd": "vdd", "vss": "0", "dll_clock": "dll_clock", "reference": "ref_clock",
                  "select_reference": "select_reference", "run": "run", "clock": "selected",
                  "reset_b": "vdd"}),
        instance("out", "outbuf", subckt_ports(text, "outbuf"),
                 {"vdd": "vdd", "vss": "0", "in": "selected", "out": "spine"}),
    ]
    loads = [f"xload{k} vdd 0 tap{k} tapload" for k in range(9)]
    loads.append("xload_sample vdd 0 sample_clock tapload")
    if start == 0:
        preset = f"pwl(0 {vdd} {PRESET_END:.4e} {vdd} {PRESET_END + EDGE:.4e} 0)"
    elif start > PRESET_END + EDGE:
        preset = "0"
    else:
        raise FitError(f"a run can not restart at {start:g} s, inside the preset")
    sources = [
        logic("pfd_enable", 0), logic("pfd_clear", vdd), logic("pump_hold", vdd),
        f"vpump_preset pump_preset_source 0 {preset}",
        f"rpump_preset pump_preset_source pump_preset {SOURCE_OHMS}",
        f"bpreset_level preset_level 0 v = v(replica) + {overdrive:.6f}",
        # the integrator stays on its preset, so the pulse width is fixed and the duty loop
        # adds nothing to the edges
        logic("duty_enable", vdd), logic("duty_preset", vdd), logic("double", vdd),
        logic("sense_spine", vdd), logic("select_reference", 0), logic("run", vdd),
    ]
    return f"""noise bench, the running line, doubler, duty buffer and spine
.include {header}
.include {netlist}
{fit.TAP_LOAD}
.options method=trap klu rshunt=1e10
vdd vdd 0 {vdd}
{replica_lines()}
{clock_front(text, vdd, band, start)}
{chr(10).join(sources)}
{chr(10).join(blocks)}
{chr(10).join(loads)}
cspine spine 0 {SPINE_LOAD}
{chr(10).join(extra)}
.control
set num_threads=1
{analysis}
quit
.endc
.end
"""


def run_stop():
    return 1e-9 + (WARM_CYCLES + len(kick_cycles()) + 1 + CONTROL_TAIL_CYCLES) * PERIOD


def prefix_deck(header, netlist, vdd, band, overdrive, state):
    """From power-up through the preset to the restart, every node written at its end."""
    analysis = (f"tran 10p {RESTART:.6e} {RESTART - 20e-12:.6e} {PREFIX_STEP:.4e}\n"
                f"set filetype=binary\nwrite {state}")
    return path_deck(header, netlist, vdd, band, overdrive, 0.0, [], analysis)


def kick_deck(header, netlist, vdd, band, overdrive, state, kicks, nodes, waves):
    """From the prefix's state on, with a triangle of current for every kick."""
    lines = [f".ic v({node})={value:.12g}" for node, value in state.items()]
    for index, (node, time, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        at = time - RESTART
        lines.append(f"ikick{index} 0 {node} pwl(0 0 {at - KICK_WIDTH / 2:.6e} 0 "
                     f"{at:.6e} {peak:.6e} {at + KICK_WIDTH / 2:.6e} 0)")
    saved = " ".join(["v(spine) v(tap0) v(tap8) v(control) v(preset_level)"]
                     + [f"v({node})" for node in nodes.values()])
    analysis = (f"set wr_singlescale\nsave {saved}\n"
                f"tran 10p {run_stop() - RESTART:.6e} 0 {KICK_STEP:.4e}\n"
                f"wrdata {waves} {saved}")
    return path_deck(header, netlist, vdd, band, overdrive, RESTART, lines, analysis)


def read_run(path, nodes):
    """A restarted run's waves, with time counted from power-up."""
    names = ["time", "v(spine)", "v(tap0)", "v(tap8)", "v(control)", "v(preset_level)"] + [
        f"v({node})" for node in nodes.values()]
    waves = fit.read_waves(path, names)
    keys = ["time", "spine", "tap0", "tap8", "control", "preset_level"] + list(nodes)
    run = {key: waves[name] for key, name in zip(keys, names)}
    run["time"] = run["time"] + RESTART
    return run


def lock_error(run, vdd):
    """Tap 8 less one period over the run's last six cycles, failing far from lock."""
    launches = edges.crossings(run["time"], run["tap0"], vdd / 2, "rise")
    arrivals = edges.crossings(run["time"], run["tap8"], vdd / 2, "rise")

    # a restarted run meets the last wave launched before it at tap 8 first
    if launches.size:
        arrivals = arrivals[arrivals > launches[0] + PERIOD / 2]
    count = min(launches.size, arrivals.size)
    if count < WARM_CYCLES:
        raise FitError("the line did not run in the baseline")
    delay = float(np.median(arrivals[count - 6:count] - launches[count - 6:count]))
    if abs(delay - PERIOD) > LOCK_TOLERANCE:
        raise FitError(f"the line runs {(delay - PERIOD) * 1e12:.0f} ps from one period at the "
                       "given overdrive; measure the corner's lock level again")
    return delay - PERIOD


def kick_cycles():
    """Each cycle's kicks after the warm-up as (source, offset in transition times)."""
    def offsets(source):
        return [(source, offset) for offset in np.linspace(*KICK_SPAN, KICKS[source][3])]

    cycles = [[kick] for source in LINE_SOURCES for kick in offsets(source)]

    # an idle cycle, so that no pulse read for a kick after the line comes from a kicked wave
    cycles.append([])

    # a monostable kick and an output kick share a cycle: the output kick goes on a rising edge
    # after the falling edge that the monostable kick is read on, and with the integrator held
    # nothing after the monostable reaches the ramp
    falls = [kick for source in FALL_SOURCES for kick in offsets(source)]
    rises = [kick for source in RISE_SOURCES for kick in offsets(source)]
    for index in range(max(len(falls), len(rises))):
        cycles.append(falls[index:index + 1] + rises[index:index + 1])
    return cycles


def kick_schedule(run, nodes, vdd):
    """Kick times for every node from the baseline, with each kick's target edge."""
    time = run["time"]
    measured = {edge: edges.crossings(time, run["spine"], vdd / 2, edge)
                for edge in ("rise", "fall")}
    measured["tap8"] = edges.crossings(time, run["tap8"], vdd / 2, "rise")
    crossings = {}
    for source, (key, crossing, _, _, _) in KICKS.items():
        mids = edges.crossings(time, run[key], vdd / 2, crossing)
        outer = edges.crossings(time, run[key], (0.9 if crossing == "fall" else 0.1) * vdd,
                                crossing)
        if mids.size < 4 or outer.size < 4:
            raise FitError(f"{source}: node {key} does not toggle in the baseline")
        crossings[source] = (mids, outer)

    cycles = kick_cycles()
    kicks, plan = [], []
    for cycle, sources in enumerate(cycles):
        start = 1e-9 + (WARM_CYCLES + cycle) * PERIOD
        free = None
        for source, offset in sources:
            key, _, edge, _, charge = KICKS[source]
            mids, outer = crossings[source]

            # a cycle's first kick goes on the node's first crossing in the cycle, a second one
            # on the first crossing whose earliest kick comes after the first kick's edge
            for mid in mids[mids >= start]:
                leave = outer[outer <= mid]
                if leave.size == 0:
                    continue
                slope = mid - leave[-1]
                if free is None or mid + KICK_SPAN[0] * slope - KICK_WIDTH / 2 > free:
                    break
            else:
                raise FitError(f"{source}: node {key} stops toggling before cycle {cycle}")
            at = mid + offset * slope

            # a line node is measured on tap 8 of its own wave, because the monostable shares
            # one wave's shift unevenly between the tap-4 and tap-8 spine edges after it
            target = "tap8" if key in LINE_KEYS else edge
            following = measured[target][measured[target] >= mid - 2e-12]
            if following.size == 0:
                raise FitError(f"{source}: no edge after the kick at {at:.4e}")
            index = int(np.searchsorted(measured[target], following[0]))
            kicks.append((nodes.get(key, key), at, charge))
            plan.append({"source": source, "offset": at - mid, "slope": slope,
                         "target": target, "index": index, "time": at,
                         "read": float(following[0])})
            free = float(following[0])

    # every edge is read before the next kick starts, so no kick moves another's edge
    ordered = sorted(plan, key=lambda item: item["time"])
    for item, after in zip(ordered, ordered[1:]):
        if item["read"] >= after["time"] - KICK_WIDTH / 2:
            raise FitError(f"{item['source']} kick at {item['time']:.4e} is read at "
                           f"{item['read']:.4e}, after the {after['source']} kick starts")

    at = 1e-9 + (WARM_CYCLES + len(cycles)) * PERIOD + PERIOD / 4
    if ordered[-1]["read"] >= at - KICK_WIDTH / 2:
        raise FitError("the last kick is read after the control kick")
    kicks.append(("control", at, CONTROL_CHARGE))
    plan.append({"source": "control", "time": at})
    return kicks, plan


def sensitivities(baseline, kicked, plan, vdd):
    """Impulse response of each kicked node (s/C against time from its crossing), and the
    control's prompt and settled edge shift per coulomb."""
    base = {edge: edges.crossings(baseline["time"], baseline["spine"], vdd / 2, edge)
            for edge in ("rise", "fall")}
    moved = {edge: edges.crossings(kicked["time"], kicked["spine"], vdd / 2, edge)
             for edge in ("rise", "fall")}
    base["tap8"] = edges.crossings(baseline["time"], baseline["tap8"], vdd / 2, "rise")
    moved["tap8"] = edges.crossings(kicked["time"], kicked["tap8"], vdd / 2, "rise")
    first = min(item["time"] for item in plan)
    responses = {}
    for source, (_, _, target, _, charge) in KICKS.items():
        items = [item for item in plan if item["source"] == source]
        target = items[0]["target"]
        shifts = noise.edge_shifts(base[target], moved[target],
                                   [item["index"] for item in items], first)
        responses[source] = noise.impulse_response([item["offset"] for item in items],
                                                   shifts, charge)
    # control moves tap 8 against tap 0, which is what the pfd sees; the pbias replica
    # follows control over some ten cycles, so the settled shift is taken at the run's end
    control = [item for item in plan if item["source"] == "control"][0]
    taps = {}
    for name in ("tap0", "tap8"):
        before = edges.crossings(baseline["time"], baseline[name], vdd / 2, "rise")
        after = edges.crossings(kicked["time"], kicked[name], vdd / 2, "rise")
        later = np.flatnonzero(before > control["time"])
        if later.size < CONTROL_TAIL_CYCLES - 2:
            raise FitError(f"too few {name} edges after the control kick")
        taps[name] = noise.edge_shifts(before, after, later, first)
    prompt = (taps["tap8"][0] - taps["tap0"][0]) / CONTROL_CHARGE
    settled = (np.mean(taps["tap8"][-3:]) - np.mean(taps["tap0"][-3:])) / CONTROL_CHARGE
    return responses, prompt, settled


# device noise at the cycle's bias points

def device(name, kind, drain, gate, source, bulk, w, length, fingers=1):
    strips = (fingers + 1) / 2
    area = w / fingers * 0.29 * strips
    perimeter = 2 * (w / fingers + 0.29) * strips
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    extra = f" nf={fingers}" if fingers > 1 else ""
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={w} l={length}{extra} "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")


def held(name, vdd):
    """Output node of a device group held at mid-supply, its current sensed as a voltage."""
    return (f"v{name}_hold {name}_hold 0 {vdd / 2}\n"
            f"v{name}_sense {name}_hold {name}_drain 0\n"
            f"h{name} {name}_out 0 v{name}_sense 1")


def noise_deck(header, netlist, vdd, control, workdir):
    text = Path(netlist).read_text()
    half = vdd / 2

    def logic(name, level):
        return f"v{name} {name} 0 {level}"

    outputs = {"line_nmos": "v(nstack_out)", "line_pmos": "v(pstack_out)",
               "line_bias": "v(pbias)", "line_inverters": "v(restore_out)",
               "outbuf": "v(stage3_out)", "spine": "v(stage4_out)",
               "duty_ramp": "v(duty_out)", "pump": "v(pump_out)"}
    runs = []
    for source, output in outputs.items():
        runs += [f"noise {output} vngate {NOISE_SWEEP}",
                 "setplot noise1",
                 "let density = onoise_spectrum * onoise_spectrum",
                 f"wrdata {Path(workdir) / ('density_' + source + '.txt')} density",
                 "destroy all"]
    return f"""noise bench, device noise at the bias points of the cycle
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vhalf half 0 {half}

* starved ramps, the nmos side at control and the pmos side at the replica's pbias
vngate ngate 0 dc {control:.6f} ac 0
{held("nstack", vdd)}
{device("nswitch", "n", "nstack_drain", "vdd", "nstack_mid", "0", 5, 0.15)}
{device("nstarve", "n", "nstack_mid", "ngate", "0", "0", 12, 1.2)}
vpgate pgate 0 dc 0.9
{held("pstack", vdd)}
{device("pswitch", "p", "pstack_drain", "0", "pstack_mid", "vdd", 10, 0.15)}
{device("pstarve", "p", "pstack_mid", "pgate", "vdd", "vdd", 24, 1.5)}

* the line's pbias replica, shared by every pmos starver
{device("replica_n", "n", "replica_mid", "ngate", "0", "0", 12, 1.2)}
{device("replica_switch", "n", "pbias", "vdd", "replica_mid", "0", 4, 0.15)}
{device("replica_p", "p", "pbias", "pbias", "vdd", "vdd", 38.4, 1.5)}
xpbias_decouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* restoring inverter and the spine driver's last two stages at their switching point
{held("restore", vdd)}
{device("restore_n", "n", "restore_drain", "half", "0", "0", 3, 0.15)}
{device("restore_p", "p", "restore_drain", "half", "vdd", "vdd", 6, 0.15)}
{held("stage3", vdd)}
{device("stage3_n", "n", "stage3_drain", "half", "0", "0", 14, 0.15, 2)}
{device("stage3_p", "p", "stage3_drain", "half", "vdd", "vdd", 38, 0.15, 4)}
{held("stage4", vdd)}
{device("stage4_n", "n", "stage4_drain", "half", "0", "0", 40, 0.15, 4)}
{device("stage4_p", "p", "stage4_drain", "half", "vdd", "vdd", 130, 0.15, 13)}

* monostable ramp source at the integrator's preset level
vdgate dgate 0 dc 1.0
{held("duty", vdd)}
{device("duty_source", "n", "duty_drain", "dgate", "0", "0", 3, 0.5)}
{instance("duty", "dutybuffer", subckt_ports(text, "dutybuffer"),
          {"vdd": "vdd", "vss": "0", "enable": "vdd", "trigger": "0", "sense": "0",
           "sense_spine": "0", "double": "vdd", "double_retimed": "duty_retimed",
           "clock": "duty_clock", "preset": "vdd"})}

* pump with both sides on, as in the pfd's reset overlap, into control held at the lock point
{instance("bias", "bias", subckt_ports(text, "bias"),
          {"vdd": "vdd", "vss": "0", "enable": "vdd", "bias_n": "bias_n", "bias_p": "bias_p"})}
{instance("pump", "pump", subckt_ports(text, "pump"),
          {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "up", "up_b": "up_b",
           "down": "down", "down_b": "down_b", "hold": "hold", "preset": "preset",
           "preset_level": "preset_level", "control": "pump_drain"})}
vpump_hold pump_hold 0 {control:.6f}
vpump_sense pump_hold pump_drain 0
hpump pump_out 0 vpump_sense 1
vpreset_level preset_level 0 {control:.6f}
{logic("up", vdd)}
{logic("up_b", 0)}
{logic("down", vdd)}
{logic("down_b", 0)}
{logic("hold", 0)}
{logic("preset", 0)}
* the header's klu breaks .noise, so this deck solves with sparse again
.options method=trap sparse
.control
set num_threads=1
set wr_singlescale
op
let pbias_level = v(pbias)
let pbias_up = v(pbias) + 1e-3
let integrate_level = v(xduty.integrate)
echo "pbias_v = $&pbias_level"
echo "integrate_v = $&integrate_level"
set pbias_text = $&pbias_level
set pbias_up_text = $&pbias_up
set integrate_text = $&integrate_level
alter vpgate dc = $pbias_text
alter vdgate dc = $integrate_text
destroy all
op
let low = i(vpstack_sense)
set low_text = $&low
alter vpgate dc = $pbias_up_text
op
let gm = abs(i(vpstack_sense) - $low_text) / 1e-3
echo "pmos_gm = $&gm"
alter vpgate dc = $pbias_text
destroy all
alter vdown dc = 0
alter vdown_b dc = {vdd}
op
let current = abs(i(vpump_sense))
echo "up_current = $&current"
alter vdown dc = {vdd}
alter vdown_b dc = 0
alter vup dc = 0
alter vup_b dc = {vdd}
op
let current = abs(i(vpump_sense))
echo "down_current = $&current"
alter vup dc = {vdd}
alter vup_b dc = 0
destroy all
{chr(10).join(runs)}
quit
.endc
.end
"""


def spectrum_on(grid, frequency, density):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def edge_spectra(densities, responses, device, grid):
    """Edge-time density (s^2/Hz) of each source at the spine edge, before the loop shapes it,
    with each source's kind."""
    spectra, kinds = {}, {}
    for source in ("line_nmos", "line_pmos", "line_inverters", "outbuf", "spine", "duty_ramp"):
        frequency, density = densities[source]
        offsets, response = responses[source]
        folded = noise.folded_density(frequency, density, offsets, response, FREF, grid)
        spectra[source] = folded * STAGE_COUNTS.get(source, 1)
        kinds[source] = "line" if source.startswith("line") else "flat"

    # a slow change of pbias moves every pmos ramp of the wave together
    area, _ = noise.response_moments(*responses["line_pmos"])
    bias_sensitivity = device["pmos_gm"] * area * PMOS_RAMPS
    spectra["line_bias"] = spectrum_on(grid, *densities["line_bias"]) * bias_sensitivity ** 2
    kinds["line_bias"] = "line"

    # the pump reaches control only while both sides are on: white noise scales with the
    # on-time share, slow noise with its square, as charge per cycle
    frequency, density = densities["pump"]
    share = PUMP_ON_TIME / PERIOD
    white = float(np.min(density))
    pump_current = spectrum_on(grid, frequency, density)
    averaged = white * share + (pump_current - white) * share ** 2
    spectra["pump"] = averaged * (PERIOD / device["pump_current"]) ** 2
    kinds["pump"] = "pump"
    return spectra, kinds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", required=True,
                        help="band of the lock point at each corner, e.g. tt=0,slow=0,fast=2")
    parser.add_argument("--overdrive", required=True,
                        help="lock overdrive over the replica at each corner in volts, "
                             "e.g. tt=0.338,slow=0.432,fast=0.407")
    args = parser.parse_args()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    band = corner_band(args.band, corner, "noise")
    overdrive = corner_levels(args.overdrive, corner)
    text = Path(netlist).read_text()
    nodes = line_nodes(text)
    nodes.update({"duty_ramp": "xduty.ramp", "stage3": "xout.stage3"})
    figures = {"band": band, "lock_overdrive_v": overdrive}

    try:
        # warm-up at the corner's lock level, then the baseline and the kicks from its end
        run_ngspice(prefix_deck(header, netlist, vdd, band, overdrive, workdir / "prefix.raw"),
                    workdir / "prefix.sp")
        state = noise.final_state(workdir / "prefix.raw", RESTART)
        run_ngspice(kick_deck(header, netlist, vdd, band, overdrive, state, [], nodes,
                              workdir / "baseline.txt"), workdir / "baseline.sp")
        baseline = read_run(workdir / "baseline.txt", nodes)
        control = float(np.median(baseline["preset_level"]))
        figures["control_v"] = control

        # the line's own lock error, from the baseline
        figures["lock_error_ps"] = lock_error(baseline, vdd) * 1e12

        kicks, plan = kick_schedule(baseline, nodes, vdd)
        run_ngspice(kick_deck(header, netlist, vdd, band, overdrive, state, kicks, nodes,
                              workdir / "kicked.txt"), workdir / "kicked.sp")
        kicked = read_run(workdir / "kicked.txt", nodes)

        time = baseline["time"]
        figures["control_drift_mv"] = float(
            np.interp(run_stop() - PERIOD, time, baseline["control"])
            - np.interp(PRESET_END + 10e-9, time, baseline["control"])) * 1e3

        responses, prompt, settled = sensitivities(baseline, kicked, plan, vdd)
        for source in KICKS:
            peak = float(np.max(np.abs(responses[source][1])))
            figures[f"{source}_peak_ps_per_fc"] = peak * 1e-15 * 1e12
        figures["control_prompt_ps_per_fc"] = prompt * 1e-15 * 1e12
        figures["control_settled_ps_per_fc"] = settled * 1e-15 * 1e12
        step = kicked["control"][-1] - baseline["control"][-1]
        figures["control_capacitance_pf"] = CONTROL_CHARGE / step * 1e12

        # device noise at the lock point
        output = run_ngspice(noise_deck(header, netlist, vdd, control, workdir),
                             workdir / "devices.sp")
        device = figures_from(output, ["pbias_v", "integrate_v", "pmos_gm", "up_current",
                                       "down_current"])
        device["pump_current"] = 0.5 * (device["up_current"] + device["down_current"])
        densities = {source: noise.read_spectrum(workdir / f"density_{source}.txt")
                     for source in ("line_nmos", "line_pmos", "line_bias", "line_inverters",
                                    "outbuf", "spine", "duty_ramp", "pump")}
        figures.update({"pbias_v": device["pbias_v"], "integrate_v": device["integrate_v"],
                        "pump_current_ua": device["pump_current"] * 1e6})

        # loop bandwidth from the pump current and the settled shift per charge on control
        gain = device["pump_current"] * abs(settled)
        bandwidth = gain * FREF / (2 * math.pi)
        figures["loop_gain"] = gain
        figures["bandwidth_mhz"] = bandwidth / 1e6

        grid = np.logspace(math.log10(1e3), math.log10(FREF / 2), GRID_POINTS)
        grid[-1] = FREF / 2
        spectra, kinds = edge_spectra(densities, responses, device, grid)
        noise.write_spectra(workdir / "edge_spectra.txt", grid, spectra, kinds)
        shaped = {name: spectra[name] * noise.loop_shape(grid, bandwidth, kinds[name])
                  for name in spectra}
        noise.write_spectra(workdir / "shaped_spectra.txt", grid, shaped, kinds)

        rising = {name: (grid, spectra[name], 1.0, kinds[name])
                  for name in spectra if name != "duty_ramp"}
        falling = {name: (grid, spectra[name], 1.0, kinds[name]) for name in spectra}
        rise_ps, _ = noise.budget(rising, bandwidth)
        fall_ps, fall_shares = noise.budget(falling, bandwidth)
        edge, rms = noise.worst({"rise": rise_ps, "fall": fall_ps})
        shares = fall_shares if edge == "fall" else noise.budget(rising, bandwidth)[1]
        figures["rj_rise_ps"] = rise_ps
        figures["rj_fall_ps"] = fall_ps
        for name, share in shares.items():
            figures[f"share_{name}_pct"] = share * 100
        figures["rj_rms_ps"] = rms
    except (FitError, noise.NoiseError, edges.MeasurementError, IndexError) as error:
        sys.exit(f"noise: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    print("noise: every jitter figure is an estimate from .noise densities at the bias points "
          "and edge sensitivities from charge kicks")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
