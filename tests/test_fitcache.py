import json
import re
import shutil
import threading
import time
from pathlib import Path

import pytest

from toucan import fit

CASES = Path(__file__).resolve().parent / "cases"
PARAMETERS = {"pump": {"resistance": 23456.789012345678, "up_gain": 1.0312},
              "fit": {"measured_cells": 11.0, "line_worst_error": 0.0123}}


def project(root):
    """A small project: the fit's own sources and folders, and the decks of one run folder."""
    for name in fit.FIT_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"# {name}\n")
    for folder, _ in fit.FIT_FOLDERS:
        (root / folder).mkdir(exist_ok=True)
    (root / "model" / "pump.sv").write_text("parameter real resistance = 20e3;\n")
    (root / "spice" / "pump.spice").write_text((CASES / "fitcache_pump.spice").read_text())
    return run_folder(root, "loop")


def run_folder(root, bench):
    folder = root / "build" / bench
    folder.mkdir(parents=True)
    for name in ("fitcache_header.spice", "fitcache_cells.spice", "fitcache_pump.spice"):
        shutil.copy(CASES / name, folder / name)
    cells = folder / "fitcache_cells.spice"
    cells.write_text(cells.read_text().replace("bench loop", f"bench {bench}"))
    return folder / "fitcache_header.spice", cells


def test_same_inputs_give_the_same_key_in_any_run_folder(tmp_path):
    header, netlist = project(tmp_path)
    key = fit.fit_key(header, netlist, 1.8, tmp_path)
    assert fit.fit_key(header, netlist, 1.8, tmp_path) == key
    assert len(key) == 64
    # the model bench's copies differ in their folder and their title comment alone
    other_header, other_netlist = run_folder(tmp_path, "model")
    assert fit.fit_key(other_header, other_netlist, 1.8, tmp_path) == key


@pytest.mark.parametrize("change", ["netlist", "included", "supply", "source", "model", "spice"])
def test_a_changed_input_changes_the_key(tmp_path, change):
    header, netlist = project(tmp_path)
    key = fit.fit_key(header, netlist, 1.8, tmp_path)
    vdd = 1.8
    if change == "netlist":
        netlist.write_text(netlist.read_text().replace("w=1 ", "w=2 "))
    elif change == "included":
        included = netlist.parent / "fitcache_pump.spice"
        included.write_text(included.read_text().replace("w=35 l=35", "w=3.5 l=3.5"))
    elif change == "supply":
        vdd = 1.62
    elif change == "source":
        (tmp_path / "python" / "toucan" / "fit.py").write_text("# changed\n")
    elif change == "model":
        (tmp_path / "model" / "pump.sv").write_text("parameter real resistance = 21e3;\n")
    else:
        (tmp_path / "spice" / "pump.spice").write_text("* changed\n.subckt pump a\n.ends\n")
    assert fit.fit_key(header, netlist, vdd, tmp_path) != key


def test_comments_and_blank_lines_leave_the_key(tmp_path):
    header, netlist = project(tmp_path)
    key = fit.fit_key(header, netlist, 1.8, tmp_path)
    netlist.write_text("* another title\n\n" + netlist.read_text() + "\n* end\n")
    assert fit.fit_key(header, netlist, 1.8, tmp_path) == key


def test_a_missing_include_fails(tmp_path):
    header, netlist = project(tmp_path)
    (netlist.parent / "fitcache_pump.spice").unlink()
    with pytest.raises(fit.FitError):
        fit.fit_key(header, netlist, 1.8, tmp_path)


def counting_measure(calls, parameters=PARAMETERS, pause=0.0):
    def measure(header, netlist, vdd, workdir):
        calls.append(vdd)
        time.sleep(pause)
        return parameters
    return measure


def test_a_hit_returns_the_parameters_of_the_miss(tmp_path):
    header, netlist = project(tmp_path)
    calls = []
    cache = tmp_path / "build" / "fitcache"
    first, cached = fit.measure_cached(header, netlist, 1.8, tmp_path, cache,
                                       counting_measure(calls), tmp_path)
    assert not cached and first == PARAMETERS
    second, cached = fit.measure_cached(header, netlist, 1.8, tmp_path, cache,
                                        counting_measure(calls), tmp_path)
    assert cached and second == first and calls == [1.8]
    # another supply is another entry
    _, cached = fit.measure_cached(header, netlist, 1.62, tmp_path, cache,
                                   counting_measure(calls), tmp_path)
    assert not cached and calls == [1.8, 1.62]
    assert not list(cache.glob("*.part"))


def test_a_bench_waits_for_the_one_measuring(tmp_path):
    header, netlist = project(tmp_path)
    calls = []
    cache = tmp_path / "fitcache"
    results = []

    def second_bench():
        results.append(fit.measure_cached(header, netlist, 1.8, tmp_path, cache,
                                          counting_measure(calls), tmp_path))

    waiter = threading.Thread(target=second_bench)

    def first_measure(header, netlist, vdd, workdir):
        waiter.start()
        time.sleep(0.5)
        calls.append(vdd)
        return PARAMETERS

    first, cached = fit.measure_cached(header, netlist, 1.8, tmp_path, cache, first_measure,
                                       tmp_path)
    waiter.join(timeout=10)
    assert not cached and calls == [1.8]
    assert results == [(first, True)]


def test_a_failed_measurement_writes_no_entry(tmp_path):
    header, netlist = project(tmp_path)
    cache = tmp_path / "fitcache"

    def failing(header, netlist, vdd, workdir):
        raise fit.FitError("missing from the simulation output: replica_v")

    with pytest.raises(fit.FitError):
        fit.measure_cached(header, netlist, 1.8, tmp_path, cache, failing, tmp_path)
    assert not list(cache.glob("*.json")) and not list(cache.glob("*.part"))


@pytest.mark.parametrize("garble", ["truncated", "empty", "other key", "no parameters",
                                    "text value", "infinite value", "empty block", "list"])
def test_a_garbled_entry_fails(tmp_path, garble):
    header, netlist = project(tmp_path)
    cache = tmp_path / "fitcache"
    calls = []
    fit.measure_cached(header, netlist, 1.8, tmp_path, cache, counting_measure(calls), tmp_path)
    entry = next(cache.glob("*.json"))
    whole = json.loads(entry.read_text())
    if garble == "truncated":
        text = entry.read_text()[:-20]
    elif garble == "empty":
        text = ""
    elif garble == "other key":
        text = json.dumps(dict(whole, key="0" * 64))
    elif garble == "no parameters":
        text = json.dumps({"key": whole["key"]})
    elif garble == "text value":
        whole["parameters"]["pump"]["resistance"] = "23456"
        text = json.dumps(whole)
    elif garble == "infinite value":
        text = re.sub(r'"resistance": [^,\n]+', '"resistance": Infinity', entry.read_text())
        assert "Infinity" in text
    elif garble == "empty block":
        whole["parameters"]["pump"] = {}
        text = json.dumps(whole)
    else:
        text = json.dumps([whole])
    entry.write_text(text)
    with pytest.raises(fit.FitError):
        fit.measure_cached(header, netlist, 1.8, tmp_path, cache, counting_measure(calls),
                           tmp_path)
    assert calls == [1.8]


def test_parameters_that_are_not_numbers_are_not_cached(tmp_path):
    header, netlist = project(tmp_path)
    cache = tmp_path / "fitcache"
    bad = {"pump": {"resistance": "high"}}
    with pytest.raises(fit.FitError):
        fit.measure_cached(header, netlist, 1.8, tmp_path, cache, counting_measure([], bad),
                           tmp_path)
    assert not list(cache.glob("*.json"))
