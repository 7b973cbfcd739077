"""Model bench measures"""
import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import model_check  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

CASES = HERE / "cases"
VDD = 1.8
STEP = 1e-12
END = 30e-9


def time_axis():
    return np.arange(0.0, END, STEP)


def ramp(time, points):
    """A piecewise-linear wave through (time_ns, volts) points"""
    times, levels = zip(*points)
    return np.interp(time, np.array(times) * 1e-9, levels)


def edge_at(time, at_ns, rising, width_ns=0.1, start=None):
    """A full swing whose 50 % crossing is at at_ns"""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return ramp(time, [(0, low), (at_ns - width_ns / 2, low), (at_ns + width_ns / 2, high), (END * 1e9, high)])


def read_slice(output_from="sab"):
    """A slice read with the clock at 5 ns and every node at a known time after it"""
    time = time_axis()
    other = "sat" if output_from == "sab" else "sab"
    return {
        "time": time,
        "v(clk)": edge_at(time, 5.0, True),
        "v(wl1)": ramp(time, [(0, 0), (5.5, 0), (5.6, 0.9), (5.7, 1.75), (5.95, 1.75), (6.05, 0.9), (6.15, 0), (30, 0)]),
        "v(xtiming.read_kill)": edge_at(time, 5.8, True),
        "v(iso)": edge_at(time, 5.94, True),
        "v(sae)": ramp(time, [(0, 0), (5.9, 0), (6.1, VDD), (30, VDD)]),
        f"v({output_from})": ramp(time, [(0, VDD), (6.1, VDD), (6.2, 0), (30, 0)]),
        f"v({other})": np.full(len(time), VDD),
        "v(q)": edge_at(time, 6.35, True),
    }


def test_read_path_known_answer():
    print("read path: clock at 5 ns, wordline 0.6 to 1.05 ns, kill at 0.8 ns, ISO 10 % at 0.9 ns, SAE 25 % at 0.95 ns")
    figures = model_check.read_path(read_slice(), 5e-9, VDD)
    assert figures["t_wordline_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["t_replica_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["t_kill_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["wordline_peak_v"] == pytest.approx(1.75, abs=1e-3)
    assert figures["t_isolate_ns"] == pytest.approx(0.9, abs=2e-3)
    assert figures["t_sense_ns"] == pytest.approx(0.95, abs=2e-3)
    assert figures["t_output_ns"] == pytest.approx(0.2, abs=2e-3)


def test_read_path_with_a_runt_wordline_fails():
    data = read_slice()
    data["v(wl1)"] = np.minimum(data["v(wl1)"], 1.3)
    with pytest.raises(model_check.MeasureError, match="peaks"):
        model_check.read_path(data, 5e-9, VDD)


def test_read_path_with_the_kill_after_the_wordline_fall_fails():
    data = read_slice()
    data["v(xtiming.read_kill)"] = edge_at(data["time"], 6.1, True)
    with pytest.raises(model_check.MeasureError, match="read_kill"):
        model_check.read_path(data, 5e-9, VDD)


def test_read_path_without_the_replica_detector_fails():
    data = read_slice()
    del data["v(xtiming.read_kill)"]
    with pytest.raises(waves.WaveError):
        model_check.read_path(data, 5e-9, VDD)


def test_read_path_takes_whichever_latch_node_falls():
    figures = model_check.read_path(read_slice("sat"), 5e-9, VDD)
    assert figures["t_output_ns"] == pytest.approx(0.2, abs=2e-3)


def test_read_path_without_a_falling_node_fails():
    data = read_slice()
    data["v(sab)"] = np.full(len(data["time"]), VDD)
    with pytest.raises(model_check.MeasureError):
        model_check.read_path(data, 5e-9, VDD)


def test_read_path_without_the_clock_edge_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.read_path(read_slice(), 12e-9, VDD)


def sleep_slice():
    time = time_axis()
    return {
        "time": time,
        "v(sleep)": ramp(time, [(0, 0), (1.9, 0), (2.1, VDD), (11.9, VDD), (12.1, 0), (30, 0)]),
        "v(hold)": edge_at(time, 6.0, True),
        "v(inh)": ramp(time, [(0, 0), (2.0, 0), (2.1, VDD), (19.95, VDD), (20.05, 0), (30, 0)]),
    }


def test_sleep_path_known_answer():
    figures = model_check.sleep_path(sleep_slice(), 2e-9, 12e-9, VDD)
    assert figures["t_entry_ns"] == pytest.approx(4.0, abs=2e-3)
    assert figures["t_inhibit_ns"] == pytest.approx(8.0, abs=2e-3)


def input_slice(first_rising, delays):
    """CE changes at 1 ns and 11 ns, the clock rises at 5 and 15 ns, lat 0.1 ns later.

    delays maps a pin direction (True for rising) to its (d_n, store) delays in ns.
    """
    time = time_axis()
    pin = [(0, 0 if first_rising else VDD)]
    inner = [(0, VDD if first_rising else 0)]
    stored = list(inner)
    for at, rising in ((1.0, first_rising), (11.0, not first_rising)):
        old, new = (0, VDD) if rising else (VDD, 0)
        to_d_n, to_store = delays[rising]
        pin += [(at - 0.05, old), (at + 0.05, new)]
        inner += [(at + to_d_n - 0.05, VDD if rising else 0), (at + to_d_n + 0.05, 0 if rising else VDD)]
        stored += [(at + to_store - 0.05, VDD if rising else 0), (at + to_store + 0.05, 0 if rising else VDD)]
    for points in (pin, inner, stored):
        points.append((30, points[-1][1]))
    return {
        "time": time,
        "v(ce)": ramp(time, pin),
        "v(xtiming.xce_latch.d_n)": ramp(time, inner),
        "v(xtiming.xce_latch.store)": ramp(time, stored),
        "v(clk)": ramp(time, [(0, 0), (4.95, 0), (5.05, VDD), (9.95, VDD), (10.05, 0), (14.95, 0), (15.05, VDD), (30, VDD)]),
        "v(lat)": ramp(time, [(0, 0), (5.05, 0), (5.15, VDD), (10.05, VDD), (10.15, 0), (15.05, 0), (15.15, VDD), (30, VDD)]),
    }


@pytest.mark.parametrize("first_rising", [True, False])
def test_latch_timing_takes_the_worse_direction_of_each(first_rising):
    print(f"latch timing: CE {'rises' if first_rising else 'falls'} first")
    # rising is worse for set-up (0.6 ns) and falling for hold (-0.4 ns)
    data = input_slice(first_rising, {True: (0.6, 0.7), False: (0.5, 0.55)})
    figures = model_check.latch_timing(data, "ce", VDD, 20e-9)
    assert figures["setup_ce_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["hold_ce_ns"] == pytest.approx(-0.4, abs=2e-3)

    # and the other way round
    data = input_slice(first_rising, {True: (0.5, 0.55), False: (0.6, 0.7)})
    figures = model_check.latch_timing(data, "ce", VDD, 20e-9)
    assert figures["setup_ce_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["hold_ce_ns"] == pytest.approx(-0.4, abs=2e-3)


def test_latch_timing_needs_both_directions():
    data = input_slice(True, {True: (0.6, 0.7), False: (0.5, 0.55)})
    with pytest.raises(model_check.MeasureError):
        model_check.latch_timing(data, "ce", VDD, 8e-9)


def test_latch_timing_fails_when_d_n_follows_the_pin():
    data = input_slice(True, {True: (0.6, 0.7), False: (0.5, 0.55)})
    data["v(xtiming.xce_latch.d_n)"] = VDD - data["v(xtiming.xce_latch.d_n)"]
    with pytest.raises(model_check.MeasureError):
        model_check.latch_timing(data, "ce", VDD, 20e-9)


def cell_point(reading=-120e-6, other=-40e-12, stored=0.13):
    return {"i(vsat_held)": np.array([reading]), "i(vsab_held)": np.array([other]), "v(xcolumn_held.xcell1_q)": np.array([stored])}


def test_cell_current_known_answer():
    assert model_check.cell_current(cell_point(), VDD) == pytest.approx(120.0, rel=1e-6)


@pytest.mark.parametrize("point", [cell_point(reading=-40e-12, other=-120e-6), cell_point(stored=1.7)])
def test_cell_current_from_the_wrong_side_or_a_flipped_cell_fails(point):
    with pytest.raises(model_check.MeasureError):
        model_check.cell_current(point, VDD)


def released_bitline(wordline_up_ns):
    time = time_axis()
    return {
        "time": time,
        "v(xcolumn_free.bl)": ramp(time, [(0, VDD), (1.0, VDD), (1.3, 0), (30, 0)]),
        "v(wl_free)": ramp(time, [(0, 0), (wordline_up_ns - 0.05, 0), (wordline_up_ns, VDD), (30, VDD)]),
    }


def test_bitline_slope_known_answer():
    assert model_check.bitline_slope(released_bitline(0.9), VDD) == pytest.approx(6.0, rel=1e-3)


def test_bitline_slope_with_the_wordline_still_rising_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.bitline_slope(released_bitline(1.2), VDD)


def amplifier_run(wide_ns, narrow_ns, wide_falls="sab"):
    time = time_axis()
    data = {"time": time}
    for suffix, delay, falls in (("wide", wide_ns, wide_falls), ("narrow", narrow_ns, "sab")):
        data[f"v(sae_{suffix})"] = ramp(time, [(0, 0), (0.5, 0), (0.7, VDD), (30, VDD)])
        stays = "sat" if falls == "sab" else "sab"
        data[f"v({falls}_{suffix})"] = edge_at(time, 0.55 + delay, False, width_ns=0.02)
        data[f"v({stays}_{suffix})"] = np.full(len(time), VDD)
    return data


def test_amplifier_known_answer():
    figures = model_check.amplifier(amplifier_run(0.12, 0.12 + 0.02 * math.log(4)), VDD, 100, 25)
    assert figures["amp_delay_ns"] == pytest.approx(0.12, abs=2e-3)
    assert figures["amp_tau_ns"] == pytest.approx(0.02, abs=2e-3)
    assert figures["amp_dv_ref_mv"] == 100


@pytest.mark.parametrize("run", [amplifier_run(0.12, 0.10), amplifier_run(0.12, 0.15, wide_falls="sat")])
def test_amplifier_with_a_shorter_small_signal_or_the_wrong_node_fails(run):
    with pytest.raises(model_check.MeasureError):
        model_check.amplifier(run, VDD, 100, 25)


def test_trace_from_wave_known_crossings():
    time = time_axis()
    wave = ramp(time, [(0, 0), (2.0, 0), (2.2, VDD), (5.0, VDD), (5.4, 0), (30, 0)])
    changes = model_check.trace_from_wave(time, wave, VDD)
    assert [level for _, level in changes] == [0, 1, 0]
    assert changes[1][0] == pytest.approx(2.1e-9, abs=2e-12)
    assert changes[2][0] == pytest.approx(5.2e-9, abs=2e-12)


REPLAY_MARKS = {"access": 15.0, "release": 100.5}
REPLAY_READS = [5.0, 15.0, 105.0, 115.0, 125.0]


def test_model_log_known_access_and_wake():
    print("model log: access 1.2 ns, wake 15.7 ns")
    trace = model_check.model_trace((CASES / "model_replay.log").read_text())
    access, wake = model_check.comparison(trace, REPLAY_MARKS, REPLAY_READS, 0xAAAA, 0x5555)
    assert access == pytest.approx(1.2, abs=1e-6)
    assert wake == pytest.approx(15.7, abs=1e-6)


@pytest.mark.parametrize("name", ["model_replay_garbled.log", "model_replay_unfinished.log", "model_replay_violation.log"])
def test_model_log_garbled_or_unfinished_fails(name):
    with pytest.raises(model_check.MeasureError):
        model_check.model_trace((CASES / name).read_text())


def test_model_log_losing_the_word_after_the_wake_fails():
    trace = model_check.model_trace((CASES / "model_replay_lost.log").read_text())
    with pytest.raises(model_check.MeasureError):
        model_check.comparison(trace, REPLAY_MARKS, REPLAY_READS, 0xAAAA, 0x5555)


def test_model_log_wake_reads_end_at_the_wake_end_mark():
    print("model log: the read at 125 ns loses the word, but the wake reads end at 120 ns")
    trace = model_check.model_trace((CASES / "model_replay_lost.log").read_text())
    _, wake = model_check.comparison(trace, {**REPLAY_MARKS, "wake_end": 120.0}, REPLAY_READS, 0xAAAA, 0x5555)
    assert wake == pytest.approx(15.7, abs=1e-6)


def bit_trace(late_bit, late_ns):
    """Q moves from 0x5555 to 0xAAAA 1.0 ns after a clock at 10 ns, one bit later"""
    trace = {"clk": [(0.0, 0), (10e-9, 1)], "sleep": [(0.0, 0)]}
    for bit in range(16):
        at = (10.0 + (late_ns if bit == late_bit else 1.0)) * 1e-9
        start = 1 - bit % 2
        trace[f"q{bit}"] = [(0.0, start), (at, 1 - start)]
    return trace


@pytest.mark.parametrize("late_bit", [0, 15])
def test_access_takes_the_latest_bit(late_bit):
    assert model_check.access_time(bit_trace(late_bit, 1.4), 10e-9, 0xAAAA) == pytest.approx(1.4e-9)


def test_access_with_a_bit_that_stays_fails():
    trace = bit_trace(0, 1.0)
    trace["q3"] = [(0.0, 0)]
    with pytest.raises(model_check.MeasureError):
        model_check.access_time(trace, 10e-9, 0xAAAA)


def test_wake_never_correct_fails():
    trace = bit_trace(0, 1.0)
    with pytest.raises(model_check.MeasureError):
        model_check.wake_time(trace, 1e-9, [10e-9], 0x1234)


@pytest.mark.parametrize("model, transistor", [(11.0, 10.0), (9.0, 10.0)])
def test_error_pct_both_signs(model, transistor):
    assert model_check.error_pct(model, transistor) == pytest.approx(10.0)


def test_error_pct_without_a_transistor_figure_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.error_pct(1.0, 0.0)


def test_replay_states_known_lines():
    events = [(0.0, "clk", 0), (0.0, "a1", 0), (5.1, "clk", 1), (6.0, "a1", 1), (6.0, "d15", 1), (6.0, "ce", 1)]
    assert model_check.replay_states(events) == [
        "0.0000 0 0 0 0 0 0000",
        "5.1000 1 0 0 0 0 0000",
        "6.0000 1 1 0 0 2 8000",
    ]


@pytest.mark.parametrize("events", [[(0.0, "clock", 1)], [(5.0, "clk", 1), (4.0, "clk", 0)]])
def test_replay_states_unknown_pin_or_disorder_fails(events):
    with pytest.raises(model_check.MeasureError):
        model_check.replay_states(events)


def test_parameter_lines_need_every_figure():
    figures = {name: 1.0 for name in model_check.PARAMETERS}
    assert len(model_check.parameter_lines(figures)) == len(model_check.PARAMETERS)
    del figures["latch_floor_v"]
    with pytest.raises(model_check.MeasureError):
        model_check.parameter_lines(figures)
    figures["latch_floor_v"] = float("nan")
    with pytest.raises(model_check.MeasureError):
        model_check.parameter_lines(figures)


def test_model_sequence_ends_the_inhibit_in_a_low_phase():
    for inhibit in (21.7, 28.8, 33.0):
        sequence = stimulus.model_sequence(inhibit)
        end = sequence.marks["release"] + inhibit
        print(f"model sequence: inhibit {inhibit} ns ends {sequence.marks['first_access'] - end:.2f} ns before the first access")
        assert sequence.marks["first_access"] - end == pytest.approx(0.25 * stimulus.PERIOD)
        reads = [cycle[0] for cycle in sequence.cycles if cycle[1] and not cycle[2] and cycle[0] < sequence.marks["wake_end"]]
        assert sequence.marks["first_access"] in reads
        assert reads[-1] == sequence.marks["first_access"] + (stimulus.MODEL_WAKE_READS - 1) * stimulus.PERIOD


def test_sequence_events_follow_the_sources():
    sequence = stimulus.model_sequence()
    events = sequence.events()
    clock = [at for at, pin, level in events if pin == "clk" and level == 1]
    assert clock[0] == pytest.approx(stimulus.FIRST_EDGE + stimulus.MODEL_START_SLEEP + stimulus.EDGE / 2)
    sleep = [(at, level) for at, pin, level in events if pin == "sleep"]
    assert sleep == [(0.0, 1), (pytest.approx(sequence.marks["release"] + stimulus.EDGE / 2), 0)]


def test_sequence_events_refuse_a_movable_edge():
    with pytest.raises(ValueError):
        stimulus.wake_sequence().events()


def test_read_path_on_a_missing_node_fails():
    data = read_slice()
    del data["v(iso)"]
    with pytest.raises(waves.WaveError):
        model_check.read_path(data, 5e-9, VDD)


# latch node behind the isolation device

def released_latch(end_ns=2.0, latch_levels=(1.1, 1.0, 0.95)):
    """Wordline up at 1.2 ns, BL down by 1.5 ns, and sat settling behind it"""
    time = np.arange(0.0, end_ns * 1e-9, STEP)
    first, second, last = latch_levels
    return {
        "time": time,
        "v(wl_free)": ramp(time, [(0, 0), (1.15, 0), (1.25, VDD), (end_ns, VDD)]),
        "v(xcolumn_free.bl)": ramp(time, [(0, VDD), (1.2, VDD), (1.5, 0.2), (end_ns, 0.05)]),
        "v(sat_free)": ramp(time, [(0, VDD), (1.2, VDD), (1.5, first), (1.7, second), (end_ns, last)]),
    }


def test_latch_floor_known_answer():
    print("latch floor: sat at 1.0 V 0.5 ns after the wordline rise")
    assert model_check.latch_floor(released_latch(), VDD) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("data", [
    released_latch(end_ns=1.65),
    released_latch(latch_levels=(1.7, 1.6, 1.5)),
    {**released_latch(), "v(sat_free)": released_latch()["v(xcolumn_free.bl)"] - 0.05},
])
def test_latch_floor_short_run_still_node_or_swapped_nodes_fails(data):
    with pytest.raises(model_check.MeasureError):
        model_check.latch_floor(data, VDD)


# macro figures

def macro_read(small_bit):
    """SAE 25 % at 10.9 ns, every pair 300 mV apart there but one at 150 mV, and all growing"""
    time = time_axis()
    data = {"time": time, "v(xdut.sae)": ramp(time, [(0, 0), (10.8, 0), (11.2, VDD), (30, VDD)])}
    for bit in range(16):
        final = 0.15 if bit == small_bit else 0.3
        falling = ramp(time, [(0, VDD), (10.6, VDD), (10.9, VDD - final), (11.2, 0), (30, 0)])
        high, low = (f"xdut.sat{bit}", f"xdut.sab{bit}") if bit % 2 else (f"xdut.sab{bit}", f"xdut.sat{bit}")
        data[f"v({high})"] = np.full(len(time), VDD)
        data[f"v({low})"] = falling
    return data


@pytest.mark.parametrize("small_bit", [0, 15])
def test_sense_differential_takes_the_smallest_column(small_bit):
    assert model_check.sense_differential(macro_read(small_bit), 10e-9, VDD) == pytest.approx(150.0, rel=1e-3)


def test_sense_differential_without_a_column_fails():
    data = macro_read(3)
    del data["v(xdut.sab7)"]
    with pytest.raises(waves.WaveError):
        model_check.sense_differential(data, 10e-9, VDD)


def test_sense_differential_without_sae_fails():
    data = macro_read(3)
    data["v(xdut.sae)"] = np.zeros(len(data["time"]))
    with pytest.raises(model_check.MeasureError):
        model_check.sense_differential(data, 10e-9, VDD)


SUPPLY_WINDOWS = {"writes": (0.0, 12.0), "reads": (12.0, 24.0), "idle": (24.0, 28.0)}


def supply_run(write_pc, read_pc):
    """100 uA idle, a pulse of charge in each access window, and a Q load that charges and discharges"""
    time = time_axis()
    pulse = np.where((time >= 2e-9) & (time < 3e-9), write_pc * 1e-3, 0.0)
    pulse += np.where((time >= 14e-9) & (time < 15e-9), read_pc * 1e-3, 0.0)
    data = {"time": time, "i(vsupply)": -(100e-6 + pulse)}
    for bit in range(16):
        data[f"i(vload_q{bit})"] = np.zeros(len(time))
    # 0.1 pC into a Q load while it rises, which the VDD pin supplies, and back out while it falls
    data["i(vload_q5)"] = np.where((time >= 16e-9) & (time < 17e-9), 100e-6, 0.0) - np.where((time >= 20e-9) & (time < 21e-9), 100e-6, 0.0)
    data["i(vsupply)"] -= np.clip(data["i(vload_q5)"], 0.0, None)
    return data


@pytest.mark.parametrize("write_pc, read_pc", [(1.8, 1.2), (1.2, 1.8)])
def test_supply_known_answer(write_pc, read_pc):
    print(f"supply: 100 uA idle, {write_pc} pC over two writes, {read_pc} pC over two reads, at {VDD} V")
    figures = model_check.supply(supply_run(write_pc, read_pc), SUPPLY_WINDOWS, 2, VDD)
    assert figures["i_idle_ua"] == pytest.approx(100.0, rel=2e-3)
    assert figures["e_write_pj"] == pytest.approx(write_pc * VDD / 2, rel=2e-3)
    assert figures["e_read_pj"] == pytest.approx(read_pc * VDD / 2, rel=2e-3)


def test_supply_without_a_window_or_outside_the_run_fails():
    data = supply_run(1.8, 1.2)
    with pytest.raises(model_check.MeasureError):
        model_check.supply(data, {"writes": (0.0, 12.0), "reads": (12.0, 24.0)}, 2, VDD)
    with pytest.raises(model_check.MeasureError):
        model_check.supply(data, {**SUPPLY_WINDOWS, "idle": (28.0, 32.0)}, 2, VDD)


def test_supply_with_reads_under_the_idle_current_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.supply(supply_run(1.8, -0.5), SUPPLY_WINDOWS, 2, VDD)


def test_model_figures_known_answer():
    figures = model_check.model_figures((CASES / "model_replay.log").read_text())
    assert figures == {"differential_mv": pytest.approx(412.5), "supply_ua": pytest.approx(236.1111)}


@pytest.mark.parametrize("name", ["model_replay_no_supply.log", "model_replay_figure_twice.log", "model_replay_garbled.log"])
def test_model_figures_missing_or_twice_fails(name):
    with pytest.raises(model_check.MeasureError):
        model_check.model_figures((CASES / name).read_text())


def test_model_sequence_windows():
    sequence = stimulus.model_sequence()
    accesses = {cycle[0]: (cycle[1], cycle[2]) for cycle in sequence.cycles}
    for name, kind in (("writes", (1, 1)), ("reads", (1, 0))):
        start, end = sequence.windows[name]
        inside = [accesses[edge] for edge in accesses if start < edge < end]
        print(f"model sequence: {name} window {start} to {end} ns, {inside}")
        assert inside == [kind, kind, (0, 0)]
    start, end = sequence.windows["idle"]
    assert [accesses[edge] for edge in accesses if start < edge < end] == [(0, 0)]
    assert sequence.windows["reads"][1] <= start and sequence.marks["wake_end"] <= sequence.windows["writes"][0] + stimulus.PERIOD / 2


@pytest.mark.parametrize("inhibit", [21.7, 28.8, 33.0, 44.9])
def test_model_sequence_wakes_from_its_settled_start(inhibit):
    sequence = stimulus.model_sequence(inhibit)
    release = sequence.marks["release"]
    first_edge = sequence.cycles[0][0]
    start, end = sequence.windows["sleep"]
    print(f"model sequence: inhibit {inhibit} ns, sleep window {start} to {end} ns, release at {release} ns, first edge at {first_edge} ns")
    assert sequence.sleep_edges[0][1] == 1
    assert (start, end) == (stimulus.MODEL_SLEEP_FROM, min(first_edge, release) - stimulus.GUIDE_RAMP)
    assert end - start >= 10.0
    assert sequence.windows["wake"] == (release, sequence.marks["first_access"] - stimulus.PERIOD / 2)
    wake_reads = [cycle for cycle in sequence.cycles if release < cycle[0] < sequence.marks["wake_end"]]
    assert all(cycle[1:5] == [1, 0, 0, cycle[4]] for cycle in wake_reads)
    assert len([cycle for cycle in wake_reads if cycle[0] >= sequence.marks["first_access"]]) == stimulus.MODEL_WAKE_READS
    writes = [cycle for cycle in sequence.cycles if cycle[2]]
    between = [cycle for cycle in sequence.cycles if sequence.marks["wake_end"] <= cycle[0] < writes[0][0]]
    assert [cycle[1] for cycle in between] == [0]
    assert sequence.windows["writes"][0] > between[0][0]


def test_model_wake_word_is_the_stored_word_of_row_0():
    import model_bench

    words = model_bench.stored_words(stimulus.model_sequence())
    assert words[0] == stimulus.MODEL_WAKE_WORD == stimulus.MODEL_WRITTEN_WORD ^ 0xFFFF
    assert words[15] == stimulus.MODEL_TIMED_WORD ^ 0xFFFF
    assert words[1] == stimulus.checkerboard(1)


def test_stored_state_inverts_the_written_rows(tmp_path):
    import model_bench

    sequence = stimulus.model_sequence()
    lines = model_bench.stored_state(tmp_path, VDD, sequence).read_text().splitlines()
    assert len(lines) == 1 + 16 * 16
    for row, word in ((0, stimulus.MODEL_WRITTEN_WORD ^ 0xFFFF), (15, stimulus.MODEL_TIMED_WORD ^ 0xFFFF), (1, stimulus.checkerboard(1))):
        print(f"stored state: row {row} holds {word:04x}, held on its high nodes")
        for column in range(16):
            high = "_q" if word >> column & 1 else "_qb"
            assert f".ic v(xdut.xcolumn{column}.xcell{row}{high})={VDD:g}" in lines


def test_second_run_stops_inside_the_sleep():
    import model_bench

    assert 0 < model_bench.SECOND_PAST_WINDOW < stimulus.GUIDE_RAMP


@pytest.mark.parametrize("temperature, second", [(85.0, 55.0), (25.0, 55.0), (-40.0, -10.0)])
def test_second_temperature_lies_30_degrees_toward_the_middle(temperature, second):
    import model_bench

    assert model_bench.second_temperature(temperature) == second


def test_netlist_needs_the_replica_and_its_gates(tmp_path):
    import model_bench

    path = tmp_path / "cells.spice"
    names = model_bench.BLOCKS + model_bench.KIT_CELLS
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names))
    model_bench.check_netlist(path)
    for missing in ("replica", "nor3"):
        print(f"netlist without {missing}")
        path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names if name != missing))
        with pytest.raises(model_bench.BenchError, match=missing):
            model_bench.check_netlist(path)


# sleep current and wake charge

def sleep_run(sleep_na, wake_pc, idle_ua):
    """A 20 ns sleep at sleep_na, then idle_ua, and a wake from 21 ns that draws wake_pc in 2 ns"""
    time = time_axis()
    current = np.where(time < 20e-9, sleep_na * 1e-9, idle_ua * 1e-6)
    current += np.where((time >= 21e-9) & (time < 23e-9), wake_pc * 1e-12 / 2e-9, 0.0)
    data = {"time": time, "i(vsupply)": -current, "v(xdut.vvss)": np.where(time < 20e-9, 0.139, 0.0)}
    for bit in range(16):
        data[f"i(vload_q{bit})"] = np.zeros(len(time))
    return data


def test_sleep_current_known_answer():
    data = sleep_run(8.0, 4.0, 15.0)
    print("sleep current: 8 nA from 0 to 20 ns, 15 uA after it")
    assert model_check.sleep_current(data, (5.0, 19.0)) == pytest.approx(0.008, rel=1e-3)
    assert model_check.mean_level(data, "xdut.vvss", (5.0, 19.0)) == pytest.approx(0.139, rel=1e-3)


def test_sleep_current_outside_the_run_or_not_positive_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.sleep_current(sleep_run(8.0, 4.0, 15.0), (5.0, 40.0))
    with pytest.raises(model_check.MeasureError):
        model_check.sleep_current(sleep_run(-8.0, 4.0, 15.0), (5.0, 20.0))
    with pytest.raises(model_check.MeasureError):
        model_check.mean_level(sleep_run(8.0, 4.0, 15.0), "xdut.vvss", (-5.0, 20.0))
    data = sleep_run(8.0, 4.0, 15.0)
    del data["i(vsupply)"]
    with pytest.raises(waves.WaveError):
        model_check.sleep_current(data, (5.0, 20.0))


def test_sleep_current_still_moving_fails():
    data = sleep_run(8.0, 4.0, 15.0)
    time = data["time"]
    data["i(vsupply)"] = np.where(time < 20e-9, -8e-9 * time / 10e-9, data["i(vsupply)"])
    print("sleep current ramping from 4 to 15 nA over the window")
    with pytest.raises(model_check.MeasureError, match="moves"):
        model_check.sleep_current(data, (5.0, 19.0))


def test_wake_charge_known_answer():
    print("wake charge: 4 pC in 2 ns after the release at 20 ns, above 15 uA")
    assert model_check.wake_charge(sleep_run(8.0, 4.0, 15.0), (20.0, 28.0), 15.0) == pytest.approx(4.0, rel=2e-3)
    assert model_check.wake_charge(sleep_run(8.0, 2.0, 15.0), (20.0, 28.0), 15.0) == pytest.approx(2.0, rel=2e-3)


def test_wake_charge_under_the_idle_current_fails():
    with pytest.raises(model_check.MeasureError):
        model_check.wake_charge(sleep_run(8.0, 0.0, 15.0), (20.0, 28.0), 15.0)


def test_doubling_interval_known_answer_in_either_order():
    print("doubling interval: 8 nA at 85 C and 2 nA at 55 C double every 15 C")
    assert model_check.doubling_interval([(85.0, 0.008), (55.0, 0.002)]) == pytest.approx(15.0)
    assert model_check.doubling_interval([(55.0, 0.002), (85.0, 0.008)]) == pytest.approx(15.0)
    assert model_check.doubling_interval([(-40.0, 0.004), (-10.0, 0.008)]) == pytest.approx(30.0)


def test_falling_current_gives_a_negative_interval_in_either_order():
    assert model_check.doubling_interval([(55.0, 0.008), (85.0, 0.002)]) == pytest.approx(-15.0)
    assert model_check.doubling_interval([(85.0, 0.002), (55.0, 0.008)]) == pytest.approx(-15.0)


@pytest.mark.parametrize("points", [
    [(85.0, 0.008)],
    [(85.0, 0.008), (55.0, 0.002), (25.0, 0.001)],
    [(85.0, 0.008), (85.0, 0.002)],
    [(85.0, 0.008), (55.0, 0.008)],
    [(85.0, 0.008), (55.0, 0.0)],
    [(85.0, None), (55.0, 0.002)],
    [(85.0, float("nan")), (55.0, 0.002)],
])
def test_bad_doubling_interval_fails(points):
    with pytest.raises(model_check.MeasureError):
        model_check.doubling_interval(points)


CHARGES = """replay: charge_pc 5.0000 5.000000000e-05
replay: charge_pc 20.0000 2.000000000e-04
replay: charge_pc 50.0000 4.300000000e+00
replay: differential_mv 709.4478
"""


def test_model_charges_known_answer():
    charges = model_check.model_charges(CHARGES)
    assert charges == {5.0: pytest.approx(5e-5), 20.0: pytest.approx(2e-4), 50.0: pytest.approx(4.3)}
    print("model charges: 0.15 pC over 15 ns of sleep is 10 nA; 4.3 pC over 30 ns less 10 uA idle is 4.0 pC")
    assert model_check.model_window_charge(charges, (5.0, 20.0)) / model_check.duration_us((5.0, 20.0)) == pytest.approx(0.01)
    assert model_check.model_wake_charge(charges, (20.0, 50.0), 10.0) == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("text", [
    CHARGES + "replay: charge_pc 50.0000 4.4\n",
    CHARGES.replace("4.300000000e+00", "nan"),
    CHARGES.replace("4.300000000e+00", "4.3pC"),
    CHARGES.replace("charge_pc 20.0000", "charge_pc twenty"),
])
def test_model_charges_garbled_or_twice_fails(text):
    with pytest.raises(model_check.MeasureError):
        model_check.model_charges(text)


def test_model_charge_at_a_missing_instant_fails():
    charges = model_check.model_charges(CHARGES)
    with pytest.raises(model_check.MeasureError):
        model_check.model_window_charge(charges, (20.0, 60.0))


def test_model_trace_skips_the_charge_lines():
    text = (CASES / "model_replay.log").read_text()
    lines = text.splitlines()
    with_charges = "\n".join(lines[:4] + CHARGES.splitlines()[:3] + lines[4:]) + "\n"
    assert model_check.model_trace(with_charges) == model_check.model_trace(text)
