import runpy
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toucan.edges import MeasurementError
from toucan.loop import TraceEntry

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 240e6
VDD = 1.71


def load_bench():
    return SimpleNamespace(**runpy.run_path(str(ROOT / "benches" / "startup.py")))


def trace(*entries):
    return [TraceEntry(time * 1e-9, state, band, restarts) for time, state, band, restarts in entries]


def run(stop=2.2e-6, locked_at=1.1e-6, preset=(315e-9, 381.67e-9)):
    """Control rising linearly from 0 at 315 ns at 10 mV/ns against a level of 0.97 V, preset
    high over the given interval, and locked rising at locked_at."""
    t = np.arange(0, stop, 0.1e-9)
    control = np.clip((t - 315e-9) * 1e7, 0, None)
    level = np.full_like(t, 0.97)
    pump_preset = np.where((t >= preset[0]) & (t < preset[1]), VDD, 0.0)
    locked = np.where(t >= locked_at, VDD, 0.0)
    return t, control, level, pump_preset, locked


LOCKING = trace((0, "STATE_RESET", 0, 0), (285, "STATE_PRESET", 0, 0), (352, "STATE_TRACK", 0, 0),
                (700, "STATE_CHECK", 0, 0), (1050, "STATE_LOCKED", 0, 0))


def test_known_lock_and_preset_error():
    bench = load_bench()
    figures = bench.startup_figures(LOCKING, *run(), VDD)

    # the preset ends at 381.67 ns, where control is 0.6667 V
    assert figures["first_preset_error_mv"] == pytest.approx(666.7 - 970.0, abs=1.0)
    assert figures["first_preset_end_ns"] == pytest.approx(381.67, abs=0.1)
    assert figures["lock_ns"] == pytest.approx(1050 - 60, abs=1e-6)
    assert figures["locked"] == 1 and figures["band"] == 0
    assert figures["failed_searches"] == 0 and figures["restarts"] == 0


def test_relock_is_timed_from_the_last_entry_into_locked():
    bench = load_bench()
    relocked = LOCKING + trace((1200, "STATE_TRACK", 1, 1), (1500, "STATE_CHECK", 1, 1),
                               (1600, "STATE_LOCKED", 1, 1))
    figures = bench.startup_figures(relocked, *run(), VDD)

    assert figures["lock_ns"] == pytest.approx(1600 - 60, abs=1e-6)
    assert figures["band"] == 1 and figures["restarts"] == 1


def test_failed_search_is_counted_and_not_locked():
    bench = load_bench()
    failing = trace((0, "STATE_RESET", 0, 0), (285, "STATE_PRESET", 0, 0),
                    (352, "STATE_TRACK", 0, 0), (633, "STATE_FAILED", 0, 0))
    figures = bench.startup_figures(failing, *run(locked_at=3e-6), VDD)

    assert figures["failed_searches"] == 1
    assert figures["locked"] == 0 and "lock_ns" not in figures


def test_locked_state_with_the_pin_low_is_not_locked():
    bench = load_bench()
    figures = bench.startup_figures(LOCKING, *run(locked_at=3e-6), VDD)
    assert figures["locked"] == 0 and "lock_ns" not in figures


def test_later_preset_pulses_are_not_read():
    bench = load_bench()
    t, control, level, pump_preset, locked = run()
    pump_preset[(t >= 800e-9) & (t < 866.67e-9)] = VDD
    figures = bench.startup_figures(LOCKING, t, control, level, pump_preset, locked, VDD)
    assert figures["first_preset_end_ns"] == pytest.approx(381.67, abs=0.1)


def test_runs_without_a_whole_preset_are_refused():
    bench = load_bench()
    with pytest.raises(MeasurementError, match="never rises"):
        bench.startup_figures(LOCKING, *run(preset=(3e-6, 3e-6)), VDD)
    with pytest.raises(MeasurementError, match="inside the first preset"):
        bench.startup_figures(LOCKING, *run(stop=350e-9), VDD)


def test_deck_ramps_the_supply_and_releases_reset_after_the_reference_starts(tmp_path):
    bench = load_bench()
    deck = bench.deck_text("header.spice", "netlist.spice", tmp_path / "logic.vvp", PERIOD, VDD)
    lines = deck.splitlines()

    assert f"vdd vdd 0 pwl(0 0 {bench.SUPPLY_RAMP:.6e} {VDD})" in lines
    assert bench.SUPPLY_RAMP < bench.REFERENCE_START < bench.RELEASE
    first = lines.index("vref ref_source 0 pwl(") + 1
    points = []
    for line in lines[first:]:
        if not line.startswith("+ "):
            break
        points += [float(value) for value in line[2:].split() if value != ")"]
    times = points[0::2]
    assert times[1] == pytest.approx(bench.REFERENCE_START)
    assert times[5] - times[1] == pytest.approx(PERIOD)
