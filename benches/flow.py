#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

from toucan.flow import FlowError, route_violations, worst_slack

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "toucan_logic"
LIBRARY = "sky130_fd_sc_hd"
DERATE = 0.05

# the kit's nearest Liberty to the slow corner (ss, 1.71 V, 125 C) is 1.60 V at 100 C, and
# to the fast corner (ff, 1.89 V, -40 C) 1.95 V at -40 C; both lie beyond the corner
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}

STA_SCRIPT = """read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"flow: {name} is not set")
    return value


def main():
    flow_home = Path(environment("FLOW_HOME"))
    pdk_root = Path(environment("PDK_ROOT"))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)

    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"TOUCAN_ROOT={ROOT}"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"flow: the stock flow failed with {result.returncode}; see {log}")

    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.gds"):
        if not (results / name).is_file():
            sys.exit(f"flow: {results / name} is missing")

    figures = {}
    try:
        figures["route_violations"] = route_violations(
            work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json")
        for corner, suffix in CORNERS.items():
            liberty = pdk_root / "sky130A" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{suffix}.lib"
            if not liberty.is_file():
                raise FlowError(f"{liberty} is missing")
            script = work / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, design=DESIGN,
                                                early=1 - DERATE, late=1 + DERATE))
            timing = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                    capture_output=True, text=True)
            (work / f"sta_{corner}.log").write_text(timing.stdout + timing.stderr)
            if timing.returncode != 0:
                raise FlowError(f"OpenSTA failed at {corner}; see {work / f'sta_{corner}.log'}")
            figures[f"setup_slack_{corner}_ns"] = worst_slack(timing.stdout, "setup")
            figures[f"hold_slack_{corner}_ns"] = worst_slack(timing.stdout, "hold")
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
