import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

BANDS = (0, 1, 2)

# band1 and band2 for each band
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

# overdrives above the replica at which the line is measured, across the window and a little past
LINE_OVERDRIVES = (0.24, 0.27, 0.3, 0.34, 0.38, 0.42, 0.5, 0.6, 0.72)

# pump currents are fitted inside the window, where the cascodes are saturated
PUMP_FIT_LOW = 0.25
PUMP_FIT_HIGH = 0.7

# the line's capacitance on control is taken at the middle of the window
CAPACITANCE_OVERDRIVE = 0.45
CAPACITANCE_FREQUENCY = 1e6

# the line's nmos starver, at 0.1 uA per square as every replica of it
STARVER_W = 12.0
STARVER_L = 1.2

SOURCE_OHMS = 100
REFERENCE_OHMS = 50
EDGE = 100e-12

# the line sits at its operating point until its input edge, so the edge comes early
LINE_EDGE_AT = 0.1e-9


class FitError(Exception):
    pass


def figures_from(text, names):
    """Values of 'name = number' lines; every name must appear with a finite number."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"missing from the simulation output: {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not finite: {', '.join(bad)}")
    return values


def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise FitError(f"no subcircuit {cell} in the netlist")


def instance(name, cell, ports, connections):
    """An instance line that connects each port by name."""
    unknown = set(connections) - set(ports)
    if unknown:
        raise FitError(f"{cell} has no port {', '.join(sorted(unknown))}")
    missing = [port for port in ports if port not in connections]
    if missing:
        raise FitError(f"no connection for port {', '.join(missing)} of {cell}")
    return f"x{name} " + " ".join(connections[port] for port in ports) + f" {cell}"


def run_ngspice(deck_path, workdir):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                            capture_output=True, text=True)
    log = Path(workdir) / (Path(deck_path).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode} on {deck_path}; see {log}")
    return result.stdout


def nominal_line_delay_ns(band, overdrive):
    fixed = (2.5, 3.27, 3.74)[band]
    scale = (0.131, 0.257, 0.330)[band]
    return fixed + scale / max(overdrive - 0.085, 0.05) ** 2


# line and its capacitance on control

TAP_LOAD = """\
.subckt tapload vdd vss in
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends tapload
"""


def line_deck(header, netlist, vdd):
    text = Path(netlist).read_text()
    ports = subckt_ports(text, "delayline")
    connections = {"vdd": "vdd", "vss": "0", "enable": "enable", "gate": "gate", "in": "in",
                   "control": "control", "band1": "band1", "band2": "band2",
                   "sample_clock": "sample_clock"}
    connections.update({f"tap{k}": f"tap{k}" for k in range(9)})
    connections = {port: node for port, node in connections.items() if port in ports}
    line = instance("line", "delayline", ports, connections)
    edge_ports = subckt_ports(text, "edgedetect")
    loads = []
    for k in range(9):
        if k in (0, 4, 8):
            loads.append(instance(f"edge{k}", "edgedetect", edge_ports,
                                  {"vdd": "vdd", "vss": "0", "in": f"tap{k}",
                                   "pulse": f"pulse{k}"}))
        else:
            loads.append(f"xload{k} vdd 0 tap{k} tapload")
    if "sample_clock" in connections:
        loads.append("xload_sample vdd 0 sample_clock tapload")
    current = 0.1e-6 * STARVER_W / STARVER_L

    runs = []
    for band in BANDS:
        band1, band2 = BAND_BITS[band]
        runs.append(f"alter vband1 dc = {band1 * vdd}")
        runs.append(f"alter vband2 dc = {band2 * vdd}")
        for overdrive in LINE_OVERDRIVES:
            # the run ends once tap 8 has risen, and a run too short for the corner is
            # repeated once, two and a half times longer
            stop = 3e-9 + 1.8 * nominal_line_delay_ns(band, overdrive) * 1e-9
            name = f"line_{band}_{int(round(overdrive * 1000))}"
            runs += [f"alter voverdrive dc = {overdrive}", "set found = 0"]
            for length in (stop, 2.5 * stop):
                runs += [
                    "if $found = 0",
                    f"  stop when v(tap8) > {0.75 * vdd:.4g}",
                    f"  tran 20p {length:.4e} 0 20p",
                    "  delete all",
                    "  let launch = -1",
                    "  let arrival = -1",
                    f"  meas tran launch when v(tap0)={vdd / 2} rise=1",
                    f"  meas tran arrival when v(tap8)={vdd / 2} rise=1",
                    "  if launch > 0 and arrival > launch",
                    "    let delay = arrival - launch",
                    "    set delay_text = $&delay",
                    "    set found = 1",
                    "  end",
                    "  destroy all",
                    "end",
                ]
            runs += [
                "if $found = 1",
                f"  echo \"{name} = $delay_text\"",
                "else",
                f"  echo \"{name} = failed\"",
                "end",
            ]
    control = "\n".join(runs)
    return f"""model fit, delay line against control in each band
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
irep vdd replica {current:.5e}
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w={STARVER_W} l={STARVER_L} as={STARVER_W * 0.29:.4g} ad={STARVER_W * 0.29:.4g} ps={2 * (STARVER_W + 0.29):.4g} pd={2 * (STARVER_W + 0.29):.4g}
ereplica control_base 0 replica 0 1
voverdrive control control_base dc {CAPACITANCE_OVERDRIVE} ac 0
venable enable_source 0 {vdd}
renable enable_source enable {SOURCE_OHMS}
vgate gate_source 0 {vdd}
rgate gate_source gate {SOURCE_OHMS}
vband1 band1_source 0 {vdd}
rband1 band1_source band1 {SOURCE_OHMS}
vband2 band2_source 0 0
rband2 band2_source band2 {SOURCE_OHMS}
vin in_source 0 pwl(0 0 {LINE_EDGE_AT:.4e} 0 {LINE_EDGE_AT + EDGE:.4e} {vdd})
rin in_source in {REFERENCE_OHMS}
{line}
{chr(10).join(loads)}
.options method=trap
.control
set num_threads=1
op
let replica_level = v(replica)
echo "replica_v = $&replica_level"
alter voverdrive ac = 1
ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}
let line_capacitance = abs(imag(i(voverdrive))) / (2 * 3.14159265 * {CAPACITANCE_FREQUENCY:g})
echo "line_capacitance = $&line_capacitance"
destroy all
alter voverdrive ac = 0
save v(tap0) v(tap8)
{control}
quit
.endc
.end
"""


# pump currents and its own capacitance on control

# control is swept on a grid of PUMP_SWEEP_STEP from PUMP_SWEEP_START, over the fit's range only
PUMP_SWEEP_START = 0.3
PUMP_SWEEP_STEP = 0.025


def pump_sweep(replica):
    """First and last control of the pump's current sweeps: the grid points inside the fit's
    range and one more on each side."""
    if not math.isfinite(replica):
        raise FitError(f"pump sweep: the replica level is {replica}")
    low = math.ceil((replica + PUMP_FIT_LOW - PUMP_SWEEP_START) / PUMP_SWEEP_STEP - 1e-6) - 1
    high = math.floor((replica + PUMP_FIT_HIGH - PUMP_SWEEP_START) / PUMP_SWEEP_STEP + 1e-6) + 1
    return (PUMP_SWEEP_START + max(low, 0) * PUMP_SWEEP_STEP,
            PUMP_SWEEP_START + high * PUMP_SWEEP_STEP)


def _logic(name, level):
    return (f"v{name} {name}_source 0 {level}\n"
            f"r{name} {name}_source {name} {SOURCE_OHMS}")


def pump_deck(header, netlist, vdd, replica, workdir):
    text = Path(netlist).read_text()
    bias = instance("bias", "bias", subckt_ports(text, "bias"),
                    {"vdd": "vdd", "vss": "0", "enable": "enable", "bias_n": "bias_n",
                     "bias_p": "bias_p"})
    pump = instance("pump", "pump", subckt_ports(text, "pump"),
                    {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "up", "up_b": "up_b",
                     "down": "down", "down_b": "down_b", "hold": "hold", "preset": "preset",
                     "preset_level": "preset_level", "control": "control"})
    currents = Path(workdir) / "pump_currents.txt"
    first, last = pump_sweep(replica)
    sweep = f"dc vcontrol {first:.4f} {last:.4f} {PUMP_SWEEP_STEP}"
    return f"""model fit, pump currents and capacitance
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{_logic("enable", vdd)}
{_logic("up", 0)}
{_logic("up_b", vdd)}
{_logic("down", 0)}
{_logic("down_b", vdd)}
{_logic("hold", 0)}
{_logic("preset", 0)}
vpreset_level preset_level 0 0.9
vcontrol control 0 dc 0.9 ac 0
{bias}
{pump}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(control) i(vcontrol)
alter vup dc = {vdd}
alter vup_b dc = 0
{sweep}
wrdata {currents.with_suffix(".up")} v(control) i(vcontrol)
destroy all
alter vup dc = 0
alter vup_b dc = {vdd}
alter vdown dc = {vdd}
alter vdown_b dc = 0
{sweep}
wrdata {currents.with_suffix(".down")} v(control) i(vcontrol)
destroy all
alter vdown dc = 0
alter vdown_b dc = {vdd}
alter vhold dc = {vdd}
alter vcontrol ac = 1
ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}
let pump_capacitance = abs(imag(i(vcontrol))) / (2 * 3.14159265 * {CAPACITANCE_FREQUENCY:g})
echo "pump_capacitance = $&pump_capacitance"
quit
.endc
.end
"""


# pfd reset overlap and clock to output

def pfd_deck(header, netlist, vdd):
    text = Path(netlist).read_text()
    pfd = instance("pfd", "pfd", subckt_ports(text, "pfd"),
                   {"vdd": "vdd", "vss": "0", "reference": "reference", "feedback": "feedback",
                    "enable": "pfd_enable", "clear": "clear", "up": "pfd_up",
                    "up_b": "pfd_up_b", "down": "pfd_down", "down_b": "pfd_down_b"})
    period = 5e-9
    return f"""model fit, pfd reset overlap
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
vpfd_enable pfd_enable_source 0 pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.4e} {vdd})
rpfd_enable pfd_enable_source pfd_enable {SOURCE_OHMS}
{_logic("clear", 0)}
vreference reference_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})
rreference reference_source reference {REFERENCE_OHMS}
vfeedback feedback_source 0 pulse(0 {vdd} {1e-9 + period + 0.3e-9:.4e} {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})
rfeedback feedback_source feedback {REFERENCE_OHMS}
{pfd}
xload_up vdd 0 pfd_up tapload
xload_up_b vdd 0 pfd_up_b tapload
xload_down vdd 0 pfd_down tapload
xload_down_b vdd 0 pfd_down_b tapload
.options method=trap
.control
set num_threads=1
save v(reference) v(pfd_up) v(pfd_down)
tran 5p 15n 0 5p
let reference_edge = -1
let up_rise = -1
let down_rise = -1
let down_fall = -1
meas tran reference_edge when v(reference)={vdd / 2} rise=2
meas tran up_rise when v(pfd_up)={vdd / 2} rise=1
meas tran down_rise when v(pfd_down)={vdd / 2} rise=1
meas tran down_fall when v(pfd_down)={vdd / 2} fall=1 td=down_rise
if reference_edge > 0 and up_rise > reference_edge and down_rise > up_rise and down_fall > down_rise
  let reset_overlap = down_fall - down_rise
  let clock_to_output = up_rise - reference_edge
  echo "reset_overlap = $&reset_overlap"
  echo "clock_to_output = $&clock_to_output"
else
  echo "reset_overlap = failed"
  echo "clock_to_output = failed"
end
quit
.endc
.end
"""


# window, divider and reference-loss detector, those of them that the netlist holds

CELL_BLOCKS = ("window", "divider", "refloss", "tapsample")

# the window's control ramps up and back down at 50 mV/us, slow enough for its comparators,
# after 1 us for the bias to settle
RAMP_LOW = 0.18
RAMP_HIGH = 0.78
RAMP_RATE = 50e3
RAMP_START = 1e-6

# the sampler's tap 1 moves from 10 ps before to 68 ps after the sample clock at the cell's
# pin in 3 ps steps, at 240 MHz, the shortest low phase for the flops' precharge; the flops
# decide some 30 ps after the clock crosses at the pin, behind its wire and inverters
APERTURE_PERIOD = 1 / 240e6
APERTURE_START = 10e-9
APERTURE_FIRST = -10e-12
APERTURE_STEP = 3e-12
APERTURE_POINTS = 27
APERTURE_SETTLE = 1.5e-9

# the reference runs for 30 edges, then stops low for the trip
CELL_PERIOD = 5e-9
CELL_EDGES = 30
CELL_RELEASE = 12e-9
CELL_STOP = 250e-9

# the pump presets its own loop capacitor from 0 V, with the bias settled from the start; the
# model's time constant reaches PRESET_SHARE of the step at the same time as the transistors
PRESET_AT = 20e-9
PRESET_STOP = 220e-9
PRESET_SHARE = 0.01
# the window's own input sits inside the window meanwhile, clear of both trips
PRESET_WINDOW_OVERDRIVE = 0.36


def present_cells(netlist_text):
    return [cell for cell in CELL_BLOCKS
            if re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.MULTILINE | re.IGNORECASE)]


def cells_deck(header, netlist, vdd, replica, workdir):
    """Decks for the present cells of CELL_BLOCKS by file name, the cells, and the vectors each
    run writes by file name.

    The window runs in a deck of its own, since its slow ramp and the fast timing run of the
    divider and reference-loss detector share nothing but the supply. Returns None when the
    netlist holds none of the cells.
    """
    text = Path(netlist).read_text()
    cells = present_cells(text)
    if not cells:
        return None
    low, high = replica + RAMP_LOW, replica + RAMP_HIGH
    ramp = (high - low) / RAMP_RATE
    clock = [(0.0, 0.0)]
    for k in range(CELL_EDGES):
        rise = 2e-9 + k * CELL_PERIOD
        clock += [(rise, 0.0), (rise + EDGE, vdd), (rise + CELL_PERIOD / 2, vdd),
                  (rise + CELL_PERIOD / 2 + EDGE, 0.0)]
    points = " ".join(f"{t:.5e} {v:.4g}" for t, v in clock)
    lines = [f"vclock clock_source 0 pwl({points})",
             f"rclock clock_source clock {REFERENCE_OHMS}"]
    timing = ["v(clock)"]
    window = []
    window_lines = []
    if "window" in cells:
        def window_with(control, preset):
            # the preset buffer is compensated for the pump's preset switch and loop capacitor,
            # so a pump presetting its own control is its load
            return [
                instance("bias", "bias", subckt_ports(text, "bias"),
                         {"vdd": "vdd", "vss": "0", "enable": "enable", "bias_n": "bias_n",
                          "bias_p": "bias_p"}),
                f"venable enable_source 0 {vdd}",
                f"renable enable_source enable {SOURCE_OHMS}",
                f"vcontrol control_source 0 {control}",
                f"rcontrol control_source control {SOURCE_OHMS}",
                instance("window", "window", subckt_ports(text, "window"),
                         {"vdd": "vdd", "vss": "0", "control": "control", "bias_n": "bias_n",
                          "below": "below", "above": "above", "preset_level": "preset_level"}),
                instance("pump", "pump", subckt_ports(text, "pump"),
                         {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "0", "up_b": "vdd",
                          "down": "0", "down_b": "vdd", "hold": "vdd", "preset": preset,
                          "preset_level": "preset_level", "control": "preset_control"}),
                "xload_below vdd 0 below tapload",
                "xload_above vdd 0 above tapload",
            ]

        window_lines = window_with(
            f"pwl(0 {low:.4f} {RAMP_START:.4e} {low:.4f} {RAMP_START + ramp:.4e} {high:.4f} "
            f"{RAMP_START + 2 * ramp:.4e} {low:.4f})", "vdd")
        preset_lines = window_with(f"{replica + PRESET_WINDOW_OVERDRIVE:.4f}", "preset") + [
            f"vpreset preset_source 0 pwl(0 0 {PRESET_AT:.4e} 0 {PRESET_AT + EDGE:.4e} {vdd})",
            f"rpreset preset_source preset {SOURCE_OHMS}",
            ".ic v(preset_control)=0",
        ]
        window = ["v(control)", "v(below)", "v(above)", "v(preset_control)"]
    if "divider" in cells:
        lines += [
            f"vreset reset_source 0 pwl(0 0 {CELL_RELEASE:.4e} 0 {CELL_RELEASE + EDGE:.4e} {vdd})",
            f"rreset reset_source reset_b {SOURCE_OHMS}",
            instance("divider", "divider", subckt_ports(text, "divider"),
                     {"vdd": "vdd", "vss": "0", "clock": "clock", "reset_b": "reset_b",
                      "divided": "divided"}),
            "xload_divided vdd 0 divided tapload",
        ]
        timing.append("v(divided)")
    if "refloss" in cells:
        lines += [
            f"vclear clear_source 0 pwl(0 {vdd} {CELL_RELEASE:.4e} {vdd} {CELL_RELEASE + EDGE:.4e} 0)",
            f"rclear clear_source clear {SOURCE_OHMS}",
            instance("refloss", "refloss", subckt_ports(text, "refloss"),
                     {"vdd": "vdd", "vss": "0", "clock": "clock", "clear": "clear",
                      "lost": "lost"}),
            "xload_lost vdd 0 lost tapload",
        ]
        timing.append("v(lost)")
    decks = {"fit_cells.sp": _cells_text(
        "model fit, divider and reference-loss detector", header, netlist, vdd, lines,
        [f"save {' '.join(timing)}",
         f"tran 20p {CELL_STOP:.4e} 0 20p",
         f"wrdata {Path(workdir) / 'cells_timing.txt'} {' '.join(timing)}"])}
    if window:
        decks["fit_preset.sp"] = _cells_text(
            "model fit, preset of the loop capacitor", header, netlist, vdd, preset_lines,
            ["save v(preset) v(preset_control)",
             f"tran 0.1n {PRESET_STOP:.4e} 0 0.1n",
             f"wrdata {Path(workdir) / 'cells_preset.txt'} v(preset) v(preset_control)"])
        decks["fit_window.sp"] = _cells_text(
            "model fit, window", header, netlist, vdd, window_lines,
            [f"save {' '.join(window)}",
             f"tran 5n {RAMP_START + 2 * ramp + 0.5e-6:.4e} 0 5n",
             f"wrdata {Path(workdir) / 'cells_window.txt'} {' '.join(window)}"])
    return decks, cells, {"cells_timing.txt": ["time"] + timing,
                          "cells_window.txt": ["time"] + window,
                          "cells_preset.txt": ["time", "v(preset)", "v(preset_control)"]}


def _cells_text(title, header, netlist, vdd, lines, runs):
    body = "\n".join(lines)
    control = "\n".join(runs)
    return f"""{title}
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
{body}
.options method=trap
.control
set num_threads=1
set wr_singlescale
{control}
quit
.endc
.end
"""


def sampler_deck(header, netlist, vdd, workdir):
    """Deck of the tap samplers alone, swept for their aperture, or None without the cell."""
    text = Path(netlist).read_text()
    if "tapsample" not in present_cells(text):
        return None
    lines = []

    # tap 1 toggles once a clock period, each time a step later against the sample clock
    sample_clock = [(0.0, 0.0)]
    data = [(0.0, 0.0)]
    level = 0.0
    for k in range(APERTURE_POINTS):
        rise = APERTURE_START + k * APERTURE_PERIOD
        sample_clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                         (rise + APERTURE_PERIOD / 2 - EDGE / 2, vdd),
                         (rise + APERTURE_PERIOD / 2 + EDGE / 2, 0.0)]
        toggle = rise + APERTURE_FIRST + k * APERTURE_STEP
        data += [(toggle - EDGE / 2, level), (toggle + EDGE / 2, vdd - level)]
        level = vdd - level
    held = {f"tap{k}": ("vdd" if k % 2 else "0") for k in range(2, 9)}
    lines += [
        "vsample_clock sample_clock_source 0 pwl("
        + " ".join(f"{t:.6e} {v:.4g}" for t, v in sample_clock) + ")",
        f"rsample_clock sample_clock_source sample_clock {REFERENCE_OHMS}",
        "vswept swept_source 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in data) + ")",
        f"rswept swept_source swept {REFERENCE_OHMS}",
        instance("tapsample", "tapsample", subckt_ports(text, "tapsample"),
                 {"vdd": "vdd", "vss": "0", "clock": "sample_clock", "tap1": "swept",
                  **held, **{f"sample{k}": f"sample{k}" for k in range(1, 9)}}),
    ] + [f"xload_sample{k} vdd 0 sample{k} tapload" for k in range(1, 9)]
    sampler = ["v(sample_clock)", "v(swept)", "v(sample1)"]
    stop = APERTURE_START + (APERTURE_POINTS + 1) * APERTURE_PERIOD
    body = "\n".join(lines)
    deck = f"""model fit, tap sampler aperture
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
{body}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save {' '.join(sampler)}
tran 5p {stop:.4e} 0 10p
wrdata {Path(workdir) / 'cells_sampler.txt'} {' '.join(sampler)}
quit
.endc
.end
"""
    return deck, ["time"] + sampler


def read_waves(path, names):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise FitError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                       f"expected {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def _crossings(time, wave, level, edge):
    from toucan import edges

    return edges.crossings(time, wave, level, edge, hysteresis=0.05 * level)


def window_levels(time, control, below, above, vdd, replica):
    """Trip levels of the window as overdrives over the replica, from one ramp up and back down.

    below falls on the way up at the low threshold plus hysteresis and rises on the way down at
    the low threshold; above rises on the way up at the high threshold and falls on the way down.
    Edges before control starts to move are left out: the comparators, bistable through their
    hysteresis, can start from a balanced operating point and settle during the hold before the
    ramp.
    """
    moving = np.flatnonzero(np.abs(control - control[0]) > 1e-3)
    if moving.size == 0:
        raise FitError("window: control never ramps")
    start = time[moving[0]]
    turn = time[int(np.argmax(control))]
    levels = {}
    for name, wave, edge, up in (("below_release", below, "fall", True),
                                 ("above_assert", above, "rise", True),
                                 ("above_release", above, "fall", False),
                                 ("below_assert", below, "rise", False)):
        times = _crossings(time, wave, vdd / 2, edge)
        times = times[((times > start) & (times < turn)) if up else (times > turn)]
        if times.size != 1:
            raise FitError(f"window: {times.size} {edge} edges of "
                           f"{'below' if 'below' in name else 'above'} on the ramp "
                           f"{'up' if up else 'down'}, expected 1")
        levels[name] = float(np.interp(times[0], time, control)) - replica
    low = levels["below_assert"]
    high = levels["above_assert"]
    hysteresis = 0.5 * ((levels["below_release"] - low) + (high - levels["above_release"]))
    if not (0 < low < high and hysteresis > 0):
        raise FitError(f"window: thresholds out of order, {levels}")
    return {"low_overdrive": low, "high_overdrive": high, "hysteresis": hysteresis}


def divider_delay(time, clock, divided, vdd):
    """Delay from the clock edge that moves divided to its rising edge; the ratio must be 4."""
    clock_rises = _crossings(time, clock, vdd / 2, "rise")
    divided_rises = _crossings(time, divided, vdd / 2, "rise")
    if divided_rises.size < 2:
        raise FitError(f"divider: {divided_rises.size} rising edges, at least 2 are needed")
    spacing = np.diff(divided_rises) / np.median(np.diff(clock_rises))
    if np.any(np.abs(spacing - 4) > 0.1):
        raise FitError(f"divider: divides by {np.round(spacing, 2)} clock periods, not 4")
    before = clock_rises[clock_rises < divided_rises[0]]
    if before.size == 0:
        raise FitError("divider: divided rises before any clock edge")
    return float(divided_rises[0] - before[-1])


def trip_time(time, clock, lost, vdd):
    """Time from the last rising clock edge to the rise of lost; lost must be low while edges run."""
    clock_rises = _crossings(time, clock, vdd / 2, "rise")
    lost_rises = _crossings(time, lost, vdd / 2, "rise")
    if clock_rises.size < 2 or lost_rises.size == 0:
        raise FitError("refloss: lost never rose after the reference stopped")
    last = clock_rises[-1]
    after = lost_rises[lost_rises > last]
    running = (time > clock_rises[1]) & (time < last)
    if after.size == 0 or np.any(lost[running] > vdd / 2):
        raise FitError("refloss: lost was high while the reference ran, or never rose after it")
    return float(after[0] - last)


def aperture(time, clock, data, sample, vdd):
    """Aperture, clock to output and decision delay of a tap flop from a sweep of data.

    Each rising clock edge pairs with its nearest data edge, at an offset (data less clock). The
    sample APERTURE_SETTLE after the clock is 'new' when it holds the data's value after that
    edge, 'old' when it holds the value before it, and unsettled otherwise. The aperture runs
    from the latest offset of the leading run of 'new' to the earliest of the trailing run of
    'old', so an unsettled or out-of-order outcome between them widens it. The decision delay is
    the middle of the aperture after the clock edge.
    """
    clocks = _crossings(time, clock, vdd / 2, "rise")
    toggles = np.sort(np.concatenate([_crossings(time, data, vdd / 2, edge)
                                      for edge in ("rise", "fall")]))
    if clocks.size < 5 or toggles.size < 5:
        raise FitError(f"tapsample: {clocks.size} clock and {toggles.size} data edges")
    offsets, outcomes, delays = [], [], []
    for edge in clocks:
        nearest = toggles[np.argmin(np.abs(toggles - edge))]
        after = float(np.interp(nearest + 0.5e-9, time, data)) > vdd / 2
        held = float(np.interp(edge + APERTURE_SETTLE, time, sample))
        if abs(held - (vdd if after else 0.0)) < 0.1 * vdd:
            outcome = "new"
        elif abs(held - (0.0 if after else vdd)) < 0.1 * vdd:
            outcome = "old"
        else:
            outcome = "unsettled"
        offsets.append(nearest - edge)
        outcomes.append(outcome)
        moves = _crossings(time, sample, vdd / 2, "rise" if after else "fall")
        moves = moves[(moves > edge) & (moves < edge + APERTURE_SETTLE)]
        if outcome == "new" and moves.size:
            delays.append(moves[0] - edge)
    order = np.argsort(offsets)
    offsets = np.asarray(offsets)[order]
    outcomes = [outcomes[i] for i in order]
    if outcomes[0] != "new" or outcomes[-1] != "old":
        raise FitError("tapsample: the sweep does not run from caught to missed data edges")
    first_other = next(i for i, outcome in enumerate(outcomes) if outcome != "new")
    last_other = max(i for i, outcome in enumerate(outcomes) if outcome != "old")
    if not delays:
        raise FitError("tapsample: no sample moved after a caught data edge")
    last_new, first_old = offsets[first_other - 1], offsets[last_other + 1]
    return (float(first_old - last_new), float(np.median(delays)),
            float(0.5 * (first_old + last_new)))


def preset_time_constant(time, preset, control, vdd):
    """Time constant of the exponential that comes within PRESET_SHARE of the preset's step at
    the same time as control does, from the rise of preset; control must hold its final value
    over the last tenth of the run."""
    starts = _crossings(time, preset, vdd / 2, "rise")
    if starts.size != 1:
        raise FitError(f"preset: preset rises {starts.size} times, expected once")
    start = starts[0]
    final_start = time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(control[time >= final_start]))
    step = final - float(np.interp(start, time, control))
    if abs(step) < 0.1:
        raise FitError(f"preset: control moves only {step * 1e3:.3g} mV")
    held = control[time >= final_start]
    if np.ptp(held) > PRESET_SHARE * abs(step):
        raise FitError("preset: control has not settled by the end of the run, it still moves "
                       f"{np.ptp(held) * 1e3:.3g} mV over the last tenth")
    # control starts a whole step away, and the held tail lies inside the share
    last = np.flatnonzero((time > start) & (np.abs(control - final) > PRESET_SHARE * abs(step)))[-1]
    return float(time[last + 1] - start) / math.log(1 / PRESET_SHARE)


def cell_parameters(timing, window, cells, vdd, replica, sampler=None, preset=None):
    """Fitted parameters of the window, divider and refloss models from the cells deck's runs,
    and the pump's preset time constant with the window."""
    parameters = {}
    if "window" in cells:
        waves = window
        time = waves["time"]
        levels = window_levels(time, waves["v(control)"], waves["v(below)"], waves["v(above)"],
                               vdd, replica)
        level = float(np.interp(0.9 * RAMP_START, time, waves["v(preset_control)"])) - replica
        parameters["window"] = {"replica_v": replica, **levels, "preset_overdrive": level}
        parameters["pump"] = {"preset_time_constant_ns": 1e9 * preset_time_constant(
            preset["time"], preset["v(preset)"], preset["v(preset_control)"], vdd)}
    waves = timing
    time = waves["time"]
    if "divider" in cells:
        parameters["divider"] = {
            "delay_ns": divider_delay(time, waves["v(clock)"], waves["v(divided)"], vdd) * 1e9}
    if "refloss" in cells:
        parameters["refloss"] = {
            "trip_ns": trip_time(time, waves["v(clock)"], waves["v(lost)"], vdd) * 1e9}
    if "tapsample" in cells:
        width, delay, decision = aperture(sampler["time"], sampler["v(sample_clock)"],
                                          sampler["v(swept)"], sampler["v(sample1)"], vdd)
        parameters["tapsample"] = {"aperture_ps": width * 1e12, "clock_to_output_ns": delay * 1e9,
                                   "decision_delay_ps": decision * 1e12}
    return parameters


def read_sweep(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[0] < 5 or data.shape[1] < 2:
        raise FitError(f"{path}: {data.shape[0]} rows, a sweep needs at least 5")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    return data[:, 0], data[:, -1]


# line and pump on the running loop's time scale

DYNAMICS_FREQUENCY = 200e6
# the line runs this many cycles before and after a control step of STEP_VOLTS
STEP_CYCLES_BEFORE = 24
STEP_CYCLES_AFTER = 24
STEP_VOLTS = 3e-3
STEP_RAMP = 200e-12
PHASE_POINTS = 200
# after HISTORY_SETTLE cycles one low phase of the input is HISTORY_GAP longer, and the line
# runs HISTORY_CYCLES more cycles
HISTORY_SETTLE = 20
HISTORY_GAP = 0.5e-9
HISTORY_CYCLES = 12
HISTORY_BASELINE = 4
# the pfd and pump run this many cycles at each phase offset, after aligned cycles up to
# CHARGE_SETTLE. The pfd is enabled from the start, 1 ns before the first reference edge, since
# the pump sits at its operating point for as long as the enable flop is held in reset.
CHARGE_SETTLE = 20e-9
CHARGE_OFFSETS = (20e-12, -20e-12, 200e-12, -200e-12)
CHARGE_CYCLES = 6


def loaded_line(text):
    """The running line's instance, with the edge detectors on taps 0, 4 and 8 and a tap load on
    every other tap and on the sampler clock, as in the loop."""
    ports = subckt_ports(text, "delayline")
    connections = {"vdd": "vdd", "vss": "0", "enable": "vdd", "gate": "vdd", "in": "in",
                   "control": "control", "band1": "band1", "band2": "band2",
                   "sample_clock": "sample_clock"}
    connections.update({f"tap{k}": f"tap{k}" for k in range(9)})
    connections = {port: node for port, node in connections.items() if port in ports}
    loads = [instance(f"edge{k}", "edgedetect", subckt_ports(text, "edgedetect"),
                      {"vdd": "vdd", "vss": "0", "in": f"tap{k}", "pulse": f"pulse{k}"})
             if k in (0, 4, 8) else f"xload{k} vdd 0 tap{k} tapload" for k in range(9)]
    if "sample_clock" in connections:
        loads.append("xload_sample vdd 0 sample_clock tapload")
    return "\n".join([instance("line", "delayline", ports, connections)] + loads)


def step_deck(header, netlist, vdd, band, overdrive, workdir):
    """The line running at DYNAMICS_FREQUENCY while an ideal source steps control down."""
    text = Path(netlist).read_text()
    line = loaded_line(text)
    period = 1 / DYNAMICS_FREQUENCY
    step_at = 1e-9 + STEP_CYCLES_BEFORE * period
    stop = 1e-9 + (STEP_CYCLES_BEFORE + STEP_CYCLES_AFTER) * period
    band1, band2 = BAND_BITS[band]
    current = 0.1e-6 * STARVER_W / STARVER_L
    area = STARVER_W * 0.29
    return f"""model fit, running line against a control step
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
irep vdd replica {current:.5e}
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w={STARVER_W} l={STARVER_L} as={area:.4g} ad={area:.4g} ps={2 * (STARVER_W + 0.29):.4g} pd={2 * (STARVER_W + 0.29):.4g}
ereplica control_base 0 replica 0 1
voverdrive control control_base pwl(0 {overdrive:.5f} {step_at:.5e} {overdrive:.5f} {step_at + STEP_RAMP:.5e} {overdrive - STEP_VOLTS:.5f})
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
vin in_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})
rin in_source in {REFERENCE_OHMS}
{line}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(tap0) v(tap8) i(voverdrive)
tran 10p {stop:.5e} 0 20p
wrdata {Path(workdir) / "line_step.txt"} v(tap0) v(tap8) i(voverdrive)
quit
.endc
.end
"""


def history_deck(header, netlist, vdd, band, control, workdir):
    """The line running at DYNAMICS_FREQUENCY on a control held only by the pump's own
    capacitance, with one low phase of its input HISTORY_GAP longer."""
    text = Path(netlist).read_text()
    line = loaded_line(text)
    bias = instance("bias", "bias", subckt_ports(text, "bias"),
                    {"vdd": "vdd", "vss": "0", "enable": "vdd", "bias_n": "bias_n",
                     "bias_p": "bias_p"})
    pump = instance("pump", "pump", subckt_ports(text, "pump"),
                    {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "0", "up_b": "vdd",
                     "down": "0", "down_b": "vdd", "hold": "vdd", "preset": "0",
                     "preset_level": "preset_level", "control": "control"})
    period = 1 / DYNAMICS_FREQUENCY
    rises = history_rises(period)
    band1, band2 = BAND_BITS[band]
    return f"""model fit, running line after one longer low phase
.include {header}
.include {netlist}
{TAP_LOAD}
vdd vdd 0 {vdd}
vpreset_level preset_level 0 {control:.5f}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
vin in_source 0 pwl({clock_points(rises, period, vdd)})
rin in_source in {REFERENCE_OHMS}
{bias}
{pump}
{line}
.ic v(control)={control:.5f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(tap0) v(tap8)
tran 10p {rises[-1] + period:.5e} 0 20p
wrdata {Path(workdir) / "line_history.txt"} v(tap0) v(tap8)
quit
.endc
.end
"""


def history_rises(period):
    """Rising input edges of the history deck: regular, then one low phase HISTORY_GAP longer."""
    rises = 1e-9 + period * np.arange(HISTORY_SETTLE + HISTORY_CYCLES)
    rises[HISTORY_SETTLE:] += HISTORY_GAP
    return rises


def history_at(period):
    """Time at which the lengthened low phase of the history deck would have ended."""
    return 1e-9 + HISTORY_SETTLE * period


def charge_deck(header, netlist, vdd, control, workdir):
    """PFD driving the pump into a control held by a source, at phase offsets CHARGE_OFFSETS."""
    text = Path(netlist).read_text()
    bias = instance("bias", "bias", subckt_ports(text, "bias"),
                    {"vdd": "vdd", "vss": "0", "enable": "vdd", "bias_n": "bias_n",
                     "bias_p": "bias_p"})
    pump = instance("pump", "pump", subckt_ports(text, "pump"),
                    {"vdd": "vdd", "vss": "0", "bias_n": "bias_n", "up": "up", "up_b": "up_b",
                     "down": "down", "down_b": "down_b", "hold": "0", "preset": "0",
                     "preset_level": "preset_level", "control": "control"})
    pfd = instance("pfd", "pfd", subckt_ports(text, "pfd"),
                   {"vdd": "vdd", "vss": "0", "reference": "reference", "feedback": "feedback",
                    "enable": "pfd_enable", "clear": "0", "up": "up", "up_b": "up_b",
                    "down": "down", "down_b": "down_b"})
    period = 1 / DYNAMICS_FREQUENCY
    reference, feedback = charge_edges(period)
    return f"""model fit, pump charge against the phase error
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vpreset_level preset_level 0 {control:.5f}
vcontrol control 0 {control:.5f}
{bias}
{pump}
{pfd}
vpfd_enable pfd_enable_source 0 pwl(0 0 {EDGE:.4e} {vdd})
rpfd_enable pfd_enable_source pfd_enable {SOURCE_OHMS}
vreference reference_source 0 pwl({clock_points(reference, period, vdd)})
rreference reference_source reference {REFERENCE_OHMS}
vfeedback feedback_source 0 pwl({clock_points(feedback, period, vdd)})
rfeedback feedback_source feedback {REFERENCE_OHMS}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save i(vcontrol)
tran 5p {reference[-1] + period:.5e} 0 5p
wrdata {Path(workdir) / "pump_charge.txt"} i(vcontrol)
quit
.endc
.end
"""


def charge_edges(period):
    """Rising edges of reference and feedback: aligned through the settling, then each offset."""
    reference = list(np.arange(1e-9, CHARGE_SETTLE, period))
    feedback = list(reference)
    for offset in CHARGE_OFFSETS:
        for _ in range(CHARGE_CYCLES):
            reference.append(reference[-1] + period)
            feedback.append(reference[-1] + offset)
    return np.array(reference), np.array(feedback)


def clock_points(rises, period, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def cumulative(time, values):
    return np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))


def line_delays(time, tap0, tap8, vdd, period):
    """Each rising tap 0 edge and its delay to the tap 8 edge it launches (nan for none)."""
    launches = edges_at(time, tap0, vdd)
    arrivals = edges_at(time, tap8, vdd)
    delays = []
    for launch in launches:
        later = arrivals[arrivals > launch + 0.25 * period]
        delays.append(later[0] - launch if later.size else np.nan)
    return launches, np.array(delays)


def line_history(time, tap0, tap8, vdd, late_from, period, gap, lag):
    """Gap and period sensitivities of the running line after one low phase gap longer.

    late_from is when the lengthened low phase would have ended. The line is taken to change
    its delay by gap_sensitivity times the change of the low phase before an edge, and by
    -period_sensitivity times the change of the period followed through a lag of lag, updated
    at every launch, as the line model does. The edges after the long one give the second
    term by least squares, and the long one then gives the first.
    """
    launches, delays = line_delays(time, tap0, tap8, vdd, period)
    late = np.flatnonzero(launches > late_from + gap)
    if late.size == 0 or late[0] < HISTORY_BASELINE + 1:
        raise FitError("line history: no edge after the lengthened low phase")
    first = late[0]
    before = delays[first - HISTORY_BASELINE - 1:first - 1]
    tail = delays[first + 1:first + HISTORY_CYCLES - 2]
    if (before.size < HISTORY_BASELINE or tail.size < HISTORY_CYCLES - 3
            or not np.all(np.isfinite(before)) or not np.all(np.isfinite(tail))
            or not np.isfinite(delays[first])):
        raise FitError("line history: the run ends before the tail after the long low phase")
    baseline = float(np.mean(before))
    # the model's lagged period deviation at each launch from the long one on
    held = 1 - math.exp(-(period + gap) / lag)
    decay = math.exp(-period / lag)
    shape = gap * held * decay ** np.arange(1, tail.size + 1)
    period_sensitivity = -float(np.dot(tail - baseline, shape) / np.dot(shape, shape))
    # each stage of the long edge also sees the gap that the stages before it lengthened, so
    # the line changes by ((1 + a)^9 - (1 + a)) / a times one stage's share a = g / 8
    gap_sensitivity = 0.0
    for _ in range(20):
        share = gap_sensitivity / 8
        stages = 8.0 if share == 0 else ((1 + share) ** 9 - (1 + share)) / share
        gap_sensitivity = float((8 / stages * (delays[first] - baseline)
                                 + period_sensitivity * gap * held) / gap)
    if not abs(gap_sensitivity) < 0.5:
        raise FitError(f"line history: a gap sensitivity of {gap_sensitivity:.3g}")
    return {"gap_sensitivity": gap_sensitivity, "period_sensitivity": period_sensitivity}


def line_step(time, tap0, tap8, current, vdd, step_at, period, step):
    """Prompt share, lag, settled slope and the fast and slow capacitance of the running line.

    The line's delay (tap 0 to the tap 8 edge it launches) is taken for every edge. The prompt
    share is the change of the first edge launched after the step over the settled change, the
    lag the time constant of the rest, and the slope the settled change over the step. The
    charge the source takes in a period that holds the middle of the step, averaged over where
    that period starts, is the fast capacitance, and what it takes after that, against the mean
    charge of a settled period, the slow one.
    """
    launches, delays = line_delays(time, tap0, tap8, vdd, period)
    before = delays[(launches < step_at - period) & np.isfinite(delays)][-8:]
    after = np.flatnonzero((launches > step_at + STEP_RAMP) & np.isfinite(delays))
    if before.size < 4 or after.size < 12:
        raise FitError(f"line step: {before.size} edges before and {after.size} after the step")
    settled = float(np.mean(delays[after[-4:]]))
    change = settled - float(np.mean(before))
    if not change > 0:
        raise FitError("line step: the delay does not grow as control falls")
    prompt = (delays[after[0]] - float(np.mean(before))) / change
    deficit = settled - delays[after[:-4]]
    usable = np.flatnonzero(deficit > 0.05 * change)
    usable = usable[usable == np.arange(usable.size)]
    if usable.size >= 2:
        slope = np.polyfit(launches[after[usable]], np.log(deficit[usable]), 1)[0]
        if not slope < 0:
            raise FitError("line step: the delay moves away from its settled value")
        lag = -1.0 / slope
    else:
        lag = 0.1 * period
    # every edge kicks charge through the starver gates and takes it back half a period later,
    # so a charge cut at fixed times moves as the step moves the edges; the charge is taken as
    # its mean over a period of starting points instead
    total = cumulative(time, current)
    phases = np.linspace(0.0, period, PHASE_POINTS, endpoint=False)
    averaged = lambda start: float(np.mean(np.interp(start + phases, time, total)))
    first = step_at + STEP_RAMP / 2 - period
    baseline = (averaged(first) - averaged(first - 8 * period)) / 8
    # a leakage that changes with control moves the charge of a settled period, so the slow part
    # is taken against the periods at the end
    end = first + np.floor((time[-1] - first) / period - 1) * period
    settled_charge = (averaged(end) - averaged(end - 6 * period)) / 6
    fast = averaged(first + period) - averaged(first) - baseline
    slow = averaged(end) - averaged(first + period) - settled_charge * round((end - first) / period - 1)
    # a source stepping control down takes charge out of it, which ngspice shows as positive
    if not fast > 0:
        raise FitError("line step: control gave up no charge as it stepped down")
    return {"prompt_share": float(np.clip(prompt, 0.0, 1.0)), "lag_ns": float(lag) * 1e9,
            "slope": float(change / step), "fast_capacitance": float(fast / step),
            "slow_capacitance": float(max(slow / step, 0.0))}


def edges_at(time, wave, vdd):
    rising = np.flatnonzero((wave[:-1] < vdd / 2) & (wave[1:] >= vdd / 2))
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = wave[rising], wave[rising + 1]
    return t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)


def pump_charge(time, current, reference, period, dc_current, overlap):
    """Turn-on boost and its time constant from the charge per cycle at each CHARGE_OFFSETS.

    Each side is modelled as the DC current times 1 + boost exp(-t / tau) after it turns on.
    Both pulses end together, so the extra charge of an offset e is the current times
    e + B tau (1 - exp(-e / tau)), with B = boost exp(-overlap / tau). The ratio of the mean
    slopes over the small and the large offsets gives tau, and the small one then gives B.
    """
    total = cumulative(time, current)
    charge = lambda start, stop: np.interp(stop, time, total) - np.interp(start, time, total)
    settled = int(np.searchsorted(reference, CHARGE_SETTLE))
    per_offset = {}
    for index, offset in enumerate(CHARGE_OFFSETS):
        first = settled + index * CHARGE_CYCLES
        cycles = [charge(reference[k] - period / 2, reference[k] + period / 2)
                  for k in range(first + 2, first + CHARGE_CYCLES)]
        if len(cycles) < 2 or reference[first + CHARGE_CYCLES - 1] + period / 2 > time[-1]:
            raise FitError("pump charge: the run ends before its last offset")
        # ngspice gives the holding source's current out of control as positive, which is the
        # charge the pump puts in
        per_offset[offset] = float(np.mean(cycles))
    small, large = sorted({abs(o) for o in CHARGE_OFFSETS})
    slope_small = (per_offset[small] - per_offset[-small]) / (2 * small)
    slope_large = (per_offset[large] - per_offset[-large]) / (2 * large)
    if not (slope_small > 0 and slope_large > 0 and dc_current > 0):
        raise FitError("pump charge: the charge does not rise with the phase error")
    extra_small = slope_small / dc_current - 1
    extra_large = slope_large / dc_current - 1
    if extra_small <= 0 or extra_large >= extra_small:
        return {"turn_on_boost": 0.0, "turn_on_ns": 0.1, "charge_gain": slope_small / dc_current}

    # mean of exp(-t / tau) over an offset, relative to its value at zero
    def mean(offset, tau):
        return tau / offset * (1 - math.exp(-offset / tau))

    low, high = 1e-13, 1e-8
    for _ in range(200):
        tau = math.sqrt(low * high)
        if mean(large, tau) / mean(small, tau) > extra_large / extra_small:
            high = tau
        else:
            low = tau
    boost = extra_small / mean(small, tau)
    return {"turn_on_boost": boost * math.exp(overlap / tau), "turn_on_ns": tau * 1e9,
            "charge_gain": slope_small / dc_current}


# fits

def fit_line(points):
    """Shared vt and alpha, and fixed and scale per band, for delay = fixed + scale / (ov - vt)^alpha.

    points maps a band to (overdrives, delays); delays in any time unit, the fit keeps it.
    Returns (vt, alpha, {band: (fixed, scale)}, worst relative error).
    """
    if not points:
        raise FitError("no line delays to fit")
    data = {}
    for band, (overdrives, delays) in points.items():
        overdrives = np.asarray(overdrives, dtype=float)
        delays = np.asarray(delays, dtype=float)
        if overdrives.size < 3 or overdrives.shape != delays.shape:
            raise FitError(f"band {band}: at least 3 matching points are needed")
        if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
            raise FitError(f"band {band}: delays must be positive and finite")
        order = np.argsort(overdrives)
        if np.any(np.diff(delays[order]) >= 0):
            raise FitError(f"band {band}: the delay does not fall as the overdrive rises")
        data[band] = (overdrives, delays)

    # a grid over vt and alpha, with fixed and scale of each band solved in closed form
    lowest = min(float(np.min(o)) for o, _ in data.values())
    vts = np.arange(lowest - 1.5, lowest - 0.005, 0.0025)[:, None]
    alphas = np.arange(0.5, 12.0001, 0.01)[None, :]
    total = np.zeros((vts.size, alphas.size))
    solutions = {}
    for band, (overdrives, delays) in data.items():
        u = (1.0 / delays)[:, None, None]
        w = (overdrives[:, None, None] - vts[None]) ** -alphas[None] / delays[:, None, None]
        suu, suw, sww = np.sum(u * u, 0), np.sum(u * w, 0), np.sum(w * w, 0)
        su, sw = np.sum(u, 0), np.sum(w, 0)
        determinant = suu * sww - suw ** 2
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            fixed = (su * sww - sw * suw) / determinant
            scale = (suu * sw - suw * su) / determinant
            residual = np.sum((fixed[None] * u + scale[None] * w - 1.0) ** 2, 0)
        total += np.where(np.isfinite(residual), residual, np.inf)
        solutions[band] = (fixed, scale)
    i, j = np.unravel_index(np.argmin(total), total.shape)
    vt, alpha = float(vts[i, 0]), float(alphas[0, j])
    bands = {band: (float(fixed[i, j]), float(scale[i, j]))
             for band, (fixed, scale) in solutions.items()}
    if not np.isfinite(total[i, j]) or any(scale <= 0 for _, scale in bands.values()):
        raise FitError("the line fit gives a delay that does not fall with control")
    worst = max(float(np.max(np.abs(line_model(o, vt, alpha, *bands[b]) / d - 1)))
                for b, (o, d) in data.items())
    return vt, alpha, bands, worst


def line_model(overdrives, vt, alpha, fixed, scale):
    return fixed + scale / (np.asarray(overdrives, dtype=float) - vt) ** alpha


def fit_current(controls, currents, low, high):
    """Slope and zero-current intercept of a straight line through the points in [low, high]."""
    controls = np.asarray(controls, dtype=float)
    currents = np.asarray(currents, dtype=float)
    inside = (controls >= low) & (controls <= high)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than 3 current points between {low:.3f} and {high:.3f} V")
    slope, offset = np.polyfit(controls[inside], currents[inside], 1)
    if not slope > 0:
        raise FitError("the pump current does not rise with control")
    return float(slope), float(-offset / slope)


# parameters

def parameters_from(line_values, block_values, up_sweep, down_sweep):
    """Model parameters, grouped by block, from the measured values."""
    replica = line_values["replica_v"]
    points = {}
    for band in BANDS:
        overdrives = []
        delays = []
        for overdrive in LINE_OVERDRIVES:
            overdrives.append(overdrive)
            delays.append(line_values[f"line_{band}_{int(round(overdrive * 1000))}"] * 1e9)
        points[band] = (overdrives, delays)
    vt, alpha, bands, worst = fit_line(points)

    low, high = replica + PUMP_FIT_LOW, replica + PUMP_FIT_HIGH
    # the source's current is positive into control's side, so up shows positive and down negative
    up_slope, up_zero = fit_current(up_sweep[0], up_sweep[1], low, high)
    down_slope, down_zero = fit_current(down_sweep[0], -down_sweep[1], low, high)
    slope = 0.5 * (up_slope + down_slope)
    capacitance = block_values["pump_capacitance"] + line_values["line_capacitance"]

    delayline = {"replica_v": replica, "threshold_overdrive": vt, "alpha": alpha}
    for band, (fixed, scale) in bands.items():
        delayline[f"band{band}_fixed_ns"] = fixed
        delayline[f"band{band}_scale_ns"] = scale
    return {
        "delayline": delayline,
        "pump": {
            "replica_v": 0.5 * (up_zero + down_zero),
            "resistance": 1.0 / slope,
            "capacitance": capacitance,
            "up_gain": up_slope / slope,
            "down_gain": down_slope / slope,
        },
        "pfd": {
            "reset_delay_ns": block_values["reset_overlap"] * 1e9,
            "clock_to_output_ns": block_values["clock_to_output"] * 1e9,
        },
        "window": {"replica_v": replica},
        "fit": {"line_worst_error": worst, "up_zero_v": up_zero, "down_zero_v": down_zero,
                "line_capacitance": line_values["line_capacitance"],
                "pump_capacitance": block_values["pump_capacitance"]},
    }


MACROS = {
    "bias": "BIAS_FIT", "clockin": "CLOCKIN_FIT", "delayline": "DELAYLINE_FIT",
    "pfd": "PFD_FIT", "pump": "PUMP_FIT", "window": "WINDOW_FIT", "tapsample": "TAPSAMPLE_FIT",
    "divider": "DIVIDER_FIT", "refloss": "REFLOSS_FIT", "edgedetect": "EDGEDETECT_FIT",
    "combiner": "COMBINER_FIT", "dutybuffer": "DUTYBUFFER_FIT",
    "clockselect": "CLOCKSELECT_FIT", "outbuf": "OUTBUF_FIT",
}


def include_text(parameters):
    """The fit include: one macro of parameter overrides for each fitted block."""
    lines = []
    for block, values in parameters.items():
        if block not in MACROS:
            continue
        for name, value in values.items():
            if not math.isfinite(value):
                raise FitError(f"{block}.{name} is not finite")
        overrides = ", ".join(f".{name}({value:.9g})" for name, value in values.items())
        lines.append(f"`define {MACROS[block]} {overrides}")
    return "\n".join(lines) + "\n"


def parameters_from_include(text):
    """The parameters dict back from the text of a fit include."""
    blocks = {macro: block for block, macro in MACROS.items()}
    parameters = {}
    for line in text.splitlines():
        match = re.match(r"`define\s+(\w+)\s+(.*)$", line.strip())
        if not match or match.group(1) not in blocks:
            raise FitError(f"not a line of a fit include: {line!r}")
        pairs = re.findall(r"\.(\w+)\(([^)]*)\)", match.group(2))
        try:
            parameters[blocks[match.group(1)]] = {name: float(value) for name, value in pairs}
        except ValueError:
            raise FitError(f"a value that is not a number in {line!r}") from None
    if not parameters:
        raise FitError("the fit include holds no parameters")
    return parameters


def measure(header, netlist, vdd, workdir, band=None):
    """Measure the blocks at the corner of header and netlist, and fit the model to them.

    With band, the line and pump dynamics are measured at that band's lock point, as for a loop
    that runs in it.
    """
    workdir = Path(workdir)
    line_path = workdir / "fit_line.sp"
    line_path.write_text(line_deck(header, netlist, vdd))
    names = ["replica_v", "line_capacitance"] + [
        f"line_{band}_{int(round(overdrive * 1000))}" for band in BANDS
        for overdrive in LINE_OVERDRIVES]
    line_values = figures_from(run_ngspice(line_path, workdir), names)

    replica = line_values["replica_v"]
    pump_path = workdir / "fit_pump.sp"
    pump_path.write_text(pump_deck(header, netlist, vdd, replica, workdir))
    block_values = figures_from(run_ngspice(pump_path, workdir), ["pump_capacitance"])
    pfd_path = workdir / "fit_pfd.sp"
    pfd_path.write_text(pfd_deck(header, netlist, vdd))
    block_values.update(figures_from(run_ngspice(pfd_path, workdir),
                                     ["reset_overlap", "clock_to_output"]))
    up_sweep = read_sweep(workdir / "pump_currents.up")
    down_sweep = read_sweep(workdir / "pump_currents.down")
    parameters = parameters_from(line_values, block_values, up_sweep, down_sweep)

    cells = cells_deck(header, netlist, vdd, replica, workdir)
    measured = []
    if cells is not None:
        decks, names, vectors = cells
        for file_name, deck in decks.items():
            (workdir / file_name).write_text(deck)
            run_ngspice(workdir / file_name, workdir)
        timing = read_waves(workdir / "cells_timing.txt", vectors["cells_timing.txt"])
        window = preset = None
        if "window" in names:
            window = read_waves(workdir / "cells_window.txt", vectors["cells_window.txt"])
            preset = read_waves(workdir / "cells_preset.txt", vectors["cells_preset.txt"])
        sampler = None
        swept = sampler_deck(header, netlist, vdd, workdir)
        if swept is not None:
            sampler_path = workdir / "fit_sampler.sp"
            sampler_path.write_text(swept[0])
            run_ngspice(sampler_path, workdir)
            sampler = read_waves(workdir / "cells_sampler.txt", swept[1])
        for block, values in cell_parameters(timing, window, names, vdd, replica,
                                             sampler, preset).items():
            parameters.setdefault(block, {}).update(values)
        measured = names
    parameters["fit"]["measured_cells"] = float(len(measured))
    for block in CELL_BLOCKS:
        parameters["fit"][f"{block}_measured"] = float(block in measured)
    dynamics(parameters, header, netlist, vdd, workdir, band)
    return parameters


def dynamics_point(parameters, band=None):
    """Band and overdrive at which the line and pump dynamics are measured: the given band's
    lock point at DYNAMICS_FREQUENCY, else the lowest band's inside the window, or band 1 at the
    window's middle."""
    line = effective(parameters, "delayline")
    window = effective(parameters, "window")
    if band is not None:
        overdrive = lock_overdrive(line, band, 1e9 / DYNAMICS_FREQUENCY)
        if not inside_window(window, overdrive):
            raise FitError(f"band {band} does not lock at {DYNAMICS_FREQUENCY / 1e6:g} MHz "
                           "inside the window")
        return band, overdrive
    for band in BANDS:
        overdrive = lock_overdrive(line, band, 1e9 / DYNAMICS_FREQUENCY)
        if inside_window(window, overdrive):
            return band, overdrive
    return 1, CAPACITANCE_OVERDRIVE


def dynamics(parameters, header, netlist, vdd, workdir, band=None):
    """Measure the running line's lag, capacitance and history and the pump's charge per phase
    error, and put them into parameters."""
    workdir = Path(workdir)
    band, overdrive = dynamics_point(parameters, band)
    period = 1 / DYNAMICS_FREQUENCY
    step_path = workdir / "fit_step.sp"
    step_path.write_text(step_deck(header, netlist, vdd, band, overdrive, workdir))
    run_ngspice(step_path, workdir)
    waves = read_waves(workdir / "line_step.txt", ["time", "v(tap0)", "v(tap8)", "i(voverdrive)"])
    step = line_step(waves["time"], waves["v(tap0)"], waves["v(tap8)"], waves["i(voverdrive)"],
                     vdd, 1e-9 + STEP_CYCLES_BEFORE * period, period, STEP_VOLTS)

    replica = parameters["delayline"]["replica_v"]
    pump = parameters["pump"]
    control = replica + overdrive
    history_path = workdir / "fit_history.sp"
    history_path.write_text(history_deck(header, netlist, vdd, band, control, workdir))
    run_ngspice(history_path, workdir)
    waves = read_waves(workdir / "line_history.txt", ["time", "v(tap0)", "v(tap8)"])
    history = line_history(waves["time"], waves["v(tap0)"], waves["v(tap8)"], vdd,
                           history_at(period), period, HISTORY_GAP, step["lag_ns"] * 1e-9)
    charge_path = workdir / "fit_charge.sp"
    charge_path.write_text(charge_deck(header, netlist, vdd, control, workdir))
    run_ngspice(charge_path, workdir)
    waves = read_waves(workdir / "pump_charge.txt", ["time", "i(vcontrol)"])
    dc_current = 0.5 * (pump["up_gain"] + pump["down_gain"]) * (control - pump["replica_v"]) \
        / pump["resistance"]
    reference, _ = charge_edges(period)
    boost = pump_charge(waves["time"], waves["i(vcontrol)"], reference, period, dc_current,
                        parameters["pfd"]["reset_delay_ns"] * 1e-9)

    fit = parameters["fit"]
    pump["capacitance"] = fit["pump_capacitance"] + step["fast_capacitance"]
    pump["slow_capacitance"] = step["slow_capacitance"]
    pump["lag_ns"] = step["lag_ns"]
    pump["turn_on_boost"] = boost["turn_on_boost"]
    pump["turn_on_ns"] = boost["turn_on_ns"]
    parameters["delayline"]["prompt_share"] = step["prompt_share"]
    parameters["delayline"]["lag_ns"] = step["lag_ns"]
    parameters["delayline"].update(history)
    parameters["delayline"]["fitted_period_ns"] = period * 1e9
    fit.update({"dynamics_band": float(band), "dynamics_overdrive": overdrive,
                "running_slope": step["slope"], "charge_gain": boost["charge_gain"],
                "line_fast_capacitance": step["fast_capacitance"]})


# model defaults and the loop at its lock points

def model_defaults(block, root=ROOT):
    """The real parameters of model/BLOCK.sv with their default (nominal typical) values."""
    path = Path(root) / "model" / f"{block}.sv"
    values = {}
    for name, value in re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)",
                                  path.read_text()):
        values[name] = float(value)
    if not values:
        raise FitError(f"{path} has no real parameters")
    return values


def effective(parameters, block):
    """Defaults of a block's model, overridden by what the fit measured."""
    values = model_defaults(block)
    values.update((parameters or {}).get(block, {}))
    return values


def lock_overdrive(line, band, period_ns):
    """Overdrive above the replica at which the band's line delay is period_ns, or None."""
    fixed = line[f"band{band}_fixed_ns"]
    scale = line[f"band{band}_scale_ns"]
    if period_ns <= fixed:
        return None
    return line["threshold_overdrive"] + (scale / (period_ns - fixed)) ** (1.0 / line["alpha"])


def inside_window(window, overdrive, margin=0.0):
    low = window["low_overdrive"] + margin
    high = window["high_overdrive"] - margin
    return overdrive is not None and low < overdrive < high


def loop_gain(parameters, band, fref):
    """Per-cycle gain g = Icp Kdl / C at the band's lock point, with the overdrive; None off the window.

    Icp is the pump's charge per second of small phase error, its DC current raised by the
    turn-on boost left after the pfd's reset overlap, and C the settled capacitance, with the
    part that follows the line's lagging bias.
    """
    line = effective(parameters, "delayline")
    pump = effective(parameters, "pump")
    pfd = effective(parameters, "pfd")
    window = effective(parameters, "window")
    overdrive = lock_overdrive(line, band, 1e9 / fref)
    if not inside_window(window, overdrive):
        return None
    control = line["replica_v"] + overdrive
    current = 0.5 * (pump["up_gain"] + pump["down_gain"]) * (control - pump["replica_v"]) \
        / pump["resistance"]
    current *= 1 + pump["turn_on_boost"] * math.exp(-pfd["reset_delay_ns"] / pump["turn_on_ns"])
    slope = line["alpha"] * line[f"band{band}_scale_ns"] * 1e-9 \
        / (overdrive - line["threshold_overdrive"]) ** (line["alpha"] + 1)
    return current * slope / (pump["capacitance"] + pump["slow_capacitance"]), overdrive


def starved_share(parameters, band, fref):
    """Share s of the band's line delay that control moves, at the lock point for fref.

    The line's delay is its fixed delay, with the starvers fully on, plus the starved part, so
    s = 1 - fixed / period. The bandwidth goes as s alpha / (2 pi R C).
    """
    line = effective(parameters, "delayline")
    period_ns = 1e9 / fref
    fixed = line[f"band{band}_fixed_ns"]
    if not (period_ns > 0 and fixed >= 0):
        raise FitError(f"starved share: period {period_ns} ns and fixed delay {fixed} ns")
    return 1.0 - fixed / period_ns


def bandwidths(parameters, frefs):
    """Rows of (fref, band, overdrive, gain, bandwidth in Hz) for every band that locks in the window."""
    rows = []
    for fref in frefs:
        for band in BANDS:
            point = loop_gain(parameters, band, fref)
            if point is not None:
                gain, overdrive = point
                rows.append((fref, band, overdrive, gain, gain * fref / (2 * math.pi)))
    missing = [fref for fref in frefs if not any(row[0] == fref for row in rows)]
    if missing:
        raise FitError(f"no band locks inside the window at {', '.join(f'{f / 1e6:g}' for f in missing)} MHz")
    return rows


# a harmonic is forced with a preset this many periods long, beyond two and short of three
HARMONIC_PRESET_PERIODS = 2.3


def harmonic_plan(parameters, fref):
    """Band and preset offset that force a lock at two periods, or None where no band allows one.

    The band must hold its two-period lock point inside the window, and the band below must
    lock at one period, so the restart one band lower can succeed.
    """
    line = effective(parameters, "delayline")
    window = effective(parameters, "window")
    period_ns = 1e9 / fref
    for band in (2, 1):
        harmonic = lock_overdrive(line, band, 2 * period_ns)
        preset = lock_overdrive(line, band, HARMONIC_PRESET_PERIODS * period_ns)
        below = lock_overdrive(line, band - 1, period_ns)
        if (inside_window(window, harmonic, 0.01) and inside_window(window, preset, 0.005)
                and inside_window(window, below)):
            return band, preset - window["preset_overdrive"]
    return None


def model_steps(parameters=None, workdir=None, fref=200e6, band=None, period_first=False):
    """Run the model through a reference phase step and a period step, and return its phase errors.

    The model starts from reset at fref, with the parameters fitted by measure() (a dict by
    block, as it returns) or its nominal parameters when parameters is None. Once locked with
    run high, and 40 reference cycles later, every reference edge is delayed by 0.5 ns, and 60
    cycles after that the reference period grows by 1% for 60 more cycles. With period_first,
    the period grows by 1% 40 cycles after run and the phase step follows 60 cycles later, as
    in the loop bench; the model bench's own period step then comes 60 cycles after the phase
    step and is not used. workdir holds fit.svh and the compiled bench (a temporary folder when
    None). With band, the search starts in that band (band register without override, then a
    restart), so that the model is compared in the band a transistor run holds.

    Returns a dict, every time in seconds:
      period        reference period before the steps
      band          band the logic chose
      times, errors tap 0 rising edges after lock, and at each the phase error: the tap 8 edge
                    nearest to it less its time (tap 8 edge less one period after the tap 0 edge
                    that launched it), positive when tap 8 is late
      phase_index   index into times of the first cycle that sees the phase step (its spike)
      period_index  index into times of the first cycle that sees the period step, the tap 0
                    edge that ends the first lengthened reference period

    Example: steps = model_steps(parameters, workdir); tail = steps["errors"][
    steps["phase_index"] + 1 : steps["phase_index"] + 50].
    """
    import tempfile

    from toucan import edges, model

    if workdir is None:
        workdir = tempfile.mkdtemp(prefix="toucan_model_")
    include = include_text(parameters) if parameters else None
    start = {} if band is None else {"start_band": int(band)}
    if not period_first:
        program = model.compile_bench(workdir, include, name="steps")
    else:
        # a second top sets the bench's next period through its own variables, 40 cycles
        # after run, and the bench's phase step is pushed 60 cycles past it. The high phase
        # keeps its length, as the loop bench's reference does, so the low phase takes the step;
        # the duty moves halfway through the low phase, after the bench has timed that phase.
        top = model.BENCH_TOP
        driver = Path(workdir) / "period_first.sv"
        driver.write_text(f"""`timescale 1ns/1fs
module period_first;
  initial begin
    wait ({top}.dut.run === 1'b1);
    repeat (40) @(posedge {top}.reference);
    #({top}.period_ns * {top}.duty / 2.0);
    {top}.next_period_ns = {top}.period_ns * (1.0 + {top}.period_step);
    @(negedge {top}.reference);
    #({top}.period_ns * {top}.duty / 2.0);
    {top}.duty = {top}.duty / (1.0 + {top}.period_step);
  end
endmodule
""")
        program = Path(workdir) / "steps_period_first.vvp"
        command = ["iverilog", "-g2012", "-o", str(program), "-s", top, "-s", "period_first"]
        if include is not None:
            (Path(workdir) / "fit.svh").write_text(include)
            command += ["-DTOUCAN_FIT", "-I", str(workdir)]
        command += [str(path) for path in model.source_files()] + [str(driver)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise model.ModelError(f"iverilog failed:\n{result.stderr[-3000:]}")
        start["settle_cycles"] = 100
    run = model.run_bench(program, workdir, allow_timeout=True, fref_mhz=fref / 1e6, steps=1,
                          stop_ns=20000, **start)
    locked = run.rises("run")
    if not locked:
        raise model.NotLocked("the model never raised run before the steps")
    if run.timed_out:
        raise model.NotLocked("the model stopped at its stop time before the steps ended")
    times, errors = edges.phase_errors(run.tap0, run.tap8)
    after = times > locked[0]
    times, errors = times[after], errors[after]
    phase_edge = run.reference[run.reference > run.event("phase_step")][0]
    if period_first:
        # the first lengthened period after run starts at period_edge
        reference = run.reference[run.reference > locked[0]]
        longer = np.flatnonzero(np.isclose(np.diff(reference), run.period * 1.01, rtol=2e-3,
                                           atol=0))
        if longer.size == 0 or reference[longer[0]] >= phase_edge:
            raise model.ModelError("the model's period step did not come before its phase step")
        period_edge = reference[longer[0]]
    else:
        period_edge = run.reference[run.reference > run.event("period_step")][0]
    return {
        "period": run.period,
        "band": (run.status >> 3) & 3,
        "times": times,
        "errors": errors,
        "phase_index": int(np.searchsorted(times, phase_edge)),
        # the tap 0 edge launched at the first long period is still paired with the last short one
        "period_index": int(np.searchsorted(times, period_edge)) + 1,
    }
