#!/usr/bin/env python3
# ============================================================================
# run_minutes.py  Minutes of each bench from a sign-off run folder
# ============================================================================

import argparse
import sys
from pathlib import Path


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# A run's time is that from its first file written (the deck or the command
# line) to its last (the log). Each run is one ngspice or tool thread, so on
# a machine with no more runs than cores this is its CPU time too.
def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise RunError(f"{folder}: {len(stamps)} files, a run needs its input and its log")
    return max(stamps) - min(stamps)


def bench_minutes(spec):
    """Minutes and run count of each bench folder under spec/."""
    if not spec.is_dir():
        raise RunError(f"no folder {spec}")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunError(f"{bench}: no run folders")
        benches[bench.name] = (sum(run_seconds(run) for run in runs) / 60, len(runs))
    if not benches:
        raise RunError(f"{spec}: no bench folders")
    return benches


def table(benches):
    lines = [f"{'bench':<12} {'runs':>5} {'minutes':>8}"]
    lines += [f"{name:<12} {runs:>5} {minutes:>8.1f}" for name, (minutes, runs) in benches.items()]
    lines.append(f"{'total':<12} {sum(runs for _, runs in benches.values()):>5} "
                 f"{sum(minutes for minutes, _ in benches.values()):>8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of each bench of a sign-off run")
    parser.add_argument("run", nargs="+", help="a configuration's folder, such as build/signoff/tiller_rom")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.run:
            print(f"{folder}:")
            print(table(bench_minutes(Path(folder) / "spec")))
    except RunError as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
