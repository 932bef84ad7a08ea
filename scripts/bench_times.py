#!/usr/bin/env python3
# ==============================================================================
# bench_times.py    Wall time of each bench run and fault of the last sign-off
# ==============================================================================
# A command's time runs from the last write of its .cmd file, which signoff
# writes as it starts the command, to the last write of its log. signoff writes
# a deck before a core is free and starts a post only when one is, so neither
# the deck nor the newest file of a run folder bounds the run.

import os
import sys

class TimesError(Exception):
    pass


# ==============================================================================
# File times
# ==============================================================================

def file_stamps(paths):
    """{log: (start, last write)} in seconds, the start from the log's .cmd file."""
    stamps = {}
    for path in paths:
        try:
            stamps[path] = (os.path.getmtime(path + ".cmd"), os.path.getmtime(path))
        except OSError as error:
            raise TimesError(f"no time for {path}: {error.strerror}") from None
    return stamps


# ==============================================================================
# Commands of a folder
# ==============================================================================

def command_logs(folder):
    """Logs of the commands that signoff ran in folder, each beside its .cmd."""
    names = set(os.listdir(folder))
    commands = sorted(name[:-len(".cmd")] for name in names if name.endswith(".log.cmd"))
    if not commands:
        raise TimesError(f"{folder}: no command ran here")
    unstarted = [name for name in commands if name not in names]
    if unstarted:
        raise TimesError(f"{folder}: {', '.join(unstarted)} never started")
    return [os.path.join(folder, name) for name in commands]


def span(logs, stamps):
    """Summed time of the logs, with the first start and the last write."""
    busy, first, last = 0.0, None, None
    for path in logs:
        start, modified = stamps[path]
        if modified < start:
            raise TimesError(f"{path}: last written before its command started")
        busy += modified - start
        first = start if first is None else min(first, start)
        last = modified if last is None else max(last, modified)
    return busy, first, last


def subfolders(folder):
    return [os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, name))]


def spec_runs(spec):
    """{bench: [log lists of its runs]} of a spec folder."""
    benches = {}
    for bench in subfolders(spec):
        runs = [command_logs(run) for run in subfolders(bench)]
        if not runs:
            raise TimesError(f"{bench}: no runs")
        benches[os.path.basename(bench)] = runs
    if not benches:
        raise TimesError(f"{spec}: no bench ran")
    return benches


# ==============================================================================
# Tables
# ==============================================================================

def bench_rows(benches, stamps):
    """(bench, runs, mean s, longest s, total s) of each bench."""
    rows = []
    for bench, runs in benches.items():
        times = [span(logs, stamps)[0] for logs in runs]
        rows.append((bench, len(times), sum(times) / len(times), max(times), sum(times)))
    return rows


def fault_rows(faults, stamps):
    """(fault, wall s, {bench: (runs, total s)}) of each fault, from its own
    commands and the runs of its spec rerun."""
    rows = []
    for name, (logs, benches) in faults.items():
        _, first, last = span(logs, stamps)
        reruns = {bench: (len(runs), sum(span(run, stamps)[0] for run in runs))
                  for bench, runs in benches.items()}
        rows.append((name, last - first, reruns))
    return rows


def collect(root):
    """Logs of the spec runs and of each fault under a sign-off folder, which
    must hold at least one of the two."""
    spec = os.path.join(root, "spec")
    folder = os.path.join(root, "faults")
    if not os.path.isdir(spec) and not os.path.isdir(folder):
        raise TimesError(f"no spec runs or faults under {root}")
    benches = spec_runs(spec) if os.path.isdir(spec) else {}
    faults = {}
    if os.path.isdir(folder):
        for fault in subfolders(folder):
            rerun = os.path.join(fault, "run", "spec")
            faults[os.path.basename(fault)] = (command_logs(fault),
                                               spec_runs(rerun) if os.path.isdir(rerun) else {})
        if not faults:
            raise TimesError(f"{folder}: no fault ran")
    return benches, faults


def every_log(benches, faults):
    paths = [path for runs in benches.values() for logs in runs for path in logs]
    for logs, reruns in faults.values():
        paths += logs
        paths += [path for runs in reruns.values() for run in runs for path in run]
    return paths


def report(root, stamper=file_stamps):
    benches, faults = collect(root)
    stamps = stamper(every_log(benches, faults))
    lines = []
    if benches:
        lines.append(f"{'bench':<16}{'runs':>6}{'mean s':>10}{'max s':>10}{'total s':>10}")
        for bench, count, mean, longest, total in bench_rows(benches, stamps):
            lines.append(f"{bench:<16}{count:>6}{mean:>10.1f}{longest:>10.1f}{total:>10.1f}")
    else:
        lines.append("no spec runs")
    lines.append("")
    if not faults:
        lines.append("no planted faults ran")
        return lines
    lines.append(f"{'fault':<26}{'wall s':>10}  reruns")
    for name, wall, reruns in fault_rows(faults, stamps):
        reran = ", ".join(f"{bench} {count} runs {total:.1f} s"
                          for bench, (count, total) in reruns.items()) or "none"
        lines.append(f"{name:<26}{wall:>10.1f}  {reran}")
    return lines


def main(root="build/signoff/qvco"):
    try:
        lines = report(root)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
