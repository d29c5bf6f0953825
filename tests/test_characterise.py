import math
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import characterise  # noqa: E402
import model_bench  # noqa: E402
from lane import BenchError  # noqa: E402

SMOKE = ROOT / "tests" / "cases" / "model_smoke.params"
PS = 1e-12


# LEGS
def test_leg_ohms_known_answer():
    ohms = characterise.leg_ohms([0.35, 0.35], [0.35 / 240, 0.35 / 120], [0.35, 0.35])
    assert ohms == pytest.approx([240.0, 120.0])


def test_leg_ohms_rejects_current_the_wrong_way():
    with pytest.raises(ValueError, match="wrong way"):
        characterise.leg_ohms([0.35], [-1e-3], [0.35])


def test_leg_ohms_rejects_mismatched_lengths():
    with pytest.raises(ValueError):
        characterise.leg_ohms([0.35, 0.35], [1e-3], [0.35, 0.35])


def test_nearest_code_both_orders():
    assert characterise.nearest_code([300, 250, 241, 200]) == 2
    assert characterise.nearest_code([200, 239, 250, 300]) == 1


LEG_CELLS = """\
.subckt pd_leg pad gate code0 code1 code2 code3 code4 code5 vdd vss
R1 pad mid '227*res_scale'
NM1 mid gate vss vss nmos_rvt l=20n nfin=100
.ends
.subckt pu_leg pad gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss
R1 pad mid '236*res_scale' m=2
NM1 mid gate_n vddq vdd pmos_rvt l=20n nfin=150
.ends
"""


def test_odt_legs_merge_six_of_each_into_one_parallel_copy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEG_CELLS)
    text = characterise.odt_legs(types.SimpleNamespace(netlist=str(netlist)))
    instances = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert instances == ["xpu0 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg_x6",
                         "xpd0 pad pd_gate pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg_x6"]
    assert "R1 pad mid '236*res_scale' m=12" in text
    assert "NM1 mid gate_n vddq vdd pmos_rvt l=20n nfin=150 m=6" in text
    assert "NM1 mid gate vss vss nmos_rvt l=20n nfin=100 m=6" in text


def test_odt_legs_without_a_leg_cell_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEG_CELLS.replace("pu_leg", "pu_other"))
    with pytest.raises(BenchError):
        characterise.odt_legs(types.SimpleNamespace(netlist=str(netlist)))


def test_nearest_code_rejects_garbage():
    with pytest.raises(ValueError):
        characterise.nearest_code([240, float("nan")])


# SETTLING
def test_settling_tau_known_answer_and_factor_of_two():
    time = np.linspace(0, 40e-9, 4001)
    fast = 0.5 + 0.02 * np.exp(-time / 5e-9)
    slow = 0.5 - 0.02 * np.exp(-time / 10e-9)
    assert characterise.settling_tau(time, fast, 0.5, 1e-9, 30e-9) == pytest.approx(5e-9, rel=1e-3)
    assert characterise.settling_tau(time, slow, 0.5, 1e-9, 30e-9) == pytest.approx(10e-9, rel=1e-3)


def test_settling_tau_rejects_a_wave_moving_away():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="does not settle"):
        characterise.settling_tau(time, 0.5 + 0.01 * np.exp(time / 5e-9), 0.5, 1e-9, 9e-9)


def test_settling_tau_rejects_an_empty_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="too few"):
        characterise.settling_tau(time, np.ones(11), 0.5, 20e-9, 30e-9)


# PULSES
def test_pulse_samples_less_the_idle_level():
    time = np.arange(0, 2e-9, 1e-12)
    wave = 0.7 - 0.2 * ((time > 1.0e-9) & (time < 1.0625e-9))
    shape, idle = characterise.pulse_samples(time, wave, 0.9e-9, 15.625e-12, 16)
    assert idle == pytest.approx(0.7)
    assert min(shape) == pytest.approx(-0.2)
    assert shape[0] == pytest.approx(0.0)
    assert int(np.argmin(shape)) == 7  # 100 ps after launch, the first sample past the step at 109 ps


def test_pulse_samples_rejects_a_short_run():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="does not cover"):
        characterise.pulse_samples(time, np.full(len(time), 0.7), 0.9e-9, 15.625e-12, 16)


def test_line_pwl_sums_pulses_of_the_low_bits():
    pulse = np.zeros(200)
    pulse[10:100] = -0.1
    times, line = characterise.line_pwl(pulse, 0.7, [1, 0, 0, 1], 0.0)
    assert line[0] == pytest.approx(0.7)
    assert line[62 + 20] == pytest.approx(0.6)
    assert line[140] == pytest.approx(0.5)  # both low bits' pulses overlap
    assert line[125 + 99] == pytest.approx(0.6)
    assert line[125 + 101] == pytest.approx(0.7)
    assert times[1] - times[0] == pytest.approx(PS)


def test_preamble_levels_include_the_tail_of_the_last_low_bit():
    # 1 ps samples: -0.2 V over the bit, then a -0.02 V tail over the next UI
    pulse = np.zeros(400)
    pulse[:62] = -0.2
    pulse[62:125] = -0.02
    low, high = characterise.preamble_levels(pulse, 0.7)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(0.68)


def test_preamble_levels_reject_a_garbled_pulse():
    with pytest.raises(ValueError):
        characterise.preamble_levels(np.array([0.0, float("nan"), -0.1]), 0.7)
    with pytest.raises(ValueError):
        characterise.preamble_levels(np.array([]), 0.7)


def toggling_line(middles):
    """A square wave of 0.15 V swing, one UI a level, whose middle steps through middles every 4 UI."""
    times = np.arange(0, 4 * len(middles) * 62.5 * PS, PS)
    bit = (times // (62.5 * PS)).astype(int)
    middle = np.asarray(middles)[np.minimum(bit // 4, len(middles) - 1)]
    return times, middle + np.where(bit % 2, 0.075, -0.075)


@pytest.mark.parametrize("middles", [[0.55, 0.55, 0.51, 0.51, 0.51], [0.47, 0.47, 0.51, 0.51, 0.51]])
def test_settled_crossings_keep_only_those_at_the_settled_middle(middles):
    times, wave = toggling_line(middles)
    crossings = np.arange(1, 20) * 62.5 * PS
    kept = characterise.settled_crossings(crossings, times, wave, 0.51)
    # a crossing's window reaches a UI either side, so the first one kept is a UI into the settled part
    assert kept[0] == pytest.approx(9 * 62.5 * PS)
    assert kept[-1] == pytest.approx(19 * 62.5 * PS)
    assert len(kept) == 11
    assert len(characterise.settled_crossings(crossings, times, wave, middles[0])) == 7


# CLOCKS AND EDGES
def test_simplify_pwl_keeps_the_corners_of_a_triangle():
    time = np.arange(0, 101) * PS
    wave = np.interp(time, [0, 40 * PS, 100 * PS], [0.0, 0.2, 0.05])
    kept_time, kept_wave = characterise.simplify_pwl(time, wave, 1e-4)
    assert list(np.round(kept_time / PS)) == [0, 40, 100]
    assert kept_wave == pytest.approx([0.0, 0.2, 0.05])


def test_simplify_pwl_stays_within_tolerance_and_drops_points():
    time = np.arange(0, 400) * PS
    wave = 0.1 * np.sin(time / (20 * PS))
    for tolerance in (2e-4, 1e-3):
        kept_time, kept_wave = characterise.simplify_pwl(time, wave, tolerance)
        assert np.max(np.abs(np.interp(time, kept_time, kept_wave) - wave)) <= tolerance
        assert len(kept_time) < len(time) / 2
    assert len(characterise.simplify_pwl(time, wave, 1e-3)[0]) < len(characterise.simplify_pwl(time, wave, 2e-4)[0])


def test_simplify_pwl_rejects_mismatched_input():
    with pytest.raises(ValueError):
        characterise.simplify_pwl([0.0, 1.0], [0.0], 1e-3)
    with pytest.raises(ValueError):
        characterise.simplify_pwl([0.0], [0.0], 1e-3)


def test_calibration_stop_first_code_over_one_and_a_half_spacings():
    spacing = characterise.SPACING
    rising = [0, 0, 8 * PS, 16 * PS, 22 * PS, 1.5 * spacing + PS, 30 * PS, 40 * PS]
    assert characterise.calibration_stop(rising) == 5
    # a code past the fold that shortens again must not move the stop
    assert characterise.calibration_stop(rising[:6] + [20 * PS, 10 * PS]) == 5
    assert characterise.calibration_stop([0, 10 * PS, 20 * PS]) == 2


def test_calibration_stop_rejects_garbage():
    with pytest.raises(ValueError):
        characterise.calibration_stop([0, float("nan")])


def test_segment_low_time_known_answer_and_merged_output():
    falls = [10 * PS, 72.5 * PS, 135 * PS]
    rises = [30 * PS, 94.5 * PS, 157 * PS]
    assert characterise.segment_low_time(falls, rises, 0.0, 125 * PS) == pytest.approx(21 * PS)
    assert characterise.segment_low_time(falls, rises, 60 * PS, 200 * PS) == pytest.approx(22 * PS)
    assert characterise.segment_low_time(falls, rises, 200 * PS, 300 * PS) == 0.0
    # an output that falls and never rises again is low for the whole UI
    assert characterise.segment_low_time([10 * PS], [], 0.0, 125 * PS) == pytest.approx(characterise.UI)


def test_fill_from_calibration_moves_with_the_calibration_pulse():
    cal = [0, 0, 10, 14, 18, 22]
    filled = characterise.fill_from_calibration({3: 15.0, 4: 20.0}, cal)
    assert filled == pytest.approx([0.0, 0.0, 11.0, 15.0, 20.0, 24.0])
    # a swallowed edge stays swallowed
    assert characterise.fill_from_calibration({3: 0.0}, cal)[5] == 0.0
    with pytest.raises(ValueError):
        characterise.fill_from_calibration({}, cal)


def test_phase_positions_wrap_to_the_period():
    positions = characterise.phase_positions([1.030e-9, 1.1e-9, 0.98e-9], 1.0e-9)
    assert positions == pytest.approx([30 * PS, 100 * PS, 105 * PS])


def test_follow_delays_pairs_each_cause_with_the_next_effect():
    delays = characterise.follow_delays([0.0, 100 * PS], [20 * PS, 130 * PS, 300 * PS], 50 * PS)
    assert delays == pytest.approx([20 * PS, 30 * PS])


def test_follow_delays_fails_with_no_effect():
    with pytest.raises(ValueError):
        characterise.follow_delays([0.0], [200 * PS], 50 * PS)


def test_attribute_pulses_traces_each_pulse_to_its_own_edge():
    # input edges every 62.5 ps, amplifier 28 ps later, detector 29 ps after that (57 ps in all),
    # so a pulse lands 2 ps after the next input edge; widths 20 ps after a rise and 24 ps after a fall
    rises = [0.0, 125 * PS]
    falls = [62.5 * PS, 187.5 * PS]
    amp = [28 * PS, 90.5 * PS, 153 * PS, 215.5 * PS]
    det_falls = [57 * PS, 121 * PS, 182 * PS, 246 * PS]
    det_rises = [77 * PS, 145 * PS, 202 * PS, 270 * PS]
    found = characterise.attribute_pulses(rises, falls, amp, det_falls, det_rises)
    assert [item[0] for item in found] == [True, False, True, False]
    assert [item[2] for item in found] == pytest.approx([57 * PS, 58.5 * PS, 57 * PS, 58.5 * PS])
    assert [item[3] for item in found] == pytest.approx([20 * PS, 24 * PS, 20 * PS, 24 * PS])


def test_attribute_pulses_with_one_edge_swallowed():
    # one 70 ps pulse a period, after the falling edges only
    rises = [0.0, 125 * PS]
    falls = [62.5 * PS, 187.5 * PS]
    amp = [40 * PS, 102.5 * PS, 165 * PS, 227.5 * PS]
    det_falls = [143.5 * PS, 268.5 * PS]
    det_rises = [213.5 * PS, 338.5 * PS]
    found = characterise.attribute_pulses(rises, falls, amp, det_falls, det_rises)
    assert [item[0] for item in found] == [False, False]
    assert [item[3] for item in found] == pytest.approx([70 * PS, 70 * PS])


def test_attribute_pulses_ignores_a_pulse_with_no_cause():
    assert characterise.attribute_pulses([0.0], [], [200 * PS], [300 * PS], [320 * PS]) == []


def test_low_widths():
    assert characterise.low_widths([0.0, 62.5 * PS], [20 * PS, 84 * PS]) == pytest.approx([20 * PS, 21.5 * PS])


def test_folded_pulse_against_the_calibration_clock():
    assert characterise.folded_pulse(20 * PS) == pytest.approx(20 * PS)
    assert characterise.folded_pulse(100 * PS) == pytest.approx(25 * PS)
    assert characterise.folded_pulse(130 * PS) == pytest.approx(5 * PS)


# SLICER AND FLOPS
def test_resolve_fit_known_answer_either_sign():
    overdrives = [0.1, -0.03, 0.01, -0.003, 0.001]
    delays = [15 * PS + 1 * PS * math.log(0.1 / abs(v)) for v in overdrives]
    base, tau, largest = characterise.resolve_fit(overdrives, delays)
    assert base == pytest.approx(15 * PS)
    assert tau == pytest.approx(1 * PS)
    assert largest == pytest.approx(0.1)
    doubled = [15 * PS + 2 * PS * math.log(0.1 / abs(v)) for v in overdrives]
    assert characterise.resolve_fit(overdrives, doubled)[1] == pytest.approx(2 * PS)


def test_resolve_fit_rejects_a_decision_that_speeds_up():
    with pytest.raises(ValueError, match="slow down"):
        characterise.resolve_fit([0.1, 0.001], [20 * PS, 10 * PS])


def test_flop_window_from_an_unsorted_sweep():
    offsets = [6 * PS, -6 * PS, 0.0, 3 * PS, -3 * PS, 12 * PS]
    caught = [False, True, True, False, True, False]
    assert characterise.flop_window(offsets, caught) == pytest.approx((0.0, 3 * PS))


def test_flop_window_with_a_late_miss_inside():
    offsets = [-6 * PS, -3 * PS, 0.0, 3 * PS, 6 * PS]
    caught = [True, False, True, False, False]
    assert characterise.flop_window(offsets, caught) == pytest.approx((-6 * PS, 3 * PS))


def test_flop_window_must_start_caught_and_end_missed():
    with pytest.raises(ValueError):
        characterise.flop_window([0.0, 3 * PS], [False, False])
    with pytest.raises(ValueError):
        characterise.flop_window([0.0, 3 * PS], [True, True])


def sweep(width, caught_from, caught_to, starts):
    """Pulses of one width, caught where the start lies in [caught_from, caught_to]."""
    return [width] * len(starts), list(starts), [caught_from <= s <= caught_to for s in starts]


def test_pulse_windows_known_answer():
    starts = [n * 1.5 * PS for n in range(-10, 11)]
    w1, s1, c1 = sweep(20 * PS, -6 * PS, 6 * PS, starts)
    w2, s2, c2 = sweep(10 * PS, -1.5 * PS, 3 * PS, starts)
    w3, s3, c3 = sweep(5 * PS, 1.0, -1.0, starts)            # never caught
    windows = characterise.pulse_windows(w1 + w2 + w3, s1 + s2 + s3, c1 + c2 + c3)
    assert [w for w, _ in windows] == pytest.approx([5 * PS, 10 * PS, 20 * PS])
    assert windows[0][1] is None
    # limits halfway between the last caught and first missed start: 3 and 4.5 ps, and -3 and -1.5 ps
    assert windows[1][1] == pytest.approx((3.75 * PS, -2.25 * PS + 10 * PS))
    # a start limit of +6.75 ps and an end limit of -6.75 + 20 ps: not the width's half, and not swapped
    assert windows[2][1] == pytest.approx((6.75 * PS, -6.75 * PS + 20 * PS))


def test_pulse_windows_from_a_shuffled_sweep():
    starts = [n * 1.5 * PS for n in range(-10, 11)]
    widths, at, caught = sweep(20 * PS, -6 * PS, 6 * PS, starts)
    order = list(reversed(range(len(at))))
    shuffled = characterise.pulse_windows([widths[i] for i in order], [at[i] for i in order], [caught[i] for i in order])
    assert shuffled == characterise.pulse_windows(widths, at, caught)


def test_pulse_windows_rejects_a_broken_or_unbounded_sweep():
    starts = [n * 1.5 * PS for n in range(-4, 5)]
    widths, at, caught = sweep(20 * PS, -3 * PS, 3 * PS, starts)
    holed = list(caught)
    holed[4] = False
    with pytest.raises(ValueError, match="one run"):
        characterise.pulse_windows(widths, at, holed)
    with pytest.raises(ValueError, match="missed start"):
        characterise.pulse_windows(*sweep(20 * PS, -100 * PS, 3 * PS, starts))
    with pytest.raises(ValueError):
        characterise.pulse_windows(widths, at[:-1], caught)
    with pytest.raises(ValueError):
        characterise.pulse_windows(widths, [float("nan")] + at[1:], caught)


def test_pulse_table_and_limits_against_the_capture_instant():
    windows = [(10 * PS, None), (20 * PS, (4 * PS, 16 * PS)), (30 * PS, (6 * PS, 12 * PS))]
    table = characterise.pulse_table(windows, 2 * PS)
    assert table["capture_pulse_narrowest_s"] == pytest.approx(20 * PS)
    assert table["capture_pulse_start_s"] == pytest.approx([0.0, 2 * PS, 4 * PS])
    assert table["capture_pulse_end_s"] == pytest.approx([0.0, 14 * PS, 10 * PS])
    assert characterise.pulse_limits(table, 19 * PS) is None
    assert characterise.pulse_limits(table, 25 * PS) == pytest.approx((3 * PS, 12 * PS))
    assert characterise.pulse_limits(table, 50 * PS) == pytest.approx((4 * PS, 10 * PS))
    with pytest.raises(ValueError):
        characterise.pulse_table([(10 * PS, None)], 0.0)
    with pytest.raises(ValueError, match="above"):
        characterise.pulse_table([(10 * PS, (0.0, 5 * PS)), (20 * PS, None)], 0.0)


def test_calibration_stop_with_the_capture_flop_table():
    windows = [(10 * PS, None), (20 * PS, (0.0, 6 * PS)), (40 * PS, (0.0, 4 * PS))]
    table = characterise.pulse_table(windows, 0.0)
    # 1.5 spacings is 23.4 ps; a pulse of w must also end 6 - (w - 20) / 10 ps past the instant
    pulses = [0, 15 * PS, 24 * PS, 27 * PS, 29 * PS, 40 * PS]
    assert characterise.calibration_stop(pulses) == 2
    assert characterise.calibration_stop(pulses, table) == 4


def test_worst_window_both_orders():
    early, late = (-3 * PS, 0.0), (0.0, 6 * PS)
    assert characterise.worst_window(early, late) == pytest.approx((-3 * PS, 6 * PS))
    assert characterise.worst_window(late, early) == pytest.approx((-3 * PS, 6 * PS))


# PARAMETER FILE
def test_params_round_trip(tmp_path):
    params = characterise.read_params(SMOKE)
    path = tmp_path / "copy.params"
    characterise.write_params(path, params)
    again = characterise.read_params(path)
    assert again["clk_even_position_s"] == pytest.approx(params["clk_even_position_s"])
    assert again["pulse_victim"] == pytest.approx(params["pulse_victim"])
    assert len(again["ladder_tap_v"]) == 64


def test_params_missing_entry_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(line + "\n" for line in SMOKE.read_text().splitlines() if not line.startswith("slicer_tau_s")))
    with pytest.raises(ValueError, match="slicer_tau_s"):
        characterise.read_params(path)


def test_params_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(SMOKE.read_text().replace("slicer_tau_s = 4e-12", "slicer_tau_s = 4 ps"))
    with pytest.raises(ValueError, match="line"):
        characterise.read_params(path)


def test_params_gap_and_short_array_fail(tmp_path):
    text = SMOKE.read_text()
    gap = tmp_path / "gap.params"
    gap.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("ladder_tap_v[7] ")))
    with pytest.raises(ValueError, match="gaps"):
        characterise.read_params(gap)
    short = tmp_path / "short_array.params"
    short.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("ladder_tap_v[63] ")))
    with pytest.raises(ValueError, match="ladder_tap_v has 63"):
        characterise.read_params(short)


def test_params_not_finite_fails(tmp_path):
    path = tmp_path / "nan.params"
    path.write_text(SMOKE.read_text().replace("slicer_tau_s = 4e-12", "slicer_tau_s = nan"))
    with pytest.raises(ValueError, match="finite"):
        characterise.read_params(path)


def test_params_absent_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        characterise.read_params(tmp_path / "none.params")


def test_write_params_refuses_an_incomplete_set(tmp_path):
    with pytest.raises(BenchError, match="not measured"):
        characterise.write_params(tmp_path / "x.params", {"vddq": 0.7})


# MODEL BENCH OUTPUT
def test_figures_parse_numbers_only():
    text = "bursts = 1000\npick_ok_bursts = 998\nmodel_margin_mv = -3.25\nnote = high\nmodel_ber_log10 = -1.2e+01\n"
    found = model_bench.figures(text)
    assert found == {"bursts": 1000.0, "pick_ok_bursts": 998.0, "model_margin_mv": -3.25, "model_ber_log10": -12.0}


def test_need_fails_on_a_missing_figure():
    with pytest.raises(BenchError, match="pick_ok_bursts"):
        model_bench.need({"bursts": 1000.0}, ["bursts", "pick_ok_bursts"], "the run")


# ARRIVAL COUNTERS
def count_waves(fall_delay, rise_delay, gate_delay, enable_edges=(0.1e-9, 1.1e-9), amp_delay=10 * PS):
    """count_en and the two gate outputs for a line toggling every UI from 0.2 ns, with known delays."""
    time = np.arange(0.0, 1.3e-9, 0.25 * PS)
    falls = 0.2e-9 + np.arange(6) * 2 * characterise.UI
    rises = falls + characterise.UI
    vdd = 0.7
    open_at, stop_at = enable_edges
    count_en = np.where((time > open_at) & (time < stop_at), vdd, 0.0) if stop_at else np.where(time > open_at, vdd, 0.0)
    line_low = np.zeros_like(time, dtype=bool)
    for fall, rise in zip(falls, rises):
        line_low |= (time >= fall + fall_delay) & (time < rise + rise_delay)
    gate = (time > open_at + gate_delay) & ((time < stop_at + gate_delay) if stop_at else True)
    low_clk = np.where(gate & line_low, vdd, 0.0)
    high_clk = np.where(gate & ~line_low, vdd, 0.0)
    amp_low = np.zeros_like(time, dtype=bool)
    for fall, rise in zip(falls, rises):
        amp_low |= (time >= fall + amp_delay) & (time < rise + amp_delay)
    data = {"v(count_en)": count_en, "v(xedge.low_clk)": low_clk, "v(xedge.high_clk)": high_clk,
            "v(xedge.amp_out)": np.where(amp_low, 0.0, vdd)}
    return time, data, list(rises), list(falls), vdd


def test_count_timing_finds_each_delay():
    found = characterise.count_timing(*count_waves(40 * PS, 30 * PS, 20 * PS))
    assert found["count_delay_fall_s"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert found["count_gate_delay_s"] == pytest.approx(20 * PS, abs=0.5 * PS)


def test_count_timing_keeps_rise_and_fall_apart():
    found = characterise.count_timing(*count_waves(25 * PS, 50 * PS, 10 * PS))
    assert found["count_delay_fall_s"] == pytest.approx(25 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(50 * PS, abs=0.5 * PS)


def test_count_timing_takes_a_count_delay_past_one_ui():
    found = characterise.count_timing(*count_waves(80 * PS, 66 * PS, 32 * PS))
    assert found["count_delay_fall_s"] == pytest.approx(80 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(66 * PS, abs=0.5 * PS)


def test_count_timing_needs_a_window_that_shuts():
    with pytest.raises(BenchError):
        characterise.count_timing(*count_waves(40 * PS, 30 * PS, 20 * PS, enable_edges=(0.1e-9, None)))


def test_clock_reference_skips_the_power_up_rise_and_the_first_edge():
    time = np.arange(0.0, 1.6e-9, 0.25e-12)
    running = np.where(((time - 224e-12) % 500e-12) < 250e-12, 0.735, 0.0)
    first = (time > 700e-12) & (time < 724.5e-12)
    clk2g = np.where(time < 400e-12, np.clip(time / 60e-12, 0.0, 1.0) * 0.735, np.where(first, 0.0, running))
    phase, settled = characterise.clock_reference(time, clk2g, 0.735)
    assert phase == pytest.approx(224 * PS, abs=0.3 * PS)
    assert settled == pytest.approx([1224 * PS], abs=0.3 * PS)


def test_clock_reference_needs_a_settled_edge():
    time = np.arange(0.0, 1.2e-9, 1e-12)
    running = np.where(((time - 224e-12) % 500e-12) < 250e-12, 0.735, 0.0)
    clk2g = np.where(time < 400e-12, np.clip(time / 60e-12, 0.0, 1.0) * 0.735, running)
    with pytest.raises(BenchError, match="after the first"):
        characterise.clock_reference(time, clk2g, 0.735)


def test_clock_reference_fails_without_a_running_clock():
    time = np.arange(0.0, 1.2e-9, 1e-12)
    with pytest.raises(BenchError):
        characterise.clock_reference(time, np.clip(time / 60e-12, 0.0, 1.0) * 0.735, 0.735)


# MUX AT EVERY K
FIRST_PH0 = 57 * PS
EVEN_DELAY = [(20 + 0.3 * k) * PS for k in range(8)]
ODD_DELAY = [(24 - 0.2 * k) * PS for k in range(8)]
PH0O_DELAY = 25 * PS
PH0O_LOADED = 0.4 * PS         # ph0o later while a mux selects ph0 or ph4
LAUNCH = 30 * PS
PH4O_AFTER = 63.1 * PS          # ph4o after ph0o, a little over half a period


def selected(changes, when):
    return [k for start, k in changes if start <= when][-1]


def square(time, rises, width=characterise.UI, edge=4 * PS):
    """Pulses with linear edges that cross mid-supply exactly at each rise and a width later."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 0.7 * wave


def clock_run_waves(glitch=None, ph4o_after=PH4O_AFTER, later=0.0):
    changes = characterise.sel_changes()
    time = np.arange(0.0, characterise.CLOCK_STOP, 0.25 * PS)
    stop = time[-1]
    phase_rises = [np.arange(FIRST_PH0 + i * characterise.SPACING, stop, characterise.CLOCK) for i in range(8)]
    data = {"time": time}
    for i in range(8):
        data[f"v(xclock.ph{i})"] = square(time, phase_rises[i])
    bounds = [when for when, _ in changes[1:]] + [stop]
    even, odd = [], []
    for (start, k), end in zip(changes, bounds):
        even += [rise + EVEN_DELAY[k] + later for rise in phase_rises[k] if start < rise < end]
        odd += [rise + ODD_DELAY[k] + later for rise in phase_rises[(k + 4) % 8] if start < rise < end]
    ph0o = [rise + PH0O_DELAY + (PH0O_LOADED if selected(changes, rise) in (0, 4) else 0.0) for rise in phase_rises[0]]
    clk2g = [edge + LAUNCH for edge in ph0o if edge > 0.4e-9 and round((edge - ph0o[0]) / characterise.CLOCK) % 4 == 0]
    data["v(clk_even)"] = square(time, even)
    if glitch is not None:
        data["v(clk_even)"] += square(time, [glitch], width=8 * PS)
    data["v(clk_odd)"] = square(time, odd)
    data["v(ph0o)"] = square(time, ph0o)
    data["v(ph4o)"] = square(time, [edge + ph4o_after for edge in ph0o])
    data["v(clk2g)"] = square(time, clk2g, width=characterise.WORD / 2)
    for i in range(8):
        data[f"v(capclk{i})"] = data[f"v(xclock.ph{i})"]
    return data, changes


def test_sel_steps_through_every_k_once():
    changes = characterise.sel_changes()
    assert [k for _, k in changes] == list(range(8))
    assert np.diff([when for when, _ in changes[1:]]) == pytest.approx(characterise.CLOCK + characterise.SPACING)


def test_clock_positions_at_every_k_known_answer():
    data, changes = clock_run_waves()
    found = characterise.clock_figures(data, 0.7, changes)
    for k in range(8):
        ph0o = PH0O_DELAY + (PH0O_LOADED if k in (0, 4) else 0.0)
        even = k * characterise.SPACING + EVEN_DELAY[k] - ph0o - LAUNCH
        odd = ((k + 4) % 8) * characterise.SPACING + ODD_DELAY[k] - ph0o - LAUNCH
        assert found["clk_even_position_s"][k] == pytest.approx(even % characterise.CLOCK, abs=0.05 * PS)
        assert found["clk_odd_position_s"][k] == pytest.approx(odd % characterise.CLOCK, abs=0.05 * PS)


def test_handover_clock_positions_known_answer():
    data, changes = clock_run_waves()
    found = characterise.clock_figures(data, 0.7, changes)
    assert found["ph0o_position_s"] == pytest.approx(characterise.CLOCK - LAUNCH, abs=0.05 * PS)
    assert found["ph4o_position_s"] == pytest.approx(PH4O_AFTER - LAUNCH, abs=0.05 * PS)


def test_ph4o_power_up_edges_are_left_out():
    data, changes = clock_run_waves()
    data["v(ph4o)"] += square(data["time"], [characterise.lane.RESET_RELEASE + 90 * PS], width=20 * PS)
    found = characterise.clock_figures(data, 0.7, changes)
    assert found["ph4o_position_s"] == pytest.approx(PH4O_AFTER - LAUNCH, abs=0.05 * PS)


def test_ph4o_off_half_a_period_fails():
    data, changes = clock_run_waves(ph4o_after=PH4O_AFTER + 20 * PS)
    with pytest.raises(BenchError, match="ph4o"):
        characterise.clock_figures(data, 0.7, changes)
    data, changes = clock_run_waves()
    data["v(ph4o)"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError, match="ph4o"):
        characterise.clock_figures(data, 0.7, changes)


def test_mux_edges_pair_each_phase_with_its_output():
    data, changes = clock_run_waves()
    phases = [np.arange(FIRST_PH0 + i * characterise.SPACING, 1.6e-9, characterise.CLOCK) for i in range(8)]
    rises = characterise.waves.crossings(data["time"], data["v(clk_odd)"], 0.35, "rise")
    pairs = characterise.mux_edges(phases, rises, changes, data["time"][-1], odd=True)
    assert [output - rise for rise, output in pairs] == pytest.approx(ODD_DELAY, abs=0.05 * PS)
    assert [round((rise - FIRST_PH0) / characterise.SPACING) % 8 for rise, _ in pairs] == [(k + 4) % 8 for k in range(8)]


def test_an_output_after_the_sel_step_is_paired_with_its_phase():
    data, changes = clock_run_waves(later=30 * PS)
    phases = [np.arange(FIRST_PH0 + i * characterise.SPACING, 1.6e-9, characterise.CLOCK) for i in range(8)]
    rises = characterise.waves.crossings(data["time"], data["v(clk_even)"], 0.35, "rise")
    pairs = characterise.mux_edges(phases, rises, changes, data["time"][-1], odd=False)
    assert [output - rise for rise, output in pairs] == pytest.approx([d + 30 * PS for d in EVEN_DELAY], abs=0.05 * PS)
    characterise.check_sel_switches(phases, pairs, changes)


def test_a_sel_step_before_the_new_phase_rises_fails():
    data, changes = clock_run_waves()
    early = [(when - 30 * PS if k == 5 else when, k) for when, k in changes]
    phases = [np.arange(FIRST_PH0 + i * characterise.SPACING, 1.6e-9, characterise.CLOCK) for i in range(8)]
    evens = characterise.mux_edges(phases, characterise.waves.crossings(data["time"], data["v(clk_even)"], 0.35, "rise"),
                                   changes, data["time"][-1], odd=False)
    with pytest.raises(BenchError, match="sel steps to 5"):
        characterise.check_sel_switches(phases, evens, early)


def test_a_glitch_at_a_sel_step_fails():
    changes = characterise.sel_changes()
    data, _ = clock_run_waves(glitch=changes[3][0] + 50 * PS)
    with pytest.raises(BenchError, match="twice"):
        characterise.clock_figures(data, 0.7, changes)


def test_a_mux_that_stops_fails():
    data, changes = clock_run_waves()
    data["v(clk_odd)"] = np.where(data["time"] < 1.0e-9, data["v(clk_odd)"], 0.0)
    with pytest.raises(BenchError, match="clk_odd does not follow"):
        characterise.clock_figures(data, 0.7, changes)


def test_a_sel_step_outside_the_safe_window_fails():
    data, changes = clock_run_waves()
    late = [(when + 30 * PS if k == 5 else when, k) for when, k in changes]
    phases = [np.arange(FIRST_PH0 + i * characterise.SPACING, 1.6e-9, characterise.CLOCK) for i in range(8)]
    evens = characterise.mux_edges(phases, characterise.waves.crossings(data["time"], data["v(clk_even)"], 0.35, "rise"),
                                   changes, data["time"][-1], odd=False)
    characterise.check_sel_switches(phases, evens, changes)
    with pytest.raises(BenchError, match="sel steps to 5"):
        characterise.check_sel_switches(phases, evens, late)


def test_launch_delay_must_be_steady():
    assert characterise.launch_delay([1.03e-9, 1.53e-9], [1.0e-9, 1.125e-9, 1.5e-9]) == pytest.approx(30 * PS)
    with pytest.raises(BenchError):
        characterise.launch_delay([1.03e-9, 1.535e-9], [1.0e-9, 1.5e-9])


def test_clock_run_carries_the_receive_and_transmit_paths(monkeypatch):
    asked = []
    monkeypatch.setattr(characterise.lane, "stand_in_loads",
                        lambda corner, blocks, nets=(): asked.append((list(blocks), list(nets))) or ["* stand-ins"])
    corner = types.SimpleNamespace(vdd=0.7, vddq=0.7)
    lines = "\n".join(characterise.clock_loads(corner)).splitlines()
    instances = [line.split()[-1] for line in lines if line.lower().startswith("x")]
    assert sorted(instances) == ["rxpath", "txpath"]
    assert asked == [(["edgepath"], [f"rx{i}" for i in range(8)] + ["clk2g", "clk1g"])]
    for net in ("clk_even", "clk_odd", "ph0o", "ph4o", "clk4g", "clk2g"):
        assert any(net in line.split()[1:] for line in lines if line.lower().startswith("x"))


def test_count_timing_takes_the_opening_when_the_shut_waits_for_the_line():
    time, data, rises, falls, vdd = count_waves(40 * PS, 30 * PS, 35 * PS)
    data["v(xedge.high_clk)"] = np.where(time > 1.0e-9, vdd, data["v(xedge.high_clk)"])
    found = characterise.count_timing(time, data, rises, falls, vdd)
    assert found["count_gate_delay_s"] == pytest.approx(35 * PS, abs=0.5 * PS)


def test_count_timing_takes_a_count_delay_past_two_ui():
    found = characterise.count_timing(*count_waves(140 * PS, 130 * PS, 60 * PS, amp_delay=50 * PS))
    assert found["count_delay_fall_s"] == pytest.approx(140 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(130 * PS, abs=0.5 * PS)
    assert found["count_gate_delay_s"] == pytest.approx(60 * PS, abs=0.5 * PS)


def test_count_timing_passes_over_a_line_crossing_the_amplifier_ignores():
    time, data, rises, falls, vdd = count_waves(40 * PS, 30 * PS, 20 * PS)
    found = characterise.count_timing(time, data, rises + [0.95e-9], falls + [0.94e-9], vdd)
    assert found["count_delay_fall_s"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(30 * PS, abs=0.5 * PS)


def test_count_timing_fails_on_a_missed_pulse():
    time, data, rises, falls, vdd = count_waves(40 * PS, 30 * PS, 20 * PS)
    data["v(xedge.low_clk)"] = np.where(time > 0.7e-9, 0.0, data["v(xedge.low_clk)"])
    with pytest.raises(BenchError, match="no low_clk pulse"):
        characterise.count_timing(time, data, rises, falls, vdd)


def swallowed_pulse(index, width=15 * PS, fall_delay=40 * PS, rise_delay=30 * PS, amp_delay=10 * PS):
    """count_waves with the amplifier's low pulse number index cut to width and both gate outputs
    left without it, as the count gate leaves a runt."""
    time, data, rises, falls, vdd = count_waves(fall_delay, rise_delay, 20 * PS, amp_delay=amp_delay)
    fall, rise = falls[index], rises[index]
    runt = (time >= fall + amp_delay + width) & (time < rise + amp_delay)
    data["v(xedge.amp_out)"] = np.where(runt, vdd, data["v(xedge.amp_out)"])
    held = (time >= fall + fall_delay) & (time < rise + rise_delay)
    data["v(xedge.low_clk)"] = np.where(held, 0.0, data["v(xedge.low_clk)"])
    data["v(xedge.high_clk)"] = np.where(held, vdd, data["v(xedge.high_clk)"])
    return time, data, rises, falls, vdd


def test_count_timing_passes_over_a_leading_runt_that_the_gate_swallows():
    found = characterise.count_timing(*swallowed_pulse(0))
    assert found["count_delay_fall_s"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert found["count_delay_rise_s"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert found["count_gate_delay_s"] == pytest.approx(20 * PS, abs=0.5 * PS)


def test_count_timing_fails_on_a_short_pulse_missed_inside_the_burst():
    with pytest.raises(BenchError, match="no low_clk pulse"):
        characterise.count_timing(*swallowed_pulse(3))


def test_count_timing_fails_on_a_missed_leading_pulse_of_full_width():
    with pytest.raises(BenchError, match="no low_clk pulse"):
        characterise.count_timing(*swallowed_pulse(0, width=62.5 * PS))


# PARAMETER COMPARISON
def compared(before, after):
    rows, differing = characterise.compare_params(before, after)
    return {group: (change, name) for group, _, change, name in rows}, differing


def test_compare_gives_each_groups_largest_change_in_its_unit_both_orders():
    before = characterise.read_params(SMOKE)
    after = {name: list(value) if isinstance(value, list) else value for name, value in before.items()}
    after["pulse_victim"][3] += 0.2e-3
    after["pulse_neighbour_b"][5] -= 0.05e-3
    after["clk_even_position_s"][2] -= 0.5e-12
    after["retime_setup_s"] += 3e-12
    for first, second in ((before, after), (after, before)):
        found, differing = compared(first, second)
        assert found["line"][0] == pytest.approx(0.2, rel=1e-6) and found["line"][1] == "pulse_victim"
        assert found["clocks"][0] == pytest.approx(0.5, rel=1e-6) and found["clocks"][1] == "clk_even_position_s"
        assert found["flops"][0] == pytest.approx(3.0, rel=1e-6)
        assert found["legs"][0] == 0.0 and found["edge path"][0] == 0.0
        assert differing == []


def test_compare_lists_a_fixed_entry_that_differs():
    before = characterise.read_params(SMOKE)
    after = dict(before, slicer_noise_v=2 * before["slicer_noise_v"])
    assert compared(before, after)[1] == ["slicer_noise_v"]


def test_compare_refuses_unequal_sets():
    before = characterise.read_params(SMOKE)
    with pytest.raises(ValueError, match="only one set"):
        characterise.compare_params(before, dict(before, pulse_code=23))
    with pytest.raises(ValueError, match="entries"):
        characterise.compare_params(before, dict(before, pulse_victim=before["pulse_victim"][:-1]))
    with pytest.raises(ValueError, match="no group"):
        characterise.compare_params(dict(before, stray_s=1.0), dict(before, stray_s=1.0))


def test_compare_of_a_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "model.params"
    garbled.write_text(SMOKE.read_text().replace("slicer_tau_s = 4e-12", "slicer_tau_s = 4 ps"))
    assert characterise.compare_main(SMOKE, garbled) == 1
    assert "not a 'name = value' line" in capsys.readouterr().err
    assert characterise.compare_main(SMOKE, SMOKE) == 0
