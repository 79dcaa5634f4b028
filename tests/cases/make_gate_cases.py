"""Write the gate post-script cases into a folder, build/cases by default:
python3 tests/cases/make_gate_cases.py [FOLDER]; tests/conftest.py runs it once a pytest session.

Every trace is piecewise linear, so the file holds only the corners of the waveforms.
"""
import sys
from pathlib import Path

import numpy as np

PERIOD = 4e-9
HIGH = 1.6e-9
EDGE = 100e-12
SUPPLY = 1.8
DELAY = PERIOD
CYCLES = 48
FIRST = 1e-9

# first burst open for 20 reference pulses, then three of 4 pulses, 8 periods apart
BURSTS = [(0.5e-9, FIRST + 19.5 * PERIOD)] + [
    (FIRST + (24 + 8 * k) * PERIOD + 0.5e-9, FIRST + (28 + 8 * k) * PERIOD + 0.5e-9) for k in range(3)
]
STOP = FIRST + (24 + 8 * 3) * PERIOD

TRACES = ["v(reference)", "v(gate)", "v(xline.gated)", "v(xline.square1)", "v(tap0)", "v(tap1)",
          "v(tap8)"]


def square(rises, width, inverted=False):
    """Corners of pulses rising (crossing half the supply) at rises, each width wide."""
    low, high = (SUPPLY, 0.0) if inverted else (0.0, SUPPLY)
    points = [(0.0, low)]
    for rise in rises:
        start = rise - EDGE / 2
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    return points


def reference_rises():
    return [FIRST + k * PERIOD for k in range(CYCLES)]


def admitted(rises):
    return [r for r in rises if any(opening < r < closing for opening, closing in BURSTS)]


def write(path, traces, title):
    times = sorted({t for points in traces.values() for t, _ in points} | {STOP})
    times = np.array([t for t in times if t <= STOP])
    columns = [times]
    for name in TRACES:
        corners = np.array(traces[name])
        columns.append(np.interp(times, corners[:, 0], corners[:, 1]))
    data = np.column_stack(columns)
    variables = "".join(f"\t{i + 1}\t{name}\tvoltage\n" for i, name in enumerate(TRACES))
    header = (f"Title: {title}, written by tests/cases/make_gate_cases.py\n"
              "Date: Mon Dec 21 00:00:00  2026\n"
              # the reader knows the ngspice layout by this line
              "Command: ngspice-45\n"
              "Plotname: Transient Analysis\n"
              "Flags: real\n"
              f"No. Variables: {len(TRACES) + 1}\n"
              f"No. Points: {times.size}\n"
              "Variables:\n\t0\ttime\ttime\n" + variables + "Binary:\n")
    path.write_bytes(header.encode("ascii") + data.astype("<f8").tobytes())


def case(short=(), narrow=(), lost=(), extra_entry=None, delay=DELAY):
    """Traces of one run.

    short: indices of admitted pulses whose stage 1 and tap 1 copies are 0.6 ns wide
    narrow: indices of admitted pulses whose copies are 0.95 of the high phase, still whole
    lost: indices of admitted pulses that never reach tap 8
    extra_entry: time of a pulse that enters stage 0 with the gate closed
    """
    rises = reference_rises()
    inside = admitted(rises)
    entering = sorted(inside + ([extra_entry] if extra_entry else []))
    gate = [(0.0, 0.0)]
    for opening, closing in BURSTS:
        gate += [(opening - EDGE / 2, 0.0), (opening + EDGE / 2, SUPPLY),
                 (closing - EDGE / 2, SUPPLY), (closing + EDGE / 2, 0.0)]
    traces = {
        "v(reference)": square(rises, HIGH),
        "v(gate)": gate,
        "v(xline.gated)": square(entering, HIGH),
        "v(tap0)": square(entering, HIGH),
        "v(tap8)": square([r + delay for k, r in enumerate(entering) if k not in lost], HIGH),
    }
    copies = []
    for k, rise in enumerate(entering):
        width = 0.6e-9 if k in short else 0.95 * HIGH if k in narrow else HIGH
        copies.append((rise + DELAY / 8, width))
    for name in ("v(xline.square1)", "v(tap1)"):
        points = [(0.0, SUPPLY)]
        for rise, width in copies:
            start = rise - EDGE / 2
            points += [(start, SUPPLY), (start + EDGE, 0.0), (start + width, 0.0),
                       (start + width + EDGE, SUPPLY)]
        traces[name] = points
    return traces


def main():
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1
              else Path(__file__).resolve().parents[2] / "build" / "cases")
    folder.mkdir(parents=True, exist_ok=True)
    first = len(admitted(reference_rises())) - 8
    write(folder / "gate_clean.ngraw", case(narrow=(first,)), "gate case, whole pulses")
    write(folder / "gate_short.ngraw", case(short=(first, first + 5)), "gate case, two short pulses")
    write(folder / "gate_lost.ngraw", case(lost=(first + 1, first + 6)), "gate case, two lost pulses")
    write(folder / "gate_extra.ngraw", case(extra_entry=FIRST + 21.5 * PERIOD), "gate case, pulse let in while closed")
    write(folder / "gate_long_line.ngraw", case(delay=1.2 * PERIOD), "gate case, line off one period")


if __name__ == "__main__":
    main()
