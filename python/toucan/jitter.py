import numpy as np

from toucan import edges

MINIMUM_PERIODS = 8


def even_odd_jitter(edge_times, minimum_periods=MINIMUM_PERIODS):
    """Peak-to-peak period jitter of the even and of the odd periods, each about its own mean.

    The doubled clock alternates between two period lengths, so the two sets are taken apart
    to keep the alternation out of the jitter.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or not np.all(np.isfinite(edge_times)):
        raise edges.MeasurementError("edge times must be a finite one-dimensional list")
    period_list = edges.periods(edge_times)
    if period_list.size < minimum_periods:
        raise edges.MeasurementError(
            f"{period_list.size} periods, at least {minimum_periods} are needed")
    if np.any(period_list <= 0):
        raise edges.MeasurementError("edge times are not increasing")

    even = period_list[0::2]
    odd = period_list[1::2]
    even_pp = float(np.ptp(even - even.mean()))
    odd_pp = float(np.ptp(odd - odd.mean()))
    return {"even_pp": even_pp, "odd_pp": odd_pp, "jitter_pp": max(even_pp, odd_pp)}
