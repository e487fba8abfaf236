import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path, names=None, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A transient record has time as its scale and time must not run backwards; a dc sweep names its source.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: first column is not {scale}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {name.lower(): data[:, i] for i, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in waves:
            raise MeasureError(f"{path}: no column {name}")
    return waves


def crossings(time, value, level, direction="both"):
    """Times at which value crosses level, by linear interpolation."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[~above[index]]
    elif direction == "fall":
        index = index[above[index]]
    elif direction != "both":
        raise ValueError(f"direction {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated in."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def time_mean(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def report(figures):
    """Print figures as signoff reads them, refusing any that is not a finite number."""
    for name, number in figures.items():
        if number is None or not math.isfinite(number):
            raise MeasureError(f"figure {name} has no value")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
