#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py    bench run times from sign-off folders
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# files that signoff writes when it starts a run's deck or command
STARTS = ("run.log.cmd", "command.log.cmd")


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Span of the file times of one run folder, from its netlists to its last result."""
    times = [entry.stat().st_mtime for entry in Path(folder).iterdir() if entry.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder} holds too few files to time")
    return max(times) - min(times)


def bench_runs(signoff_folder):
    """Seconds of every run, by the folder above it (spec/BENCH, or the same under a fault)."""
    root = Path(signoff_folder)
    if not (root / "spec").is_dir():
        raise RunTimeError(f"{root} has no spec folder, so it is no sign-off run")

    groups = {}
    for folder, _, files in os.walk(root):
        path = Path(folder)
        # a fault's own folder wraps the bench runs below it
        if path.parent.parent.name == "spec" and any(name in files for name in STARTS):
            key = str(path.parent.relative_to(root))
            groups.setdefault(key, []).append(run_seconds(path))
    if not groups:
        raise RunTimeError(f"{root} holds no bench run")
    return groups


def table(folders):
    """Rows of configuration, bench, runs, longest run and sum, both in minutes."""
    rows = []
    for folder in folders:
        name = Path(folder).name
        for key, seconds in sorted(bench_runs(folder).items()):
            rows.append((name, key, len(seconds), max(seconds) / 60, sum(seconds) / 60))
    return rows


def main(folders):
    if not folders:
        print("usage: run_times.py build/signoff/NAME ...", file=sys.stderr)
        return 2
    try:
        rows = table(folders)
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1

    print(f"{'Configuration':14} {'Bench':40} {'Runs':>5} {'Longest':>8} {'Sum':>8}")
    for name, key, runs, longest, total in rows:
        print(f"{name:14} {key:40} {runs:5d} {longest:8.2f} {total:8.1f}")
    print(f"{'total':14} {'':40} {sum(row[2] for row in rows):5d} {'':8} "
          f"{sum(row[4] for row in rows):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
