"""Sequencer through the OpenROAD flow"""
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORES = os.environ.get("FLOW_CORES", "2")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def route_violations(metrics_path):
    """Detailed-route violations from the route stage's metrics"""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FigureError(f"{metrics_path} holds no metrics")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{metrics_path} has no count of detailed-route violations")
    return value


def corner_slack(report_path):
    """Worst of the set-up and hold slack in a corner's report, in ns"""
    text = read_text(report_path)
    if not re.search(r"^\s*time 1ns\s*$", text, re.MULTILINE):
        raise FigureError(f"{report_path} does not give its time unit as 1ns")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if found is None:
            raise FigureError(f"{report_path}: unread line '{line.strip()}'")
        side, value = found.groups()
        if side in slacks:
            raise FigureError(f"{report_path} gives the {side} slack twice")
        try:
            slacks[side] = float(value)
        except ValueError as error:
            raise FigureError(f"{report_path}: {side} slack '{value}' is not a number") from error
        if not math.isfinite(slacks[side]):
            raise FigureError(f"{report_path}: {side} slack is {value}, so no path was timed")
    for side, check in (("max", "set-up"), ("min", "hold")):
        if side not in slacks:
            raise FigureError(f"{report_path} has no {check} slack")
    return min(slacks.values())


def make_variables(command, names, folder):
    """Values of the flow's own variables, as its Makefile sets them"""
    result = subprocess.run(command + [f"print-{name}" for name in names], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise FigureError(f"make could not print the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FigureError(f"the flow sets no {', '.join(missing)}")
    return values


def run_times(time_path):
    """Wall and CPU seconds from a /usr/bin/time -v log"""
    text = read_text(time_path)
    found = {}
    for key, pattern in (("user", r"User time \(seconds\): (\S+)"), ("system", r"System time \(seconds\): (\S+)"),
                         ("wall", r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)")):
        match = re.search(pattern, text)
        if match is None:
            raise FigureError(f"{time_path} has no {key} time")
        found[key] = match.group(1)
    wall = 0.0
    for part in found["wall"].split(":"):
        wall = wall * 60 + float(part)
    return wall, float(found["user"]) + float(found["system"])


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FigureError("FLOW_HOME is not set")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    make = ["make", "--no-print-directory", "-f", str(pathlib.Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", f"NUM_CORES={CORES}"]

    # run the stock flow to the final database
    print(f"flow: running the OpenROAD flow in {orfs} on {CORES} cores", flush=True)
    log = work / "flow.log"
    time_log = work / "flow_time.log"
    with open(log, "w") as output:
        result = subprocess.run(["/usr/bin/time", "-v", "-o", str(time_log)] + make + ["finish"],
                                cwd=orfs, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        print("".join(read_text(log).splitlines(keepends=True)[-20:]), end="")
        raise FigureError(f"the flow failed with exit status {result.returncode}, see {log}")
    wall, cpu = run_times(time_log)
    print(f"flow: finished in {wall:.1f} s wall and {cpu:.1f} s CPU", flush=True)

    # time each corner alone
    variables = make_variables(make, ["CORNERS", "RESULTS_DIR", "LOG_DIR", "SEQUENCER_SDC"], orfs)
    libraries = make_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in variables["CORNERS"]], orfs)
    results = variables["RESULTS_DIR"][0]
    slacks = {}
    for corner in variables["CORNERS"]:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"]
        report = work / f"slack_{corner}.rpt"
        report.unlink(missing_ok=True)
        print(f"flow: timing the final database at the {corner} corner", flush=True)
        environment = dict(os.environ, CORNER_LIBERTY=" ".join(liberty), RESULTS_DIR=results,
                           SEQUENCER_SDC=variables["SEQUENCER_SDC"][0], SLACK_REPORT=str(report))
        with open(work / f"slack_{corner}.log", "w") as output:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", str(SLACK_SCRIPT)],
                                    cwd=orfs, env=environment, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode:
            raise FigureError(f"timing at the {corner} corner failed, see {output.name}")
        slacks[corner] = corner_slack(report)

    # count the route violations
    metrics = pathlib.Path(variables["LOG_DIR"][0]) / "5_2_route.json"
    return route_violations(metrics), slacks


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    try:
        violations, slacks = run_flow(work)
        figures = [("route_violations", str(violations))]
        for corner in ("slow", "fast"):
            if corner not in slacks:
                raise FigureError(f"the flow has no {corner} corner")
            figures.append((f"slack_{corner}_ns", f"{slacks[corner]:.4f}"))
    except FigureError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    # print the figures
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
