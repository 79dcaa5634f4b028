# loop gain of the pump's internal loops, never product. each loop is broken at the gate of its
# feedback input by a 1 GH inductor, which keeps the operating point, and driven through a 1 F
# capacitor, so the loop gain is -v(out)/v(in). control is held by an ideal source, and the
# steering inputs sit in one of three static states.
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# loop: (feedback input device, node it senses)
LOOPS = {
    "dummy": ("xmincdummy", "dummy"),
    "top": ("xminatop", "top"),
    "bottom": ("xminbbottom", "bottom"),
}

# steering state: levels of up, up_b, down and down_b as fractions of the supply
STATES = {
    "idle": (0, 1, 0, 1),
    "up": (1, 0, 0, 1),
    "down": (0, 1, 1, 0),
}

CONTROLS = (0.5, 0.6, 0.7, 0.9, 1.1, 1.3)


def header(run_dir):
    """Model includes, options and temperature of a signoff run, up to its cells."""
    text = (Path(run_dir) / "run.sp").read_text()
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    return "\n".join(lines)


def open_pump(pump_text, loop):
    device, node = LOOPS[loop]
    pattern = rf"^({device} \S+) {node} "
    text, count = re.subn(pattern, rf"\1 {node}_in ", pump_text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"{device} with its gate on {node} not found")
    breaker = (f"lbreak {node} {node}_in 1g\n"
               f"cbreak {node}_in inject 1\n"
               f"vinject inject vss dc 0 ac 1\n")
    return text.replace(".ends pump", breaker + ".ends pump")


def write_deck(run_dir, out_dir, loop, pump_path):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    corner = Path(run_dir).name
    name = f"{loop}_{corner}"
    (out_dir / f"{name}_pump.spice").write_text(open_pump(Path(pump_path).read_text(), loop))
    node = LOOPS[loop][1]
    vdd = re.search(r"^\.param vdd=(\S+)", header(run_dir), re.MULTILINE).group(1)
    cases = []
    for state, levels in STATES.items():
        for control in CONTROLS:
            alters = "\n".join(f"alter v{port} dc = {level * float(vdd):g}"
                               for port, level in zip(("up", "up_b", "down", "down_b"), levels))
            cases.append(f"""{alters}
alter vcontrol dc = {control}
alter vpreset_level dc = {control}
ac dec 40 1k 10g
let gain = -v(xpump.{node})/v(xpump.{node}_in)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
wrdata {name}_{state}_{control}.txt gain_db gain_phase
destroy all""")
    deck = f"""loop gain of the pump, {loop} loop, broken by an ideal inductor and capacitor
{header(run_dir)}
.include {name}_pump.spice
vdd vdd 0 {vdd}
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vcontrol control 0 0.9
vpreset_level preset_level 0 0.9
vup up 0 0
vup_b up_b 0 {vdd}
vdown down 0 0
vdown_b down_b 0 {vdd}
vhold hold 0 0
vpreset preset 0 0
xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump
.control
set num_threads=1
set wr_singlescale
{chr(10).join(cases)}
quit
.endc
.end
"""
    path = out_dir / f"{name}.sp"
    path.write_text(deck)
    return path


def margin(path):
    """Unity-gain frequency, phase margin and DC gain from a wrdata file."""
    rows = [tuple(map(float, line.split())) for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith(" frequency")]
    rows = [row for row in rows if len(row) == 3]
    dc_gain = rows[0][1]
    for (f0, g0, p0), (f1, g1, p1) in zip(rows, rows[1:]):
        if g0 >= 0 > g1:
            k = g0 / (g0 - g1)
            frequency = math.exp(math.log(f0) + k * (math.log(f1) - math.log(f0)))
            phase = p0 + k * (p1 - p0)
            return frequency, 180 + phase, dc_gain
    return None, None, dc_gain


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out_dir")
    parser.add_argument("run_dirs", nargs="+", help="signoff run folders of the pump transfer bench, one a corner")
    parser.add_argument("--pump", default=str(ROOT / "spice" / "pump.spice"))
    parser.add_argument("--loops", default="dummy,top,bottom")
    parser.add_argument("-j", type=int, default=3)
    arguments = parser.parse_args(argv)
    decks = [write_deck(run_dir, arguments.out_dir, loop, arguments.pump)
             for run_dir in arguments.run_dirs for loop in arguments.loops.split(",")]

    # the .spiceinit that signoff wrote for the runs, three folders above each
    init = Path(arguments.run_dirs[0]).resolve().parents[2] / "spice"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init)) if (init / ".spiceinit").is_file() else None

    def run(path):
        with open(path.with_suffix(".log"), "w") as log:
            subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                           stderr=subprocess.STDOUT, check=True, env=environment)

    with ThreadPoolExecutor(arguments.j) as pool:
        list(pool.map(run, decks))

    print(f"{'loop':6} {'corner':6} {'state':5} {'control':>7} {'dc dB':>6} {'unity MHz':>9} {'margin':>6}")
    worst = {}
    for deck in decks:
        loop, corner = deck.stem.split("_", 1)
        for state in STATES:
            for control in CONTROLS:
                frequency, phase, dc_gain = margin(deck.parent / f"{deck.stem}_{state}_{control}.txt")
                shown = f"{frequency / 1e6:9.2f} {phase:6.1f}" if frequency else f"{'-':>9} {'-':>6}"
                print(f"{loop:6} {corner:6} {state:5} {control:7.2f} {dc_gain:6.1f} {shown}")
                # below about 0.6 V control is under vrep at tt and fast and the pump is off
                if phase is not None and control >= 0.6:
                    key = loop, corner, state
                    if phase < worst.get(key, (999,))[0]:
                        worst[key] = phase, control, frequency
    for (loop, corner, state), (phase, control, frequency) in sorted(worst.items()):
        print(f"least margin from 0.6 V, {loop} loop at {corner}, {state}: {phase:.1f} degrees "
              f"at {control} V, {frequency / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
