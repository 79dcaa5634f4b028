"""Write the taps post-script cases with ngspice: python3 tests/cases/make_taps_cases.py"""
import subprocess
import tempfile
from pathlib import Path

PERIOD = 5e-9
CYCLES = 27
EDGE = 100e-12
HIGH = 1.8
COMBINER_DELAY = 200e-12


def pulses(starts, width):
    points = [(0.0, 0.0)]
    for start in starts:
        rise = start - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, HIGH), (rise + EDGE + width, HIGH), (rise + 2 * EDGE + width, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def write_case(name, tap8_offset, tap4_offsets, folder):
    cycles = range(1, CYCLES)
    tap0 = pulses([k * PERIOD for k in cycles], PERIOD / 2 - EDGE)
    tap8 = pulses([k * PERIOD + tap8_offset for k in cycles], PERIOD / 2 - EDGE)

    # tap-8 pulses 250 ps wide and tap-4 pulses 300 ps wide, so falling edges give another answer
    starts8 = [k * PERIOD + tap8_offset + COMBINER_DELAY for k in cycles]
    starts4 = [k * PERIOD + PERIOD / 2 + COMBINER_DELAY + tap4_offsets(k) for k in cycles]
    widths = {start: 250e-12 for start in starts8} | {start: 300e-12 for start in starts4}
    points = [(0.0, 0.0)]
    for start in sorted(widths):
        rise = start - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, HIGH), (rise + EDGE + widths[start], HIGH),
                   (rise + 2 * EDGE + widths[start], 0.0)]
    trigger = " ".join(f"{time:.6e} {value:g}" for time, value in points)

    deck = f"""toucan taps post-script case {name}, written by tests/cases/make_taps_cases.py
vtap0 tap0 0 pwl({tap0})
vtap4 tap4 0 0
vtap8 tap8 0 pwl({tap8})
vtrigger trigger 0 pwl({trigger})
.control
set num_threads=1
set filetype=binary
tran 100p {CYCLES * PERIOD:.6e}
write {name}.ngraw v(tap0) v(tap4) v(tap8) v(trigger)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "case.cir").write_text(deck)
        subprocess.run(["ngspice", "-b", "case.cir"], cwd=work, check=True, capture_output=True)
        (folder / f"{name}.ngraw").write_bytes((Path(work) / f"{name}.ngraw").read_bytes())


if __name__ == "__main__":
    folder = Path(__file__).parent
    # tap-4 pulses 6 ps late: periods 2506 and 2494 ps, alternation 12 ps
    write_case("taps_known", 0.0, lambda k: 6e-12, folder)
    # the lateness steps between 6 and 9 ps at cycle 19, alternation 18 ps either way
    write_case("taps_rising", 0.0, lambda k: 6e-12 if k < 19 else 9e-12, folder)
    write_case("taps_falling", 0.0, lambda k: 9e-12 if k < 19 else 6e-12, folder)
    # tap8 20 ps after tap0, the line is not at one period of delay
    write_case("taps_unlocked", 20e-12, lambda k: 6e-12, folder)
    # garbled: the known case cut short in its data
    content = (folder / "taps_known.ngraw").read_bytes()
    (folder / "taps_truncated.ngraw").write_bytes(content[: len(content) // 2])
