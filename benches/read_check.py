"""Access time, sense differentials and wordline level of the read bench"""
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro_check  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

BITS = 16
WINDOW = 10e-9  # one clock period after the edge
SAE_LEVEL = 0.25  # share of VDD at which the lvt tail starts to conduct

# Column 0 of the bench's macro variant is a schematic copy whose row 0 holds the
# read-current 3-sigma cell. The other columns are the drawn one's extraction.
WEAK_COLUMN = 0
WEAK_ROW = 0
DRAWN_COLUMNS = range(1, BITS)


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


def sense_time(data, clock, vdd):
    """SAE crossing 25 % of VDD within a period of the clock edge"""
    fire = waves.crossing(data["time"], waves.signal(data, "xdut.sae"), SAE_LEVEL * vdd, True, clock, clock + WINDOW)
    if fire is None:
        raise waves.WaveError("SAE does not fire within a period")
    return fire


def column_differential(data, at, column, bit):
    """Smaller of the bitline and latch-node differentials of one column, positive towards the stored bit.

    A stored 1 discharges blb and sab, so a column that develops the wrong way
    gives a negative differential.
    """
    time = data["time"]
    sign = 1.0 if bit else -1.0
    pairs = ((f"xdut.xcolumn{column}.bl", f"xdut.xcolumn{column}.blb"), (f"xdut.sat{column}", f"xdut.sab{column}"))
    values = []
    for true_node, bar_node in pairs:
        true_level = waves.value_at(time, waves.signal(data, true_node), at)
        bar_level = waves.value_at(time, waves.signal(data, bar_node), at)
        values.append(sign * (true_level - bar_level))
    return min(values)


def sense_differential(data, clock, vdd, word, columns=range(BITS)):
    """Smallest differential towards word over the columns at SAE crossing 25 % of VDD"""
    columns = list(columns)
    if not columns:
        raise waves.WaveError("no column to measure")
    fire = sense_time(data, clock, vdd)
    return min(column_differential(data, fire, column, word >> column & 1) for column in columns)


def mean_differential(data, clock, vdd, word, columns):
    """Mean differential towards word over the columns at SAE crossing 25 % of VDD"""
    columns = list(columns)
    if not columns:
        raise waves.WaveError("no column to measure")
    fire = sense_time(data, clock, vdd)
    return sum(column_differential(data, fire, column, word >> column & 1) for column in columns) / len(columns)


def wordline_peak(data, clock, row):
    """Highest level of a row's wordline within a period of the clock edge, in V and in % of VDDP there"""
    time = data["time"]
    wave = waves.signal(data, f"xdut.wl{row}")
    supply = waves.signal(data, "xdut.vddp")
    keep = (time >= clock) & (time <= clock + WINDOW)
    if np.count_nonzero(keep) < 2:
        raise waves.WaveError(f"the run holds no period after the clock edge at {clock * 1e9:.3f} ns")
    top = int(np.argmax(wave[keep]))
    peak = float(wave[keep][top])
    rail = float(supply[keep][top])
    if not rail > 0:
        raise waves.WaveError(f"VDDP stands at {rail:.3f} V at the wordline peak")
    return peak, 100.0 * peak / rail


def read_cycles(expected):
    """(edge in ns, row, word) of every read, each word from the stimulus's checks on it"""
    edges = expected["reads_ns"]
    rows = expected["read_rows"]
    if len(edges) != len(rows) or not edges:
        raise ValueError(f"{len(edges)} read edges against {len(rows)} read rows")
    words = {}
    for check in expected["checks"]:
        words[check["time_ns"]] = words.get(check["time_ns"], 0) | check["level"] << check["bit"]
    cycles = []
    for edge, row in zip(edges, rows):
        word = next((value for time, value in words.items() if abs(time - edge - stimulus.CHECK_AT) < 1e-6), None)
        if word is None:
            raise ValueError(f"the read at {edge} ns has no expected word")
        cycles.append((edge, row, word))
    return cycles


def measure(data, expected, vdd):
    """Figures of one read bench run, by name"""
    cycles = read_cycles(expected)
    words = {edge: word for edge, _, word in cycles}

    # time the reads on which every bit toggles
    accesses = []
    for name in ("toggle_1", "toggle_2"):
        edge = expected["marks"][name]
        if edge not in words:
            raise ValueError(f"{name} at {edge} ns is no read")
        accesses.append(access_time(data, clock_edge(data, edge, vdd), words[edge], vdd))
        print(f"read_check: {name} at {edge} ns, {accesses[-1] * 1e9:.3f} ns")

    # take the differentials and the wordline level on every read
    drawn, means, weak, peaks, shares = [], [], [], [], []
    for edge, row, word in cycles:
        clock = clock_edge(data, edge, vdd)
        drawn.append(sense_differential(data, clock, vdd, word, DRAWN_COLUMNS))
        means.append(mean_differential(data, clock, vdd, word, DRAWN_COLUMNS))
        peak, share = wordline_peak(data, clock, row)
        peaks.append(peak)
        shares.append(share)
        note = f"read_check: row {row} at {edge} ns, drawn columns {drawn[-1] * 1e3:.1f} mV (mean {means[-1] * 1e3:.1f} mV)"
        if row == WEAK_ROW:
            weak.append(sense_differential(data, clock, vdd, word, [WEAK_COLUMN]))
            note += f", weak cell {weak[-1] * 1e3:.1f} mV"
        print(f"{note}, wordline {peak:.3f} V ({share:.1f} % of VDDP)")
    if not weak:
        raise ValueError(f"no read of row {WEAK_ROW}, which holds the weak cell")

    return {
        "t_access_ns": max(accesses) * 1e9,
        "dv_sae_mv": min(drawn) * 1e3,
        "dv_mean_low_mv": min(means) * 1e3,
        "dv_mean_high_mv": max(means) * 1e3,
        "dv_weak_mv": min(weak) * 1e3,
        "wordline_peak_v": min(peaks),
        "wordline_peak_pct": min(shares),
    }


def main():
    try:
        run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        expected = json.loads(pathlib.Path("build/stimulus/read.json").read_text())
        macro_check.dc_start(macro_check.run_log(run))
        figures = measure(waves.read_raw(run / "read.raw"), expected, vdd)
    except (OSError, KeyError, ValueError, TypeError, waves.WaveError) as error:
        print(f"read_check: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
