#!/usr/bin/env python3
"""Model bench: block figures, timed model and transistor macro"""
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import macro_check  # noqa: E402
import model_check  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

SIMULATION_LIMIT_S = 1800
AMP_WIDE_MV = 100
AMP_NARROW_MV = 25
CHARGE_WINDOWS = ["sleep", "wake"]  # windows over which the model's own supply charge is taken
MODEL_ACCESSES = 2  # reads, and writes, in each current window of the model sequence
SECOND_TEMP_STEP = 30.0  # C between the two temperatures of the sleep current
HOT_FROM = 40.0  # C, a corner above this takes its second sleep temperature below its own
SECOND_PAST_WINDOW = 0.5  # ns that the run at the second temperature goes on past the sleep window, short of the release
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_6", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_6", "sky130_fd_sc_hd__and2_1"]
BLOCKS = ["column", "replica", "nor3", "power", "timing", "row_decoder", "io"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|non-existent node", re.IGNORECASE)


class BenchError(Exception):
    """A simulation that failed or a file that is missing"""


def log(text):
    print(f"model: {text}", flush=True)


def environment():
    """Corner and files that signoff hands to a command bench"""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    corner = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(corner[name]).is_file():
            raise BenchError(f"{name} names no file: {corner[name]}")
    return corner


def check_netlist(path):
    """Every block the decks place must be in the netlist signoff wrote"""
    text = pathlib.Path(path).read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in BLOCKS + KIT_CELLS if cell not in defined]
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(missing)}")
    extracted = re.search(r"^\* column, extracted", text, re.MULTILINE) is not None
    log(f"column netlist: {'extracted' if extracted else 'schematic'}")


def top_netlist(run):
    """The product macro top without its own include of the column schematic"""
    lines = [line for line in (ROOT / "cells" / "bigkeep16.sp").read_text().splitlines() if not line.lower().startswith(".include")]
    path = run / "bigkeep16_top.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def stored_words(sequence):
    """Word of every row at the start of the macro run, {row: word}.

    A row that the sequence writes holds the inverse of its first word, so that
    every write flips every cell, and the other rows hold the checkerboard words.
    """
    words = {row: stimulus.checkerboard(row) for row in range(stimulus.WORDS)}
    for _, enable, write, address, data, _ in reversed(sequence.cycles):
        if enable and write:
            words[address] = data ^ 0xFFFF
    return words


def stored_state(run, vdd, sequence):
    """Initial conditions on the high node of every cell, for the DC solution of the sleeping macro.

    The low nodes are left to the solution, which puts them at VVSS.
    """
    words = stored_words(sequence)
    lines = ["* macro state at 0 s"]
    for row in range(stimulus.WORDS):
        for column in range(stimulus.BITS):
            high = "_q" if words[row] >> column & 1 else "_qb"
            lines.append(f".ic v(xdut.xcolumn{column}.xcell{row}{high})={vdd:g}")
    path = run / "stored_state.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def second_temperature(temperature):
    """The other temperature at which the macro run takes its sleep current"""
    if temperature > HOT_FROM:
        return temperature - SECOND_TEMP_STEP
    return temperature + SECOND_TEMP_STEP


def write_stimulus(run, name, sequence, extra=()):
    lines = [f"* {name} stimulus", ""] + sequence.sources()
    lines.append(f".tran 20p {sequence.end():.4f}n 0 {stimulus.MAX_STEP}n")
    lines += list(extra)
    path = run / f"{name}_stimulus.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(run, name, includes):
    deck = run / f"{name}.sp"
    deck.write_text("\n".join([f"bigkeep16 model bench, {name}"] + [f".include {path}" for path in includes] + [".end", ""]))
    return deck


def simulate(run, name, includes, raws):
    """Run one deck in ngspice and return its raw files, or BenchError"""
    deck = write_deck(run, name, includes)
    for raw in raws:
        (run / raw).unlink(missing_ok=True)
    started = time.monotonic()
    log(f"ngspice {deck.name}")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True, timeout=SIMULATION_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not finish: {error}") from error
    output = result.stdout + result.stderr
    (run / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        for line in errors[:10]:
            log(f"{name}: {line}")
        raise BenchError(f"{name}: ngspice failed with exit code {result.returncode}, see {name}.log")
    missing = [raw for raw in raws if not (run / raw).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")
    log(f"{name} done in {time.monotonic() - started:.0f} s")
    return [waves.read_raw(run / raw) for raw in raws]


def characterise(corner, run, vdd):
    """Block figures from the slice, cell and amplifier decks, run side by side"""
    header, netlist = corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"]
    benches = ROOT / "benches"
    slice_sequence = stimulus.slice_sequence()
    jobs = {
        "slice": ([header, netlist, ROOT / "build" / "variants" / "missing_columns.sp", benches / "model_slice.sp", write_stimulus(run, "slice", slice_sequence)], ["slice.raw"]),
        "cell": ([header, netlist, benches / "model_cell.sp"], ["cell_dc.raw", "cell_slope.raw"]),
        "amp": ([header, netlist, benches / "model_amp.sp"], ["amp.raw"]),
    }
    if not (ROOT / "build" / "variants" / "missing_columns.sp").is_file():
        raise BenchError("build/variants/missing_columns.sp is missing; run make all")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(simulate, run, name, includes, raws) for name, (includes, raws) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    # measure the blocks
    figures = {"vdd_v": vdd, "temp_c": float(corner["SIGNOFF_TEMP"])}
    (slice_data,) = results["slice"]
    marks = {name: value * 1e-9 for name, value in slice_sequence.marks.items()}
    figures.update(model_check.read_path(slice_data, marks["read"], vdd))
    figures.update(model_check.sleep_path(slice_data, marks["entry"], marks["release"], vdd))
    for name in model_check.INPUT_LATCHES:
        figures.update(model_check.latch_timing(slice_data, name, vdd, marks["entry"]))
    dc, slope = results["cell"]
    figures["i_cell_ua"] = model_check.cell_current(dc, vdd)
    figures["bitline_slope_v_per_ns"] = model_check.bitline_slope(slope, vdd)
    figures["c_bitline_ff"] = figures["i_cell_ua"] / figures["bitline_slope_v_per_ns"]
    figures["latch_floor_v"] = model_check.latch_floor(slope, vdd)
    (amp,) = results["amp"]
    figures.update(model_check.amplifier(amp, vdd, AMP_WIDE_MV, AMP_NARROW_MV))
    return figures


def transistor_macro(corner, run, vdd, sequence):
    """The full-macro transient on the model sequence, as a trace, and the same start at a second temperature"""
    benches = ROOT / "benches"
    temperature = float(corner["SIGNOFF_TEMP"])
    second = second_temperature(temperature)
    stop = sequence.windows["sleep"][1] + SECOND_PAST_WINDOW
    extra = [f".csparam second_temp={second:g}", f".csparam second_stop={stop * 1e-9:.6e}"]
    includes = [
        corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"], top_netlist(run), benches / "harness.sp",
        write_stimulus(run, "macro", sequence, extra), stored_state(run, vdd, sequence), benches / "model_macro.sp",
    ]
    data, second_data = simulate(run, "macro", includes, ["macro.raw", "macro_second.raw"])
    try:
        macro_check.dc_start((run / "macro.log").read_text(errors="replace"))
    except (OSError, waves.WaveError) as error:
        raise BenchError(f"macro: {error}") from error
    figures = {"t_inhibit_macro_ns": model_check.inhibit(data, sequence.marks["release"] * 1e-9, vdd, "xdut.inh")}
    clock = model_check.clock_edge(data, sequence.marks["access"] * 1e-9, vdd)
    figures["dv_transistor_mv"] = model_check.sense_differential(data, clock, vdd)
    figures.update(model_check.supply(data, sequence.windows, MODEL_ACCESSES, vdd))

    # take the sleep current at both temperatures and the wake charge above the idle current
    window = sequence.windows["sleep"]
    figures["i_sleep_ua"] = model_check.sleep_current(data, window)
    figures["vvss_sleep_mv"] = model_check.mean_level(data, "xdut.vvss", window) * 1e3
    figures["i_sleep_second_ua"] = model_check.sleep_current(second_data, window)
    figures["temp_second_c"] = second
    figures["sleep_temp_c"] = temperature
    figures["sleep_doubling_c"] = model_check.doubling_interval([(temperature, figures["i_sleep_ua"]), (second, figures["i_sleep_second_ua"])])
    figures["q_wake_pc"] = model_check.wake_charge(data, sequence.windows["wake"], figures["i_idle_ua"])
    return model_check.macro_trace(data, vdd), figures


def model_replay(run, sequence):
    """The timed model in Icarus on the same pin states, as a trace, its figures and its supply charge at each window edge"""
    (run / "replay.txt").write_text("\n".join(model_check.replay_states(sequence.events())) + "\n")
    instants = sorted({edge for name in CHARGE_WINDOWS for edge in sequence.windows[name]})
    (run / "charges.txt").write_text("".join(f"{instant:.4f}\n" for instant in instants))
    words = stored_words(sequence)
    (run / "memory.txt").write_text("".join(f"{words[row]:04x}\n" for row in range(stimulus.WORDS)))
    image = run / "replay.vvp"
    image.unlink(missing_ok=True)
    sources = [ROOT / "model" / "replay_tb.sv", ROOT / "model" / "bigkeep16.sv"]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    commands = [
        ["iverilog", "-g2012", "-o", str(image), "-s", "replay_tb"] + [str(source) for source in sources],
        ["vvp", "-n", str(image), f"+bigkeep16_params={run / 'params.txt'}", f"+replay={run / 'replay.txt'}", f"+charges={run / 'charges.txt'}", f"+memory={run / 'memory.txt'}"],
    ]
    for command in commands:
        log(" ".join(command))
        try:
            result = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=SIMULATION_LIMIT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} did not finish: {error}") from error
        if result.returncode != 0 or result.stderr.strip():
            for line in (result.stdout + result.stderr).splitlines()[-10:]:
                log(f"{command[0]}: {line}")
            raise BenchError(f"{command[0]} failed with exit code {result.returncode}")
    (run / "replay.log").write_text(result.stdout)
    return model_check.model_trace(result.stdout), model_check.model_figures(result.stdout), model_check.model_charges(result.stdout)


def report(name, value):
    if value is None:
        raise BenchError(f"no figure for {name}")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    started = time.monotonic()
    try:
        corner = environment()
        run = pathlib.Path(corner["SIGNOFF_DIR"])
        vdd = float(corner["SIGNOFF_VDD"])
        log(f"corner {corner['SIGNOFF_CORNER']}, {vdd} V, {corner['SIGNOFF_TEMP']} C")
        check_netlist(corner["SIGNOFF_NETLIST"])
        (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

        # characterise the blocks
        figures = characterise(corner, run, vdd)

        # place the release by the block inhibit, then run the macro and take its currents
        sequence = stimulus.model_sequence(figures["t_inhibit_ns"])
        trace, macro = transistor_macro(corner, run, vdd, sequence)
        for name in ("i_idle_ua", "e_read_pj", "e_write_pj", "i_sleep_ua", "sleep_temp_c", "sleep_doubling_c", "q_wake_pc"):
            figures[name] = macro[name]

        # write the model's parameters and replay the same pins on it
        lines = model_check.parameter_lines(figures)
        (run / "params.txt").write_text("\n".join(lines) + "\n")
        for name in model_check.PARAMETERS:
            report(name, figures[name])
        report("wordline_peak_v", figures["wordline_peak_v"])
        for name in ("temp_second_c", "i_sleep_second_ua", "vvss_sleep_mv"):
            report(name, macro[name])
        model_trace, model, charges = model_replay(run, sequence)
        reads = [cycle[0] for cycle in sequence.cycles if cycle[1] and not cycle[2]]
        access, wake = model_check.comparison(trace, sequence.marks, reads, stimulus.MODEL_TIMED_WORD, stimulus.MODEL_WAKE_WORD)
        model_access, model_wake = model_check.comparison(model_trace, sequence.marks, reads, stimulus.MODEL_TIMED_WORD, stimulus.MODEL_WAKE_WORD)

        # compare
        report("dv_transistor_mv", macro["dv_transistor_mv"])
        report("dv_model_mv", model["differential_mv"])
        report("i_supply_model_ua", model["supply_ua"])
        report("t_inhibit_macro_ns", macro["t_inhibit_macro_ns"])
        report("t_access_transistor_ns", access)
        report("t_access_model_ns", model_access)
        report("access_error_pct", model_check.error_pct(model_access, access))
        report("t_wake_transistor_ns", wake)
        report("t_wake_model_ns", model_wake)
        report("wake_error_pct", model_check.error_pct(model_wake, wake))

        # bill the sleep and wake windows on the model
        idle = figures["i_idle_ua"]
        report("i_sleep_model_ua", model_check.model_window_charge(charges, sequence.windows["sleep"]) / model_check.duration_us(sequence.windows["sleep"]))
        report("q_wake_transistor_pc", macro["q_wake_pc"])
        report("q_wake_model_pc", model_check.model_wake_charge(charges, sequence.windows["wake"], idle))
    except (BenchError, model_check.MeasureError, waves.WaveError) as error:
        log(f"failed: {error}")
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{usage.ru_utime + usage.ru_stime:.0f} CPU-s in simulations, {time.monotonic() - started:.0f} s of wall time")


if __name__ == "__main__":
    main()
