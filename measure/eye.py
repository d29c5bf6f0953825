"""Eye margins with a loop-unrolled first DFE tap."""

import numpy as np

from . import waves


def dfe_eye(time, wave, bits, t_first, ui, threshold_hi, threshold_lo, delays):
    """Worst margin in volts at each sampling delay.

    Bit n is sampled at t_first + n*ui + delay for n >= 1 and compared with
    threshold_hi after a 1 and threshold_lo after a 0. The margin is positive
    when the decision is right.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of at least two 0 and 1 values")
    if ui <= 0:
        raise ValueError("ui must be positive")
    delays = np.atleast_1d(np.asarray(delays, dtype=float))

    index = np.arange(1, len(bits))
    threshold = np.where(bits[index - 1] == 1, threshold_hi, threshold_lo)
    sign = np.where(bits[index] == 1, 1.0, -1.0)
    margins = np.empty(len(delays))
    for position, delay in enumerate(delays):
        voltage = waves.sample(time, wave, t_first + index * ui + delay)
        margins[position] = np.min(sign * (voltage - threshold))
    return margins


def eye_summary(delays, margins, ui):
    """Centre delay, width in UI and best margin of the widest open eye.

    The widest eye is the longest run of positive margins, with its ends
    interpolated to zero margin where the sweep goes on past them. With no
    positive margin the width is 0 and the centre is the delay of the best margin.
    """
    delays, margins = waves.checked(delays, margins)
    if ui <= 0:
        raise ValueError("ui must be positive")

    widest = None
    is_open = margins > 0
    position = 0
    while position < len(delays):
        if not is_open[position]:
            position += 1
            continue
        first = position
        while position < len(delays) and is_open[position]:
            position += 1
        last = position - 1
        left = delays[first]
        if first > 0:
            left = _zero(delays[first - 1], margins[first - 1], delays[first], margins[first])
        right = delays[last]
        if last < len(delays) - 1:
            right = _zero(delays[last], margins[last], delays[last + 1], margins[last + 1])
        if widest is None or right - left > widest[1] - widest[0]:
            widest = (left, right, first, last)

    if widest is None:
        best = int(np.argmax(margins))
        return float(delays[best]), 0.0, float(margins[best])
    left, right, first, last = widest
    return float((left + right) / 2), float((right - left) / ui), float(np.max(margins[first:last + 1]))


def _zero(delay_a, margin_a, delay_b, margin_b):
    return delay_a + (0.0 - margin_a) * (delay_b - delay_a) / (margin_b - margin_a)


def wrap_ui(offset_seconds, ui):
    """Offset in UI wrapped to [-0.5, 0.5)."""
    if ui <= 0:
        raise ValueError("ui must be positive")
    wrapped = np.mod(np.asarray(offset_seconds, dtype=float) / ui + 0.5, 1.0) - 0.5
    # np.mod of a tiny negative number can round up to exactly 1.0
    wrapped = np.where(wrapped >= 0.5, wrapped - 1.0, wrapped)
    return float(wrapped) if wrapped.ndim == 0 else wrapped
