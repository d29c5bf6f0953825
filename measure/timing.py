import numpy as np


def capture_window(data_edges, clock_edges):
    """Smallest setup and hold windows of a flop, in seconds.

    For every clock edge that has a data crossing on both sides, setup is the
    time since the last data crossing and hold the time to the next one. The
    flop's own setup and hold times are not subtracted.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if not (np.all(np.isfinite(data_edges)) and np.all(np.isfinite(clock_edges))):
        raise ValueError("a crossing time is not a number")
    if data_edges.size < 2 or clock_edges.size < 1:
        raise ValueError("need at least two data crossings and one clock edge")
    setups, holds = [], []
    for edge in clock_edges:
        place = np.searchsorted(data_edges, edge)
        if 0 < place < data_edges.size:
            setups.append(edge - data_edges[place - 1])
            holds.append(data_edges[place] - edge)
    if not setups:
        raise ValueError("no clock edge lies between two data crossings")
    return min(setups), min(holds)


def divided_clock_edges(rises, period, after, tolerance=0.05):
    """Rising edges of a divided clock once its divider runs, checked to lie whole periods apart.

    A divider's output can follow the supply up during power-up, which ngspice reports as a
    rising crossing before reset is released. Every rise up to `after` is therefore dropped,
    and a gap that is not a whole number of periods within `tolerance` of one is an error.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise ValueError("edge times must be finite")
    if not period > 0:
        raise ValueError("the period must be positive")
    kept = rises[rises > after]
    if kept.size == 0:
        raise ValueError(f"the clock never rises after {after:.3e} s")
    gaps = np.diff(kept) / period
    if np.any(np.round(gaps) < 1) or np.any(np.abs(gaps - np.round(gaps)) > tolerance):
        raise ValueError("the clock's edges are not whole periods apart")
    return kept


def clock_phase(edges, period):
    """Median position of the edges within the period, in seconds from 0 to the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a non-empty list of finite numbers")
    if not period > 0:
        raise ValueError("the period must be positive")

    # positions are taken about the first edge, so that a phase near 0 does not split across the wrap
    spread = np.mod(edges - edges[0] + period / 2, period) - period / 2
    return float(np.mod(edges[0] + np.median(spread), period))


def delays_after(references, events):
    """Each event less the latest reference edge before it, in seconds."""
    references = np.sort(np.asarray(references, dtype=float))
    delays = []
    for when in events:
        before = references[references < when]
        if len(before) == 0:
            raise ValueError(f"no reference edge before {when:.4e} s")
        delays.append(when - before[-1])
    return np.asarray(delays, dtype=float)
