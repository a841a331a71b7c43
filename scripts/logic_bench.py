#!/usr/bin/env python3
"""Failure count of the logic_bench testbench, built with Icarus from the sources in the working directory."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The sources are taken from the working directory, never from build/, because a fault is
# patched into a copy of the project and the bench must see the patched RTL.
SOURCE_FOLDERS = ("rtl", "model")
SHOWN_LINES = 20


class BenchError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("no run folder: name one or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def sources(top, root):
    files = []
    for name in SOURCE_FOLDERS:
        found = sorted((root / name).glob("*.sv"))
        if not found:
            raise BenchError(f"no {name}/*.sv in {root}")
        files += found
    bench = root / "benches" / f"{top}.sv"
    if not bench.is_file():
        raise BenchError(f"{bench} is missing")
    return files + [bench]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def log_tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def simulate(top, folder, root):
    image = folder / f"{top}.vvp"
    build_log = folder / f"{top}.build.log"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources(top, root))]
    build = subprocess.run(command, capture_output=True, text=True)
    build_log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog exited with {build.returncode}, see {build_log}\n"
                         + log_tail(build.stdout + build.stderr))

    run_log = folder / f"{top}.log"
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    run_log.write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}, see {run_log}\n" + log_tail(log))
    return log


def read_count(log, name, marker):
    """The count that the bench prints once at its end, checked against its marked lines."""
    counts = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
    if not counts:
        raise BenchError(f"no '{name} = N' line, so the bench did not reach its end")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} lines of '{name} = N', expected one")
    count = int(counts[0])
    marked = [line for line in log.splitlines() if line.startswith(marker)]
    if len(marked) != count:
        raise BenchError(f"{name} = {count}, but the log holds {len(marked)} lines starting with {marker}")
    return count, marked


def report(top, name, marker, argv):
    folder = run_folder(argv)
    log = simulate(top, folder, Path.cwd())
    count, marked = read_count(log, name, marker)
    for line in marked[:SHOWN_LINES]:
        print(line, file=sys.stderr)
    if len(marked) > SHOWN_LINES:
        print(f"{len(marked) - SHOWN_LINES} more in {folder / (top + '.log')}", file=sys.stderr)
    print(f"{name} = {count}")
    return 0


def main(top, name, marker):
    try:
        return report(top, name, marker, sys.argv)
    except (BenchError, OSError) as error:
        print(f"{top}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main("logic_bench", "failures", "FAIL"))
