import math
import sys
from pathlib import Path

import numpy as np

from toucan.edges import crossings, decay_rate
from toucan.waveform import read_raw

VT = 0.45
ALPHA = 1.5
RPUMP = 16e3
CPUMP = 4e-12
PERIOD = 5e-9
RELEASE = 20e-9
PHASE_STEP_TIME = 80.45 * PERIOD
PERIOD_STEP_TIME = 150.45 * PERIOD
PERIOD_RATIO = 1.01
LOCK_LIMIT = 10e-12


def main(raw_path):
    waves = read_raw(raw_path, ["v(tap0)", "v(tap8)", "v(control)"])
    t, tap0 = waves["v(tap0)"]
    _, tap8 = waves["v(tap8)"]
    _, control = waves["v(control)"]

    # the k-th tap 8 edge is launched by the k-th tap 0 edge, since the line starts empty
    launch = crossings(t, tap0, 0.5, "rise")
    arrive = crossings(t, tap8, 0.5, "rise")
    count = min(arrive.size, launch.size - 1)
    launch, arrive, following = launch[:count], arrive[:count], launch[1 : count + 1]
    line_delay = arrive - launch
    error = arrive - following

    def control_at(time):
        return float(np.interp(time, t, control))

    tracked = launch > RELEASE
    first = np.flatnonzero(tracked)[:4]
    before_phase = following < PHASE_STEP_TIME
    inside = np.abs(error) <= LOCK_LIMIT
    last = np.flatnonzero(before_phase)[-1]
    outside = np.flatnonzero(tracked[: last + 1] & ~inside[: last + 1])
    lock_index = (outside[-1] + 1) if outside.size else np.flatnonzero(tracked)[0]
    if lock_index >= last:
        raise SystemExit("no lock before the phase step")

    # period step: the error decays from full scale
    after_period = np.flatnonzero(launch > PERIOD_STEP_TIME + PERIOD)
    final = float(np.mean(error[after_period][-20:]))
    decay = decay_rate(launch[after_period], error[after_period], final=final)
    gain = 1 - math.exp(-decay * PERIOD * PERIOD_RATIO)
    per_step = (error[after_period][1:6] - final) / (error[after_period][:5] - final)

    # phase step: the spike cycle, then the tail
    after_phase = np.flatnonzero((launch > PHASE_STEP_TIME - 2 * PERIOD) & (launch < PHASE_STEP_TIME + 8 * PERIOD))

    overdrive = control_at(PHASE_STEP_TIME - PERIOD) - VT
    predicted = ALPHA * PERIOD / (RPUMP * CPUMP)
    figures = {
        "start_control_v": control_at(RELEASE),
        "start_line_delay_ns": line_delay[first[0]] * 1e9,
        "first_errors_ps": " ".join(f"{e * 1e12:.0f}" for e in error[first]),
        "control_after_40ns_v": control_at(RELEASE + 40e-9),
        "lock_ns": (following[lock_index] - RELEASE) * 1e9,
        "lock_overdrive_v": overdrive,
        "lock_line_delay_ns": float(np.mean(line_delay[lock_index : last])) * 1e9,
        "lock_error_ps": float(np.mean(error[lock_index : last])) * 1e12,
        "phase_step_errors_ps": " ".join(f"{e * 1e12:.0f}" for e in error[after_phase]),
        "period_step_errors_ps": " ".join(f"{e * 1e12:.1f}" for e in error[after_period][:8]),
        "period_step_ratios": " ".join(f"{r:.3f}" for r in per_step),
        "gain_per_cycle": gain,
        "bandwidth_mhz": gain / (PERIOD * PERIOD_RATIO) / (2 * math.pi) / 1e6,
        "predicted_gain_per_cycle": predicted,
        "predicted_bandwidth_mhz": ALPHA / (2 * math.pi * RPUMP * CPUMP) / 1e6,
        "period_step_final_error_ps": final * 1e12,
        "largest_line_delay_ns": float(line_delay[tracked].max()) * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "loop_behavioural.raw"))
