import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line_starver():
    netlist = (ROOT / "spice" / "delayline.spice").read_text()
    sizes = set(re.findall(r"^x(?:s\d_)?nstarve .* w=([\d.]+) l=([\d.]+)", netlist, re.M))
    assert len(sizes) == 1
    return sizes.pop()


def test_bench_and_pump_replicas_match_the_line_starver():
    size = line_starver()
    current = 0.1e-6 * float(size[0]) / float(size[1])
    for deck in ("line", "duty"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert re.findall(r"^xreplica .* w=([\d.]+) l=([\d.]+)", text, re.M) == [size], deck
        source = re.search(r"^i\w* vdd replica ([\d.]+)u", text, re.M)
        assert abs(float(source.group(1)) * 1e-6 / current - 1) < 1e-3, deck
    pump = (ROOT / "spice" / "pump.spice").read_text()
    assert re.findall(r"^xmreplica .* w=([\d.]+) l=([\d.]+)", pump, re.M) == [size]
    window = (ROOT / "spice" / "window.spice").read_text()
    assert re.findall(r"^xreplica_\w+ .* w=([\d.]+) l=([\d.]+)", window, re.M) == [size] * 6


def test_reference_pulses_keep_their_high_time():
    bench = load_bench()
    from toucan.loop import Schedule
    schedule = Schedule(period=5e-9, release=0, phase_step_at=52e-9, period_step_at=80e-9)
    points = bench.reference_points(schedule, 120e-9, 1.8)
    times = [t for t, _ in points]
    assert times == sorted(times)
    highs = [points[i + 2][0] - points[i + 1][0] for i in range(1, len(points) - 3, 4)]
    assert all(abs(h - 2.4e-9) < 1e-15 for h in highs)


def test_missing_environment_is_refused(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.env("SIGNOFF_HEADER")


def wrapper_vector(name):
    text = (ROOT / "benches" / "loop_cosim.sv").read_text()
    width = re.search(rf"logic \[(\d+):0\] {name}", text)
    if name == "from_analog":
        order = re.search(r"assign \{([^}]*)\} = from_analog", text)
    else:
        order = re.search(r"assign to_analog = \{([^}]*)\}", text)
    return int(width.group(1)) + 1, [field.strip() for field in order.group(1).split(",")]


def test_bridge_vectors_follow_the_wrapper_bit_order():
    bench = load_bench()
    width, fields = wrapper_vector("from_analog")
    # the wrapper names the divided clock clock, and sample is eight bits, highest first
    expected = [{"divided": "clock"}.get(name, name) for name in bench.LOGIC_INPUTS]
    expected = [name for name in expected if not name.startswith("sample")]
    expected.insert(4, "sample")
    assert fields == expected
    assert width == len(bench.LOGIC_INPUTS)
    samples = [name for name in bench.LOGIC_INPUTS if name.startswith("sample")]
    assert samples == [f"sample{k}" for k in range(8, 0, -1)]
    width, fields = wrapper_vector("to_analog")
    assert fields == bench.LOGIC_OUTPUTS
    assert width == len(bench.LOGIC_OUTPUTS)


def test_every_logic_port_reaches_the_top_level():
    bench = load_bench()
    top = (ROOT / "spice" / "toucan.spice").read_text()
    ports = re.search(r"^\.subckt toucan ((?:.|\n\+)*?)\n(?!\+)", top, re.M).group(1)
    ports = ports.replace("\n+", " ").split()
    for name in bench.LOGIC_OUTPUTS:
        assert (name in ports) == (name not in bench.PIN_OUTPUTS), name
    for name in bench.LOGIC_INPUTS:
        assert name in ports or name == "reset_b", name
    assert "divider_reset_b" in ports


def test_a_missing_file_list_is_refused(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        bench.rtl_sources()


def subcircuit_ports(path, name):
    text = (ROOT / path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert match, f"{path} has no subcircuit {name}"
    return match.group(1).split()


def instance_nodes(text, name):
    text = text.replace("\n+", " ")
    return [line.split()[1:-1] for line in text.splitlines()
            if line.startswith("x") and line.split()[-1] == name]


def test_delay_line_instances_match_its_ports():
    ports = subcircuit_ports("spice/delayline.spice", "delayline")
    assert ports[:4] == ["vdd", "vss", "enable", "gate"] and ports[-1] == "sample_clock"
    required = [ROOT / "spice" / "toucan.spice", ROOT / "benches" / "dev" / "tuning.py"]
    required += [ROOT / "benches" / f"{name}.sp" for name in ("line", "pump", "taps", "duty")]
    for source in required + sorted((ROOT / "benches").glob("*.sp")):
        found = instance_nodes(source.read_text(), "delayline")
        assert found or source not in required, source.name
        assert all(len(nodes) == len(ports) for nodes in found), source.name


def test_loop_deck_instance_matches_the_top_level():
    ports = subcircuit_ports("spice/toucan.spice", "toucan")
    found = instance_nodes((ROOT / "benches" / "loop.py").read_text(), "toucan")
    assert len(found) == 1
    nodes = found[0]
    assert len(nodes) == len(ports) and nodes[:2] == ["vdd", "0"]
    # every port meets the node of its own name, but the divider's reset is the bench's reset_b
    renamed = {"divider_reset_b": "reset_b", "vss": "0"}
    assert nodes == [renamed.get(port, port) for port in ports]


def test_node_counts_are_checked():
    assert instance_nodes("xline a b\n+ c delayline\nxother a b delay\n", "delayline") == [["a", "b", "c"]]


def test_band_given_deck_drives_every_logic_output_once():
    bench = load_bench()
    levels = bench.replay_levels(2, 160e-9, period=5e-9)
    assert set(levels) == set(bench.LOGIC_OUTPUTS)
    assert levels["band1"][:2] == (1, 1) and levels["band2"][:2] == (1, 1)
    # the detector is armed and the duty preset released before the gate opens
    assert levels["pfd_enable"][2] < levels["gate"][2]
    assert levels["duty_preset"][:2] == (1, 0) and levels["duty_preset"][2] < levels["gate"][2]
    text = bench.replay_sources(0, 160e-9, 1.8, period=5e-9)
    for name in bench.LOGIC_OUTPUTS:
        assert text.count(f"v{name} {name}_bridge ") == 1


def test_replayed_sense_spine_follows_run_by_two_logic_clocks():
    bench = load_bench()
    for period in (5e-9, 6.25e-9):
        levels = bench.replay_levels(0, 160e-9, period=period)
        assert levels["run"] == (0, 1, 160e-9)
        assert levels["sense_spine"][:2] == (0, 1)
        assert levels["sense_spine"][2] - levels["run"][2] == pytest.approx(8 * period)


def test_band_for_a_missing_corner_is_refused():
    bench = load_bench()
    assert bench.corner_band("tt=0,slow=0,fast=2", "fast", "loop") == 2
    with pytest.raises(SystemExit):
        bench.corner_band("tt=0,slow=0", "fast", "loop")
    with pytest.raises(SystemExit):
        bench.corner_band("tt=3", "tt", "loop")


def test_corner_number_reads_its_corner_and_refuses_a_missing_or_garbled_one():
    from toucan.deck import corner_number, corner_pairs

    assert corner_pairs("tt=0.874,slow=0.9074,junk") == {"tt": "0.874", "slow": "0.9074"}
    assert corner_number("tt=0.874,slow=0.9074", "slow", "loop", "control level") == 0.9074
    assert corner_number("slow=0.9074,tt=0.874", "tt", "loop", "control level") == 0.874
    for argument in ("slow=0.9074", "tt=high", "tt=", "0.874"):
        with pytest.raises(SystemExit, match="loop: no control level given for corner tt"):
            corner_number(argument, "tt", "loop", "control level")


def test_control_level_for_the_corner():
    bench = load_bench()
    assert bench.corner_control("tt=0.874,slow=0.9074,fast=0.9818", "slow") == pytest.approx(0.9074)
    with pytest.raises(SystemExit):
        bench.corner_control("tt=0.874,slow=0.9074", "fast")
    with pytest.raises(SystemExit):
        bench.corner_control("tt=high", "tt")
    with pytest.raises(SystemExit):
        bench.corner_control("tt=1.8", "tt")


def test_replay_changes_replace_only_what_they_name():
    bench = load_bench()
    levels = bench.replay_levels(0, 160e-9, {"pump_preset": (0, 0, 160e-9)}, period=5e-9)
    assert levels["pump_preset"] == (0, 0, 160e-9)
    assert levels["pump_hold"] == bench.replay_levels(0, 160e-9, period=5e-9)["pump_hold"]
    with pytest.raises(ValueError):
        bench.replay_levels(0, 160e-9, {"pump_presets": (0, 0, 160e-9)}, period=5e-9)


def test_band_deck_starts_from_the_control_level_with_the_pump_preset_off():
    bench = load_bench()
    from toucan.loop import Schedule
    schedule = Schedule(period=5e-9, release=160e-9, phase_step_at=1043e-9, period_step_at=740e-9)
    text = bench.deck_text("header.spice", "cells.spice", None, schedule, 1316e-9, 1.8, band=0,
                           control=0.8812)
    assert ".ic v(control)=0.8812" in text
    preset = r"^vpump_preset pump_preset_bridge 0 pwl\(0 0\.0 \S+ 0\.0 \S+ 0\.0\)$"
    assert re.search(preset, text, re.M)
    assert re.search(r"^\.tran 10p 1\.316\d*e-06 0 2\.000e-11$", text, re.M)


def test_step_guard_runs_only_over_its_window():
    from toucan.deck import GUARD_RADIANS, step_guard
    text = step_guard(200e-9, 700e-9, 12.5e-12)
    envelope = re.search(r"^vguard_envelope guard_envelope 0 pwl\(([^)]*)\)$", text, re.M)
    values = [float(value) for value in envelope.group(1).split()]
    assert values[0::2] == pytest.approx([0, 199e-9, 200e-9, 700e-9, 701e-9])
    assert values[1::2] == [0, 0, 1, 1, 0]
    sines = re.findall(r"^bguard_\d guard_\d 0 v = v\(guard_envelope\) \* "
                       r"sin\(([\d.e+-]+) \* time \+ ([\d.]+)\)$", text, re.M)
    assert [float(omega) for omega, _ in sines] == pytest.approx([GUARD_RADIANS / 12.5e-12] * 3)
    # three phases 60 degrees apart, so that one of them is always within 30 degrees of its peak
    assert [float(phase) for _, phase in sines] == pytest.approx([0, math.pi / 3, 2 * math.pi / 3],
                                                                abs=1e-6)
    assert len(re.findall(r"^cguard_\d guard_\d 0 1p$", text, re.M)) == 3
    with pytest.raises(ValueError):
        step_guard(700e-9, 200e-9, 12.5e-12)
    with pytest.raises(ValueError):
        step_guard(200e-9, 700e-9, 0.0)
    with pytest.raises(ValueError):
        step_guard(0.5e-9, 700e-9, 12.5e-12)
