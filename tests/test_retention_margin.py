"""Retention margin record from saved logs"""
import pathlib
import shutil
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "benches"))
import retention_margin  # noqa: E402
import sim_record  # noqa: E402


@pytest.fixture(autouse=True)
def elsewhere(tmp_path, monkeypatch):
    """Run each test away from the project, whose build folder may hold real run folders of the same names"""
    monkeypatch.chdir(tmp_path)


@pytest.fixture
def saved(tmp_path, monkeypatch):
    """Saved logs of a sleep run at tt and ff_hot and a hold margin run at tt, in a project of their own"""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(retention_margin, "LOGS", tmp_path / "build" / "records")
    retention_margin.LOGS.mkdir(parents=True)
    for name in ("retention_sleep_tt.log", "retention_sleep_ff_hot.log", "retention_hold_tt.log"):
        shutil.copy(CASES / name, retention_margin.LOGS / name)
    return retention_margin.LOGS


def test_settled_vvss_known_answer():
    assert retention_margin.settled_vvss(CASES / "retention_sleep_tt.log", "tt") == pytest.approx(0.1609)


@pytest.mark.parametrize("change", [
    ("vvss_sleep_mv=160.9, ", ""),
    ("vvss_sleep_mv=160.9", "vvss_sleep_mv=16o.9"),
    ("vvss_sleep_mv=160.9", "vvss_sleep_mv=1609"),
    ("sleep tt: ", "sleep ff_hot: "),
])
def test_sleep_log_without_a_good_vvss_fails(tmp_path, change):
    text = (CASES / "retention_sleep_tt.log").read_text()
    assert change[0] in text
    path = tmp_path / "sleep.log"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(sim_record.RecordError):
        retention_margin.settled_vvss(path, "tt")


def test_failed_sleep_run_fails():
    with pytest.raises(sim_record.RecordError, match="exit code -15"):
        retention_margin.settled_vvss(CASES / "retention_sleep_ff_hot.log", "ff_hot")


def test_hold_command_carries_the_settled_vvss_in_volts():
    command = retention_margin.HOLD.format(corner="tt", vvss_v=0.1609)
    assert "hold_margin --corner tt --at vvss_sleep=0.16090 " in command
    assert retention_margin.folder_of(command) == pathlib.Path("build/signoff/retention.hold_tt")


def test_measure_from_saved_logs_keeps_the_failure(saved):
    results, paths = retention_margin.measure(["tt", "ff_hot"], 2, simulate=False)
    print(results)
    assert results["tt"]["hold_margin_mv"] == pytest.approx(601.5)
    assert results["tt"]["vvss_sleep_v"] == pytest.approx(0.1609)
    assert results["ff_hot"].startswith("sleep run: ") and "exit code -15" in results["ff_hot"]
    assert [path.name for path in paths] == ["retention_sleep_tt.log", "retention_hold_tt.log", "retention_sleep_ff_hot.log"]


def test_record_names_the_runs_and_the_failure(saved, tmp_path):
    out = tmp_path / "retention_margin.rst"
    assert retention_margin.main(["--corners", "tt,ff_hot", "--no-runs", "--commit", "0123abc", "--out", str(out)]) == 1
    text = out.read_text()
    print(text)
    assert "     - 1.639" in text  # cell supply at tt, 1.8 V less 160.9 mV
    assert "     - 601.5\n     - 655.2\n     - 650.1" in text
    assert "The least hold margin of the 3-sigma cell is 601.5 mV, at tt." in text
    assert "No margin was measured at ff_hot" in text
    assert "Made at commit 0123abc by ``make retention-margin``" in text
    assert "* ``signoff sim corners/records.toml hold_margin --corner tt --at vvss_sleep=0.16090 --out build/signoff/retention.hold_tt``" in text


@pytest.mark.parametrize("margins, corner", [((601.5, 580.0), "ff_hot"), ((580.0, 601.5), "tt")])
def test_record_names_the_least_margin_in_either_order(margins, corner):
    results = {}
    for name, margin in zip(("tt", "ff_hot"), margins):
        results[name] = {"hold_vdd_v": 1.8, "hold_vvss_v": 0.16, "vvss_sleep_v": 0.16, "hold_margin_low_mv": margin,
                         "hold_margin_high_mv": 650.0, "hold_margin_nominal_mv": 640.0, "hold_margin_mv": margin}
    text = retention_margin.record(results, [], "0123abc")
    assert f"is 580 mV, at {corner}." in text


def test_record_flags_a_corner_where_q_high_is_weaker():
    results = {"tt": {"hold_vdd_v": 1.8, "hold_vvss_v": 0.16, "vvss_sleep_v": 0.16, "hold_margin_low_mv": 650.0,
                      "hold_margin_high_mv": 600.0, "hold_margin_nominal_mv": 640.0, "hold_margin_mv": 600.0}}
    assert "q low is not the weaker state at tt." in retention_margin.record(results, [], "0123abc")
