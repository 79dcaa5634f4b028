#!/usr/bin/env python3
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from toucan import edges, fit, waveform

ROOT = Path(__file__).resolve().parents[2]
OVERDRIVES = np.round(np.arange(0.25, 0.751, 0.05), 3)
PERIOD = 40e-9
EDGES = 3


def deck(library, vrep_current, width, length, bands, netlist, name):
    runs = []
    for band, (band1, band2) in bands.items():
        for overdrive in OVERDRIVES:
            runs.append(f"alter vband1 dc={1.8 * band1}\nalter vband2 dc={1.8 * band2}\n"
                        f"let level = $vrep + {overdrive}\nalter vcontrol dc = $&level\n"
                        f"tran 10p {EDGES * PERIOD:.3e}\n"
                        f"write {name}_band{band}_{overdrive:.2f}.raw v(tap0) v(tap8)\n")
    return f"""line tuning at typical, isolated edges
.lib {library} tt
.include {netlist}
vdd vdd 0 1.8
ibias vdd gate {vrep_current:.4e}
xreplica gate gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
vin in_source 0 pulse(0 1.8 1n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
rin in_source in 50
venable enable 0 1.8
vgate line_gate 0 1.8
vband1 band1 0 0
vband2 band2 0 0
vcontrol control 0 1
xline vdd 0 enable line_gate in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
csample_clock sample_clock 0 26f
.options method=trap
.control
set num_threads=1
set filetype=binary
op
let replica = v(gate)
set vrep = $&replica
echo "vrep = $vrep"
{''.join(runs)}quit
.endc
.end
"""


def main(out_dir, netlist=None, name="tuning"):
    """Sweep the line on the schematic, or on the netlist given (the extracted line)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    current = 0.1e-6 * fit.STARVER_W / fit.STARVER_L
    netlist = Path(netlist).resolve() if netlist else ROOT / "spice" / "delayline.spice"
    if not netlist.is_file():
        sys.exit(f"tuning: {netlist} is missing")
    (out_dir / f"{name}.sp").write_text(
        deck(library, current, fit.STARVER_W, fit.STARVER_L, fit.BAND_BITS, netlist, name))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out_dir, capture_output=True,
                            text=True)
    (out_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.exit(f"tuning: ngspice failed, see {out_dir / (name + '.log')}")

    rows = []
    for band in fit.BAND_BITS:
        for overdrive in OVERDRIVES:
            traces = waveform.read_raw(out_dir / f"{name}_band{band}_{overdrive:.2f}.raw", ["v(tap0)", "v(tap8)"])
            t = traces["v(tap0)"][0]
            launch = edges.crossings(t, traces["v(tap0)"][1], 0.9)
            arrive = edges.crossings(t, traces["v(tap8)"][1], 0.9)
            if len(launch) < EDGES or len(arrive) < EDGES:
                sys.exit(f"tuning: band {band} at {overdrive} V lost edges, no delay to plot")
            rows.append({"band": band, "overdrive_v": overdrive,
                         "delay_ns": round((arrive[-1] - launch[-1]) * 1e9, 4)})
    with open(out_dir / f"{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["band", "overdrive_v", "delay_ns"])
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tuning", *sys.argv[2:4])
