import re
from pathlib import Path

import numpy as np
import pytest

from toucan import pumptransfer as transfer
from toucan.edges import MeasurementError
from toucan.post import pumptransfer as post
from toucan.waveform import WaveformError

DECK = Path(__file__).parents[1] / "benches" / "pumptransfer.sp"
CAPACITANCE = 4e-12
LEVEL = 1.02
BUFFER = 60e-12
STEP = 10e-12


def waveforms(charge, capacitance=CAPACITANCE, cycles=None, swap=False, drift=0.0):
    """Taps and control of a run whose pump delivers charge(error, previous error) in fC a
    cycle, with the errors in ps, and the schedule's calibration charges on top."""
    cycles = transfer.schedule() if cycles is None else cycles
    stop = transfer.stop_time(cycles) + transfer.PERIOD
    time = np.arange(0.0, stop, STEP)

    errors = [0.0] * transfer.PRESET_EDGES + [cycle.error for cycle in cycles]
    starts = [transfer.FIRST_EDGE + BUFFER + index * transfer.PERIOD
              for index in range(len(errors) + 1)]

    def clock(shifts):
        points, values = [0.0], [0.0]
        for start, shift in zip(starts, shifts):
            rise = start + shift
            for at, value in ((rise - 25e-12, 0.0), (rise + 25e-12, 1.8),
                              (rise + transfer.PERIOD / 2 - 25e-12, 1.8),
                              (rise + transfer.PERIOD / 2 + 25e-12, 0.0)):
                points.append(at)
                values.append(value)
        return np.interp(time, points, values)

    tap0 = clock([0.0] * len(errors))
    tap8 = clock(errors)
    if swap:
        tap0, tap8 = tap8, tap0

    points, values, level = [0.0], [LEVEL], LEVEL
    previous = 0.0
    for index, cycle in enumerate(cycles):
        edge = transfer.edge_time(index) + BUFFER
        delivered = charge(cycle.error * 1e12, previous * 1e12) * 1e-15 + cycle.injection
        previous = cycle.error
        level += delivered / capacitance + drift
        points += [edge, edge + 300e-12]
        values += [values[-1], level]
    control = np.interp(time, points, values)
    return time, tap0, tap8, control


def linear(error, previous):
    return 0.04 * error - 0.2 + 0.005 * previous


def measured(charge, **options):
    return transfer.transfer(*waveforms(charge, **options), LEVEL)


# known answers

def test_linear_transfer_known_answer():
    figures, sweep, after = measured(linear)

    assert figures["capacitance_pf"] == pytest.approx(4.0, rel=1e-3)
    assert figures["slope_centre_fc_per_ps"] == pytest.approx(0.045, rel=0.01)
    assert figures["slope_plus50_fc_per_ps"] == pytest.approx(0.045, rel=0.01)
    assert figures["slope_minus50_fc_per_ps"] == pytest.approx(0.045, rel=0.01)
    assert figures["charge_zero_fc"] == pytest.approx(-0.2, abs=0.005)
    assert figures["offset_ps"] == pytest.approx(0.2 / 0.045, rel=0.02)
    assert figures["zero_step_fc"] == pytest.approx(0.0, abs=0.005)
    assert figures["previous_mean_fc"] == pytest.approx(0.2, abs=0.005)
    assert figures["repeat_spread_fc"] == pytest.approx(0.0, abs=0.005)
    assert len(sweep) == len(transfer.SWEEP_PS)
    assert len(after) == len(transfer.AFTER_PS) * len(transfer.PRIOR_PS)


def test_capacitance_follows_the_node():
    figures, _, _ = measured(linear, capacitance=8e-12)
    assert figures["capacitance_pf"] == pytest.approx(8.0, rel=1e-3)
    assert figures["slope_centre_fc_per_ps"] == pytest.approx(0.045, rel=0.01)


def test_falling_transfer_gives_negative_slope():
    figures, _, _ = measured(lambda error, previous: -0.04 * error)
    assert figures["slope_centre_fc_per_ps"] == pytest.approx(-0.04, rel=0.01)


def test_step_at_zero_known_answer():
    figures, _, _ = measured(lambda error, previous: 0.04 * error + (0.5 if error > 0 else -0.5))
    assert figures["zero_step_fc"] == pytest.approx(1.0, abs=0.01)
    assert figures["slope_plus50_fc_per_ps"] == pytest.approx(0.04, rel=0.01)


def test_dead_zone_found_on_either_side():
    for side in (1, -1):
        def charge(error, previous):
            # flat from 2.5 to 5 ps on one side
            if 2.5 < side * error <= 5:
                return 0.04 * side * 2.5
            return 0.04 * error

        figures, _, _ = measured(charge)
        assert figures["slope_centre_least_fc_per_ps"] == pytest.approx(0.0, abs=0.002)


def test_largest_previous_difference_keeps_its_sign():
    def late_worst(error, previous):
        return 0.04 * error + (0.3 if previous > 15 and error > 7 else 0.0) - (0.1 if previous < -15 else 0.0)

    def early_worst(error, previous):
        return 0.04 * error - (0.3 if previous > 15 and error < -7 else 0.0) + (0.1 if previous < -15 else 0.0)

    figures, _, _ = measured(late_worst)
    assert figures["previous_largest_fc"] == pytest.approx(0.4, abs=0.005)
    figures, _, _ = measured(early_worst)
    assert figures["previous_largest_fc"] == pytest.approx(-0.4, abs=0.005)


def test_control_drift_keeps_its_sign():
    figures, _, _ = measured(lambda error, previous: 0.04 * error + 0.5)
    assert figures["control_drift_mv"] > 0
    figures, _, _ = measured(lambda error, previous: 0.04 * error - 0.5)
    assert figures["control_drift_mv"] < 0


# refused runs

def test_swapped_taps_refused():
    with pytest.raises(MeasurementError, match="the schedule has"):
        measured(linear, swap=True)


def test_reversed_calibration_refused():
    with pytest.raises(MeasurementError, match="opposite calibration charges"):
        measured(linear, capacitance=-4e-12)


def test_runaway_control_refused():
    with pytest.raises(MeasurementError, match="left its preset"):
        measured(linear, drift=1e-3)


def test_short_run_refused():
    time, tap0, tap8, control = waveforms(linear)
    keep = time < 300e-9
    with pytest.raises(MeasurementError, match="the run ends"):
        transfer.transfer(time[keep], tap0[keep], tap8[keep], control[keep], LEVEL)


def test_flat_tap_refused():
    time, tap0, tap8, control = waveforms(linear)
    with pytest.raises(MeasurementError, match="tap 0 swings"):
        transfer.transfer(time, np.zeros_like(tap0), tap8, control, LEVEL)


def test_missing_edge_refused():
    time, tap0, tap8, control = waveforms(linear)
    lost = (time > transfer.edge_time(20) - 1e-9) & (time < transfer.edge_time(20) + 3e-9)
    tap0 = np.where(lost, 0.0, tap0)
    with pytest.raises(MeasurementError, match="0 tap 0 edges"):
        transfer.transfer(time, tap0, tap8, control, LEVEL)


def test_missing_run_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        post.main(tmp_path)


def test_run_without_the_traces_refused(tmp_path, edited_raw):
    path = edited_raw(lambda header, data: (header, data), name="pumptransfer.raw")
    with pytest.raises(WaveformError, match="no trace"):
        post.main(path.parent)


def test_garbled_run_refused(tmp_path):
    (tmp_path / "pumptransfer.raw").write_bytes(b"Title: garbled\nBinary:\n\x00\x01")
    with pytest.raises(WaveformError):
        post.main(tmp_path)


# the deck

def test_deck_holds_the_schedule():
    text = DECK.read_text()
    block = text.split(transfer.BEGIN_MARK)[1].split(transfer.END_MARK)[0]
    assert block == transfer.deck_sources()


def test_deck_runs_to_the_end_of_the_schedule():
    stop = re.search(r"^tran \S+ (\S+)n", DECK.read_text(), re.MULTILINE)
    assert stop is not None
    assert float(stop.group(1)) * 1e-9 == pytest.approx(transfer.stop_time(transfer.schedule()))
