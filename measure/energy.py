"""Energy drawn from a supply."""

import numpy as np

from . import waves


def supply_energy(time, current, volts, t0, t1):
    """Joules delivered by a voltage source between t0 and t1.

    ngspice gives a source's current as flowing into its positive node, so a
    source that supplies the circuit shows a negative current and the energy
    is minus the integral of V*I. volts is a number or a wave on the same time axis.
    """
    time, current = waves.checked(time, current)
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full(time.shape, float(volts))
    if volts.shape != time.shape:
        raise ValueError("volts must be a number or a wave on the time axis")
    if not t0 < t1:
        raise ValueError("the window must end after it starts")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s lies outside the data ({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > t0) & (time < t1)
    grid = np.concatenate([[t0], time[inside], [t1]])
    power = np.interp(grid, time, volts) * np.interp(grid, time, current)
    return float(-np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))
