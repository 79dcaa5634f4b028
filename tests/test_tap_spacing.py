import importlib.util
from pathlib import Path

import pytest

from toucan import fit

ROOT = Path(__file__).resolve().parents[1]


def _generator():
    spec = importlib.util.spec_from_file_location("tap_spacing", ROOT / "doc" / "tap_spacing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_gain_is_the_slope_of_the_fitted_delay():
    spacing = _generator()
    line = fit.effective(None, "delayline")
    window = fit.effective(None, "window")
    gains = spacing.band_gains(line, window)
    assert gains
    for band, gain in gains.items():
        overdrive = fit.lock_overdrive(line, band, 5.0)
        step = 1e-4
        delays = [fit.line_model(overdrive + sign * step, line["threshold_overdrive"], line["alpha"],
                                 line[f"band{band}_fixed_ns"], line[f"band{band}_scale_ns"])
                  for sign in (1, -1)]
        assert gain == pytest.approx((delays[1] - delays[0]) / (2 * step), rel=1e-3)


def test_figures_read_from_the_run_logs(tmp_path):
    spacing = _generator()
    folder = tmp_path / "schematic_tt_taps" / "spec" / "taps" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("search: control 1.0 V\n")
    (folder / "post.log").write_text("tap3_offset_ps = -4.5\nalternation_ps = 12\n")
    values = spacing.figures(tmp_path, "schematic", "tt", "taps")
    assert values == {"tap3_offset_ps": -4.5, "alternation_ps": 12.0}


def test_a_run_with_no_figures_fails(tmp_path):
    spacing = _generator()
    (tmp_path / "schematic_tt_taps" / "spec" / "taps" / "tt").mkdir(parents=True)
    with pytest.raises(RuntimeError, match="no figures"):
        spacing.figures(tmp_path, "schematic", "tt", "taps")
    with pytest.raises(RuntimeError, match="no line naming"):
        spacing.netlist_note("model tt: a=1\n")
