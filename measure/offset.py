import math

import numpy as np

from . import waves

RESOLVED = 0.3                  # an output within 30 % of vdd of its rail counts as resolved


def decisions(time, outp, outn, instants, vdd):
    """+1 where outp is high and outn low at each instant, -1 for the reverse."""
    high = waves.sample(time, outp, instants)
    low = waves.sample(time, outn, instants)
    result = []
    for when, p, n in zip(instants, high, low):
        if p > (1 - RESOLVED) * vdd and n < RESOLVED * vdd:
            result.append(1)
        elif n > (1 - RESOLVED) * vdd and p < RESOLVED * vdd:
            result.append(-1)
        else:
            raise ValueError(f"no decision at {when:.4e} s (outp {p:.3f} V, outn {n:.3f} V)")
    return np.array(result)


def switching_level(levels, signs):
    """Input level at which the decisions of one monotonic sweep change sign.

    The estimate lies midway between the two levels that bracket the change.
    Where the decisions chatter near the threshold, the count of low decisions
    places it, which gives the same answer on a clean record.
    """
    levels = np.asarray(levels, dtype=float)
    signs = np.asarray(signs)
    if levels.ndim != 1 or signs.shape != levels.shape or len(levels) < 2:
        raise ValueError("levels and decisions must be 1-D and of the same length, at least two")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels must be finite")
    if not np.all((signs == 1) | (signs == -1)):
        raise ValueError("decisions must be +1 or -1")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the sweep is not monotonic")

    # ASCENDING ORDER
    if steps[0] < 0:
        levels, signs = levels[::-1], signs[::-1]
    if np.all(signs == signs[0]):
        raise ValueError("the decisions never change sign over the sweep")
    if signs[0] != -1 or signs[-1] != 1:
        raise ValueError("the decisions do not go from low to high as the input rises")

    lows = int(np.sum(signs == -1))
    return 0.5 * (levels[lows - 1] + levels[lows])


def sweep_offset(levels, signs):
    """Mean switching level over the monotonic runs of a sweep that turns back.

    A run up and a run down cancel the slicer's memory of its last decision.
    The sample at each turn belongs to both runs.
    """
    levels = np.asarray(levels, dtype=float)
    signs = np.asarray(signs)
    if levels.ndim != 1 or signs.shape != levels.shape or len(levels) < 2:
        raise ValueError("levels and decisions must be 1-D and of the same length, at least two")
    direction = np.sign(np.diff(levels))
    if np.any(direction == 0):
        raise ValueError("the sweep repeats a level")
    turns = [0] + [i + 1 for i in range(len(direction) - 1) if direction[i] != direction[i + 1]] + [len(levels) - 1]
    found = [switching_level(levels[start:stop + 1], signs[start:stop + 1]) for start, stop in zip(turns, turns[1:])]
    return float(np.mean(found)), found


def record(data, vdd, count, after, lead=10e-12, settle=100e-12):
    """Input difference and decision at each of `count` clock rises after `after`.

    The input is read `lead` before the clock crosses vdd/2 and the decision
    `settle` after it, while the latch holds it through the reset phase.
    """
    missing = [name for name in ("time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)") if name not in data]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    time = data["time"]
    edges = waves.crossings(time, data["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if len(edges) < count:
        raise ValueError(f"{len(edges)} clock rises after {after:.4e} s, expected {count}")
    edges = edges[:count]
    if edges[-1] + settle > time[-1]:
        raise ValueError("the run ends before the last decision is read")
    levels = waves.sample(time, data["v(inp)"] - data["v(inn)"], edges - lead)
    return levels, decisions(time, data["v(outp)"], data["v(outn)"], edges + settle, vdd)


def seed_offset(path, vdd, count, after):
    """Offset in volts of one seed's run from its wrdata file, and the switching level of each run."""
    levels, signs = record(waves.read_wrdata(path), vdd, count, after)
    return sweep_offset(levels, signs)


def spread(values):
    """Mean and sample standard deviation of the offsets over seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("at least two offsets are needed for a spread")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("offsets must be finite")
    return float(np.mean(values)), float(np.std(values, ddof=1))
