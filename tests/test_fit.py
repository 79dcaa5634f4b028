import math

import numpy as np
import pytest

from toucan import fit

OVERDRIVES = np.array(fit.LINE_OVERDRIVES)
KNOWN = {"vt": 0.08, "alpha": 1.7, 0: (2.5, 0.13), 1: (3.3, 0.26), 2: (3.7, 0.33)}


def known_points(vt=KNOWN["vt"], alpha=KNOWN["alpha"]):
    return {band: (OVERDRIVES, fit.line_model(OVERDRIVES, vt, alpha, *KNOWN[band]))
            for band in fit.BANDS}


# line fit

def test_line_fit_recovers_known_curve():
    vt, alpha, bands, worst = fit.fit_line(known_points())

    assert vt == pytest.approx(0.08, abs=0.005)
    assert alpha == pytest.approx(1.7, abs=0.02)
    for band in fit.BANDS:
        assert bands[band][0] == pytest.approx(KNOWN[band][0], rel=0.01)
        assert bands[band][1] == pytest.approx(KNOWN[band][1], rel=0.03)
    assert worst < 1e-3


def test_line_fit_keeps_the_band_order():
    points = known_points()
    points[0], points[2] = points[2], points[0]

    _, _, bands, _ = fit.fit_line(points)

    assert bands[0][0] == pytest.approx(3.7, rel=0.01)
    assert bands[2][0] == pytest.approx(2.5, rel=0.01)


def test_line_fit_refuses_a_delay_rising_with_control():
    points = known_points()
    points[1] = (OVERDRIVES, points[1][1][::-1])

    with pytest.raises(fit.FitError, match="band 1"):
        fit.fit_line(points)


@pytest.mark.parametrize("garble", [
    lambda d: d[:2],
    lambda d: np.where(np.arange(d.size) == 3, np.nan, d),
    lambda d: -d,
])
def test_line_fit_refuses_garbled_delays(garble):
    points = known_points()
    overdrives, delays = points[2]
    garbled = garble(delays)
    points[2] = (overdrives[:garbled.size], garbled)

    with pytest.raises(fit.FitError):
        fit.fit_line(points)


def test_line_fit_refuses_no_points():
    with pytest.raises(fit.FitError):
        fit.fit_line({})


# pump current

def test_current_fit_known_slope_and_zero():
    controls = np.linspace(0.5, 1.5, 41)
    currents = (controls - 0.53) / 16e3
    currents[controls > 1.3] *= 3

    slope, zero = fit.fit_current(controls, currents, 0.78, 1.23)

    assert 1 / slope == pytest.approx(16e3, rel=1e-6)
    assert zero == pytest.approx(0.53, abs=1e-6)


def test_current_fit_refuses_a_current_of_the_wrong_sign():
    controls = np.linspace(0.5, 1.5, 41)

    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_current(controls, -(controls - 0.53) / 16e3, 0.78, 1.23)


def test_current_fit_refuses_too_few_points_in_the_window():
    with pytest.raises(fit.FitError, match="fewer than 3"):
        fit.fit_current([0.5, 0.9, 1.4], [1e-6, 2e-5, 5e-5], 0.78, 1.23)


# simulation output

def test_figures_from_known_text():
    text = "noise\nline_0_240 = 7.83132E-09\nreset_overlap = 1.8e-10\n"

    values = fit.figures_from(text, ["line_0_240", "reset_overlap"])

    assert values == {"line_0_240": 7.83132e-9, "reset_overlap": 1.8e-10}


@pytest.mark.parametrize("text, message", [
    ("line_0_240 = 7e-9\n", "missing"),
    ("line_0_240 = 7e-9\nreset_overlap = failed\n", "not a number"),
    ("line_0_240 = nan\nreset_overlap = 1e-10\n", "not finite"),
    ("", "missing"),
])
def test_figures_from_refuses_missing_or_failed_values(text, message):
    with pytest.raises(fit.FitError, match=message):
        fit.figures_from(text, ["line_0_240", "reset_overlap"])


def test_sweep_file_must_hold_enough_rows(tmp_path):
    path = tmp_path / "sweep.up"
    path.write_text(" 0.3 0.3 1e-12\n 0.4 0.4 2e-12\n")

    with pytest.raises(fit.FitError, match="at least 5"):
        fit.read_sweep(path)
    with pytest.raises(fit.FitError):
        fit.read_sweep(tmp_path / "absent.up")


def test_ports_by_name_with_continuation():
    netlist = ".subckt delayline vdd vss enable gate in control\n+ band1 band2 tap0\nx1 a b c\n.ends\n"

    ports = fit.subckt_ports(netlist, "delayline")
    line = fit.instance("line", "delayline", ports,
                        {p: f"n_{p}" for p in reversed(ports)})

    assert ports == ["vdd", "vss", "enable", "gate", "in", "control", "band1", "band2", "tap0"]
    assert line.split()[1:4] == ["n_vdd", "n_vss", "n_enable"]
    with pytest.raises(fit.FitError, match="no connection for port tap0"):
        fit.instance("line", "delayline", ports, {p: p for p in ports[:-1]})
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.subckt_ports(netlist, "window")


# parameters and the loop

def test_include_text_writes_one_macro_a_block():
    text = fit.include_text({"pump": {"resistance": 16e3, "capacitance": 4e-12},
                             "fit": {"line_worst_error": 0.01}})

    assert text == "`define PUMP_FIT .resistance(16000), .capacitance(4e-12)\n"
    with pytest.raises(fit.FitError, match="not finite"):
        fit.include_text({"pump": {"resistance": math.inf}})


def test_loop_gain_known_answer():
    parameters = {
        "delayline": {"replica_v": 0.5, "threshold_overdrive": 0.0, "alpha": 2.0,
                      "band0_fixed_ns": 1.0, "band0_scale_ns": 0.64},
        "pump": {"replica_v": 0.5, "resistance": 16e3, "capacitance": 4e-12,
                 "up_gain": 1.0, "down_gain": 1.0},
        "window": {"replica_v": 0.5},
    }

    # 5 ns locks at 0.4 V of overdrive, Kdl = 2 * 0.64 / 0.4^3 = 20 ns/V, Icp = 25 uA
    gain, overdrive = fit.loop_gain(parameters, 0, 200e6)

    assert overdrive == pytest.approx(0.4, abs=1e-9)
    assert gain == pytest.approx(25e-6 * 20e-9 / 4e-12, rel=1e-9)

    # a boost of e after a 0.2 ns overlap of 0.2 ns time constant doubles the charge, and 4 pF
    # of lagging charge halves the voltage
    parameters["pump"].update({"turn_on_boost": math.e, "turn_on_ns": 0.2,
                               "slow_capacitance": 4e-12})
    parameters["pfd"] = {"reset_delay_ns": 0.2}
    gain, _ = fit.loop_gain(parameters, 0, 200e6)

    assert gain == pytest.approx(25e-6 * 20e-9 / 4e-12, rel=1e-9)
    parameters["pump"]["slow_capacitance"] = 0.0
    assert fit.loop_gain(parameters, 0, 200e6)[0] == pytest.approx(2 * 25e-6 * 20e-9 / 4e-12)


def test_bandwidths_skip_bands_that_lock_off_the_window():
    rows = fit.bandwidths(None, [200e6])
    bands = [row[1] for row in rows]

    assert bands == sorted(set(bands))
    for fref, band, overdrive, gain, bandwidth in rows:
        assert 0.255 < overdrive < 0.695
        assert bandwidth == pytest.approx(gain * fref / (2 * math.pi))


def test_starved_share_known_answer():
    parameters = {"delayline": {"band0_fixed_ns": 1.5, "band1_fixed_ns": 4.0}}

    # 5 ns at 200 MHz: band 0 leaves 3.5 of it to control, band 1 only 1
    assert fit.starved_share(parameters, 0, 200e6) == pytest.approx(0.7, abs=1e-12)
    assert fit.starved_share(parameters, 1, 200e6) == pytest.approx(0.2, abs=1e-12)
    # a shorter period leaves less of it starved, never more
    assert fit.starved_share(parameters, 0, 250e6) == pytest.approx(1 - 1.5 / 4.0, abs=1e-12)
    parameters["delayline"]["band0_fixed_ns"] = -0.1
    with pytest.raises(fit.FitError):
        fit.starved_share(parameters, 0, 200e6)


def test_harmonic_plan_presets_beyond_two_periods():
    band, offset = fit.harmonic_plan(None, 200e6)
    line = fit.effective(None, "delayline")
    window = fit.effective(None, "window")
    overdrive = window["preset_overdrive"] + offset

    delay = fit.line_model(overdrive, line["threshold_overdrive"], line["alpha"],
                           line[f"band{band}_fixed_ns"], line[f"band{band}_scale_ns"])

    assert band in (1, 2)
    assert delay == pytest.approx(2.3 * 5.0, rel=1e-6)


# window, divider and reference-loss detector

def ramp_window(low=0.25, high=0.7, hysteresis=0.01, replica=0.5, vdd=1.8):
    time = np.linspace(0, 2e-6, 20001)
    overdrive = 0.1 + 0.8 * (1 - np.abs(time / 1e-6 - 1))
    rising = time < 1e-6
    below = np.where(rising, overdrive < low + hysteresis, overdrive < low) * vdd
    above = np.where(rising, overdrive > high, overdrive > high - hysteresis) * vdd
    return time, replica + overdrive, below.astype(float), above.astype(float)


def test_window_levels_known_thresholds():
    time, control, below, above = ramp_window()

    levels = fit.window_levels(time, control, below, above, 1.8, 0.5)

    assert levels["low_overdrive"] == pytest.approx(0.25, abs=1e-3)
    assert levels["high_overdrive"] == pytest.approx(0.7, abs=1e-3)
    assert levels["hysteresis"] == pytest.approx(0.01, abs=1e-3)


def test_window_levels_leave_out_edges_before_the_ramp():
    time, control, below, above = ramp_window()
    hold = np.linspace(-0.5e-6, 0, 5001)[:-1]
    settling = np.where((hold > -0.4e-6) & (hold < -0.39e-6), 1.8, 0.0)
    time = np.concatenate([hold, time])
    control = np.concatenate([np.full_like(hold, control[0]), control])
    below = np.concatenate([np.full_like(hold, below[0]), below])
    above = np.concatenate([settling, above])

    levels = fit.window_levels(time, control, below, above, 1.8, 0.5)
    assert levels["high_overdrive"] == pytest.approx(0.7, abs=1e-3)

    chattering = above.copy()
    chattering[(time > 0.2e-6) & (time < 0.21e-6)] = 1.8
    with pytest.raises(fit.FitError, match="2 rise edges of above"):
        fit.window_levels(time, control, below, chattering, 1.8, 0.5)
    with pytest.raises(fit.FitError, match="never ramps"):
        fit.window_levels(time, np.full_like(control, 0.6), below, above, 1.8, 0.5)


def test_window_levels_refuse_swapped_or_missing_flags():
    time, control, below, above = ramp_window()

    with pytest.raises(fit.FitError):
        fit.window_levels(time, control, above, below, 1.8, 0.5)
    with pytest.raises(fit.FitError, match="0 rise edges of above"):
        fit.window_levels(time, control, below, np.zeros_like(above), 1.8, 0.5)


def preset_wave(start, level, tau, rises=1, stop=fit.PRESET_STOP, step=0.1e-9):
    """Preset rising at PRESET_AT (or rises times, 10 ns apart), control moving exponentially
    from start to level with time constant tau once it has."""
    time = np.arange(0, stop, step)
    preset = np.zeros_like(time)
    for k in range(rises):
        preset[(time >= fit.PRESET_AT + 20e-9 * k) & (time < fit.PRESET_AT + 20e-9 * k + 10e-9)] = 1.8
    preset[time >= fit.PRESET_AT + 20e-9 * (rises - 1)] = 1.8
    moving = np.clip(time - fit.PRESET_AT, 0, None)
    control = level + (start - level) * np.exp(-moving / tau)
    return time, preset, control


def test_preset_time_constant_known_answer():
    time, preset, control = preset_wave(0.0, 0.97, 9e-9)
    assert fit.preset_time_constant(time, preset, control, 1.8) == pytest.approx(9e-9, rel=0.02)

    time, preset, control = preset_wave(1.7, 1.0, 4e-9)
    assert fit.preset_time_constant(time, preset, control, 1.8) == pytest.approx(4e-9, rel=0.04)


def test_preset_time_constant_reads_the_share_of_the_step():
    # a ramp reaching the level 60 ns after the preset is within 1% of the step 0.6 ns earlier
    time, preset, _ = preset_wave(0.0, 1.0, 1e-9)
    control = np.clip((time - fit.PRESET_AT) / 60e-9, 0, 1)

    expected = 0.99 * 60e-9 / math.log(100)
    assert fit.preset_time_constant(time, preset, control, 1.8) == pytest.approx(expected, rel=0.01)


def test_preset_time_constant_refuses_bad_runs():
    time, preset, control = preset_wave(0.0, 0.97, 9e-9)
    with pytest.raises(fit.FitError, match="rises 0 times"):
        fit.preset_time_constant(time, np.zeros_like(preset), control, 1.8)

    time, preset, control = preset_wave(0.0, 0.97, 9e-9, rises=2)
    with pytest.raises(fit.FitError, match="rises 2 times"):
        fit.preset_time_constant(time, preset, control, 1.8)

    time, preset, control = preset_wave(0.0, 0.97, 60e-9)
    with pytest.raises(fit.FitError, match="has not settled"):
        fit.preset_time_constant(time, preset, control, 1.8)

    time, preset, control = preset_wave(0.97, 0.97, 9e-9)
    with pytest.raises(fit.FitError, match="moves only"):
        fit.preset_time_constant(time, preset, control, 1.8)


def clock_wave(period=5e-9, edges=30, step=10e-12):
    time = np.arange(0, (edges + 12) * period, step)
    phase = (time - 2e-9) % period
    running = (time >= 2e-9) & (time < 2e-9 + edges * period)
    return time, np.where(running & (phase < period / 2), 1.8, 0.0)


def test_divider_delay_known_answer():
    time, clock = clock_wave()
    rises = 2e-9 + 5e-9 * np.arange(30)
    delay = 0.2e-9
    divided = np.zeros_like(time)
    for start in rises[1::4]:
        divided[(time >= start + delay) & (time < start + delay + 10e-9)] = 1.8

    assert fit.divider_delay(time, clock, divided, 1.8) == pytest.approx(delay, abs=15e-12)

    halved = np.zeros_like(time)
    for start in rises[1::2]:
        halved[(time >= start + delay) & (time < start + delay + 5e-9)] = 1.8
    with pytest.raises(fit.FitError, match="not 4"):
        fit.divider_delay(time, clock, halved, 1.8)


def test_trip_time_known_answer():
    time, clock = clock_wave()
    last = 2e-9 + 29 * 5e-9
    lost = np.where(time > last + 31e-9, 1.8, 0.0)

    assert fit.trip_time(time, clock, lost, 1.8) == pytest.approx(31e-9, abs=20e-12)

    with pytest.raises(fit.FitError, match="while the reference ran"):
        fit.trip_time(time, clock, np.where(time > 60e-9, 1.8, 0.0), 1.8)
    with pytest.raises(fit.FitError, match="never rose"):
        fit.trip_time(time, clock, np.zeros_like(time), 1.8)


def test_include_round_trip_and_garbled_include():
    parameters = {"pump": {"resistance": 15745.75, "capacitance": 4.2e-12},
                  "window": {"replica_v": 0.53}}

    assert fit.parameters_from_include(fit.include_text(parameters)) == parameters
    with pytest.raises(fit.FitError, match="not a line"):
        fit.parameters_from_include("`define PUMP_FIT .resistance(1)\nresistance = 2\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.parameters_from_include("`define PUMP_FIT .resistance(abc)\n")
    with pytest.raises(fit.FitError, match="no parameters"):
        fit.parameters_from_include("")


def sampler_sweep(decision=30e-12, unsettled=()):
    period, step = 1 / 240e6, 3e-12
    time = np.arange(0, 30 * period, 1e-12)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    sample = np.zeros_like(time)
    level = 0.0
    for k in range(27):
        rise = 10e-9 + k * period
        clock[(time >= rise) & (time < rise + period / 2)] = 1.8
        toggle = rise - 10e-12 + k * step
        data[time >= toggle] = 1.8 - level
        caught = (1.8 - level) if toggle < rise + decision else level
        if k in unsettled:
            caught = 0.9
        sample[time >= rise + 0.26e-9] = caught
        level = 1.8 - level
    return time, clock, data, sample


def test_aperture_known_decision_point():
    width, delay, decision = fit.aperture(*sampler_sweep(), 1.8)

    assert width == pytest.approx(3e-12, abs=0.2e-12)
    assert decision == pytest.approx(30e-12, abs=2e-12)
    assert delay == pytest.approx(0.26e-9, abs=5e-12)


def test_aperture_widens_over_an_unsettled_sample():
    width, _, _ = fit.aperture(*sampler_sweep(unsettled=(12, 13)), 1.8)

    assert width == pytest.approx(9e-12, abs=0.2e-12)


def test_aperture_refuses_a_sweep_that_misses_the_decision():
    with pytest.raises(fit.FitError, match="does not run"):
        fit.aperture(*sampler_sweep(decision=200e-12), 1.8)


# line and pump dynamics

PERIOD = 5e-9
STEP_AT = 1e-9 + fit.STEP_CYCLES_BEFORE * PERIOD


def square(time, rises, width, vdd=1.8):
    """Pulses whose rising edges cross half the supply exactly at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (rise + width, vdd),
                   (rise + width + 20e-12, 0.0)]
    return np.interp(time, *zip(*points))


def impulses(time, charges):
    """A current whose integral steps by each charge at its time."""
    current = np.zeros_like(time)
    step = time[1] - time[0]
    for at, charge in charges:
        current[int(round(at / step))] += charge / step
    return current


def line_step_case(prompt=0.7, lag=12e-9, change=60e-12, fast=1.8e-12, slow=0.4e-12,
                   leak=-1e-17):
    time = np.arange(0, 1e-9 + 48 * PERIOD, 1e-12)
    launches = 1.7e-9 + PERIOD * np.arange(48)
    first = launches[launches > STEP_AT][0]
    delays = []
    for launch in launches:
        if launch < STEP_AT:
            delays.append(5e-9)
        else:
            delays.append(5e-9 + change * (1 - (1 - prompt) * math.exp(-(launch - first) / lag)))
    arrivals = launches + np.array(delays)
    # the slow charge follows the lag, period by period
    charges = [(STEP_AT + fit.STEP_RAMP / 2, fast * fit.STEP_VOLTS)]
    for k in range(1, fit.STEP_CYCLES_AFTER - 1):
        share = math.exp(-(k - 1) * PERIOD / lag) - math.exp(-k * PERIOD / lag)
        charges.append((STEP_AT + k * PERIOD, slow * fit.STEP_VOLTS * share))
    charges += [(1.2e-9 + k * PERIOD, leak) for k in range(48)]
    return (time, square(time, launches, PERIOD / 2), square(time, arrivals, PERIOD / 2),
            impulses(time, charges))


def test_line_step_known_answer():
    time, tap0, tap8, current = line_step_case()

    result = fit.line_step(time, tap0, tap8, current, 1.8, STEP_AT, PERIOD, fit.STEP_VOLTS)

    assert result["prompt_share"] == pytest.approx(0.7, abs=0.01)
    assert result["lag_ns"] == pytest.approx(12, rel=0.03)
    assert result["slope"] == pytest.approx(60e-12 / fit.STEP_VOLTS, rel=0.01)
    assert result["fast_capacitance"] == pytest.approx(1.8e-12, rel=0.05)
    assert result["slow_capacitance"] == pytest.approx(0.4e-12, rel=0.1)


def test_line_step_ignores_edge_kicks_that_the_step_moves():
    time, tap0, tap8, current = line_step_case()
    # a kick into control and its return a quarter period later, every period, which the
    # slower line moves by 60 ps past the point where a fixed period would be cut
    kicks = []
    for k in range(48):
        shift = 60e-12 if 1e-9 + k * PERIOD > STEP_AT else 0.0
        kicks += [(1e-9 + (k + 0.5) * PERIOD - 20e-12 + shift, 20e-15),
                  (1e-9 + (k + 0.75) * PERIOD + shift, -20e-15)]
    current = current + impulses(time, kicks)

    result = fit.line_step(time, tap0, tap8, current, 1.8, STEP_AT, PERIOD, fit.STEP_VOLTS)

    assert result["fast_capacitance"] == pytest.approx(1.8e-12, rel=0.05)
    assert result["slow_capacitance"] == pytest.approx(0.4e-12, rel=0.1)


def test_line_step_tells_prompt_and_lagging_parts_apart():
    time, tap0, tap8, current = line_step_case(prompt=0.4, lag=6e-9, fast=1.0e-12, slow=1.2e-12)

    result = fit.line_step(time, tap0, tap8, current, 1.8, STEP_AT, PERIOD, fit.STEP_VOLTS)

    assert result["prompt_share"] == pytest.approx(0.4, abs=0.01)
    assert result["lag_ns"] == pytest.approx(6, rel=0.05)
    assert result["fast_capacitance"] < result["slow_capacitance"]


def test_line_step_refuses_a_delay_falling_as_control_falls():
    time, tap0, tap8, current = line_step_case(change=-60e-12)

    with pytest.raises(fit.FitError, match="does not grow"):
        fit.line_step(time, tap0, tap8, current, 1.8, STEP_AT, PERIOD, fit.STEP_VOLTS)


def test_line_step_refuses_a_short_run():
    time, tap0, tap8, current = line_step_case()
    short = time < STEP_AT + 3 * PERIOD

    with pytest.raises(fit.FitError, match="edges"):
        fit.line_step(time[short], tap0[short], tap8[short], current[short], 1.8, STEP_AT,
                      PERIOD, fit.STEP_VOLTS)


def line_history_case(gap_sensitivity=0.08, period_sensitivity=0.03, lag=13e-9):
    period, gap = PERIOD, fit.HISTORY_GAP
    late_from = fit.history_at(period)
    launches = 1.4e-9 + fit.history_rises(period)
    launches = launches[launches > late_from - 20 * period]
    held = 1 - math.exp(-(period + gap) / lag)
    decay = math.exp(-period / lag)
    delays = []
    for launch in launches:
        delay = 4.98e-9
        after = int(round((launch - late_from - gap - 1.4e-9) / period))
        if after == 0:
            share = gap_sensitivity / 8
            stages = ((1 + share) ** 9 - (1 + share)) / share
            delay += stages / 8 * (gap_sensitivity * gap - period_sensitivity * gap * held)
        elif after > 0:
            delay -= period_sensitivity * gap * held * decay ** after
        delays.append(delay)
    time = np.arange(launches[0] - 2e-9, launches[-1] + 2 * period, 1e-12)
    arrivals = launches + np.array(delays)
    return (time, square(time, launches, period / 2), square(time, arrivals, period / 2),
            late_from, lag)


def test_line_history_known_answer():
    time, tap0, tap8, late_from, lag = line_history_case()

    result = fit.line_history(time, tap0, tap8, 1.8, late_from, PERIOD, fit.HISTORY_GAP, lag)

    assert result["gap_sensitivity"] == pytest.approx(0.08, rel=0.02)
    assert result["period_sensitivity"] == pytest.approx(0.03, rel=0.03)


def test_line_history_keeps_the_sign_of_the_lagging_part():
    time, tap0, tap8, late_from, lag = line_history_case(period_sensitivity=-0.02)

    result = fit.line_history(time, tap0, tap8, 1.8, late_from, PERIOD, fit.HISTORY_GAP, lag)

    assert result["period_sensitivity"] == pytest.approx(-0.02, rel=0.03)
    assert result["gap_sensitivity"] == pytest.approx(0.08, rel=0.02)


def test_line_history_refuses_an_implausible_gap_sensitivity():
    time, tap0, tap8, late_from, lag = line_history_case(gap_sensitivity=0.6)

    with pytest.raises(fit.FitError, match="gap sensitivity"):
        fit.line_history(time, tap0, tap8, 1.8, late_from, PERIOD, fit.HISTORY_GAP, lag)


def test_line_history_refuses_a_run_cut_in_its_tail():
    time, tap0, tap8, late_from, lag = line_history_case()
    short = time < late_from + 5 * PERIOD

    with pytest.raises(fit.FitError, match="tail"):
        fit.line_history(time[short], tap0[short], tap8[short], 1.8, late_from, PERIOD,
                         fit.HISTORY_GAP, lag)


def test_history_deck_lengthens_one_low_phase():
    rises = fit.history_rises(PERIOD)
    periods = np.diff(rises)
    regular = fit.HISTORY_SETTLE

    assert periods[regular - 1] == pytest.approx(PERIOD + fit.HISTORY_GAP)
    assert np.delete(periods, regular - 1) == pytest.approx(np.full(periods.size - 1, PERIOD))
    assert rises[regular] == pytest.approx(fit.history_at(PERIOD) + fit.HISTORY_GAP)


def pump_charge_case(current=20e-6, boost=2.0, tau=0.11e-9, overlap=0.18e-9, offset=-0.1e-15):
    reference, _ = fit.charge_edges(PERIOD)
    time = np.arange(0, reference[-1] + PERIOD, 1e-12)
    settled = int(np.searchsorted(reference, fit.CHARGE_SETTLE))
    extra = boost * math.exp(-overlap / tau)
    charges = []
    for k, edge in enumerate(reference):
        index = k - settled
        error = 0.0 if index < 0 else fit.CHARGE_OFFSETS[index // fit.CHARGE_CYCLES]
        size = abs(error) + extra * tau * (1 - math.exp(-abs(error) / tau))
        charges.append((edge + 0.3e-9, math.copysign(current * size, error) + offset))
    return time, impulses(time, charges), reference


def test_pump_charge_known_boost_and_time_constant():
    time, current, reference = pump_charge_case()

    result = fit.pump_charge(time, current, reference, PERIOD, 20e-6, 0.18e-9)

    assert result["turn_on_ns"] == pytest.approx(0.11, rel=0.02)
    assert result["turn_on_boost"] == pytest.approx(2.0, rel=0.03)
    assert result["charge_gain"] == pytest.approx(1 + 2.0 * math.exp(-0.18 / 0.11) * 0.11 / 0.02
                                                  * (1 - math.exp(-0.02 / 0.11)), rel=0.01)


def test_pump_charge_without_boost_is_the_dc_current():
    time, current, reference = pump_charge_case(boost=0.0)

    result = fit.pump_charge(time, current, reference, PERIOD, 20e-6, 0.18e-9)

    assert result["turn_on_boost"] == 0.0
    assert result["charge_gain"] == pytest.approx(1.0, abs=0.01)


def test_pump_charge_refuses_a_reversed_pump_and_a_short_run():
    time, current, reference = pump_charge_case()

    with pytest.raises(fit.FitError, match="does not rise"):
        fit.pump_charge(time, -current, reference, PERIOD, 20e-6, 0.18e-9)
    short = time < reference[-3]
    with pytest.raises(fit.FitError, match="ends before"):
        fit.pump_charge(time[short], current[short], reference, PERIOD, 20e-6, 0.18e-9)


def test_model_steps_run_in_the_band_given(tmp_path):
    assert fit.model_steps(None, str(tmp_path))["band"] == 0
    assert fit.model_steps(None, str(tmp_path), band=1)["band"] == 1


# decks

def _netlist(tmp_path, cells=None):
    """The project's own subcircuits in one file, or only those of cells."""
    texts = []
    for path in sorted((fit.ROOT / "spice").glob("*.spice")):
        if cells is None or path.stem in cells:
            texts.append(path.read_text())
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(texts))
    return str(netlist)


def test_pump_sweep_covers_the_fit_range_on_the_grid():
    first, last = fit.pump_sweep(0.532736)

    # the fit uses 0.7827 to 1.2327 V, grid points 0.8 to 1.225 V
    assert first == pytest.approx(0.775)
    assert last == pytest.approx(1.25)
    for replica in (0.47, 0.55, 0.573):
        first, last = fit.pump_sweep(replica)
        assert first < replica + fit.PUMP_FIT_LOW < first + 2 * fit.PUMP_SWEEP_STEP
        assert last > replica + fit.PUMP_FIT_HIGH > last - 2 * fit.PUMP_SWEEP_STEP
        for level in (first, last):
            steps = (level - fit.PUMP_SWEEP_START) / fit.PUMP_SWEEP_STEP
            assert steps == pytest.approx(round(steps))
    with pytest.raises(fit.FitError, match="replica"):
        fit.pump_sweep(math.nan)


def test_pump_and_pfd_decks_hold_their_own_blocks(tmp_path):
    netlist = _netlist(tmp_path)
    pump = fit.pump_deck("header.spice", netlist, 1.8, 0.532736, tmp_path)
    pfd = fit.pfd_deck("header.spice", netlist, 1.8)

    assert pump.count("dc vcontrol 0.7750 1.2500 0.025") == 2
    assert "xpump " in pump and "xbias " in pump and "xpfd " not in pump
    assert "xpfd " in pfd and "xpump " not in pfd and "xbias " not in pfd
    assert "tran 5p 15n 0 5p" in pfd


def test_line_deck_ends_each_run_once_tap8_has_risen(tmp_path):
    deck = fit.line_deck("header.spice", _netlist(tmp_path), 1.8)
    runs = len(fit.BANDS) * len(fit.LINE_OVERDRIVES)

    assert deck.count("tran 20p") == 2 * runs
    assert "vin in_source 0 pwl(0 0 1.0000e-10 0 2.0000e-10 1.8)" in deck
    assert deck.count("save v(tap0) v(tap8)") == 1
    assert deck.index("ac lin 1") < deck.index("save v(tap0) v(tap8)") < deck.index("tran 20p")
    assert deck.count("stop when v(tap8) > 1.35") == 2 * runs
    assert deck.count("delete all") == 2 * runs
    lines = [line.strip() for line in deck.splitlines()]
    for index, line in enumerate(lines):
        if line.startswith("tran 20p"):
            assert lines[index - 1] == "stop when v(tap8) > 1.35"
            assert lines[index + 1] == "delete all"


def test_cells_decks_keep_the_window_apart(tmp_path):
    decks, cells, vectors = fit.cells_deck("header.spice", _netlist(tmp_path), 1.8, 0.53,
                                           tmp_path)

    assert set(decks) == {"fit_cells.sp", "fit_window.sp", "fit_preset.sp"}
    assert "xwindow " in decks["fit_window.sp"] and "xdivider " not in decks["fit_window.sp"]
    assert "xwindow " in decks["fit_preset.sp"] and "xdivider " not in decks["fit_preset.sp"]
    assert ".ic v(preset_control)=0" in decks["fit_preset.sp"].splitlines()
    assert "xdivider " in decks["fit_cells.sp"] and "xrefloss " in decks["fit_cells.sp"]
    assert "xwindow " not in decks["fit_cells.sp"] and "xbias " not in decks["fit_cells.sp"]
    assert vectors["cells_timing.txt"] == ["time", "v(clock)", "v(divided)", "v(lost)"]

    decks, cells, _ = fit.cells_deck("header.spice",
                                     _netlist(tmp_path, ["bias", "pump", "divider"]), 1.8,
                                     0.53, tmp_path)
    assert set(decks) == {"fit_cells.sp"} and cells == ["divider"]
    assert fit.cells_deck("header.spice", _netlist(tmp_path, ["bias"]), 1.8, 0.53,
                          tmp_path) is None


def test_sampler_deck_steps_at_most_10_ps(tmp_path):
    deck, names = fit.sampler_deck("header.spice", _netlist(tmp_path), 1.8, tmp_path)
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]

    assert len(tran) == 1 and tran[0].split()[-1] == "10p"
    assert names == ["time", "v(sample_clock)", "v(swept)", "v(sample1)"]
    assert fit.sampler_deck("header.spice", _netlist(tmp_path, ["bias"]), 1.8, tmp_path) is None


def test_every_deck_saves_only_what_it_reads(tmp_path):
    netlist = _netlist(tmp_path)
    decks = {
        "pump": fit.pump_deck("header.spice", netlist, 1.8, 0.53, tmp_path),
        "pfd": fit.pfd_deck("header.spice", netlist, 1.8),
        "sampler": fit.sampler_deck("header.spice", netlist, 1.8, tmp_path)[0],
        "step": fit.step_deck("header.spice", netlist, 1.8, 0, 0.34, tmp_path),
        "history": fit.history_deck("header.spice", netlist, 1.8, 0, 0.87, tmp_path),
        "charge": fit.charge_deck("header.spice", netlist, 1.8, 0.87, tmp_path),
    }
    decks.update(fit.cells_deck("header.spice", netlist, 1.8, 0.53, tmp_path)[0])
    expected = {
        "pump": "save v(control) i(vcontrol)",
        "pfd": "save v(reference) v(pfd_up) v(pfd_down)",
        "sampler": "save v(sample_clock) v(swept) v(sample1)",
        "step": "save v(tap0) v(tap8) i(voverdrive)",
        "history": "save v(tap0) v(tap8)",
        "charge": "save i(vcontrol)",
        "fit_cells.sp": "save v(clock) v(divided) v(lost)",
        "fit_window.sp": "save v(control) v(below) v(above) v(preset_control)",
        "fit_preset.sp": "save v(preset) v(preset_control)",
    }
    for name, deck in decks.items():
        lines = deck.splitlines()
        saves = [line for line in lines if line.startswith("save ")]
        assert saves == [expected[name]], name
        first = next(index for index, line in enumerate(lines)
                     if line.startswith(("tran ", "dc ")))
        assert lines.index(saves[0]) < first, name
        for line in lines:
            if line.startswith("wrdata "):
                assert set(line.split()[2:]) <= set(saves[0].split()[1:]), name


def test_charge_deck_enables_the_pfd_one_nanosecond_before_its_first_edge(tmp_path):
    deck = fit.charge_deck("header.spice", _netlist(tmp_path), 1.8, 0.87, tmp_path)
    reference, feedback = fit.charge_edges(1 / fit.DYNAMICS_FREQUENCY)

    assert "vpfd_enable pfd_enable_source 0 pwl(0 0 1.0000e-10 1.8)" in deck
    assert reference[0] == pytest.approx(1e-9)
    # four aligned cycles, then CHARGE_CYCLES at each offset
    settled = int(np.searchsorted(reference, fit.CHARGE_SETTLE))
    assert settled == 4
    assert np.allclose(feedback[:settled], reference[:settled])
    assert feedback[settled] - reference[settled] == pytest.approx(fit.CHARGE_OFFSETS[0])
    assert reference.size == settled + len(fit.CHARGE_OFFSETS) * fit.CHARGE_CYCLES
    assert f"tran 5p {reference[-1] + 5e-9:.5e} 0 5p" in deck


def test_dynamics_point_takes_the_band_the_loop_runs_in():
    band, overdrive = fit.dynamics_point({}, band=2)

    assert band == 2
    assert overdrive == pytest.approx(fit.lock_overdrive(fit.effective({}, "delayline"), 2, 5.0))
    assert fit.dynamics_point({})[0] == 0


def test_dynamics_point_refuses_a_band_locking_outside_the_window():
    narrow = {"window": {"low_overdrive": 0.25, "high_overdrive": 0.5}}

    with pytest.raises(fit.FitError, match="band 2"):
        fit.dynamics_point(narrow, band=2)
