"""Model bench measures"""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

BITS = 16
PERIOD = 10e-9
CHECK_AT = 6e-9  # after the rising edge, the access-time limit
SAE_LEVEL = 0.25  # share of VDD at which the lvt tail starts to conduct
SLOPE_LEVELS = (0.15, 0.45)  # volts below VDD between which the bitline slope is taken
WORDLINE_FULL = 0.9  # share of VDD the held wordline must reach before the slope window
ISOLATE_LEVEL = 0.1  # share of VDD on ISO at which the latch nodes stop following the bitlines
FLOOR_AFTER = 0.5e-9  # wordline rise to the sample of the released latch node
CELL_SIDE_RATIO = 100.0  # the reading side must draw this many times the other side's leakage
SLEEP_STEADY = 0.05  # share by which the sleep current may differ between the halves of its window
REPLICA_KILL = "xtiming.read_kill"
INPUT_LATCHES = {
    "ce": "xtiming.xce_latch",
    "we": "xtiming.xwe_latch",
    "a": "xdecoder.xlatch0",
    "d": "xio.xdata_latch",
}
INPUT_PINS = {"ce": "ce", "we": "we", "a": "a0", "d": "d"}

# parameters of the timed model, in the order of params.txt
PARAMETERS = [
    "vdd_v", "temp_c",
    "t_wordline_ns", "t_replica_ns", "t_kill_ns", "t_isolate_ns", "t_sense_ns",
    "i_cell_ua", "bitline_slope_v_per_ns", "c_bitline_ff", "latch_floor_v",
    "amp_delay_ns", "amp_tau_ns", "amp_dv_ref_mv", "t_output_ns",
    "t_inhibit_ns", "t_entry_ns",
    "setup_ce_ns", "hold_ce_ns", "setup_we_ns", "hold_we_ns",
    "setup_a_ns", "hold_a_ns", "setup_d_ns", "hold_d_ns",
    "i_idle_ua", "e_read_pj", "e_write_pj",
    "i_sleep_ua", "sleep_temp_c", "sleep_doubling_c", "q_wake_pc",
]


class MeasureError(Exception):
    """A run or a log that gives no figure"""


# waveform delays

def crossing(data, node, level, rising, after, before=None):
    """First crossing of a node, or MeasureError"""
    found = waves.crossing(data["time"], waves.signal(data, node), level, rising, after, before)
    if found is None:
        direction = "rise" if rising else "fall"
        window = f"{after * 1e9:.2f} ns" + ("" if before is None else f" to {before * 1e9:.2f} ns")
        raise MeasureError(f"{node} does not {direction} through {level:.3f} V in {window}")
    return found


def clock_edge(data, near, vdd):
    """CLK pin crossing half VDD within 1 ns of a stimulus edge"""
    return crossing(data, "clk", vdd / 2, True, near - 1e-9, near + 1e-9)


def read_path(data, edge_near, vdd):
    """Wordline, replica, isolation, sense and output figures of one slice read, in ns and V"""
    clock = clock_edge(data, edge_near, vdd)
    end = clock + PERIOD
    rise = crossing(data, "wl1", vdd / 2, True, clock, end)
    fall = crossing(data, "wl1", vdd / 2, False, rise, end)
    time = data["time"]
    window = (time >= clock) & (time <= end)
    peak = float(waves.signal(data, "wl1")[window].max())
    if peak < WORDLINE_FULL * vdd:
        raise MeasureError(f"the read wordline peaks at {peak:.3f} V, short of {WORDLINE_FULL:.0%} of VDD")

    # time the replica detector that ends the wordline
    kill = crossing(data, REPLICA_KILL, vdd / 2, True, clock, end)
    if kill >= fall:
        raise MeasureError(f"the read wordline falls {(kill - fall) * 1e12:.0f} ps before read_kill rises")
    sense = crossing(data, "sae", SAE_LEVEL * vdd, True, clock, end)
    node, fell = falling_node(data, sense, end, vdd)

    # Q moves either way, depending on what the output latch held before
    found = [waves.crossing(time, waves.signal(data, "q"), vdd / 2, rising, fell, end) for rising in (True, False)]
    found = [at for at in found if at is not None]
    if not found:
        raise MeasureError(f"q does not move after {node} falls")
    output = min(found)
    return {
        "t_wordline_ns": (rise - clock) * 1e9,
        "t_replica_ns": (kill - clock) * 1e9,
        "t_kill_ns": (fall - kill) * 1e9,
        "wordline_peak_v": peak,
        "t_isolate_ns": (crossing(data, "iso", ISOLATE_LEVEL * vdd, True, clock, end) - clock) * 1e9,
        "t_sense_ns": (sense - clock) * 1e9,
        "t_output_ns": (output - fell) * 1e9,
    }


def falling_node(data, after, before, vdd):
    """The latch node (sat or sab) that falls through half VDD first after SAE, and when"""
    time = data["time"]
    found = [(waves.crossing(time, waves.signal(data, node), vdd / 2, False, after, before), node) for node in ("sat", "sab")]
    found = [(at, node) for at, node in found if at is not None]
    if not found:
        raise MeasureError("neither sat nor sab falls after SAE")
    at, node = min(found)
    return node, at


def sleep_path(data, entry_near, release_near, vdd):
    """SLEEP rise to hold rise, and SLEEP fall to the end of the inhibit, in ns"""
    rise = crossing(data, "sleep", vdd / 2, True, entry_near - 1e-9, entry_near + 1e-9)
    return {
        "t_inhibit_ns": inhibit(data, release_near, vdd, "inh"),
        "t_entry_ns": (crossing(data, "hold", vdd / 2, True, rise) - rise) * 1e9,
    }


def inhibit(data, release_near, vdd, node):
    """SLEEP falling to the end of the access inhibit, in ns"""
    fall = crossing(data, "sleep", vdd / 2, False, release_near - 1e-9, release_near + 1e-9)
    return (crossing(data, node, vdd / 2, False, fall) - fall) * 1e9


def pin_changes(data, pin, vdd, before):
    """Every crossing of a pin through half VDD before an instant, as (time, rising)"""
    time = data["time"]
    wave = waves.signal(data, pin)
    keep = time <= before
    above = wave[keep] > vdd / 2
    changes = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        changes.append((float(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)), bool(above[index + 1])))
    return changes


def latch_timing(data, name, vdd, before):
    """Set-up and hold of one input class at the pins, the worse of rising and falling, in ns.

    Every input latch inverts its pin three times before d_n, and its store node
    follows d_n while the latch is open, so both move against the pin.
    """
    pin = INPUT_PINS[name]
    latch = INPUT_LATCHES[name]
    setups = {True: [], False: []}
    holds = {True: [], False: []}
    for at, rising in pin_changes(data, pin, vdd, before):
        clock = crossing(data, "clk", vdd / 2, True, at)
        closed = crossing(data, "lat", vdd / 2, True, clock)
        delayed = crossing(data, f"{latch}.d_n", vdd / 2, not rising, at, clock + PERIOD)
        stored = crossing(data, f"{latch}.store", vdd / 2, not rising, at, closed)
        holds[rising].append((closed - clock) - (delayed - at))
        setups[rising].append((stored - at) - (closed - clock))
    for rising in (True, False):
        if not setups[rising]:
            raise MeasureError(f"{pin} never {'rises' if rising else 'falls'} before {before * 1e9:.1f} ns")
    return {
        f"setup_{name}_ns": max(setups[True] + setups[False]) * 1e9,
        f"hold_{name}_ns": max(holds[True] + holds[False]) * 1e9,
    }


def cell_current(data, vdd):
    """Read current of the held cell in uA, from the operating point"""
    reading = abs(float(waves.signal(data, "i(vsat_held)")[0]))
    other = abs(float(waves.signal(data, "i(vsab_held)")[0]))
    stored = float(waves.signal(data, "xcolumn_held.xcell1_q")[0])
    if stored > vdd / 2:
        raise MeasureError(f"the held cell lost its 0 (q at {stored:.3f} V)")
    if reading < CELL_SIDE_RATIO * other:
        raise MeasureError(f"the reading side draws {reading * 1e6:.3g} uA against {other * 1e6:.3g} uA on the other side")
    return reading * 1e6


def bitline_slope(data, vdd):
    """Falling slope of the released bitline in V/ns, with the wordline fully up"""
    upper, lower = (vdd - level for level in SLOPE_LEVELS)
    first = crossing(data, "xcolumn_free.bl", upper, False, 0.0)
    second = crossing(data, "xcolumn_free.bl", lower, False, first)
    wordline = waves.value_at(data["time"], waves.signal(data, "wl_free"), first)
    if wordline < WORDLINE_FULL * vdd:
        raise MeasureError(f"the wordline stands at {wordline:.3f} V when BL enters the slope window")
    return (upper - lower) / (second - first) * 1e-9


def latch_floor(data, vdd):
    """Level of the released latch node in V, FLOOR_AFTER after the wordline rise.

    The isolation device passes the falling bitline to sat only while sat stays a
    threshold above its gate, so sat slows down and settles far above BL.
    """
    time = data["time"]
    at = crossing(data, "wl_free", vdd / 2, True, 0.0) + FLOOR_AFTER
    if at > time[-1]:
        raise MeasureError(f"the cell run ends before {at * 1e9:.2f} ns")
    level = waves.value_at(time, waves.signal(data, "sat_free"), at)
    bitline = waves.value_at(time, waves.signal(data, "xcolumn_free.bl"), at)
    if level > vdd - SLOPE_LEVELS[1]:
        raise MeasureError(f"sat stands at {level:.3f} V, so it did not follow BL")
    if bitline > level:
        raise MeasureError(f"BL stands at {bitline:.3f} V, above sat at {level:.3f} V")
    return level


def amplifier_delay(data, suffix, vdd):
    """SAE 25 % to the falling latch node's 50 % in ns; sab must be the node that falls"""
    sense = crossing(data, f"sae_{suffix}", SAE_LEVEL * vdd, True, 0.0)
    found = {node: waves.crossing(data["time"], waves.signal(data, f"{node}_{suffix}"), vdd / 2, False, sense) for node in ("sat", "sab")}
    if found["sab"] is None:
        raise MeasureError(f"sab_{suffix} does not fall after SAE")
    if found["sat"] is not None and found["sat"] < found["sab"]:
        raise MeasureError(f"sat_{suffix} falls first, against the forced differential")
    return (found["sab"] - sense) * 1e9


def amplifier(data, vdd, wide_mv, narrow_mv):
    """Delay at the wide differential and the regeneration time constant, in ns"""
    wide = amplifier_delay(data, "wide", vdd)
    narrow = amplifier_delay(data, "narrow", vdd)
    if narrow <= wide:
        raise MeasureError(f"the amplifier takes {narrow:.4f} ns at {narrow_mv} mV, no longer than {wide:.4f} ns at {wide_mv} mV")
    return {"amp_delay_ns": wide, "amp_tau_ns": (narrow - wide) / math.log(wide_mv / narrow_mv), "amp_dv_ref_mv": float(wide_mv)}


# macro figures for comparison and currents

def sense_differential(data, clock, vdd):
    """Smallest sat to sab differential over the columns at SAE crossing 25 % of VDD, in mV"""
    sense = crossing(data, "xdut.sae", SAE_LEVEL * vdd, True, clock, clock + PERIOD)
    time = data["time"]
    smallest = None
    for bit in range(BITS):
        difference = abs(waves.value_at(time, waves.signal(data, f"xdut.sat{bit}"), sense) - waves.value_at(time, waves.signal(data, f"xdut.sab{bit}"), sense))
        smallest = difference if smallest is None else min(smallest, difference)
    return smallest * 1e3


def window_charge(data, window):
    """Charge in pC that the VDD pin delivers over a window in ns, less what charges the Q loads"""
    time = data["time"]
    start, end = (value * 1e-9 for value in window)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"current window {window[0]:.1f} to {window[1]:.1f} ns lies outside the run")
    grid = np.linspace(start, end, 20001)
    charge = -float(np.trapezoid(np.interp(grid, time, waves.signal(data, "i(vsupply)")), grid))
    for bit in range(BITS):
        load = np.interp(grid, time, waves.signal(data, f"i(vload_q{bit})"))
        charge -= float(np.trapezoid(np.clip(load, 0.0, None), grid))
    return charge * 1e12


def supply(data, windows, accesses, vdd):
    """Idle current in uA and the energy of one read and one write above it in pJ.

    Each access window holds its accesses and one idle cycle after them, so the
    energy is the window's charge less the idle current over the whole window.
    """
    missing = [name for name in ("idle", "reads", "writes") if name not in windows]
    if missing:
        raise MeasureError(f"the sequence has no {', '.join(missing)} window")
    start, end = windows["idle"]
    idle_ua = 1e3 * window_charge(data, windows["idle"]) / (end - start)
    if idle_ua <= 0:
        raise MeasureError(f"the idle current is {idle_ua:.4g} uA")
    figures = {"i_idle_ua": idle_ua}
    for name, figure in (("reads", "e_read_pj"), ("writes", "e_write_pj")):
        start, end = windows[name]
        above = window_charge(data, windows[name]) - idle_ua * (end - start) * 1e-3
        if above <= 0:
            raise MeasureError(f"the {name} draw no charge above the idle current")
        figures[figure] = above * vdd / accesses
    return figures


def sleep_current(data, window):
    """Mean VDD pin current over a window of the sleep, in uA, the same over both halves.

    A start whose operating point failed runs from another state, whose current
    still moves in the window.
    """
    start, end = window
    middle = (start + end) / 2
    halves = [1e3 * window_charge(data, part) / (part[1] - part[0]) for part in ((start, middle), (middle, end))]
    current = sum(halves) / 2
    if current <= 0:
        raise MeasureError(f"the sleep current from {start:.1f} to {end:.1f} ns is {current:.4g} uA")
    if abs(halves[1] - halves[0]) > SLEEP_STEADY * current:
        raise MeasureError(f"the sleep current moves from {halves[0]:.4g} to {halves[1]:.4g} uA between the halves of {start:.1f} to {end:.1f} ns")
    return current


def mean_level(data, node, window):
    """Mean level of a node over a window in ns, in V"""
    time = data["time"]
    start, end = (value * 1e-9 for value in window)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {window[0]:.1f} to {window[1]:.1f} ns lies outside the run")
    grid = np.linspace(start, end, 20001)
    return float(np.trapezoid(np.interp(grid, time, waves.signal(data, node)), grid) / (end - start))


def doubling_interval(points):
    """Temperature interval in C over which the current of two (temp_c, uA) points doubles.

    A current that falls with temperature gives a negative interval, which the
    model takes as a halving interval.
    """
    if len(points) != 2:
        raise MeasureError(f"the interval needs two temperatures, got {len(points)}")
    for temperature, current in points:
        if current is None or not current > 0:
            raise MeasureError(f"no positive sleep current at {temperature:g} C")
    (cold, cold_ua), (hot, hot_ua) = sorted(points)
    if hot - cold < 1.0:
        raise MeasureError(f"the interval needs two temperatures, got {cold:g} and {hot:g} C")
    if hot_ua == cold_ua:
        raise MeasureError(f"the sleep current is {cold_ua:.4g} uA at both {cold:g} and {hot:g} C")
    return (hot - cold) * math.log(2.0) / math.log(hot_ua / cold_ua)


def wake_charge(data, window, idle_ua):
    """VDD pin charge from SLEEP falling to the first access, less the idle current over that time, in pC"""
    start, end = window
    charge = window_charge(data, window) - idle_ua * (end - start) * 1e-3
    if charge <= 0:
        raise MeasureError(f"the wake from {start:.1f} ns draws no charge above the idle current")
    return charge


# pin traces of either simulation
# A trace maps a pin or Q bit to its level changes, [(time, level)], the first
# at the start of the run. A level of None is X in the model.

def trace_from_wave(time, wave, vdd):
    """Level changes of a waveform at half VDD"""
    above = wave > vdd / 2
    changes = [(float(time[0]), int(above[0]))]
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        changes.append((float(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)), int(above[index + 1])))
    return changes


def macro_trace(data, vdd):
    """Trace of CLK, SLEEP and every Q bit of the transistor run"""
    names = ["clk", "sleep"] + [f"q{bit}" for bit in range(BITS)]
    return {name: trace_from_wave(data["time"], waves.signal(data, name), vdd) for name in names}


REPLAY_LINE = re.compile(r"(clk|sleep|q) (-?\d+(?:\.\d*)?) ([01xzXZ]+)")
FIGURE_LINE = re.compile(r"replay: (differential_mv|supply_ua) (-?\d+(?:\.\d*)?)")
MODEL_FIGURES = ["differential_mv", "supply_ua"]
CHARGE_LINE = re.compile(r"replay: charge_pc (-?\d+(?:\.\d*)?) (\S+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+\w*\)")
END_LINE = re.compile(r"replay: end at (\d+(?:\.\d*)?)")


def model_trace(text):
    """Trace of the model replay's log, which must end and hold nothing unread"""
    trace = {name: [] for name in ["clk", "sleep"] + [f"q{bit}" for bit in range(BITS)]}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if END_LINE.fullmatch(line):
            ended = True
            continue
        if FIGURE_LINE.fullmatch(line) or CHARGE_LINE.fullmatch(line):
            continue
        match = REPLAY_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"model log line {number} is not read: {line!r}")
        name, at, bits = match.group(1), float(match.group(2)) * 1e-9, match.group(3).lower()
        if name == "q":
            if len(bits) != BITS:
                raise MeasureError(f"model log line {number} gives {len(bits)} Q bits")
            for bit in range(BITS):
                level = bits[BITS - 1 - bit]
                change(trace[f"q{bit}"], at, int(level) if level in "01" else None)
        else:
            if len(bits) != 1:
                raise MeasureError(f"model log line {number} gives {len(bits)} bits of {name}")
            change(trace[name], at, int(bits) if bits in "01" else None)
    if not ended:
        raise MeasureError("the model replay did not reach its end")
    for name, changes in trace.items():
        if not changes:
            raise MeasureError(f"the model log never shows {name}")
    return trace


def model_figures(text):
    """Differential and supply current that the model reports at the end of its replay"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            if match.group(1) in figures:
                raise MeasureError(f"the model log gives {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"the model log gives no {', '.join(missing)}")
    return figures


def model_charges(text):
    """The model's supply charge at each instant that the replay samples, as {time_ns: pC}"""
    charges = {}
    for line in text.splitlines():
        match = CHARGE_LINE.fullmatch(line.strip())
        if not match:
            if line.strip().startswith("replay: charge_pc"):
                raise MeasureError(f"model log line is not read: {line.strip()!r}")
            continue
        at = round(float(match.group(1)), 4)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"the model's charge at {at} ns is {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"the model's charge at {at} ns is {match.group(2)!r}")
        if at in charges:
            raise MeasureError(f"the model log gives the charge at {at} ns twice")
        charges[at] = value
    return charges


def duration_us(window):
    start, end = window
    return (end - start) * 1e-3


def model_window_charge(charges, window):
    """The model's supply charge over a window in ns, in pC"""
    found = []
    for edge in window:
        key = round(edge, 4)
        if key not in charges:
            raise MeasureError(f"the model log gives no charge at {edge:.4f} ns")
        found.append(charges[key])
    return found[1] - found[0]


def model_wake_charge(charges, window, idle_ua):
    """The model's supply charge over a wake window, less its idle current, in pC"""
    return model_window_charge(charges, window) - idle_ua * duration_us(window)


def change(changes, at, level):
    if changes and changes[-1][0] > at:
        raise MeasureError(f"model log goes back in time at {at * 1e9:.4f} ns")
    if not changes or changes[-1][1] != level:
        changes.append((at, level))


def level_at(changes, at):
    level = None
    for time, value in changes:
        if time > at:
            break
        level = value
    if not changes or at < changes[0][0]:
        raise MeasureError(f"{at * 1e9:.3f} ns lies before the trace")
    return level


def word_at(trace, at):
    """Q as a word at one instant, or None if a bit is X"""
    word = 0
    for bit in range(BITS):
        level = level_at(trace[f"q{bit}"], at)
        if level is None:
            return None
        word |= level << bit
    return word


def edge(trace, name, near, rising):
    """The change of a pin within 1 ns of a stimulus instant"""
    level = 1 if rising else 0
    found = [time for time, value in trace[name][1:] if value == level and abs(time - near) <= 1e-9]
    if not found:
        raise MeasureError(f"{name} does not {'rise' if rising else 'fall'} within 1 ns of {near * 1e9:.2f} ns")
    return found[0]


def access_time(trace, clock, word):
    """Clock to the last Q bit reaching its level in word, every bit moving, in seconds"""
    latest = None
    for bit in range(BITS):
        level = word >> bit & 1
        found = [time for time, value in trace[f"q{bit}"][1:] if value == level and clock < time <= clock + PERIOD]
        if not found:
            raise MeasureError(f"q{bit} does not reach {level} within a period of the edge at {clock * 1e9:.3f} ns")
        latest = found[0] if latest is None else max(latest, found[0])
    return latest - clock


def wake_time(trace, sleep_fall, reads, word):
    """SLEEP falling to the first read showing word, with every later read showing it, in seconds.

    The first correct read must move Q, so that a word left over from before the
    sleep is never taken for it.
    """
    first = None
    for clock in reads:
        shown = word_at(trace, clock + CHECK_AT)
        if first is None:
            if shown != word:
                continue
            moved = [time for bit in range(BITS) for time, _ in trace[f"q{bit}"][1:] if clock < time <= clock + CHECK_AT]
            if not moved:
                raise MeasureError(f"the read at {clock * 1e9:.2f} ns shows the word without moving Q")
            first = max(moved)
            continue
        if shown != word:
            text = "X" if shown is None else f"{shown:04x}"
            raise MeasureError(f"the read at {clock * 1e9:.2f} ns shows {text} after a correct read")
    if first is None:
        raise MeasureError(f"no read after the release shows {word:04x}")
    return first - sleep_fall


def comparison(trace, marks, reads, timed_word, wake_word):
    """Access and wake times of one run, in ns, on the stimulus instants of the sequence.

    The wake reads are those after the release and before the wake_end mark, if the sequence has one.
    """
    clock = edge(trace, "clk", marks["access"] * 1e-9, True)
    sleep_fall = edge(trace, "sleep", marks["release"] * 1e-9, False)
    wake_reads = [edge(trace, "clk", read * 1e-9, True) for read in reads if marks["release"] < read < marks.get("wake_end", math.inf)]
    return access_time(trace, clock, timed_word) * 1e9, wake_time(trace, sleep_fall, wake_reads, wake_word) * 1e9


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError(f"transistor figure {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


# model replay input and parameters

def replay_states(events):
    """Pin states after each instant of change, as 'time clk ce we sleep A D' lines"""
    state = {"clk": 0, "ce": 0, "we": 0, "sleep": 0, **{f"a{bit}": 0 for bit in range(4)}, **{f"d{bit}": 0 for bit in range(BITS)}}
    lines = []
    for index, (at, pin, level) in enumerate(events):
        if pin not in state:
            raise MeasureError(f"unknown pin {pin}")
        if index and at < events[index - 1][0]:
            raise MeasureError("pin events are out of order")
        state[pin] = level
        if index + 1 < len(events) and events[index + 1][0] == at:
            continue
        address = sum(state[f"a{bit}"] << bit for bit in range(4))
        data = sum(state[f"d{bit}"] << bit for bit in range(BITS))
        lines.append(f"{at:.4f} {state['clk']} {state['ce']} {state['we']} {state['sleep']} {address:x} {data:04x}")
    return lines


def parameter_lines(figures):
    """params.txt lines, every parameter present and finite"""
    lines = []
    for name in PARAMETERS:
        if name not in figures:
            raise MeasureError(f"no figure for {name}")
        value = figures[name]
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        lines.append(f"{name} {value:.6g}")
    return lines
