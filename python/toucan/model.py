import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BENCH_TOP = "toucan_model_bench"


class ModelError(Exception):
    pass


class NotLocked(ModelError):
    """The model ran to its end without the lock a figure needs: a result, not a broken run."""


def source_files(root=ROOT):
    """The logic's files in the order of rtl/files.f, then every model file."""
    listing = Path(root) / "rtl" / "files.f"
    if not listing.is_file():
        raise ModelError(f"{listing} is missing, so the logic cannot be compiled")
    rtl = [Path(root) / line.strip() for line in listing.read_text().splitlines()
           if line.strip() and not line.strip().startswith("//")]
    model = sorted((Path(root) / "model").glob("*.sv"))
    missing = [str(path) for path in rtl + model if not path.is_file()]
    if missing or not model:
        raise ModelError(f"model sources missing: {', '.join(missing) or 'model/*.sv'}")
    return rtl + model


def compile_bench(workdir, include=None, name="model", forced_presets=0, forced_band=0,
                  forced_preset_offset=0.0, stuck_attempts=0, state_trace=False, root=ROOT):
    """Compile the model bench; include is the text of fit.svh, or None for nominal parameters."""
    workdir = Path(workdir)
    output = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", BENCH_TOP,
               f"-P{BENCH_TOP}.forced_presets={int(forced_presets)}",
               f"-P{BENCH_TOP}.forced_band={int(forced_band)}",
               f"-P{BENCH_TOP}.forced_preset_offset={float(forced_preset_offset):.6f}",
               f"-P{BENCH_TOP}.stuck_attempts={int(stuck_attempts)}"]
    if state_trace:
        command.append("-DTOUCAN_STATE_TRACE")
    if include is not None:
        (workdir / "fit.svh").write_text(include)
        command += ["-DTOUCAN_FIT", "-I", str(workdir)]
    command += [str(path) for path in source_files(root)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr[-3000:]}")
    return output


@dataclass
class Run:
    period: float = 0.0
    reference: np.ndarray = field(default_factory=lambda: np.empty(0))
    tap0: np.ndarray = field(default_factory=lambda: np.empty(0))
    tap8: np.ndarray = field(default_factory=lambda: np.empty(0))
    events: dict = field(default_factory=dict)
    changes: dict = field(default_factory=dict)
    trace: list = field(default_factory=list)
    states: list = field(default_factory=list)
    status: int = -1
    random_resolutions: int = 0
    finished: bool = False
    timed_out: bool = False

    def event(self, name):
        if name not in self.events:
            raise ModelError(f"the model run has no {name} event")
        return self.events[name]

    def rises(self, name, after=0.0):
        """Times at which a logged level went high, after a time."""
        return [time for time, value in self.changes.get(name, []) if value == 1 and time > after]


def parse(text):
    """A Run from the bench's printed lines; times in seconds."""
    run = Run()
    edges = {"reference": [], "tap0": [], "tap8": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        try:
            if key in edges:
                edges[key].append(float(words[1]) * 1e-9)
            elif key == "period_ns":
                run.period = float(words[1]) * 1e-9
            elif key in ("locked", "run"):
                run.changes.setdefault(key, []).append((float(words[1]) * 1e-9, int(words[2])))
            elif key == "clock":
                run.trace.append((float(words[1]) * 1e-9, float(words[2]), int(words[3]),
                                  words[4], int(words[5])))
            elif key == "state":
                run.states.append((float(words[1]) * 1e-9, int(words[2])))
            elif key == "status":
                run.status = int(words[1])
            elif key == "random_resolutions":
                run.random_resolutions = int(words[1])
            elif key == "end":
                run.finished = True
                run.events[key] = float(words[1]) * 1e-9
            elif key in ("reset_release", "start_band", "standby", "reentry", "phase_step",
                         "period_step", "timeout"):
                run.events[key] = float(words[1]) * 1e-9
                if key == "timeout":
                    run.timed_out = True
        except (IndexError, ValueError):
            raise ModelError(f"line {number} of the model output is garbled: {line!r}") from None
    if run.period <= 0:
        raise ModelError("the model output gives no reference period")
    run.reference, run.tap0, run.tap8 = (np.array(edges[k]) for k in ("reference", "tap0", "tap8"))
    return run


def run_bench(program, workdir, allow_timeout=False, **plusargs):
    """Run the compiled bench; with allow_timeout, a run that reached its stop time while
    waiting for lock is returned (marked timed_out) for the lock figures to judge."""
    command = ["vvp", "-n", str(Path(program).resolve())] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}:\n{result.stderr[-2000:]}")
    run = parse(result.stdout)
    if run.timed_out and allow_timeout:
        return run
    if run.timed_out or not run.finished:
        raise ModelError("the model run timed out before the bench finished")
    return run


def lock_time(run, start):
    """Time from start to the first rise of locked after it."""
    rises = run.rises("locked", after=start)
    if not rises:
        raise NotLocked("the model never locked" + (
            f" before its stop time at {run.events['timeout'] * 1e9:.0f} ns" if run.timed_out else ""))
    return rises[0] - start


def restarts(run):
    """Restarts from the status register, bits 7 to 5."""
    if run.status < 0:
        raise ModelError("the model run read no status")
    return (run.status >> 5) & 7


# the logic declares lock from the tap samples, which it can do before the phase has settled,
# so lock also needs the phase error held within this until the end of the run
LOCKED_ERROR_LIMIT = 50e-12


def held_lock_time(run, start, limit=LOCKED_ERROR_LIMIT):
    """Time from start to lock: the logic's locked flag up and every later phase error within limit.

    The flag must stay high from its last rise to the end of the run.
    """
    from toucan import edges

    flag = start + lock_time(run, start)
    changes = [(time, value) for time, value in run.changes.get("locked", []) if time > start]
    last_rise = [time for time, value in changes if value == 1][-1]
    if changes[-1][1] != 1:
        raise NotLocked("the model dropped lock before the end of the run")
    times, errors = edges.phase_errors(run.tap0, run.tap8)
    after = times > start
    times, errors = times[after], errors[after]
    held = edges.held_cycles(errors, limit)
    if held < 10:
        raise NotLocked(f"the phase error is held within {limit * 1e12:.0f} ps for only {held} cycles")
    return max(flag, last_rise, times[-held]) - start
