#!/usr/bin/env python3
"""CPU time of a CI run by bench, fault and step"""

import argparse
import os
import re
import resource
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
STEP_VARIABLE = "CPU_STEP"
SAVE_EVERY = 30.0
COLUMNS = ["label", "pid", "start", "cpu_s", "command"]
TIMES = re.compile(r"^\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$")


class TableError(ValueError):
    """Samples or times that can't be read: the table must fail, not print a guess."""


# Reading /proc

def read_stat(text):
    """(ppid, start ticks, user + system ticks, command) from the text of /proc/PID/stat."""
    head, _, rest = text.rpartition(")")
    fields = rest.split()
    if not head or len(fields) < 20:
        raise TableError(f"not a /proc stat line: {text[:60]!r}")
    command = head.partition("(")[2]
    return int(fields[1]), int(fields[19]), int(fields[11]) + int(fields[12]), command


def run_folder(path):
    """The part of a path from build/signoff/ on, or None where it lies outside every signoff folder."""
    parts = Path(path).parts
    for k in range(len(parts) - 1):
        if parts[k] == "build" and parts[k + 1] == "signoff" and len(parts) > k + 3:
            return "/".join(parts[k + 2:])
    return None


def label(environ, cwd, argv=(), output=""):
    """What a process works for: a signoff run folder (its SIGNOFF_DIR, its working folder, the
    --out of a nested signoff run, or the log that its output goes to, as for a fault's build in
    signoff's copy of the project), a make step named by CPU_STEP, or other."""
    argv = list(argv)
    out = argv[argv.index("--out") + 1] if "--out" in argv[:-1] else None
    for place in (environ.get("SIGNOFF_DIR"), cwd, out, output):
        if place and (folder := run_folder(place)):
            return f"run:{folder}"
    if environ.get(STEP_VARIABLE):
        return f"step:{environ[STEP_VARIABLE]}"
    return "other"


def read_link(path):
    try:
        return os.readlink(path)
    except OSError:
        return ""


def read_argv(pid):
    try:
        return [word.decode(errors="replace") for word in Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")]
    except OSError:
        return []


def read_environ(pid):
    try:
        raw = Path(f"/proc/{pid}/environ").read_bytes()
    except OSError:
        return {}
    pairs = (item.partition(b"=") for item in raw.split(b"\0") if item)
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, _, value in pairs}


def scan():
    """Every readable process: pid -> (ppid, start, ticks, command)."""
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            found[int(entry.name)] = read_stat(Path(entry.path, "stat").read_text())
        except (OSError, TableError, ValueError):
            continue
    return found


def descendants(processes, ancestor):
    children = {}
    for pid, (ppid, *_) in processes.items():
        children.setdefault(ppid, []).append(pid)
    found, queue = set(), [ancestor]
    while queue:
        for child in children.get(queue.pop(), []):
            if child not in found:
                found.add(child)
                queue.append(child)
    return found


# Sampling

def save(records, path, final=False):
    """Writes the samples so far. Only the final file has the sampler's own row, so that the file of
    a sampler that broke off can't make a table."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines = ["\t".join(COLUMNS)]
    for (pid, start), (name, ticks, command) in sorted(records.items()):
        lines.append(f"{name}\t{pid}\t{start}\t{ticks / TICK:.2f}\t{command}")
    if final:
        lines.append(f"sampler\t{os.getpid()}\t0\t{own.ru_utime + own.ru_stime:.2f}\tcputime.py")
    temporary = Path(f"{path}.part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def sample(output, ancestor, interval):
    """Samples every descendant of ancestor until SIGTERM or until ancestor ends, keeping each
    process's last CPU time under the label it last had."""
    records = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    print(f"cputime: sampling the processes under {ancestor} every {interval:g} s into {output}", flush=True)
    saved = time.monotonic()
    while not stopping:
        processes = scan()
        if ancestor not in processes:
            break
        for pid in descendants(processes, ancestor) - {os.getpid()}:
            _, start, ticks, command = processes[pid]
            key = (pid, start)
            name = records.get(key, ("",))[0]
            if not name.startswith("run:"):
                cwd, log = (read_link(f"/proc/{pid}/{link}") for link in ("cwd", "fd/1"))
                name = label(read_environ(pid), cwd, read_argv(pid), log)
            records[key] = (name, max(ticks, records.get(key, ("", 0))[1]), command)
        if time.monotonic() - saved > SAVE_EVERY:
            save(records, output)
            saved = time.monotonic()
        time.sleep(interval)
    save(records, output, final=True)
    return 0


# The table

def read_samples(path):
    """Rows of (label, pid, start, cpu seconds, command) from a sample file; a garbled one raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such sample file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != COLUMNS:
        raise TableError(f"{path}: does not begin with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split("\t")
        try:
            if len(words) != 5 or not words[0]:
                raise ValueError
            cpu = float(words[3])
            if not 0 <= cpu < 1e7:
                raise ValueError
            rows.append((words[0], int(words[1]), int(words[2]), cpu, words[4]))
        except ValueError:
            raise TableError(f"{path}:{number}: not a sample row: {line!r}") from None
    if not any(row[0] == "sampler" for row in rows):
        raise TableError(f"{path}: has no sampler row, so the sampler did not finish")
    if all(row[0] == "sampler" for row in rows):
        raise TableError(f"{path}: holds no process but the sampler")
    return rows


def shell_cpu(text):
    """(the shell's own, its children's) user + system seconds from the two lines of bash's times."""
    lines = [line for line in text.splitlines() if line.strip()]
    matches = [TIMES.match(line) for line in lines]
    if len(lines) != 2 or not all(matches):
        raise TableError(f"not the output of bash's times: {text!r}")
    return tuple(60 * int(matched[1]) + float(matched[2]) + 60 * int(matched[3]) + float(matched[4])
                 for matched in matches)


POINT = re.compile(r"(.+?)((?:_[A-Za-z][A-Za-z0-9]*=[^_]*)*)(_sample_\d+)?")


def corner(point):
    """The corner of a run folder's name: tt_sample_3 and ss_cold_temp=-20 are runs at tt and ss_cold."""
    return POINT.fullmatch(point).group(1)


def place(name):
    """(group, key, run) of a label: a bench, a fault, a step or other."""
    if name.startswith("run:"):
        parts = name[4:].split("/")
        if len(parts) >= 4 and parts[1] == "faults":
            # A fault's nested run is under run/; its patch and build write logs beside it
            run = ("/".join(parts[4:]) or "-") if parts[3] == "run" else parts[3]
            return "fault", f"{parts[0]}:{parts[2]}", run
        if len(parts) >= 4 and parts[1] == "spec":
            return "bench", f"{parts[0]}:{parts[2]}", parts[3]
        return "signoff", f"{parts[0]}:{parts[1]}", "/".join(parts[2:]) or "-"
    if name.startswith("step:"):
        return "step", name[5:], "-"
    return "other", name, "-"


def summarise(rows):
    """{group: [(key, total, runs, largest run, its CPU)]}, each group largest first. Benches are
    summed over their corners and, in the group corner, at each corner with its samples."""
    runs = {}
    for name, _, _, cpu, _ in rows:
        group, key, run = place(name)
        keys = [(group, key)]
        if group == "bench":
            keys.append(("corner", f"{key} {corner(run)}"))
        for entry in keys:
            by_run = runs.setdefault(entry, {})
            by_run[run] = by_run.get(run, 0.0) + cpu
    table = {}
    for (group, key), by_run in runs.items():
        largest = min(by_run.items(), key=lambda item: (-item[1], item[0]))
        table.setdefault(group, []).append((key, sum(by_run.values()), len(by_run), *largest))
    for entries in table.values():
        entries.sort(key=lambda entry: (-entry[1], entry[0]))
    return table


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def whole_seconds(seconds):
    return f"{seconds:.0f}"


GROUPS = {"bench": "bench", "corner": "bench at corner", "fault": "fault", "signoff": "signoff",
          "step": "step", "other": "other"}


def report(rows, shell=None, wall=None):
    """The printed table: CPU minutes by bench, bench and corner, fault and step, and the totals.
    shell is (the CI shell's own, its children's) CPU seconds from bash's times."""
    table = summarise(rows)
    sampled = sum(row[3] for row in rows)
    lines = ["CPU time by bench, fault and step (user + system, sampled from /proc)", "",
             "| group | name | CPU min | CPU s | runs | largest run | its CPU s |",
             "|---|---|---|---|---|---|---|"]
    for group, title in GROUPS.items():
        for key, total, count, largest, largest_cpu in table.get(group, []):
            lines.append(f"| {title} | {key} | {minutes(total)} | {whole_seconds(total)} | {count} | {largest} "
                         f"| {whole_seconds(largest_cpu)} |")
    lines += ["", f"sampled: {minutes(sampled)} CPU min"]
    if shell is not None:
        own, children = shell
        # More sampled than bash saw reaped means that a process was counted twice or escaped
        if sampled > children * 1.01 + 1:
            raise TableError(f"{sampled:.0f} s sampled against {children:.0f} s of children's CPU time in bash's times")
        lines.append(f"CI shell: {own:.1f} CPU s; its children (bash times): {minutes(children)} CPU min, "
                     f"of which {minutes(children - sampled)} not sampled")
    if wall is not None:
        lines.append(f"wall: {minutes(wall)} min")
    lines += ["",
              "A process is read every sampling interval, so its CPU time after the last reading and every "
              "process shorter than an interval are left out. Those, and the package installs before "
              "sampling starts, are the part not sampled. A bench's runs are its corners and samples, and "
              "a fault's are every run that signoff made to plant it. Steps are those of make check "
              "(CPU_STEP), and other is make, signoff itself and the shells."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("sample", help="sample the processes under a pid until SIGTERM")
    sampler.add_argument("output", type=Path)
    sampler.add_argument("--ancestor", type=int, default=os.getppid())
    sampler.add_argument("--interval", type=float, default=0.5)
    tabler = commands.add_parser("table", help="print the table of a sample file")
    tabler.add_argument("samples", type=Path)
    tabler.add_argument("--times", type=Path, help="a file holding the output of bash's times in the CI shell")
    tabler.add_argument("--wall", type=float, help="the run's wall time in seconds")
    args = parser.parse_args(argv)

    if args.command == "sample":
        return sample(args.output, args.ancestor, args.interval)
    try:
        if args.times is not None and not args.times.is_file():
            raise TableError(f"{args.times}: no such file of bash's times")
        shell = shell_cpu(args.times.read_text()) if args.times is not None else None
        print(report(read_samples(args.samples), shell, args.wall))
    except TableError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
