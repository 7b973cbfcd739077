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


def test_sleep_points_from_a_log():
    saved = model_records.sim_record.read_log(CASES / "model_sleep.log")
    assert model_records.sleep_points([saved]) == {25.0: pytest.approx(0.05012), 55.0: pytest.approx(0.09871)}


def test_failed_sleep_run_gives_no_figure(tmp_path):
    path = tmp_path / "sleep.log"
    path.write_text("$ signoff sim x sleep\nsleep ff_hot temp=25.0: 1 of 1 runs failed: ngspice: Timestep too small\n")
    points = model_records.sleep_points([model_records.sim_record.read_log(path)])
    assert points == {25.0: None}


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
    path.write_text("temp_c 85\ni_sleep_ua 0.05\nsleep_temp_c 25\nsleep_doubling_c 10\n")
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


# sleep current over temperature

def sleep_corner(tmp_path, params=True, bench=True):
    """A model bench folder at 85 C: 8 nA doubling every 15 C, and 2 nA at 55 C"""
    run = tmp_path / "ff_hot"
    run.mkdir()
    if params:
        (run / "params.txt").write_text("temp_c 85\ni_sleep_ua 0.008\nsleep_temp_c 85\nsleep_doubling_c 15\n")
    if bench:
        (run / "command.log").write_text("model: corner ff_hot\ntemp_second_c = 55\ni_sleep_second_ua = 0.002\n")
    return run


def sleep_log(tmp_path, currents):
    lines = ["$ signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=25,55,85"]
    for temperature, current in currents:
        if current is None:
            lines.append(f"sleep ff_hot temp={temperature:.1f}: 1 of 1 runs failed: ngspice: Timestep too small")
        else:
            lines.append(f"sleep ff_hot temp={temperature:.1f}: settle_vvss_mv_per_ms=0.0007, i_sleep_ua={current}")
    path = tmp_path / "sleep.log"
    path.write_text("\n".join(lines) + "\n")
    return [model_records.sim_record.read_log(path)]


@pytest.mark.parametrize("order", [1, -1])
def test_a_failed_sleep_run_does_not_hide_a_finished_one_in_either_order(tmp_path, order):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    failed = sleep_log(tmp_path / "first", [(25.0, None), (85.0, None)])
    finished = sleep_log(tmp_path / "second", [(85.0, 0.0081)])
    points = model_records.sleep_points((failed + finished)[::order])
    assert points == {25.0: None, 85.0: pytest.approx(0.0081)}


def check_results(checks):
    return {row[0]: row[3] for row in checks.rows}


@pytest.mark.parametrize("order", [1, -1])
def test_sleep_record_known_answer_in_either_order(tmp_path, order):
    print("the model gives 0.5, 2 and 8 nA at 25, 55 and 85 C; the sleep bench 0.4, 2.1 and 7.9 nA")
    currents = [(25.0, 0.0004), (55.0, 0.0021), (85.0, 0.0079)][::order]
    checks = model_records.Checks()
    lines = model_records.sleep_record(sleep_log(tmp_path, currents), sleep_corner(tmp_path), checks, tmp_path)
    assert check_results(checks) == {
        "model sleep current rises with temperature": "met",
        "sleep current at 25 C": "failed",
        "sleep current at 55 C": "met",
        "sleep current at 85 C": "met",
        "sleep bench current rises with temperature": "met",
    }
    text = "\n".join(lines)
    assert "0.0005" in text and "25" in text and "- 0.0004" in text
    assert (tmp_path / "model_sleep.png").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_sleep_record_with_a_falling_bench_current_fails_in_either_order(tmp_path, order):
    currents = [(25.0, 0.0005), (55.0, 0.0021), (85.0, 0.0019)][::order]
    checks = model_records.Checks()
    model_records.sleep_record(sleep_log(tmp_path, currents), sleep_corner(tmp_path), checks, tmp_path)
    assert check_results(checks)["sleep bench current rises with temperature"] == "failed"
    assert check_results(checks)["sleep current at 25 C"] == "met"


def test_sleep_record_with_a_failed_sleep_run_fails(tmp_path):
    checks = model_records.Checks()
    model_records.sleep_record(sleep_log(tmp_path, [(25.0, None), (85.0, 0.008)]), sleep_corner(tmp_path), checks, tmp_path)
    assert check_results(checks)["sleep current at 25 C"] == "failed"
    assert not checks.all_met


@pytest.mark.parametrize("params, bench", [(False, True), (True, False)])
def test_sleep_record_without_the_model_figures_fails(tmp_path, params, bench):
    checks = model_records.Checks()
    lines = model_records.sleep_record(sleep_log(tmp_path, [(85.0, 0.008)]), sleep_corner(tmp_path, params, bench), checks, tmp_path)
    assert check_results(checks) == {"sleep current of the model": "failed"}
    assert any("no sleep current" in line for line in lines)


def test_sleep_record_with_a_garbled_model_figure_fails(tmp_path):
    run = sleep_corner(tmp_path)
    (run / "params.txt").write_text("temp_c 85\ni_sleep_ua 8nA\nsleep_temp_c 85\nsleep_doubling_c 15\n")
    checks = model_records.Checks()
    model_records.sleep_record(sleep_log(tmp_path, [(85.0, 0.008)]), run, checks, tmp_path)
    assert check_results(checks) == {"sleep current of the model": "failed"}
