"""Function, sleep, supply, read and wake measures on synthetic waveforms"""
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import macro_check  # noqa: E402
import read_check  # noqa: E402
import wake_check  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
BITS = 16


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
    assert read_check.sense_differential(data, clock, VDD) == pytest.approx(0.1, abs=1e-6)


def test_sense_differential_without_sae_fails():
    data = read_waves([11e-9] * BITS, 30e-9, [0.2] * BITS)
    clock = read_check.clock_edge(data, 10.0, VDD)
    with pytest.raises(waves.WaveError):
        read_check.sense_differential(data, clock, VDD)


def wake_waves(valid_at, later_word=0xAAAA, before_word=0x5555):
    """SLEEP falls at 10 ns, reads at 20, 30 and 40 ns, Q turns from before_word to 0xAAAA at valid_at"""
    time = np.linspace(0, 50e-9, 50001)
    data = {"time": time, "v(half)": np.full_like(time, VDD / 2)}
    data["v(sleep)"] = step(time, 10e-9, VDD, 0)
    data["v(xdut.inh)"] = step(time, 15e-9, VDD, 0)
    data["v(xdut.sae)"] = sum(step(time, edge + 0.8e-9, 0, VDD) - step(time, edge + 5e-9, 0, VDD) for edge in (20e-9, 30e-9, 40e-9))
    for bit in range(BITS):
        level = VDD * (0xAAAA >> bit & 1)
        later = VDD * (later_word >> bit & 1)
        wave = step(time, valid_at, VDD * (before_word >> bit & 1), level)
        data[f"v(q{bit})"] = np.where(time > 40e-9, later, wave)
    return data


EXPECTED = {"parameters_first": {"t_release": 10.0}, "reads_ns": [20.0, 30.0, 40.0]}


@pytest.mark.parametrize("valid_at", [21.2e-9, 31.2e-9])
def test_wake_time_to_first_correct_read(valid_at):
    wake, inhibit = wake_check.wake_time(wake_waves(valid_at), EXPECTED, 0xAAAA, VDD)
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


def test_probe_inhibit_known_answer():
    assert wake_check.probe_inhibit(wake_waves(21.2e-9), 10e-9) == pytest.approx(5e-9, abs=2e-12)


def test_probe_inhibit_without_fall_fails():
    data = wake_waves(21.2e-9)
    data["v(xdut.inh)"] = np.full_like(data["time"], VDD)
    with pytest.raises(wake_check.WakeError):
        wake_check.probe_inhibit(data, 10e-9)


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
