import json
import os

import pytest

from toucan import cpushare


def stat_line(pid, command, ppid, user, system, start):
    # fields 3 to 22 of /proc/PID/stat; utime and stime are 14 and 15, starttime 22
    fields = ["S", str(ppid)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 6 + [str(start)]
    return f"{pid} ({command}) " + " ".join(fields)


def test_stat_fields():
    assert cpushare.parse_stat(stat_line(42, "ngspice", 7, 300, 25, 9000)) == (7, 9000, 325)


def test_stat_with_spaces_and_parentheses_in_command():
    assert cpushare.parse_stat(stat_line(42, "a (b) c", 7, 2, 1, 5)) == (7, 5, 3)


@pytest.mark.parametrize("text", ["", "42 ngspice S 1 2 3", "42 (x) S 1 " + "y " * 30])
def test_garbled_stat_fails(text):
    with pytest.raises(cpushare.ShareError):
        cpushare.parse_stat(text)


def test_run_key_from_spec_folder():
    assert cpushare.run_key("/w/build/signoff/toucan/spec/pump/tt_s3") == "toucan spec pump"
    assert cpushare.run_key("/w/build/signoff/delayline/spec/line/slow_cold") == \
        "delayline spec line"
    assert cpushare.run_key("/w/build/signoff/toucan/spec/loop/tt/fit") == "toucan spec loop"


def test_run_key_outside_a_run():
    assert cpushare.run_key("/w") is None
    assert cpushare.run_key("/w/build/signoff/toucan/spec") is None


def test_merge_keeps_last_sample_and_tells_reused_pids_apart():
    totals = {}
    cpushare.merge(totals, {(10, 1): ("a", 100), (11, 1): ("b", 50)})
    cpushare.merge(totals, {(10, 1): ("a", 400)})
    # pid 10 reused by a later process
    cpushare.merge(totals, {(10, 900): ("b", 30)})
    assert cpushare.shares(totals, 100) == {"a": 4.0, "b": 0.8}


def test_merge_keeps_the_larger_of_two_samples_in_both_orders():
    first = cpushare.merge({}, {(1, 1): ("a", 300)})
    cpushare.merge(first, {(1, 1): ("a", 200)})
    second = cpushare.merge({}, {(1, 1): ("a", 200)})
    cpushare.merge(second, {(1, 1): ("a", 300)})
    assert cpushare.shares(first, 100) == cpushare.shares(second, 100) == {"a": 3.0}


def test_negative_ticks_fail():
    with pytest.raises(cpushare.ShareError):
        cpushare.merge({}, {(1, 1): ("a", -1)})


def test_report_orders_by_time_and_gives_shares(tmp_path):
    path = tmp_path / "cpu.json"
    path.write_text(json.dumps({"seconds": {"small": 60.0, "large": 180.0}}))
    lines = cpushare.report(path, exact_seconds=300.0)
    assert "large" in lines[1] and "75.0%" in lines[1]
    assert "small" in lines[2] and "25.0%" in lines[2]
    assert lines[3].split()[0] == "4.0"
    assert lines[4].split()[0] == "5.0"


@pytest.mark.parametrize("content", [None, "not json", "{}", '{"seconds": {}}'])
def test_missing_or_garbled_report_fails(tmp_path, content):
    path = tmp_path / "cpu.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(cpushare.ShareError):
        cpushare.report(path)


def test_sample_reads_this_process(tmp_path, monkeypatch):
    run = tmp_path / "build" / "signoff" / "toucan" / "spec" / "duty" / "tt"
    run.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    # the environment of /proc/self is the one the process started with, so read a child's
    pid = os.fork()
    if pid == 0:
        os.execvpe("sleep", ["sleep", "2"], dict(os.environ))
    try:
        import time
        time.sleep(0.3)
        snapshot = cpushare.sample()
        keys = [key for (process, _), (key, _) in snapshot.items() if process == pid]
        assert keys == ["toucan spec duty"]
    finally:
        os.kill(pid, 9)
        os.waitpid(pid, 0)
