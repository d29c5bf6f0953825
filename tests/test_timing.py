import numpy as np
import pytest

from measure.timing import capture_window


def test_known_windows():
    data = [0.0, 100e-12, 200e-12, 300e-12]
    clock = [30e-12, 130e-12, 240e-12]
    setup, hold = capture_window(data, clock)
    assert setup == pytest.approx(30e-12)
    assert hold == pytest.approx(60e-12)


def test_worst_is_taken_in_either_order():
    data = [0.0, 100e-12, 200e-12]
    early = [10e-12, 170e-12]
    late = [170e-12, 10e-12]
    assert capture_window(data, early) == capture_window(data, late)
    setup, hold = capture_window(data, early)
    assert setup == pytest.approx(10e-12)
    assert hold == pytest.approx(30e-12)


def test_setup_and_hold_not_swapped():
    setup, hold = capture_window([0.0, 100e-12], [20e-12])
    assert setup < hold


def test_unsorted_data_crossings():
    assert capture_window([100e-12, 0.0], [40e-12]) == pytest.approx((40e-12, 60e-12))


def test_clock_outside_data_fails():
    with pytest.raises(ValueError):
        capture_window([0.0, 100e-12], [150e-12])


def test_missing_input_fails():
    with pytest.raises(ValueError):
        capture_window([], [10e-12])
    with pytest.raises(ValueError):
        capture_window(np.array([0.0, 1e-10]), [])


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        capture_window([0.0, float("nan"), 1e-10], [5e-11])
