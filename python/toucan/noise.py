import logging
import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

# spicelib logs a complaint before raising, so the message would appear twice
logging.getLogger("spicelib").setLevel(logging.CRITICAL)

BAND_LOW = 10e3
BAND_HIGH = 100e6


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of a .noise run."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseError(f"no noise output: {error}") from None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"unparsed line in {path}: {line!r}") from None
        if len(values) < 2:
            raise NoiseError(f"short line in {path}: {line!r}")
        rows.append(values[:2])
    if len(rows) < 2:
        raise NoiseError(f"{path} holds no spectrum")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} is not a rising, finite, non-negative spectrum")
    if frequency[0] > BAND_LOW or frequency[-1] < BAND_HIGH:
        raise NoiseError(f"{path} does not span {BAND_LOW:g} to {BAND_HIGH:g} Hz")
    return frequency, density


def loop_shape(frequency, bandwidth, kind):
    """Squared magnitude of a first-order loop response seen by a source."""
    ratio = (np.asarray(frequency) / bandwidth) ** 2
    if kind == "line":
        return ratio / (1 + ratio)
    if kind == "pump":
        return 1 / (1 + ratio)
    if kind == "flat":
        return np.ones_like(ratio)
    raise NoiseError(f"no loop shape {kind!r}")


def jitter_variance(frequency, density, sensitivity, bandwidth, kind,
                    low=BAND_LOW, high=BAND_HIGH):
    """Edge-time variance in s^2 from a one-sided density (unit^2/Hz) and a sensitivity (s/unit),
    shaped by the loop and integrated over low to high."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    shaped = psd * sensitivity ** 2 * loop_shape(grid, bandwidth, kind)
    return float(np.trapezoid(shaped, grid))


def budget(sources, bandwidth):
    """rms jitter in ps and each source's share of the variance, from
    {name: (frequency, density, sensitivity, kind)}."""
    if not sources:
        raise NoiseError("no noise source")
    variances = {name: jitter_variance(f, d, s, bandwidth, kind)
                 for name, (f, d, s, kind) in sources.items()}
    total = sum(variances.values())
    if not total > 0:
        raise NoiseError("zero total noise")
    shares = {name: value / total for name, value in variances.items()}
    return math.sqrt(total) * 1e12, shares


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise NoiseError("no figure to pick from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def edge_shifts(baseline, kicked, targets, quiet_until, tolerance=50e-15):
    """Time shift (kicked less baseline) of each target edge, by index into the baseline edges.

    Edges before quiet_until come before the first kick, so they must agree within tolerance;
    a different edge count, an edge missing or a shift before the kicks fails.
    """
    baseline = np.asarray(baseline, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if baseline.ndim != 1 or kicked.ndim != 1 or baseline.size < 2:
        raise NoiseError("edge lists must be one-dimensional with at least two edges")
    if baseline.size != kicked.size:
        raise NoiseError(f"{kicked.size} kicked edges against {baseline.size} in the baseline")
    if not (np.all(np.isfinite(baseline)) and np.all(np.isfinite(kicked))):
        raise NoiseError("edge times that are not finite")
    early = baseline < quiet_until
    if np.any(np.abs(kicked[early] - baseline[early]) > tolerance):
        raise NoiseError("edges moved before the first kick; the runs do not line up")
    targets = np.asarray(targets, dtype=int)
    if targets.size == 0 or np.any(targets < 0) or np.any(targets >= baseline.size):
        raise NoiseError("a target edge outside the run")
    return kicked[targets] - baseline[targets]


def impulse_response(offsets, shifts, charge):
    """Edge shift per coulomb against the kick's time, sorted by time.

    offsets are the kick times relative to the node's own crossing in that cycle.
    """
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if offsets.shape != shifts.shape or offsets.ndim != 1 or offsets.size < 3:
        raise NoiseError("an impulse response needs at least three kicks, one shift each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shifts))):
        raise NoiseError("kick times or shifts that are not finite")
    if not charge or not math.isfinite(charge):
        raise NoiseError(f"kick charge {charge!r} is not usable")
    order = np.argsort(offsets)
    offsets, shifts = offsets[order], shifts[order]
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("two kicks at one time")
    return offsets, shifts / charge


def response_moments(offsets, response):
    """Integrals of a piecewise-linear impulse response and of its square."""
    offsets = np.asarray(offsets, dtype=float)
    h = np.asarray(response, dtype=float)
    step = np.diff(offsets)
    area = float(np.sum(step * (h[:-1] + h[1:]) / 2))
    energy = float(np.sum(step * (h[:-1] ** 2 + h[:-1] * h[1:] + h[1:] ** 2) / 3))
    return area, energy


def folded_density(frequency, density, offsets, response, rate, grid, points=512):
    """One-sided density (s^2/Hz) of the edge-time sequence at rate, on grid (up to rate/2).

    A current density (A^2/Hz) reaches each edge through the impulse response (s/C); every
    alias n*rate +- f of the filtered noise folds onto f, so white noise far above the band
    still counts. Beyond the spectrum's last frequency the density is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(grid <= 0) or np.any(grid > rate / 2 * (1 + 1e-9)):
        raise NoiseError("the folded grid must lie in (0, rate/2]")
    top = frequency[-1]

    # |H|^2 of the response from a zero-padded FFT, fine enough in frequency to interpolate
    step = min((offsets[-1] - offsets[0]) / points, 1 / (4 * top))
    length = 1 << int(math.ceil(math.log2(max(4 * points, 20 / (rate * step)))))
    time = offsets[0] + step * np.arange(length)
    h = np.interp(time, offsets, response, right=0.0)
    transform = np.fft.rfft(h) * step
    spacing = np.fft.rfftfreq(length, step)
    power = np.abs(transform) ** 2

    log_f, log_d = np.log(frequency), np.log(np.maximum(density, 1e-300))
    aliases = int(math.ceil(top / rate)) + 1
    n = np.arange(-aliases, aliases + 1)
    shifted = np.abs(grid[None, :] + n[:, None] * rate)
    inside = shifted <= top
    s = np.exp(np.interp(np.log(np.maximum(shifted, frequency[0])), log_f, log_d))
    gain = np.interp(shifted, spacing, power, right=0.0)
    return np.sum(np.where(inside, s * gain, 0.0), axis=0)


def write_spectra(path, grid, columns, kinds):
    """A table of spectra: frequency, then one column a source, kinds in the header."""
    names = list(columns)
    with open(path, "w") as out:
        out.write("# frequency " + " ".join(f"{name}:{kinds[name]}" for name in names) + "\n")
        for k, f in enumerate(grid):
            out.write(f"{f:.6e} " + " ".join(f"{columns[name][k]:.6e}" for name in names) + "\n")


def read_spectra(path):
    """Frequency, {source: density} and {source: kind} back from write_spectra's table."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseError(f"no spectra: {error}") from None
    headers = [line for line in lines if line.startswith("# frequency ")]
    if len(headers) != 1:
        raise NoiseError(f"{path} has {len(headers)} spectra headers, not one")
    heads = headers[0].split()[2:]
    if not heads or any(head.count(":") != 1 for head in heads):
        raise NoiseError(f"{path}: garbled header {lines[0]!r}")
    names = [head.split(":")[0] for head in heads]
    kinds = {head.split(":")[0]: head.split(":")[1] for head in heads}
    rows = []
    for line in lines:
        if line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"unparsed line in {path}: {line!r}") from None
        if len(values) != len(names) + 1:
            raise NoiseError(f"{path}: {len(values)} columns in {line!r}")
        rows.append(values)
    table = np.array(rows)
    if table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(table < 0):
        raise NoiseError(f"{path} is not a finite, non-negative table")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}, kinds


def final_state(path, end, tolerance=1e-12):
    """Node voltages {node: volts} at the last point of an ngspice transient raw file, which
    must end at end. Device-internal nodes (names holding '#') are left out."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no state file")
    try:
        raw = RawRead(path, verbose=False)
        plots = [plot for plot in raw.plots if plot.get_trace_names()[:1] == ["time"]]
        if len(plots) != 1:
            raise NoiseError(f"{path}: {len(plots)} transient analyses, expected one")
        plot = plots[0]
        time = np.asarray(plot.get_wave("time"), dtype=float)
        state = {}
        for name in plot.get_trace_names()[1:]:
            match = re.fullmatch(r"v\((.+)\)", name.lower())
            if match and "#" not in name:
                state[match.group(1)] = float(np.asarray(plot.get_wave(name))[-1])
    except NoiseError:
        raise
    except Exception as error:
        raise NoiseError(f"{path}: unreadable state file ({error})") from None
    if time.size == 0 or abs(time[-1] - end) > tolerance:
        raise NoiseError(f"{path} ends at {time[-1] if time.size else 'no point'}, not {end:g} s")
    if not state:
        raise NoiseError(f"{path} holds no node voltage")
    bad = [node for node, value in state.items() if not math.isfinite(value)]
    if bad:
        raise NoiseError(f"{path}: node {bad[0]} is not finite")
    return state
