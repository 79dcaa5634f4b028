import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from toucan import noise

CASES = Path(__file__).parent / "cases"


def test_flat_density_through_high_pass():
    frequency, density = noise.read_spectrum(CASES / "noise_flat.txt")
    sensitivity, bandwidth = 2e-3, 5e6
    low, high = noise.BAND_LOW, noise.BAND_HIGH
    by_hand = 1e-22 * sensitivity ** 2 * ((high - low) - bandwidth * (
        math.atan(high / bandwidth) - math.atan(low / bandwidth)))
    got = noise.jitter_variance(frequency, density, sensitivity, bandwidth, "line")
    assert got == pytest.approx(by_hand, rel=1e-3)
    pumped = noise.jitter_variance(frequency, density, sensitivity, bandwidth, "pump")
    assert pumped == pytest.approx(1e-22 * sensitivity ** 2 * bandwidth * (
        math.atan(high / bandwidth) - math.atan(low / bandwidth)), rel=1e-3)


def test_budget_rms_and_shares():
    frequency, density = noise.read_spectrum(CASES / "noise_flat.txt")
    rms, shares = noise.budget({"a": (frequency, density, 1e-3, "flat"),
                                "b": (frequency, density, 2e-3, "flat")}, 5e6)
    span = noise.BAND_HIGH - noise.BAND_LOW
    assert rms == pytest.approx(math.sqrt(1e-22 * 5e-6 * span) * 1e12, rel=1e-3)
    assert shares["b"] == pytest.approx(0.8, rel=1e-3)


def test_worst_in_both_orders():
    assert noise.worst({"tt": 3.0, "slow": 7.5}) == ("slow", 7.5)
    assert noise.worst({"slow": 7.5, "tt": 3.0}) == ("slow", 7.5)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_missing.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_edge_shifts_sign_and_targets():
    baseline = np.arange(10) * 2.5e-9
    kicked = baseline.copy()
    kicked[6] += 3e-12
    kicked[8] -= 1e-12
    shifts = noise.edge_shifts(baseline, kicked, [6, 8], quiet_until=10e-9)
    assert shifts == pytest.approx([3e-12, -1e-12], abs=1e-18)
    # the baseline comes first: swapped runs give the opposite sign
    assert noise.edge_shifts(kicked, baseline, [6], 10e-9)[0] == pytest.approx(-3e-12)


@pytest.mark.parametrize("change", ["count", "early", "nan", "target"])
def test_edge_shifts_reject_bad_runs(change):
    baseline = np.arange(10) * 2.5e-9
    kicked = baseline.copy()
    targets = [6]
    if change == "count":
        kicked = kicked[:-1]
    elif change == "early":
        kicked[1] += 1e-12
    elif change == "nan":
        kicked[7] = np.nan
    else:
        targets = [10]
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(baseline, kicked, targets, quiet_until=10e-9)


def test_impulse_response_sorted_per_coulomb():
    offsets, response = noise.impulse_response([2e-10, 0.0, 1e-10], [4e-12, 0.0, 2e-12], 1e-16)
    assert list(offsets) == [0.0, 1e-10, 2e-10]
    assert response == pytest.approx([0.0, 2e4, 4e4])


@pytest.mark.parametrize("offsets, shifts, charge", [
    ([0.0, 1e-10], [1e-12, 1e-12], 1e-16),
    ([0.0, 1e-10, 1e-10], [1e-12, 1e-12, 1e-12], 1e-16),
    ([0.0, 1e-10, 2e-10], [1e-12, np.nan, 1e-12], 1e-16),
    ([0.0, 1e-10, 2e-10], [1e-12, 1e-12, 1e-12], 0.0),
])
def test_impulse_response_rejects_bad_kicks(offsets, shifts, charge):
    with pytest.raises(noise.NoiseError):
        noise.impulse_response(offsets, shifts, charge)


def test_response_moments_of_a_triangle():
    area, energy = noise.response_moments([0.0, 1.0, 2.0], [0.0, 3.0, 0.0])
    assert area == pytest.approx(3.0)
    assert energy == pytest.approx(6.0)


def rectangle(height, width):
    offsets = np.array([-1e-12, 0.0, width, width + 1e-12])
    return offsets, np.array([0.0, height, height, 0.0])


def test_folded_white_noise_keeps_its_variance():
    # white current noise through a rectangular window: each edge's variance is S/2 * h^2 * W
    rate, height, width, white = 200e6, 2e4, 0.5e-9, 1e-22
    frequency = np.logspace(2, 11, 181)
    density = np.full_like(frequency, white)
    grid = np.linspace(1.0, rate / 2, 4001)
    folded = noise.folded_density(frequency, density, *rectangle(height, width), rate, grid)
    total = np.trapezoid(folded, grid)
    assert total == pytest.approx(white / 2 * height ** 2 * width, rel=0.02)
    # far below the rate the aliases add up to a flat floor of S * h^2 * W / (rate / 2)
    assert folded[0] == pytest.approx(white * height ** 2 * width / (rate / 2), rel=0.05)


def test_folded_slow_noise_sees_the_window_area():
    # noise only below a tenth of the rate passes with the window's area, no alias
    rate, height, width = 200e6, 2e4, 0.5e-9
    frequency = np.logspace(2, 11, 181)
    density = np.where(frequency < rate / 10, 1e-20, 1e-60)
    grid = np.logspace(3, 6, 7)
    folded = noise.folded_density(frequency, density, *rectangle(height, width), rate, grid)
    assert folded == pytest.approx(1e-20 * (height * width) ** 2, rel=0.01)


def test_folded_density_rejects_a_grid_past_half_the_rate():
    with pytest.raises(noise.NoiseError):
        noise.folded_density([1.0, 1e9], [1.0, 1.0], *rectangle(1.0, 1e-9), 200e6,
                             [1e3, 150e6])


def test_spectra_table_round_trip(tmp_path):
    path = tmp_path / "spectra.txt"
    grid = np.logspace(3, 8, 6)
    noise.write_spectra(path, grid, {"a": grid * 0 + 1e-30, "b": grid * 1e-36},
                        {"a": "line", "b": "pump"})
    frequency, columns, kinds = noise.read_spectra(path)
    assert frequency == pytest.approx(grid, rel=1e-6)
    assert columns["b"] == pytest.approx(grid * 1e-36, rel=1e-6)
    assert kinds == {"a": "line", "b": "pump"}


@pytest.mark.parametrize("name", ["spectra_garbled.txt", "spectra_no_header.txt",
                                  "spectra_missing.txt"])
def test_bad_spectra_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / name)


def load_bench():
    spec = importlib.util.spec_from_file_location(
        "noise_bench", Path(__file__).resolve().parent.parent / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.8
PERIOD = 5e-9

# transition phases in each cycle and durations, near those of the tt baseline
PHASES = {
    "tap0": [("rise", 1.48e-9, 60e-12), ("fall", 3.98e-9, 60e-12)],
    "tap8": [("rise", 1.55e-9, 60e-12), ("fall", 4.05e-9, 60e-12)],
    "ramp2": [("fall", 2.19e-9, 540e-12), ("rise", 4.69e-9, 540e-12)],
    "ramp3": [("rise", 2.97e-9, 750e-12), ("fall", 0.47e-9, 750e-12)],
    "square2": [("rise", 2.56e-9, 285e-12), ("fall", 0.06e-9, 285e-12)],
    "duty_ramp": [("fall", 0.40e-9, 1.4e-9), ("rise", 1.6e-9, 100e-12),
                  ("fall", 2.94e-9, 1.4e-9), ("rise", 4.1e-9, 100e-12)],
    "stage3": [("fall", 2.29e-9, 86e-12), ("rise", 3.49e-9, 86e-12),
               ("fall", 4.76e-9, 86e-12), ("rise", 0.95e-9, 86e-12)],
    "spine": [("fall", 1.02e-9, 108e-12), ("rise", 2.36e-9, 108e-12),
              ("fall", 3.56e-9, 108e-12), ("rise", 4.83e-9, 108e-12)],
}


def periodic_wave(time, transitions, cycles):
    """Linear transitions between the rails at the given phases of every cycle."""
    events = sorted((1e-9 + k * PERIOD + phase, edge, width)
                    for k in range(-1, cycles + 1) for edge, phase, width in transitions)
    level = 0.0 if events[0][1] == "rise" else VDD
    wave = np.full_like(time, level)
    for at, edge, width in events:
        ramp = np.clip((time - (at - width / 2)) / width, 0, 1)
        wave = np.where(time >= at - width / 2,
                        ramp * VDD if edge == "rise" else (1 - ramp) * VDD, wave)
    return wave


def synthetic_run(bench, phases=PHASES):
    cycles = bench.WARM_CYCLES + len(bench.kick_cycles()) + bench.CONTROL_TAIL_CYCLES + 2
    time = np.arange(0, 1e-9 + cycles * PERIOD, 2e-12)
    run = {name: periodic_wave(time, transitions, cycles) for name, transitions in phases.items()}

    # the first wave reaches tap 8 a period after it leaves tap 0
    run["tap8"] = np.where(time < 1e-9 + PERIOD + 1e-9, 0.0, run["tap8"])
    return run | {"time": time}


NODES = {"ramp2": "xline.xs2_ramp", "ramp3": "xline.xs3_ramp", "square2": "xline.square2",
         "duty_ramp": "xduty.ramp", "stage3": "xout.stage3"}


def test_kick_cycles_hold_every_kick_once():
    bench = load_bench()
    cycles = bench.kick_cycles()
    counts = {source: sum(kick[0] == source for cycle in cycles for kick in cycle)
              for source in bench.KICKS}
    assert counts == {source: value[3] for source, value in bench.KICKS.items()}
    assert 20 <= sum(counts.values()) + 1 <= 50
    line = sum(bench.KICKS[source][3] for source in bench.LINE_SOURCES)
    assert all(len(cycle) == 1 for cycle in cycles[:line])
    assert cycles[line] == []
    kinds = [["fall" if kick[0] in bench.FALL_SOURCES else "rise" for kick in cycle]
             for cycle in cycles[line + 1:]]
    assert kinds == [["fall", "rise"]] * 7 + [["rise"]]


def test_kick_schedule_places_kicks_on_the_transition():
    bench = load_bench()
    run = synthetic_run(bench)
    kicks, plan = bench.kick_schedule(run, NODES, VDD)
    assert len(kicks) == len(plan) == sum(value[3] for value in bench.KICKS.values()) + 1

    # first kick: two transition times (mid less the 90% crossing) before stage 2's fall
    start = 1e-9 + bench.WARM_CYCLES * PERIOD
    slope = 0.4 * 540e-12
    assert plan[0]["source"] == "line_nmos"
    assert plan[0]["slope"] == pytest.approx(slope, rel=1e-3)
    assert kicks[0][0] == "xline.xs2_ramp"
    assert kicks[0][1] == pytest.approx(start + 2.19e-9 - 2 * slope, abs=2e-12)
    assert plan[0]["read"] == pytest.approx(start + PERIOD + 1.55e-9, abs=1e-12)

    # the monostable kick is read on the falling spine edge, the output kick on the rising one
    fall = next(item for item in plan if item["source"] == "duty_ramp")
    rise = next(item for item in plan if item["source"] == "outbuf")
    assert fall["target"] == "fall" and rise["target"] == "rise"
    assert fall["read"] < rise["time"] < rise["read"]
    assert plan[-1]["source"] == "control"
    assert plan[-1]["time"] > max(item.get("read", 0) for item in plan)


def test_output_kick_waits_for_the_monostable_edge():
    bench = load_bench()
    phases = dict(PHASES)

    # with the ramp late in the cycle, as at fast, the output kick moves to the second rise
    phases["duty_ramp"] = [("fall", 2.33e-9, 1.0e-9), ("rise", 3.2e-9, 100e-12),
                           ("fall", 4.83e-9, 1.0e-9), ("rise", 0.7e-9, 100e-12)]
    phases["spine"] = [("fall", 2.82e-9, 108e-12), ("rise", 1.92e-9, 108e-12),
                       ("fall", 0.31e-9, 108e-12), ("rise", 4.41e-9, 108e-12)]
    phases["stage3"] = [("fall", 1.87e-9, 65e-12), ("rise", 3.0e-9, 65e-12),
                        ("fall", 4.35e-9, 65e-12), ("rise", 0.5e-9, 65e-12)]
    _, plan = bench.kick_schedule(synthetic_run(bench, phases), NODES, VDD)
    fall = next(item for item in plan if item["source"] == "duty_ramp")
    rise = next(item for item in plan if item["source"] == "outbuf")
    start = fall["time"] - (fall["time"] - 1e-9) % PERIOD
    assert fall["read"] == pytest.approx(start + 2.82e-9, abs=1e-12)
    assert rise["read"] == pytest.approx(start + 4.41e-9, abs=1e-12)


def test_kick_schedule_fails_when_a_kick_lands_before_an_edge_is_read():
    bench = load_bench()
    phases = dict(PHASES)

    # a wave this late at tap 8 is read after the next wave's stage 2 is kicked
    phases["tap8"] = [("rise", 2.5e-9, 60e-12), ("fall", 5.0e-9, 60e-12)]
    with pytest.raises(bench.FitError):
        bench.kick_schedule(synthetic_run(bench, phases), NODES, VDD)


def test_kick_schedule_fails_on_a_still_node():
    bench = load_bench()
    run = synthetic_run(bench)
    run["stage3"] = np.zeros_like(run["time"])
    with pytest.raises(bench.FitError):
        bench.kick_schedule(run, NODES, VDD)


@pytest.mark.parametrize("late", [70e-12, -70e-12])
def test_lock_error_sign(late):
    bench = load_bench()
    phases = dict(PHASES)
    phases["tap8"] = [("rise", 1.48e-9 + late, 60e-12), ("fall", 3.98e-9 + late, 60e-12)]
    run = synthetic_run(bench, phases)
    assert bench.lock_error(run, VDD) == pytest.approx(late, abs=0.5e-12)

    # a restarted run sees tap 8 toggle before the first launch of its own
    restarted = synthetic_run(bench, phases)
    restarted["tap8"] = periodic_wave(restarted["time"], phases["tap8"], 60)
    assert bench.lock_error(restarted, VDD) == pytest.approx(late, abs=0.5e-12)


def test_lock_error_fails_off_lock():
    bench = load_bench()
    phases = dict(PHASES)
    phases["tap8"] = [("rise", 1.48e-9 + 200e-12, 60e-12), ("fall", 3.98e-9 + 200e-12, 60e-12)]
    with pytest.raises(bench.FitError):
        bench.lock_error(synthetic_run(bench, phases), VDD)


def test_corner_levels_pick_the_corner():
    bench = load_bench()
    assert bench.corner_levels("tt=0.338,slow=0.432", "slow") == pytest.approx(0.432)
    assert bench.corner_levels("slow=0.432,tt=0.338", "tt") == pytest.approx(0.338)


@pytest.mark.parametrize("argument", ["slow=0.432", "tt=0.3x8", "tt=", "tt=1.5", "0.338"])
def test_corner_levels_refuse_a_missing_or_garbled_level(argument):
    bench = load_bench()
    with pytest.raises(SystemExit):
        bench.corner_levels(argument, "tt")


def test_final_state_reads_every_node_at_the_end(cases):
    state = noise.final_state(cases / "noise_state.ngraw", 2e-9)
    assert state == pytest.approx({"in": 1.2, "xhalf.inner": 0.96, "middle": 0.72, "out": 0.48},
                                  abs=1e-9)


@pytest.mark.parametrize("name, end", [("noise_state_truncated.ngraw", 2e-9),
                                       ("noise_state_missing.ngraw", 2e-9),
                                       ("noise_state.ngraw", 2.5e-9),
                                       ("noise_flat.txt", 2e-9)])
def test_final_state_fails_on_a_bad_or_early_file(request, name, end):
    # the waveform cases are generated, the text ones committed
    folder = request.getfixturevalue("cases") if name.endswith(".ngraw") else CASES
    with pytest.raises(noise.NoiseError):
        noise.final_state(folder / name, end)
