#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from toucan import edges, fit, noise
from toucan.deck import corner_band
from toucan.fit import FitError, figures_from, instance, subckt_ports

FREF = 200e6
PERIOD = 1 / FREF
EDGE = 100e-12
REFERENCE_OHMS = 50
SOURCE_OHMS = 100
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

# lock search over the window's usable overdrive, a little past both trips
SEARCH_OVERDRIVES = (0.24, 0.32, 0.42, 0.55, 0.72)

# the pump presets control to the lock point, then holds it on the loop capacitor
PRESET_END = 30e-9
WARM_CYCLES = 8
CONTROL_TAIL_CYCLES = 10
KICK_WIDTH = 40e-12
SPINE_LOAD = 1e-12

# kicked nodes: node, its crossing, the spine edge it moves, kicks, charge of the small run.
# The charges give edge shifts near 10 ps, against about 0.5 ps of spread from the changed
# time steps, and move each node by well under a tenth of its swing (the large run doubles them).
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


def replica_lines(vdd):
    current = 0.1e-6 * fit.STARVER_W / fit.STARVER_L
    w, length = fit.STARVER_W, fit.STARVER_L
    return (f"irep vdd replica {current:.5e}\n"
            f"xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w={w} l={length} "
            f"as={w * 0.29:.4g} ad={w * 0.29:.4g} ps={2 * (w + 0.29):.4g} pd={2 * (w + 0.29):.4g}")


def line_instance(text, control):
    ports = subckt_ports(text, "delayline")
    connections = {"vdd": "vdd", "vss": "0", "enable": "vdd", "gate": "vdd", "in": "ref_clock",
                   "control": control, "band1": "band1", "band2": "band2",
                   "sample_clock": "sample_clock"}
    connections.update({f"tap{k}": f"tap{k}" for k in range(9)})
    return instance("line", "delayline", ports,
                    {port: node for port, node in connections.items() if port in ports})


def clock_front(text, vdd, band):
    band1, band2 = BAND_BITS[band]
    return "\n".join([
        f"vref ref_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        f"rref ref_source ref {REFERENCE_OHMS}",
        instance("clockin", "clockin", subckt_ports(text, "clockin"),
                 {"vdd": "vdd", "vss": "0", "ref": "ref", "clock": "ref_clock"}),
        f"vband1 band1_source 0 {band1 * vdd}",
        f"rband1 band1_source band1 {SOURCE_OHMS}",
        f"vband2 band2_source 0 {band2 * vdd}",
        f"rband2 band2_source band2 {SOURCE_OHMS}",
    ])


# lock point

def search_deck(header, netlist, vdd, band, overdrives):
    text = Path(netlist).read_text()
    loads = "\n".join(f"xload{k} vdd 0 tap{k} tapload" for k in range(9))
    runs = []
    for overdrive in overdrives:
        name = f"delay_{int(round(overdrive * 1000))}"
        runs += [
            f"alter voverdrive dc = {overdrive}",
            "tran 10p 36n 0 20p",
            "let launch = -1",
            "let arrival = -1",
            f"meas tran launch when v(tap0)={vdd / 2} rise=3",
            f"meas tran arrival when v(tap8)={vdd / 2} rise=3",
            "if launch > 0 and arrival > launch",
            "  let delay = arrival - launch",
            f"  echo \"{name} = $&delay\"",
            "else",
            f"  echo \"{name} = failed\"",
            "end",
            "destroy all",
        ]
    return f"""noise bench, line delay against control for the lock point
.include {header}
.include {netlist}
{fit.TAP_LOAD}
.options method=trap klu
vdd vdd 0 {vdd}
{replica_lines(vdd)}
ereplica control_base 0 replica 0 1
voverdrive control control_base dc {overdrives[0]}
{clock_front(text, vdd, band)}
{line_instance(text, "control")}
{loads}
xload_sample vdd 0 sample_clock tapload
.control
set num_threads=1
op
let replica_level = v(replica)
echo "replica_v = $&replica_level"
destroy all
{chr(10).join(runs)}
quit
.endc
.end
"""


def lock_point(values, overdrives):
    """Overdrive at which the line delays one period, from the search's delays."""
    points = []
    for overdrive in overdrives:
        delay = values.get(f"delay_{int(round(overdrive * 1000))}")
        if delay is not None and math.isfinite(delay) and delay > 0:
            points.append((overdrive, delay))
    for (low, low_delay), (high, high_delay) in zip(points, points[1:]):
        if low_delay >= PERIOD >= high_delay:
            share = math.log(low_delay / PERIOD) / math.log(low_delay / high_delay)
            return low + share * (high - low)

    # two close points that just miss the period are extended by at most their spacing
    if len(points) == 2 and points[0][1] > points[1][1]:
        (low, low_delay), (high, high_delay) = points
        share = math.log(low_delay / PERIOD) / math.log(low_delay / high_delay)
        if -1 <= share <= 2:
            return low + share * (high - low)
    raise FitError(f"no lock point at {FREF / 1e6:g} MHz in the search: {points}")


# running path with charge kicks

def kick_deck(header, netlist, vdd, band, control, waves, kicks, nodes):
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
                  "select_reference": "select_reference", "run": "run", "clock": "selected"}),
        instance("out", "outbuf", subckt_ports(text, "outbuf"),
                 {"vdd": "vdd", "vss": "0", "in": "selected", "out": "spine"}),
    ]
    loads = [f"xload{k} vdd 0 tap{k} tapload" for k in range(9)]
    loads.append("xload_sample vdd 0 sample_clock tapload")
    sources = [
        logic("pfd_enable", 0), logic("pfd_clear", vdd), logic("pump_hold", vdd),
        f"vpump_preset pump_preset_source 0 pwl(0 {vdd} {PRESET_END:.4e} {vdd} "
        f"{PRESET_END + EDGE:.4e} 0)",
        f"rpump_preset pump_preset_source pump_preset {SOURCE_OHMS}",
        f"vpreset_level preset_level 0 {control:.6f}",
        # the integrator stays on its preset, so the pulse width is fixed and the duty loop
        # adds nothing to the edges
        logic("duty_enable", vdd), logic("duty_preset", vdd), logic("double", vdd),
        logic("sense_spine", vdd), logic("select_reference", 0), logic("run", vdd),
    ]
    stimuli = []
    for index, (node, time, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        stimuli.append(f"ikick{index} 0 {node} pwl(0 0 {time - KICK_WIDTH / 2:.6e} 0 "
                       f"{time:.6e} {peak:.6e} {time + KICK_WIDTH / 2:.6e} 0)")
    stop = 1e-9 + (WARM_CYCLES + sum(k[3] for k in KICKS.values()) + 1
                   + CONTROL_TAIL_CYCLES) * PERIOD
    saved = " ".join(f"v({node})" for node in nodes.values())
    return f"""noise bench, the running line, doubler, duty buffer and spine with charge kicks
.include {header}
.include {netlist}
{fit.TAP_LOAD}
.options method=trap klu rshunt=1e10
vdd vdd 0 {vdd}
{clock_front(text, vdd, band)}
{chr(10).join(sources)}
{chr(10).join(blocks)}
{chr(10).join(loads)}
cspine spine 0 {SPINE_LOAD}
{chr(10).join(stimuli)}
.control
set num_threads=1
set wr_singlescale
save v(spine) v(tap0) v(tap8) v(control) {saved}
tran 10p {stop:.6e} 0 20p
wrdata {waves} v(spine) v(tap0) v(tap8) v(control) {saved}
quit
.endc
.end
""", stop


def read_run(path, nodes):
    names = ["time", "v(spine)", "v(tap0)", "v(tap8)", "v(control)"] + [
        f"v({node})" for node in nodes.values()]
    waves = fit.read_waves(path, names)
    keys = ["time", "spine", "tap0", "tap8", "control"] + list(nodes)
    return {key: waves[name] for key, name in zip(keys, names)}


def kick_schedule(run, nodes, vdd):
    """Kick times for every node from the baseline, with each kick's target spine edge."""
    time = run["time"]
    spine = {edge: edges.crossings(time, run["spine"], vdd / 2, edge) for edge in ("rise", "fall")}
    taps = edges.crossings(time, run["tap8"], vdd / 2, "rise")
    cycle = WARM_CYCLES
    kicks, plan = [], []
    for source, (key, crossing, target, count, charge) in KICKS.items():
        wave = run[key]
        mids = edges.crossings(time, wave, vdd / 2, crossing)
        outer = edges.crossings(time, wave, (0.9 if crossing == "fall" else 0.1) * vdd,
                                crossing)
        if mids.size < 4 or outer.size < 4:
            raise FitError(f"{source}: node {key} does not toggle in the baseline")
        for offset in np.linspace(KICK_SPAN[0], KICK_SPAN[1], count):
            start = 1e-9 + cycle * PERIOD
            mid = mids[mids >= start][0]
            leave = outer[outer <= mid][-1]
            slope = mid - leave
            at = mid + offset * slope
            # a line node is measured on tap 8 of its own wave, because the monostable shares
            # one wave's shift unevenly between the tap-4 and tap-8 spine edges after it
            measured = taps if key in LINE_KEYS else spine[target]
            following = measured[measured >= mid - 2e-12]
            if following.size == 0:
                raise FitError(f"{source}: no edge after the kick at {at:.4e}")
            index = int(np.searchsorted(measured, following[0]))
            kicks.append((nodes.get(key, key), at, charge))
            plan.append({"source": source, "offset": at - mid, "slope": slope,
                         "target": "tap8" if key in LINE_KEYS else target,
                         "index": index, "time": at})
            cycle += 1
    at = 1e-9 + cycle * PERIOD + PERIOD / 4
    kicks.append(("control", at, CONTROL_CHARGE))
    plan.append({"source": "control", "time": at})
    return kicks, plan


def sensitivities(baseline, kicked, plan, scale, vdd):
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
                                                   shifts, charge * scale)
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
    charge = CONTROL_CHARGE * scale
    prompt = (taps["tap8"][0] - taps["tap0"][0]) / charge
    settled = (np.mean(taps["tap8"][-3:]) - np.mean(taps["tap0"][-3:])) / charge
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
{device("nswitch", "n", "nstack_drain", "vdd", "nstack_mid", "0", 2, 0.15)}
{device("nstarve", "n", "nstack_mid", "ngate", "0", "0", 17, 1.2)}
vpgate pgate 0 dc 0.9
{held("pstack", vdd)}
{device("pswitch", "p", "pstack_drain", "0", "pstack_mid", "vdd", 4, 0.15)}
{device("pstarve", "p", "pstack_mid", "pgate", "vdd", "vdd", 34, 1.5)}

* the line's pbias replica, shared by every pmos starver
{device("replica_n", "n", "replica_mid", "ngate", "0", "0", 8.5, 1.2)}
{device("replica_switch", "n", "pbias", "vdd", "replica_mid", "0", 4, 0.15)}
{device("replica_p", "p", "pbias", "pbias", "vdd", "vdd", 27.2, 1.5)}
xpbias_decouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* restoring inverter and the spine driver's last two stages at their switching point
{held("restore", vdd)}
{device("restore_n", "n", "restore_drain", "half", "0", "0", 4, 0.5)}
{device("restore_p", "p", "restore_drain", "half", "vdd", "vdd", 8, 0.5)}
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
    args = parser.parse_args()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    band = corner_band(args.band, env("SIGNOFF_CORNER"), "noise")
    text = Path(netlist).read_text()
    nodes = line_nodes(text)
    nodes.update({"duty_ramp": "xduty.ramp", "stage3": "xout.stage3"})
    figures = {}

    try:
        # lock point at 200 MHz in the band, then once more between two close points
        overdrive, values = None, {}
        for step, overdrives in enumerate((SEARCH_OVERDRIVES, None)):
            if overdrives is None:
                overdrives = (round(overdrive - 0.01, 4), round(overdrive + 0.01, 4))
            output = run_ngspice(search_deck(header, netlist, vdd, band, overdrives),
                                 workdir / f"search{step}.sp")
            for line in output.splitlines():
                match = re.match(r"\s*(delay_\d+|replica_v)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
            overdrive = lock_point(values, overdrives)
        if "replica_v" not in values:
            raise FitError("the search gave no replica voltage")
        control = values["replica_v"] + overdrive
        figures.update({"band": band, "lock_overdrive_v": overdrive, "control_v": control})

        # baseline, then the small and large kicks side by side
        deck, stop = kick_deck(header, netlist, vdd, band, control,
                               workdir / "baseline.txt", [], nodes)
        run_ngspice(deck, workdir / "baseline.sp")
        baseline = read_run(workdir / "baseline.txt", nodes)
        kicks, plan = kick_schedule(baseline, nodes, vdd)

        def kicked(scale):
            name = f"kicked_{scale}"
            deck, _ = kick_deck(header, netlist, vdd, band, control, workdir / f"{name}.txt",
                                [(node, at, charge * scale) for node, at, charge in kicks],
                                nodes)
            run_ngspice(deck, workdir / f"{name}.sp")
            return read_run(workdir / f"{name}.txt", nodes)

        with ThreadPoolExecutor(max_workers=2) as pool:
            small, large = pool.map(kicked, (1, 2))

        # the line's own lock error at the kicks, from the baseline
        time = baseline["time"]
        launches = edges.crossings(time, baseline["tap0"], vdd / 2, "rise")
        arrivals = edges.crossings(time, baseline["tap8"], vdd / 2, "rise")
        count = min(launches.size, arrivals.size)
        if count < WARM_CYCLES:
            raise FitError("the line did not run in the baseline")
        delay = float(np.median(arrivals[count - 6:count] - launches[count - 6:count]))
        figures["lock_error_ps"] = (delay - PERIOD) * 1e12
        figures["control_drift_mv"] = float(
            np.interp(stop - PERIOD, time, baseline["control"])
            - np.interp(PRESET_END + 10e-9, time, baseline["control"])) * 1e3

        responses, prompt, settled = sensitivities(baseline, small, plan, 1, vdd)
        doubled, _, settled_large = sensitivities(baseline, large, plan, 2, vdd)
        linearity = {}
        for source in KICKS:
            area, _ = noise.response_moments(*responses[source])
            area_large, _ = noise.response_moments(*doubled[source])
            linearity[source] = abs(area_large - area) / abs(area) * 100
            peak = float(np.max(np.abs(responses[source][1])))
            figures[f"{source}_peak_ps_per_fc"] = peak * 1e-15 * 1e12
        linearity["control"] = abs(settled_large - settled) / abs(settled) * 100
        for source, value in linearity.items():
            figures[f"{source}_linearity_pct"] = value
        figures["linearity_worst_pct"] = noise.worst(linearity)[1]
        figures["control_prompt_ps_per_fc"] = prompt * 1e-15 * 1e12
        figures["control_settled_ps_per_fc"] = settled * 1e-15 * 1e12
        step = small["control"][-1] - baseline["control"][-1]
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
