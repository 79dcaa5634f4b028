"""CPU time of a CI run by signoff bench, sampled from /proc.

A process counts with its last sample, so it loses up to one interval and a shorter one may be
missed entirely; the report prints the exact total of the run's children beside the sampled one.
"""
import json
import os
import signal
import sys
import time
from pathlib import Path


class ShareError(Exception):
    pass


def parse_stat(text):
    """(ppid, start ticks, cpu ticks) from the text of /proc/PID/stat."""
    close = text.rfind(")")
    if close < 0:
        raise ShareError(f"no command field in stat line: {text[:60]!r}")
    fields = text[close + 1:].split()
    if len(fields) < 20:
        raise ShareError(f"stat line has {len(fields)} fields after the command")
    try:
        ppid = int(fields[1])
        user, system = int(fields[11]), int(fields[12])
        start = int(fields[19])
    except ValueError as error:
        raise ShareError(f"stat line does not parse: {error}") from error
    return ppid, start, user + system


def run_key(folder):
    """'PARENT spec BENCH' for a folder inside a signoff run's spec/BENCH/, else None."""
    parts = Path(folder).parts
    for index in range(len(parts) - 2, 0, -1):
        if parts[index] == "spec":
            return f"{parts[index - 1]} spec {parts[index + 1]}"
    return None


def process_folder(pid, proc="/proc"):
    base = Path(proc) / str(pid)
    try:
        environment = (base / "environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry.split(b"=", 1)[1].decode(errors="replace")
    try:
        return os.readlink(base / "cwd")
    except OSError:
        return None


def sample(proc="/proc"):
    """{(pid, start): (key, cpu ticks)} for every process now alive."""
    seen = {}
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            text = (Path(proc) / entry / "stat").read_text()
        except OSError:
            continue
        _, start, ticks = parse_stat(text)
        folder = process_folder(entry, proc)
        key = run_key(folder) if folder else None
        seen[(int(entry), start)] = (key or "outside signoff", ticks)
    return seen


def merge(totals, snapshot):
    """Keep each process's largest sample; a process never loses time, so a smaller one is kept out."""
    for process, (key, ticks) in snapshot.items():
        if ticks < 0:
            raise ShareError(f"negative cpu ticks for process {process}")
        known = totals.get(process)
        if known is None or ticks >= known[1]:
            totals[process] = (key, ticks)
    return totals


def shares(totals, ticks_per_second):
    """{key: cpu seconds}, summed over processes."""
    result = {}
    for key, ticks in totals.values():
        result[key] = result.get(key, 0.0) + ticks / ticks_per_second
    return result


def write(path, totals, ticks_per_second, started):
    data = {"interval_start": started, "seconds": shares(totals, ticks_per_second)}
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True))


def watch(path, interval):
    ticks_per_second = os.sysconf("SC_CLK_TCK")
    totals = {}
    started = time.time()
    own = os.getpid()
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        snapshot = sample()
        snapshot = {process: value for process, value in snapshot.items() if process[0] != own}
        merge(totals, snapshot)
        write(path, totals, ticks_per_second, started)
        time.sleep(interval)
    write(path, totals, ticks_per_second, started)


def report(path, exact_seconds=None):
    """Lines of a table of cpu minutes by run folder group, largest first."""
    try:
        data = json.loads(Path(path).read_text())
        seconds = data["seconds"]
    except (OSError, ValueError, KeyError) as error:
        raise ShareError(f"cannot read the cpu shares in {path}: {error}") from error
    if not isinstance(seconds, dict) or not seconds:
        raise ShareError(f"{path} holds no cpu shares")
    total = sum(seconds.values())
    lines = [f"{'cpu min':>8}  {'share':>6}  run folder"]
    for key, value in sorted(seconds.items(), key=lambda item: -item[1]):
        lines.append(f"{value / 60:8.1f}  {100 * value / total:5.1f}%  {key}")
    lines.append(f"{total / 60:8.1f}  sampled in all")
    if exact_seconds is not None:
        lines.append(f"{exact_seconds / 60:8.1f}  user and system time of the run's children")
    return lines


def main(argv):
    if len(argv) >= 2 and argv[0] == "watch":
        interval = float(argv[2]) if len(argv) > 2 else 1.0
        watch(argv[1], interval)
        return 0
    if len(argv) >= 2 and argv[0] == "report":
        exact = float(argv[2]) if len(argv) > 2 else None
        try:
            print("\n".join(report(argv[1], exact)))
        except ShareError as error:
            print(f"cpushare: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python -m toucan.cpushare watch OUT.json [SECONDS] | report OUT.json "
          "[EXACT_SECONDS]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
