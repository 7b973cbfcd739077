"""Figure parsing of the sequencer benches"""
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "tb"))
import run_logic  # noqa: E402


def test_known_failures():
    text = (CASES / "logic_bench_good.log").read_text()
    assert run_logic.figure(text, "failures") == 2


def test_known_unknown_outputs():
    text = (CASES / "logic_reset_good.log").read_text()
    assert run_logic.figure(text, "unknown_outputs") == 8


def test_garbled_line_fails():
    text = (CASES / "logic_bench_garbled.log").read_text()
    with pytest.raises(run_logic.BenchError, match="garbled"):
        run_logic.figure(text, "failures")


def test_missing_line_fails():
    text = (CASES / "logic_bench_missing.log").read_text()
    with pytest.raises(run_logic.BenchError, match="no 'failures"):
        run_logic.figure(text, "failures")


def test_repeated_line_fails():
    text = (CASES / "logic_bench_good.log").read_text() + "failures = 0\n"
    with pytest.raises(run_logic.BenchError, match="2 times"):
        run_logic.figure(text, "failures")


def test_other_figure_is_not_taken():
    text = (CASES / "logic_reset_good.log").read_text()
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(text, "failures")


def test_missing_source_prints_no_figure(tmp_path, monkeypatch, capsys):
    bench = run_logic.Bench("absent_tb", ["tb/absent_tb.sv"], "absent_figure")
    monkeypatch.setattr(run_logic, "BENCHES", [bench])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main() == 1
    output = capsys.readouterr().out
    assert "absent_tb FAILED" in output
    assert "absent_figure =" not in output
