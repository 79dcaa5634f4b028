import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# committed inputs: the generators below, text cases, logs and the crossings folder
CASES = Path(__file__).parent / "cases"

# the waveform cases, never committed: written afresh by the generators once a pytest session
GENERATED = ROOT / "build" / "cases"

# every generator of a waveform case, longest first; each runs its ngspice decks one after
# another with one thread, so the pool runs at most NGSPICE_JOBS ngspice at once
GENERATORS = [
    "modes_cases.py",
    "make_taps_cases.py",
    "duty_cases.sh",
    "line_cases.sh",
    "window_cases.sh",
    "make_clockselect_cases.py",
    "dutysettle_cases.sh",
    "make_gate_cases.py",
    "make_tapsample_cases.py",
    "divider_cases.sh",
    "refloss_cases.sh",
    "pump_cases.sh",
    "make_noise_state.sh",
    "make_cases.sh",
]
NGSPICE_JOBS = 3
GENERATOR_TIMEOUT = 300


def run_generator(name, folder):
    """None when the generator wrote its cases into folder, else what went wrong."""
    script = CASES / name
    command = ["sh", str(script)] if name.endswith(".sh") else [sys.executable, str(script)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command + [str(folder)], cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=GENERATOR_TIMEOUT)
    except subprocess.TimeoutExpired:
        return f"{name}: still running after {GENERATOR_TIMEOUT} s"
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()[-4:]
        return f"{name}: exit status {result.returncode}\n" + "\n".join("    " + line for line in output)
    return None


@pytest.fixture(scope="session")
def generated_cases():
    """build/cases, with every waveform case written by its generator in tests/cases.

    A session that cannot write them fails every test that needs them, naming the cause.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the waveform cases (build/cases) are generated at test "
                    "time by the scripts in tests/cases and none is committed", pytrace=False)
    partial = GENERATED.with_name(f"cases.partial-{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
        failures = [failure for failure in pool.map(lambda name: run_generator(name, partial), GENERATORS)
                    if failure]
    if failures:
        shutil.rmtree(partial, ignore_errors=True)
        pytest.fail("the waveform cases could not be generated into build/cases by tests/cases/:\n"
                    + "\n".join(failures), pytrace=False)
    shutil.rmtree(GENERATED, ignore_errors=True)
    try:
        partial.rename(GENERATED)
    except OSError:
        # another session put its own cases there meanwhile; this session keeps its copy
        return partial
    return GENERATED


@pytest.fixture
def cases(generated_cases):
    return generated_cases


@pytest.fixture
def committed_cases():
    return CASES


@pytest.fixture
def edited_raw(tmp_path, cases):
    """Write an edited copy of the binary ngspice case.

    edit(header, data) gets the text header and the data as a (points,
    variables) float array, and returns both, changed as the test needs.
    """

    def write(edit, name="edited.ngraw"):
        content = (cases / "rc_binary.ngraw").read_bytes()
        marker = content.index(b"Binary:\n") + len(b"Binary:\n")
        header = content[:marker].decode("ascii")
        variables = int(header.split("No. Variables:")[1].split()[0])
        data = np.frombuffer(content[marker:], dtype="<f8").reshape(-1, variables).copy()
        header, data = edit(header, data)
        path = tmp_path / name
        path.write_bytes(header.encode("ascii") + np.asarray(data, dtype="<f8").tobytes())
        return path

    return write
