#!/usr/bin/env python3
"""Wall time of each run folder of a sign-off run, summed by bench.

A run's time is taken from the oldest to the newest file of its folder, so it counts the
simulations and the scripts of that run, and under load it is more than the run's own CPU time.
"""

import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        return 0.0
    return (max(times) - min(times)) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="?", default="build/signoff/adc/spec", help="the spec folder of a run")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        print(f"no run folders in {spec}", file=sys.stderr)
        return 1
    total = 0.0
    print("| bench | runs | one run (min) | summed (min) |")
    print("|---|---|---|---|")
    for bench in benches:
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            continue
        total += sum(runs)
        print(f"| {bench.name} | {len(runs)} | {min(runs):.1f} to {max(runs):.1f} | {sum(runs):.1f} |")
    print(f"| all | | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
