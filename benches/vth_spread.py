#!/usr/bin/env python3
"""Bit-cell threshold spread against the kit"""
import argparse
import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import three_sigma  # noqa: E402

LIMIT = 0.10  # largest accepted difference between measured and derived sigma
ROLES = {"access": "access", "down": "pull-down", "up": "pull-up"}
VALUE = re.compile(r"\s*(vth_\w+)_mv\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"(\w+)_sample_(\d+)$")


class SpreadError(Exception):
    pass


def read_sample(path, names):
    """Thresholds in volts that one sample's run log printed, by device"""
    try:
        text = path.read_text()
    except OSError as error:
        raise SpreadError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match[1].removeprefix("vth_")
        if name in found:
            raise SpreadError(f"{path}: {name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SpreadError(f"{path}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}: {name} is {match[2]}")
        found[name] = value * 1e-3
    missing = [name for name in names if name not in found]
    if missing:
        raise SpreadError(f"{path}: no threshold of {', '.join(missing)}")
    return found


def read_runs(folder, names, samples):
    """Thresholds of every sample folder, by device, and the corner they ran at"""
    folder = pathlib.Path(folder)
    runs = {}
    corners = set()
    for path in sorted(folder.glob("*_sample_*")):
        match = FOLDER.match(path.name)
        if match:
            corners.add(match[1])
            runs[int(match[2])] = read_sample(path / "run.log", names)
    if len(runs) != samples:
        raise SpreadError(f"{folder}: {len(runs)} sample runs, expected {samples}")
    if len(corners) != 1:
        raise SpreadError(f"{folder}: samples of {len(corners)} corners")
    return {name: [runs[seed][name] for seed in sorted(runs)] for name in names}, corners.pop()


def compare(devices, thresholds, derived):
    """Measured and derived sigma for each group of equal devices"""
    groups = {}
    for device in devices:
        role = device["name"].split("_")[0]
        groups.setdefault(role, []).append(device)
    rows = []
    for role, members in groups.items():
        draws = [value for device in members for value in thresholds[device["name"]]]
        if len(draws) < 2:
            raise SpreadError(f"{role}: fewer than two draws")
        # Take each instance about its own mean, so a systematic offset between them does not widen the spread.
        squares = sum((value - statistics.fmean(thresholds[device["name"]])) ** 2
                      for device in members for value in thresholds[device["name"]])
        measured = math.sqrt(squares / (len(draws) - len(members)))
        expected = derived[members[0]["name"]]
        rows.append({
            "role": ROLES.get(role, role),
            "model": members[0]["model"].removeprefix("sky130_fd_pr__"),
            "size": three_sigma.device_size(members[0]),
            "draws": len(draws),
            "measured": measured,
            "derived": expected,
            "difference": measured / expected - 1.0,
        })
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row["difference"]))


def record(rows, corner, samples, command, commit):
    largest = worst(rows)
    lines = [
        "Bit-cell threshold mismatch",
        "===========================",
        "",
        "The 3-sigma cells take each device's threshold sigma from the kit's delvto",
        "expression (benches/three_sigma.py). This record checks that sigma against the",
        "spread that the kit's mismatch models give in simulation.",
        "",
        "Every device of one bit cell is placed in one testbench with its own drain",
        "source, |Vds| = 0.1 V and the body on the source. The gate is swept from 0 to",
        "1.2 V in 0.5 mV steps, and the threshold is the gate voltage at which the",
        "drain current reaches 100 nA times W/L. Both instances of a device are pooled,",
        "each about its own mean. The figures are schematic simulations of the",
        "devices alone.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - W / L (um)",
        "     - Draws",
        "     - Measured sigma (mV)",
        "     - Derived sigma (mV)",
        "     - Difference",
    ]
    for row in rows:
        lines += [
            f"   * - {row['role']}, {row['model']}",
            f"     - {row['size'][0]:g} / {row['size'][1]:g}",
            f"     - {row['draws']}",
            f"     - {row['measured'] * 1e3:.2f}",
            f"     - {row['derived'] * 1e3:.2f}",
            f"     - {row['difference'] * 100:+.1f} %",
        ]
    verdict = ("Every measured sigma lies within 10 % of the derived one, so the 3-sigma cells"
               " stand as generated." if abs(largest["difference"]) <= LIMIT else
               "A measured sigma differs from the derived one by more than 10 %, so the"
               " derivation in benches/three_sigma.py must be mended and the 3-sigma cells"
               " regenerated.")
    lines += [
        "",
        f"The largest difference is {largest['difference'] * 100:+.1f} % ({largest['role']}). {verdict}",
        f"With {samples} samples a sigma estimate has a relative standard error of about"
        f" {100 / math.sqrt(2 * samples):.0f} % for one instance and"
        f" {100 / math.sqrt(4 * samples):.1f} % for a pooled pair.",
        "",
        "Run",
        "---",
        "",
        f"Made by ``{command}`` at commit {commit}: corner {corner}, {samples} fixed-seed",
        f"mismatch samples (seeds 1 to {samples}), schematic. Rerun it with ``make mismatch-vth``.",
        "",
    ]
    return "\n".join(lines)


def failed(error, command, commit):
    return "\n".join([
        "Bit-cell threshold mismatch",
        "===========================",
        "",
        "The last run gave no comparison, because its sample runs could not be read:",
        "",
        f"    {error}",
        "",
        f"Made by ``{command}`` at commit {commit}. Rerun it with ``make mismatch-vth``.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bit-cell threshold spread with the kit's delvto sigma.")
    parser.add_argument("runs", type=pathlib.Path, help="folder of the sample runs of the vth_mismatch bench")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.runs}")
        _, devices = three_sigma.parse_cell()
        names = [device["name"] for device in devices]
        thresholds, corner = read_runs(args.runs, names, args.samples)
        print("reading the kit's delvto expressions")
        kit = three_sigma.Kit.from_pdk()
        derived = three_sigma.device_sigmas(devices, kit)
        rows = compare(devices, thresholds, derived)
    except (SpreadError, three_sigma.InputError) as error:
        print(f"vth_spread: {error}", file=sys.stderr)
        args.out.write_text(failed(error, args.command, args.commit))
        print(f"wrote the failure into {args.out}")
        return 1
    for row in rows:
        print(f"{row['role']}: measured {row['measured'] * 1e3:.2f} mV, derived {row['derived'] * 1e3:.2f} mV,"
              f" {row['difference'] * 100:+.1f} %")
    args.out.write_text(record(rows, corner, args.samples, args.command, args.commit))
    print(f"wrote {args.out}")
    return 0 if abs(worst(rows)["difference"]) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
