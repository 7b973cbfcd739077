#!/usr/bin/env python3
"""Bit-cell 3-sigma shifts"""
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "bitcell.sp"
SENSITIVITY = ROOT / "benches" / "bitcell_sensitivity.toml"
OUTPUT = ROOT / "benches" / "bitcell_3sigma.sp"

# kit mismatch coefficients (sw_mm_vth0_*, V um)
MISMATCH_VTH0 = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
}

DIRECTIONS = {
    "read": ("bitcell_read3s", "read static noise margin, cell holding q low"),
    "write": ("bitcell_write3s", "write trip voltage of bl, cell holding q high"),
}


class InputError(Exception):
    pass


def parse_cell(path=CELL):
    """Return the bit cell's ports and its devices in netlist order."""
    text = pathlib.Path(path).read_text()
    ports = None
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != "bitcell":
                raise InputError(f"{path}: expected subckt bitcell, found {words[1]}")
            ports = words[2:]
        elif words[0].lower().startswith("x") and ports is not None:
            params = dict(word.split("=", 1) for word in words[6:])
            devices.append({
                "name": words[0][1:],
                "nodes": words[1:5],
                "model": words[5],
                "params": params,
            })
    if ports is None or len(devices) != 6:
        raise InputError(f"{path}: expected subckt bitcell with 6 devices")
    for device in devices:
        if device["model"] not in MISMATCH_VTH0:
            raise InputError(f"{path}: no mismatch coefficient for {device['model']}")
        for key in ("w", "l"):
            if key not in device["params"]:
                raise InputError(f"{path}: {device['name']} has no {key}")
    return ports, devices


def sigma_vth(model, w, l, mult=1):
    """Threshold sigma in volts of one device, w and l in um.

    nfet_01v8 multiplies its mismatch term by the size factors of its
    delvto expression, pfet_01v8 adds it after them.
    """
    if w <= 0 or l <= 0 or mult <= 0:
        raise InputError(f"size must be positive: w={w} l={l} mult={mult}")
    pelgrom = MISMATCH_VTH0[model] / math.sqrt(l * w * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        return pelgrom * size_factor_nfet(w, l)
    return pelgrom


def size_factor_nfet(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def worst_shifts(sigmas, sensitivities, count=3.0):
    """Threshold shifts in volts that lower the margin by count sigma.

    shift_i = -count sigma_i (sigma_i s_i) / sqrt(sum_j (sigma_j s_j)^2)
    """
    if set(sigmas) != set(sensitivities):
        raise InputError(f"devices differ: {sorted(sigmas)} against {sorted(sensitivities)}")
    weighted = {name: sigmas[name] * sensitivities[name] for name in sigmas}
    norm = math.sqrt(sum(value * value for value in weighted.values()))
    if not norm > 0:
        raise InputError("every sensitivity is zero")
    return {name: -count * sigmas[name] * weighted[name] / norm for name in sigmas}


def read_sensitivities(path=SENSITIVITY, devices=None):
    """Return {direction: {device: margin volts per threshold volt}}."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from error
    result = {}
    for direction in DIRECTIONS:
        table = data.get(direction)
        if not isinstance(table, dict):
            raise InputError(f"{path}: no [{direction}] table")
        values = table.get("sensitivity")
        if not isinstance(values, dict):
            raise InputError(f"{path}: no [{direction}.sensitivity] table")
        names = devices if devices is not None else list(values)
        result[direction] = {}
        for name in names:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{path}: [{direction}.sensitivity] {name} is missing or not a number")
            result[direction][name] = float(value)
        extra = set(values) - set(names)
        if extra:
            raise InputError(f"{path}: [{direction}.sensitivity] has unknown devices {sorted(extra)}")
    return result


def is_pmos(model):
    return "pfet" in model


def gate_offset(device, shift):
    """Gate-source voltage that shifts the device threshold magnitude by shift."""
    return shift if is_pmos(device["model"]) else -shift


def cell_subckt(name, ports, devices, offsets, comments=()):
    """Bit cell copy with a DC source in series with each gate.

    offsets maps device name to the source value as SPICE text. The
    source raises the device gate above its net by that value.
    """
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"* {comment}" for comment in comments]
    for device in devices:
        drain, gate, source, body = device["nodes"]
        inner = f"gate_{device['name']}"
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        lines.append(f"vshift_{device['name']} {inner} {gate} dc {offsets[device['name']]}")
        lines.append(f"x{device['name']} {drain} {inner} {source} {body} {device['model']} {params}")
    lines.append(f".ends {name}")
    return lines


def device_sigmas(devices):
    return {
        device["name"]: sigma_vth(device["model"], float(device["params"]["w"]), float(device["params"]["l"]))
        for device in devices
    }


def sigma_note(device):
    w = float(device["params"]["w"])
    l = float(device["params"]["l"])
    coefficient = MISMATCH_VTH0[device["model"]]
    sigma = sigma_vth(device["model"], w, l)
    base = f"{coefficient * 1e3:.3f} mV um / sqrt({w} um x {l} um)"
    if is_pmos(device["model"]):
        return f"{device['name']}: {base} = {sigma * 1e3:.2f} mV"
    factor = size_factor_nfet(w, l)
    return f"{device['name']}: {base} x size factor {factor:.3f} = {sigma * 1e3:.2f} mV"


def generate(cell=CELL, sensitivity=SENSITIVITY):
    ports, devices = parse_cell(cell)
    names = [device["name"] for device in devices]
    sigmas = device_sigmas(devices)
    measured = read_sensitivities(sensitivity, names)

    lines = [
        "* bit cells with 3-sigma threshold shifts",
        "* Generated by benches/three_sigma.py from cells/bitcell.sp and benches/bitcell_sensitivity.toml; edit those, not this file.",
        "*",
        "* Threshold sigma from the kit's delvto expression, mult 1 and mismatch_factor 1.",
        "* nfet_01v8 carries its size factors (0.064/l+0.992)(0.245/w+0.965)(0.056/(w l)+0.999) on the mismatch term.",
    ]
    lines += [f"* {sigma_note(device)}" for device in devices]
    lines.append("* A positive shift raises the threshold magnitude, so it weakens the device.")

    for direction, (name, margin) in DIRECTIONS.items():
        shifts = worst_shifts(sigmas, measured[direction])
        loss = sum(measured[direction][device] * shifts[device] for device in names)
        comments = [f"worst {direction} direction of the {margin}"]
        comments += [
            f"{device}: s = {measured[direction][device]:+.4f} V/V, shift = {shifts[device] * 1e3:+.2f} mV"
            for device in names
        ]
        comments.append(f"linear margin loss {loss * 1e3:+.1f} mV")
        offsets = {device["name"]: f"{gate_offset(device, shifts[device['name']]):.5f}" for device in devices}
        lines.append("")
        lines += cell_subckt(name, ports, devices, offsets, comments)
    return "\n".join(lines) + "\n"


def main():
    print(f"reading {CELL.relative_to(ROOT)} and {SENSITIVITY.relative_to(ROOT)}")
    try:
        text = generate()
    except InputError as error:
        print(f"three_sigma: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    for line in text.splitlines():
        if re.match(r"\* (\w+: |worst|linear)", line):
            print(line[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
