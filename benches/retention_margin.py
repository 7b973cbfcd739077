#!/usr/bin/env python3
"""Retention margin record"""
import argparse
import concurrent.futures
import pathlib
import shlex
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim_record  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SLEEP = "signoff sim signoff/bigkeep16.toml sleep --corner {corner} --out build/signoff/retention.sleep_{corner}"
HOLD = "signoff sim corners/records.toml hold_margin --corner {corner} --at vvss_sleep={vvss_v:.5f} --out build/signoff/retention.hold_{corner}"
LOGS = pathlib.Path("build/records")
HOLD_FIGURES = ["hold_vdd_v", "hold_vvss_v", "hold_margin_low_mv", "hold_margin_high_mv", "hold_margin_nominal_mv", "hold_margin_mv"]


def log_path(kind, corner):
    return LOGS / f"retention_{kind}_{corner}.log"


def run_logged(command, log):
    """Run one signoff sim command, its output after the command line in log, and go on if it fails"""
    print(f"running {command}")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as out:
        out.write(f"$ {command}\n")
        out.flush()
        done = subprocess.run(shlex.split(command), stdout=out, stderr=subprocess.STDOUT, check=False)
    print(f"finished {command}: exit {done.returncode}")
    return done.returncode


def folder_of(command):
    words = shlex.split(command)
    return pathlib.Path(words[words.index("--out") + 1])


def corner_run(log, bench, corner, figures):
    """The run of bench at corner in a saved log, with the figures that its post scripts printed"""
    runs = [run for run in log["runs"] if run["bench"] == bench and run["corner"] == corner]
    if len(runs) != 1:
        raise sim_record.RecordError(f"{len(runs)} runs of {bench} at {corner} in the log of `{log['command']}`")
    run = runs[0]
    if run["failure"]:
        raise sim_record.RecordError(run["failure"])
    missing = [name for name in figures if sim_record.figure(run, name) is None]
    if missing:
        raise sim_record.RecordError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return {name: sim_record.figure(run, name) for name in figures}


def read_run(path, bench, corner, figures):
    """Figures of one corner from a saved log and the post logs of its run folder"""
    log = sim_record.read_log(path)
    sim_record.add_posts(log, folder_of(log["command"]), bench)
    return log, corner_run(log, bench, corner, figures)


def settled_vvss(path, corner):
    """Settled VVSS of the sleep bench at corner, in volts"""
    _, figures = read_run(path, "sleep", corner, ["vvss_sleep_mv"])
    vvss = figures["vvss_sleep_mv"] * 1e-3
    if not 0.0 <= vvss < 1.0:
        raise sim_record.RecordError(f"the sleep bench at {corner} gave VVSS {vvss * 1e3:.4g} mV")
    return vvss


def measure(corners, cores, simulate=True):
    """Sleep runs side by side, then the hold margin of each corner at its settled VVSS.

    Returns {corner: figures or failure text} and the logs in order.
    """
    if simulate:
        with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
            list(pool.map(lambda corner: run_logged(SLEEP.format(corner=corner), log_path("sleep", corner)), corners))
    results = {}
    paths = []
    for corner in corners:
        paths.append(log_path("sleep", corner))
        try:
            vvss = settled_vvss(log_path("sleep", corner), corner)
        except sim_record.RecordError as error:
            results[corner] = f"sleep run: {error}"
            continue
        if simulate:
            run_logged(HOLD.format(corner=corner, vvss_v=vvss), log_path("hold", corner))
        paths.append(log_path("hold", corner))
        try:
            _, figures = read_run(log_path("hold", corner), "hold_margin", corner, HOLD_FIGURES)
        except sim_record.RecordError as error:
            results[corner] = f"hold margin run: {error}"
            continue
        results[corner] = figures | {"vvss_sleep_v": vvss}
    return results, paths


def number(value, digits=4):
    return f"{value:.{digits}g}"


def record(results, logs, commit):
    """Text of doc/retention_margin.rst"""
    lines = [
        "Retention margin", "================", "",
        "In sleep every cell holds its data between VDD and the virtual ground VVSS,",
        "which settles where the diode clamp sinks what the array leaks. This record",
        "takes the settled VVSS of each corner from the sleep bench and measures the",
        "hold static noise margin of the retention 3-sigma cell (bitcell_hold3s in",
        "benches/bitcell_3sigma.sp) between that corner's VDD and VVSS, with the",
        "wordline and both bitlines at VSS. The margin is the noise on both inverter",
        "inputs at which the cell flips, ramped at 10 mV/us. The 3-sigma cell is shifted",
        "to weaken q low, and the bench also holds it with q high and holds a cell",
        "without shifts with q low.", "",
    ]
    rows = []
    for corner, result in results.items():
        if isinstance(result, str):
            rows.append([corner, result, "", "", "", "", ""])
            continue
        supply = result["hold_vdd_v"] - result["hold_vvss_v"]
        rows.append([corner, number(result["hold_vdd_v"]), number(result["vvss_sleep_v"] * 1e3), number(supply),
                     number(result["hold_margin_low_mv"]), number(result["hold_margin_high_mv"]),
                     number(result["hold_margin_nominal_mv"])])
    lines += sim_record.table(["Corner", "VDD (V)", "Settled VVSS (mV)", "Cell supply (V)", "3-sigma cell, q low (mV)",
                               "3-sigma cell, q high (mV)", "Cell without shifts (mV)"], rows)
    measured = {corner: result for corner, result in results.items() if not isinstance(result, str)}
    if measured:
        corner = min(measured, key=lambda name: measured[name]["hold_margin_mv"])
        weak = [name for name, result in measured.items() if result["hold_margin_low_mv"] >= result["hold_margin_high_mv"]]
        lines += [f"The least hold margin of the 3-sigma cell is {number(measured[corner]['hold_margin_mv'])} mV, at {corner}."]
        if weak:
            lines += [f"q low is not the weaker state at {', '.join(weak)}."]
        lines += [""]
    failed = [corner for corner, result in results.items() if isinstance(result, str)]
    if failed:
        lines += [f"No margin was measured at {', '.join(failed)}, for the reason in the table.", ""]
    lines += ["Results", "-------", ""] + sim_record.run_lines(logs)
    lines += ["Run", "---", "", f"Made at commit {commit} by ``make retention-margin``, which ran:", ""]
    lines += [f"* ``{log['command']}``" for log in logs]
    lines += ["", "The sleep runs simulate the extracted column with the other blocks schematic, as CI",
              "does, and the hold margin runs simulate the schematic cell.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the retention margin at each corner and write its record.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cores", type=int, default=2, help="sleep runs side by side")
    parser.add_argument("--no-runs", action="store_true", help="write the record from the saved logs alone")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    results, paths = measure(corners, max(1, args.cores), simulate=not args.no_runs)
    logs = []
    for path in paths:
        print(f"reading {path}")
        try:
            logs.append(sim_record.read_log(path))
        except sim_record.RecordError as error:
            print(f"retention_margin: {error}", file=sys.stderr)
    args.out.write_text(record(results, logs, args.commit))
    print(f"wrote {args.out}")
    for corner, result in results.items():
        print(f"{corner}: {result if isinstance(result, str) else number(result['hold_margin_mv']) + ' mV'}")
    failed = [corner for corner, result in results.items() if isinstance(result, str)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
