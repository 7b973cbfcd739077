#!/usr/bin/env python3
"""Sequencer benches in Icarus"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import threading
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIME_LIMIT_S = 600

# The model's wake window is set to 33.4 ns, the latest end of the access inhibit
# over every corner and crossing (33.33 ns at ss, 1.62 V, 85 C in the record
# Corner crossings, section Wake), because the typical default would hide a
# wake count that is too short.
WAKE_PARAMETERS = ROOT / "tests" / "cases" / "model_worst_wake.params"


@dataclass
class Bench:
    top: str
    sources: list
    figure: str
    parameters: pathlib.Path = None


BENCHES = [
    Bench("sequencer_tb", ["tb/sequencer_tb.sv", "rtl/sequencer.sv", "model/bigkeep16.sv"], "failures",
          WAKE_PARAMETERS),
    Bench("reset_tb", ["tb/reset_tb.sv", "rtl/sequencer.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    """A bench that did not compile, run or print its figure"""


def figure(text, name):
    """The count printed exactly once as 'name = N' in a bench's output"""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    return values[0]


def compile_bench(bench, work):
    """Compile one bench into work, or raise BenchError"""
    missing = [source for source in bench.sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    if bench.parameters and not bench.parameters.is_file():
        raise BenchError(f"missing model parameters {bench.parameters}")

    image = work / f"{bench.top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", bench.top, *bench.sources]
    print(f"logic: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog did not run: {error}") from error
    for line in (result.stdout + result.stderr).splitlines():
        print(f"logic: iverilog: {line}", flush=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit code {result.returncode}")
    return image


def run_bench(bench, work):
    """Run one compiled bench, echo its progress lines and return its output"""
    image = compile_bench(bench, work)
    command = ["vvp", "-N", str(image)]
    if bench.parameters:
        command.append(f"+bigkeep16_params={bench.parameters}")
    print(f"logic: {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        raise BenchError(f"vvp did not run: {error}") from error

    # Kill a run that outlasts the limit, since a hung bench prints nothing.
    timer = threading.Timer(TIME_LIMIT_S, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(f"{bench.top}:"):
                print(line, end="", flush=True)
        process.wait()
    finally:
        timer.cancel()
    output = "".join(lines)
    log = work / f"{bench.top}.log"
    log.write_text(output)

    if process.returncode != 0:
        for line in lines[-20:]:
            print(f"logic: {bench.top}: {line}", end="")
        raise BenchError(f"vvp exited with code {process.returncode}, log in {log}")
    return output


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"logic: working in {work}", flush=True)

    figures = {}
    failed = False
    for bench in BENCHES:
        try:
            figures[bench.figure] = figure(run_bench(bench, work), bench.figure)
        except BenchError as error:
            print(f"logic: {bench.top} FAILED: {error}", flush=True)
            failed = True

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
