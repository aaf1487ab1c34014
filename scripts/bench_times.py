#!/usr/bin/env python3
# ============================================================================
# bench_times.py        Time of each bench in a sign-off run
# ============================================================================
"""Sum the run times of each bench of a `signoff run` from its run folders.

signoff writes a run's command file (run.log.cmd for a deck, command.log.cmd
for a command bench) just before it starts ngspice or the command, and the
run's log (and the post script's log) when it ends, so the
difference of their modification times is the run's wall time. Every ngspice
run is single-threaded, so on a machine with a core for each run this is
also its CPU time; where runs share cores it is an upper bound.
"""

import argparse
import sys
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_seconds(folder):
    """Wall time of one run folder, from its command file to its last log."""
    folder = Path(folder)
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).is_file()]
    ends = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).is_file()]
    if len(starts) != 1 or not ends:
        raise TimesError(f"{folder} has no single command file or no log")
    start = starts[0]
    seconds = max(path.stat().st_mtime for path in ends) - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder} ends before it starts")
    return seconds


def bench_times(spec):
    """Bench name to (number of runs, total seconds, longest run in seconds)."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"no run folder {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            times[bench.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise TimesError(f"{spec} holds no bench runs")
    return times


def main():
    parser = argparse.ArgumentParser(description="Run times of each bench of a sign-off run")
    parser.add_argument("spec", nargs="?", default="build/signoff/receiver/spec")
    args = parser.parse_args()
    try:
        times = bench_times(args.spec)
    except (OSError, TimesError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Minutes | Longest run (s) |")
    print("|---|---|---|---|")
    for name, (count, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {count} | {total / 60:.1f} | {longest:.0f} |")
    total = sum(value[1] for value in times.values())
    print(f"| all | {sum(value[0] for value in times.values())} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
