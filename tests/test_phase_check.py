"""Phase sweep tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phase_check  # noqa: E402


def test_labels():
    assert phase_check.label(0.2) == "0p2"
    assert phase_check.label(6.0) == "6"


def test_write_outcomes():
    old = 0x5AA5
    assert phase_check.classify(old ^ 0xFFFF, old, old ^ 0xFFFF) == ("completed", 0)
    assert phase_check.classify(old, old, old ^ 0xFFFF) == ("unchanged", 0)
    assert phase_check.classify(old ^ 0x0003, old, old ^ 0xFFFF) == ("corrupted", 2)
    assert phase_check.classify(old ^ 0xFFFC, old, old ^ 0xFFFF) == ("corrupted", 2)
    assert phase_check.classify(None, old, old ^ 0xFFFF) == ("between the rails", 16)


def test_worst_wake_in_either_order():
    results = {0.3: (45e-9, 40e-9), 4.3: (52e-9, 40e-9), 9.3: (44e-9, 41e-9)}
    assert phase_check.worst_wake(results)[0] == 4.3
    assert phase_check.worst_wake(dict(reversed(results.items())))[0] == 4.3
    with pytest.raises(phase_check.PhaseError):
        phase_check.worst_wake({})


def test_phase_files_by_phase_and_count(tmp_path):
    for phase in ("0.2", "6", "0.9"):
        (tmp_path / f"sleep_read_{phase}.raw").write_bytes(b"")
    (tmp_path / "other.raw").write_bytes(b"")
    pattern = phase_check.SWEEPS["read"][1]
    files = phase_check.phase_files(tmp_path, pattern, 3)
    assert list(files) == [0.2, 0.9, 6.0]
    with pytest.raises(phase_check.PhaseError, match="expected 4"):
        phase_check.phase_files(tmp_path, pattern, 4)


def test_missing_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.chdir(ROOT)
    assert phase_check.main(["wake"]) == 1
    assert phase_check.main(["sideways"]) == 2
