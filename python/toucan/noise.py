import math

import numpy as np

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
