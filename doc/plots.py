#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)
SIZE = (5.0, 3.2)


class PlotError(Exception):
    """A run folder that lacks a figure or a waveform a plot needs"""


def read_values(path):
    """Rows of a sign-off values.csv as {(row, where): value}"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no values file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values file")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path}: garbled value in row {line.get('row')}") from error
    return values


def per_corner(values, row):
    """One figure of a row at every corner, in corner order"""
    missing = [corner for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise PlotError(f"row {row} has no value at {', '.join(missing)}")
    return [values[(row, corner)] for corner in CORNERS]


def read_offsets(folder):
    """Offset of every sample of the offset bench, by corner"""
    offsets = {}
    for log in sorted(pathlib.Path(folder).glob("*_sample_*/run.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        found = OFFSET.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise PlotError(f"{log}: expected one offset_mv line, found {len(found)}")
        try:
            offsets.setdefault(corner, []).append(float(found[0]))
        except ValueError as error:
            raise PlotError(f"{log}: offset_mv is not a number") from error
    if not offsets:
        raise PlotError(f"{folder}: no offset samples")
    return offsets


def vddmin_by_rise(values):
    """Read-disturb VDDmin against wordline rise time, by corner"""
    curves = {}
    for (row, where), value in values.items():
        match = re.fullmatch(r"(\S+) wl_rise=(\d+(?:\.\d+)?)(p|n)", where)
        if row != "read_vddmin" or not match:
            continue
        rise = float(match.group(2)) * (1e-3 if match.group(3) == "p" else 1.0)
        curves.setdefault(match.group(1), []).append((rise, value))
    if not curves:
        raise PlotError("no read_vddmin rows with a wordline rise time")
    return {corner: sorted(points) for corner, points in curves.items()}


def stacked(time, data, window, traces, xlabel):
    """One small axis a trace, sharing the time axis"""
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(5.0, 0.7 * len(traces) + 0.8))
    for axis, (name, text) in zip(axes, traces):
        axis.plot(time, np.asarray(data[name])[window], linewidth=1)
        axis.set_ylabel(text, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_ylim(-0.2, 2.1)
    axes[-1].set_xlabel(xlabel)
    return figure


def save(figure, name, out):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def plot_corners(values, out, label):
    access = per_corner(values, "access_time")
    differential = per_corner(values, "bl_differential_all")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    left.bar(CORNERS, access, color="#1f77b4")
    left.axhline(6.0, color="#d62728", linestyle="--", linewidth=1)
    left.set_ylabel("access time (ns)")
    right.bar(CORNERS, differential, color="#2ca02c")
    right.axhline(90.0, color="#d62728", linestyle="--", linewidth=1)
    right.set_ylabel("bitline differential at SAE (mV)")
    for axis in (left, right):
        axis.tick_params(axis="x", labelrotation=30)
    figure.suptitle(f"Read over the corners, extracted column, {label}", fontsize=9)
    save(figure, "corners.png", out)


def plot_read(run, out, label):
    data = waves.read_raw(run / "read" / "tt" / "read.raw")
    time = np.asarray(data["time"]) * 1e9
    clock = np.asarray(data["v(clk)"])
    rising = np.nonzero((clock[:-1] < 0.9) & (clock[1:] >= 0.9))[0]
    if len(rising) < 2:
        raise PlotError("read.raw at tt has fewer than two clock edges")
    start = time[rising[-2]] - 1.0
    window = (time >= start) & (time <= start + 8.0)
    traces = [("v(clk)", "CLK"), ("v(xdut.xcolumn1.bl)", "BL1"), ("v(xdut.xcolumn1.blb)", "BLB1"),
              ("v(xdut.sae)", "SAE"), ("v(q1)", "Q1")]
    figure = stacked(time[window], data, window, traces, "time (ns)")
    figure.suptitle(f"Read at tt, extracted column, {label}", fontsize=9)
    save(figure, "read_waveform.png", out)


def plot_wake(run, out, label, corner):
    data = waves.read_raw(run / "wake" / corner / "wake_inhibit.raw")
    time = np.asarray(data["time"]) * 1e9
    sleep = np.asarray(data["v(sleep)"])
    falls = np.nonzero((sleep[:-1] >= 0.8) & (sleep[1:] < 0.8))[0]
    if len(falls) < 2:
        raise PlotError(f"wake_inhibit.raw at {corner} has no timed release")
    release = time[falls[-1]]
    window = (time >= release - 10.0) & (time <= release + 60.0)
    traces = [("v(sleep)", "SLEEP"), ("v(xdut.inh)", "inhibit"), ("v(xdut.vddp)", "VDDP"),
              ("v(xdut.vvss)", "VVSS"), ("v(clk)", "CLK"), ("v(q0)", "Q0")]
    figure = stacked(time[window] - release, data, window, traces, "time after SLEEP falls (ns)")
    figure.suptitle(f"Wake at {corner}, 3-sigma cell, extracted column, {label}", fontsize=9)
    save(figure, "wake_waveform.png", out)


def plot_offsets(run, out, label):
    offsets = read_offsets(run / "sa_offset")
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(-25, 26, 2.5)
    axis.hist([offsets[corner] for corner in CORNERS if corner in offsets], bins=bins, stacked=True,
              label=[corner for corner in CORNERS if corner in offsets])
    axis.set_xlabel("offset referred to the bitlines (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.set_title(f"Offset, 40 samples a corner, extracted, {label}", fontsize=9)
    save(figure, "offset_histogram.png", out)


def plot_vddmin(values, out, label):
    curves = vddmin_by_rise(values)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if corner in curves:
            rise, vddmin = zip(*curves[corner])
            axis.plot(rise, vddmin, marker="o", label=corner, linewidth=1)
    axis.axhline(1.45, color="#d62728", linestyle="--", linewidth=1)
    axis.set_xscale("log")
    axis.set_xlabel("wordline rise time (ns)")
    axis.set_ylabel("read-disturb VDDmin (V)")
    axis.legend(fontsize=7)
    axis.set_title(f"Read VDDmin, 3-sigma cell, schematic, {label}", fontsize=9)
    save(figure, "read_vddmin.png", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a sign-off run folder of bigkeep16 (its spec folder)")
    parser.add_argument("--label", required=True, help="the run that made the figures, for the titles")
    parser.add_argument("--wake-corner", default="fs_hot")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        values = read_values(arguments.run / "values.csv")
        plot_corners(values, arguments.out, arguments.label)
        plot_read(arguments.run, arguments.out, arguments.label)
        plot_wake(arguments.run, arguments.out, arguments.label, arguments.wake_corner)
        plot_offsets(arguments.run, arguments.out, arguments.label)
        plot_vddmin(values, arguments.out, arguments.label)
    except (PlotError, waves.WaveError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
