#!/usr/bin/env python3
"""Timed model records"""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sim_record  # noqa: E402

MODEL = ROOT / "model" / "bigkeep16.sv"
WAKE_BENCH = ROOT / "model" / "wake_phase_tb.sv"
FIGURES_BENCH = ROOT / "model" / "figures_tb.sv"
PERIOD_NS = 10.0
AGREEMENT_PCT = 15.0  # the model bench's agreement rows
PHASE_STEP_NS = 0.1
PHASE_COUNT = 100
SAME_PHASE_NS = 1e-3
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
SLEEP_LINE = re.compile(r"sleep_ua (\S+) = (\S+)")
TRACE_LINE = re.compile(r"(clk|sleep|q|word|end) (\S+)(?: (\S+))?")
COMMIT_LINE = re.compile(r"# commit (\S+)")
TRANSISTOR_HEADER = "Release after the edge (ns)"


class RecordError(Exception):
    """A run, a trace or a document that gives no figure"""


def log(text):
    print(f"model_records: {text}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(text):
    """The "name = value" lines of a log as {name: value}"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match[1]] = number(match[2], match[1])
    return figures


def read_params(path):
    """A model parameter file of "name value" lines as {name: value}"""
    figures = {}
    for count, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path} line {count} is not read: {line!r}")
        figures[fields[0]] = number(fields[1], f"{path} line {count}")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where} gives no {name}")
    return figures[name]


# model runs in Icarus

def icarus(bench, top, params, arguments=()):
    """Output of one model testbench run on a parameter file"""
    for source in (bench, MODEL):
        if not source.is_file():
            raise RecordError(f"missing {source}")
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / "bench.vvp"
        commands = [
            ["iverilog", "-g2012", "-o", str(image), "-s", top, str(bench), str(MODEL)],
            ["vvp", "-n", str(image), f"+bigkeep16_params={params}", *arguments],
        ]
        for command in commands:
            try:
                result = subprocess.run(command, capture_output=True, text=True, timeout=600)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise RecordError(f"{command[0]} did not finish: {error}") from error
            if result.returncode != 0 or "fatal" in result.stdout.lower() or result.stderr.strip():
                tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
                raise RecordError(f"{command[0]} failed on {params}: {' / '.join(tail)}")
    return result.stdout


def model_figures(params):
    """Access time, differential and sleep current of the model on a parameter file"""
    text = icarus(FIGURES_BENCH, "figures_tb", params)
    figures = read_figures(text)
    sleep = {}
    for line in text.splitlines():
        if match := SLEEP_LINE.fullmatch(line.strip()):
            sleep[number(match[1], "temperature")] = number(match[2], "sleep_ua")
    for name in ("access_ns", "differential_mv"):
        need(figures, name, f"the model on {params}")
    if not sleep:
        raise RecordError(f"the model on {params} gives no sleep current")
    return figures, sleep


# wake time over the release phase

def wake_sweep(text):
    """Release after the rising edge and wake time of every sleep in a trace, in ns

    The wake time runs from SLEEP falling to the first Q that shows the word,
    and every later Q until the next sleep must show it too.
    """
    word = None
    edge = None
    release = None
    offset = None
    first = None
    ended = False
    results = []

    def close(at):
        if first is None:
            raise RecordError(f"no correct Q after the release at {release:.4f} ns (until {at:.4f} ns)")
        results.append((offset, round(first - release, 4)))

    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        match = TRACE_LINE.fullmatch(line)
        if not match:
            raise RecordError(f"trace line {count} is not read: {line!r}")
        kind, first_field, second_field = match.groups()
        if kind == "word":
            word = first_field.lower()
            continue
        at = number(first_field, f"trace line {count}")
        if kind == "end":
            ended = True
        elif kind == "clk":
            edge = at
        elif kind == "sleep" and second_field == "0":
            if edge is None:
                raise RecordError(f"SLEEP falls at {at:.4f} ns before any clock edge")
            release, offset, first = at, round(at - edge, 4), None
        elif kind == "sleep" and release is not None:
            close(at)
            release = None
        elif kind == "q" and release is not None:
            if word is None:
                raise RecordError("the trace names no retained word")
            value = (second_field or "").lower()
            if first is None and value == word:
                first = at
            elif first is not None and value != word:
                raise RecordError(f"Q shows {value} at {at:.4f} ns after a correct read")
    if not ended:
        raise RecordError("the model trace does not reach its end")
    if release is not None:
        close(math.inf)
    if not results:
        raise RecordError("the model trace holds no release")
    return results


def worst_phase(results):
    """The (release, wake) pair of the longest wake"""
    if not results:
        raise RecordError("no wake time")
    return max(results, key=lambda pair: pair[1])


def transistor_wake(text):
    """The transistor sweep's table as {release: (t_inhibit, t_wake)}, in ns"""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == f"* - {TRANSISTOR_HEADER}")
    except StopIteration:
        raise RecordError(f"no table headed {TRANSISTOR_HEADER!r}") from None
    cells = []
    for line in lines[start + 3:]:
        stripped = line.strip()
        if not stripped:
            break
        if not stripped.startswith(("* - ", "- ")):
            raise RecordError(f"the wake table holds a line that is not read: {stripped!r}")
        cells.append(stripped.split("- ", 1)[1])
    if not cells or len(cells) % 3:
        raise RecordError(f"the wake table has {len(cells)} cells, not rows of three")
    table = {}
    for index in range(0, len(cells), 3):
        release, inhibit, wake = (number(cell, "the wake table") for cell in cells[index:index + 3])
        table[release] = (inhibit, wake)
    return table


def matching(results, release):
    for offset, wake in results:
        if abs(offset - release) < SAME_PHASE_NS:
            return wake
    return None


def worst_window(table):
    """The releases between which the transistor's worst wake lies, the sample before it excluded"""
    releases = sorted(table)
    worst = max(releases, key=lambda release: table[release][1])
    index = releases.index(worst)
    before = releases[index - 1] - (PERIOD_NS if index == 0 else 0.0)
    return before, worst


def in_window(release, window):
    before, worst = window
    for shifted in (release, release - PERIOD_NS, release + PERIOD_NS):
        if before < shifted <= worst + SAME_PHASE_NS:
            return True
    return False


def taking_edge(release, wake):
    """The rising edge, after the one before the release, whose access gives the first correct Q"""
    if wake is None:
        return None
    return math.floor((release + wake) / PERIOD_NS) * PERIOD_NS


def error_pct(model, transistor):
    if transistor is None or model is None:
        return None
    if transistor <= 0:
        raise RecordError(f"transistor figure {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


# sleep current over temperature

def sleep_points(logs):
    """Sleep current of every sleep run in the logs as {temperature: uA}, failures as None.

    A temperature takes the figure of the last log that gives one, so a failed
    run does not hide one that finished.
    """
    points = {}
    for saved in logs:
        for run in saved["runs"]:
            if run["bench"] != "sleep":
                continue
            match = re.search(r"temp=(\S+)", run["at"])
            if not match:
                raise RecordError(f"the sleep run at {run['corner']} {run['at']} names no temperature")
            temperature = number(match[1], "temperature")
            current = sim_record.figure(run, "i_sleep_ua")
            if current is not None or temperature not in points:
                points[temperature] = current
    if not points:
        raise RecordError("no sleep run in the logs")
    return points


# checks

class Checks:
    """Every check of the record with its result, failures included"""

    def __init__(self):
        self.rows = []

    def add(self, name, figure, limit, met):
        self.rows.append([name, figure, limit, "met" if met else "failed"])
        log(f"{name}: {figure} ({limit}) {'met' if met else 'FAILED'}")

    def failed(self, name, reason):
        self.add(name, "none", reason, False)

    @property
    def all_met(self):
        return bool(self.rows) and all(row[3] == "met" for row in self.rows)


def shown(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def run_commit(path):
    for line in pathlib.Path(path).read_text().splitlines()[:3]:
        if match := COMMIT_LINE.fullmatch(line.strip()):
            return match[1]
    return "unknown"


# record sections

def wake_record(run, transistor_doc, checks, folder):
    """Wake time over the release phase at the run's corner, against the transistor sweep"""
    params = pathlib.Path(run) / "params.txt"
    lines = ["Wake time over the release phase", "--------------------------------", ""]
    try:
        if not params.is_file():
            raise RecordError(f"no {params}")
        figures = read_params(params)
        inhibit, setup = need(figures, "t_inhibit_ns", params), need(figures, "setup_ce_ns", params)
        model_access, _ = model_figures(params)
        log(f"model wake sweep on {params}")
        results = wake_sweep(icarus(WAKE_BENCH, "wake_phase_tb", params, [f"+phase_step={PHASE_STEP_NS}", f"+phase_count={PHASE_COUNT}"]))
    except RecordError as error:
        checks.failed("wake sweep (model)", str(error))
        return lines + [f"The model gave no wake sweep: {error}.", ""], None
    worst = worst_phase(results)

    lines += [
        "The host reads the retained word in every cycle, and SLEEP is released at",
        f"{len(results)} phases {PHASE_STEP_NS:g} ns apart after a rising edge of a {PERIOD_NS:g} ns clock.",
        "The model takes an access once the inhibit has ended a CE set-up time",
        f"before the edge, which with these figures is {inhibit:.2f} + {setup:.3f} ns after",
        "the release. The first edge after that returns the word an access time later.",
        "The table gives the model's wake time, SLEEP falling to the first correct Q,",
        "by the release after the edge (the row gives the whole nanoseconds and the",
        "column the tenths).", "",
    ]
    grid = {round(release * 10): wake for release, wake in results}
    rows = [[f"{whole:g}", *(shown(grid.get(whole * 10 + tenth)) for tenth in range(10))] for whole in range(int(PERIOD_NS))]
    lines += sim_record.table(["Release (ns)", *(f"+{tenth / 10:.1f}" for tenth in range(10))], rows)
    lines += [
        f"The longest wake in the model is {worst[1]:.3f} ns, after a release {worst[0]:.1f} ns after",
        f"the edge. The access time of the model is {model_access['access_ns']:.3f} ns.", "",
    ]

    # compare at the transistor releases
    try:
        table = transistor_wake(pathlib.Path(transistor_doc).read_text())
    except (OSError, RecordError) as error:
        checks.failed("wake against the transistor sweep", str(error))
        return lines + [f"The transistor sweep could not be read: {error}.", ""], results
    rows = []
    for release in sorted(table):
        transistor_inhibit, transistor = table[release]
        model = matching(results, release)
        error = error_pct(model, transistor)
        met = error is not None and error <= AGREEMENT_PCT
        checks.add(f"wake at {release:g} ns after the edge", f"{shown(model)} against {shown(transistor)} ns, {shown(error, 2)} %",
                   f"at most {AGREEMENT_PCT:g} %", met)
        rows.append([f"{release:g}", shown(transistor_inhibit), shown(transistor), shown(model), shown(error, 2)])
    window = worst_window(table)
    checks.add("worst release phase", f"{worst[0]:.1f} ns in the model",
               f"after {window[0]:g} ns and at most {window[1]:g} ns, as the transistor sweep", in_window(worst[0], window))
    edges = {release: (taking_edge(release, table[release][1]), taking_edge(release, matching(results, release))) for release in table}
    same = [release for release, (transistor_edge, model_edge) in edges.items() if transistor_edge == model_edge]
    transistor_access = [release + table[release][1] - edges[release][0] for release in table]
    lines += [
        "The transistor sweep of the wake bench (the record Wake release phase) sampled",
        "the release every nanosecond. At those releases the two compare as below.", "",
    ]
    lines += sim_record.table(["Release (ns)", "t_inhibit, transistor (ns)", "t_wake, transistor (ns)", "t_wake, model (ns)", "Error (%)"], rows)
    lines += [
        "The transistor run differs from the model in two ways. Its macro holds a",
        "3-sigma cell in the read row, and its sleep lasts until the rails have",
        f"settled, so its inhibit ends after {min(value[0] for value in table.values()):.2f} to",
        f"{max(value[0] for value in table.values()):.2f} ns against the {inhibit:.2f} ns that the slice gives after a",
        f"1 us sleep. The edge that takes the first access is the same in both at {len(same)} of the",
        f"{len(table)} sampled releases, and there the wake times differ by the access time alone. The transistor",
        f"access after the wake is {min(transistor_access):.2f} to {max(transistor_access):.2f} ns (the wake time less",
        f"the time from the release to that edge), and the model's is {model_access['access_ns']:.3f} ns.", "",
        "Because the transistor sweep steps by 1 ns, its worst release only says that the",
        f"step in the wake lies after {window[0]:g} ns and at most at {window[1]:g} ns. The model places it",
        f"at {worst[0]:.1f} ns, where the inhibit end and the CE set-up time first miss an edge.",
        f"There the model's wake is {worst[1]:.2f} ns, {worst[1] - max(value[1] for value in table.values()):.2f} ns longer than the longest wake that",
        "the transistor sweep sampled. That figure is the model's, and no transistor run was",
        "made at that release.", "",
    ]
    plot_wake(folder, results, table)
    return lines, results


def supply_record(run, supplies, checks, folder):
    """Access time against supply from the characterisation at each supply"""
    lines = ["Access time against supply", "--------------------------", ""]
    lines += [
        "The model bench characterised the blocks at tt (25 C) at each supply, and the",
        "model's access time below comes from those figures through its own function.",
        "The transistor access time is the one that the same bench measured on the macro",
        "at that supply, on the same pins.", "",
    ]
    found = {}
    for path in sorted(pathlib.Path(run).glob("spec/model/*/params.txt")):
        try:
            figures = read_params(path)
            vdd = need(figures, "vdd_v", path)
            model, _ = model_figures(path)
            bench_log = path.parent / "command.log"
            bench = read_figures(bench_log.read_text()) if bench_log.is_file() else {}
            found[round(vdd, 3)] = (model["differential_mv"], model["access_ns"], bench.get("t_access_model_ns"), bench.get("t_access_transistor_ns"))
        except RecordError as error:
            checks.failed(f"access at {path.parent.name}", str(error))
    rows = []
    for vdd in supplies:
        if vdd not in found:
            checks.failed(f"access at {vdd:g} V", "no characterisation at this supply")
            rows.append([f"{vdd:g}", "none", "none", "none", "none", "none"])
            continue
        differential, model, replay, transistor = found[vdd]
        error = error_pct(model, transistor)
        checks.add(f"access at {vdd:g} V", f"{model:.3f} against {shown(transistor)} ns, {shown(error, 2)} %",
                   f"at most {AGREEMENT_PCT:g} %", error is not None and error <= AGREEMENT_PCT)
        rows.append([f"{vdd:g}", f"{differential:.0f}", f"{model:.3f}", shown(replay), shown(transistor), shown(error, 2)])
    lines += sim_record.table(["VDD (V)", "Differential, model (mV)", "t_access, model (ns)",
                               "t_access, model replay (ns)", "t_access, transistor (ns)", "Error (%)"], rows)
    lines += [
        "The model replay column is the model bench's own replay of the model in Icarus,",
        "timed from the CLK pin to the last Q bit, and it should equal the function's",
        "figure.", "",
    ]
    plot_supply(folder, supplies, found)
    return lines


def sleep_record(saved, run, checks, folder):
    """Sleep current over temperature, the model on one corner's figures against the sleep bench"""
    lines = ["Sleep current over temperature", "------------------------------", ""]
    params = pathlib.Path(run) / "params.txt"
    try:
        if not params.is_file():
            raise RecordError(f"no {params}")
        figures = read_params(params)
        current = need(figures, "i_sleep_ua", params)
        fitted = need(figures, "sleep_temp_c", params)
        doubling = need(figures, "sleep_doubling_c", params)
        bench_log = params.parent / "command.log"
        bench = read_figures(bench_log.read_text()) if bench_log.is_file() else {}
        second = need(bench, "temp_second_c", bench_log)
        second_ua = need(bench, "i_sleep_second_ua", bench_log)
        _, curve = model_figures(params)
    except (OSError, RecordError) as error:
        checks.failed("sleep current of the model", str(error))
        return lines + [f"The model gave no sleep current: {error}.", ""]
    lines += [
        f"The model bench at this corner took the sleep current of the macro at {fitted:g} C,",
        f"its own temperature, and at {second:g} C, each from the DC solution of the sleeping",
        "macro, and the model doubles it every sleep_doubling_c. The sleep bench ran at",
        "the same corner (ff, 1.98 V, low R and C) with its temperature set by ``--at temp``.",
        "It gives the larger of its clock-running and clock-stopped means. Both benches run",
        "with ngspice's default gmin, whose current across the junctions of the sleeping",
        "macro is much of the figure where leakage is small (README, Timed model).", "",
    ]
    lines += sim_record.table(["Figure", "Value"], [
        ["i_sleep_ua", f"{current:.4g} uA at {fitted:g} C"],
        ["Sleep current at the second temperature", f"{second_ua:.4g} uA at {second:g} C"],
        ["sleep_doubling_c", f"{doubling:.3g} C"],
    ])
    checks.add("model sleep current rises with temperature", f"sleep_doubling_c {doubling:.3g} C",
               "positive, as for leakage", doubling > 0)
    try:
        points = sleep_points(saved)
    except RecordError as error:
        checks.failed("sleep current of the sleep bench", str(error))
        points = {}
    rows = []
    for temperature in sorted(points):
        transistor = points[temperature]
        model = curve.get(temperature)
        error = error_pct(model, transistor)
        if transistor is None:
            checks.failed(f"sleep current at {temperature:g} C", "the sleep bench gave no figure")
        elif model is None:
            checks.failed(f"sleep current at {temperature:g} C", "the model gave no figure at this temperature")
        else:
            checks.add(f"sleep current at {temperature:g} C", f"{model:.4g} against {transistor:.4g} uA, {error:.1f} %",
                       f"at most {AGREEMENT_PCT:g} %", error <= AGREEMENT_PCT)
        rows.append([f"{temperature:g}", shown(transistor), shown(model), shown(error, 2)])
    measured = [points[temperature] for temperature in sorted(points) if points[temperature] is not None]
    if len(measured) >= 2:
        rising = all(later > earlier for earlier, later in zip(measured, measured[1:]))
        checks.add("sleep bench current rises with temperature", " < ".join(f"{value:.4g}" for value in measured) + " uA",
                   "rising at every step", rising)
    if rows:
        lines += ["The model against the sleep bench:", ""]
        lines += sim_record.table(["Temperature (C)", "i_sleep_ua, sleep bench (uA)", "sleep_ua, model (uA)", "Error (%)"], rows)
    shown_temperatures = [temperature for temperature in sorted(curve) if temperature % 25 == 10 or temperature in points]
    lines += ["Over the whole range the model gives:", ""]
    lines += sim_record.table(["Temperature (C)", "sleep_ua, model (uA)"], [[f"{temperature:g}", f"{curve[temperature]:.4g}"] for temperature in shown_temperatures])
    low, high = sorted((fitted, second))
    lines += [
        f"The model's figures outside {low:g} to {high:g} C are extrapolations of its two points.", "",
    ]
    plot_sleep(folder, curve, points, {fitted: current, second: second_ua})
    return lines


# plots

def figure_axes(xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return plt, figure, axes


def save(plt, figure, axes, path):
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    log(f"wrote {path}")


def plot_wake(folder, results, table):
    plt, figure, axes = figure_axes("SLEEP release after the rising edge (ns)", "Wake time (ns)")
    axes.step([release for release, _ in results], [wake for _, wake in results], where="post", label="model, fs_hot")
    axes.plot(sorted(table), [table[release][1] for release in sorted(table)], "o", label="transistor, fs_hot, 3-sigma cell")
    save(plt, figure, axes, pathlib.Path(folder) / "model_wake.png")


def plot_supply(folder, supplies, found):
    plt, figure, axes = figure_axes("VDD (V)", "Access time (ns)")
    present = [vdd for vdd in supplies if vdd in found]
    axes.plot(present, [found[vdd][1] for vdd in present], "-", label="model, tt")
    measured = [vdd for vdd in present if found[vdd][3] is not None]
    axes.plot(measured, [found[vdd][3] for vdd in measured], "o", label="transistor, tt")
    save(plt, figure, axes, pathlib.Path(folder) / "model_supply.png")


def plot_sleep(folder, curve, points, fit):
    plt, figure, axes = figure_axes("Temperature (C)", "Sleep current (uA)")
    axes.semilogy(sorted(curve), [curve[temperature] for temperature in sorted(curve)], "-", label="model, ff_hot figures")
    axes.semilogy(sorted(fit), [fit[temperature] for temperature in sorted(fit)], "s", label="transistor, model bench")
    measured = [temperature for temperature in sorted(points) if points[temperature] is not None]
    axes.semilogy(measured, [points[temperature] for temperature in measured], "o", label="transistor, sleep bench")
    save(plt, figure, axes, pathlib.Path(folder) / "model_sleep.png")


# document

def run_section(commit, logs):
    lines = ["Run", "---", ""]
    lines += [f"The record was written at commit {commit} by ``make model-records``. The transistor runs were made by:", ""]
    for path in logs:
        saved = sim_record.read_log(path)
        lines.append(f"* ``{saved['command']}``, at commit {run_commit(path)}")
    lines += [
        "",
        "Every curve comes from the timed model in Icarus on the block figures of those",
        "runs. The transistor figures are the model bench's access times and sleep",
        "currents, the sleep bench's currents and, for the wake, the table of the record Wake release phase,",
        "whose own run is named there. Each transistor run simulates the extracted column",
        "with the schematics of the other blocks.", "",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake-run", required=True, help="model bench folder of the corner, holding params.txt")
    parser.add_argument("--wake-doc", required=True, help="record of the transistor wake sweep")
    parser.add_argument("--supply-run", required=True, help="model bench output folder of the supply sweep")
    parser.add_argument("--supplies", required=True, help="comma-separated supplies in V")
    parser.add_argument("--sleep-run", required=True, help="model bench folder of the corner of the sleep runs, holding params.txt")
    parser.add_argument("--sleep-logs", nargs="+", required=True, help="saved signoff sim logs of the sleep runs")
    parser.add_argument("--logs", nargs="+", required=True, help="saved logs of every transistor run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    checks = Checks()
    lines = [
        "Timed model records", "===================", "",
        "The timed model (README, Timed model) is characterised at the five corners in",
        "CI and checked there against the transistor macro at one release and one supply.",
        "These records run the model over the ranges that CI does not cover, and check",
        "it against transistor figures wherever both exist. Every curve comes from the",
        "model, and the points that come from transistor runs are named as such. You can",
        "rerun the records with ``make model-records``.", "",
        ".. image:: model_wake.png", "", ".. image:: model_supply.png", "", ".. image:: model_sleep.png", "",
    ]

    # wake, supply and sleep records
    log("wake record")
    wake_lines, _ = wake_record(arguments.wake_run, arguments.wake_doc, checks, out.parent)
    log("supply record")
    try:
        supplies = [round(number(text, "--supplies"), 3) for text in arguments.supplies.split(",")]
    except RecordError as error:
        parser.error(str(error))
    supply_lines = supply_record(arguments.supply_run, supplies, checks, out.parent)
    log("sleep record")
    saved = []
    for path in arguments.sleep_logs:
        try:
            saved.append(sim_record.read_log(path))
        except sim_record.RecordError as error:
            checks.failed("sleep current of the sleep bench", str(error))
    sleep_lines = sleep_record(saved, arguments.sleep_run, checks, out.parent)

    lines += wake_lines + supply_lines + sleep_lines
    lines += ["Checks", "------", "", f"Each agreement check allows {AGREEMENT_PCT:g} %, the bound of the model bench's rows in CI.", ""]
    lines += sim_record.table(["Check", "Figure", "Limit", "Result"], checks.rows)
    try:
        transistor_logs = [sim_record.read_log(path) for path in arguments.logs]
        lines += ["The transistor runs printed:", ""] + sim_record.run_lines(transistor_logs)
    except sim_record.RecordError as error:
        lines += [f"The transistor logs could not be read: {error}.", ""]
    lines += run_section(arguments.commit, arguments.logs)
    out.write_text("\n".join(lines))
    log(f"wrote {out}")
    if not checks.all_met:
        log("some checks failed")
        sys.exit(1)


if __name__ == "__main__":
    main()
