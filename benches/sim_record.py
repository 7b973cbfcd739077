#!/usr/bin/env python3
"""Records of signoff sim runs"""
import argparse
import pathlib
import re
import sys

GROUP = re.compile(r"(?P<bench>\w[\w-]*) (?P<corner>\S+)(?P<at>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<summary>.*)")
ROW = re.compile(r"row (?P<row>\S+), (?P<status>[^:]+): (?P<detail>.*)")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<low>[^.,(][^,(]*?|none)(?:\.\.(?P<high>[^,(]+))?(?:\(sigma (?P<sigma>[^)]+)\))?")
FINISHED = "Not a sign-off."


class RecordError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def parse_summary(text):
    """Figures of one group line as {name: (least, greatest, sigma)}, or the failure text"""
    if " runs failed: " in text or not re.match(r"\w+=", text):
        return None, text
    figures = {}
    for part in text.split(", "):
        if more := re.search(r" and (\d+) more$", part):
            figures["more_figures"] = (float(more[1]),) * 2 + (None,)
            part = part[:more.start()]
        match = FIGURE.fullmatch(part)
        if not match:
            return None, text
        low, high = number(match["low"]), number(match["high"] or match["low"])
        figures[match["name"]] = (low, high, number(match["sigma"]))
    return figures, ""


def read_log(path):
    """Command, runs and rows of one saved signoff sim log"""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if not lines or not lines[0].startswith("$ "):
        raise RecordError(f"{path}: the first line does not give the command")
    log = {"command": lines[0][2:], "runs": [], "rows": [], "finished": False, "tail": lines[-5:]}
    for line in lines[1:]:
        if line.startswith(FINISHED):
            log["finished"] = True
        elif match := ROW.fullmatch(line):
            log["rows"].append(match.groupdict())
        elif match := GROUP.fullmatch(line):
            figures, failure = parse_summary(match["summary"])
            log["runs"].append({
                "bench": match["bench"], "corner": match["corner"], "at": match["at"].strip(),
                "mismatch": bool(match["mismatch"]), "figures": figures, "failure": failure,
            })
    return log


def add_posts(log, folder, bench):
    """Figures that the post scripts under folder printed, into the log's run of bench

    signoff sim shortens a run's summary to 30 figures, and a phase sweep prints more.
    """
    runs = [run for run in log["runs"] if run["bench"] == bench and run["figures"] is not None]
    if not runs:
        return
    for path in sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/post.log")):
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and (value := number(match[2])) is not None:
                runs[0]["figures"][match[1]] = (value, value, None)
    runs[0]["figures"].pop("more_figures", None)


def figure(run, name, part=0):
    if not run["figures"] or name not in run["figures"]:
        return None
    return run["figures"][name][part]


def measured_runs(logs, benches):
    """Runs of the named benches that gave figures, in log order"""
    return [run for log in logs for run in log["runs"] if run["bench"] in benches and run["figures"]]


def shown(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def run_lines(logs):
    """Every run and row that the logs hold, failures too"""
    rows = []
    for log in logs:
        for run in log["runs"]:
            where = " ".join(filter(None, [run["corner"], run["at"], "mismatch" * run["mismatch"]]))
            text = run["failure"] or ", ".join(
                f"{shown(low, 2)} more in the run log" if name == "more_figures" else
                f"{name} {shown(low)}" if low == high else f"{name} {shown(low)} to {shown(high)}"
                for name, (low, high, _) in run["figures"].items())
            rows.append([run["bench"], where, text])
    lines = table(["Bench", "Where", "Figures or failure"], rows)
    verdicts = [[row["row"], row["status"], row["detail"]] for log in logs for row in log["rows"]]
    if verdicts:
        lines += ["The rows that signoff judged:", ""] + table(["Row", "Status", "Figure"], verdicts)
    unfinished = [log["command"] for log in logs if not log["finished"]]
    for command in unfinished:
        lines += [f"``{command}`` did not finish. The last lines of its log:", "", "::", ""]
        lines += [f"    {line}" for line in next(log for log in logs if log["command"] == command)["tail"]] + [""]
    return lines


def run_section(logs, commit, target):
    lines = ["Run", "---", "", f"Made at commit {commit} by ``make {target}``, which ran:", ""]
    lines += [f"* ``{log['command']}``" for log in logs]
    return lines + ["", "Every figure is from the schematic (the configured netlists).", ""]


# crossings

def worst_wake(runs):
    """The wake run with the longest t_wake_ns"""
    timed = [run for run in runs if figure(run, "t_wake_ns") is not None]
    if not timed:
        raise RecordError("no wake run gave t_wake_ns")
    return max(timed, key=lambda run: figure(run, "t_wake_ns", 1))


def crossings(logs, commit):
    lines = [
        "Corner crossings", "================", "",
        "The main corners hold supply and temperature together (slow with cold and low",
        "supply, fast with hot and high supply). These runs take the shortest bench of",
        "each block to the crossings that the specification's ranges allow, with the",
        "rows that the main configuration holds for those benches.", "",
        table(["Corner", "Process", "VDD (V)", "Temp (C)", "R and C"], [
            ["ss_cold_hv", "ss", "1.98", "-40", "high"],
            ["ff_hot_lv", "ff", "1.62", "85", "low"],
            ["ss_cold_rclow", "ss", "1.62", "-40", "low"],
            ["ff_hot_rchigh", "ff", "1.98", "85", "high"],
            ["ss_hot (wake only)", "ss", "1.62", "85", "high"],
            ["sf_hot (wake only)", "sf", "1.62", "85", "typical"],
        ]),
    ]
    lines = lines[:-1] + lines[-1]
    lines += ["Results", "-------", ""] + run_lines(logs)
    wakes = [run for log in logs for run in log["runs"] if run["bench"] == "wake"]
    if wakes:
        rows = [[run["corner"], *(shown(figure(run, name)) for name in
                 ("t_inhibit_probe_ns", "t_inhibit_ns", "t_wake_ns"))]
                for run in wakes]
        lines += ["Wake", "----", "",
                  "The datasheet's wake time, the model's wake window and the sequencer's count",
                  "take the worst of these runs. t_inhibit runs from SLEEP falling to the end of",
                  "the access inhibit, in the power block copy that times it and in the macro",
                  "after the timed release, and t_wake to the first correct read.", ""]
        lines += table(["Corner", "t_inhibit, power block copy (ns)", "t_inhibit, timed release (ns)",
                        "t_wake (ns)"], rows)
        try:
            slowest = worst_wake(wakes)
            lines += [f"The longest wake of these runs is {shown(figure(slowest, 't_wake_ns'))} ns at {slowest['corner']}.", ""]
        except RecordError as error:
            lines += [f"No wake time was measured: {error}.", ""]
    return lines + run_section(logs, commit, "crossings")


# read path with mismatch

def read_mismatch(logs, commit):
    runs = [run for log in logs for run in log["runs"]]
    reads = [run for run in runs if run["bench"] == "read" and run["mismatch"]]
    nominal = [run for run in runs if run["bench"] == "read" and not run["mismatch"]]
    offsets = [run for run in runs if run["bench"] == "sa_offset" and run["mismatch"]]
    lines = [
        "Read path with mismatch", "=======================", "",
        "The read bench is run with fixed-seed mismatch samples at the corner of the",
        "smallest bitline differential, and the sense-amplifier offset sigma is taken",
        "at the same corner. The least differential must stay well above the offset,",
        "because the latch resolves from a frozen differential. The column means are",
        "the mean differential over the drawn columns of each read, least and greatest",
        "over the reads and samples. The read-current 3-sigma cell of column 0,",
        "without mismatch, should lie under the least sample.", "",
    ]
    if reads and offsets and reads[0]["figures"] and offsets[0]["figures"]:
        least = figure(reads[0], "dv_sae_mv", 0)
        longest = figure(reads[0], "t_access_ns", 1)
        sigma = figure(offsets[0], "offset_mv", 2)
        ratio = least / sigma if least is not None and sigma else None
        means = f"{shown(figure(reads[0], 'dv_mean_low_mv', 0))} to {shown(figure(reads[0], 'dv_mean_high_mv', 1))}"
        weak = figure(nominal[0], "dv_weak_mv", 0) if nominal and nominal[0]["figures"] else None
        lines += table(["Corner", "Least dv_sae (mV)", "Column means (mV)", "Weak cell, no mismatch (mV)",
                        "Longest t_access (ns)", "Offset sigma (mV)", "Least dv_sae / sigma"],
                       [[reads[0]["corner"], shown(least), means, shown(weak), shown(longest), shown(sigma, 3), shown(ratio, 3)]])
        if weak is None or least is None:
            lines += ["The runs gave no weak-cell figure to compare with the least sample.", ""]
        else:
            verdict = "bounds" if weak <= least else "does not bound"
            lines += [f"The weak cell's {shown(weak)} mV {verdict} the least sample's {shown(least)} mV.", ""]
    else:
        lines += ["The runs gave no comparison. What they printed is below.", ""]
    lines += ["Results", "-------", ""] + run_lines(logs)
    return lines + run_section(logs, commit, "read-mismatch")


# phase sweeps

def by_label(run, prefix):
    found = {}
    for name, (low, _, _) in (run["figures"] or {}).items():
        key = name.removeprefix(prefix).removesuffix("_ns")
        if name.startswith(prefix) and key != "ns":
            found[key] = low
    return found


def label_of(releases, release):
    """The sweep label of the run released at the given offset"""
    for key, value in releases.items():
        if value is not None and abs(value - release) < 1e-6:
            return key
    raise RecordError(f"no sweep run was released {release} ns after the edge")


def inhibit_phase(release, inhibit, period=10.0):
    """Where the inhibit ends after the last rising edge, in ns, or None without a figure"""
    if inhibit is None:
        return None
    return (release + inhibit) % period


def wake_phase(logs, commit):
    lines = [
        "Wake release phase", "==================", "",
        "SLEEP is asynchronous to CLK, so the wake time depends on where in the clock",
        "period SLEEP falls. The sweep moves the release in 1 ns steps from 0.3 ns",
        "after a rising edge across one period. CI times the release whose inhibit",
        "ends just after a rising edge, so the sweep shows whether that is the worst. It runs",
        "at fs_hot, where the wake is slowest today, because the wake delays are timed",
        "by a long-channel NMOS.", "",
    ]
    # the sweep may run in parts, each over its own releases, so their figures merge by release
    sweeps = [run for log in logs for run in log["runs"] if run["bench"] == "wake_sweep" and run["figures"]]
    for corner in dict.fromkeys(run["corner"] for run in sweeps):
        releases, wakes, inhibits = {}, {}, {}
        for run in (run for run in sweeps if run["corner"] == corner):
            releases.update(by_label(run, "release_"))
            wakes.update(by_label(run, "t_wake_"))
            inhibits.update(by_label(run, "t_inhibit_"))
        keys = sorted(releases, key=lambda key: releases[key])
        lines += table(["Release after the edge (ns)", "t_inhibit (ns)", "t_wake (ns)"],
                       [[shown(releases[key]), shown(inhibits.get(key)), shown(wakes.get(key))] for key in keys])
        timed = [key for key in keys if wakes.get(key) is not None]
        if timed:
            worst = max(timed, key=lambda key: wakes[key])
            ends = inhibit_phase(releases[worst], inhibits.get(worst))
            lines += [f"At {corner} the longest wake, {shown(wakes[worst])} ns, follows a release"
                      f" {shown(releases[worst])} ns after the rising edge, whose inhibit ends {shown(ends)} ns after"
                      " a rising edge at the source. CI must time that release.", ""]
    lines += ["Results", "-------", ""] + run_lines(logs)
    return lines + run_section(logs, commit, "wake-phase")


def sleep_phase(logs, commit):
    lines = [
        "SLEEP into an access", "====================", "",
        "SLEEP may rise during an access. These sweeps raise it at several phases after",
        "the rising edge of a read (address 3) and of a write (address 5, inverted",
        "word), let the rails settle for 40 us with the clock stopped, wake the macro",
        "and read back all 16 words. Every word must be kept, and the interrupted",
        "write must either complete or leave its word unchanged. The macro carries the",
        "read 3-sigma cell in word 0.", "",
        "The write sweep runs at sf_cold, where the slow NMOS write pair and access",
        "devices work against fast PMOS pull-ups, so the cell flips last. The read",
        "sweep runs at fs_hot, where the fast access device pulls the low node",
        "towards the precharged bitline while the slow pull-up restores the high node",
        "as the virtual ground rises.", "",
    ]
    rows = []
    for run in measured_runs(logs, ("sleep_read", "sleep_write")):
        access = run["bench"].removeprefix("sleep_")
        done = by_label(run, "write_completed_")
        for key, wrong in by_label(run, "wrong_bits_").items():
            outcome = "" if access == "read" else "completed" if done.get(key) == 1 else "not completed"
            rows.append([access, run["corner"], key.replace("p", "."), shown(wrong), outcome])
    if rows:
        lines += table(["Access", "Corner", "SLEEP after the edge (ns)", "Wrong bits", "Write"], rows)
    lines += ["Results", "-------", ""] + run_lines(logs)
    return lines + run_section(logs, commit, "sleep-phase")


# sleep current by part

SLEEP_PARTS = [("vvss_sleep_mv", "VVSS (mV)"), ("i_sleep_stopped_ua", "Pin (nA)"), ("i_array_na", "Array (nA)"),
               ("i_header_na", "Headers (nA)"), ("i_always_on_na", "Always-on logic (nA)"), ("i_footer_na", "Footer (nA)"),
               ("i_clamp_na", "Clamp (nA)"), ("i_discharge_na", "VDDP discharge (nA)")]


def sleep_parts(logs, commit):
    lines = [
        "Sleep current by part", "=====================", "",
        "Each run starts asleep at the DC solution of the sleeping macro, with every",
        "row holding its checkerboard word, and keeps the clock stopped for 2 us. The",
        "currents are the means over the last microsecond. The macro is the rails",
        "variant of the top, in which each block's VDD and each power device's rail",
        "pass through a 0 V source, so the circuit is the product's. The deck sets",
        "ngspice's gmin to 1e-15 S across each junction, as the sleep bench does.", "",
        "The pin current splits into the array (the cells and the column wells on",
        "VDD), the headers, and the always-on logic (the power block less its",
        "headers, with the gate leakage of the timing and decoder blocks). The array's",
        "current reaches VSS through VVSS, the footer and the clamp, and through the",
        "bitlines, the precharge devices, VDDP and its discharge device.", "",
    ]
    rows = []
    for run in measured_runs(logs, ("sleep_parts",)):
        values = [figure(run, name) for name, _ in SLEEP_PARTS]
        if values[1] is not None:
            values[1] *= 1e3
        rows.append([run["corner"], *(shown(value, 3) for value in values)])
    if rows:
        lines += table(["Corner", *(label for _, label in SLEEP_PARTS)], rows)
    lines += ["Results", "-------", ""] + run_lines(logs)
    return lines + run_section(logs, commit, "sleep-parts")


KINDS = {"crossings": crossings, "read-mismatch": read_mismatch, "wake-phase": wake_phase, "sleep-phase": sleep_phase, "sleep-parts": sleep_parts}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the record of saved signoff sim logs.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    parser.add_argument("--posts", nargs=2, action="append", default=[], metavar=("FOLDER", "BENCH"),
                        help="a signoff sim output folder whose post logs complete the figures of BENCH")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        logs = []
        for path in args.logs:
            print(f"reading {path}")
            logs.append(read_log(path))
        for folder, bench in args.posts:
            # a folder completes the log whose command wrote it, or every log if none names it
            named = [log for log in logs if f"--out {folder}" in log["command"]]
            for log in named or logs:
                add_posts(log, folder, bench)
        if not any(log["runs"] for log in logs):
            raise RecordError("no log holds a run")
        text = "\n".join(KINDS[args.kind](logs, args.commit))
    except RecordError as error:
        print(f"sim_record: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    failed = [run for log in logs for run in log["runs"] if run["failure"]]
    unfinished = [log for log in logs if not log["finished"]]
    return 1 if failed or unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
