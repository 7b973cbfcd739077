"""Access time and sense differential of the read bench"""
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

BITS = 16
WINDOW = 10e-9  # one clock period after the edge
SAE_LEVEL = 0.25  # share of VDD at which the lvt tail starts to conduct


def clock_edge(data, edge_ns, vdd):
    """Instant the macro's CLK pin crosses half VDD near a stimulus edge"""
    edge = edge_ns * 1e-9
    found = waves.crossing(data["time"], waves.signal(data, "clk"), vdd / 2, True, edge - 1e-9, edge + 1e-9)
    if found is None:
        raise waves.WaveError(f"no clock edge near {edge_ns} ns")
    return found


def access_time(data, clock, word, vdd):
    """Clock to the last Q bit crossing half VDD towards word, in seconds"""
    latest = None
    for bit in range(BITS):
        rising = bool(word >> bit & 1)
        found = waves.crossing(data["time"], waves.signal(data, f"q{bit}"), vdd / 2, rising, clock, clock + WINDOW)
        if found is None:
            raise waves.WaveError(f"q{bit} does not reach its new level within a period")
        latest = found if latest is None else max(latest, found)
    return latest - clock


def sense_differential(data, clock, vdd):
    """Smallest bitline or latch-node differential over the columns at SAE crossing 25 % of VDD"""
    time = data["time"]
    fire = waves.crossing(time, waves.signal(data, "xdut.sae"), SAE_LEVEL * vdd, True, clock, clock + WINDOW)
    if fire is None:
        raise waves.WaveError("SAE does not fire within a period")
    smallest = None
    for bit in range(BITS):
        pairs = ((f"xdut.xcolumn{bit}.bl", f"xdut.xcolumn{bit}.blb"), (f"xdut.sat{bit}", f"xdut.sab{bit}"))
        for true_node, bar_node in pairs:
            difference = abs(waves.value_at(time, waves.signal(data, true_node), fire) - waves.value_at(time, waves.signal(data, bar_node), fire))
            smallest = difference if smallest is None else min(smallest, difference)
    return smallest


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = json.loads(pathlib.Path("build/stimulus/read.json").read_text())
    data = waves.read_raw(run / "read.raw")
    words = {check["time_ns"]: 0 for check in expected["checks"]}
    for check in expected["checks"]:
        words[check["time_ns"]] |= check["level"] << check["bit"]

    # time the reads on which every bit toggles
    accesses = []
    for name in ("toggle_1", "toggle_2"):
        edge = expected["marks"][name]
        word = next(value for time, value in words.items() if abs(time - edge - 6.0) < 1e-6)
        clock = clock_edge(data, edge, vdd)
        accesses.append(access_time(data, clock, word, vdd))
        print(f"read_check: {name} at {edge} ns, {accesses[-1] * 1e9:.3f} ns")

    # take the sense differential on every read
    differentials = [sense_differential(data, clock_edge(data, edge, vdd), vdd) for edge in expected["reads_ns"]]
    print(f"t_access_ns = {max(accesses) * 1e9:.4g}")
    print(f"dv_sae_mv = {min(differentials) * 1e3:.4g}")


if __name__ == "__main__":
    main()
