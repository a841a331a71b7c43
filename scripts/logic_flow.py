import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_SUMMARY = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{match.group(1)} reads {match.group(2)!r}, not a number") from None
            if match.group(1).endswith("slack_ns") and not (math.isfinite(value) and abs(value) < 1e6):
                raise FlowError(f"{match.group(1)} = {match.group(2)}, so nothing was timed")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError("not printed: " + ", ".join(missing))
    return found


def route_violations(report, log):
    if not report.is_file():
        raise FlowError(f"no routing DRC report at {report}")
    if not log.is_file():
        raise FlowError(f"no detailed routing log at {log}")
    count = len(VIOLATION.findall(report.read_text(errors="replace")))
    summaries = ROUTE_SUMMARY.findall(log.read_text(errors="replace"))
    if not summaries:
        raise FlowError(f"no violation count in {log}")
    if int(summaries[-1]) != count:
        raise FlowError(f"{report} lists {count} violations and {log} ends on {summaries[-1]}")
    return count


def make_command(flow_home, work, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}", "NUM_CORES=1", *targets]


def flow_variables(flow_home, work, names):
    result = subprocess.run(make_command(flow_home, work, *(f"print-{name}" for name in names)),
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("make could not read the flow's variables\n" + result.stderr[-2000:])
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow left unset: " + ", ".join(missing))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.work
    if not folder:
        raise FlowError("set SIGNOFF_DIR or name a run folder")
    work = Path(folder).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    if work == flow_home or flow_home in work.parents:
        raise FlowError("the run folder must lie outside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    # FLOW
    # A run starts from nothing, so that no step is skipped on an older result.
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    variables = flow_variables(flow_home, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
                                                 "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    run(make_command(flow_home, work, "finish"), work / "flow.log", cwd=work)

    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    figures = {"route_violations": route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                                    Path(variables["LOG_DIR"]) / "5_2_route.log")}

    # TIMING
    names = ["setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2", "core_area_um2"]
    layout = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, found {libraries}")
        environment = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=variables["SDC_FILE"],
                           CORNER_LIBERTY=libraries[0], CORNER_REPORT=str(work / f"timing_{corner}.rpt"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)], log,
            cwd=work, env=environment)
        timed = read_figures(log.read_text(errors="replace"), names)
        figures[f"setup_slack_{corner}_ns"] = timed["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timed["hold_slack_ns"]
        layout = {name: timed[name] for name in names[2:]}

    figures.update(layout)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
