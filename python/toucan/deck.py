import math
import sys

RESET_RELEASE = 20e-9

# with the band given, the bench drives the logic's outputs itself: preset until the release,
# then the sequence the logic gives on entering track and locked, in one step
REPLAY_RELEASE = 160e-9

# band1 and band2 for each band
BAND_BITS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

LOGIC_EDGE = 100e-12

# the logic runs at a quarter of the reference and raises sense_spine two of its clocks after run
# (SENSE_CLOCKS in rtl/toucan_pkg.sv)
LOGIC_DIVIDE = 4
SENSE_CLOCKS = 2
LOGIC_SOURCE_OHMS = 100
REFERENCE_SOURCE_OHMS = 50

# synchroniser flop input and wire on every logic input
LOGIC_INPUT_LOAD = 7e-15

LOGIC_INPUTS = ["divided", "reset_b", "below", "above", "sample8", "sample7", "sample6",
                "sample5", "sample4", "sample3", "sample2", "sample1", "lost"]
LOGIC_OUTPUTS = ["enable", "gate", "band1", "band2", "pfd_enable", "pfd_clear", "pump_hold",
                 "pump_preset", "duty_enable", "duty_preset", "double", "sense_spine", "select_reference", "run",
                 "select_reset_b", "refloss_clear", "locked", "reference_lost"]
# outputs that leave the ip as pins, not into a block
PIN_OUTPUTS = ("locked", "reference_lost")


# the top level with every logic port on a node of its own name, and the spine's load
TOUCAN_INSTANCE = """xdut vdd 0 ref enable gate band1 band2 pfd_enable pfd_clear pump_hold pump_preset
+ duty_enable duty_preset double sense_spine select_reference run select_reset_b
+ refloss_clear reset_b
+ divided below above sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 lost
+ spine control tap0 tap4 tap8 toucan
cspine spine 0 1p"""


def transient(stop, step, raw, saved):
    """Deck lines that run the transient to stop with step as the largest, one thread, and write
    the saved vectors to raw."""
    names = " ".join(saved)
    return f""".tran 10p {stop:.6e} 0 {step:.3e}
.control
set num_threads=1
set filetype=binary
save {names}
run
write {raw} {names}
quit
.endc
.end"""


def pwl(points):
    lines = []
    for i in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points[i:i + 4]))
    return "\n".join(lines)


def reference_points(schedule, stop, vdd):
    points = [(0.0, 0.0)]
    for rise in schedule.reference_edges(stop):
        high = schedule.period / 2
        points += [(rise, 0.0), (rise + schedule.edge, vdd),
                   (rise + high, vdd), (rise + high + schedule.edge, 0.0)]
    return points


# an inverter pair sized as sky130_fd_sc_hd__buf_1
LOGIC_BUFFER = """.subckt logic_buffer vdd vss in out
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
.ends logic_buffer"""


def replay_levels(band, release, changes=None, *, period):
    """Each logic output as (level before, level after, time of the change).

    sense_spine rises SENSE_CLOCKS logic clocks after run, as the logic raises it, and period is
    the reference's.

    changes replaces the entries it names, such as {"pump_preset": (0, 0, release)} for a bench
    that sets control itself.
    """
    band1, band2 = BAND_BITS[band]
    arm = release - 40e-9
    levels = {
        "enable": (1, 1, release), "gate": (0, 1, release),
        "band1": (band1, band1, release), "band2": (band2, band2, release),
        "pfd_enable": (0, 1, arm), "pfd_clear": (1, 0, release),
        "pump_hold": (1, 0, release), "pump_preset": (1, 0, release),
        "duty_enable": (0, 1, release), "duty_preset": (1, 0, arm),
        "double": (1, 1, release),
        "sense_spine": (0, 1, release + SENSE_CLOCKS * LOGIC_DIVIDE * period),
        "select_reference": (0, 0, release), "run": (0, 1, release),
        "select_reset_b": (0, 1, arm),
        "refloss_clear": (1, 1, release), "locked": (0, 1, release),
        "reference_lost": (0, 0, release),
    }
    unknown = set(changes or ()) - set(levels)
    if unknown:
        raise ValueError(f"no logic output named {', '.join(sorted(unknown))}")
    levels.update(changes or {})
    return levels


def replay_sources(band, release, vdd, changes=None, *, period):
    lines = [f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.6e} 0 "
             f"{RESET_RELEASE + LOGIC_EDGE:.6e} {vdd})",
             f"rreset reset_source reset_b {LOGIC_SOURCE_OHMS}"]
    for name, (before, after, at) in replay_levels(band, release, changes, period=period).items():
        low, high = before * vdd, after * vdd
        lines.append(f"v{name} {name}_bridge 0 pwl(0 {low} {at:.6e} {low} "
                     f"{at + LOGIC_EDGE:.6e} {high})")
        lines.append(f"xbuffer_{name} vdd 0 {name}_bridge {name} logic_buffer")
        if name in PIN_OUTPUTS:
            lines.append(f"cload_{name} {name} 0 {LOGIC_INPUT_LOAD:.3e}")
    for name in LOGIC_INPUTS:
        if name != "reset_b":
            lines.append(f"cload_{name} {name} 0 {LOGIC_INPUT_LOAD:.3e}")
    return "\n".join(lines)


def corner_pairs(argument):
    """CORNER=VALUE pairs such as tt=0,slow=0,fast=2, as text keyed by corner."""
    return dict(pair.split("=", 1) for pair in argument.split(",") if "=" in pair)


def corner_number(argument, corner, bench, name):
    """The number given for corner in CORNER=VALUE pairs; the bench exits without one."""
    try:
        return float(corner_pairs(argument)[corner])
    except (KeyError, ValueError):
        sys.exit(f"{bench}: no {name} given for corner {corner} in '{argument}'")


def corner_band(argument, corner, bench):
    """The band given for corner in pairs such as tt=0,slow=0,fast=2; the bench exits without one."""
    bands = corner_pairs(argument)
    if bands.get(corner) not in ("0", "1", "2"):
        sys.exit(f"{bench}: no band 0, 1 or 2 given for corner {corner} in '{argument}'")
    return int(bands[corner])


# the truncation error holds the step near 0.78 radians of the guard's sines whatever their
# frequency, so a larger GUARD_RADIANS gives shorter steps. on a 120 ns cut of the tt loop deck
# 0.88 gave a median of 11.30 ps and a largest step of 12.71 ps, 1.0 gave 9.95 and 11.12 ps
GUARD_RADIANS = 1.0
GUARD_PHASES = 3
GUARD_RAMP = 1e-9


def step_guard(start, stop, step):
    """Deck lines that bound ngspice's time step below step from start to stop, and nowhere else.

    Three ideal sines, 60 degrees apart, each drive a capacitor, so that the truncation error of
    one of them limits every time step inside the window to about 0.78 radians of their radian
    frequency GUARD_RADIANS / step. With two sources in quadrature the binding one swung between
    0.71 and 1 of its peak third derivative, and the largest step came out 1.15 to 1.21 times the
    median; with three it stays within 0.87 and 1, and ngspice rejected fewer time points.
    Nothing else loads them, and the capacitors hold far more than chgtol, so the step follows
    from reltol alone. A pulse source would bound the step exactly, but every breakpoint cuts
    the next step to a tenth, which took 13 times the time points of a 12.5 ps largest step on a
    small deck; the temporary breakpoints of a triangle code model leave every step in the
    window at first order, which ran at about half the speed. The run's own time points show the
    step that was taken, and the bench refuses a run whose step passed its bound.
    """
    if not (0 < step and GUARD_RAMP < start and start + 2 * GUARD_RAMP < stop):
        raise ValueError("a step guard needs a positive step and a window longer than its ramps")
    omega = GUARD_RADIANS / step
    envelope = (f"0 0 {start - GUARD_RAMP:.6e} 0 {start:.6e} 1 {stop:.6e} 1 "
                f"{stop + GUARD_RAMP:.6e} 0")
    lines = [f"vguard_envelope guard_envelope 0 pwl({envelope})"]
    for k in range(GUARD_PHASES):
        phase = k * math.pi / GUARD_PHASES
        lines += [f"bguard_{k} guard_{k} 0 v = v(guard_envelope) * sin({omega:.6e} * time + "
                  f"{phase:.6f})",
                  f"cguard_{k} guard_{k} 0 1p"]
    return "\n".join(lines)
