#!/usr/bin/env python3
"""SLEEP phase sweeps"""
import json
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro_check  # noqa: E402
import stimulus  # noqa: E402
import wake_check  # noqa: E402
import waves  # noqa: E402

SWEEPS = {
    "wake": ("wake", r"wake_phase(\d+)\.raw", 10),
    "read": ("sleep_read", r"sleep_read_([\d.]+)\.raw", 6),
    "write": ("sleep_write", r"sleep_write_([\d.]+)\.raw", 6),
}


class PhaseError(Exception):
    pass


def label(phase):
    return f"{phase:g}".replace(".", "p")


def phase_files(folder, pattern, count):
    """Raw files of the sweep by phase, exactly count of them"""
    found = {}
    for path in pathlib.Path(folder).glob("*.raw"):
        match = re.fullmatch(pattern, path.name)
        if match:
            found[float(match[1])] = path
    if len(found) != count:
        raise PhaseError(f"{len(found)} phase runs in {folder}, expected {count}")
    return dict(sorted(found.items()))


def worst_wake(results):
    """Release offset and figures of the longest wake"""
    if not results:
        raise PhaseError("no wake run")
    return max(results.items(), key=lambda item: item[1][0])


def classify(word, old, new):
    """How an interrupted write left its word, and the bits that match neither outcome"""
    if word is None:
        return "between the rails", stimulus.BITS
    if word == new:
        return "completed", 0
    if word == old:
        return "unchanged", 0
    return "corrupted", min(bin(word ^ old).count("1"), bin(word ^ new).count("1"))


def check_wake(files, expected, vdd):
    """Wake and inhibit time of every release phase, in seconds"""
    first = expected["parameters_first"]["t_release"]
    edge = expected["marks"]["edge_release"]
    results = {}
    failed = []
    for step, path in files.items():
        offset = first - edge + step
        data = waves.read_raw(path)
        moving = macro_check.unsettled(data, {f"phase{step:g}_{key}": value for key, value in expected["windows"].items()})
        try:
            if moving:
                raise PhaseError(f"rails not settled before wake, {'; '.join(moving)}")
            wake, inhibit = wake_check.wake_time(data, expected, expected["retained"], vdd)
        except (PhaseError, wake_check.WakeError, waves.WaveError) as error:
            print(f"phase_check: release {offset:g} ns after the edge: {error}")
            failed.append(offset)
            continue
        print(f"release_{label(step)}_ns = {offset:.4g}")
        print(f"t_wake_{label(step)}_ns = {wake * 1e9:.4g}")
        print(f"t_inhibit_{label(step)}_ns = {inhibit * 1e9:.4g}")
        results[offset] = (wake, inhibit)
    if results:
        offset, (wake, _) = worst_wake(results)
        print(f"t_wake_ns = {wake * 1e9:.4g}")
        print(f"worst_release_ns = {offset:.4g}")
    return failed


def check_interrupted(files, expected, vdd, access):
    """Wrong bits after each SLEEP phase, and how the interrupted write ended"""
    address = stimulus.INTERRUPTED[access]
    old = stimulus.checkerboard(address)
    failed = []
    total = 0
    for phase, path in files.items():
        data = waves.read_raw(path)
        moving = macro_check.unsettled(data, {f"phase{label(phase)}_{key}": value for key, value in expected["windows"].items()})
        if moving:
            print(f"phase_check: SLEEP at {phase:g} ns: rails not settled before wake")
            failed.append(phase)
            continue
        wrong = len(macro_check.wrong_bits(data, expected["checks"], vdd))
        if access == "write":
            at = (expected["marks"]["edge_interrupted"] + stimulus.CHECK_AT) * 1e-9
            outcome, bits = classify(wake_check.word_at(data, at, vdd), old, old ^ 0xFFFF)
            print(f"phase_check: SLEEP at {phase:g} ns: write {outcome}")
            print(f"write_completed_{label(phase)} = {int(outcome == 'completed')}")
            wrong += bits
        print(f"wrong_bits_{label(phase)} = {wrong}")
        total += wrong
    if len(failed) < len(files):
        print(f"wrong_bits = {total}")
    return failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in SWEEPS:
        print(f"phase_check: give one of {', '.join(SWEEPS)}", file=sys.stderr)
        return 2
    bench, pattern, count = SWEEPS[argv[0]]
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = int(float(os.environ.get("SIGNOFF_PHASE_COUNT", count)))
    try:
        expected = json.loads(pathlib.Path(f"build/stimulus/{bench}.json").read_text())
        files = phase_files(run, pattern, count)
        print(f"phase_check: {argv[0]}, {len(files)} phases")
        if argv[0] == "wake":
            failed = check_wake(files, expected, vdd)
        else:
            failed = check_interrupted(files, expected, vdd, argv[0])
    except (OSError, ValueError, PhaseError, waves.WaveError) as error:
        print(f"phase_check: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
