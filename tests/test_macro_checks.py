"""Function, sleep, supply, read and wake measures on synthetic waveforms"""
import json
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import macro_check  # noqa: E402
import read_check  # noqa: E402
from rawfile import write_raw  # noqa: E402
import wake_check  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
BITS = 16
SOLVED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\n---\n"


def step(time, at, start, end, edge=0.1e-9):
    """Wave that moves from start to end over edge seconds at instant at"""
    return np.interp(time, [at, at + edge], [start, end])


def quiet_q(time, word):
    return {f"v(q{bit})": np.full_like(time, VDD * (word >> bit & 1)) for bit in range(BITS)}


def test_wrong_bits_counts_mid_rail_and_wrong_levels():
    time = np.linspace(0, 10e-9, 101)
    data = {"time": time, **quiet_q(time, 0x00F0)}
    data["v(q3)"] = np.full_like(time, 0.9)
    checks = [{"time_ns": 5.0, "bit": bit, "level": 0x00F1 >> bit & 1, "label": "read"} for bit in range(BITS)]
    wrong = macro_check.wrong_bits(data, checks, VDD)
    assert sorted(item[1] for item in wrong) == [0, 3]


def test_average_current_sign_and_size():
    time = np.linspace(0, 100e-9, 1001)
    data = {"time": time, "i(vsupply)": np.where(time < 50e-9, -1e-3, -3e-3)}
    assert macro_check.average_current(data, "vsupply", (0.0, 50.0)) == pytest.approx(1e-3, rel=1e-2)
    assert macro_check.average_current(data, "vsupply", (0.0, 100.0)) == pytest.approx(2e-3, rel=1e-2)


def test_average_current_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(waves.WaveError):
        macro_check.average_current({"time": time, "i(vsupply)": time}, "vsupply", (0.0, 20.0))


def test_load_current_keeps_charging_only():
    time = np.linspace(0, 20e-9, 2001)
    data = {"time": time}
    for bit in range(BITS):
        data[f"i(vload_q{bit})"] = np.zeros_like(time)
    data["i(vload_q0)"] = np.where(time < 10e-9, 2e-4, -2e-4)
    assert macro_check.load_current(data, (0.0, 20.0)) == pytest.approx(1e-4, rel=1e-2)


def test_rail_rate_known_slope():
    time = np.linspace(0, 20e-6, 2001)
    data = {"time": time, "v(xdut.vvss)": 0.3 + 1e3 * time * 1e-3}
    assert macro_check.rail_rate(data, "xdut.vvss", (0.0, 20000.0)) == pytest.approx(1.0, rel=1e-3)


def test_unsettled_names_the_moving_rail():
    time = np.linspace(0, 20e-6, 2001)
    data = {"time": time, "v(xdut.vvss)": np.full_like(time, 0.3), "v(xdut.vddp)": 1.0 - 1e4 * time}
    found = macro_check.unsettled(data, {"sleep": (0.0, 20000.0)})
    assert len(found) == 1 and "vddp" in found[0]


def read_waves(q_times, sae_at, differentials):
    """A read at 10 ns whose Q bits rise at q_times and whose columns split by differentials"""
    time = np.linspace(0, 20e-9, 20001)
    data = {"time": time, "v(clk)": step(time, 10e-9, 0, VDD, 0.2e-9), "v(xdut.sae)": step(time, sae_at, 0, VDD, 0.4e-9)}
    for bit in range(BITS):
        data[f"v(q{bit})"] = step(time, q_times[bit], 0, VDD)
        split = differentials[bit]
        data[f"v(xdut.xcolumn{bit}.bl)"] = np.full_like(time, VDD)
        data[f"v(xdut.xcolumn{bit}.blb)"] = np.full_like(time, VDD - split)
        data[f"v(xdut.sat{bit})"] = np.full_like(time, VDD)
        data[f"v(xdut.sab{bit})"] = np.full_like(time, VDD - split * 1.5)
    return data


@pytest.mark.parametrize("late_bit", [0, 15])
def test_access_time_takes_the_latest_bit(late_bit):
    q_times = [11e-9] * BITS
    q_times[late_bit] = 12e-9
    data = read_waves(q_times, 10.8e-9, [0.2] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    access = read_check.access_time(data, clock, 0xFFFF, VDD)
    assert access == pytest.approx(12.05e-9 - clock, abs=2e-12)


def test_access_time_wrong_direction_fails():
    data = read_waves([11e-9] * BITS, 10.8e-9, [0.2] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    with pytest.raises(waves.WaveError):
        read_check.access_time(data, clock, 0x0000, VDD)


@pytest.mark.parametrize("small_column", [2, 13])
def test_sense_differential_takes_the_smallest(small_column):
    splits = [0.3] * BITS
    splits[small_column] = 0.1
    data = read_waves([11e-9] * BITS, 10.8e-9, splits)
    clock = read_check.clock_edge(data, 10.0, VDD)
    assert read_check.sense_differential(data, clock, VDD, 0xFFFF) == pytest.approx(0.1, abs=1e-6)


def test_sense_differential_without_sae_fails():
    data = read_waves([11e-9] * BITS, 30e-9, [0.2] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    with pytest.raises(waves.WaveError):
        read_check.sense_differential(data, clock, VDD, 0xFFFF)


def test_sense_differential_is_negative_for_a_column_that_reads_wrong():
    data = read_waves([11e-9] * BITS, 10.8e-9, [0.3] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    # bit 5 stored 0 but blb fell: -0.3 V on the bitlines and -0.45 V on the latch nodes
    assert read_check.sense_differential(data, clock, VDD, 0xFFDF) == pytest.approx(-0.45, abs=1e-6)
    assert read_check.sense_differential(data, clock, VDD, 0xFFDF, [4, 6]) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("small_column", [1, 15])
def test_drawn_differential_leaves_out_column_zero(small_column):
    splits = [0.3] * BITS
    splits[0] = 0.05
    splits[small_column] = 0.2
    data = read_waves([11e-9] * BITS, 10.8e-9, splits)
    clock = read_check.clock_edge(data, 10.0, VDD)
    assert read_check.sense_differential(data, clock, VDD, 0xFFFF, read_check.DRAWN_COLUMNS) == pytest.approx(0.2, abs=1e-6)
    assert read_check.sense_differential(data, clock, VDD, 0xFFFF, [read_check.WEAK_COLUMN]) == pytest.approx(0.05, abs=1e-6)


def test_column_differential_takes_the_latch_nodes_when_they_are_smaller():
    data = read_waves([11e-9] * BITS, 10.8e-9, [0.3] * BITS)
    data["v(xdut.sab0)"] = np.full_like(data["time"], VDD - 0.02)
    clock = read_check.clock_edge(data, 10.0, VDD)
    assert read_check.sense_differential(data, clock, VDD, 0xFFFF, [0]) == pytest.approx(0.02, abs=1e-6)


def test_sense_differential_without_a_column_or_a_node_fails():
    data = read_waves([11e-9] * BITS, 10.8e-9, [0.3] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    with pytest.raises(waves.WaveError):
        read_check.sense_differential(data, clock, VDD, 0xFFFF, [])
    del data["v(xdut.xcolumn0.blb)"]
    with pytest.raises(waves.WaveError):
        read_check.sense_differential(data, clock, VDD, 0xFFFF, [0])


def test_wordline_peak_holds_to_the_period_after_the_edge():
    time = np.linspace(0, 30e-9, 30001)
    # 1.7 V before the edge and 1.6 V a period after it lie outside the window
    wave = step(time, 4e-9, 0, 1.7) - step(time, 5e-9, 0, 1.7)
    wave += step(time, 10.5e-9, 0, 1.2) - step(time, 11e-9, 0, 1.2)
    wave += step(time, 21e-9, 0, 1.6) - step(time, 22e-9, 0, 1.6)
    # VDDP sags to 1.5 V while the wordline is up, so the share is 80 % and not 1.2 / 1.8
    supply = np.full_like(time, 1.8) - step(time, 10.4e-9, 0, 0.3) + step(time, 11.2e-9, 0, 0.3)
    data = {"time": time, "v(xdut.wl15)": wave, "v(xdut.vddp)": supply}
    peak, share = read_check.wordline_peak(data, 10e-9, 15)
    assert peak == pytest.approx(1.2, abs=1e-9)
    assert share == pytest.approx(80.0, abs=1e-6)
    with pytest.raises(waves.WaveError):
        read_check.wordline_peak(data, 10e-9, 0)
    with pytest.raises(waves.WaveError):
        read_check.wordline_peak(data, 30e-9, 15)
    del data["v(xdut.vddp)"]
    with pytest.raises(waves.WaveError):
        read_check.wordline_peak(data, 10e-9, 15)


# read bench run

READ_EDGES = [10.0, 20.0, 30.0]
READ_ROWS = [0, 15, 0]
READ_WORDS = [0x5555, 0xAAAA, 0x5555]


def read_run(weak_splits=(0.15, 0.12), drawn_splits=(0.3, 0.25, 0.35), peaks=(1.28, 1.1, 1.25), late=0.3e-9):
    """Reads of rows 0, 15 and 0 at 10, 20 and 30 ns, each with its own splits and wordline peak.

    q7 is late by late on the last read. Column 0 splits by weak_splits on the reads of row 0.
    """
    time = np.linspace(0, 40e-9, 40001)
    data = {"time": time, "v(clk)": np.zeros_like(time), "v(xdut.sae)": np.zeros_like(time)}
    data |= {f"v(xdut.wl{row})": np.zeros_like(time) for row in (0, 15)}
    data["v(xdut.vddp)"] = np.full_like(time, 1.6)
    for bit in range(BITS):
        data[f"v(q{bit})"] = np.zeros_like(time)
        for node in ("xcolumn{}.bl", "xcolumn{}.blb", "sat{}", "sab{}"):
            data[f"v(xdut.{node.format(bit)})"] = np.full_like(time, VDD)
    weak = iter(weak_splits)
    previous = 0
    for index, (edge, row, word) in enumerate(zip(READ_EDGES, READ_ROWS, READ_WORDS)):
        start = edge * 1e-9
        data["v(clk)"] += step(time, start, 0, VDD, 0.2e-9) - step(time, start + 5e-9, 0, VDD, 0.2e-9)
        data["v(xdut.sae)"] += step(time, start + 0.8e-9, 0, VDD, 0.4e-9) - step(time, start + 5e-9, 0, VDD)
        data[f"v(xdut.wl{row})"] += step(time, start + 0.4e-9, 0, peaks[index]) - step(time, start + 0.9e-9, 0, peaks[index])
        inside = (time > start) & (time < start + 5e-9)
        column_zero = next(weak) if row == 0 else 0.4
        for bit in range(BITS):
            at = start + 1e-9 + (late if bit == 7 and index == 2 else 0.0)
            data[f"v(q{bit})"] += step(time, at, 0, VDD * ((word >> bit & 1) - (previous >> bit & 1)))
            split = column_zero if bit == 0 else drawn_splits[index]
            falling = ("xcolumn{}.blb", "sab{}") if word >> bit & 1 else ("xcolumn{}.bl", "sat{}")
            data[f"v(xdut.{falling[0].format(bit)})"][inside] -= split
            data[f"v(xdut.{falling[1].format(bit)})"][inside] -= 1.5 * split
        previous = word
    return data


def read_expected(edges=READ_EDGES, rows=READ_ROWS):
    checks = [{"time_ns": edge + 6.0, "bit": bit, "level": word >> bit & 1, "label": f"read {row}"}
              for edge, row, word in zip(READ_EDGES, READ_ROWS, READ_WORDS) for bit in range(BITS)]
    return {"checks": checks, "marks": {"toggle_1": 20.0, "toggle_2": 30.0}, "reads_ns": list(edges), "read_rows": list(rows)}


def test_read_bench_known_answers():
    figures = read_check.measure(read_run(), read_expected(), VDD)
    print(f"figures {figures}")
    # clock at 50 % 0.1 ns after its edge, q7 at 50 % 1.35 ns after it on the last read
    assert figures["t_access_ns"] == pytest.approx(1.25, abs=0.002)
    assert figures["dv_sae_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["dv_weak_mv"] == pytest.approx(120.0, abs=0.1)
    # columns 1 to 15 split evenly within a read, so each mean is that read's split
    assert figures["dv_mean_low_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["dv_mean_high_mv"] == pytest.approx(350.0, abs=0.1)
    assert figures["wordline_peak_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["wordline_peak_pct"] == pytest.approx(68.75, abs=1e-4)


@pytest.mark.parametrize("weak_splits", [(0.15, 0.12), (0.12, 0.15)])
def test_weak_differential_takes_the_least_read_of_row_zero(weak_splits):
    figures = read_check.measure(read_run(weak_splits=weak_splits), read_expected(), VDD)
    assert figures["dv_weak_mv"] == pytest.approx(120.0, abs=0.1)


@pytest.mark.parametrize("drawn_splits, peaks", [
    ((0.3, 0.25, 0.35), (1.28, 1.1, 1.25)),
    ((0.25, 0.3, 0.35), (1.1, 1.28, 1.25)),
    ((0.35, 0.3, 0.25), (1.25, 1.28, 1.1)),
])
def test_drawn_differential_and_wordline_take_the_least_read(drawn_splits, peaks):
    figures = read_check.measure(read_run(drawn_splits=drawn_splits, peaks=peaks), read_expected(), VDD)
    assert figures["dv_sae_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["wordline_peak_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["wordline_peak_pct"] == pytest.approx(68.75, abs=1e-4)


def test_column_mean_averages_the_drawn_columns():
    data = read_run()
    # column 4 of the first read (row 0, word 0x5555, so blb and sab fall) splits 0.45 V more,
    # which lifts that read's mean by 30 mV, past neither end
    inside = (data["time"] > 10e-9) & (data["time"] < 15e-9)
    data["v(xdut.xcolumn4.blb)"][inside] -= 0.45
    data["v(xdut.sab4)"][inside] -= 0.675
    figures = read_check.measure(data, read_expected(), VDD)
    assert figures["dv_sae_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["dv_mean_low_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["dv_mean_high_mv"] == pytest.approx(350.0, abs=0.1)
    # 1.5 V more makes the first read's mean the highest
    data["v(xdut.xcolumn4.blb)"][inside] -= 1.5
    data["v(xdut.sab4)"][inside] -= 2.25
    figures = read_check.measure(data, read_expected(), VDD)
    assert figures["dv_mean_high_mv"] == pytest.approx(300.0 + 1950.0 / 15, abs=0.1)


def test_weak_cell_that_reads_wrong_gives_a_negative_differential():
    data = read_run()
    inside = (data["time"] > 30e-9) & (data["time"] < 35e-9)
    for true_node, bar_node in (("v(xdut.xcolumn0.bl)", "v(xdut.xcolumn0.blb)"), ("v(xdut.sat0)", "v(xdut.sab0)")):
        data[true_node][inside], data[bar_node][inside] = data[bar_node][inside].copy(), data[true_node][inside].copy()
    figures = read_check.measure(data, read_expected(), VDD)
    assert figures["dv_weak_mv"] == pytest.approx(-120.0 * 1.5, abs=0.1)


@pytest.mark.parametrize("expected", [
    read_expected(rows=[15, 15, 15]),
    read_expected(rows=[0, 15]),
    read_expected(edges=[10.0, 20.0, 31.0]),
    {key: value for key, value in read_expected().items() if key != "read_rows"},
])
def test_read_bench_without_the_reads_it_needs_fails(expected):
    with pytest.raises((ValueError, KeyError)):
        read_check.measure(read_run(), expected, VDD)


def run_read_check(tmp_path, monkeypatch, data, expected_text, log=SOLVED_LOG):
    (tmp_path / "build" / "stimulus").mkdir(parents=True)
    (tmp_path / "build" / "stimulus" / "read.json").write_text(expected_text)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    if data is not None:
        write_raw(tmp_path / "read.raw", data)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return read_check.main()


def test_read_check_prints_every_figure(tmp_path, monkeypatch, capsys):
    assert run_read_check(tmp_path, monkeypatch, read_run(), json.dumps(read_expected())) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"t_access_ns": "1.25", "dv_sae_mv": "250", "dv_mean_low_mv": "250", "dv_mean_high_mv": "350", "dv_weak_mv": "120", "wordline_peak_v": "1.1", "wordline_peak_pct": "68.75"}


@pytest.mark.parametrize("case", ["no raw", "garbled json", "no wordline", "no weak column", "no vddp"])
def test_read_check_that_cannot_measure_fails(tmp_path, monkeypatch, capsys, case):
    data = read_run()
    expected_text = json.dumps(read_expected())
    if case == "no raw":
        data = None
    elif case == "garbled json":
        expected_text = expected_text[:-20]
    elif case == "no wordline":
        del data["v(xdut.wl15)"]
    elif case == "no vddp":
        del data["v(xdut.vddp)"]
    else:
        del data["v(xdut.sat0)"]
    assert run_read_check(tmp_path, monkeypatch, data, expected_text) == 1
    output = capsys.readouterr()
    print(output.err)
    assert "read_check:" in output.err
    assert " = " not in output.out


def wake_waves(valid_at, later_word=0xAAAA, before_word=0x5555, first_access=20e-9):
    """SLEEP falls at 10 ns, reads at 20, 30 and 40 ns, Q turns from before_word to 0xAAAA at valid_at.

    The sense amplifiers fire from the read at first_access on. The power block
    copy's SLEEP falls at 2 ns and its inhibit ends at 6.5 ns.
    """
    time = np.linspace(0, 50e-9, 50001)
    data = {"time": time, "v(half)": np.full_like(time, VDD / 2)}
    data["v(sleep)"] = step(time, 10e-9, VDD, 0)
    data["v(xdut.inh)"] = step(time, 15e-9, VDD, 0)
    data["v(probe_sleep)"] = step(time, 2e-9, VDD, 0)
    data["v(probe_inh)"] = step(time, 6.5e-9, VDD, 0)
    edges = [edge for edge in (20e-9, 30e-9, 40e-9) if edge >= first_access - 1e-12]
    data["v(xdut.sae)"] = sum(step(time, edge + 0.8e-9, 0, VDD) - step(time, edge + 5e-9, 0, VDD) for edge in edges)
    for bit in range(BITS):
        level = VDD * (0xAAAA >> bit & 1)
        later = VDD * (later_word >> bit & 1)
        wave = step(time, valid_at, VDD * (before_word >> bit & 1), level)
        data[f"v(q{bit})"] = np.where(time > 40e-9, later, wave)
    return data


EXPECTED = {"parameters_first": {"t_release": 10.0}, "reads_ns": [20.0, 30.0, 40.0]}


@pytest.mark.parametrize("valid_at", [21.2e-9, 31.2e-9])
def test_wake_time_to_first_correct_read(valid_at):
    wake, inhibit = wake_check.wake_time(wake_waves(valid_at, first_access=valid_at - 1.2e-9), EXPECTED, 0xAAAA, VDD)
    assert wake == pytest.approx(valid_at + 0.05e-9 - 10.05e-9, abs=2e-12)
    assert inhibit == pytest.approx(5e-9, abs=2e-12)


def test_wake_wrong_later_read_fails():
    with pytest.raises(wake_check.WakeError):
        wake_check.wake_time(wake_waves(21.2e-9, later_word=0x5555), EXPECTED, 0xAAAA, VDD)


def test_wake_without_correct_read_fails():
    with pytest.raises(wake_check.WakeError):
        wake_check.wake_time(wake_waves(60e-9, later_word=0x5555), EXPECTED, 0xAAAA, VDD)


def test_wake_timed_bit_must_change():
    with pytest.raises(wake_check.WakeError):
        wake_check.wake_time(wake_waves(21.2e-9, before_word=0x5554), EXPECTED, 0xAAAA, VDD)


def test_wake_other_bits_may_hold():
    wake, _ = wake_check.wake_time(wake_waves(21.2e-9, before_word=0x0001), EXPECTED, 0xAAAA, VDD)
    assert wake == pytest.approx(21.25e-9 - 10.05e-9, abs=2e-12)


def test_worst_phase_known_answer():
    # the inhibit ends at 15 ns, 5 ns after the read edge at 10 ns, which fires no SAE
    expected = {"reads_ns": [10.0, 20.0, 30.0, 40.0]}
    after = wake_check.check_worst_phase(wake_waves(21.2e-9), expected, 15e-9)
    assert after == pytest.approx(5e-9, abs=1e-15)


def test_worst_phase_fails_when_the_edge_before_the_end_makes_an_access():
    data = wake_waves(21.2e-9)
    expected = {"reads_ns": [10.0, 20.0, 30.0, 40.0]}
    # the inhibit ends at 20.5 ns, after the read at 20 ns whose SAE fires
    with pytest.raises(wake_check.WakeError, match="not the worst phase"):
        wake_check.check_worst_phase(data, expected, 20.5e-9)


def test_worst_phase_without_an_earlier_read_fails():
    with pytest.raises(wake_check.WakeError, match="no read edge"):
        wake_check.check_worst_phase(wake_waves(21.2e-9), EXPECTED, 15e-9)


def test_wake_first_access_with_a_wrong_word_fails():
    # the read at 20 ns fires the amplifiers but Q still shows 0x5555
    with pytest.raises(wake_check.WakeError, match="first access"):
        wake_check.wake_time(wake_waves(31.2e-9), EXPECTED, 0xAAAA, VDD)


def test_probe_inhibit_known_answer():
    # the copy's inhibit, not the macro's 5 ns
    assert wake_check.probe_inhibit(wake_waves(21.2e-9), 2e-9) == pytest.approx(4.5e-9, abs=2e-12)


@pytest.mark.parametrize("node", ["v(probe_inh)", "v(probe_sleep)"])
def test_probe_inhibit_without_fall_fails(node):
    data = wake_waves(21.2e-9)
    data[node] = np.full_like(data["time"], VDD)
    with pytest.raises(wake_check.WakeError):
        wake_check.probe_inhibit(data, 2e-9)


def test_operating_point_from_gmin_stepping_passes():
    macro_check.dc_start(SOLVED_LOG)


@pytest.mark.parametrize("log", [
    SOLVED_LOG.replace("Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"),
    "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.\n",
    "",
])
def test_operating_point_fallback_or_none_fails(log):
    with pytest.raises(waves.WaveError):
        macro_check.dc_start(log)


def test_wake_check_without_run_log_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "stimulus").mkdir(parents=True)
    (tmp_path / "build" / "stimulus" / "wake.json").write_text(json.dumps({"retained": 0x5555, **EXPECTED}))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as exit_code:
        wake_check.main()
    assert exit_code.value.code == 1
    output = capsys.readouterr().out
    assert "no run log" in output and "t_wake_ns" not in output


@pytest.mark.parametrize("probe, timed", [(40e-9, 40.4e-9), (40.4e-9, 40e-9)])
def test_probe_close_enough(probe, timed):
    wake_check.check_probe(probe, timed)


@pytest.mark.parametrize("probe, timed", [(40e-9, 40.6e-9), (40.6e-9, 40e-9)])
def test_probe_too_far_fails_either_way(probe, timed):
    with pytest.raises(wake_check.WakeError):
        wake_check.check_probe(probe, timed)


@pytest.mark.parametrize("high, low", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_peak_takes_the_highest_node_either_way(high, low):
    time = np.linspace(0, 10e-9, 1001)
    data = {"time": time, high: step(time, 5e-9, 0, 0.4), low: np.full_like(time, 0.2)}
    assert macro_check.peak(data, ["a", "b"]) == pytest.approx(0.4)
    assert macro_check.peak(data, ["a", "b"], after=2e-9) == pytest.approx(0.4)


def test_peak_ignores_what_comes_before_the_window():
    time = np.linspace(0, 10e-9, 1001)
    data = {"time": time, "v(a)": step(time, 2e-9, 0.9, 0.1)}
    assert macro_check.peak(data, ["a"], after=5e-9) == pytest.approx(0.1)


def test_peak_missing_node_or_empty_window_fails():
    time = np.linspace(0, 10e-9, 11)
    data = {"time": time, "v(a)": np.zeros_like(time)}
    with pytest.raises(waves.WaveError):
        macro_check.peak(data, ["a", "b"])
    with pytest.raises(waves.WaveError):
        macro_check.peak(data, ["a"], after=20e-9)


def sleep_data(clocked_na, stopped_na, vvss=0.139):
    """Sleep run with the pin current at one level with the clock stopped and another with it running"""
    time = np.linspace(0, 3000e-9, 30001)
    data = {"time": time, **quiet_q(time, 0)}
    data["i(vsupply)"] = -np.where(time < 2000e-9, stopped_na, clocked_na) * 1e-9
    data["xdut.vvss"] = np.full_like(time, vvss)
    data["xdut.vddp"] = np.zeros_like(time)
    return data


SLEEP_EXPECTED = {"checks": [], "windows": {"settle": [0.0, 2000.0], "measure": [2000.0, 2080.0]}}


@pytest.mark.parametrize("clocked, stopped", [(5.0, 8.0), (8.0, 5.0)])
def test_sleep_current_takes_the_larger_window_either_way(capsys, clocked, stopped):
    macro_check.check_sleep(sleep_data(clocked, stopped), SLEEP_EXPECTED, VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["i_sleep_ua"]) == pytest.approx(0.008, rel=1e-3)
    assert float(printed["i_sleep_clocked_ua"]) == pytest.approx(clocked * 1e-3, rel=1e-3)
    assert float(printed["i_sleep_stopped_ua"]) == pytest.approx(stopped * 1e-3, rel=1e-3)
    assert float(printed["vvss_sleep_mv"]) == pytest.approx(139.0, rel=1e-3)


def test_sleep_current_without_vvss_fails():
    data = sleep_data(5.0, 8.0)
    del data["xdut.vvss"]
    with pytest.raises(waves.WaveError):
        macro_check.check_sleep(data, SLEEP_EXPECTED, VDD)


def parts_data(window_end=2000e-9):
    """Rails-variant run with known block and device currents, in amperes"""
    time = np.linspace(0, window_end, 2001)
    flat = {
        "i(vsupply)": -9e-9, "i(v.xdut.vrail_array)": 6e-9, "i(v.xdut.vrail_power)": 2.5e-9,
        "i(v.xdut.vrail_timing)": 0.25e-9, "i(v.xdut.vrail_decoder)": 0.25e-9,
        "i(v.xdut.xpower.vpart_header)": 1e-9, "i(v.xdut.xpower.vpart_footer)": 0.01e-9,
        "i(v.xdut.xpower.vpart_clamp)": 4.5e-9, "i(v.xdut.xpower.vpart_discharge)": 1.7e-9, "xdut.vvss": 0.139,
    }
    return {"time": time, **{name: np.full_like(time, value) for name, value in flat.items()}}


def test_sleep_parts_known_answer():
    parts = macro_check.sleep_parts(parts_data(), (1000.0, 2000.0))
    assert parts["pin"] == pytest.approx(9e-9)
    assert parts["array"] == pytest.approx(6e-9)
    assert parts["header"] == pytest.approx(1e-9)
    assert parts["always_on"] == pytest.approx(2.5e-9 - 1e-9 + 0.5e-9)
    assert parts["clamp"] == pytest.approx(4.5e-9)
    assert parts["vvss"] == pytest.approx(0.139)


def test_sleep_parts_without_a_source_or_outside_the_run_fails():
    data = parts_data()
    del data["i(v.xdut.xpower.vpart_clamp)"]
    with pytest.raises(waves.WaveError):
        macro_check.sleep_parts(data, (1000.0, 2000.0))
    with pytest.raises(waves.WaveError):
        macro_check.sleep_parts(parts_data(), (1000.0, 3000.0))


@pytest.mark.parametrize("log", [SOLVED_LOG.replace("Dynamic gmin stepping completed", "Note: Transient op started"), None])
def test_read_check_without_a_dc_start_fails(tmp_path, monkeypatch, capsys, log):
    assert run_read_check(tmp_path, monkeypatch, read_run(), json.dumps(read_expected()), log=log) == 1
    assert "dv_sae_mv" not in capsys.readouterr().out


def test_sleep_check_without_a_dc_start_fails(tmp_path, monkeypatch):
    (tmp_path / "build" / "stimulus").mkdir(parents=True)
    (tmp_path / "build" / "stimulus" / "sleep.json").write_text(json.dumps(SLEEP_EXPECTED))
    data = sleep_data(5.0, 8.0)
    write_raw(tmp_path / "sleep.raw", {"time": data["time"], **{name if "(" in name else f"v({name})": wave for name, wave in data.items() if name != "time"}})
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(sys, "argv", ["macro_check.py", "sleep"])
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    macro_check.main()
    (tmp_path / "run.log").write_text(SOLVED_LOG.replace("Dynamic gmin stepping completed", "Note: Transient op started"))
    with pytest.raises(waves.WaveError, match="transient"):
        macro_check.main()
