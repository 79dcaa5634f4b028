import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replica_matches_the_line_starver():
    bench = load_bench()
    netlist = (ROOT / "spice" / "delayline.spice").read_text()
    sizes = set(re.findall(r"^xs\d_nstarve .* w=([\d.]+) l=([\d.]+)", netlist, re.M))
    assert sizes == {(f"{bench.STARVER_W:g}", f"{bench.STARVER_L:g}")}


def test_bench_and_pump_replicas_match_the_line_starver():
    bench = load_bench()
    size = (f"{bench.STARVER_W:g}", f"{bench.STARVER_L:g}")
    current = 0.1e-6 * bench.STARVER_W / bench.STARVER_L
    for deck in ("line", "duty", "pump"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert re.findall(r"^xreplica .* w=([\d.]+) l=([\d.]+)", text, re.M) == [size], deck
        source = re.search(r"^i\w* vdd replica ([\d.]+)u", text, re.M)
        assert abs(float(source.group(1)) * 1e-6 / current - 1) < 1e-3, deck
    pump = (ROOT / "spice" / "pump.spice").read_text()
    assert re.findall(r"^xmreplica .* w=([\d.]+) l=([\d.]+)", pump, re.M) == [size]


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
    import pytest
    with pytest.raises(SystemExit):
        bench.env("SIGNOFF_HEADER")


def test_band_for_each_corner():
    bench = load_bench()
    assert bench.corner_band("2", "slow") == 2
    assert bench.corner_band("tt=1,slow=0,fast=2", "slow") == 0
    assert bench.corner_band("tt=1,slow=0,fast=2", "fast") == 2


def test_band_missing_or_wrong_is_refused():
    import pytest
    bench = load_bench()
    with pytest.raises(SystemExit):
        bench.corner_band("tt=1,fast=2", "slow")
    with pytest.raises(SystemExit):
        bench.corner_band("3", "tt")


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
    sources = [ROOT / "spice" / "toucan.spice", ROOT / "benches" / "dev" / "tuning.py"]
    sources += sorted((ROOT / "benches").glob("*.sp"))
    for source in sources:
        found = instance_nodes(source.read_text(), "delayline")
        assert found, source.name
        assert all(len(nodes) == len(ports) for nodes in found), source.name


def test_loop_deck_instance_matches_the_top_level():
    ports = subcircuit_ports("spice/toucan.spice", "toucan")
    found = instance_nodes((ROOT / "benches" / "loop.py").read_text(), "toucan")
    assert len(found) == 1 and found[0] == ["vdd", "0"] + ports[2:]


def test_node_counts_are_checked():
    assert instance_nodes("xline a b\n+ c delayline\nxother a b delay\n", "delayline") == [["a", "b", "c"]]
