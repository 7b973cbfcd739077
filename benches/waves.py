"""ngspice raw-file reader and waveform measurements"""
import pathlib

import numpy as np


class WaveError(Exception):
    """A raw file or a measurement that cannot give an answer"""


def read_raw(path):
    """Read the last plot of an ngspice raw file, binary or ASCII, into named arrays"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no raw file")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header.get("no. variables", "0"))
            except ValueError as error:
                raise WaveError(f"{path}: garbled variable count") from error
            if count < 1:
                raise WaveError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    try:
        count = len(names)
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveError(f"{path}: garbled header") from error
    if "complex" in header.get("flags", ""):
        raise WaveError(f"{path}: complex data is not read")
    if key == "binary":
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) if len(data) - position >= 8 * count * points else None
        if values is None:
            raise WaveError(f"{path}: {points} points announced, fewer stored")
        values = values.reshape(points, count)
    else:
        numbers = []
        for token in data[position:].decode("ascii", "replace").split():
            try:
                numbers.append(float(token))
            except ValueError:
                continue
        rows = len(numbers) // (count + 1)
        if rows < points:
            raise WaveError(f"{path}: {points} points announced, {rows} stored")
        values = np.array(numbers[: points * (count + 1)]).reshape(points, count + 1)[:, 1:]
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def signal(waves, name):
    """One vector by name, as v(node) or node"""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise WaveError(f"no vector {name}")


def value_at(time, wave, at):
    """Linear interpolation of a waveform at one instant inside the run"""
    if at < time[0] or at > time[-1]:
        raise WaveError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, wave))


def crossing(time, wave, level, rising, after=0.0, before=None):
    """First time the wave crosses level in the given direction within the window"""
    keep = time >= after
    if before is not None:
        keep &= time <= before
    index = np.nonzero(keep)[0]
    if len(index) < 2:
        raise WaveError("window holds no points")
    t, v = time[index], wave[index]
    above = v > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def drift(time, wave, start, end):
    """Change of a rail over a window, in volts"""
    return value_at(time, wave, end) - value_at(time, wave, start)
