"""Hold margins of the retention 3-sigma cell"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

# figure: (q node, qb node, whether q starts low) of each cell in the hold margin bench
CELLS = {
    "hold_margin_low_mv": ("q_low", "qb_low", True),
    "hold_margin_high_mv": ("q_high", "qb_high", False),
    "hold_margin_nominal_mv": ("q_nominal", "qb_nominal", True),
}


class HoldError(Exception):
    """A noise ramp that gives no hold margin"""


def flip_noise(noise, q, qb):
    """Noise at which q and qb first cross, the static noise margin of the state the ramp starts in"""
    noise, difference = np.asarray(noise, dtype=float), np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if len(noise) < 2 or len(difference) != len(noise):
        raise HoldError("the ramp holds fewer than two points")
    if np.any(np.diff(noise) < 0) or not noise[-1] > noise[0]:
        raise HoldError("the noise does not rise through the ramp")
    if difference[0] == 0:
        raise HoldError("the cell starts balanced, with q equal to qb")
    changed = np.nonzero(np.sign(difference[1:]) != np.sign(difference[0]))[0]
    if len(changed) == 0:
        raise HoldError(f"the cell does not flip up to {noise[-1]:.3g} V of noise")
    k = changed[0]
    return float(noise[k] + difference[k] * (noise[k + 1] - noise[k]) / (difference[k] - difference[k + 1]))


def margins(data):
    """{figure: margin in volts} of every cell, and the least of the 3-sigma cell's two states"""
    noise = waves.signal(data, "noise_low")
    found = {}
    for name, (q, qb, starts_low) in CELLS.items():
        q, qb = waves.signal(data, q), waves.signal(data, qb)
        if (q[0] < qb[0]) != starts_low:
            raise HoldError(f"the cell of {name} does not start with q {'low' if starts_low else 'high'}")
        found[name] = flip_noise(noise, q, qb)
    found["hold_margin_mv"] = min(found["hold_margin_low_mv"], found["hold_margin_high_mv"])
    return found


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = margins(waves.read_raw(run / "hold_margin.raw"))
    except (HoldError, waves.WaveError) as error:
        print(f"hold_check: {error}")
        return 1
    weak = "q low" if found["hold_margin_low_mv"] < found["hold_margin_high_mv"] else "q high"
    print(f"hold_check: {weak} is the weak state of the 3-sigma cell")
    for name, value in found.items():
        print(f"{name} = {value * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
