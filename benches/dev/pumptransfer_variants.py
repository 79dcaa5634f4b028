# diagnostic copies of the pump transfer deck, never product; a copy with ideal elements in the
# pump says so in its title line
import argparse
import re
import subprocess
import sys
from pathlib import Path

from toucan import pumptransfer as transfer

SAVED = ("v(tap0) v(tap8) v(control) v(preset_level) v(up) v(down) v(xpump.dummy) v(xpump.up_drain) "
         "v(xpump.down_drain) v(xpump.top) v(xpump.tailc) v(xpump.drive) v(bias_n) v(window_level)")


def quiet(kick_ps=60, kick_cycle=6, cycles=30, injection=False):
    """Cycles at zero error with one kick, as a larger error or as a calibration charge."""
    schedule = [transfer.Cycle(transfer.ARM_PS * 1e-12, "arm")]
    for index in range(1, cycles):
        if index == kick_cycle and injection:
            schedule.append(transfer.Cycle(0.0, "calibrate", transfer.INJECTION_CHARGE))
        elif index == kick_cycle:
            schedule.append(transfer.Cycle(kick_ps * 1e-12, "prior"))
        else:
            schedule.append(transfer.Cycle(0.0, "settle"))
    return schedule


# each edit is (subcircuit, pattern, replacement) on cells.spice. the pump edits match the pump
# before its loops were compensated, so they apply to the cells of runs from that time.
EDITS = {
    # the dummy node held at control by an ideal buffer, the two-stage buffer left unconnected
    "ideal_dummy": [
        ("pump", r"^xmdrive dummy ", "xmdrive dummy_unused "),
        ("pump", r"^xmsinkc dummy ", "xmsinkc dummy_unused "),
        ("pump", r"^xmillerc drive dummy ", "xmillerc drive dummy_unused "),
        ("pump", r"^xmincdummy loadc dummy ", "xmincdummy loadc dummy_unused "),
        ("pump", r"^xdummycap dummy vss", "edummy dummy vss control vss 1\nxdummycap dummy_unused vss"),
    ],
    # an ideal 5 pF from gate_p to vdd, a slow dominant pole for the loop holding the resistor top
    "gate_cap": [
        ("pump", r"^(xmmaster master_s gate_p vdd vdd .*)$", r"\1\ncgate_p gate_p vdd 5p"),
    ],
    # the dummy buffer's miller capacitor at four times its area, 0.8 pF
    "miller4": [
        ("pump", r"^xmillerc drive dummy sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
         "xmillerc drive dummy sky130_fd_pr__cap_mim_m3_1 w=20 l=20"),
    ],
    # the window cell's preset level buffer switched off by its tail and sinks. unloaded, as in
    # this bench, or behind the pump's open preset switch, it oscillates and moves bias_n.
    "window_quiet": [
        ("window", r"^xbuffer_tail buffer_tail bias_n ", "xbuffer_tail buffer_tail vss "),
        ("window", r"^xbuffer_sink preset_level bias_n ", "xbuffer_sink preset_level vss "),
        ("window", r"^xbuffer_shift_sink buffer_shift bias_n ", "xbuffer_shift_sink buffer_shift vss "),
    ],
}


def edit_cells(text, edits):
    for subckt, pattern, replacement in edits:
        start = re.search(rf"^\.subckt {subckt} .*$", text, re.MULTILINE)
        end = text.index(".ends", start.end())
        body, count = re.subn(pattern, replacement, text[start.end():end], flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"edit {pattern!r} matched {count} lines in {subckt}")
        text = text[:start.end()] + body + text[end:]
    return text


def write_variant(run_dir, out_dir, name, schedule, edits=(), pfd_enabled=True):
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = (run_dir / "run.sp").read_text()
    cells = edit_cells((run_dir / "cells.spice").read_text(), [e for key in edits for e in EDITS[key]])
    (out_dir / f"{name}_cells.spice").write_text(cells)

    deck = deck.replace(".include cells.spice", f".include {name}_cells.spice")
    sources = re.compile(r"^vtap8 tap8_source .*?^iinject 0 control pwl\(.*?\)\s*$", re.MULTILINE | re.DOTALL)
    block = transfer.deck_sources(schedule)
    deck, count = sources.subn(lambda _: block, deck)
    if count != 1:
        raise SystemExit("schedule block not found in run.sp")
    stop = transfer.stop_time(schedule)
    deck = re.sub(r"^tran (\S+) \S+ ", rf"tran \1 {stop * 1e9:.0f}n ", deck, flags=re.MULTILINE)
    deck = re.sub(r"^save .*$", f"save {SAVED}", deck, flags=re.MULTILINE)
    deck = re.sub(r"^write pumptransfer.raw .*$", f"write {name}.raw {SAVED}", deck, flags=re.MULTILINE)
    if not pfd_enabled:
        deck = re.sub(r"^vpfd_enable .*$", "vpfd_enable pfd_enable_source 0 0", deck, flags=re.MULTILINE)
    title = "diagnostic copy, not a product bench"
    if "ideal_dummy" in edits or "gate_cap" in edits:
        title += ", with ideal elements in the pump"
    deck = f"{title}: {name}\n" + deck.split("\n", 1)[1]
    path = out_dir / f"{name}.sp"
    path.write_text(deck)
    return path


VARIANTS = {
    "kick_error": dict(schedule=quiet()),
    "kick_charge": dict(schedule=quiet(injection=True)),
    "kick_charge_idle": dict(schedule=quiet(injection=True), pfd_enabled=False),
    "kick_error_ideal_dummy": dict(schedule=quiet(), edits=("ideal_dummy",)),
    "sweep_ideal_dummy": dict(schedule=transfer.schedule(), edits=("ideal_dummy",)),
    "kick_error_miller4": dict(schedule=quiet(), edits=("miller4",)),
    "sweep_miller4": dict(schedule=transfer.schedule(), edits=("miller4",)),
    "kick_error_gate_cap": dict(schedule=quiet(), edits=("gate_cap",)),
    "kick_error_both": dict(schedule=quiet(), edits=("gate_cap", "miller4")),
    "sweep_both": dict(schedule=transfer.schedule(), edits=("gate_cap", "miller4")),
    "kick_error_quiet": dict(schedule=quiet(), edits=("window_quiet",)),
    "kick_charge_quiet": dict(schedule=quiet(injection=True), edits=("window_quiet",)),
    "kick_charge_idle_quiet": dict(schedule=quiet(injection=True), edits=("window_quiet",), pfd_enabled=False),
    "sweep_quiet": dict(schedule=transfer.schedule(), edits=("window_quiet",)),
}


def settling(raw_path, schedule, kick_cycle=6, capacitance=4.5e-12):
    """The dummy node and the resistor top read once a cycle after the kick, and the charge a cycle."""
    import numpy as np
    from toucan.waveform import read_raw

    names = ["v(tap0)", "v(tap8)", "v(control)", "v(xpump.dummy)", "v(xpump.top)"]
    read = read_raw(raw_path, names)
    time = read["v(tap0)"][0]
    waves = {name: read[name][1] for name in names}
    lines = []
    for name in ("v(xpump.dummy)", "v(xpump.top)"):
        readings = np.array([np.interp(transfer.edge_time(index) - transfer.READ_LEAD, time, waves[name])
                             for index in range(kick_cycle + 1, len(schedule))])
        settled = readings[-1]
        late = readings[4:]
        lines.append(f"{name}: cycle readings after the kick less the last (mV) "
                     + " ".join(f"{(value - settled) * 1e3:+.2f}" for value in readings)
                     + f"; from 20 ns after the kick, spread {np.ptp(late) * 1e3:.2f} mV")
    _, changes = transfer.cycle_readings(time, waves["v(tap0)"], waves["v(tap8)"], waves["v(control)"], schedule)
    injected = np.array([cycle.injection for cycle in schedule])
    charges = (changes * capacitance - injected) * 1e15
    lines.append("charge a cycle (fC): " + " ".join(f"{q:+.2f}" for q in charges))
    return "\n".join(lines)


def sweep_figures(raw_path):
    """Transfer figures of a copy that runs the whole schedule, as the bench's post script has them."""
    import numpy as np
    from toucan.waveform import read_raw

    names = ["v(tap0)", "v(tap8)", "v(control)", "v(preset_level)"]
    read = read_raw(raw_path, names)
    level = float(np.median(read["v(preset_level)"][1]))
    figures, _, _ = transfer.transfer(read["v(tap0)"][0], *(read[name][1] for name in names[:3]), level)
    return "\n".join(f"{key:32} {value:+.3f}" for key, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", help="a signoff run folder of the pumptransfer bench")
    parser.add_argument("out_dir")
    parser.add_argument("variants", nargs="+", choices=sorted(VARIANTS))
    parser.add_argument("--run", action="store_true", help="run each copy with ngspice -b, one at a time")
    parser.add_argument("--report", action="store_true", help="settling after the kick of each run")
    arguments = parser.parse_args(argv)
    for name in arguments.variants:
        path = write_variant(arguments.run_dir, arguments.out_dir, name, **VARIANTS[name])
        print(path)
        if arguments.run:
            with open(path.with_suffix(".log"), "w") as log:
                subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                               stderr=subprocess.STDOUT, check=True)
        if arguments.report and name.startswith("kick"):
            print(settling(path.with_suffix(".raw"), VARIANTS[name]["schedule"]))
        if arguments.report and name.startswith("sweep"):
            print(sweep_figures(path.with_suffix(".raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
