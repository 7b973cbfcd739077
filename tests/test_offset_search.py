#!/usr/bin/env python3
"""Offset search known answers"""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/bigkeep16.toml"
SHIFT_MV = 20.0
TOLERANCE_MV = 1.0
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)
DRIVE_ERROR = re.compile(r"drive error (\S+) V$", re.M)
STEP = re.compile(r"^offset search step (\d+): dv (\S+) V, early differential \S+ V, latch margin (\S+) V, drive error (\S+) V$")
BISECTION_RUNS = 9  # two ends and seven halvings of 100 mV to under 1 mV
LEAK_A = 5e-9  # through the 200 kohm BL feed: 1 mV of drive error


class SearchError(Exception):
    pass


def read_offset(text):
    """The one offset_mv figure that a run of the bench printed."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise SearchError(f"expected one offset_mv line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SearchError(f"offset_mv is not a number: {found[0]}") from None


def read_drive_errors(text):
    """Drive errors, in volts, that the search steps of one run printed."""
    return [float(value) for value in DRIVE_ERROR.findall(text)]


def read_bracket(text):
    """Highest dv that resolved low and lowest that resolved high, each with its drive error, in volts."""
    lines = [line for line in text.splitlines() if line.startswith("offset search step")]
    if not lines:
        raise SearchError("no search steps")
    lows, highs = [], []
    for line in lines:
        found = STEP.match(line)
        if not found:
            raise SearchError(f"garbled search step: {line}")
        try:
            dv, margin, error = (float(value) for value in found.groups()[1:])
        except ValueError:
            raise SearchError(f"garbled search step: {line}") from None
        (highs if margin > 0 else lows).append((dv, error))
    if not lows or not highs:
        raise SearchError("the search never resolved both ways")
    lower, upper = max(lows), min(highs)
    if lower[0] >= upper[0]:
        raise SearchError(f"dv {lower[0]} V resolved low above dv {upper[0]} V that resolved high")
    return lower[0], lower[1], upper[0], upper[1]


def bracket_offset_mv(lower, lower_error, upper, upper_error):
    """Flip referred to the bitlines, the middle of the bracket less the drive errors"""
    return 1000 * (lower - lower_error + upper - upper_error) / 2


def simulate(shift, samples, leak=0.0, logs=None):
    """Offsets by sample number (0 without mismatch) and the exit code of signoff sim."""
    with tempfile.TemporaryDirectory(prefix="offset_") as out:
        command = ["signoff", "sim", CONFIG, "sa_offset", "--corner", "tt", "--samples", str(samples),
                   "--at", f"shift={shift}", "--at", f"leak={leak}", "-j", "2", "--out", out]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        offsets = {}
        for log in sorted(pathlib.Path(out).glob("spec/sa_offset/*/run.log")):
            sample = re.search(r"_sample_(\d+)$", log.parent.name)
            text = log.read_text()
            if logs is not None:
                logs[int(sample[1]) if sample else 0] = text
            try:
                offsets[int(sample[1]) if sample else 0] = read_offset(text)
            except SearchError as error:
                offsets[int(sample[1]) if sample else 0] = error
        return offsets, done.returncode


def test_reads_one_figure():
    assert read_offset((CASES / "offset_log_good.log").read_text()) == 3.955078125


def test_refuses_bad_logs():
    for name in ("offset_log_missing.log", "offset_log_garbled.log", "offset_log_twice.log"):
        try:
            read_offset((CASES / name).read_text())
        except SearchError as error:
            print(f"  {name} refused: {error}")
        else:
            raise AssertionError(f"{name} gave a figure")


def test_bracket_known_answer():
    text = (CASES / "offset_log_steps.log").read_text()
    lower, lower_error, upper, upper_error = read_bracket(text)
    assert (lower, upper) == (-0.00588784, -0.0053507)
    assert abs(bracket_offset_mv(lower, lower_error, upper, upper_error) - read_offset(text)) < 1e-5


def test_bracket_ends_do_not_depend_on_step_order():
    lines = (CASES / "offset_log_steps.log").read_text().splitlines()
    steps = [line for line in lines if line.startswith("offset search step")]
    assert read_bracket("\n".join(reversed(steps))) == read_bracket("\n".join(steps))


def test_bracket_refuses_bad_logs():
    steps = (CASES / "offset_log_steps.log").read_text()
    swapped = steps.replace("latch margin -", "latch margin +").replace("latch margin 1", "latch margin -1")
    for name, text in (("garbled step", (CASES / "offset_log_steps_garbled.log").read_text()),
                       ("old format", (CASES / "offset_log_good.log").read_text()),
                       ("one direction", (CASES / "offset_log_one_way.log").read_text()),
                       ("swapped decisions", swapped)):
        try:
            read_bracket(text)
        except SearchError as error:
            print(f"  {name} refused: {error}")
        else:
            raise AssertionError(f"{name} gave a bracket")


def test_search_closes_its_bracket_in_fewer_runs():
    logs = {}
    offsets, code = simulate(0, 2, logs=logs)
    assert code == 0 and len(logs) == 2
    for sample, text in sorted(logs.items()):
        lower, lower_error, upper, upper_error = read_bracket(text)
        runs = sum(line.startswith("offset search step") for line in text.splitlines())
        print(f"  sample {sample}: {runs} runs, bracket {1000 * lower:.3f} to {1000 * upper:.3f} mV, offset {offsets[sample]} mV")
        assert upper - lower < 1e-3
        assert abs(bracket_offset_mv(lower, lower_error, upper, upper_error) - offsets[sample]) < 1e-5
        assert runs < BISECTION_RUNS


def test_nominal_is_near_zero():
    offsets, code = simulate(0, 0)
    print(f"  no mismatch: offset {offsets.get(0)} mV")
    assert code == 0 and isinstance(offsets.get(0), float)
    assert abs(offsets[0]) < 0.5


def test_shift_moves_offset():
    base, _ = simulate(0, 2)
    assert all(isinstance(value, float) for value in base.values()) and len(base) == 2
    assert abs(base[1] - base[2]) > 0.5, "the two samples must differ to show mismatch"
    for sign in (1, -1):
        moved, _ = simulate(sign * SHIFT_MV / 1000, 2)
        for sample, offset in sorted(base.items()):
            new = moved.get(sample)
            print(f"  sample {sample}, shift {sign * SHIFT_MV:+.0f} mV on BL: offset {offset:.3f} -> {new} mV")
            assert isinstance(new, float)
            # A shift on BL is cancelled by an equal dv of the opposite sign.
            assert abs(new - offset + sign * SHIFT_MV) < TOLERANCE_MV


def test_leak_is_referred_out():
    """A leak on BL moves the drive error by 1 mV but not the offset at the bitlines"""
    base_logs, leak_logs = {}, {}
    base, _ = simulate(0, 0, logs=base_logs)
    leaked, code = simulate(0, 0, leak=LEAK_A, logs=leak_logs)
    errors = read_drive_errors(leak_logs.get(0, ""))
    moved = errors[-1] - read_drive_errors(base_logs.get(0, ""))[-1] if errors else None
    print(f"  leak {LEAK_A * 1e9:.0f} nA: drive error moved by {moved} V, offset {base.get(0)} -> {leaked.get(0)} mV")
    assert code == 0 and isinstance(base.get(0), float) and isinstance(leaked.get(0), float)
    # The leak must act: 5 nA through 200 kohm is 1 mV on the BL side.
    assert 0.8e-3 < moved < 1.2e-3
    # Without the correction the figure would move by +1 mV, with its sign swapped by +2 mV.
    assert abs(leaked[0] - base[0]) < 0.3


def test_large_leak_fails():
    offsets, code = simulate(0, 0, leak=3 * LEAK_A)
    print(f"  leak {3 * LEAK_A * 1e9:.0f} nA: exit code {code}, {offsets.get(0)}")
    assert code != 0
    assert isinstance(offsets.get(0), SearchError)


def test_out_of_range_fails():
    offsets, code = simulate(0.15, 0)
    print(f"  shift +150 mV: exit code {code}, {offsets.get(0)}")
    assert code != 0
    assert isinstance(offsets.get(0), SearchError)


if __name__ == "__main__":
    failures = 0
    for name, test in list(globals().items()):
        if name.startswith("test_") and callable(test):
            print(f"{name} ...", flush=True)
            try:
                test()
                print(f"{name} passed", flush=True)
            except AssertionError as error:
                failures += 1
                print(f"{name} FAILED {error}", flush=True)
    sys.exit(1 if failures else 0)
