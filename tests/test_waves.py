"""Raw reader and waveform measures"""
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import waves  # noqa: E402
from rawfile import write_raw  # noqa: E402

GARBLED = {
    "raw_garbled.raw": "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\nNo. Points: 3\n"
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n",
    "raw_short.raw": "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n 1\t1.0e-9\n\t2.0\n",
}


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_known_values(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "v(a)": 2 * time * 1e9, "i(vs)": -time}, binary=binary)
    data = waves.read_raw(path)
    assert np.allclose(data["time"], time)
    assert np.allclose(waves.signal(data, "a"), 2 * time * 1e9)
    assert np.allclose(data["i(vs)"], -time)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_read_raw_garbled(tmp_path, name):
    path = tmp_path / name
    path.write_text(GARBLED[name])
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)


def test_read_raw_truncated_binary(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": np.arange(10.0), "v(a)": np.arange(10.0)})
    path.write_bytes(path.read_bytes()[:-24])
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)


def test_crossing_direction_and_time():
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 1.8, 1.8, 0])
    assert waves.crossing(time, wave, 0.9, True) == pytest.approx(0.5e-9, abs=1e-12)
    assert waves.crossing(time, wave, 0.9, False) == pytest.approx(2.5e-9, abs=1e-12)
    assert waves.crossing(time, wave, 0.9, True, after=1e-9) is None


def test_value_outside_run_fails():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(waves.WaveError):
        waves.value_at(time, time, 2e-9)


def test_missing_vector_fails():
    with pytest.raises(waves.WaveError):
        waves.signal({"time": np.zeros(2)}, "q0")
