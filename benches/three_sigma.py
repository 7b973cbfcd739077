#!/usr/bin/env python3
"""Bit-cell 3-sigma cells"""
import argparse
import json
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "bitcell.sp"
TABLE = ROOT / "benches" / "bitcell_sensitivity.toml"
OUTPUT = ROOT / "benches" / "bitcell_3sigma.sp"
KIT = pathlib.Path("sky130A", "libs.tech", "combined", "continuous")
SIGMAS = 3.0
SHIFT_OHMS = 1000.0  # resistor of each gate offset, which carries shift / SHIFT_OHMS

DIRECTIONS = {
    "read": ("bitcell_read3s", "read static noise margin, q low"),
    "write": ("bitcell_write3s", "write trip voltage of blb, q low written high"),
    "current": ("bitcell_current3s", "read current that the cell sinks from bl, q low, wordline and bitlines at the supply"),
    "hold": ("bitcell_hold3s", "hold static noise margin, q low, wordline and bitlines at VSS"),
}

# figure that the sensitivity bench prints for each direction, and its unit
MARGINS = {"read": ("read_snm_v", "v"), "write": ("write_trip_v", "v"), "current": ("read_current_ua", "ua"), "hold": ("hold_snm_v", "v")}

# cell supply of the hold direction, which holds its data between VDD and the settled VVSS of sleep
HOLD_SUPPLY = {"vdd_v": "hold_vdd_v", "vvss_v": "hold_vvss_v"}

# unit: scale to the printed unit, printed unit, sensitivity unit, sensitivity format
UNITS = {"v": (1e3, "mV", "V/V", "+.4f"), "ua": (1.0, "uA", "uA/V", "+.2f")}


class InputError(Exception):
    pass


def parse_cell(path=CELL):
    """Return the bit cell's ports and its devices in netlist order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error}") from error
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
        for key in ("w", "l"):
            if key not in device["params"]:
                raise InputError(f"{path}: {device['name']} has no {key}")
        if "m" in device["params"] or "mult" in device["params"]:
            raise InputError(f"{path}: {device['name']} has a multiplier, which shares one mismatch draw")
    return ports, devices


def is_pmos(model):
    return "pfet" in model


# kit mismatch

class Kit:
    """Threshold mismatch of the kit's devices, from their delvto expressions."""

    def __init__(self, global_text, fet_text):
        self.coefficients = {
            name.lower(): float(value)
            for name, value in re.findall(r"(?im)^\+\s*(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", global_text)
        }
        self.fet_text = fet_text
        self.blocks = {}

    @classmethod
    def from_pdk(cls, root=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise InputError("PDK_ROOT is not set, so the kit's mismatch expressions cannot be read")
        folder = pathlib.Path(root) / KIT
        try:
            return cls((folder / "models_global.spice").read_text(), (folder / "models_fet.spice").read_text())
        except OSError as error:
            raise InputError(f"kit models: {error}") from error

    def block(self, model):
        """Parameters of the model's subckt, up to its first .model card."""
        if model not in self.blocks:
            start = re.search(rf"(?im)^\.subckt\s+{re.escape(model)}\s", self.fet_text)
            if not start:
                raise InputError(f"the kit has no subckt {model}")
            end = re.search(r"(?im)^\.(model|ends)\b", self.fet_text[start.end():])
            body = self.fet_text[start.end():start.end() + (end.start() if end else 0)]
            params = {}
            for line in body.splitlines():
                line = line.split(";")[0].strip()
                if line.startswith("+") or line.lower().startswith(".param"):
                    for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line):
                        params[name.lower()] = value.strip("{}'")
            if "delvto" not in params:
                raise InputError(f"subckt {model} of the kit has no delvto")
            self.blocks[model] = params
        return self.blocks[model]

    def delvto(self, model, w, l, draw, mult=1):
        """delvto of one device at a draw of the mismatch gaussian, typical corner."""
        params = self.block(model)
        fixed = {
            "w": w, "l": l, "mult": mult, "mismatch_factor": 1.0, "mc_mm_switch": 1.0,
            "gaussian_draw": draw, "square_root": math.sqrt,
        }

        class Names(dict):
            def __missing__(names, key):
                key = key.lower()
                if key in fixed:
                    return fixed[key]
                if key in self.coefficients:
                    return self.coefficients[key]
                if key in params:
                    return evaluate(params[key], names)
                if key.startswith("sw_"):
                    return 0.0
                raise InputError(f"{model}: delvto uses {key}, which is neither a size nor a kit switch")

        return evaluate(params["delvto"], Names())

    def sigma(self, model, w, l, mult=1):
        if w <= 0 or l <= 0 or mult <= 0:
            raise InputError(f"size must be positive: w={w} l={l} mult={mult}")
        return abs(self.delvto(model, w, l, 1.0, mult) - self.delvto(model, w, l, 0.0, mult))

    def pelgrom(self, model, w, l):
        key = f"sw_mm_vth0_{model}".lower()
        if key not in self.coefficients:
            raise InputError(f"the kit has no mismatch coefficient {key}")
        return self.coefficients[key] / math.sqrt(w * l)


def evaluate(expression, names):
    """Value of a kit expression, with names resolving every parameter it uses."""
    text = re.sub(r"(?i)agauss\s*\([^)]*\)", "gaussian_draw", expression)
    text = re.sub(r"(?i)\bsqrt\s*\(", "square_root(", text)
    if not re.fullmatch(r"[\w\s.+\-*/()]*", text):
        raise InputError(f"cannot evaluate the kit expression {expression}")
    try:
        return float(eval(text, {"__builtins__": {}}, names))
    except (ArithmeticError, SyntaxError, TypeError, ValueError) as error:
        raise InputError(f"cannot evaluate the kit expression {expression}: {error}") from error


def device_size(device):
    return float(device["params"]["w"]), float(device["params"]["l"])


def device_sigmas(devices, kit):
    return {device["name"]: kit.sigma(device["model"], *device_size(device)) for device in devices}


# worst direction

def worst_shifts(sigmas, sensitivities, count=SIGMAS):
    """Threshold shifts in volts that lower the margin by count sigma.

    shift_i = -count sigma_i (sigma_i s_i) / sqrt(sum_j (sigma_j s_j)^2)
    """
    if set(sigmas) != set(sensitivities):
        raise InputError(f"devices differ: {sorted(sigmas)} against {sorted(sensitivities)}")
    weighted = {name: sigmas[name] * sensitivities[name] for name in sigmas}
    norm = math.sqrt(sum(value * value for value in weighted.values()))
    if not norm > 0:
        raise InputError("every sensitivity is zero")
    # Adding zero turns a negative zero into a plain one for the printed cell.
    return {name: -count * sigmas[name] * weighted[name] / norm + 0.0 for name in sigmas}


# sensitivity log and table

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_log(text, names):
    """Margins and sensitivities that the sensitivity bench printed."""
    wanted = {"supply_v", *(figure for figure, _ in MARGINS.values()), *HOLD_SUPPLY.values()}
    wanted |= {f"s_{direction}_{name}" for direction in DIRECTIONS for name in names}
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1].lower() not in wanted:
            continue
        key = match[1].lower()
        if key in found:
            raise InputError(f"run log: {key} is printed twice")
        found[key] = match[2]
    circuit = re.search(r"(?m)^Circuit: \* \S+ at (\w+),", text)
    temperature = re.search(r"Doing analysis at TEMP = (\S+)", text)
    if not circuit or not temperature:
        raise InputError("run log: no circuit title or analysis temperature, so it is no sensitivity run")
    data = {
        "corner": circuit[1],
        "temp_c": number(temperature[1], "run log temperature"),
        "supply_v": number(found.get("supply_v", "missing"), "run log supply_v"),
    }
    for direction in DIRECTIONS:
        margin, unit = MARGINS[direction]
        data[direction] = {
            f"margin_{unit}": number(found.get(margin, "missing"), f"run log {margin}"),
            "sensitivity": {
                name: number(found.get(f"s_{direction}_{name}", "missing"), f"run log s_{direction}_{name}")
                for name in names
            },
        }
    for key, printed in HOLD_SUPPLY.items():
        data["hold"][key] = number(found.get(printed, "missing"), f"run log {printed}")
    if not 0 <= data["hold"]["vvss_v"] < data["hold"]["vdd_v"]:
        raise InputError(f"run log: the hold supply runs from {data['hold']['vvss_v']:g} V to {data['hold']['vdd_v']:g} V")
    return data


def table_text(data):
    lines = [
        "# Bit-cell margin sensitivities",
        "# Written by benches/three_sigma.py --log from a run of benches/bitcell_sensitivity.sp on the schematic cell.",
        "",
        f"command = {json.dumps(data['command'])}",
        f"commit = {json.dumps(data['commit'])}",
        f"corner = {json.dumps(data['corner'])}",
        f"temp_c = {data['temp_c']:g}",
        f"supply_v = {data['supply_v']:g}",
    ]
    for direction in DIRECTIONS:
        key = f"margin_{MARGINS[direction][1]}"
        lines += ["", f"[{direction}]", f"{key} = {data[direction][key]:g}"]
        if direction == "hold":
            lines += [f"{name} = {data[direction][name]:g}" for name in HOLD_SUPPLY]
        lines += ["", f"[{direction}.sensitivity]"]
        lines += [f"{name} = {value:g}" for name, value in data[direction]["sensitivity"].items()]
    return "\n".join(lines) + "\n"


def read_table(text, names, where="table"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{where}: {error}") from error
    for key in ("command", "commit", "corner", "temp_c", "supply_v"):
        if key not in data:
            raise InputError(f"{where}: no {key}")
    for key in ("command", "commit"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise InputError(f"{where}: {key} names no run")
    for direction in DIRECTIONS:
        table = data.get(direction)
        if not isinstance(table, dict) or not isinstance(table.get("sensitivity"), dict):
            raise InputError(f"{where}: no [{direction}.sensitivity] table")
        key = f"margin_{MARGINS[direction][1]}"
        margin = table.get(key)
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not math.isfinite(margin):
            raise InputError(f"{where}: [{direction}] has no number {key}")
        for name in HOLD_SUPPLY if direction == "hold" else ():
            value = table.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}: [hold] has no number {name}")
        values = table["sensitivity"]
        if set(values) != set(names):
            raise InputError(f"{where}: [{direction}.sensitivity] lists {sorted(values)}, the cell has {sorted(names)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}: [{direction}.sensitivity] {name} is not a number")
        table["sensitivity"] = {name: float(values[name]) for name in names}
    return data


# generated cell

def cell_subckt(name, ports, devices, shifts, comments=()):
    """Bit cell copy with a DC offset in series with each gate.

    An offset lowers an NMOS gate or raises a PMOS gate by its value, so the
    value is the device's threshold shift and a positive one weakens it. Each
    offset is a current source across a resistor rather than a voltage source,
    because a floating voltage source at a gate slowed KLU about threefold in
    the macro benches, and the resistor's current never leaves the pair.
    """
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"* {comment}" for comment in comments]
    for device in devices:
        drain, gate, source, body = device["nodes"]
        inner = f"gate_{device['name']}"
        ends = (inner, gate) if is_pmos(device["model"]) else (gate, inner)
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        current = shifts[device["name"]] / SHIFT_OHMS
        lines.append(f"rshift_{device['name']} {ends[0]} {ends[1]} {SHIFT_OHMS:g}")
        lines.append(f"ishift_{device['name']} {ends[1]} {ends[0]} dc {current:.6e}")
        lines.append(f"x{device['name']} {drain} {inner} {source} {body} {device['model']} {params}")
    lines.append(f".ends {name}")
    return lines


def sigma_note(device, kit):
    w, l = device_size(device)
    model = device["model"]
    pelgrom = kit.pelgrom(model, w, l)
    sigma = kit.sigma(model, w, l)
    coefficient = kit.coefficients[f"sw_mm_vth0_{model}".lower()]
    kind = model.removeprefix("sky130_fd_pr__")
    return (
        f"{device['name']}: {kind} {w:g} x {l:g} um, {coefficient * 1e3:.3f} mV um / sqrt({w * l:.4f} um2)"
        f" = {pelgrom * 1e3:.2f} mV, x {sigma / pelgrom:.3f} = {sigma * 1e3:.2f} mV"
    )


def generate(table_text_in, cell=CELL, kit=None):
    kit = kit or Kit.from_pdk()
    ports, devices = parse_cell(cell)
    names = [device["name"] for device in devices]
    sigmas = device_sigmas(devices, kit)
    data = read_table(table_text_in, names)

    lines = [
        "* 3-sigma bit cells, generated by benches/three_sigma.py from cells/bitcell.sp and benches/bitcell_sensitivity.toml",
        "",
        "* threshold sigma",
        "* One draw of the kit's delvto mismatch term, mismatch_factor 1, mult 1: sw_mm_vth0 / sqrt(w l),",
        "* times the size factors that nfet_01v8 wraps around the term. pfet_01v8 adds its term after",
        "* its factors, so its factor is 1.",
    ]
    lines += [f"* {sigma_note(device, kit)}" for device in devices]
    lines += [
        "",
        "* worst direction",
        f"* Sensitivities s from benches/bitcell_sensitivity.sp at {data['corner']}, {data['temp_c']:g} C,"
        f" {data['supply_v']:g} V (hold at its own supply); shift_i = -3 sigma_i (sigma_i s_i) / sqrt(sum (sigma_j s_j)^2).",
        f"* Schematic cell, `{data['command']}` at commit {data['commit']}.",
    ]

    for direction, (name, margin) in DIRECTIONS.items():
        unit = MARGINS[direction][1]
        scale, printed, per_volt, style = UNITS[unit]
        sensitivity = data[direction]["sensitivity"]
        shifts = worst_shifts(sigmas, sensitivity)
        loss = sum(sensitivity[device] * shifts[device] for device in names)
        comments = [f"{margin}, {data[direction][f'margin_{unit}'] * scale:.1f} {printed} without shifts"]
        if direction == "hold":
            vdd, vvss = (data["hold"][key] for key in HOLD_SUPPLY)
            comments = [
                f"{margin}, cell between VDD {vdd:g} V and VVSS {vvss:g} V, {data[direction][f'margin_{unit}'] * scale:.1f} {printed} without shifts",
                "q low is the weak state: the shifts lower its margin and raise that of q high",
            ]
        comments += [
            f"{device}: s = {sensitivity[device]:{style}} {per_volt}, shift = {shifts[device] * 1e3:+.2f} mV"
            for device in names
        ]
        comments.append(f"linear margin change {loss * scale:+.1f} {printed}")
        lines.append("")
        lines += cell_subckt(name, ports, devices, shifts, comments)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the 3-sigma bit cells.")
    parser.add_argument("--log", type=pathlib.Path, help="run log of the sensitivity bench; rewrites the table first")
    parser.add_argument("--command", help="the signoff command of that run, with --log")
    parser.add_argument("--commit", help="the commit of that run, with --log")
    args = parser.parse_args(argv)
    if args.log and not (args.command and args.commit):
        parser.error("--log needs --command and --commit, which the table records")
    try:
        if args.log:
            print(f"reading {args.log}")
            _, devices = parse_cell()
            try:
                log = args.log.read_text()
            except OSError as error:
                raise InputError(f"{args.log}: {error}") from error
            data = read_log(log, [device["name"] for device in devices])
            data |= {"command": args.command, "commit": args.commit}
            TABLE.write_text(table_text(data))
            print(f"wrote {TABLE.relative_to(ROOT)}")
        print(f"reading {CELL.relative_to(ROOT)}, {TABLE.relative_to(ROOT)} and the kit's delvto expressions")
        try:
            table = TABLE.read_text()
        except OSError as error:
            raise InputError(f"{TABLE.relative_to(ROOT)}: {error}") from error
        text = generate(table)
    except InputError as error:
        print(f"three_sigma: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    for line in text.splitlines():
        if re.match(r"\* (\w+: |linear)", line) or line.startswith(".subckt"):
            print(line.lstrip("* "))
    return 0


if __name__ == "__main__":
    sys.exit(main())
