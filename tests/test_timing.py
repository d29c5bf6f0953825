import numpy as np
import pytest

from measure.timing import capture_window, clock_phase, delays_after, divided_clock_edges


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


# DIVIDED CLOCK
PS = 1e-12


def test_power_up_rise_is_dropped():
    rises = [47 * PS, 621.5 * PS, 1121.3 * PS, 1621.2 * PS]
    kept = divided_clock_edges(rises, 500 * PS, 200 * PS)
    assert list(kept) == pytest.approx([621.5 * PS, 1121.3 * PS, 1621.2 * PS])


def test_clock_phase_known_answer():
    assert clock_phase([621.5 * PS, 1121.3 * PS, 1621.2 * PS], 500 * PS) == pytest.approx(121.3 * PS)
    assert clock_phase([871.3 * PS, 1371.3 * PS], 500 * PS) == pytest.approx(371.3 * PS)
    assert clock_phase([871.3 * PS, 1371.3 * PS], 250 * PS) == pytest.approx(121.3 * PS)


def test_clock_phase_across_the_wrap():
    phase = clock_phase([499.8 * PS, 1000.2 * PS, 1500.0 * PS], 500 * PS)
    assert min(phase, 500 * PS - phase) < 0.01 * PS


def test_edges_off_the_period_fail():
    with pytest.raises(ValueError):
        divided_clock_edges([621 * PS, 800 * PS, 1121 * PS], 500 * PS, 200 * PS)
    with pytest.raises(ValueError):
        divided_clock_edges([621 * PS, 1121 * PS], 250 * PS * 3, 200 * PS)


def test_no_edge_after_reset_fails():
    with pytest.raises(ValueError):
        divided_clock_edges([47 * PS, 150 * PS], 500 * PS, 200 * PS)


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        divided_clock_edges([621 * PS, float("nan")], 500 * PS, 200 * PS)
    with pytest.raises(ValueError):
        clock_phase([], 500 * PS)
    with pytest.raises(ValueError):
        clock_phase([621 * PS], 0.0)


def test_delays_after_take_the_latest_reference_before_each_event():
    references = [1.5e-9, 1.0e-9, 1.125e-9]           # unsorted on purpose
    delays = delays_after(references, [1.03e-9, 1.155e-9, 1.52e-9])
    assert delays == pytest.approx([30e-12, 30e-12, 20e-12], abs=1e-15)


def test_delays_after_fail_for_an_event_with_no_reference_before_it():
    with pytest.raises(ValueError):
        delays_after([1.0e-9], [0.9e-9, 1.1e-9])
