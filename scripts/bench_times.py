"""Run time of every bench run in a signoff run folder, from the files each run leaves.

A run starts when signoff writes its command line (run.log.cmd or command.log.cmd) and ends at the
last write of its log; a post script's own log counts to its run. The table gives, for each bench,
its slowest run and where it ran.
"""

import argparse
import pathlib
import sys


def run_seconds(folder):
    for start_name, logs in (("run.log.cmd", ("run.log", "post.log")), ("command.log.cmd", ("command.log",))):
        start = folder / start_name
        if start.is_file():
            ends = [(folder / name).stat().st_mtime for name in logs if (folder / name).is_file()]
            if not ends:
                raise ValueError(f"{folder}: the run left no log")
            return max(ends) - start.stat().st_mtime
    return None


def bench_times(spec):
    """{bench: [(seconds, where), ...]} for every run folder below spec/BENCH/."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.rglob("*") if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is not None:
                times.setdefault(bench.name, []).append((seconds, str(folder.relative_to(bench))))
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a signoff run folder, such as build/signoff/bhira_phase")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    if not spec.is_dir():
        print(f"bench_times: {spec} is not a folder", file=sys.stderr)
        return 1
    try:
        times = bench_times(spec)
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"bench_times: no run folders under {spec}", file=sys.stderr)
        return 1
    print("| bench | runs | slowest run | where | all runs, minutes |")
    print("|---|---|---|---|---|")
    for bench, runs in sorted(times.items(), key=lambda item: -max(item[1])[0]):
        slowest, where = max(runs)
        total = sum(seconds for seconds, _ in runs)
        print(f"| {bench} | {len(runs)} | {slowest / 60:.1f} min | {where} | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
