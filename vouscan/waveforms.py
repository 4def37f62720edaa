# ============================================================================
# waveforms.py   Reading ngspice wrdata tables
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or figure that a bench needs is missing or unreadable."""


def read_wrdata(path, names):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the header's names; every name in
    `names` must be present, and every value finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds no waveform rows")
    header = rows[0]
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        data.append(values)
    table = np.array(data)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    time = columns[header[0].lower()]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def crossings(time, signal, level, direction):
    """Times at which `signal` crosses `level`, rising (+1) or falling (-1),
    found by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no waveform at {when:.4g} s")
    return float(np.interp(when, time, signal))


def read_ascii_raw(path):
    """Read an ngspice ascii raw file of one real plot into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no raw file {path}")
    lines = path.read_text().split("\n")
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path} is not an ascii raw file") from None
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(fields)} values for {points} points of {count}")
    try:
        table = np.array([float(field) for k, field in enumerate(fields) if k % (count + 1)],
                         dtype=float).reshape(points, count)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
