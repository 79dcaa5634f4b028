"""Write the taps post-script cases with ngspice into a folder, build/cases by default:
python3 tests/cases/make_taps_cases.py [FOLDER]; tests/conftest.py runs it once a pytest session."""
import subprocess
import sys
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


# taps 1 to 7 this far from k/8 of the period; tap 3 the latest, tap 5 the earliest
SPACING = {1: 3e-12, 2: -2e-12, 3: 7e-12, 4: 6e-12, 5: -5e-12, 6: 0.0, 7: 1e-12}


def tap_wave(k, offset, swapped=False):
    """Tap k of an inverting line: even taps rise and odd taps fall at k/8 of the period."""
    cycles = range(1, CYCLES)
    edges = [n * PERIOD + k * PERIOD / 8 + offset for n in cycles]
    if k % 2 and not swapped:
        # a pulse starting half a period early falls at the edge
        return pulses([edge - PERIOD / 2 for edge in edges], PERIOD / 2 - EDGE)
    return pulses(edges, PERIOD / 2 - EDGE)


def write_case(name, tap8_offset, tap4_offsets, folder, spacing=SPACING, swapped=()):
    cycles = range(1, CYCLES)
    tap0 = pulses([k * PERIOD for k in cycles], PERIOD / 2 - EDGE)
    tap8 = pulses([k * PERIOD + tap8_offset for k in cycles], PERIOD / 2 - EDGE)
    middle = "\n".join(f"vtap{k} tap{k} 0 pwl({tap_wave(k, spacing[k], k in swapped)})"
                       for k in range(1, 8))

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
{middle}
vtap8 tap8 0 pwl({tap8})
vtrigger trigger 0 pwl({trigger})
.control
set num_threads=1
set filetype=binary
tran 100p {CYCLES * PERIOD:.6e}
write {name}.ngraw v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(trigger)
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
    # tap-4 pulses 6 ps late: periods 2506 and 2494 ps, alternation 12 ps
    write_case("taps_known", 0.0, lambda k: 6e-12, folder)
    # the lateness steps between 6 and 9 ps at cycle 19, alternation 18 ps either way
    write_case("taps_rising", 0.0, lambda k: 6e-12 if k < 19 else 9e-12, folder)
    write_case("taps_falling", 0.0, lambda k: 9e-12 if k < 19 else 6e-12, folder)
    # tap8 20 ps after tap0, the line is not at one period of delay
    write_case("taps_unlocked", 20e-12, lambda k: 6e-12, folder)
    # tap 5 the furthest from its place, early, and tap 3 drawn rising like an even tap
    write_case("taps_early", 0.0, lambda k: 6e-12, folder, spacing=SPACING | {5: -9e-12})
    write_case("taps_swapped", 0.0, lambda k: 6e-12, folder, swapped=(3,))
    # garbled: the known case cut short in its data
    content = (folder / "taps_known.ngraw").read_bytes()
    (folder / "taps_truncated.ngraw").write_bytes(content[: len(content) // 2])
