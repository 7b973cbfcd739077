"""Flip rerun check on synthetic waveforms"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flip_check  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
TIME = np.linspace(0.0, 5e-6, 50001)


def level(changes, start_high):
    """Rail-to-rail wave that toggles at each instant in changes"""
    high = np.full(TIME.shape, start_high)
    for at in changes:
        high ^= TIME >= at
    return np.where(high, VDD, 0.0)


def run(cells):
    data = {"time": TIME, "v(half)": np.full(TIME.shape, VDD / 2)}
    data["v(sleep)"] = np.where((TIME >= 1e-6) & (TIME < 3e-6), VDD, 0.0)
    for name, (changes, start_high) in cells.items():
        data[f"v({name})"] = level(changes, start_high)
    return data


def test_no_cell_changes():
    data = run({"a": ([], True), "b": ([], False)})
    assert flip_check.flipped(data, ["a", "b"]) == 0


def test_worst_sample_counts_whichever_comes_first():
    # two cells flip and recover early in the sleep, one flips late and stays
    early = run({"a": ([1.1e-6, 1.5e-6], True), "c": ([1.1e-6, 1.5e-6], False), "b": ([2.5e-6], True)})
    assert flip_check.flipped(early, ["a", "b", "c"]) == 2
    # one flips early and recovers, two flip late and stay
    late = run({"a": ([1.1e-6, 1.5e-6], True), "b": ([2.5e-6], True), "c": ([2.6e-6], False)})
    assert flip_check.flipped(late, ["a", "b", "c"]) == 2


def test_a_change_before_the_first_sleep_is_not_counted():
    data = run({"a": ([0.5e-6], True)})
    assert flip_check.flipped(data, ["a"]) == 0


def test_missing_node_fails():
    data = run({"a": ([], True)})
    with pytest.raises(waves.WaveError):
        flip_check.flipped(data, ["a", "missing"])


def test_sleep_that_never_rises_fails():
    data = run({"a": ([], True)})
    data["v(sleep)"] = np.zeros(TIME.shape)
    with pytest.raises(waves.WaveError):
        flip_check.flipped(data, ["a"])


def test_run_that_starts_asleep_takes_its_reference_at_the_start():
    data = run({"a": ([0.5e-6], True), "b": ([], False)})
    data["v(sleep)"] = np.where(TIME < 3e-6, VDD, 0.0)
    # a changes in the first sleep and stays changed
    assert flip_check.flipped(data, ["a", "b"]) == 1
    start, samples = flip_check.sample_times(data)
    assert start == 0.0
    labels = [label for label, _ in samples]
    assert len(labels) == 2 and labels[0].startswith("1 ns before the release at 2999.9") and labels[1] == "at the end of the run"
