"""Timed model record tests"""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_records  # noqa: E402


def trace():
    return (CASES / "model_wake_trace.txt").read_text()


def test_wake_sweep_known_answer():
    print("measuring the three releases of the model trace")
    results = model_records.wake_sweep(trace())
    assert results == [(0.0, 31.162), (0.5, 30.662), (1.0, 30.162)]


def test_worst_phase_in_either_order():
    results = [(0.3, 31.2), (0.5, 41.0), (1.3, 40.2)]
    assert model_records.worst_phase(results) == (0.5, 41.0)
    assert model_records.worst_phase(list(reversed(results))) == (0.5, 41.0)
    with pytest.raises(model_records.RecordError):
        model_records.worst_phase([])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("end 660.0000", ""), "end"),
    (lambda text: text.replace("word a5c3", "word a5c3 oops x"), "not read"),
    (lambda text: text.replace("q 176.1620 a5c3", "q 176.1620 a5c2"), "no correct Q"),
    (lambda text: text.replace("q 386.1620 a5c3", "q 386.1620 a5c3\nq 390.0000 xxxx"), "after a correct read"),
    (lambda text: text.replace("sleep 145.0000 0", "sleep 145.0000 0 garbled"), "not read"),
])
def test_garbled_trace_fails(change, message):
    with pytest.raises(model_records.RecordError, match=message):
        model_records.wake_sweep(change(trace()))


def test_transistor_table_and_worst_window():
    print("reading the transistor wake table")
    table = model_records.transistor_wake((CASES / "wake_phase_table.rst").read_text())
    assert len(table) == 10
    assert table[1.3] == (28.83, 40.09)
    assert table[0.3] == (28.72, 31.09)
    assert model_records.worst_window(table) == (0.3, 1.3)
    assert model_records.in_window(0.5, (0.3, 1.3))
    assert not model_records.in_window(0.3, (0.3, 1.3))
    assert not model_records.in_window(1.4, (0.3, 1.3))


def test_worst_window_at_the_first_release_wraps():
    table = {0.3: (28.0, 41.0), 1.3: (28.0, 40.0), 9.3: (28.0, 32.0)}
    window = model_records.worst_window(table)
    assert window == pytest.approx((-0.7, 0.3))
    assert model_records.in_window(9.8, window)
    assert not model_records.in_window(9.2, window)


def test_garbled_or_missing_transistor_table_fails():
    with pytest.raises(model_records.RecordError, match="not a number"):
        model_records.transistor_wake((CASES / "wake_phase_garbled.rst").read_text())
    with pytest.raises(model_records.RecordError, match="no table"):
        model_records.transistor_wake("Wake release phase\n==================\n")


def test_taking_edge_and_error():
    assert model_records.taking_edge(1.3, 40.09) == 40.0
    assert model_records.taking_edge(0.3, 31.09) == 30.0
    assert model_records.taking_edge(0.3, None) is None
    assert model_records.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_records.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_records.error_pct(None, 1.0) is None
    with pytest.raises(model_records.RecordError):
        model_records.error_pct(1.0, 0.0)


def test_fit_known_answer_in_either_order():
    print("fitting three doublings over 30 C")
    expected = (25.0, 0.05, 10.0)
    assert model_records.fit_doubling([(25.0, 0.05), (55.0, 0.4)]) == pytest.approx(expected)
    assert model_records.fit_doubling([(55.0, 0.4), (25.0, 0.05)]) == pytest.approx(expected)
    reference, current, doubling = model_records.fit_doubling([(25.0, 0.05), (55.0, 0.1)])
    assert doubling == pytest.approx(30.0)
    assert current * 2 ** ((85.0 - reference) / doubling) == pytest.approx(0.2)


def test_falling_current_fits_a_negative_interval_in_either_order():
    expected = (25.0, 0.4, -10.0)
    assert model_records.fit_doubling([(25.0, 0.4), (55.0, 0.05)]) == pytest.approx(expected)
    assert model_records.fit_doubling([(55.0, 0.05), (25.0, 0.4)]) == pytest.approx(expected)


@pytest.mark.parametrize("points, message", [
    ([(25.0, 0.1), (55.0, 0.1)], "no interval"),
    ([(25.0, 0.05), (25.0, 0.1)], "two temperatures"),
    ([(25.0, None), (55.0, 0.1)], "no positive"),
    ([(25.0, 0.05)], "two temperatures"),
])
def test_bad_fit_fails(points, message):
    with pytest.raises(model_records.RecordError, match=message):
        model_records.fit_doubling(points)


def test_sleep_points_from_a_log():
    saved = model_records.sim_record.read_log(CASES / "model_sleep.log")
    assert model_records.sleep_points([saved]) == {25.0: pytest.approx(0.05012), 55.0: pytest.approx(0.09871)}


def test_failed_sleep_run_gives_no_figure(tmp_path):
    path = tmp_path / "sleep.log"
    path.write_text("$ signoff sim x sleep\nsleep ff_hot temp=25.0: 1 of 1 runs failed: ngspice: Timestep too small\n")
    points = model_records.sleep_points([model_records.sim_record.read_log(path)])
    assert points == {25.0: None}
    with pytest.raises(model_records.RecordError, match="no positive"):
        model_records.fit_doubling(list(points.items()) + [(55.0, 0.1)])


def test_params_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vdd_v 1.8\nt_inhibit_ns 21.97\n")
    assert model_records.read_params(path) == {"vdd_v": 1.8, "t_inhibit_ns": 21.97}
    path.write_text("vdd_v 1.8\nt_inhibit_ns\n")
    with pytest.raises(model_records.RecordError, match="not read"):
        model_records.read_params(path)
    path.write_text("vdd_v nan\n")
    with pytest.raises(model_records.RecordError, match="finite"):
        model_records.read_params(path)


def test_model_functions_on_a_fit(tmp_path):
    print("running the figures testbench in Icarus")
    path = tmp_path / "fit.txt"
    path.write_text("temp_c 25\ni_sleep_ua 0.05\nsleep_doubling_c 10\n")
    figures, sleep = model_records.model_figures(path)
    assert sleep[85.0] == pytest.approx(0.05 * 64, rel=1e-4)
    assert sleep[-15.0] == pytest.approx(0.05 / 16, rel=1e-4)
    assert math.isfinite(figures["access_ns"])


def test_checks_fail_when_empty_or_any_failed():
    checks = model_records.Checks()
    assert not checks.all_met
    checks.add("one", "1", "at most 2", True)
    assert checks.all_met
    checks.failed("two", "no figure")
    assert not checks.all_met
    assert checks.rows[-1] == ["two", "none", "no figure", "failed"]
