"""ngspice raw files for the tests"""
import numpy as np


def write_raw(path, vectors, binary=True):
    """Write vectors (name to array, time first) as an ngspice transient raw file"""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        for row, values in enumerate(table):
            lines.append(f" {row}\t{values[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in values[1:]]
        path.write_text("\n".join(lines) + "\n")
