import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import slicer_bench  # noqa: E402
from lane import BenchError  # noqa: E402
from measure import offset  # noqa: E402

CASES = ROOT / "tests" / "cases"
CLOCK = 125e-12
VDD = 0.7

# The sweep cases hold 21 decisions after two lead clocks: up from -10 to +10 mV
# in 2 mV steps, then down from +9 to -9 mV. The slicer switches at +4.6 mV.
DECISIONS = 21
AFTER = 1.5 * CLOCK


# SWITCHING LEVEL
def test_clean_rising_sweep():
    levels = np.arange(-5, 6) * 1e-3
    signs = np.where(levels > 1.5e-3, 1, -1)
    assert offset.switching_level(levels, signs) == pytest.approx(1.5e-3)


def test_falling_sweep_gives_the_same_level():
    levels = np.arange(5, -6, -1) * 1e-3
    signs = np.where(levels > -2.5e-3, 1, -1)
    assert offset.switching_level(levels, signs) == pytest.approx(-2.5e-3)


def test_chatter_is_placed_by_the_count_of_lows():
    levels = np.arange(6) * 1.0
    assert offset.switching_level(levels, [-1, -1, 1, -1, 1, 1]) == pytest.approx(2.5)


@pytest.mark.parametrize("signs", [[-1] * 6, [1] * 6])
def test_no_change_of_sign_raises(signs):
    with pytest.raises(ValueError, match="never change"):
        offset.switching_level(np.arange(6) * 1e-3, signs)


def test_inverted_decisions_raise():
    with pytest.raises(ValueError):
        offset.switching_level(np.arange(6) * 1e-3, [1, 1, 1, -1, -1, -1])


def test_unsorted_or_odd_records_raise():
    with pytest.raises(ValueError):
        offset.switching_level([0.0, 2e-3, 1e-3, 3e-3], [-1, -1, 1, 1])
    with pytest.raises(ValueError):
        offset.switching_level([0.0, 1e-3, 2e-3], [-1, 0, 1])
    with pytest.raises(ValueError):
        offset.switching_level([0.0, 1e-3], [-1, 1, 1])


def test_up_and_down_runs_are_averaged():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0, 1.5, 0.5, -0.5, -1.5]
    signs = [-1, -1, -1, 1, 1, 1, 1, -1, -1]
    mean, runs = offset.sweep_offset(levels, signs)
    assert runs == pytest.approx([0.5, 0.0])
    assert mean == pytest.approx(0.25)


# RECORD FROM A WAVEFORM FILE
def test_sweep_file_gives_the_known_offset():
    value, runs = offset.seed_offset(CASES / "offset_sweep.dat", VDD, DECISIONS, AFTER)
    assert value == pytest.approx(4.6e-3, abs=0.5e-3)
    assert runs == pytest.approx([5e-3, 4e-3])


def test_sweep_file_levels_and_decisions():
    from measure import waves
    levels, signs = offset.record(waves.read_wrdata(CASES / "offset_sweep.dat"), VDD, DECISIONS, AFTER)
    assert levels[:3] == pytest.approx([-10e-3, -8e-3, -6e-3])
    assert levels[-1] == pytest.approx(-9e-3)
    assert list(signs[6:10]) == [-1, -1, 1, 1]


@pytest.mark.parametrize("name", [
    "offset_missing.dat", "offset_garbled.dat", "offset_no_outn.dat", "offset_flat.dat", "offset_unresolved.dat",
])
def test_bad_files_raise(name):
    with pytest.raises(ValueError):
        offset.seed_offset(CASES / name, VDD, DECISIONS, AFTER)


def test_too_few_clocks_raise():
    with pytest.raises(ValueError, match="clock rises"):
        offset.seed_offset(CASES / "offset_sweep.dat", VDD, DECISIONS + 5, AFTER)


# SPREAD
def test_spread_of_known_values():
    mean, sigma = offset.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_rejects(values):
    with pytest.raises(ValueError):
        offset.spread(values)


# MISMATCH NETLIST
NETLIST = (pathlib.Path(__file__).parent / "cases" / "slicer_mismatch.spice").read_text()


def test_every_slicer_device_gets_a_draw():
    text, drawn = slicer_bench.draw_mismatch(NETLIST, 3)
    lines = text.splitlines()
    assert set(drawn) == {"N1", "N2"}
    assert "delvtrand" not in lines[1]
    assert all("delvtrand=" in line for line in lines[4:6])
    assert "delvtrand" not in lines[6]


def test_draws_repeat_per_seed_and_scale_with_fins():
    assert slicer_bench.draw_mismatch(NETLIST, 5) == slicer_bench.draw_mismatch(NETLIST, 5)
    assert slicer_bench.draw_mismatch(NETLIST, 5)[1] != slicer_bench.draw_mismatch(NETLIST, 6)[1]
    draws = [slicer_bench.draw_mismatch(NETLIST, seed)[1] for seed in range(1, 401)]
    one_fin = np.std([draw["N1"] for draw in draws])
    many_fins = np.std([draw["N2"] for draw in draws])
    assert one_fin == pytest.approx(0.025, rel=0.15)
    assert many_fins == pytest.approx(0.025 / 8, rel=0.15)


def test_missing_slicer_raises():
    with pytest.raises(BenchError):
        slicer_bench.draw_mismatch(NETLIST.replace("sa_slicer", "sa_other"), 1)


# SWEEP
def test_sweep_goes_up_and_back_between_its_steps():
    levels = np.array(slicer_bench.sweep_levels())
    top = int(np.argmax(levels))
    assert levels[0] == pytest.approx(-slicer_bench.SPAN)
    assert levels[top] == pytest.approx(slicer_bench.SPAN)
    assert np.all(np.diff(levels[:top + 1]) > 0) and np.all(np.diff(levels[top:]) < 0)
    assert levels[top + 1] == pytest.approx(slicer_bench.SPAN - slicer_bench.STEP / 2)


def test_staircase_is_differential_about_the_common_mode():
    levels = [-4e-3, 0.0, 4e-3]
    plus = slicer_bench.staircase("a", "a", levels, +1).split("PWL(")[1].split(")")[0].split()
    minus = slicer_bench.staircase("b", "b", levels, -1).split("PWL(")[1].split(")")[0].split()
    high = np.array(plus[1::2], dtype=float)
    low = np.array(minus[1::2], dtype=float)
    assert np.array_equal(plus[0::2], minus[0::2])
    assert high - low == pytest.approx([-4e-3, -4e-3, 0.0, 0.0, 4e-3])
    assert (high + low) / 2 == pytest.approx([slicer_bench.COMMON_MODE] * 5)
