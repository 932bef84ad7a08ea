#!/usr/bin/env python3
# ==============================================================================
# bench_times.py    Wall time of each bench run of the last sign-off
# ==============================================================================
# A run's time is taken from its deck's write to the newest file in its folder.

import os
import sys


def run_seconds(folder):
    files = [os.path.join(folder, name) for name in os.listdir(folder)]
    start = min(os.path.getmtime(path) for path in files if path.endswith((".sp", ".cmd")))
    end = max(os.path.getmtime(path) for path in files)
    return end - start


def main(root="build/signoff/qvco/spec"):
    if not os.path.isdir(root):
        print(f"bench_times: no runs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'mean s':>10}{'max s':>10}")
    for bench in sorted(os.listdir(root)):
        path = os.path.join(root, bench)
        if not os.path.isdir(path):
            continue
        times = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                 if os.path.isdir(os.path.join(path, run)) and os.listdir(os.path.join(path, run))]
        if times:
            print(f"{bench:<14}{len(times):>6}{sum(times) / len(times):>10.1f}{max(times):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
