import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from toucan import edges, waveform  # noqa: E402


def lock_transient(raw_path, png_path, vdd=1.8):
    traces = waveform.read_raw(raw_path, ["v(tap0)", "v(tap8)", "v(control)"])
    t = traces["v(tap0)"][0]
    tap0 = edges.crossings(t, traces["v(tap0)"][1], vdd / 2, "rise")
    tap8 = edges.crossings(t, traces["v(tap8)"][1], vdd / 2, "rise")
    times, errors = edges.phase_errors(tap0, tap8)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(t * 1e9, traces["v(control)"][1])
    top.set_ylabel("control (V)")
    bottom.plot(times * 1e9, errors * 1e12, ".", markersize=3)
    bottom.set_ylabel("tap 8 - tap 0 - T (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-600, 600)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title("Lock transient, 200 MHz, typical corner (schematic, loop bench)")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def tuning(csv_path, png_path):
    rows = list(csv.DictReader(open(csv_path)))
    if not rows:
        raise SystemExit(f"{csv_path}: no rows")
    figure, axis = plt.subplots(figsize=(6, 4))
    for band in sorted({row["band"] for row in rows}):
        points = [(float(r["overdrive_v"]), float(r["delay_ns"])) for r in rows if r["band"] == band]
        points.sort()
        x, y = np.array(points).T
        axis.plot(x, y, "o-", label=f"band {band}")
    axis.axhspan(1e9 / 240e6, 1e9 / 160e6, color="grey", alpha=0.15, label="160 to 240 MHz")
    axis.set_xlabel("control overdrive above the replica starver (V)")
    axis.set_ylabel("tap 0 to tap 8 delay, isolated edges (ns)")
    axis.set_title("Delay line tuning, typical corner (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    kinds = {"lock": lock_transient, "tuning": tuning}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        raise SystemExit("usage: python -m toucan.plots lock|tuning INPUT OUTPUT.png")
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3])
