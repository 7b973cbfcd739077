#!/usr/bin/env python3
"""Macro bench stimulus"""
import argparse
import json
import math
import pathlib

PERIOD = 10.0  # ns, 100 MHz
EDGE = 0.2  # ns, input edges
FIRST_EDGE = 5.0  # ns, first rising clock edge
INPUT_DELAY = 1.0  # ns after the falling edge, inputs change while the latches are open
WAKE_QUIET = 70.0  # ns of stopped clock after SLEEP falls, past the inhibit at every corner
PROBE_SLEEP = 1000.0  # ns of the slice's sleep that times the inhibit, past both delay ramps
PROBE_RELEASE = 20.0  # ns, release of the wake bench's power block copy, which times the inhibit
POWER_RAMP = 1000.0  # ns for VDD to ramp from 0 V in the power-up bench
SLEEP_CHECK = 2000.0  # ns of clock-stopped sleep from a settled start, over whose tail the rails must stand still
BITS_FOR_PRESET = 16  # columns whose bitlines and amplifier nodes a preset holds
PRESET_AFTER = 1000.0  # ns from SLEEP rising to the start of the VVSS preset, past the footer's cut and VDDP's discharge
PRESET_SPAN = 1000.0  # ns for which the preset holds VVSS at the settled level of the start
SLEEP_FREE = 4000.0  # ns of sleep after the preset, over whose tail the rails must stand still
SETTLE = PRESET_AFTER + PRESET_SPAN + SLEEP_FREE  # ns of clock-stopped sleep after an entry
START_SLEEP = 1000.0  # ns of the settled sleep that a bench starts in, over whose tail its rails must stand still
SAMPLE_END = 1.0  # ns, the end of the window in which the settled VVSS of the start is sampled
PRESET_SIEMENS = 1e-4  # conductance that holds each preset net at its sampled level
# Nets of the macro that float in sleep and that a preset holds at their level in the settled sleep of the start.
# With VVSS alone, VVSS still fell 0.46 mV/us after 4 us at ss_cold, because the bitlines and the amplifier
# nodes behind them were still discharging from their levels before the sleep.
PRESET_NETS = ["vvss"] + [f"xcolumn{column}.{side}" for column in range(BITS_FOR_PRESET) for side in ("bl", "blb")] + [
    f"{side}{column}" for column in range(BITS_FOR_PRESET) for side in ("sat", "sab")
]
RETAINED = 0x5555  # word of row 0; the read-current 3-sigma cell of column 0 is mirrored, so a 1 reads through its weak side
READ_WORD = 0x5555  # word of row 0 in the read bench, whose column 0 holds the mirrored read-current 3-sigma cell
RELEASE_AFTER_EDGE = 0.3  # ns after a rising edge at the source
WAKE_READS = 11  # reads after release, past the 100 ns limit
GUIDE_FREQUENCY = 180e6  # Hz, three sines whose truncation error holds every solver step to 0.5 ns or less
GUIDE_PHASES = 3
GUIDE_SPAN = 120.0  # ns after a sleep edge, past the slowest power switching
GUIDE_RAMP = 1.0  # ns for the guide to fade in and out
MEASURE_CYCLES = 8  # cycles of a current window
STARTUP_CYCLES = 4  # idle cycles before the first access, past the inhibit that a bench's start can leave
MAX_STEP = 400.0  # ns, lets the solver stride through a sleep with the clock stopped
CHECK_AT = 6.0  # ns after the rising edge, the limit on access time
BITS = 16
WORDS = 16


def checkerboard(address):
    """Distinct checkerboard word of each address, inverting from one address to the next"""
    base = 0x5555 if address % 2 == 0 else 0xAAAA
    return base ^ address * 0x0101


class Sequence:
    """Cycle list with clock stops and sleep events, turned into PWL sources"""

    def __init__(self, launch_at_edge=False, ramp_ns=None, sleep_parameter=None, from_initial_conditions=False, asleep=False):
        self.ramp_ns = ramp_ns  # VDD and the driver supply ramp from 0 V over this time
        self.from_initial_conditions = from_initial_conditions  # the run starts from its .ic lines and 0 V elsewhere, without an operating point
        self.sleep_parameter = sleep_parameter  # SLEEP held at this share of VDD throughout
        self.cycles = []  # (edge_ns, ce, we, address, data, high_ns)
        self.launch_at_edge = launch_at_edge  # inputs change at the rising edge before their cycle, as a host flop launches them
        self.sleep_edges = [(0.0, int(asleep), None)]  # (time_ns, level, parameter of a movable edge); SLEEP starts high if asleep
        self.probe_edges = []  # (time_ns, level) of the SLEEP input of a power block copy, which starts as SLEEP does
        self.checks = []  # (time_ns, bit, level, label)
        self.marks = {}
        self.windows = {}
        self.presets = []  # (start_ns, end_ns) spans in which VVSS is held at the settled level of the start
        self.parameters = {}
        self.parameters_index = {}
        self.time = FIRST_EDGE
        self.last_read = None
        self.last_data = 0

    def _cycle(self, ce, we, address, data):
        self.cycles.append([self.time, ce, we, address, data, PERIOD / 2])
        edge = self.time
        self.time += PERIOD
        return edge

    def write(self, address, data):
        self.last_data = data
        edge = self._cycle(1, 1, address, data)
        self._check_unchanged(edge, "after write")
        return edge

    def read(self, address, expect=None):
        edge = self._cycle(1, 0, address, self.last_data)
        if expect is not None:
            for bit in range(BITS):
                self.checks.append((edge + CHECK_AT, bit, expect >> bit & 1, f"read {address}"))
            self.last_read = expect
        return edge

    def start(self):
        """Idle cycles before the first access.

        At sf_cold the operating point that ngspice finds for the macro benches is
        not the steady state with SLEEP low (VDD sits at 1.32 V behind its 1 ohm
        feed and HOLD at 0.65 V), so HOLD and the access inhibit start high and
        fall about 15 ns into the run, at the second rising edge. The first access
        comes after STARTUP_CYCLES idle cycles.
        """
        return self.idle(STARTUP_CYCLES, check=False)

    def idle(self, count=1, check=True):
        for _ in range(count):
            edge = self._cycle(0, 0, 0, self.last_data)
            if check:
                self._check_unchanged(edge, "after idle")
        return self.time

    def _check_unchanged(self, edge, label):
        if self.last_read is None:
            return
        for bit in range(BITS):
            self.checks.append((edge + CHECK_AT, bit, self.last_read >> bit & 1, label))

    def sleep(self, level, at, parameter=None):
        self.sleep_edges.append((at, level, parameter))

    def probe_sleep(self, level, at):
        """Edge of the SLEEP source of a power block copy beside the macro, a bench-only source"""
        self.probe_edges.append((at, level))

    def preset(self, start, end):
        """Hold the floating nets at their levels in the settled sleep of the start from start to end, with bench-only sources"""
        if not self.sleep_edges[0][1]:
            raise ValueError("a preset needs a run that starts asleep, whose DC solution gives the level")
        self.presets.append((start, end))

    def stop_clock(self, duration, high=False):
        """Clock held low after the last cycle, or held high from its rising edge"""
        if high:
            self.cycles[-1][5] += duration
        self.time += duration

    def check_low(self, at, label):
        for bit in range(BITS):
            self.checks.append((at, bit, 0, label))

    def mark(self, name, value):
        self.marks[name] = value

    def window(self, name, start, end):
        self.windows[name] = (start, end)

    def parameter(self, name, value):
        self.parameters[name] = value

    def end(self):
        return self.time

    # PWL output

    def _clock(self):
        points = [(0.0, 0)]
        for edge, *_, high in self.cycles:
            points += [(edge, 0), (edge + EDGE, 1), (edge + high, 1), (edge + high + EDGE, 0)]
        return points

    def _input(self, pick):
        points = [(0.0, pick(self.cycles[0]) if self.cycles else 0)]
        for cycle in self.cycles:
            start = cycle[0] - (PERIOD if self.launch_at_edge else PERIOD / 2 - INPUT_DELAY)
            level = pick(cycle)
            if start > points[-1][0] + EDGE:
                points += [(start, points[-1][1]), (start + EDGE, level)]
        return points

    def _sleep(self):
        if self.sleep_parameter:
            return None
        points = [(0.0, self.sleep_edges[0][1])]
        for at, level, parameter in self.sleep_edges[1:]:
            if parameter:
                # index of the edge's first time in the source's point vector, for a bench that moves it in place
                self.parameters_index[parameter] = 2 * len(points)
                points += [(f"{{{parameter}}}", points[-1][1]), (f"{{{parameter}+{EDGE}e-9}}", level)]
            else:
                points += [(at, points[-1][1]), (at + EDGE, level)]
        return points

    @staticmethod
    def _pwl(name, node, points):
        values = " ".join(f"{time if isinstance(time, str) else f'{time:.4f}n'} {'{vdd}' if level else '0'}" for time, level in points)
        return f"v{name} {node} 0 pwl({values})"

    def _probe(self):
        points = [(0.0, self.sleep_edges[0][1])]
        for at, level in self.probe_edges:
            points += [(at, points[-1][1]), (at + EDGE, level)]
        return points

    def _guide(self):
        """Window that is 1 from each sleep edge until GUIDE_SPAN after it, and 0 elsewhere"""
        spans = []
        edges = self.sleep_edges[1:] + [(at, level, None) for at, level in self.probe_edges]
        for at, _, parameter in sorted(edges, key=lambda edge: edge[0]):
            end = at + GUIDE_SPAN + (PERIOD if parameter else 0.0)
            if spans and at <= spans[-1][1] + 2 * GUIDE_RAMP:
                spans[-1][1] = max(spans[-1][1], end)
            else:
                spans.append([at, end])
        points = [(0.0, 0)]
        for start, end in spans:
            start = max(start - GUIDE_RAMP, points[-1][0] + GUIDE_RAMP)
            points += [(start, 0), (start + GUIDE_RAMP, 1), (end, 1), (end + GUIDE_RAMP, 0)]
        return points

    def _presets(self):
        """Sources that sample the floating nets of the macro in the settled sleep of the start and hold them there in each preset span.

        At the DC solution of the start each sample window is 1, so each level
        node equals its net; the window then closes and a capacitor keeps that
        level. Outside the preset spans the holding sources carry no current.
        """
        if not self.presets:
            return []
        window = [(0.0, 0)]
        for start, end in self.presets:
            window += [(start, 0), (start + EDGE, 1), (end, 1), (end + EDGE, 0)]
        lines = [
            self._pwl("sample_window", "sample_window", [(0.0, 1), (SAMPLE_END, 1), (SAMPLE_END + EDGE, 0)]).replace("{vdd}", "1"),
            self._pwl("preset_window", "preset_window", window).replace("{vdd}", "1"),
        ]
        for net in PRESET_NETS:
            node = f"xdut.{net}"
            level = f"preset_{net.replace('.', '_')}"
            lines += [
                f"bsample_{level} {level} 0 i = v(sample_window) * (v({level}) - v({node})) * 1e-3",
                f"c{level} {level} 0 1p",
                f"bhold_{level} {node} 0 i = v(preset_window) * (v({node}) - v({level})) * {PRESET_SIEMENS:g}",
            ]
        return lines

    def _supplies(self):
        if self.ramp_ns is None:
            return ["vsupply vdd_supply 0 {vdd}", "vdrive vdrv 0 {vdd}"]
        ramp = f"pwl(0 0 {self.ramp_ns:.4f}n {{vdd}})"
        return [f"vsupply vdd_supply 0 {ramp}", f"vdrive vdrv 0 {ramp}"]

    def events(self):
        """Pin changes at the middle of each source edge, in time order, for a logic replay"""
        found = [(0.0, "clk", 0), (0.0, "sleep", self.sleep_edges[0][1])]
        pins = [("clk", self._clock()), ("sleep", self._sleep())]
        pins += [("ce", self._input(lambda c: c[1])), ("we", self._input(lambda c: c[2]))]
        pins += [(f"a{bit}", self._input(lambda c, b=bit: c[3] >> b & 1)) for bit in range(4)]
        pins += [(f"d{bit}", self._input(lambda c, b=bit: c[4] >> b & 1)) for bit in range(BITS)]
        for pin, points in pins:
            if points is None or any(isinstance(time, str) for time, _ in points):
                raise ValueError(f"{pin} has no fixed edges to replay")
            if pin not in ("clk", "sleep"):
                found.append((0.0, pin, points[0][1]))
            for (start, old), (end, new) in zip(points, points[1:]):
                if new != old:
                    found.append(((start + end) / 2, pin, new))
        return sorted(found, key=lambda event: event[0])

    def sources(self):
        lines = self._supplies()
        lines.append(self._pwl("clk", "clk_in", self._clock()))
        # Hold the solver to short steps where the sleep delays fire in a quiet stretch,
        # because a long step there let cells jump to their other state. Three 1 V sines
        # a third of a period apart, each on its own 1 pF capacitor and switched on by a
        # window across every sleep edge, keep each step there at 0.5 ns or less through
        # the truncation error of their charge. A single sine needed three time points a
        # nanosecond for the same limit, because its steps shrank between its peaks of
        # error, and the three together take about 2.3.
        lines.append(self._pwl("guide_window", "guide_window", self._guide()).replace("{vdd}", "1"))
        for phase in range(GUIDE_PHASES):
            shift = 2 * math.pi * phase / GUIDE_PHASES
            lines.append(f"bguide{phase} guide{phase} 0 v = v(guide_window) * sin({2 * math.pi * GUIDE_FREQUENCY:.6e} * time + {shift:.6f})")
            lines.append(f"cguide{phase} guide{phase} 0 1p")
        lines.append(self._pwl("ce", "ce_in", self._input(lambda c: c[1])))
        lines.append(self._pwl("we", "we_in", self._input(lambda c: c[2])))
        if self.sleep_parameter:
            lines.append(f"vsleep sleep_in 0 {{vdd*{self.sleep_parameter}}}")
        else:
            lines.append(self._pwl("sleep", "sleep_in", self._sleep()))
        if self.probe_edges:
            lines.append(self._pwl("probe_sleep", "probe_sleep_in", self._probe()))
        for bit in range(4):
            lines.append(self._pwl(f"a{bit}", f"a{bit}_in", self._input(lambda c, b=bit: c[3] >> b & 1)))
        for bit in range(BITS):
            lines.append(self._pwl(f"d{bit}", f"d{bit}_in", self._input(lambda c, b=bit: c[4] >> b & 1)))
        lines += self._presets()
        return lines


def write_all(sequence):
    for address in range(WORDS):
        sequence.write(address, checkerboard(address))


def read_all(sequence):
    for address in range(WORDS):
        sequence.read(address, checkerboard(address))


def enter_sleep(sequence, edge, offset, name):
    """SLEEP rises inside the access at edge, then VVSS is preset and left alone with the clock stopped low"""
    entry = edge + offset
    sequence.sleep(1, entry)
    sequence.preset(entry + PRESET_AFTER, entry + PRESET_AFTER + PRESET_SPAN)
    start = sequence.time - PERIOD / 2
    sequence.stop_clock(SETTLE)

    # end the window before the next cycle's inputs move, which nudges VDDP by a millivolt
    sequence.window(name, start, sequence.time - 1.5 * PERIOD)


def check_cleared(sequence, release, end, label):
    """Q low every 10 ns from the release until end"""
    at = release + PERIOD
    while at < end:
        sequence.check_low(at, label)
        at += PERIOD


def wake_from_start(sequence):
    """Release from the settled sleep that the run starts in, Q low until the first read"""
    sequence.stop_clock(START_SLEEP)
    release = sequence.time - PERIOD / 2
    sequence.sleep(0, release)
    sequence.window("sleep_0", 0.0, release - PERIOD)
    sequence.stop_clock(WAKE_QUIET)
    edge = sequence.idle(1, check=False) - PERIOD
    check_cleared(sequence, release, edge + CHECK_AT + 0.1, "Q low after the first wake")


def function_sequence():
    """Writes through the pins, two sleeps entered inside accesses, wakes and reads.

    The run starts asleep at the DC solution of the sleeping macro, with every
    cell holding the inverse of its checkerboard word, so that every write
    flips every cell. Its VVSS is the settled level to which each later sleep
    is preset.
    """
    sequence = Sequence(launch_at_edge=True, asleep=True)
    wake_from_start(sequence)
    write_all(sequence)

    # sleep rising 0.5 ns into a read, wake with the clock held low
    edge = sequence.read(3, checkerboard(3))
    enter_sleep(sequence, edge, 0.5, "sleep_1")
    release = sequence.time - PERIOD / 2
    sequence.sleep(0, release)
    sequence.stop_clock(WAKE_QUIET)
    edge = sequence.idle(1, check=False) - PERIOD
    check_cleared(sequence, release, edge + CHECK_AT + 0.1, "Q low after wake")

    # Q holds through a write and an idle cycle
    sequence.read(3, checkerboard(3))
    sequence.write(0, checkerboard(0))
    sequence.idle(1)

    # sleep rising inside the wordline pulse of a write, which must complete
    new_word = checkerboard(5) ^ 0xFFFF
    edge = sequence.write(5, new_word)
    enter_sleep(sequence, edge, 0.9, "sleep_2")

    # wake with the clock held high across the end of the inhibit
    edge = sequence.idle(1, check=False) - PERIOD
    release = edge + 1.0
    sequence.sleep(0, release)
    sequence.stop_clock(WAKE_QUIET, high=True)
    check_cleared(sequence, release, sequence.time - PERIOD / 2, "Q low after wake, clock high")
    for address in range(WORDS):
        sequence.read(address, new_word if address == 5 else checkerboard(address))
    return sequence


def read_sequence():
    """Reads of the two end rows after a wake from the settled sleep that the run starts in.

    Rows 0 and 15 start with their words stored (build/variants/cells_read.sp),
    because the bench times reads, not writes. An earlier start from initial
    conditions of every node without an operating point flipped the weak cell
    of column 0 at ss_cold once the retention bias was gone, and an operating
    point with SLEEP low had failed for one mismatch sample at sf_cold.
    """
    sequence = Sequence(asleep=True)
    wake_from_start(sequence)
    sequence.read(0, READ_WORD)

    # every Q bit toggles in both directions, on the decoder's two end rows
    sequence.mark("toggle_1", sequence.read(WORDS - 1, READ_WORD ^ 0xFFFF))
    sequence.mark("toggle_2", sequence.read(0, READ_WORD))
    sequence.idle(1)
    return sequence


def sleep_sequence():
    """Checkerboard words kept through a sleep that starts from its settled rails, then wake and read-back.

    SLEEP is high from the start, so the run begins at the DC solution of the
    sleeping macro, where every rail stands where a long sleep leaves it. The
    rails must stand still over the tail of a stretch with the clock stopped,
    then the current is taken with the clock running.
    """
    sequence = Sequence(asleep=True)
    sequence.stop_clock(SLEEP_CHECK)
    sequence.window("settle", 0.0, sequence.time - PERIOD / 2)
    start = sequence.time - PERIOD / 2
    sequence.idle(MEASURE_CYCLES, check=False)
    sequence.window("measure", start, sequence.time - PERIOD / 2)
    release = sequence.time - PERIOD / 2
    sequence.sleep(0, release)
    sequence.stop_clock(WAKE_QUIET)
    edge = sequence.idle(1, check=False) - PERIOD
    check_cleared(sequence, release, edge + CHECK_AT + 0.1, "Q low after wake")
    read_all(sequence)
    return sequence


def sleep_parts_sequence():
    """The checkerboard words kept through a sleep that starts from its settled rails, with the clock stopped"""
    sequence = Sequence(asleep=True)
    sequence.stop_clock(SLEEP_CHECK)
    sequence.window("settle", 0.0, sequence.time - PERIOD / 2)
    return sequence


def supply_sequence():
    sequence = Sequence()
    sequence.start()
    sequence.write(0, 0x5555)
    sequence.write(1, 0xAAAA)
    sequence.read(0, 0x5555)

    # writes and reads of inverting checkerboards, every bitline and Q toggling
    start = sequence.time - PERIOD / 2
    for step in range(MEASURE_CYCLES // 2):
        word = 0xAAAA if step % 2 == 0 else 0x5555
        sequence.write(2 + step % 2, word)
        sequence.read(1 - step % 2, word)
    sequence.window("measure", start, sequence.time - PERIOD / 2)
    sequence.idle(1, check=False)
    return sequence


def wake_sequence():
    """Timed wake from the DC solution of the sleeping macro, then a read of the retained word every cycle.

    SLEEP is high from the start, with rows 0 and 1 holding the retained word
    and its inverse (build/variants/cells_wake.sp). A copy of the power block
    beside the macro is released first, and the bench times the inhibit on it
    before it moves the macro's release, so that release is the first one.
    """
    sequence = Sequence(asleep=True)
    sequence.probe_sleep(0, PROBE_RELEASE)
    sequence.mark("probe_release", PROBE_RELEASE)
    sequence.mark("probe_end", PROBE_RELEASE + WAKE_QUIET)

    # settled sleep with the clock stopped
    sequence.stop_clock(START_SLEEP)
    sequence.window("sleep", 0.0, sequence.time - PERIOD / 2)

    # release so the inhibit ends just after a rising edge, then read the retained word every cycle
    # The bench moves the release 0.45 to 10.45 ns after the first edge, so the clock
    # restarts at that edge and the sleep window ends before it.
    edge = sequence.idle(1, check=False) - PERIOD
    release = edge + RELEASE_AFTER_EDGE
    sequence.sleep(0, release, parameter="t_release")
    sequence.parameter("t_release", release)
    sequence.mark("edge_release", edge)
    sequence.mark("period", PERIOD)
    for _ in range(WAKE_READS):
        sequence.read(0, RETAINED)
    return sequence


def powerup_sequence():
    """VDD ramps from 0 V with the clock held high, then two writes and their reads"""
    # Every node sits at 0 V with the supplies, so the run starts there without an
    # operating point. Gmin stepping took about 15 s a run at tt to find the same state.
    sequence = Sequence(ramp_ns=POWER_RAMP, sleep_parameter="asleep", from_initial_conditions=True)
    sequence.idle(1, check=False)
    sequence.stop_clock(POWER_RAMP + WAKE_QUIET, high=True)
    sequence.write(5, checkerboard(5))
    sequence.write(10, checkerboard(10))
    check_cleared(sequence, POWER_RAMP, sequence.time, "Q low after power-up")
    sequence.read(5, checkerboard(5))
    sequence.read(10, checkerboard(10))
    sequence.idle(1)
    return sequence


INTERRUPTED = {"read": 3, "write": 5}  # address of the access that SLEEP interrupts
INTERRUPT_AFTER_EDGE = 0.2  # ns, first SLEEP phase of the phase sweeps


def interrupted_sequence(access):
    """SLEEP rises at a movable phase of one read or write, then every word is read back"""
    sequence = Sequence(asleep=True)
    wake_from_start(sequence)
    write_all(sequence)
    address = INTERRUPTED[access]
    if access == "write":
        edge = sequence.write(address, checkerboard(address) ^ 0xFFFF)
    else:
        edge = sequence.read(address)
    sequence.sleep(1, edge + INTERRUPT_AFTER_EDGE, parameter="t_sleep")
    sequence.parameter("t_sleep", edge + INTERRUPT_AFTER_EDGE)
    sequence.mark("edge_sleep", edge)
    sequence.idle(2, check=False)

    # preset, settle with the clock stopped, wake and read back every word
    start = sequence.time - PERIOD / 2
    sequence.preset(start + PRESET_AFTER, start + PRESET_AFTER + PRESET_SPAN)
    sequence.stop_clock(SETTLE)
    release = sequence.time - PERIOD / 2
    sequence.sleep(0, release)
    sequence.window("sleep", start, release)
    sequence.stop_clock(WAKE_QUIET)
    sequence.idle(1, check=False)
    for word in range(WORDS):
        kept = access == "read" or word != address
        edge = sequence.read(word, checkerboard(word) if kept else None)
        if not kept:
            sequence.mark("edge_interrupted", edge)
    sequence.idle(1, check=False)
    return sequence


def smoke_sequence():
    sequence = Sequence()
    sequence.start()
    sequence.write(1, checkerboard(1))
    sequence.write(2, checkerboard(2))
    sequence.read(1, checkerboard(1))
    sequence.read(2, checkerboard(2))
    sequence.idle(1)
    return sequence


MODEL_START_SLEEP = 20.0  # ns of the settled sleep that the model run starts in
MODEL_SLEEP_FROM = 5.0  # ns, start of the sleep-current window, past the release of the held cell nodes
MODEL_INHIBIT = 22.0  # ns, a typical end of the access inhibit, for the stored stimulus only
MODEL_TIMED_WORD = 0xAAAA  # word written to the last row, read with every Q bit toggling
MODEL_WRITTEN_WORD = 0x5555  # word written to row 0 after the wake
MODEL_WAKE_WORD = MODEL_WRITTEN_WORD ^ 0xFFFF  # word that row 0 holds from the start, read after the wake
MODEL_WAKE_READS = 3  # reads from the first one that the inhibit lets through


def slice_sequence(sleep_ns=PROBE_SLEEP):
    """Writes and a read on the slice rows, every input rising and falling in a low phase, then a sleep"""
    sequence = Sequence()
    sequence.start()
    sequence.write(1, 0xFFFF)
    sequence.mark("read", sequence.read(1))
    sequence.write(0, 0x0000)
    sequence.idle(1, check=False)

    # sleep from a falling edge with the clock stopped
    sequence.mark("entry", sequence.time - PERIOD / 2)
    sequence.sleep(1, sequence.time - PERIOD / 2)
    sequence.stop_clock(sleep_ns)
    sequence.mark("release", sequence.time - PERIOD / 2)
    sequence.sleep(0, sequence.time - PERIOD / 2)
    sequence.stop_clock(WAKE_QUIET)
    sequence.idle(1, check=False)
    return sequence


def model_sequence(inhibit_ns=MODEL_INHIBIT):
    """A wake from a settled sleep with reads from the release on, then writes and a timed read.

    The run starts asleep at the DC solution of the sleeping macro, which gives
    the sleep current and the charge of a wake from a long sleep. The writes and
    the reads each take a current window that closes one idle cycle after them,
    because the precharge of an access runs after CLK falls.
    """
    sequence = Sequence(asleep=True)
    sequence.stop_clock(MODEL_START_SLEEP)

    # release so that the inhibit ends in the middle of a clock low phase
    # The reads before that phase must make no access, and the next edge starts the first one.
    first_edge = sequence.time
    earliest = first_edge - PERIOD / 2
    blocked = math.ceil((earliest + inhibit_ns - first_edge - 0.75 * PERIOD) / PERIOD)
    release = first_edge + blocked * PERIOD + 0.75 * PERIOD - inhibit_ns
    sequence.sleep(0, release)
    sequence.mark("release", release)
    sequence.mark("first_access", first_edge + (blocked + 1) * PERIOD)

    # take the sleep current until the clock or the release and its solver guide start, the wake charge until the first access
    sequence.window("sleep", MODEL_SLEEP_FROM, min(first_edge, release) - GUIDE_RAMP)
    sequence.window("wake", release, sequence.marks["first_access"] - PERIOD / 2)
    for _ in range(blocked + 1 + MODEL_WAKE_READS):
        sequence.read(0, MODEL_WAKE_WORD)
    sequence.mark("wake_end", sequence.time)

    # idle once, so that the precharge of the last read stays out of the write window
    sequence.idle(1, check=False)

    # two writes and two reads, each pair with its supply window
    first = sequence.write(0, MODEL_WRITTEN_WORD)
    sequence.write(WORDS - 1, MODEL_TIMED_WORD)
    sequence.idle(1, check=False)
    sequence.window("writes", first - PERIOD / 2, sequence.time - PERIOD / 2)
    first = sequence.read(0, MODEL_WRITTEN_WORD)
    sequence.mark("access", sequence.read(WORDS - 1, MODEL_TIMED_WORD))
    sequence.idle(1, check=False)
    sequence.window("reads", first - PERIOD / 2, sequence.time - PERIOD / 2)

    # an idle cycle clear of the precharge, for the idle current
    sequence.idle(1, check=False)
    sequence.window("idle", sequence.time - 3 * PERIOD / 2, sequence.time - PERIOD / 2)
    return sequence


SEQUENCES = {
    "smoke": smoke_sequence,
    "read": read_sequence,
    "sleep": sleep_sequence,
    "sleep_parts": sleep_parts_sequence,
    "supply": supply_sequence,
    "wake": wake_sequence,
    "powerup": powerup_sequence,
    "function": function_sequence,
    "sleep_read": lambda: interrupted_sequence("read"),
    "sleep_write": lambda: interrupted_sequence("write"),
    "slice": slice_sequence,
    "model": model_sequence,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SEQUENCES))
    parser.add_argument("--out", default="build/stimulus")
    arguments = parser.parse_args()
    sequence = SEQUENCES[arguments.bench]()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"* {arguments.bench} stimulus", "* Generated by benches/stimulus.py; do not edit.", ""]
    lines += sequence.sources()
    start = " uic" if sequence.from_initial_conditions else ""
    lines.append(f".tran 20p {sequence.end():.4f}n 0 {MAX_STEP}n{start}")
    if sequence.sleep_parameter:
        lines.append(f".param {sequence.sleep_parameter}=0")
    for name, value in sequence.parameters.items():
        lines.append(f".param {name}={value:.4f}n")
        lines.append(f".csparam {name}_first={value * 1e-9:.10e}")
    for name, index in sequence.parameters_index.items():
        lines.append(f".csparam {name}_index={index}")
    for name, value in sequence.marks.items():
        lines.append(f".csparam {name}={value * 1e-9:.10e}")
    (out / f"{arguments.bench}.sp").write_text("\n".join(lines) + "\n")
    expected = {
        "checks": [{"time_ns": time, "bit": bit, "level": level, "label": label} for time, bit, level, label in sequence.checks],
        "windows": {name: list(window) for name, window in sequence.windows.items()},
        "marks": sequence.marks,
        "parameters_first": sequence.parameters,
        "retained": RETAINED,
        "edges_ns": [cycle[0] for cycle in sequence.cycles],
        "reads_ns": [cycle[0] for cycle in sequence.cycles if cycle[1] and not cycle[2]],
        "read_rows": [cycle[3] for cycle in sequence.cycles if cycle[1] and not cycle[2]],
    }
    (out / f"{arguments.bench}.json").write_text(json.dumps(expected, indent=1) + "\n")
    print(f"wrote {out / arguments.bench}.sp: {len(sequence.cycles)} cycles, {sequence.end():.0f} ns")


if __name__ == "__main__":
    main()
