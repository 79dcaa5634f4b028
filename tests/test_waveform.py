import subprocess
import sys
import types

import numpy as np
import pytest

from toucan.edges import MeasurementError, average_power, crossings
from toucan.post.__main__ import main as post_main
from toucan.waveform import WaveformError, read_raw

TRACES = ["v(tap0)", "v(in)", "i(vdd)"]


# ngspice cases

@pytest.mark.parametrize("name", ["rc_binary.ngraw", "rc_ascii.ngraw"])
def test_reads_ngspice_transient(cases, name):
    waves = read_raw(cases / name, TRACES)

    time, source = waves["v(in)"]
    assert time.size == 61
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(6e-9, rel=1e-12)
    assert source[time.searchsorted(2e-9)] == pytest.approx(1.8)
    assert source[0] == pytest.approx(0.0)

    # 0.9 V crossings of the pulse, on the 0.1 ns grid
    assert crossings(time, source, 0.9, "rise") == pytest.approx([1.05e-9, 5.05e-9], rel=1e-9)
    assert crossings(time, source, 0.9, "fall") == pytest.approx([3.15e-9], rel=1e-9)

    # 10 kohm load on 1.8 V, negative while delivering
    time, current = waves["i(vdd)"]
    assert current == pytest.approx(np.full(61, -180e-6), rel=1e-6)
    assert average_power(time, current, 1.8, 0.0, 6e-9) == pytest.approx(324e-6, rel=1e-6)


def test_binary_and_ascii_agree(cases):
    binary = read_raw(cases / "rc_binary.ngraw", TRACES)
    ascii = read_raw(cases / "rc_ascii.ngraw", TRACES)
    for name in TRACES:
        assert ascii[name][0] == pytest.approx(binary[name][0], rel=1e-12, abs=1e-24)
        assert ascii[name][1] == pytest.approx(binary[name][1], rel=1e-12, abs=1e-18)


def test_names_match_case_insensitively(cases):
    waves = read_raw(cases / "rc_binary.ngraw", ["V(TAP0)", "I(Vdd)"])
    assert set(waves) == {"V(TAP0)", "I(Vdd)"}
    assert waves["I(Vdd)"][1][0] == pytest.approx(-180e-6, rel=1e-6)


def test_single_name_as_string(cases):
    assert list(read_raw(cases / "rc_binary.ngraw", "v(in)")) == ["v(in)"]


def test_branch_spelling_of_a_current(cases, edited_raw):
    plain = read_raw(cases / "rc_binary.ngraw", ["vdd#branch"])["vdd#branch"][1]
    assert plain[0] == pytest.approx(-180e-6, rel=1e-6)

    path = edited_raw(lambda header, data: (header.replace("i(vdd)", "vdd#branch"), data))
    branch = read_raw(path, ["i(vdd)"])["i(vdd)"][1]
    assert branch == pytest.approx(plain)


def test_repeated_time_point_is_dropped(edited_raw):
    def repeat(header, data):
        data[11] = data[10]
        return header, data

    time, values = read_raw(edited_raw(repeat), ["v(in)"])["v(in)"]
    assert time.size == 60
    assert np.all(np.diff(time) > 0)
    assert values.size == 60


# refused inputs

def test_missing_file_refused(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_raw(tmp_path / "absent.raw", ["v(tap0)"])


def test_missing_trace_refused_with_listing(cases):
    with pytest.raises(WaveformError, match=r"no trace v\(tap9\).*v\(tap0\), v\(in\), i\(vdd\)"):
        read_raw(cases / "rc_binary.ngraw", ["v(tap0)", "v(tap9)"])


def test_truncated_file_refused(cases):
    with pytest.raises(WaveformError, match="unreadable"):
        read_raw(cases / "rc_truncated.ngraw", ["v(tap0)"])


def test_cut_ascii_file_refused(cases, tmp_path):
    path = tmp_path / "cut.ngraw"
    path.write_bytes((cases / "rc_ascii.ngraw").read_bytes()[:3000])
    with pytest.raises(WaveformError, match="unreadable"):
        read_raw(path, ["v(tap0)"])


@pytest.mark.parametrize("content", [b"", b"Title: x\nDate: y\n", b"\x00\xff garbage \x01" * 40])
def test_garbage_refused(tmp_path, content):
    path = tmp_path / "garbage.ngraw"
    path.write_bytes(content)
    with pytest.raises(WaveformError):
        read_raw(path, ["v(tap0)"])


def test_ac_analysis_refused(cases):
    with pytest.raises(WaveformError, match="no transient.*complex"):
        read_raw(cases / "rc_ac.ngraw", ["v(tap0)"])


def test_complex_transient_refused(edited_raw):
    # same bytes read as 30 complex points of 4 variables
    def complex_flags(header, data):
        header = header.replace("Flags: real", "Flags: complex").replace("No. Points: 61", "No. Points: 30")
        return header, data[:60]

    with pytest.raises(WaveformError, match="complex"):
        read_raw(edited_raw(complex_flags), ["v(tap0)"])


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_value_refused(edited_raw, value):
    def spoil(header, data):
        data[20, 2] = value
        return header, data

    path = edited_raw(spoil)
    with pytest.raises(WaveformError, match=r"v\(in\).*non-finite.*point 20"):
        read_raw(path, ["v(tap0)", "v(in)"])


def test_non_finite_time_refused(edited_raw):
    def spoil(header, data):
        data[5, 0] = np.nan
        return header, data

    with pytest.raises(WaveformError, match="time.*non-finite"):
        read_raw(edited_raw(spoil), ["v(in)"])


def test_time_going_back_refused(edited_raw):
    def swap(header, data):
        data[[30, 31]] = data[[31, 30]]
        return header, data

    with pytest.raises(WaveformError, match="goes back"):
        read_raw(edited_raw(swap), ["v(in)"])


def test_too_few_points_refused(edited_raw):
    def shorten(header, data):
        return header.replace("No. Points: 61", "No. Points: 2"), data[:2]

    with pytest.raises(WaveformError, match="2 time points"):
        read_raw(edited_raw(shorten), ["v(in)"])


def test_repeats_leaving_too_few_points_refused(edited_raw):
    def repeat(header, data):
        data = data[:4].copy()
        data[2] = data[1]
        data[3] = data[1]
        return header.replace("No. Points: 61", "No. Points: 4"), data

    with pytest.raises(WaveformError, match="2 time points"):
        read_raw(edited_raw(repeat), ["v(in)"])


# post dispatch

@pytest.fixture
def bench(monkeypatch):
    module = types.ModuleType("toucan.post.sample_bench")
    monkeypatch.setitem(sys.modules, "toucan.post.sample_bench", module)
    return module


def test_post_prints_figures(bench, tmp_path, capsys):
    seen = []

    def main(run_dir):
        seen.append(run_dir)
        return {"delay_ns": np.float64(4.1700000000000001), "restarts": 1, "power_w": 0.1 + 0.2}

    bench.main = main
    assert post_main(["sample_bench", str(tmp_path)]) == 0
    assert seen == [tmp_path]
    assert capsys.readouterr().out.splitlines() == [
        "delay_ns = 4.17",
        "restarts = 1",
        "power_w = 0.30000000000000004",
    ]


def test_post_reads_signoff_dir(bench, tmp_path, monkeypatch, capsys):
    bench.main = lambda run_dir: {"name_length": float(len(run_dir.name))}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "abc"))
    assert post_main(["sample_bench"]) == 0
    assert capsys.readouterr().out == "name_length = 3.0\n"


def test_post_without_run_dir_fails(bench, monkeypatch, capsys):
    bench.main = lambda run_dir: {"x": 1.0}
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post_main(["sample_bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_missing_waveform_fails(bench, tmp_path, capsys):
    bench.main = lambda run_dir: read_raw(run_dir / "absent.raw", ["v(out)"])
    assert post_main(["sample_bench", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "WaveformError" in captured.err and "absent.raw" in captured.err
    assert len(captured.err.splitlines()) == 1


def test_post_garbled_waveform_fails(bench, cases, capsys):
    bench.main = lambda run_dir: read_raw(run_dir / "rc_truncated.ngraw", ["v(tap0)"])
    assert post_main(["sample_bench", str(cases)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_post_measurement_error_fails(bench, tmp_path, capsys):
    def main(run_dir):
        raise MeasurementError("alternation needs at least 3 edges,\ngot 2")

    bench.main = main
    assert post_main(["sample_bench", str(tmp_path)]) == 1
    assert capsys.readouterr().err == (
        "toucan.post sample_bench: MeasurementError: alternation needs at least 3 edges, got 2\n"
    )


@pytest.mark.parametrize("figures", [{"x": float("nan")}, {"x": "4.2"}, {}, None])
def test_post_bad_figure_fails(bench, tmp_path, capsys, figures):
    bench.main = lambda run_dir: figures
    assert post_main(["sample_bench", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["no_such_bench", "__main__", "../edges"])
def test_post_unknown_bench(name, tmp_path, capsys):
    assert post_main([name, str(tmp_path)]) == 2
    assert "no post script" in capsys.readouterr().err


def test_post_command_exit_codes(tmp_path):
    command = [sys.executable, "-m", "toucan.post", "no_such_bench", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
