"""Bit stream alignment and error count."""

import numpy as np

MINIMUM_BITS = 8


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be a 1-D sequence of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def compare(sent, received, max_offset):
    """Align received with sent and count the errors.

    received[i] is compared with sent[i + offset] for every offset in
    0..max_offset. A received bit that falls past the end of sent counts as an
    error when offsets are ranked, so a short overlap at the tail never wins.
    Ties go to the smaller offset. Returns (errors, checked, offset), where
    errors are counted over the checked bits only.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if int(max_offset) != max_offset or max_offset < 0:
        raise ValueError("max_offset must be a whole number of bits, 0 or more")

    best = None
    for offset in range(int(max_offset) + 1):
        checked = min(len(received), len(sent) - offset)
        if checked < MINIMUM_BITS:
            break
        errors = int(np.count_nonzero(received[:checked] != sent[offset:offset + checked]))
        rank = errors + len(received) - checked
        if best is None or rank < best[0]:
            best = (rank, errors, checked, offset)
    if best is None:
        raise ValueError(f"fewer than {MINIMUM_BITS} bits can be compared")
    return best[1], best[2], best[3]
