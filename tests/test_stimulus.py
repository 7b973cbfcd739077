"""Stimulus: the solver guide window and the movable SLEEP points"""
import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402


def level_at(points, at):
    """Level of a PWL point list at one instant"""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def test_guide_window_covers_each_sleep_edge_alone():
    sequence = stimulus.Sequence()
    sequence.idle(1, check=False)
    sequence.sleep(1, 100.0)
    sequence.stop_clock(1000.0)
    sequence.sleep(0, 900.0)
    points = sequence._guide()
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    for edge in (100.0, 900.0):
        assert level_at(points, edge) == 1
        assert level_at(points, edge + stimulus.GUIDE_SPAN) == 1
        assert level_at(points, edge - 2 * stimulus.GUIDE_RAMP) == 0
        assert level_at(points, edge + stimulus.GUIDE_SPAN + 2 * stimulus.GUIDE_RAMP) == 0
    assert level_at(points, 500.0) == 0


def test_guide_window_merges_close_edges_and_widens_a_movable_one():
    sequence = stimulus.Sequence()
    sequence.sleep(1, 100.0)
    sequence.sleep(0, 150.0, parameter="t_release")
    points = sequence._guide()
    assert len(points) == 5
    assert level_at(points, 200.0) == 1
    assert level_at(points, 150.0 + stimulus.GUIDE_SPAN + stimulus.PERIOD - 0.1) == 1
    assert level_at(points, 150.0 + stimulus.GUIDE_SPAN + stimulus.PERIOD + 2 * stimulus.GUIDE_RAMP) == 0


def test_movable_edge_index_points_at_its_parameter():
    sequence = stimulus.wake_sequence()
    lines = sequence.sources()
    sleep = next(line for line in lines if line.startswith("vsleep "))
    values = sleep[sleep.index("pwl(") + 4:-1].split()
    index = sequence.parameters_index["t_release"]
    assert values[index] == "{t_release}"
    assert values[index + 2] == f"{{t_release+{stimulus.EDGE}e-9}}"


def test_only_the_powerup_run_starts_from_initial_conditions():
    assert stimulus.powerup_sequence().from_initial_conditions
    assert not stimulus.read_sequence().from_initial_conditions
    assert stimulus.read_sequence().sleep_edges[0][1] == 1
    assert not stimulus.wake_sequence().from_initial_conditions
    assert not stimulus.function_sequence().from_initial_conditions
    assert not stimulus.sleep_sequence().from_initial_conditions


def test_guide_sines_are_a_third_of_a_period_apart():
    lines = stimulus.wake_sequence().sources()
    found = [re.search(r"sin\((\S+) \* time \+ (\S+)\)", line) for line in lines if line.startswith("bguide")]
    assert len(found) == stimulus.GUIDE_PHASES == 3
    frequencies = {float(match[1]) / (2 * math.pi) for match in found}
    assert len(frequencies) == 1 and abs(frequencies.pop() - stimulus.GUIDE_FREQUENCY) < 1e3
    shifts = sorted(float(match[2]) for match in found)
    steps = [later - earlier for earlier, later in zip(shifts, shifts[1:])]
    print(f"  guide phases {shifts}")
    assert shifts[0] == 0 and all(abs(step - 2 * math.pi / 3) < 1e-5 for step in steps)


def test_sleep_function_and_interrupted_runs_start_asleep():
    for sequence in (stimulus.sleep_sequence(), stimulus.function_sequence(), stimulus.interrupted_sequence("write"), stimulus.wake_sequence()):
        assert sequence.sleep_edges[0][1] == 1
        assert sequence.sources()[0].startswith("vsupply")
        sleep = next(line for line in sequence.sources() if line.startswith("vsleep "))
        assert sleep.startswith("vsleep sleep_in 0 pwl(0.0000n {vdd}")


def test_preset_window_spans_each_preset_and_needs_a_start_asleep():
    sequence = stimulus.Sequence(asleep=True)
    sequence.preset(1000.0, 2000.0)
    sequence.preset(5000.0, 5500.0)
    lines = sequence.sources()
    window = next(line for line in lines if line.startswith("vpreset_window "))
    assert window == "vpreset_window preset_window 0 pwl(0.0000n 0 1000.0000n 0 1000.2000n 1 2000.0000n 1 2000.2000n 0 5000.0000n 0 5000.2000n 1 5500.0000n 1 5500.2000n 0)"
    sample = next(line for line in lines if line.startswith("vsample_window "))
    assert sample == "vsample_window sample_window 0 pwl(0.0000n 1 1.0000n 1 1.2000n 0)"
    hold = next(line for line in lines if line.startswith("bhold_preset_vvss "))
    assert hold.startswith("bhold_preset_vvss xdut.vvss 0 i = v(preset_window) * (v(xdut.vvss) - v(preset_vvss))")
    sample = next(line for line in lines if line.startswith("bsample_preset_xcolumn15_blb "))
    assert "(v(preset_xcolumn15_blb) - v(xdut.xcolumn15.blb))" in sample
    assert sum(line.startswith("bhold_") for line in lines) == 1 + 2 * 16 + 2 * 16
    with pytest.raises(ValueError):
        stimulus.Sequence().preset(1000.0, 2000.0)


def test_function_sleeps_are_preset_after_each_entry():
    sequence = stimulus.function_sequence()
    entries = [at for at, level, _ in sequence.sleep_edges[1:] if level == 1]
    assert len(entries) == 2
    assert [start for start, _ in sequence.presets] == [entry + stimulus.PRESET_AFTER for entry in entries]
    for (start, end), entry in zip(sequence.presets, entries):
        release = next(at for at, level, _ in sequence.sleep_edges if level == 0 and at > entry)
        assert end + stimulus.SLEEP_FREE <= release + 1e-6


def test_wake_release_is_the_first_and_follows_a_settled_sleep():
    sequence = stimulus.wake_sequence()
    assert [level for _, level, _ in sequence.sleep_edges] == [1, 0]
    release = sequence.parameters["t_release"]
    start, end = sequence.windows["sleep"]
    tail = (end - start) * 0.1
    print(f"  sleep window {start} to {end} ns, tail {tail} ns, release at {release} ns")
    assert start == 0.0 and end < sequence.marks["edge_release"] < release
    assert tail >= 100.0
    assert not sequence.presets


def test_probe_copy_is_released_before_the_pause_and_long_before_the_macro():
    sequence = stimulus.wake_sequence()
    lines = sequence.sources()
    probe = next(line for line in lines if line.startswith("vprobe_sleep "))
    assert probe == "vprobe_sleep probe_sleep_in 0 pwl(0.0000n {vdd} 20.0000n {vdd} 20.2000n 0)"
    assert sequence.marks["probe_release"] == stimulus.PROBE_RELEASE
    assert sequence.marks["probe_end"] == stimulus.PROBE_RELEASE + stimulus.WAKE_QUIET
    assert sequence.marks["probe_end"] < sequence.windows["sleep"][1] * (1 - 0.1)


def test_guide_window_covers_the_probe_release():
    sequence = stimulus.wake_sequence()
    points = sequence._guide()
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    assert level_at(points, stimulus.PROBE_RELEASE + stimulus.GUIDE_SPAN) == 1
    assert level_at(points, stimulus.PROBE_RELEASE + stimulus.GUIDE_SPAN + 2 * stimulus.GUIDE_RAMP) == 0
    assert level_at(points, sequence.parameters["t_release"] + stimulus.GUIDE_SPAN) == 1


def test_only_the_wake_run_has_a_probe_source():
    assert not any(line.startswith("vprobe_sleep") for line in stimulus.function_sequence().sources())
    assert not any(line.startswith("vprobe_sleep") for line in stimulus.sleep_sequence().sources())
