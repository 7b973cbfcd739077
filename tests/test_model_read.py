"""Timed model read path"""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_records  # noqa: E402

# 6 V/ns on the bitline, a swing of 0.8 V down to the latch floor, and SAE at 1.0 ns
READ = {
    "vdd_v": 1.8, "i_cell_ua": 120.0, "c_bitline_ff": 20.0, "latch_floor_v": 1.0,
    "t_wordline_ns": 0.6, "t_replica_ns": 0.8, "t_kill_ns": 0.25, "t_isolate_ns": 0.9, "t_sense_ns": 1.0,
    "amp_delay_ns": 0.12, "amp_tau_ns": 0.01, "amp_dv_ref_mv": 100.0, "t_output_ns": 0.2,
}


def model_read(tmp_path, **changes):
    path = tmp_path / "read.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in {**READ, **changes}.items()))
    figures, _ = model_records.model_figures(path)
    return figures


def expected_mv(window_ns):
    return 800.0 * (1.0 - math.exp(-6.0 * window_ns / 0.8))


@pytest.mark.parametrize("isolate, window", [(0.9, 0.3), (1.2, 0.45)])
def test_window_ends_at_the_earlier_of_isolation_and_the_kill(tmp_path, isolate, window):
    print(f"model read: ISO at {isolate} ns, wordline end at 1.05 ns, window {window} ns")
    figures = model_read(tmp_path, t_isolate_ns=isolate)
    assert figures["differential_mv"] == pytest.approx(expected_mv(window), rel=1e-4)


def test_short_window_swings_at_the_bitline_slope(tmp_path):
    print("model read: a 10 ps window gives about 6 V/ns times 10 ps")
    figures = model_read(tmp_path, t_replica_ns=0.36, t_kill_ns=0.25)
    assert figures["differential_mv"] == pytest.approx(expected_mv(0.01), rel=1e-4)
    assert figures["differential_mv"] == pytest.approx(60.0, rel=0.05)


def test_access_time_known_answer(tmp_path):
    figures = model_read(tmp_path)
    differential = expected_mv(0.3)
    print(f"model read: access at {differential:.1f} mV")
    assert figures["access_ns"] == pytest.approx(1.0 + 0.12 + 0.01 * math.log(100.0 / differential) + 0.2, abs=2e-6)


def test_lower_floor_gives_a_larger_differential(tmp_path):
    high = model_read(tmp_path, latch_floor_v=1.2)["differential_mv"]
    low = model_read(tmp_path, latch_floor_v=0.8)["differential_mv"]
    print(f"model read: {high:.1f} mV with the floor at 1.2 V, {low:.1f} mV at 0.8 V")
    assert high < low < 1000.0


def test_figure_of_the_runt_wordline_fails(tmp_path):
    path = tmp_path / "old.txt"
    path.write_text("t_wordline_off_ns 0.772\n")
    with pytest.raises(model_records.RecordError):
        model_records.model_figures(path)
