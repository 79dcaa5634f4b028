#!/usr/bin/env python3
import importlib.util
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


modes = load("modes")
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
workdir = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
stop = float(sys.argv[2]) if len(sys.argv) > 2 else 200e-9
step = float(sys.argv[3]) if len(sys.argv) > 3 else 20e-12
what = sys.argv[1]

if what == "cosim":
    loop = load("loop")
    schedule = loop.Schedule(period=5e-9, release=20e-9, phase_step_at=1, period_step_at=1)
    compiled = loop.compile_logic(workdir)
    text = loop.deck_text(header, netlist, compiled, schedule, stop, vdd)
else:
    on = lambda: [(0.0, vdd)]
    off = lambda: [(0.0, 0.0)]
    states = {
        "running": dict(enable=on(), gate=on(), duty_enable=on(), duty_preset=off(), double=on(),
                        sense_spine=on(), select_reference=off(), run=on()),
        "settling": dict(enable=on(), gate=on(), duty_enable=on(), duty_preset=off(), double=on(),
                         sense_spine=off(), select_reference=off(), run=off()),
        "standby": dict(enable=off(), gate=off(), duty_enable=off(), duty_preset=off(),
                        double=on(), sense_spine=off(), select_reference=off(), run=off()),
    }
    reference = [2.5e-9 + 5e-9 * k for k in range(int(stop / 5e-9))]
    text = modes.clock_path(vdd, 1.0, 0, states[what], reference, stop,
                            {"v(xduty.integrate)": 0.98}, step)
    text = text.replace("{header}", header).replace("{netlist}", netlist)
deck = workdir / f"price_{what}.sp"
deck.write_text(text)
result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
(workdir / f"price_{what}.log").write_text(result.stdout + result.stderr)
print(f"price_{what}_cpu_s = {cpu():.1f}")
print(f"price_{what}_stop_ns = {stop * 1e9:.0f}")
sys.exit(result.returncode)
