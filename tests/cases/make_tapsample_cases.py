"""Write the tapsample post-script cases with ngspice into a folder, build/cases by default:
python3 tests/cases/make_tapsample_cases.py [FOLDER]; tests/conftest.py runs it once a pytest session."""
import subprocess
import sys
import tempfile
from pathlib import Path

HIGH = 1.8
PERIOD = 2.5e-9
CLOCK_RISE = 100e-12
CLOCK_FALL = 80e-12
DATA_EDGE = 60e-12
LEAD_CYCLES = 4

# rising data at -20 to 20 ps from the clock edge, falling data at -21 to 19 ps, 2 ps apart
RISING_OFFSETS = [k * 2e-12 for k in range(-10, 11)]
FALLING_OFFSETS = [k * 2e-12 - 1e-12 for k in range(-10, 11)]

# tap2 sample rises 150 ps and falls 180 ps after the clock edge
SETTLED_RISE_DELAY = 150e-12
SETTLED_FALL_DELAY = 180e-12
SAMPLE_DELAY = 150e-12
SAMPLE_EDGE = 60e-12


def ramp_points(steps, edge):
    """PWL text from (crossing time, level) steps with linear ramps of the given length."""
    points = [(0.0, steps[0][2])]
    for time, level, before in steps[1:]:
        start = time - edge / 2
        points += [(start, before), (start + edge, level)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def write_case(name, folder, rising_rule, falling_rule, glitch_at=None):
    """rising_rule(offset) and falling_rule(offset) give 'new', 'old' or 'unsettled'."""
    clock_edges = [(k + 1) * PERIOD for k in range(LEAD_CYCLES + 2 * len(RISING_OFFSETS))]

    # clock, high for half a period
    clock = "0 0"
    for edge in clock_edges:
        clock += (f" {edge - CLOCK_RISE / 2:.6e} 0 {edge + CLOCK_RISE / 2:.6e} {HIGH}"
                  f" {edge + PERIOD / 2 - CLOCK_FALL / 2:.6e} {HIGH} {edge + PERIOD / 2 + CLOCK_FALL / 2:.6e} 0")

    # swept tap1 and its sample, one rising then one falling data edge a pair of clock edges
    data_steps = [(0.0, 0.0, 0.0)]
    sample_steps = [(0.0, 0.0, 0.0)]
    sample = 0.0
    sweep_edges = clock_edges[LEAD_CYCLES:]
    for index, (rising_offset, falling_offset) in enumerate(zip(RISING_OFFSETS, FALLING_OFFSETS)):
        for clock_edge, offset, rising, rule in (
            (sweep_edges[2 * index], rising_offset, True, rising_rule),
            (sweep_edges[2 * index + 1], falling_offset, False, falling_rule),
        ):
            new, old = (HIGH, 0.0) if rising else (0.0, HIGH)
            data_steps.append((clock_edge + offset, new, old))
            outcome = rule(offset)
            target = {"new": new, "old": old, "unsettled": HIGH / 2}[outcome]
            change = clock_edge + SAMPLE_DELAY
            if glitch_at is not None and abs(offset - glitch_at) < 0.5e-12 and not rising:
                # a dip through half the supply and back before the sample settles
                sample_steps.append((change, HIGH - sample, sample))
                sample_steps.append((change + 100e-12, sample, HIGH - sample))
            if target != sample:
                sample_steps.append((change + 200e-12, target, sample))
                sample = target

    # tap2 toggles 1.25 ns ahead of every clock edge from the first, its sample follows
    settled_steps = [(0.0, 0.0, 0.0)]
    settled_sample_steps = [(0.0, 0.0, 0.0)]
    level = 0.0
    for clock_edge in clock_edges:
        settled_steps.append((clock_edge - 1.25e-9, HIGH - level, level))
        delay = SETTLED_RISE_DELAY if level == 0.0 else SETTLED_FALL_DELAY
        settled_sample_steps.append((clock_edge + delay, HIGH - level, level))
        level = HIGH - level

    stop = clock_edges[-1] + PERIOD
    deck = f"""toucan tapsample post-script case {name}, written by tests/cases/make_tapsample_cases.py
vdd vdd 0 {HIGH}
vclock clock 0 pwl({clock})
vtap1 tap1 0 pwl({ramp_points(data_steps, DATA_EDGE)})
vsample1 sample1 0 pwl({ramp_points(sample_steps, SAMPLE_EDGE)})
vtap2 tap2 0 pwl({ramp_points(settled_steps, DATA_EDGE)})
vsample2 sample2 0 pwl({ramp_points(settled_sample_steps, SAMPLE_EDGE)})
.options interp
.control
set num_threads=1
set filetype=binary
tran 25p {stop:.6e}
write {name}.ngraw v(vdd) v(clock) v(tap1) v(sample1) v(tap2) v(sample2)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "case.cir").write_text(deck)
        subprocess.run(["ngspice", "-b", "case.cir"], cwd=work, check=True, capture_output=True)
        (folder / f"{name}.ngraw").write_bytes((Path(work) / f"{name}.ngraw").read_bytes())


def boundary(new_below, old_above):
    def rule(offset):
        if offset < new_below:
            return "new"
        if offset > old_above:
            return "old"
        return "unsettled"

    return rule


if __name__ == "__main__":
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1
              else Path(__file__).resolve().parents[2] / "build" / "cases")
    folder.mkdir(parents=True, exist_ok=True)

    # rising data caught up to 4 ps and missed from 10 ps, falling data caught up to -5 ps and
    # missed from -3 ps: setup 5 ps from falling data, hold 10 ps from rising data, aperture 15 ps
    write_case("tapsample_known", folder, boundary(5e-12, 8e-12), boundary(-4e-12, -4e-12))

    # the boundaries with the polarities swapped: rising data caught up to -6 ps and missed from
    # -2 ps, falling data caught up to 3 ps and missed from 9 ps: setup 6 ps, hold 9 ps
    write_case("tapsample_swapped", folder, boundary(-4e-12, -4e-12), boundary(4e-12, 8e-12))

    # the known case with the falling sample glitching at -7 ps: setup 9 ps, aperture 19 ps
    write_case("tapsample_glitch", folder, boundary(5e-12, 8e-12), boundary(-4e-12, -4e-12), glitch_at=-7e-12)

    # garbled: the known case cut short in its data
    content = (folder / "tapsample_known.ngraw").read_bytes()
    (folder / "tapsample_truncated.ngraw").write_bytes(content[: len(content) // 2])
