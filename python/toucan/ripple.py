import numpy as np

from toucan import edges

# the measured pin ripple must come this close to the ripple asked for
RIPPLE_TOLERANCE = 0.05
# a clock period further than this share from half the reference period is a lost or extra edge
SPINE_PERIOD_TOLERANCE = 0.2
MINIMUM_CYCLES = 2
RESAMPLED_POINTS = 20000


def _least_squares_tone(times, values, frequency):
    omega = 2 * np.pi * frequency
    design = np.column_stack((np.ones_like(times), np.cos(omega * times), np.sin(omega * times)))
    (offset, cosine, sine), *_ = np.linalg.lstsq(design, values, rcond=None)
    # values = offset + real(amplitude * exp(j omega t))
    return float(offset), complex(cosine, -sine)


def _checked(times, values, what):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise edges.MeasurementError(f"{what}: times and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise edges.MeasurementError(f"{what}: times or values are not finite")
    if times.size < 3 or np.any(np.diff(times) <= 0):
        raise edges.MeasurementError(f"{what}: times must be at least 3 and increasing")
    return times, values


def tone(t, v, frequency, start, stop):
    """Offset and complex amplitude of the tone at frequency in a waveform over [start, stop].

    The waveform is resampled on a uniform grid first, so the simulator's fine steps on edges
    carry no extra weight.
    """
    t, v = _checked(t, v, "tone")
    if not t[0] <= start < stop <= t[-1]:
        raise edges.MeasurementError(
            f"tone window {start:.6g} to {stop:.6g} s lies outside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    if (stop - start) * frequency < MINIMUM_CYCLES:
        raise edges.MeasurementError(f"tone window holds fewer than {MINIMUM_CYCLES} cycles")
    grid = np.linspace(start, stop, RESAMPLED_POINTS)
    return _least_squares_tone(grid, np.interp(grid, t, v), frequency)


def tone_pp(t, v, frequency, start, stop):
    return 2 * abs(tone(t, v, frequency, start, stop)[1])


def check_ripple(measured_pp, wanted_pp):
    if not abs(measured_pp / wanted_pp - 1) <= RIPPLE_TOLERANCE:
        raise edges.MeasurementError(
            f"the pin ripple is {measured_pp * 1e3:.2f} mV peak to peak, not {wanted_pp * 1e3:.2f} mV")


def line_delays(tap0_edges, tap8_edges, period):
    """Delay of every pulse from tap 0 to tap 8, stamped halfway along it."""
    launches = np.asarray(tap0_edges, dtype=float)
    expected, errors = edges.phase_errors(launches + period, tap8_edges)
    delays = period + errors
    return expected - period + delays / 2, delays


def supply_sensitivity(delay_times, delays, t, supply, frequency):
    """Delay change over supply change, both in percent, from the ripple tone in each.

    The magnitude carries the sign of the in-phase part, so a delay that shortens as the
    supply rises gives a negative figure.
    """
    delay_times, delays = _checked(delay_times, delays, "line delays")
    if (delay_times[-1] - delay_times[0]) * frequency < MINIMUM_CYCLES:
        raise edges.MeasurementError(f"line delays span fewer than {MINIMUM_CYCLES} ripple cycles")
    delay_mean, delay_tone = _least_squares_tone(delay_times, delays, frequency)
    supply_mean, supply_tone = tone(t, supply, frequency, delay_times[0], delay_times[-1])
    if not (delay_mean > 0 and supply_mean > 0 and abs(supply_tone) > 0):
        raise edges.MeasurementError("no delay or no supply ripple to compare")
    ratio = (delay_tone / delay_mean) / (supply_tone / supply_mean)
    return float(np.sign(ratio.real) * abs(ratio))


def check_locked(tap0_edges, tap8_edges, start, stop, limit):
    """Largest tap 0 to tap 8 phase error over [start, stop]; fails on an unpaired edge or an
    error over limit."""
    tap0_edges = np.asarray(tap0_edges, dtype=float)
    inside = tap0_edges[(tap0_edges >= start) & (tap0_edges <= stop)]
    if inside.size < 2:
        raise edges.MeasurementError("tap 0 has fewer than 2 edges in the measured window")
    paired, errors = edges.phase_errors(inside, tap8_edges)
    if paired.size != inside.size:
        raise edges.MeasurementError(
            f"{inside.size - paired.size} tap 0 edges in the measured window have no tap 8 edge")
    worst = float(np.max(np.abs(errors)))
    if worst > limit:
        raise edges.MeasurementError(
            f"the loop is not locked: tap 8 is {worst * 1e12:.1f} ps from tap 0 in the measured window")
    return worst


def clock_edges(rising_edges, start, stop, period):
    """Rising clock edges in [start, stop], refused if one is lost or added."""
    rising_edges = np.asarray(rising_edges, dtype=float)
    inside = rising_edges[(rising_edges >= start) & (rising_edges <= stop)]
    expected = (stop - start) / period
    if inside.size < expected - 1:
        raise edges.MeasurementError(
            f"the clock has {inside.size} rising edges in the measured window, {expected:.0f} expected")
    spread = np.abs(edges.periods(inside) / period - 1)
    if np.any(spread > SPINE_PERIOD_TOLERANCE):
        first = int(np.argmax(spread > SPINE_PERIOD_TOLERANCE))
        raise edges.MeasurementError(
            f"the clock period at {inside[first] * 1e9:.3f} ns is {np.diff(inside)[first] * 1e9:.3f} ns, "
            f"a lost or extra edge")
    return inside


def ripple_period_means(t, v, start, frequency, count):
    """Mean of a waveform over each of count whole ripple periods from start."""
    t, v = _checked(t, v, "ripple period means")
    stop = start + count / frequency
    if count < MINIMUM_CYCLES or not t[0] <= start < stop <= t[-1]:
        raise edges.MeasurementError(
            f"{count} ripple periods from {start:.6g} s do not fit the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    grid = np.linspace(start, stop, count * (RESAMPLED_POINTS // count) + 1)
    values = np.interp(grid, t, v)
    # each period's trapezoid integral over the shared grid, so no sample counts twice
    steps = (values[1:] + values[:-1]) / 2
    return steps.reshape(count, -1).mean(axis=1)


def event_period_means(times, values, start, frequency, count):
    """Mean of values stamped at times over each of count whole ripple periods from start;
    a ripple period without an event fails."""
    times, values = _checked(times, values, "ripple period means")
    index = np.floor((times - start) * frequency).astype(int)
    inside = (times >= start) & (index < count)
    counts = np.bincount(index[inside], minlength=count)
    if count < MINIMUM_CYCLES or np.any(counts == 0):
        raise edges.MeasurementError(f"a ripple period from {start:.6g} s has no event")
    return np.bincount(index[inside], weights=values[inside], minlength=count) / counts


def check_settled(name, means, limit):
    """Spread of the ripple-period means; fails when it is over limit."""
    means = np.asarray(means, dtype=float)
    if means.size < MINIMUM_CYCLES or not np.all(np.isfinite(means)):
        raise edges.MeasurementError(f"{name}: too few or no finite ripple-period means")
    spread = float(np.ptp(means))
    if spread > limit:
        raise edges.MeasurementError(
            f"{name} moves by {spread:.4g} over the measured window, more than {limit:.4g}: not settled")
    return spread
