"""Write the clockselect post-script cases with ngspice into a folder, build/cases by default:
python3 tests/cases/make_clockselect_cases.py [FOLDER]; tests/conftest.py runs it once a pytest session."""
import subprocess
import sys
import tempfile
from pathlib import Path

HIGH = 1.8
EDGE = 0.1e-9
STOP = 120e-9

DLL_PERIOD = 2.5e-9
DLL_FIRST_RISE = 0.3e-9
REFERENCE_PERIOD = 5e-9
REFERENCE_FIRST_RISE = 1.37e-9

# run rises at 10.3 ns (low to dll), select_reference rises at 40.7 ns (dll to reference),
# run falls at 80.2 ns (reference to low)
RUN_RISE = 10.3e-9
SELECT_RISE = 40.7e-9
RUN_FALL = 80.2e-9

# block output 200 ps after a rising input edge and 212 ps after a falling one, spine 200 ps later
OUTPUT_RISE_DELAY = 0.2e-9
OUTPUT_FALL_DELAY = 0.212e-9
SPINE_DELAY = 0.2e-9


def clock_edges(first_rise, period):
    rises, falls = [], []
    time = first_rise
    while time < STOP:
        rises.append(time)
        falls.append(time + period / 2)
        time += period
    return rises, falls


def nth_fall_after(falls, time, count):
    return [fall for fall in falls if fall > time][count - 1]


def gated(rises, falls, on, off):
    """Whole pulses of a clock whose enable is high from on to off, both at falling edges."""
    return [(rise, fall) for rise, fall in zip(rises, falls) if on < rise and fall <= off]


def waveform(levels):
    """PWL text from (crossing time, level) steps with EDGE-long ramps, starting at 0."""
    points = [(0.0, 0.0)]
    for time, level in sorted(levels):
        start = time - EDGE / 2
        points += [(start, HIGH - level), (start + EDGE, level)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def pulse_steps(pulses, rise_delay, fall_delay):
    steps = []
    for rise, fall in pulses:
        steps += [(rise + rise_delay, HIGH), (fall + fall_delay, 0.0)]
    return steps


def write_case(name, folder, dll_on_falls=2, dll_off_falls=2, reference_on_falls=2, reference_off_falls=2,
               extra_spine=(), stuck=False):
    dll_rises, dll_falls = clock_edges(DLL_FIRST_RISE, DLL_PERIOD)
    reference_rises, reference_falls = clock_edges(REFERENCE_FIRST_RISE, REFERENCE_PERIOD)

    # each enable changes on the given falling edge of its own clock
    dll_on = nth_fall_after(dll_falls, RUN_RISE, dll_on_falls)
    dll_off = nth_fall_after(dll_falls, SELECT_RISE, dll_off_falls)
    reference_on = nth_fall_after(reference_falls, dll_off, reference_on_falls)
    reference_off = nth_fall_after(reference_falls, RUN_FALL, reference_off_falls)
    pulses = [] if stuck else gated(dll_rises, dll_falls, dll_on, dll_off)
    pulses += gated(reference_rises, reference_falls, reference_on, reference_off)

    output = pulse_steps(pulses, OUTPUT_RISE_DELAY, OUTPUT_FALL_DELAY)
    spine = pulse_steps(pulses, OUTPUT_RISE_DELAY + SPINE_DELAY, OUTPUT_FALL_DELAY + SPINE_DELAY)
    spine += list(extra_spine)

    dll = [(time, HIGH) for time in dll_rises] + [(time, 0.0) for time in dll_falls]
    reference = [(time, HIGH) for time in reference_rises] + [(time, 0.0) for time in reference_falls]
    deck = f"""toucan clockselect post-script case {name}, written by tests/cases/make_clockselect_cases.py
vdd vdd 0 {HIGH}
vdll dll_clock 0 pwl({waveform(dll)})
vreference reference 0 pwl({waveform(reference)})
vrun run 0 pwl({waveform([(RUN_RISE, HIGH), (RUN_FALL, 0.0)])})
vselect select_reference 0 pwl({waveform([(SELECT_RISE, HIGH)])})
vclock clock 0 pwl({waveform(output)})
vspine spine 0 pwl({waveform(spine)})
.options interp
.control
set num_threads=1
set filetype=binary
tran 50p {STOP:.6e}
write {name}.ngraw v(vdd) v(dll_clock) v(reference) v(run) v(select_reference) v(clock) v(spine)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "case.cir").write_text(deck)
        subprocess.run(["ngspice", "-b", "case.cir"], cwd=work, check=True, capture_output=True)
        (folder / f"{name}.ngraw").write_bytes((Path(work) / f"{name}.ngraw").read_bytes())


if __name__ == "__main__":
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1
              else Path(__file__).resolve().parents[2] / "build" / "cases")
    folder.mkdir(parents=True, exist_ok=True)

    # switches of 5.4, 16.07 and 9.082 ns, the longest in the middle
    write_case("clockselect_known", folder)

    # the longest first: the dll enable after 8 falls, 20.4 ns
    write_case("clockselect_slow_first", folder, dll_on_falls=8)

    # the longest last: the reference held for 4 falls, 19.082 ns
    write_case("clockselect_slow_last", folder, reference_off_falls=4)

    # a 0.5 ns high runt at 105 ns, while the output is held low
    write_case("clockselect_runt_high", folder, extra_spine=[(105e-9, HIGH), (105.5e-9, 0.0)])

    # a 0.3 ns notch in the spine's high phase from 30.7 to 31.962 ns, which leaves
    # high phases of 0.4 and 0.562 ns around it, three runts in all
    write_case("clockselect_runt_notch", folder, extra_spine=[(31.1e-9, 0.0), (31.4e-9, HIGH)])

    # the dll never reaches the output
    write_case("clockselect_stuck", folder, stuck=True)

    # garbled: the known case cut short in its data
    content = (folder / "clockselect_known.ngraw").read_bytes()
    (folder / "clockselect_truncated.ngraw").write_bytes(content[: len(content) // 2])
