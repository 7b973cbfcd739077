"""Sim record tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sim_record  # noqa: E402


def test_summary_known_answer():
    figures, failure = sim_record.parse_summary("t_access_ns=1.4812..1.6034(sigma 0.031), dv_sae_mv=329, x=none")
    assert failure == ""
    assert figures["t_access_ns"] == (1.4812, 1.6034, 0.031)
    assert figures["dv_sae_mv"] == (329.0, 329.0, None)
    assert figures["x"] == (None, None, None)


def test_summary_with_negative_range():
    figures, _ = sim_record.parse_summary("offset_mv=-12.1..14.3(sigma 6.08)")
    assert figures["offset_mv"] == (-12.1, 14.3, 6.08)


def test_failed_runs_are_kept_as_failures():
    text = "2 of 5 runs failed: ngspice: Timestep too small; see build/x/run.log"
    figures, failure = sim_record.parse_summary(text)
    assert figures is None and failure == text


def test_read_mismatch_picks_least_differential_and_longest_access(tmp_path):
    print("reading the read and offset cases")
    logs = [sim_record.read_log(CASES / "read_mismatch.log"), sim_record.read_log(CASES / "offset_mismatch.log")]
    text = "\n".join(sim_record.read_mismatch(logs, "abc1234"))
    assert "     - 301.5\n     - none to none\n     - none\n     - 1.603\n     - 6.08\n     - 49.6" in text
    assert "read --corner sf_cold --samples 20" in text


def test_read_mismatch_gives_column_means_and_the_weak_bound():
    logs = [sim_record.read_log(CASES / "read_mismatch_weak.log"), sim_record.read_log(CASES / "offset_mismatch.log")]
    text = "\n".join(sim_record.read_mismatch(logs, "abc1234"))
    print(text)
    assert "     - 480.5\n     - 498.2 to 527.9\n     - 471.2\n     - 1.74" in text
    assert "The weak cell's 471.2 mV bounds the least sample's 480.5 mV." in text


def test_read_mismatch_says_when_the_weak_cell_does_not_bound():
    log = sim_record.read_log(CASES / "read_mismatch_weak.log")
    log["runs"][0]["figures"]["dv_weak_mv"] = (490.0, 490.0, None)
    text = "\n".join(sim_record.read_mismatch([log, sim_record.read_log(CASES / "offset_mismatch.log")], "abc1234"))
    assert "The weak cell's 490 mV does not bound the least sample's 480.5 mV." in text


def test_read_mismatch_without_a_weak_figure_says_so():
    logs = [sim_record.read_log(CASES / "read_mismatch.log"), sim_record.read_log(CASES / "offset_mismatch.log")]
    text = "\n".join(sim_record.read_mismatch(logs, "abc1234"))
    assert "no weak-cell figure" in text


def test_worst_wake_in_either_order():
    logs = sim_record.read_log(CASES / "crossings_wake.log")
    runs = logs["runs"]
    assert sim_record.worst_wake(runs)["corner"] == "sf_hot"
    assert sim_record.worst_wake(list(reversed(runs)))["corner"] == "sf_hot"
    text = "\n".join(sim_record.crossings([logs], "abc1234"))
    assert "61.7 ns at sf_hot" in text
    assert "   * - ss_hot\n     - 40.2\n     - 40.1\n     - 55.3" in text


def test_missing_command_line_or_file_fails(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("wake ss_hot: t_wake_ns=50\n")
    with pytest.raises(sim_record.RecordError, match="command"):
        sim_record.read_log(path)
    with pytest.raises(sim_record.RecordError):
        sim_record.read_log(tmp_path / "absent.log")


def test_unfinished_or_failed_run_is_written_and_exits_non_zero(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("$ signoff sim x wake --corner tt\nwake tt: ngspice: Timestep too small; see run.log\nTraceback\n")
    out = tmp_path / "record.rst"
    assert sim_record.main(["crossings", str(log), "--commit", "abc", "--out", str(out)]) == 1
    text = out.read_text()
    assert "Timestep too small" in text
    assert "did not finish" in text


def test_log_without_runs_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("$ signoff sim x wake --corner tt\nError: no such corner\n")
    assert sim_record.main(["crossings", str(log), "--commit", "abc", "--out", str(tmp_path / "r.rst")]) == 1
    assert not (tmp_path / "r.rst").exists()


def test_post_logs_complete_a_shortened_summary(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("$ signoff sim x wake_sweep --corner fs_hot\nwake_sweep fs_hot phase_count=2: t_wake_ns=50 and 3 more\nNot a sign-off.\n")
    post = tmp_path / "out" / "spec" / "wake_sweep" / "fs_hot_phase_count_2.0"
    post.mkdir(parents=True)
    (post / "post.log").write_text("release_0_ns = 0.3\nt_wake_0_ns = 48\nt_inhibit_0_ns = 40\nrelease_1_ns = 1.3\n"
                                   "t_wake_1_ns = 50\nt_inhibit_1_ns = 41\nt_wake_ns = 50\nworst_release_ns = 1.3\n")
    parsed = sim_record.read_log(log)
    assert "more_figures" in parsed["runs"][0]["figures"]
    sim_record.add_posts(parsed, tmp_path / "out", "wake_sweep")
    text = "\n".join(sim_record.wake_phase([parsed], "abc"))
    assert "   * - 1.3\n     - 41\n     - 50" in text
    assert "follows a release 1.3 ns after the rising edge" in text


def test_sweep_parts_merge_into_one_table_with_the_overall_worst(tmp_path):
    parts = []
    for index, (posts, figure) in enumerate([
        ("release_0_ns = 0.3\nt_wake_0_ns = 48\nt_inhibit_0_ns = 40\nt_wake_ns = 48\nworst_release_ns = 0.3\n", "48"),
        ("release_1_ns = 1.3\nt_wake_1_ns = 51\nt_inhibit_1_ns = 41\nt_wake_ns = 51\nworst_release_ns = 1.3\n", "51"),
    ]):
        folder = tmp_path / f"out{index}"
        log = tmp_path / f"sim{index}.log"
        log.write_text(f"$ signoff sim x wake_sweep --corner fs_hot --out {folder}\n"
                       f"wake_sweep fs_hot phase_count=1 phase_first={index}: t_wake_ns={figure} and 3 more\nNot a sign-off.\n")
        post = folder / "spec" / "wake_sweep" / f"fs_hot_part{index}"
        post.mkdir(parents=True)
        (post / "post.log").write_text(posts)
        parts.append((log, folder))
    out = tmp_path / "record.rst"
    arguments = ["wake-phase", *(str(log) for log, _ in parts)]
    for _, folder in parts:
        arguments += ["--posts", str(folder), "wake_sweep"]
    assert sim_record.main([*arguments, "--commit", "abc", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.count(".. list-table::") == 2
    assert "   * - 0.3\n     - 40\n     - 48\n   * - 1.3\n     - 41\n     - 51" in text
    assert "longest wake, 51 ns, follows a release 1.3 ns" in text
    # the parts in the other order give the same worst
    arguments = ["wake-phase", str(parts[1][0]), str(parts[0][0]), "--posts", str(parts[1][1]), "wake_sweep",
                 "--posts", str(parts[0][1]), "wake_sweep"]
    assert sim_record.main([*arguments, "--commit", "abc", "--out", str(out)]) == 0
    assert "longest wake, 51 ns, follows a release 1.3 ns" in out.read_text()


def test_inhibit_phase_wraps_the_period():
    assert sim_record.inhibit_phase(0.3, 40.1) == pytest.approx(0.4)
    assert sim_record.inhibit_phase(9.3, 40.1) == pytest.approx(9.4)
    assert sim_record.inhibit_phase(1.3, None) is None


def test_label_of_a_missing_release_fails():
    with pytest.raises(sim_record.RecordError):
        sim_record.label_of({"0": 0.3, "1": 1.3}, 2.3)
    assert sim_record.label_of({"0": 0.3, "1": 1.3}, 1.3) == "1"


def test_sleep_parts_table_gives_nanoamperes(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(
        "$ signoff sim corners/records.toml sleep_parts --corner ff_hot,ss_cold\n"
        "sleep_parts ff_hot: i_sleep_stopped_ua=0.0081, i_array_na=6.8, i_header_na=1.05, i_always_on_na=0.25, "
        "i_footer_na=0.011, i_clamp_na=4.6, i_discharge_na=1.7, vvss_sleep_mv=138.8\n"
        "sleep_parts ss_cold: ngspice: Timestep too small; see run.log\n"
        "Not a sign-off. Schematic of power\n")
    out = tmp_path / "record.rst"
    assert sim_record.main(["sleep-parts", str(log), "--commit", "abc", "--out", str(out)]) == 1
    text = out.read_text()
    assert "   * - ff_hot\n     - 139\n     - 8.1\n     - 6.8\n     - 1.05\n" in text
    assert "Timestep too small" in text
