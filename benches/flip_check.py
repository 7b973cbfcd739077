"""Cells that changed state across the sleeps of the flip rerun"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import variants  # noqa: E402
import waves  # noqa: E402

AFTER_ENTRY = (200e-9, 1e-6)  # s after each SLEEP rise at which every cell is compared
BEFORE = 1e-9  # s before the first SLEEP rise, where the reference states are read


def sleep_edges(data):
    """Rising and falling SLEEP crossings of half supply, in order, and whether SLEEP starts high"""
    time = data["time"]
    wave = waves.signal(data, "sleep") - waves.signal(data, "half")
    edges = {True: [], False: []}
    for rising, found in edges.items():
        after = time[0]
        while (edge := waves.crossing(time, wave, 0.0, rising, after)) is not None:
            found.append(edge)
            after = edge
    asleep = waves.value_at(time, wave, time[0]) > 0
    if not edges[True] and not asleep:
        raise waves.WaveError("SLEEP never rises")
    return edges[True], edges[False], asleep


def sample_times(data):
    """Instants of comparison: after each entry, before each release and at the end.

    The reference states are read before the first entry, or at the start of a
    run that starts asleep.
    """
    time = data["time"]
    rises, falls, asleep = sleep_edges(data)
    times = []
    for rise in rises:
        times += [(f"{delay * 1e9:.0f} ns after the entry at {rise * 1e9:.1f} ns", rise + delay) for delay in AFTER_ENTRY]
    times += [(f"1 ns before the release at {fall * 1e9:.1f} ns", fall - 1e-9) for fall in falls]
    times.append(("at the end of the run", float(time[-1])))
    start = float(time[0]) if asleep else rises[0] - BEFORE
    return start, [(label, at) for label, at in times if start < at <= time[-1]]


def flipped(data, nodes):
    """Largest count of cells whose q sits on the other side of half supply than before the first sleep"""
    time = data["time"]
    start, samples = sample_times(data)
    half = waves.signal(data, "half")
    reference = {}
    for node in nodes:
        wave = waves.signal(data, node) - half
        level = waves.value_at(time, wave, start)
        reference[node] = level > 0
    worst = 0
    for label, at in samples:
        changed = [node for node in nodes if (waves.value_at(time, waves.signal(data, node) - half, at) > 0) != reference[node]]
        print(f"flip_check: {len(changed)} cells changed {label}" + (f", first {changed[0]}" if changed else ""))
        worst = max(worst, len(changed))
    return worst


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = waves.read_raw(run / "flip_rerun.raw")
        count = flipped(data, variants.cell_nodes(schematic=tuple(variants.TOP_VARIANTS["bigkeep16_wake"])))
    except waves.WaveError as error:
        print(f"flip_check: {error}")
        sys.exit(1)
    print(f"flipped_cells = {count}")


if __name__ == "__main__":
    main()
