import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import stimulus  # noqa: E402
from measure import bits, energy, eye, waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 62.5e-12


def prbs7(count, seed=0x5A):
    return np.array(stimulus.prbs7(seed, count))


# WAVES
def test_read_wrdata_hand_values():
    data = waves.read_wrdata(CASES / "wrdata_hand.dat")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["time"], [0.0, 1e-12, 3e-12])
    assert np.array_equal(data["v(a)"], [1.0, 3.0, 7.0])
    assert np.array_equal(data["v(b)"], [0.0, -2.0, 0.4])


def test_read_wrdata_ngspice_rc_step():
    # 1 kohm and 1 pF driven by a 1 V step with a 1 ps ramp at 1 ns
    data = waves.read_wrdata(CASES / "rc_step.dat")
    time = data["time"]
    settle = np.array([2e-9, 3e-9]) - 1.0005e-9
    expected = 1 - np.exp(-settle / 1e-9)
    assert waves.sample(time, data["v(out)"], [2e-9, 3e-9]) == pytest.approx(expected, abs=5e-4)
    assert waves.sample(time, data["i(v1)"], [2e-9])[0] == pytest.approx(-(1 - expected[0]) / 1e3, rel=2e-3)


@pytest.mark.parametrize("name", [
    "missing.dat", "wrdata_empty.dat", "wrdata_header_only.dat", "wrdata_short_row.dat",
    "wrdata_long_row.dat", "wrdata_text_field.dat", "wrdata_nan.dat", "wrdata_time_back.dat",
    "wrdata_time_repeat.dat",
])
def test_read_wrdata_rejects(name):
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / name)


def test_sample_interpolates():
    time = [0.0, 1.0, 2.0]
    wave = [0.0, 10.0, 4.0]
    assert waves.sample(time, wave, [0.25, 1.5, 2.0]) == pytest.approx([2.5, 7.0, 4.0])


@pytest.mark.parametrize("instant", [-0.1, 2.1, np.nan])
def test_sample_outside_raises(instant):
    with pytest.raises(ValueError):
        waves.sample([0.0, 1.0, 2.0], [0.0, 10.0, 4.0], [1.0, instant])


def test_sample_rejects_unsorted_time():
    with pytest.raises(ValueError):
        waves.sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_crossings_of_a_sine():
    # 1 GHz sine of amplitude 1 crosses 0.5 at 1/12 (rise) and 5/12 (fall) of the period
    period = 1e-9
    time = np.arange(0, 3 * period + 0.5e-12, 1e-12)
    wave = np.sin(2 * np.pi * time / period)
    rises = (np.arange(3) + 1 / 12) * period
    falls = (np.arange(3) + 5 / 12) * period
    assert waves.crossings(time, wave, 0.5, "rise") == pytest.approx(rises, abs=1e-14)
    assert waves.crossings(time, wave, 0.5, "fall") == pytest.approx(falls, abs=1e-14)
    assert waves.crossings(time, wave, 0.5, "both") == pytest.approx(np.sort(np.concatenate([rises, falls])), abs=1e-14)


def test_crossings_touch_is_not_a_crossing():
    time = [0.0, 1.0, 2.0, 3.0]
    assert len(waves.crossings(time, [0.0, 0.5, 0.0, 0.2], 0.5, "both")) == 0
    assert waves.crossings(time, [0.0, 0.5, 0.0, 1.0], 0.5, "rise") == pytest.approx([2.5])
    assert waves.crossings(time, [0.0, 0.5, 1.0, 0.0], 0.5, "rise") == pytest.approx([1.0])
    assert waves.crossings(time, [0.0, 0.5, 1.0, 0.0], 0.5, "fall") == pytest.approx([2.5])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# BITS
def test_compare_finds_offset_and_errors():
    sent = prbs7(127)
    received = sent[5:105].copy()
    received[[10, 40]] ^= 1
    assert bits.compare(sent, received, 20) == (2, 100, 5)


@pytest.mark.parametrize("flip_first", [False, True])
def test_compare_takes_the_fewer_errors_in_either_order(flip_first):
    block = prbs7(40, seed=0x11)
    flipped = block.copy()
    flipped[7] ^= 1
    sent = np.concatenate([flipped, block] if flip_first else [block, flipped])
    errors, checked, offset = bits.compare(sent, block, 40)
    assert (errors, checked, offset) == (0, 40, 40 if flip_first else 0)


def test_compare_tie_goes_to_the_smaller_offset():
    assert bits.compare([0, 1] * 20, [0, 1] * 10, 10) == (0, 20, 0)


def test_compare_short_tail_does_not_win():
    line = np.concatenate([[1] * 8, prbs7(60), [1] * 8])
    received = line[:60].copy()
    received[30] ^= 1
    assert bits.compare(line, received, len(line) - 8) == (1, 60, 0)


@pytest.mark.parametrize("sent, received, max_offset", [
    ([0, 1] * 10, [0, 1, 2, 1, 0, 1, 0, 1, 0], 0),
    ([0, 1] * 10, [0, 1, 0, 1, 0, 1, 0], 0),
    ([0, 1] * 3, [0, 1] * 10, 0),
    ("0101010101", [0, 1] * 5, 0),
    ([0, 1] * 10, [0, 1] * 5, -1),
])
def test_compare_rejects(sent, received, max_offset):
    with pytest.raises(ValueError):
        bits.compare(sent, received, max_offset)


# EYE
def dfe_wave(pattern, bump_at=None):
    """Bit levels 0.35 + 0.35*b[n] + 0.05*b[n-1], reached 0.2 UI into each bit."""
    levels = 0.35 + 0.35 * pattern + 0.05 * np.concatenate([[0], pattern[:-1]])
    if bump_at is not None:
        levels[bump_at] += 0.04
    step = 0.5e-12
    time = np.arange(0, (len(pattern) + 1) * UI, step)
    index = np.minimum((time // UI).astype(int), len(pattern) - 1)
    into = time - index * UI
    previous = np.where(index > 0, levels[np.maximum(index - 1, 0)], levels[0])
    ramp = np.clip(into / (0.2 * UI), 0, 1)
    return time, previous + (levels[index] - previous) * ramp


def test_dfe_eye_plateau_margin():
    # worst cases: a 0 after a 1 (0.40 V against 0.55 V) and a 0 after a 0 (0.35 V against 0.50 V)
    pattern = prbs7(40)
    time, wave = dfe_wave(pattern)
    margins = eye.dfe_eye(time, wave, pattern, 0.0, UI, 0.55, 0.50, [0.4 * UI, 0.7 * UI, 0.0])
    assert margins[:2] == pytest.approx([0.15, 0.15], abs=1e-9)
    assert margins[2] < 0


@pytest.mark.parametrize("bump_at", [3, 35])
def test_dfe_eye_worst_bit_early_or_late(bump_at):
    pattern = prbs7(40)
    zero = bump_at if pattern[bump_at] == 0 else bump_at + int(np.argmax(pattern[bump_at:] == 0))
    time, wave = dfe_wave(pattern, bump_at=zero)
    threshold = 0.55 if pattern[zero - 1] == 1 else 0.50
    expected = threshold - (0.35 + 0.05 * pattern[zero - 1] + 0.04)
    assert eye.dfe_eye(time, wave, pattern, 0.0, UI, 0.55, 0.50, [0.5 * UI])[0] == pytest.approx(expected, abs=1e-9)


def test_dfe_eye_outside_the_data_raises():
    pattern = prbs7(40)
    time, wave = dfe_wave(pattern)
    with pytest.raises(ValueError):
        eye.dfe_eye(time, wave, pattern, 0.0, UI, 0.55, 0.50, [2 * UI])


def test_eye_summary_triangle():
    delays = np.linspace(0, UI, 41)
    margins = 0.1 - 0.4 * np.abs(delays / UI - 0.6)
    centre, width, best = eye.eye_summary(delays, margins, UI)
    assert centre == pytest.approx(0.6 * UI, abs=1e-15)
    assert width == pytest.approx(0.5, abs=1e-9)
    assert best == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("wide_first", [False, True])
def test_eye_summary_takes_the_wider_eye_in_either_order(wide_first):
    delays = np.arange(0, 20) * UI / 10
    narrow = [-0.1, 0.3, -0.1]
    wide = [-0.1, 0.05, 0.05, 0.05, 0.05, -0.1]
    gap = [-0.1] * (20 - len(narrow) - len(wide))
    margins = np.array((wide + gap + narrow) if wide_first else (narrow + gap + wide))
    wide_start = 0 if wide_first else 20 - len(wide)
    centre, width, best = eye.eye_summary(delays, margins, UI)
    left = delays[wide_start] + (2 / 3) * UI / 10
    right = delays[wide_start + 4] + (1 / 3) * UI / 10
    assert width == pytest.approx((right - left) / UI, abs=1e-9)
    assert centre == pytest.approx((left + right) / 2, abs=1e-15)
    assert best == pytest.approx(0.05)


def test_eye_summary_closed_eye():
    delays = np.array([0.0, 0.1, 0.2, 0.3]) * UI
    centre, width, best = eye.eye_summary(delays, [-0.2, -0.05, -0.1, -0.3], UI)
    assert (centre, width, best) == (pytest.approx(0.1 * UI), 0.0, pytest.approx(-0.05))


def test_eye_summary_rejects_mismatched_input():
    with pytest.raises(ValueError):
        eye.eye_summary([0.0, 1e-12, 2e-12], [0.1, 0.2], UI)


@pytest.mark.parametrize("offset_ui, wrapped", [
    (0.25, 0.25), (-0.25, -0.25), (0.6, -0.4), (-0.6, 0.4), (0.5, -0.5), (-0.5, -0.5), (1.25, 0.25), (-1e-18, 0.0),
])
def test_wrap_ui(offset_ui, wrapped):
    assert eye.wrap_ui(offset_ui * UI, UI) == pytest.approx(wrapped, abs=1e-12)


# ENERGY
def test_supply_energy_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -2e-3)
    assert energy.supply_energy(time, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-12, rel=1e-9)
    assert energy.supply_energy(time, current, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-12, rel=1e-9)
    assert energy.supply_energy(time, -current, 0.7, 0.0, 1e-9) == pytest.approx(-1.4e-12, rel=1e-9)


def test_supply_energy_ramp_between_samples():
    time = np.linspace(0, 1e-9, 11)
    current = -1e-3 * time / 1e-9
    expected = 0.7 * 1e-3 * 1e-9 * (0.95 ** 2 - 0.05 ** 2) / 2
    assert energy.supply_energy(time, current, 0.7, 0.05e-9, 0.95e-9) == pytest.approx(expected, rel=1e-9)


def test_supply_energy_voltage_wave():
    time = np.linspace(0, 1e-9, 11)
    volts = 0.5 + 0.2 * time / 1e-9
    assert energy.supply_energy(time, np.full(11, -1e-3), volts, 0.0, 1e-9) == pytest.approx(0.6e-12, rel=1e-9)


def test_supply_energy_ngspice_rc_step():
    # a 1 V source charging 1 pF delivers C*V*(change of the capacitor voltage)
    data = waves.read_wrdata(CASES / "rc_step.dat")
    expected = 1e-12 * (np.exp(-0.0005) - np.exp(-4.9995))
    assert energy.supply_energy(data["time"], data["i(v1)"], 1.0, 1.001e-9, 6e-9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("t0, t1", [(-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9), (0.6e-9, 0.4e-9)])
def test_supply_energy_window_outside_raises(t0, t1):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.supply_energy(time, np.full(11, -1e-3), 0.7, t0, t1)
