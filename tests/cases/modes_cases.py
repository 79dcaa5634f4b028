#!/usr/bin/env python3
# writes every modes_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "build" / "cases"
HERE.mkdir(parents=True, exist_ok=True)
VDD = 1.8
EDGE = 100e-12


def clock(start, stop, period, high):
    points = []
    rise = start
    while rise + period <= stop + 1e-15:
        points.append((rise, high))
        rise += period
    return points


def pwl(pulses, stop):
    points = [(0.0, 0.0)]
    for rise, high in pulses:
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + high, VDD), (rise + high + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def write_case(name, pulses, stop=200e-9):
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        deck = work / f"{name}.cir"
        source = pwl(pulses, stop)
        deck.write_text(f"""toucan modes case {name}, written by tests/cases/modes_cases.py
vspine spine 0 pwl({source})
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 10p {stop:.6e}
write {name}.ngraw v(spine)
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not (work / f"{name}.ngraw").is_file():
            sys.exit(result.stdout + result.stderr)
        (HERE / f"{name}.ngraw").write_bytes((work / f"{name}.ngraw").read_bytes())


# times two (400 MHz) from 10 to 100 ns, then times one (200 MHz) to 190 ns; the change comes after
# a whole low phase, so the shortest phase is the faster clock's half period
doubled = clock(10e-9, 100e-9, 2.5e-9, 1.25e-9)
single = clock(100e-9, 190e-9, 5e-9, 2.5e-9)
write_case("modes_clean", doubled + single)

# a 0.4 ns high runt at 100 ns between the two clocks
write_case("modes_runt_high", doubled + [(100e-9, 0.4e-9)] + clock(105e-9, 190e-9, 5e-9, 2.5e-9))

# a 0.6 ns low runt at mid-supply: the first 200 MHz pulse starts rising 0.5 ns after the last
# 400 MHz one has fallen
last_fall = 100e-9 - 2.5e-9 + 1.25e-9 + EDGE
write_case("modes_runt_low", doubled + clock(last_fall + 0.5e-9, 190e-9, 5e-9, 2.5e-9))

# one high and one low runt: a 0.3 ns pulse cut into a high phase at 150 ns, and a 0.4 ns
# notch 0.4 ns after it
write_case("modes_two_runts", doubled + clock(100e-9, 150e-9, 5e-9, 2.5e-9)
           + [(150e-9, 0.3e-9), (150e-9 + 0.3e-9 + EDGE + 0.4e-9, 2.5e-9)]
           + clock(155e-9, 190e-9, 5e-9, 2.5e-9))

# stops at 100 ns and stays low
write_case("modes_stuck", doubled)

# garbled copy: cut short in its data
data = (HERE / "modes_clean.ngraw").read_bytes()
(HERE / "modes_truncated.ngraw").write_bytes(data[:1500])
