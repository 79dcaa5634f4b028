import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from toucan import edges, noise, waveform  # noqa: E402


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


def tuning(csv_paths, png_path):
    """Tuning curves from one or more sweeps, given as comma-separated CSV paths; a sweep whose
    file name says extracted is drawn solid, the schematic dashed."""
    figure, axis = plt.subplots(figsize=(6, 4))
    colours = {"0": "tab:blue", "1": "tab:orange", "2": "tab:green"}
    for csv_path in csv_paths.split(","):
        rows = list(csv.DictReader(open(csv_path)))
        if not rows:
            raise SystemExit(f"{csv_path}: no rows")
        extracted = "extracted" in Path(csv_path).stem
        for band in sorted({row["band"] for row in rows}):
            points = sorted((float(r["overdrive_v"]), float(r["delay_ns"]))
                            for r in rows if r["band"] == band)
            x, y = np.array(points).T
            axis.plot(x, y, "o-" if extracted else "x--", color=colours.get(band),
                      label=f"band {band}, {'extracted' if extracted else 'schematic'}")
    axis.axhspan(1e9 / 240e6, 1e9 / 160e6, color="grey", alpha=0.15, label="160 to 240 MHz")
    axis.set_xlabel("control overdrive above the replica starver (V)")
    axis.set_ylabel("tap 0 to tap 8 delay, isolated edges (ns)")
    axis.set_title("Delay line tuning, typical corner")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


STATE_NAMES = ("reset", "preset", "track", "check", "locked", "failed")


def model_lock(include_path, png_path):
    """Lock from reset at 200 MHz in the model with its forced false-lock restart."""
    import tempfile

    from toucan import fit, model

    parameters = fit.parameters_from_include(Path(include_path).read_text())
    include = fit.include_text(parameters)
    workdir = tempfile.mkdtemp(prefix="toucan_plot_")
    plan = fit.harmonic_plan(parameters, 200e6)
    if plan is None:
        program = model.compile_bench(workdir, include, stuck_attempts=1, state_trace=True)
        run = model.run_bench(program, workdir, trace=1)
        forced = "stuck line on the first attempt"
    else:
        band, offset = plan
        program = model.compile_bench(workdir, include, forced_presets=1, forced_band=band,
                                      forced_preset_offset=offset, state_trace=True)
        run = model.run_bench(program, workdir, trace=1, start_band=band)
        forced = f"first preset in band {band} beyond two periods"

    times = np.array([row[0] for row in run.trace]) * 1e9
    control = np.array([row[1] for row in run.trace])
    bands = np.array([row[2] for row in run.trace])
    state_times = np.array([row[0] for row in run.states]) * 1e9
    states = np.array([row[1] for row in run.states])
    window = fit.effective(parameters, "window")

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6),
                                                 gridspec_kw={"height_ratios": [3, 1, 2]})
    top.plot(times, control)
    for overdrive in (window["low_overdrive"], window["high_overdrive"]):
        top.axhline(window["replica_v"] + overdrive, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("control (V)")
    middle.step(times, bands, where="post")
    middle.set_ylabel("band")
    middle.set_yticks([0, 1, 2])
    bottom.step(state_times, states, where="post")
    bottom.set_yticks(range(len(STATE_NAMES)))
    bottom.set_yticklabels(STATE_NAMES)
    bottom.set_xlabel("time from power-up (ns)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"Model lock from reset, 200 MHz, parameters fitted at typical\n({forced})")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def phase_noise(spectra_path, png_path, output_frequency=400e6):
    """Phase noise of the spine clock by source, from the noise bench's loop-shaped spectra."""
    frequency, columns, kinds = noise.read_spectra(spectra_path)
    figure, axis = plt.subplots(figsize=(7, 4.5))
    scale = (2 * np.pi * output_frequency) ** 2 / 2
    total = np.zeros_like(frequency)
    for name, density in columns.items():
        total += density
        level = 10 * np.log10(np.maximum(density * scale, 1e-30))
        axis.semilogx(frequency, level, label=f"{name.replace('_', ' ')} ({kinds[name]})")
    axis.semilogx(frequency, 10 * np.log10(np.maximum(total * scale, 1e-30)), "k",
                  linewidth=2, label="sum")
    axis.set_xlim(1e4, frequency[-1])
    axis.set_ylim(-200, -60)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at 400 MHz (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.set_title("Spine phase noise by source, estimate at typical\n"
                   "(noise bench, extracted line, other blocks schematic)")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    kinds = {"lock": lock_transient, "tuning": tuning, "model-lock": model_lock,
             "phase-noise": phase_noise}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        raise SystemExit("usage: python -m toucan.plots lock|tuning|model-lock|phase-noise INPUT OUTPUT.png")
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3])
