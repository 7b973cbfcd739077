"""Wake time of the wake bench"""
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro_check  # noqa: E402
import waves  # noqa: E402

BITS = 16
CHECK_AT = 6e-9  # after the rising edge, the access-time limit
TIMED_BIT = 0  # Q bit of the 3-sigma cell, which must change at the first correct read
PROBE_TOLERANCE = 0.5e-9  # largest gap between the inhibit of the power block copy and of the macro


class WakeError(Exception):
    """A wake run that gives no wake time"""


def word_at(data, at, vdd):
    """Q read as a word at one instant, or None if a bit sits between the rails"""
    word = 0
    for bit in range(BITS):
        level = waves.value_at(data["time"], waves.signal(data, f"q{bit}"), at)
        if level > macro_check.HIGH * vdd:
            word |= 1 << bit
        elif level >= macro_check.LOW * vdd:
            return None
    return word


def falling_edge(data, node, after):
    half = waves.signal(data, "half")
    time = data["time"]
    found = waves.crossing(time, waves.signal(data, node) - half, 0.0, False, after)
    if found is None:
        raise WakeError(f"{node} does not fall after {after * 1e9:.1f} ns")
    return found


def accessed(data, edge):
    """Whether the read at edge fired the sense amplifiers"""
    wave = waves.signal(data, "xdut.sae") - waves.signal(data, "half")
    return waves.crossing(data["time"], wave, 0.0, True, edge, edge + CHECK_AT) is not None


def valid_time(data, edge, retained, vdd):
    """Instant the read at edge shows the retained word, or None if it made no access"""
    time = data["time"]
    fire = waves.crossing(time, waves.signal(data, "xdut.sae") - waves.signal(data, "half"), 0.0, True, edge, edge + CHECK_AT)
    if fire is None:
        return None
    latest = fire
    for bit in range(BITS):
        rising = bool(retained >> bit & 1)
        wave = waves.signal(data, f"q{bit}") - waves.signal(data, "half")
        found = waves.crossing(time, wave, 0.0, rising, edge, edge + CHECK_AT)
        if found is not None:
            latest = max(latest, found)
        elif bit == TIMED_BIT:
            raise WakeError(f"q{bit} of the 3-sigma cell does not change at the first correct read")
    return latest


def probe_inhibit(data, release):
    """SLEEP falling to the end of the inhibit in the power block copy"""
    sleep_fall = falling_edge(data, "probe_sleep", release - 1e-9)
    return falling_edge(data, "probe_inh", release - 1e-9) - sleep_fall


def check_probe(probe, timed):
    """The timed release rests on the copy's inhibit, so both must agree"""
    if abs(probe - timed) > PROBE_TOLERANCE:
        raise WakeError(f"the inhibit lasts {timed * 1e9:.2f} ns in the macro but {probe * 1e9:.2f} ns in the power block copy")


def check_worst_phase(data, expected, inhibit_end):
    """The read at the last rising edge before the inhibit ends must make no access.

    The bench moves the release so that the inhibit ends just after a rising edge,
    the worst phase, where the CE latch has closed before the inhibit lifts. If
    that edge still starts an access, the release is not the worst phase.
    """
    time = data["time"]
    edges = [edge * 1e-9 for edge in expected["reads_ns"] if edge * 1e-9 <= inhibit_end]
    if not edges:
        raise WakeError("no read edge comes before the end of the inhibit")
    edge = edges[-1]
    fire = waves.crossing(time, waves.signal(data, "xdut.sae") - waves.signal(data, "half"), 0.0, True, edge, edge + CHECK_AT)
    if fire is not None:
        raise WakeError(f"the read at {edge * 1e9:.1f} ns, {(inhibit_end - edge) * 1e9:.2f} ns before the inhibit ends, made an access, so the release is not the worst phase")
    return inhibit_end - edge


def wake_time(data, expected, retained, vdd):
    """SLEEP falling to the first correct read, with every later read correct"""
    release = expected["parameters_first"]["t_release"] * 1e-9 - 1e-9
    sleep_fall = falling_edge(data, "sleep", release)
    inhibit_end = falling_edge(data, "xdut.inh", release)
    reads = [edge * 1e-9 for edge in expected["reads_ns"] if edge * 1e-9 > sleep_fall - 10e-9]
    first = None
    for edge in reads:
        word = word_at(data, edge + CHECK_AT, vdd)
        if first is None:
            if word == retained:
                valid = valid_time(data, edge, retained, vdd)
                if valid is not None:
                    first = valid
            elif accessed(data, edge):
                shown = "between the rails" if word is None else f"{word:04x}"
                raise WakeError(f"the first access, at {edge * 1e9:.1f} ns, returns {shown}")
            continue
        if word != retained:
            shown = "between the rails" if word is None else f"{word:04x}"
            raise WakeError(f"read at {edge * 1e9:.1f} ns returns {shown} after a correct read")
    if first is None:
        raise WakeError("no read returns the retained word")
    return first - sleep_fall, inhibit_end - sleep_fall


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = json.loads(pathlib.Path("build/stimulus/wake.json").read_text())
    retained = expected["retained"]
    try:
        macro_check.dc_start(macro_check.run_log(run))
        data = waves.read_raw(run / "wake_inhibit.raw")
        probe = probe_inhibit(data, expected["marks"]["probe_release"] * 1e-9)
        moving = macro_check.unsettled(data, expected["windows"])
        if moving:
            for line in moving:
                print(f"wake_check: rails not settled before wake, {line}")
            sys.exit(1)
        wake, inhibit = wake_time(data, expected, retained, vdd)
        check_probe(probe, inhibit)
        after_edge = check_worst_phase(data, expected, falling_edge(data, "xdut.inh", expected["parameters_first"]["t_release"] * 1e-9 - 1e-9))
    except (WakeError, waves.WaveError) as error:
        print(f"wake_check: {error}")
        sys.exit(1)
    print(f"t_inhibit_probe_ns = {probe * 1e9:.4g}")
    print(f"t_inhibit_ns = {inhibit * 1e9:.4g}")
    print(f"t_inhibit_after_edge_ns = {after_edge * 1e9:.4g}")
    print(f"t_wake_ns = {wake * 1e9:.4g}")


if __name__ == "__main__":
    main()
