#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# power-gating and probe cells, which digital placement does not take
DONT_USE = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"

# cases driven straight into the logic, without the model
DIRECTED_CASES = [
    "search_up_to_failed", "search_down_to_failed", "window_filter", "override_each_way",
    "patterns", "check_timeout", "lock_and_loss", "watchdog", "registers_every_state",
    "check_window_exit",
]

# cases closed around the model, with the model's knobs each one sets
LOOP_CASES = [
    ("lock_160", {}),
    ("lock_200", {}),
    ("lock_240", {}),
    ("duty_40_at_160", {}),
    ("duty_60_at_160", {}),
    ("duty_40_at_240", {}),
    ("duty_60_at_240", {}),
    ("lock_range", {}),
    ("harmonic_two_periods",
     {"forced_presets": 1, "forced_band": 2, "forced_preset_offset": -0.3}),
    ("harmonic_three_periods",
     {"forced_presets": 1, "forced_band": 2, "forced_preset_offset": -0.335}),
    ("stuck_line", {"stuck_attempts": 4}),
    ("broken_line", {}),
    ("search_below_every_band", {}),
    ("search_above_every_band", {}),
    ("override_failed", {}),
    ("reference_lost_1us", {}),
    ("reference_lost_100ns", {}),
    ("mode_changes", {}),
    ("standby_reentry", {}),
    ("times_one_bypass_and_back", {}),
    ("bypass_reference_lost", {}),
    ("restart_in_bypass", {}),
    ("random_host", {}),
]

CASE_LINE = re.compile(r"^case (\w+): (start|pass|FAIL)\b(.*)$")
CHECK_LINE = re.compile(r"^check (\w+): (pass|FAIL)\b(.*)$")
ASSERTION_LINE = re.compile(r"^assertion (\w+): FAIL\b(.*)$")
SIMULATOR_ERROR = re.compile(r"VVP ERROR|\berror\b|\bsorry\b", re.IGNORECASE)


class ToolFailure(Exception):
    pass


def rtl_files(rtl=ROOT / "rtl"):
    listing = (rtl / "files.f").read_text().split()
    if not listing:
        raise ToolFailure(f"{rtl / 'files.f'} lists no files")
    return [rtl / Path(name).name for name in listing]


def model_files(model=ROOT / "model"):
    files = sorted(path for path in model.glob("*.sv") if not path.stem.endswith("_bench"))
    if not any(path.name == "toucan_model.sv" for path in files):
        raise ToolFailure(f"no toucan_model.sv in {model}")
    return files


def run(command, workdir, log):
    try:
        result = subprocess.run([str(part) for part in command], cwd=workdir,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ToolFailure(f"{command[0]} not found: {error}") from error
    text = result.stdout + result.stderr
    (workdir / log).write_text(text)
    if result.returncode != 0:
        raise ToolFailure(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def liberty_cells(text):
    """Names of the cells in a Liberty file, and of those that hold a latch."""
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M)]
    if not starts:
        raise ValueError("no cell in the Liberty file")
    latches = set()
    for match in re.finditer(r"^\s*latch\s*\(", text, re.M):
        owner = [name for position, name in starts if position < match.start()]
        if owner:
            latches.add(owner[-1])
    return {name for _, name in starts}, latches


def netlist_problems(netlist, cells, latches):
    """Cells of a yosys JSON netlist that are outside the library or are latches."""
    modules = netlist.get("modules", {})
    if "toucan_logic" not in modules:
        raise ValueError("no toucan_logic in the netlist")
    used = {cell["type"] for module in modules.values() for cell in module["cells"].values()}
    if not used:
        raise ValueError("the netlist holds no cell")
    problems = [f"cell {name} is not in the library" for name in sorted(used - cells)]
    problems += [f"cell {name} is a latch" for name in sorted(used & latches)]
    return problems


def synthesize(workdir, rtl):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ToolFailure("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    cells, latches = liberty_cells(liberty.read_text())
    netlist = workdir / "toucan_logic.json"
    script = "\n".join([
        "read_slang -DSYNTHESIS " + " ".join(str(path) for path in rtl),
        "synth -top toucan_logic",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {liberty} {DONT_USE}",
        f"abc -liberty {liberty} {DONT_USE}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
        f"write_verilog -noattr {workdir / 'toucan_logic.v'}",
    ]) + "\n"
    (workdir / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], workdir, "synth.out")
    return netlist_problems(json.loads(netlist.read_text()), cells, latches)


def reset_unknown_outputs(text):
    values = re.findall(r"^reset_unknown_outputs = (\S+)$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one reset_unknown_outputs line, found {len(values)}")
    if not values[0].isdigit():
        raise ValueError(f"garbled reset_unknown_outputs: {values[0]}")
    return int(values[0])


def judge_case(name, text):
    """Failures of one case's output, with the lines that show them."""
    started = ended = False
    verdict = None
    checks = 0
    failures = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise ValueError(f"garbled case line: {line}")
            if match.group(1) != name:
                raise ValueError(f"case {match.group(1)} in the output of case {name}")
            if match.group(2) == "start":
                started = True
            else:
                ended = True
                verdict = match.group(2)
        elif line.startswith("check "):
            match = CHECK_LINE.match(line)
            if not match:
                raise ValueError(f"garbled check line: {line}")
            checks += 1
            if match.group(2) == "FAIL":
                failures.append(line)
        elif line.startswith("assertion "):
            if not ASSERTION_LINE.match(line):
                raise ValueError(f"garbled assertion line: {line}")
            failures.append(line)
        elif SIMULATOR_ERROR.search(line):
            failures.append(f"simulator: {line}")
    if not started:
        raise ValueError(f"case {name} never started")
    if not ended:
        failures.append(f"case {name} did not finish")
    if checks == 0:
        failures.append(f"case {name} made no check")
    if verdict == "FAIL" and not failures:
        failures.append(f"case {name} failed without a failing check")
    return failures


def compile_bench(workdir, top, sources, parameters, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", output]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    run(command + sources, workdir, f"{Path(output).stem}.compile.log")
    return workdir / output


def run_case(workdir, image, name):
    text = run(["vvp", "-n", image, f"+case={name}"], workdir, f"{name}.log")
    return judge_case(name, text)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    failures = 0
    cases = 0
    unknown = None
    broken = False

    try:
        rtl = rtl_files()
    except (OSError, ToolFailure) as error:
        print(f"logic: {error}")
        return 1

    # synthesis
    try:
        problems = synthesize(workdir, rtl)
    except (OSError, ValueError, ToolFailure) as error:
        problems = [str(error)]
    for problem in problems:
        print(f"synthesis: FAIL {problem}")
    if problems:
        failures += 1
    else:
        print("synthesis: pass, sky130_fd_sc_hd cells only, no latch")

    # reset test
    try:
        image = compile_bench(workdir, "reset_test", rtl + [BENCH / "reset_test.sv"], {},
                              "reset_test.vvp")
        text = run(["vvp", "-n", image], workdir, "reset_test.log")
        unknown = reset_unknown_outputs(text)
        for line in text.splitlines():
            if line.startswith("unknown output"):
                print(f"reset: {line}")
    except (OSError, ValueError, ToolFailure) as error:
        print(f"reset: FAIL {error}")
        broken = True

    # directed cases
    try:
        image = compile_bench(workdir, "directed_bench",
                              rtl + [BENCH / "toucan_logic_checker.sv",
                                     BENCH / "directed_bench.sv"], {}, "directed_bench.vvp")
    except (OSError, ToolFailure) as error:
        print(f"directed: FAIL {error}")
        image = None
        broken = True
    for name in DIRECTED_CASES:
        cases += 1
        failures += report_case(workdir, image, name)

    # cases around the model
    images = {}
    for name, knobs in LOOP_CASES:
        cases += 1
        key = tuple(sorted(knobs.items()))
        if key not in images:
            try:
                sources = rtl + model_files() + [BENCH / "toucan_logic_checker.sv",
                                                 BENCH / "loop_bench.sv"]
                images[key] = compile_bench(workdir, "loop_bench", sources, knobs,
                                            f"loop_bench_{len(images)}.vvp")
            except (OSError, ToolFailure) as error:
                print(f"loop: FAIL {error}")
                images[key] = None
                broken = True
        failures += report_case(workdir, images[key], name)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    return 1 if broken else 0


def report_case(workdir, image, name):
    if image is None:
        print(f"case {name}: FAIL not compiled")
        return 1
    try:
        problems = run_case(workdir, image, name)
    except (OSError, ValueError, ToolFailure) as error:
        problems = [str(error)]
    if problems:
        print(f"case {name}: FAIL")
        for problem in problems:
            print(f"  {problem}")
        return len(problems)
    print(f"case {name}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
