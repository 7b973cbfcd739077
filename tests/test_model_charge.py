"""Timed model replay: supply charge and stored words"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_check  # noqa: E402

# 10 uA idle, 30 ns entry, 10 nA sleep at 25 C doubling every 10 C, so 20 nA at 35 C, and 4 pC a wake
FIGURES = {
    "temp_c": 35.0, "i_idle_ua": 10.0, "t_entry_ns": 30.0, "t_inhibit_ns": 20.0,
    "i_sleep_ua": 0.01, "sleep_temp_c": 25.0, "sleep_doubling_c": 10.0, "q_wake_pc": 4.0,
}


def run_replay(tmp_path, lines, arguments=(), **changes):
    """Output of the replay testbench on "time clk ce we sleep A D" lines"""
    (tmp_path / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in {**FIGURES, **changes}.items()))
    (tmp_path / "replay.txt").write_text("".join(line + "\n" for line in lines))
    image = tmp_path / "replay.vvp"
    commands = [
        ["iverilog", "-g2012", "-o", str(image), "-s", "replay_tb", str(ROOT / "model" / "replay_tb.sv"), str(ROOT / "model" / "bigkeep16.sv")],
        ["vvp", "-n", str(image), f"+bigkeep16_params={tmp_path / 'params.txt'}", f"+replay={tmp_path / 'replay.txt'}", *arguments],
    ]
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        if result.returncode != 0 or result.stderr.strip():
            return None, result.stdout + result.stderr
    return result.stdout, ""


def replay(tmp_path, sleep_edges, instants, **changes):
    """The model's supply charge at each instant, with SLEEP set at each (time_ns, level) and the clock stopped"""
    # the replay ends 20 ns after its last line, so the last state is repeated past the last instant
    edges = sleep_edges + [(max(instants), sleep_edges[-1][1])]
    (tmp_path / "charges.txt").write_text("".join(f"{at:.4f}\n" for at in instants))
    output, error = run_replay(tmp_path, [f"{at:.4f} 0 0 0 {level} 0 0000" for at, level in edges], [f"+charges={tmp_path / 'charges.txt'}"], **changes)
    assert output is not None, error
    return model_check.model_charges(output)


def between(charges, start, end):
    return charges[end] - charges[start]


def test_sleep_billed_after_the_entry_delay_at_the_operating_temperature(tmp_path):
    print("SLEEP rises at 100 ns and falls at 1100 ns; idle until 130 ns, then 20 nA, then 4 pC at the wake")
    charges = replay(tmp_path, [(0.0, 0), (100.0, 1), (1100.0, 0)], [50.0, 100.0, 200.0, 1000.0, 1099.0, 1200.0])
    assert between(charges, 50.0, 100.0) == pytest.approx(0.5, rel=1e-6)
    assert between(charges, 100.0, 200.0) == pytest.approx(0.3 + 70e-3 * 0.02, rel=1e-6)
    assert between(charges, 200.0, 1000.0) == pytest.approx(800e-3 * 0.02, rel=1e-6)
    assert between(charges, 1099.0, 1200.0) == pytest.approx(1e-3 * 0.02 + 4.0 + 100e-3 * 10.0, rel=1e-6)


@pytest.mark.parametrize("temperature, current_ua", [(25.0, 0.01), (45.0, 0.04)])
def test_sleep_current_follows_the_operating_temperature(tmp_path, temperature, current_ua):
    charges = replay(tmp_path, [(0.0, 0), (100.0, 1)], [200.0, 1200.0], temp_c=temperature)
    assert between(charges, 200.0, 1200.0) == pytest.approx(current_ua, rel=1e-6)


def test_sleep_shorter_than_the_entry_bills_idle_and_no_wake(tmp_path):
    charges = replay(tmp_path, [(0.0, 0), (100.0, 1), (120.0, 0)], [50.0, 200.0])
    assert between(charges, 50.0, 200.0) == pytest.approx(1.5, rel=1e-6)


def test_start_asleep_bills_sleep_from_0_ns(tmp_path):
    print("SLEEP high at 0 ns is a power-up asleep, so 20 nA from the start and 4 pC at the wake")
    charges = replay(tmp_path, [(0.0, 1), (100.0, 0)], [10.0, 90.0, 99.0, 110.0])
    assert between(charges, 10.0, 90.0) == pytest.approx(80e-3 * 0.02, rel=1e-6)
    assert between(charges, 99.0, 110.0) == pytest.approx(1e-3 * 0.02 + 4.0 + 10e-3 * 10.0, rel=1e-6)


# stored words

READ_ROW_3 = ["0.0000 0 1 0 0 3 0000", "10.0000 1 1 0 0 3 0000", "15.0000 0 0 0 0 0 0000"]


def test_replay_loads_the_stored_words(tmp_path):
    words = [f"{0x1111 * (row % 15 + 1):04x}" for row in range(16)]
    (tmp_path / "memory.txt").write_text("\n".join(words) + "\n")
    print(f"a read of row 3 with the stored words returns {words[3]}")
    output, error = run_replay(tmp_path, READ_ROW_3, [f"+memory={tmp_path / 'memory.txt'}"], t_inhibit_ns=0.0)
    assert output is not None, error
    shown = [line.split()[2] for line in output.splitlines() if line.startswith("q ")]
    assert shown[-1] == format(0x4444, "016b")


def test_replay_without_stored_words_reads_x(tmp_path):
    output, error = run_replay(tmp_path, READ_ROW_3, t_inhibit_ns=0.0)
    assert output is not None, error
    shown = [line.split()[2] for line in output.splitlines() if line.startswith("q ")]
    assert shown[-1] == "x" * 16


@pytest.mark.parametrize("text", ["aaaa\n5555\n", "aaaa\n" * 5 + "words\n" + "5555\n" * 10])
def test_replay_with_a_short_or_garbled_memory_file_fails(tmp_path, text):
    (tmp_path / "memory.txt").write_text(text)
    output, error = run_replay(tmp_path, READ_ROW_3, [f"+memory={tmp_path / 'memory.txt'}"], t_inhibit_ns=0.0)
    assert output is None or "fatal" in output.lower()
    assert "holds no word" in (output or error)
