import logging
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

# spicelib logs a complaint before raising, so the message would appear twice
logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class WaveformError(Exception):
    pass


def _spellings(name):
    key = name.strip().lower().replace(" ", "")
    spellings = [key]

    # ngspice writes a source current as i(vdd) or as vdd#branch
    current = re.fullmatch(r"i\((.+)\)", key)
    if current:
        spellings.append(f"{current.group(1)}#branch")
    branch = re.fullmatch(r"(.+)#branch", key)
    if branch:
        spellings.append(f"i({branch.group(1)})")
    return spellings


def _transient_plot(raw, path):
    plots = [plot for plot in raw.plots if plot.get_trace_names()[:1] == ["time"]]
    if not plots:
        found = ", ".join(
            f"{plot.get_plot_name()} ({plot.get_raw_property('Flags')})" for plot in raw.plots
        )
        raise WaveformError(f"{path}: no transient analysis, found {found or 'no plot'}")
    if len(plots) > 1:
        raise WaveformError(f"{path}: {len(plots)} transient analyses, expected one a file")
    return plots[0]


def read_raw(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")

    try:
        raw = RawRead(path, verbose=False)
    except Exception as error:
        raise WaveformError(f"{path}: unreadable waveform file ({error})") from error
    plot = _transient_plot(raw, path)

    available = plot.get_trace_names()
    index = {trace.lower(): trace for trace in available}

    try:
        time = np.asarray(plot.get_wave("time"))
        waves = {}
        for name in names:
            found = next((index[key] for key in _spellings(name) if key in index), None)
            if found is None:
                listing = ", ".join(available)
                raise WaveformError(f"{path}: no trace {name} (traces: {listing})")
            waves[name] = np.asarray(plot.get_wave(found))
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: unreadable waveform file ({error})") from error

    for name, wave in [("time", time), *waves.items()]:
        if np.iscomplexobj(wave):
            raise WaveformError(f"{path}: trace {name} holds complex data")
        if wave.shape != time.shape:
            raise WaveformError(f"{path}: trace {name} has {wave.size} points, time has {time.size}")
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise WaveformError(
                f"{path}: trace {name} has {bad.size} non-finite values, first at point {bad[0]}"
            )

    # ngspice can repeat a time point, keep the first of each
    keep = np.ones(time.size, dtype=bool)
    keep[1:] = np.diff(time) != 0
    time = time[keep].astype(float)
    step = np.diff(time)
    if np.any(step < 0):
        first = int(np.flatnonzero(step < 0)[0])
        raise WaveformError(
            f"{path}: time axis goes back from {time[first]:.6g} s to {time[first + 1]:.6g} s"
        )
    if time.size < 3:
        raise WaveformError(f"{path}: {time.size} time points, at least 3 are needed")

    return {name: (time.copy(), wave[keep].astype(float)) for name, wave in waves.items()}
