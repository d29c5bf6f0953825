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
