"""Reading ngspice wrdata files, sampling and edge crossings."""

import math
import pathlib

import numpy as np

EDGES = ("rise", "fall", "both")


def read_wrdata(path):
    """Read a file written by `wrdata` under `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict from vector name to array, the first name being the scale (time).
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")
    names = rows[0]
    if len(names) < 2:
        raise ValueError(f"{path}: the header names {len(names)} column, at least a scale and one vector are needed")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")

    values = np.empty((len(rows) - 1, len(names)))
    for index, fields in enumerate(rows[1:]):
        line = index + 2
        if len(fields) != len(names):
            raise ValueError(f"{path} line {line}: {len(fields)} fields, expected {len(names)}")
        for column, field in enumerate(fields):
            try:
                number = float(field)
            except ValueError:
                raise ValueError(f"{path} line {line}: '{field}' is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{path} line {line}: '{field}' is not finite")
            values[index, column] = number

    scale = values[:, 0]
    if np.any(np.diff(scale) <= 0):
        where = int(np.argmax(np.diff(scale) <= 0)) + 3
        raise ValueError(f"{path} line {where}: {names[0]} does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def checked(time, wave):
    """The two as float arrays, after checking that time is 1-D, increasing and as long as wave."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise ValueError("time and wave must be 1-D arrays of the same length")
    if len(time) < 2:
        raise ValueError("at least two points are needed")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, wave


def sample(time, wave, instants):
    """Linear interpolation of wave at the given instants, which must lie within time."""
    time, wave = checked(time, wave)
    instants = np.asarray(instants, dtype=float)
    if np.any(~np.isfinite(instants)) or np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError(f"sample instants outside the data ({time[0]:.4e} to {time[-1]:.4e} s)")
    return np.interp(instants, time, wave)


def crossings(time, wave, level, edge):
    """Interpolated times at which wave crosses level, rising, falling or both."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time, wave = checked(time, wave)

    # Samples exactly at the level are skipped when looking for a change of
    # side, so a wave that touches the level and turns back gives no crossing,
    # and one that passes through a sample at the level crosses at that sample.
    side = np.sign(wave - level)
    kept = np.flatnonzero(side != 0)
    change = np.flatnonzero(side[kept[:-1]] != side[kept[1:]])
    before = kept[change]
    rising = side[before] < 0
    if edge == "rise":
        before = before[rising]
    elif edge == "fall":
        before = before[~rising]

    after = before + 1
    fraction = (level - wave[before]) / (wave[after] - wave[before])
    return time[before] + fraction * (time[after] - time[before])
