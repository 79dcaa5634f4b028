import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from toucan import edges, ripple

RIPPLE = 20e6
PERIOD = 5e-9


def supply_wave(pp=20e-3, sign=1, spikes=0.0, stop=500e-9):
    # nonuniform steps, finer on the spikes as a simulator takes them
    fine = (np.arange(0, stop, 2.5e-9)[:, None] + np.linspace(0, 50e-12, 11)).ravel()
    t = np.unique(np.concatenate((np.linspace(0, stop, 4001), fine)))
    t = t[t <= stop]
    v = 1.8 + sign * pp / 2 * np.sin(2 * np.pi * RIPPLE * t)
    v -= spikes * (np.mod(t, 2.5e-9) < 50e-12)
    return t, v


def test_tone_gives_the_ripple_past_switching_spikes():
    t, v = supply_wave(spikes=30e-3)
    assert ripple.tone_pp(t, v, RIPPLE, 50e-9, 450e-9) == pytest.approx(20e-3, rel=0.02)
    t, v = supply_wave(pp=40e-3)
    assert ripple.tone_pp(t, v, RIPPLE, 50e-9, 450e-9) == pytest.approx(40e-3, rel=0.01)


def test_tone_phase_follows_the_sign():
    t, v = supply_wave()
    rising = ripple.tone(t, v, RIPPLE, 0, 400e-9)[1]
    t, v = supply_wave(sign=-1)
    falling = ripple.tone(t, v, RIPPLE, 0, 400e-9)[1]
    assert rising == pytest.approx(-falling, abs=1e-5)
    assert rising.imag == pytest.approx(-10e-3, rel=0.01)


@pytest.mark.parametrize("case", ["short", "outside", "nan", "backwards", "empty"])
def test_tone_refuses_bad_input(case):
    t, v = supply_wave()
    start, stop = 50e-9, 450e-9
    if case == "short":
        stop = start + 60e-9
    elif case == "outside":
        stop = 600e-9
    elif case == "nan":
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1]
    else:
        t, v = np.array([]), np.array([])
    with pytest.raises(edges.MeasurementError):
        ripple.tone(t, v, RIPPLE, start, stop)


@pytest.mark.parametrize("measured, passes", [(20.3e-3, True), (19.2e-3, True),
                                              (10e-3, False), (40e-3, False)])
def test_pin_ripple_must_match(measured, passes):
    if passes:
        ripple.check_ripple(measured, 20e-3)
    else:
        with pytest.raises(edges.MeasurementError):
            ripple.check_ripple(measured, 20e-3)


def line_edges(sensitivity, t, v, count=100, delay=PERIOD):
    launches = 10e-9 + PERIOD * np.arange(count)
    supply = np.interp(launches + delay / 2, t, v)
    arrivals = launches + delay * (1 + sensitivity * (supply / 1.8 - 1))
    return launches, arrivals


@pytest.mark.parametrize("sensitivity", [-0.5, -0.25, 0.4])
def test_line_sensitivity_has_its_size_and_sign(sensitivity):
    t, v = supply_wave(stop=600e-9)
    launches, arrivals = line_edges(sensitivity, t, v)
    times, delays = ripple.line_delays(launches, arrivals, PERIOD)
    assert delays == pytest.approx(arrivals - launches, abs=1e-15)
    found = ripple.supply_sensitivity(times, delays, t, v, RIPPLE)
    assert found == pytest.approx(sensitivity, rel=0.03)


def test_line_sensitivity_refuses_too_few_delays():
    t, v = supply_wave()
    launches, arrivals = line_edges(-0.5, t, v, count=12)
    times, delays = ripple.line_delays(launches, arrivals, PERIOD)
    with pytest.raises(edges.MeasurementError):
        ripple.supply_sensitivity(times, delays, t, v, RIPPLE)
    with pytest.raises(edges.MeasurementError):
        ripple.supply_sensitivity(times[:5], delays[:4], t, v, RIPPLE)


def test_lock_check_gives_the_worst_error_in_the_window():
    tap0 = PERIOD * np.arange(1, 101)
    errors = np.full(100, 5e-12)
    errors[10] = 80e-12
    errors[60] = -20e-12
    tap8 = tap0 + errors
    assert ripple.check_locked(tap0, tap8, 200e-9, 450e-9, 50e-12) == pytest.approx(20e-12)
    with pytest.raises(edges.MeasurementError):
        ripple.check_locked(tap0, tap8, 20e-9, 450e-9, 50e-12)


def test_lock_check_refuses_a_missing_tap8_edge():
    tap0 = PERIOD * np.arange(1, 101)
    tap8 = np.delete(tap0 + 5e-12, 70)
    with pytest.raises(edges.MeasurementError):
        ripple.check_locked(tap0, tap8, 200e-9, 450e-9, 50e-12)


def test_clock_edges_are_kept_whole():
    half = PERIOD / 2
    spine = half * np.arange(1, 401) + 10e-12 * (np.arange(400) % 2)
    inside = ripple.clock_edges(spine, 100e-9, 900e-9, half)
    assert inside.size == 320
    with pytest.raises(edges.MeasurementError):
        ripple.clock_edges(np.delete(spine, 200), 100e-9, 900e-9, half)
    with pytest.raises(edges.MeasurementError):
        ripple.clock_edges(np.sort(np.append(spine, 500.3e-9)), 100e-9, 900e-9, half)
    with pytest.raises(edges.MeasurementError):
        ripple.clock_edges(spine[:100], 100e-9, 900e-9, half)


def load_bench():
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("ripple_bench", root / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_source_amplitude_gives_the_pin_its_ripple():
    bench = load_bench()
    deck = bench.loop_deck("header", "netlist", 1.8, 1e-6, bench.PRESETS["tt"])
    amplitude = float(re.search(r"^vsupply supply_source 0 sin\(1.8 (\S+) ", deck, re.M).group(1))
    assert 2 * amplitude * bench.pin_gain(bench.RIPPLE_FREQUENCY) == pytest.approx(20e-3, rel=1e-6)
    # the network passes 20 MHz almost whole and the pin ripple is what the row is about
    assert 0.9 < bench.pin_gain(bench.RIPPLE_FREQUENCY) < 1.1
    assert re.search(r"^xdut vdd 0 ref ", deck, re.M)


def test_ripple_bench_measures_ten_settled_ripple_periods_at_a_fine_step():
    bench = load_bench()
    assert bench.MEASURED_PERIODS >= 10
    assert bench.MEASURE_START - bench.RELEASE >= 6 / bench.RIPPLE_FREQUENCY
    assert bench.MAXIMUM_STEP <= 12.5e-12
    deck = bench.loop_deck("header", "netlist", 1.8, 1e-6, bench.PRESETS["tt"])
    assert re.search(r"^\.tran 10p 1\.000000e-06 0 1\.250e-11$", deck, re.M)


def pwl_levels(deck, name):
    text = re.search(rf"^v{name} {name}_bridge 0 pwl\(([^)]*)\)", deck, re.M).group(1)
    values = [float(value) for value in text.split()]
    return values[0::2], values[1::2]


def test_ripple_deck_starts_from_its_preset_levels():
    bench = load_bench()
    deck = bench.loop_deck("header", "netlist", 1.8, 1e-6, {"v(control)": 0.9, bench.INTEGRATOR: 1.05})
    assert re.search(r"^\.ic v\(control\)=0\.9000 v\(xdut\.xduty\.integrate\)=1\.0500$", deck, re.M)
    assert set(bench.PRESETS["tt"]) >= {"v(control)", bench.INTEGRATOR}
    # a preset switch that closed would pull control or the integrator off its start
    for name in ("pump_preset", "duty_preset"):
        assert max(pwl_levels(deck, name)[1]) == 0
    for name in ("gate", "pump_hold", "pfd_enable", "duty_enable"):
        times, levels = pwl_levels(deck, name)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert levels[0] != levels[-1]
    assert pwl_levels(deck, "pfd_enable")[0][1] < pwl_levels(deck, "pfd_clear")[0][1]
    # the gate opens while the reference is still low
    reference = re.search(r"^vref ref_source 0 pwl\(\n\+ (\S+) (\S+) (\S+) (\S+) (\S+)", deck, re.M)
    assert pwl_levels(deck, "gate")[0][2] < float(reference.group(3))


def test_ripple_bench_refuses_a_missing_environment(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        bench.env("SIGNOFF_NETLIST")


def test_ripple_deck_instance_matches_the_loop_deck():
    root = Path(__file__).resolve().parent.parent

    def instance(name):
        text = (root / "benches" / name).read_text()
        return re.search(r"^xdut (?:.|\n\+)*? toucan$", text, re.M).group(0)

    assert instance("ripple.py") == instance("loop.py")


def drifting_wave(drift, stop=600e-9):
    t = np.unique(np.concatenate((np.linspace(0, stop, 3001), np.linspace(100e-9, 101e-9, 200))))
    return t, 0.9 + drift * t / stop + 5e-3 * np.sin(2 * np.pi * RIPPLE * t)


def test_ripple_period_means_take_out_the_tone_and_keep_the_drift():
    t, v = drifting_wave(6e-3)
    means = ripple.ripple_period_means(t, v, 50e-9, RIPPLE, 10)
    assert means.size == 10
    middles = 50e-9 + (np.arange(10) + 0.5) / RIPPLE
    assert means == pytest.approx(0.9 + 6e-3 * middles / 600e-9, abs=2e-5)
    assert np.ptp(means) == pytest.approx(6e-3 * 9 / RIPPLE / 600e-9, rel=0.01)


def test_ripple_period_means_refuse_a_window_past_the_data():
    t, v = drifting_wave(0)
    with pytest.raises(edges.MeasurementError):
        ripple.ripple_period_means(t, v, 150e-9, RIPPLE, 10)
    with pytest.raises(edges.MeasurementError):
        ripple.ripple_period_means(t, v, 50e-9, RIPPLE, 1)
    v[50] = np.nan
    with pytest.raises(edges.MeasurementError):
        ripple.ripple_period_means(t, v, 50e-9, RIPPLE, 5)


def test_event_period_means_average_each_ripple_period():
    times = 100e-9 + PERIOD * np.arange(100)
    values = np.where(times < 150e-9, 4e-12, 1e-12) + 2e-12 * np.sin(2 * np.pi * RIPPLE * times)
    means = ripple.event_period_means(times, values, 100e-9, RIPPLE, 10)
    assert means[0] == pytest.approx(4e-12, abs=1e-16)
    assert means[1:] == pytest.approx(np.full(9, 1e-12), abs=1e-16)
    with pytest.raises(edges.MeasurementError):
        ripple.event_period_means(times[(times < 300e-9) | (times >= 350e-9)],
                                  values[(times < 300e-9) | (times >= 350e-9)], 100e-9, RIPPLE, 10)
    with pytest.raises(edges.MeasurementError):
        ripple.event_period_means(times, values, 100e-9, RIPPLE, 12)


@pytest.mark.parametrize("means", [[1.0, 1.0, 3.5, 1.5], [3.5, 1.0, 1.5, 1.0]])
def test_settled_check_gives_the_spread_in_either_order(means):
    assert ripple.check_settled("control", means, 3.0) == pytest.approx(2.5)
    with pytest.raises(edges.MeasurementError):
        ripple.check_settled("control", means, 2.0)


def test_settled_check_refuses_no_means():
    with pytest.raises(edges.MeasurementError):
        ripple.check_settled("control", [1.0], 3.0)
    with pytest.raises(edges.MeasurementError):
        ripple.check_settled("control", [1.0, np.nan, 1.0], 3.0)
