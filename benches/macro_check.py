"""Function, sleep and supply figures of the macro benches"""
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

BITS = 16
WORDS = 16
HIGH = 0.7  # share of VDD that reads as 1
LOW = 0.3  # share of VDD that reads as 0
SETTLED_MV_PER_MS = 100.0  # a rail slower than this has stopped moving
TAIL = 0.1  # share of a sleep window over which the rail rate is taken
TRANSIENT_START = "transient op started"  # ngspice's note when the operating point fell back to a transient
ASLEEP_AT_START = ("function", "sleep", "sleep_parts")  # benches that start at the DC solution of the sleeping macro


def dc_start(log):
    """The run must start from its DC solution, not from ngspice's transient fallback"""
    if "initial transient solution" not in log.lower():
        raise waves.WaveError("the run log shows no operating point")
    if TRANSIENT_START in log.lower():
        raise waves.WaveError("the operating point fell back to a transient one, so the run does not start from the DC solution")


def run_log(run):
    try:
        return (run / "run.log").read_text(errors="replace")
    except OSError as error:
        raise waves.WaveError(f"no run log: {error}") from error


def wrong_bits(data, checks, vdd):
    """Checks whose Q is not at the expected rail, with their labels"""
    time = data["time"]
    wrong = []
    for check in checks:
        level = waves.value_at(time, waves.signal(data, f"q{check['bit']}"), check["time_ns"] * 1e-9)
        if check["level"]:
            good = level > HIGH * vdd
        else:
            good = level < LOW * vdd
        if not good:
            wrong.append((check["time_ns"], check["bit"], check["label"], level))
    return wrong


def rail_rate(data, node, window):
    """Rate of a rail over the tail of a sleep window, in mV per ms"""
    start, end = (value * 1e-9 for value in window)
    tail_start = end - TAIL * (end - start)
    change = waves.drift(data["time"], waves.signal(data, node), tail_start, end)
    return abs(change) * 1e3 / ((end - tail_start) * 1e3)


def unsettled(data, windows):
    """Sleep windows whose VVSS or VDDP was still moving when SLEEP fell"""
    found = []
    for name, window in sorted(windows.items()):
        for rail in ("vvss", "vddp"):
            rate = rail_rate(data, f"xdut.{rail}", window)
            print(f"{name}_{rail}_mv_per_ms = {rate:.4g}")
            if rate > SETTLED_MV_PER_MS:
                found.append(f"{name}: {rail} moves {rate:.3g} mV/ms")
    return found


def mean_of(data, name, window):
    """Mean of one saved vector over a window given in ns"""
    time = data["time"]
    start, end = (value * 1e-9 for value in window)
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15 or end <= start:
        raise waves.WaveError("window lies outside the run")
    grid = np.linspace(start, end, 20001)
    return float(np.trapezoid(np.interp(grid, time, waves.signal(data, name)), grid) / (end - start))


def average_current(data, source, window):
    """Mean current drawn from a source over a window, in amperes, positive into the circuit"""
    return -mean_of(data, f"i({source})", window)


def load_current(data, window):
    """Mean charging current of the Q loads, which the VDD pin supplies while Q rises"""
    time = data["time"]
    start, end = (value * 1e-9 for value in window)
    grid = np.linspace(start, end, 20001)
    total = 0.0
    for bit in range(BITS):
        current = np.interp(grid, time, waves.signal(data, f"i(vload_q{bit})"))
        total += float(np.trapezoid(np.clip(current, 0.0, None), grid) / (end - start))
    return total


def peak(data, nodes, after=0.0):
    """Highest level that any of the nodes reaches after an instant"""
    keep = data["time"] >= after
    if not keep.any():
        raise waves.WaveError("no time point after the start of the peak window")
    return max(float(np.max(waves.signal(data, node)[keep])) for node in nodes)


def check_function(data, expected, vdd, run=None):
    wrong = wrong_bits(data, expected["checks"], vdd)
    for time, bit, label, level in wrong[:20]:
        print(f"macro_check: q{bit} {level:.3f} V at {time:.1f} ns ({label})")
    print(f"errors = {len(wrong)}")


def require_every_bit(data, expected, vdd, figure):
    """Stop without a figure when a read or a held Q is wrong"""
    wrong = wrong_bits(data, expected["checks"], vdd)
    if wrong:
        print(f"macro_check: {len(wrong)} wrong bits, so no {figure} is given")
        sys.exit(1)


# blocks of the sleep bench's rails variant, each fed from VDD through its own 0 V source
RAIL_SOURCES = {"array": "v.xdut.vrail_array", "power": "v.xdut.vrail_power", "timing": "v.xdut.vrail_timing", "decoder": "v.xdut.vrail_decoder"}
# parts of the power block, each through its own 0 V source in the rails variant
POWER_SOURCES = {part: f"v.xdut.xpower.vpart_{part}" for part in ("header", "footer", "clamp", "discharge")}
STOPPED_SHARE = 0.5  # tail share of the clock-stopped sleep over which the steady currents are taken


def sleep_parts(data, window):
    """Pin, block and power-device currents over a window, in amperes, and the mean VVSS in volts.

    The always-on logic is the power block's VDD current less its headers, plus
    the timing and decoder blocks' VDD current, which reaches only gates there.
    """
    parts = {"pin": -mean_of(data, "i(vsupply)", window)}
    for part, source in {**RAIL_SOURCES, **POWER_SOURCES}.items():
        parts[part] = mean_of(data, f"i({source})", window)
    parts["always_on"] = parts["power"] - parts["header"] + parts["timing"] + parts["decoder"]
    parts["vvss"] = mean_of(data, "xdut.vvss", window)
    return parts


def check_sleep(data, expected, vdd, run=None):
    """Sleep current, the larger of the clock-running and clock-stopped means"""
    require_every_bit(data, expected, vdd, "sleep current")
    clocked = average_current(data, "vsupply", expected["windows"]["measure"])
    start, end = expected["windows"]["settle"]
    stopped = average_current(data, "vsupply", (end - STOPPED_SHARE * (end - start), end))
    vvss = mean_of(data, "xdut.vvss", (end - STOPPED_SHARE * (end - start), end))
    print(f"i_sleep_clocked_ua = {clocked * 1e6:.4g}")
    print(f"i_sleep_stopped_ua = {stopped * 1e6:.4g}")
    print(f"vvss_sleep_mv = {vvss * 1e3:.4g}")
    print(f"i_sleep_ua = {max(clocked, stopped) * 1e6:.4g}")


def check_sleep_parts(data, expected, vdd, run=None):
    """Pin current of the clock-stopped sleep and its parts"""
    start, end = expected["windows"]["settle"]
    parts = sleep_parts(data, (end - STOPPED_SHARE * (end - start), end))
    print(f"i_sleep_stopped_ua = {parts['pin'] * 1e6:.4g}")
    for name in ("array", "header", "always_on", "footer", "clamp", "discharge"):
        print(f"i_{name}_na = {parts[name] * 1e9:.4g}")
    print(f"vvss_sleep_mv = {parts['vvss'] * 1e3:.4g}")


def check_supply(data, expected, vdd, run=None):
    require_every_bit(data, expected, vdd, "supply current")
    window = expected["windows"]["measure"]
    pin = average_current(data, "vsupply", window)
    load = load_current(data, window)
    print(f"i_pin_ua = {pin * 1e6:.4g}")
    print(f"i_load_ua = {load * 1e6:.4g}")
    print(f"i_supply_ua = {(pin - load) * 1e6:.4g}")


def check_powerup(data, expected, vdd, run):
    """Writes and reads after a ramp with SLEEP low; periphery and wordlines off after one with SLEEP high"""
    check_function(data, expected, vdd)
    asleep = waves.read_raw(run / "powerup_asleep.raw")
    print(f"vddp_peak_v = {peak(asleep, ['xdut.vddp']):.4g}")
    print(f"wordline_peak_v = {peak(asleep, [f'xdut.wl{row}' for row in range(WORDS)]):.4g}")


CHECKS = {"function": check_function, "sleep": check_sleep, "sleep_parts": check_sleep_parts, "supply": check_supply, "powerup": check_powerup}


def main():
    bench = sys.argv[1]
    if bench not in CHECKS:
        raise SystemExit(f"macro_check: unknown bench {bench}")
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = json.loads(pathlib.Path(f"build/stimulus/{bench}.json").read_text())
    data = waves.read_raw(run / f"{bench}.raw")
    print(f"macro_check: {bench}, {len(expected['checks'])} checks, {len(expected['windows'])} windows")
    if bench in ASLEEP_AT_START:
        dc_start(run_log(run))
    moving = unsettled(data, {name: window for name, window in expected["windows"].items() if name != "measure"})
    if moving:
        for line in moving:
            print(f"macro_check: rails not settled before wake, {line}")
        sys.exit(1)
    CHECKS[bench](data, expected, vdd, run)


if __name__ == "__main__":
    main()
