#!/usr/bin/env python3
"""Time of each run folder of a sign-off run, summed by bench, against each bench's limit.

A run's wall time is taken from the oldest to the newest file of its folder, so it counts the
simulations and the scripts of that run, and under load it is more than the run's own CPU time.
A command bench that prints cpu_minutes (the CPU time of every simulation it waited for) is
counted by that figure, because it runs several decks side by side.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

DEFAULT_MINUTES = 30  # sign-off's limit for a run without minutes
CPU_LINE = re.compile(r"(?m)^cpu_minutes = ([0-9.]+)\s*$")


def run_minutes(folder):
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        return 0.0
    return (max(times) - min(times)) / 60


def cpu_minutes(folder, wall):
    log = folder / "command.log"
    if log.is_file():
        match = CPU_LINE.search(log.read_text(errors="replace"))
        if match:
            return float(match[1])
    return wall


def limits(config):
    """minutes of each bench of a configuration."""
    data = tomllib.loads(Path(config).read_text())
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in data.get("bench", [])}


def table(spec, bench_limits):
    rows, total_wall, total_cpu = [], 0.0, 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = [folder for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not folders:
            continue
        walls = [run_minutes(folder) for folder in folders]
        cpus = [cpu_minutes(folder, wall) for folder, wall in zip(folders, walls)]
        total_wall += sum(walls)
        total_cpu += sum(cpus)
        limit = bench_limits.get(bench.name, DEFAULT_MINUTES)
        rows.append(f"| {bench.name} | {len(folders)} | {max(walls):.1f} | {limit} | "
                    f"{100 * max(walls) / limit:.0f}% | {sum(cpus):.1f} |")
    if not rows:
        raise ValueError(f"no run folders in {spec}")
    head = ["| bench | runs | longest run (min) | limit (min) | share of limit | core-minutes |",
            "|---|---|---|---|---|---|"]
    return head + rows + [f"| all | | | | | {total_cpu:.1f} |"], total_wall, total_cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="?", default="build/signoff/adc/spec", help="the spec folder of a run")
    parser.add_argument("--config", default="signoff/adc.toml", help="the configuration that set the limits")
    arguments = parser.parse_args()
    try:
        lines, _, _ = table(Path(arguments.spec), limits(arguments.config))
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
