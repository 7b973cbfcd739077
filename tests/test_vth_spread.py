"""Threshold spread tests"""
import math
import pathlib
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import three_sigma  # noqa: E402
import vth_spread  # noqa: E402

NAMES = ["access_t", "access_b", "down_t", "down_b", "up_t", "up_b"]
BASE = {"access_t": 660.0, "access_b": 662.0, "down_t": 680.0, "down_b": 679.0, "up_t": 845.0, "up_b": 846.0}


def write_runs(folder, offsets, corner="tt", skip=None, text=None):
    """Sample folders whose logs print BASE plus one offset for every device, in mV"""
    for seed, offset in enumerate(offsets, start=1):
        run = folder / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        lines = [f"vth_{name}_mv = {BASE[name] + offset * (2 if name.startswith('down') else 1):.10e}"
                 for name in NAMES if name != skip]
        (run / "run.log").write_text(text or "\n".join(["Circuit: * vth_mismatch at tt", *lines, ""]))
    return folder


@pytest.fixture
def devices():
    return three_sigma.parse_cell()[1]


# sample reading

def test_known_spread(tmp_path, devices):
    print("four samples at +-10 mV, pull-down at +-20 mV")
    thresholds, corner = vth_spread.read_runs(write_runs(tmp_path, [10, -10, 10, -10]), NAMES, 4)
    assert corner == "tt"
    assert thresholds["access_t"] == pytest.approx([0.670, 0.650, 0.670, 0.650])
    derived = dict.fromkeys(NAMES, 0.010) | {"down_t": 0.020, "down_b": 0.020}
    rows = {row["role"]: row for row in vth_spread.compare(devices, thresholds, derived)}
    # Each instance about its own mean: 8 squares of 10 mV over 8 - 2 degrees of freedom.
    expected = math.sqrt(8 * 0.010 ** 2 / 6)
    assert rows["access"]["measured"] == pytest.approx(expected, rel=1e-9)
    assert rows["pull-down"]["measured"] == pytest.approx(2 * expected, rel=1e-9)
    assert rows["pull-up"]["draws"] == 8
    assert rows["access"]["difference"] == pytest.approx(expected / 0.010 - 1.0)
    assert rows["access"]["difference"] > 0


def test_offset_between_instances_does_not_widen_the_spread(tmp_path, devices):
    thresholds, _ = vth_spread.read_runs(write_runs(tmp_path, [5, -5, 5, -5]), NAMES, 4)
    single = statistics.stdev(thresholds["access_t"])
    rows = {row["role"]: row for row in vth_spread.compare(devices, thresholds, dict.fromkeys(NAMES, 0.005))}
    assert rows["access"]["measured"] < 1.1 * single


def test_smaller_measured_sigma_gives_a_negative_difference(tmp_path, devices):
    thresholds, _ = vth_spread.read_runs(write_runs(tmp_path, [1, -1, 1, -1]), NAMES, 4)
    rows = vth_spread.compare(devices, thresholds, dict.fromkeys(NAMES, 0.010))
    assert all(row["difference"] < -0.7 for row in rows)


def test_worst_in_either_order():
    small = {"role": "access", "difference": 0.03}
    large = {"role": "pull-up", "difference": -0.12}
    assert vth_spread.worst([small, large]) is large
    assert vth_spread.worst([large, small]) is large


# bad input

def test_missing_device_fails(tmp_path):
    with pytest.raises(vth_spread.SpreadError, match="up_b"):
        vth_spread.read_runs(write_runs(tmp_path, [1, -1], skip="up_b"), NAMES, 2)


@pytest.mark.parametrize("value", ["5.8x2", "nan", "inf"])
def test_garbled_value_fails(tmp_path, value):
    text = "\n".join(f"vth_{name}_mv = {value}" for name in NAMES)
    with pytest.raises(vth_spread.SpreadError):
        vth_spread.read_runs(write_runs(tmp_path, [1, -1], text=text), NAMES, 2)


def test_value_printed_twice_fails(tmp_path):
    text = "\n".join(f"vth_{name}_mv = 600" for name in NAMES + ["access_t"])
    with pytest.raises(vth_spread.SpreadError, match="twice"):
        vth_spread.read_runs(write_runs(tmp_path, [1, -1], text=text), NAMES, 2)


def test_wrong_sample_count_or_folder_fails(tmp_path):
    write_runs(tmp_path, [1, -1, 1])
    with pytest.raises(vth_spread.SpreadError, match="expected 4"):
        vth_spread.read_runs(tmp_path, NAMES, 4)
    with pytest.raises(vth_spread.SpreadError, match="0 sample runs"):
        vth_spread.read_runs(tmp_path / "absent", NAMES, 3)


def test_failed_run_is_written_and_exits_non_zero(tmp_path):
    out = tmp_path / "record.rst"
    code = vth_spread.main([str(tmp_path / "absent"), "--samples", "2", "--command", "make", "--commit", "abc", "--out", str(out)])
    assert code == 1
    assert "could not be read" in out.read_text()
