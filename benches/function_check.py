"""Wrong-bit count of the function bench"""
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

BITS = 16
HIGH = 0.7  # share of VDD that reads as 1
LOW = 0.3  # share of VDD that reads as 0
SETTLED_MV_PER_MS = 5.0  # a rail slower than this has stopped moving
TAIL = 0.1  # share of a sleep window over which the rail rate is taken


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


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "function"
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = json.loads(pathlib.Path(f"build/stimulus/{bench}.json").read_text())
    data = waves.read_raw(run / f"{bench}.raw")
    print(f"function_check: {len(expected['checks'])} checks, {len(expected['windows'])} sleeps")
    moving = unsettled(data, expected["windows"])
    if moving:
        for line in moving:
            print(f"function_check: rails not settled before wake, {line}")
        sys.exit(1)
    wrong = wrong_bits(data, expected["checks"], vdd)
    for time, bit, label, level in wrong[:20]:
        print(f"function_check: q{bit} {level:.3f} V at {time:.1f} ns ({label})")
    print(f"errors = {len(wrong)}")


if __name__ == "__main__":
    main()
