import pathlib
import shutil
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import pick_arrivals as pick  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = pick.UI
PS = 1e-12


# SNAPSHOT DECODE
def test_trailing_edges_read_capture7_first():
    assert pick.trailing_edges("00100111") == [2, 5]
    assert pick.trailing_edges("11100100") == [2, 7]


def test_decode_rounds_to_the_earlier_phase():
    assert pick.decode("00100111") == (1, 3)          # edges 2 and 5
    assert pick.decode("11011001") == (0, 4)          # edges 0 and 4
    assert pick.decode("00111001") == (0, 5)          # edges 0 and 5
    assert pick.decode("01110111") == (2, 4)          # edges 2 and 6


def test_decode_drops_bubbles():
    assert pick.decode("10101011") == (None, None)    # three runs
    assert pick.decode("01111111") == (None, None)    # one run
    assert pick.decode("01111101") == (None, 6)       # edges 0 and 6


@pytest.mark.parametrize("text", ["0010011", "001001111", "0010a111", ""])
def test_garbled_snapshot_fails(text):
    with pytest.raises(ValueError):
        pick.trailing_edges(text)


def test_snapshots_sampled_on_clk2g():
    time = np.arange(0, 2e-9, 1 * PS)
    clk2g = np.where((time % 500e-12) < 250e-12, 0.0, 0.7)
    data = {"time": time, "v(clk2g)": clk2g}
    pattern = "00100111"
    for i in range(8):
        level = 0.7 if pattern[7 - i] == "1" else 0.0
        data[f"v(cap{i})"] = np.where(time > 1.2e-9, level, 0.7)
    _, lines = pick.lane.snapshots(data, 0.7, 0.0)
    assert lines == ["11111111", "11111111", pattern, pattern]


def test_replay_of_a_known_file(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    lines = [line for line in (CASES / "snapshots_edges_2_5.txt").read_text().splitlines() if not line.startswith("#")]
    assert pick.replay(tmp_path, lines) == (1, 7, 0)


def test_replay_of_a_garbled_file_fails(tmp_path):
    with pytest.raises(pick.PickError):
        pick.replay(tmp_path, ["11111111", "0010x111"])


# ARRIVAL SEARCH
def result(arrival, edges):
    edges = sorted(edges)
    return {"arrival": arrival, "k": 0, "edges": edges, "apart": edges[1] - edges[0]}


def test_search_stops_once_five_apart_is_seen():
    seen = [result(0.0, [1, 5]), result(3 * PS, [1, 6]), result(6 * PS, [2, 6])]
    assert pick.next_arrival(seen) is None
    assert pick.next_arrival(seen[::-1]) is None


def test_search_moves_three_apart_round_to_phase_five():
    seen = [result(0.0, [1, 5]), result(3 * PS, [2, 5]), result(6 * PS, [2, 6])]
    assert pick.next_arrival(seen) == pytest.approx(3 * PS + 3 * pick.PHASE)
    seen = [result(0.0, [0, 3])]
    assert pick.next_arrival(seen) == pytest.approx(5 * pick.PHASE)


def test_search_does_not_repeat_an_arrival():
    seen = [result(0.0, [0, 3]), result(5 * pick.PHASE, [0, 3])]
    assert pick.next_arrival(seen) == pytest.approx(10 * pick.PHASE)
    seen = [result(0.0, [0, 3]), result(5 * pick.PHASE, [0, 3]), result(10 * pick.PHASE, [0, 4])]
    assert pick.next_arrival(seen) not in [entry["arrival"] for entry in seen]


def test_search_halves_the_gap_where_both_edges_moved():
    seen = [result(0.0, [1, 5]), result(3 * PS, [1, 5]), result(6 * PS, [2, 6]), result(9 * PS, [2, 6])]
    assert pick.next_arrival(seen) == pytest.approx(4.5 * PS)
    assert pick.next_arrival(seen[::-1]) == pytest.approx(4.5 * PS)


def test_search_wraps_past_the_last_arrival():
    step = pick.PHASE / 5
    seen = [result(index * step, [1, 5]) for index in range(5)]
    assert pick.next_arrival(seen) == pytest.approx(4.5 * step)


# EYE FROM A PULSE
def test_superpose_adds_the_tail_of_earlier_bits():
    response = np.array([-1.0, -1.0, -0.5, -0.5])
    line = pick.superpose(response, 0.7, [1, 0, 0, 1], per_ui=2)
    assert line == pytest.approx([0.7, 0.7, -0.3, -0.3, -0.8, -0.8, 0.2, 0.2])


@pytest.mark.parametrize("bits, per_ui", [([1, 2], 2), ([], 2), ([1, 0], 2.5), ([[1, 0]], 2)])
def test_superpose_rejects_bad_input(bits, per_ui):
    with pytest.raises(ValueError):
        pick.superpose(np.array([-1.0, -1.0]), 0.7, bits, per_ui)


def trapezoid_pulse(at, delay, depth, edge=15 * PS, stop=6e-9):
    time = np.arange(0, stop, 0.5 * PS)
    start = at + delay
    down = np.clip((time - (start - edge / 2)) / edge, 0, 1)
    up = np.clip((time - (start + UI - edge / 2)) / edge, 0, 1)
    return time, 0.7 - depth * (down - up)


def test_pulse_response_from_the_idle_level():
    time, wave = trapezoid_pulse(1e-9, 100 * PS, 0.35)
    grid, response, idle = pick.pulse_response(time, wave, 1e-9, 0.8e-9, UI / 32)
    assert idle == pytest.approx(0.7)
    assert np.interp(100 * PS + UI / 2, grid, response) == pytest.approx(-0.35)
    with pytest.raises(ValueError):
        pick.pulse_response(time, wave, 7e-9, 0.8e-9, UI / 32)


def test_eye_centre_follows_the_line_delay(tmp_path):
    # With 15 ps edges from 0.35 to 0.7 V the eye opens where a rising edge crosses vref_lo
    # and closes where a falling edge crosses vref_hi, both a little before the bit boundary.
    corner = types.SimpleNamespace(vddq=0.7, folder=tmp_path)
    vref_hi = pick.tap_volts(pick.VREF_CODE + pick.H1_TAPS, 0.7)
    vref_lo = pick.tap_volts(pick.VREF_CODE - pick.H1_TAPS, 0.7)
    opens = -7.5 * PS + 15 * PS * (vref_lo - 0.35) / 0.35
    closes = UI - 7.5 * PS + 15 * PS * (0.7 - vref_hi) / 0.35
    for delay in (300 * PS, 340 * PS):
        time, wave = trapezoid_pulse(pick.PULSE_AT, delay, 0.35)
        centre, width, best = pick.eye_centre(corner, time, wave)
        assert centre == pytest.approx(delay + (opens + closes) / 2, abs=0.3 * PS)
        assert width == pytest.approx((closes - opens) / UI, abs=0.01)
        assert best == pytest.approx(0.7 - vref_hi, abs=1e-3)


# SLICER DECISION
def sweep_record(instants, vdd=0.7):
    """Slicer outputs as slicers deciding on the input at the given instants after their clocks would give them."""
    offsets = pick.sweep_offsets()
    even_clocks = [pick.SWEEP_START + 40 * PS + (2 * n + 1) * pick.CLOCK for n in range(pick.SWEEP_POINTS)]
    time = np.arange(0, even_clocks[-1] + 3 * pick.CLOCK, 0.5 * PS)
    data = {"time": time}
    for parity, net in enumerate(("even", "odd")):
        clocks = [when + parity * UI for when in even_clocks]
        phase = (time - clocks[0]) % pick.CLOCK
        data[f"v(clk_{net})"] = np.where(phase < pick.CLOCK / 2, vdd, 0.0)
        for rising in (True, False):
            tag = f"{net}_{'rise' if rising else 'fall'}"
            outp = np.full(time.shape, 0.0 if rising else vdd)
            for clock, offset_s in zip(clocks, offsets):
                caught = offset_s < instants[tag]
                high = caught if rising else not caught
                window = (time > clock + 40 * PS) & (time <= clock + pick.CLOCK + 40 * PS)
                outp[window] = vdd if high else 0.0
            data[f"v(out_{tag})"] = outp
            data[f"v(outn_{tag})"] = vdd - outp
    return data, offsets, even_clocks


INSTANTS = {"even_rise": 5.1 * PS, "even_fall": 8.9 * PS, "odd_rise": -9.1 * PS, "odd_fall": 1.1 * PS}


def test_decision_delay_known_answer():
    data, offsets, clocks = sweep_record(INSTANTS)
    found = pick.decision_delay(data, 0.7, offsets, clocks)
    for tag, instant in INSTANTS.items():
        assert found[tag] == pytest.approx(instant, abs=1.0 * PS)


def test_decision_delay_of_a_garbled_output_fails():
    data, offsets, clocks = sweep_record(INSTANTS)
    data["v(out_even_rise)"] = np.full(data["time"].shape, 0.35)
    with pytest.raises(ValueError):
        pick.decision_delay(data, 0.7, offsets, clocks)
    data, offsets, clocks = sweep_record(INSTANTS)
    del data["v(out_odd_fall)"]
    with pytest.raises(KeyError):
        pick.decision_delay(data, 0.7, offsets, clocks)


def test_a_stuck_slicer_fails():
    data, offsets, clocks = sweep_record(INSTANTS)
    data["v(out_odd_rise)"] = np.zeros(data["time"].shape)
    data["v(outn_odd_rise)"] = np.full(data["time"].shape, 0.7)
    with pytest.raises(ValueError):
        pick.decision_delay(data, 0.7, offsets, clocks)


def test_flip_fit_of_a_monotone_sweep_in_any_order():
    instants = np.arange(-6, 12, 2) * PS
    caught = np.where(instants < 3 * PS, 1, -1)
    assert pick.flip_fit(instants, caught) == (pytest.approx(3 * PS), 0)
    order = np.random.default_rng(1).permutation(len(instants))
    assert pick.flip_fit(instants[order], caught[order]) == (pytest.approx(3 * PS), 0)


# the read at ss, odd slicer on rising steps, instants in ps
SS_ODD_RISE = ([-22.1, -20.1, -18.1, -16.1, -14.3, -12.3, -10.3, -8.3, -6.4, -4.4, -2.4, -0.4, 1.7, 3.7, 5.7, 7.7,
                9.4, 11.4, 13.4, 15.4], [1, 1, 1, 1, 1, 1, -1, -1, 1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1])


def test_flip_fit_of_an_unordered_sweep_in_both_orders():
    instants, caught = np.array(SS_ODD_RISE[0]) * PS, np.array(SS_ODD_RISE[1])
    for order in (np.arange(len(caught)), np.arange(len(caught))[::-1]):
        assert pick.flip_fit(instants[order], caught[order]) == (pytest.approx(-11.3 * PS), 1)
    # the stray catch on the late side moves the fit the other way
    mirrored = np.array([1, 1, 1, 1, 1, 1, 1, -1, -1, 1, -1, -1])
    assert pick.flip_fit(np.arange(12) * 2 * PS, mirrored) == (pytest.approx(13 * PS), 1)
    assert pick.flip_fit(np.arange(12)[::-1] * 2 * PS, mirrored[::-1]) == (pytest.approx(13 * PS), 1)


def test_flip_fit_takes_the_middle_of_tied_fits():
    # flips after 4 ps and after 8 ps each disagree with one decision
    assert pick.flip_fit(np.arange(8) * 2 * PS, np.array([1, 1, 1, -1, 1, -1, -1, -1])) == (pytest.approx(7 * PS), 1)
    assert pick.flip_fit(np.arange(8)[::-1] * 2 * PS, np.array([-1, -1, -1, 1, -1, 1, 1, 1])) \
        == (pytest.approx(7 * PS), 1)


def test_flip_fit_limits_the_disagreements():
    caught = np.array([1, 1, -1, 1, -1, 1, -1, 1, -1, -1])
    with pytest.raises(ValueError):
        pick.flip_fit(np.arange(10) * 2 * PS, caught)
    assert pick.flip_fit(np.arange(10) * 2 * PS, caught, most=3)[1] == 3


@pytest.mark.parametrize("caught", [
    [-1, -1, -1, 1, 1, 1],          # caught only late: the sense is reversed
    [1, 1, 1, 1, 1, 1],             # never missed
    [-1, 1, 1, 1, -1, -1],          # starts missed
    [1, 1, -1, -1, -1, 1],          # ends caught
    [1, 1, 0, -1, -1, -1],          # no decision
    [1, 1, -1, -1, -1],             # one decision short
])
def test_flip_fit_rejects(caught):
    with pytest.raises(ValueError):
        pick.flip_fit(np.arange(6) * 2 * PS, np.array(caught))


def test_flip_fit_rejects_missing_or_repeated_instants():
    with pytest.raises(ValueError):
        pick.flip_fit([0.0, np.nan, 2 * PS, 3 * PS], [1, 1, -1, -1])
    with pytest.raises(ValueError):
        pick.flip_fit([0.0, PS, PS, 3 * PS], [1, 1, -1, -1])
    with pytest.raises(ValueError):
        pick.flip_fit([], [])


def test_mux_delay_per_selected_phase():
    vdd = 0.7
    time = np.arange(0, 3e-9, 0.5 * PS)
    data = {"time": time}
    for i in range(8):
        phase = (time - i * pick.PHASE) % pick.CLOCK
        data[f"v(xclock.ph{i})"] = np.where(phase < pick.CLOCK / 2, vdd, 0.0)
    switch = 1.5e-9
    even = np.where(time < switch, (time - 20 * PS) % pick.CLOCK, (time - 3 * pick.PHASE - 23 * PS) % pick.CLOCK)
    data["v(clk_even)"] = np.where(even < pick.CLOCK / 2, vdd, 0.0)
    found = pick.mux_delays(data, vdd, [(0.0, 0), (switch, 3)], time[-1])
    assert found[0] == pytest.approx(20 * PS, abs=1 * PS)
    assert found[3] == pytest.approx(23 * PS, abs=1 * PS)


# OFFSET
def test_arrival_offset_known_answer_and_sign():
    rises = np.arange(40) * pick.CLOCK + 10 * PS
    value, spread = pick.arrival_offset(rises, 0.0, 341 * PS, 30 * PS, 1e-9)
    assert value == pytest.approx((10 + 30 - 341) * PS / UI + 5)
    assert spread == pytest.approx(0, abs=1e-9)
    later, _ = pick.arrival_offset(rises, 0.0, 341 * PS, 40 * PS, 1e-9)
    assert later - value == pytest.approx(10 * PS / UI)
    earlier_arrival, _ = pick.arrival_offset(rises, 5 * PS, 341 * PS, 30 * PS, 1e-9)
    assert earlier_arrival - value == pytest.approx(-5 * PS / UI)


def test_arrival_offset_without_clocks_fails():
    with pytest.raises(ValueError):
        pick.arrival_offset([1e-10], 0.0, 341 * PS, 30 * PS, 0.0)


def test_signed_worst_in_both_orders():
    values = [0.10, -0.21, 0.15]
    assert pick.signed_worst(values) == pytest.approx(-0.21)
    assert pick.signed_worst(values[::-1]) == pytest.approx(-0.21)
    assert pick.signed_worst([0.3, -0.1]) == pytest.approx(0.3)
    assert pick.signed_worst([-0.1, 0.3]) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_signed_worst_rejects(values):
    with pytest.raises(ValueError):
        pick.signed_worst(values)


# FIN LOADS
def test_fin_loads_through_a_level():
    cells = pick.subcircuits((CASES / "fin_loads.sp").read_text())
    assert pick.gate_fins(cells, "buffer", "a") == [("nmos_rvt", 2), ("pmos_rvt", 3)]
    assert sorted(pick.level_loads(cells, "level", "clk")) == [("nmos_lvt", 4), ("nmos_rvt", 2), ("nmos_rvt", 2),
                                                               ("pmos_rvt", 3), ("pmos_rvt", 3)]
    assert pick.level_loads(cells, "level", "clk", skip=("buffer",)) == [("nmos_lvt", 4)]
    lines = pick.fin_load("x", "clk", [("pmos_rvt", 3), ("nmos_lvt", 4), ("pmos_rvt", 2)])
    assert lines == ["Nload_x_nmos_lvt 0 clk 0 0 nmos_lvt l=20n nfin=4",
                     "Nload_x_pmos_rvt vdd clk vdd vdd pmos_rvt l=20n nfin=5"]


@pytest.mark.parametrize("level, port", [("level", "nowhere"), ("missing", "clk"), ("broken", "clk")])
def test_fin_loads_reject(level, port):
    cells = pick.subcircuits((CASES / "fin_loads.sp").read_text())
    with pytest.raises(pick.PickError):
        pick.level_loads(cells, level, port)


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pick.PickError):
        pick.corner_from_environment()


def test_idle_line_sets_every_channel_node():
    text = (CASES / "channel_short.sp").read_text()
    assert pick.idle_line(text, 0.7) == ".ic v(dram_pad)=0.7000 v(pad)=0.7000 v(xchannel.v1)=0.7000"
    with pytest.raises(pick.PickError):
        pick.idle_line(text.replace("channel near_a", "line near_a"), 0.7)


def test_edge_reference_keeps_only_the_vref_edge_mux():
    text = (CASES / "vrefgen_short.sp").read_text()
    cells = pick.subcircuits(text)
    kept = pick.edge_reference(text, cells)
    assert kept.splitlines()[0] == ".subckt vrefgen_edge vddq rc0 ec0 vref vref_edge mid vdd vss"
    assert "Xladder" in kept and "Xedge tap0 tap1 ec0 vref_edge vdd vss tap_mux" in kept and "Cw0" in kept
    assert "Xref" not in kept
    with pytest.raises(pick.PickError):
        pick.edge_reference(text.replace("ec0 vref_edge vdd vss tap_mux", "ec0 vref_spare vdd vss tap_mux"), cells)
    with pytest.raises(pick.PickError):
        pick.edge_reference(text.replace("Xref tap0 tap1 rc0", "Xref tap0 rc0"), cells)


def test_arrival_offsets_use_the_picked_phase():
    vdd = 0.7
    time = np.arange(0, 3e-9, 0.5 * PS)
    data = {"time": time}
    for i in range(8):
        phase = (time - i * pick.PHASE - 10 * PS) % pick.CLOCK
        data[f"v(xclock.ph{i})"] = np.where(phase < pick.CLOCK / 2, vdd, 0.0)
    results = [{"arrival": pick.ARRIVAL, "data": data, "k": 2, "snapshot": "11100110", "apart": 4},
               {"arrival": pick.ARRIVAL, "data": data, "k": 3, "snapshot": "11001110", "apart": 4}]
    found = pick.arrival_offsets(results, vdd, 341 * PS, {2: 20 * PS, 3: 20 * PS}, 4 * PS)
    first = (pick.ARRIVAL - 10 * PS - 2 * pick.PHASE - 20 * PS - 4 * PS + 341 * PS) / UI
    assert found[0]["offset_ui"] == pytest.approx(-(first - round(first)), abs=0.01)
    assert found[1]["offset_ui"] - found[0]["offset_ui"] == pytest.approx(0.25, abs=0.01)
    with pytest.raises(pick.PickError):
        pick.arrival_offsets(results, vdd, 341 * PS, {2: 20 * PS}, 4 * PS)


def test_preamble_lag_known_answer_and_sign():
    time = np.arange(0, 2e-9, 0.5 * PS)
    arrival = 100 * PS
    for delay in (300 * PS, 310 * PS):
        pad = 0.525 + 0.1 * np.sin(np.pi * (time - arrival - delay) / UI)
        lag = pick.preamble_lag(time, pad, 0.525, arrival, 341 * PS, 0.5e-9)
        expected = (341 * PS - delay - UI / 2) / UI
        assert lag == pytest.approx(expected - round(expected), abs=0.01)
    with pytest.raises(ValueError):
        pick.preamble_lag(time, np.full(time.shape, 0.7), 0.525, arrival, 341 * PS, 0.5e-9)


# ARRIVALS MOVED BY WHOLE PHASES
def test_three_apart_moves_round_the_wrap():
    assert pick.phases_to_five_apart([2, 5]) == 3          # to 5 and 0
    assert pick.phases_to_five_apart([0, 3]) == -2         # to 6 and 1
    assert pick.phases_to_five_apart([3, 6]) == 2          # to 5 and 0
    assert pick.phases_to_five_apart([1, 6]) == 0          # already read five apart
    assert pick.phases_to_five_apart([0, 4]) == 0
    assert pick.phases_to_five_apart(None) == 0


def test_moves_count_from_the_unmoved_arrival():
    # edges 5 and 0 seen after a move of 3 phases stand for 2 and 5
    assert pick.phases_to_five_apart([0, 5], shift=3) == 3
    assert pick.phases_to_five_apart([0, 5], shift=-3) == -2
    assert pick.unshifted({"arrival": 10 * pick.PHASE, "shift": 3, "edges": [0, 5]})["edges"] == [5, 2]
    assert pick.unshifted({"arrival": 10 * pick.PHASE, "shift": 3, "edges": [0, 5]})["arrival"] == \
        pytest.approx(7 * pick.PHASE)


@pytest.mark.parametrize("edges", [[2, 9], [-1, 3], [1.5, 4.5]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        pick.phases_to_five_apart(edges)


# SWEEP DEALT OVER RUNS
def test_sweep_shares_cover_the_sweep_once():
    shares = pick.sweep_shares([0.6e-9], 4)
    assert len(shares) == 4
    together = np.sort(np.concatenate([offsets for offsets, _ in shares]))
    assert together == pytest.approx(pick.sweep_offsets())
    for offsets, clocks in shares:
        assert len(clocks) == len(offsets)
        assert clocks[0] == pytest.approx(0.6e-9 + pick.CLOCK)
        assert np.diff(clocks) == pytest.approx(2 * pick.CLOCK)
    with pytest.raises(ValueError):
        pick.sweep_shares([0.6e-9], 0)
    with pytest.raises(pick.PickError):
        pick.sweep_shares([], 4)


def split_record(data, offsets, clocks, parts):
    return [(data, offsets[share::parts], clocks[share::parts]) for share in range(parts)]


def test_decision_delay_from_a_dealt_sweep():
    data, offsets, clocks = sweep_record(INSTANTS)
    records = split_record(data, offsets, clocks, 4)
    for order in (records, records[::-1]):
        found = pick.merged_decision_delay(order, 0.7)
        for tag, instant in INSTANTS.items():
            assert found[tag] == pytest.approx(instant, abs=1.0 * PS)


def test_dealt_sweep_counts_a_stray_decision():
    data, offsets, clocks = sweep_record(INSTANTS)
    stray = int(np.argmin(np.abs(offsets - (INSTANTS["odd_rise"] - 4 * PS))))
    window = (data["time"] > clocks[stray] + UI + 40 * PS) & (data["time"] <= clocks[stray] + UI + pick.CLOCK + 40 * PS)
    data["v(out_odd_rise)"][window] = 0.0
    data["v(outn_odd_rise)"][window] = 0.7
    records = split_record(data, offsets, clocks, 4)
    for order in (records, records[::-1]):
        found, misses = pick.decision_sweep(order, 0.7)
        assert misses == {"even_rise": 0, "even_fall": 0, "odd_rise": 1, "odd_fall": 0}
        for tag, instant in INSTANTS.items():
            assert found[tag] == pytest.approx(instant, abs=1.0 * PS)


def test_dealt_sweep_fails_when_a_run_ends_early_or_is_missing():
    data, offsets, clocks = sweep_record(INSTANTS)
    cut = {name: values[data["time"] < clocks[-1]] for name, values in data.items()}
    with pytest.raises(ValueError):
        pick.merged_decision_delay([(cut, offsets, clocks)], 0.7)
    with pytest.raises(ValueError):
        pick.merged_decision_delay([], 0.7)


# CLOCK DELAY IN A RUN
def phase_clocks(delay, stop=3e-9, vdd=0.7):
    time = np.arange(0, stop, 0.5 * PS)
    data = {"time": time}
    for i in range(8):
        data[f"v(xclock.ph{i})"] = np.where((time - i * pick.PHASE - 10 * PS) % pick.CLOCK < pick.CLOCK / 2, vdd, 0.0)
    data["v(clk_even)"] = np.where((time - 10 * PS - delay) % pick.CLOCK < pick.CLOCK / 2, vdd, 0.0)
    return data


def test_clock_delay_known_answer():
    assert pick.clock_delay(phase_clocks(23 * PS), 0.7, 0.5e-9, 2.5e-9) == pytest.approx(23 * PS, abs=0.5 * PS)
    assert pick.clock_delay(phase_clocks(46 * PS), 0.7, 0.5e-9, 2.5e-9) == pytest.approx(46 * PS, abs=0.5 * PS)


def test_clock_delay_without_a_running_clock_fails():
    data = phase_clocks(23 * PS)
    data["v(clk_even)"] = np.zeros(data["time"].shape)
    with pytest.raises(ValueError):
        pick.clock_delay(data, 0.7, 0.5e-9, 2.5e-9)
    with pytest.raises(KeyError):
        pick.clock_delay({"time": data["time"], "v(clk_even)": data["v(clk_even)"]}, 0.7, 0.5e-9, 2.5e-9)


# EYE FROM THE CHARACTERISED PULSE
def smooth_pulse(at, delay, depth=0.35, sigma=15 * PS, stop=6e-9):
    """A low bit through a channel that rounds its edges over about 40 ps."""
    time = np.arange(0, stop, 0.5 * PS)
    start = at + delay
    shape = 0.5 * (erf((time - start) / sigma) - erf((time - start - UI) / sigma))
    return time, 0.7 - depth * shape


erf = np.vectorize(__import__("math").erf)


def characterised(delay, depth=0.35, step=UI / 4):
    time, wave = smooth_pulse(0.0, delay, depth, stop=44 * UI)
    grid = np.arange(0, 44 * UI, step)
    return {"pulse_victim": list(np.interp(grid, time, wave) - 0.7), "pulse_step_s": step, "line_idle_v": 0.7}


def test_characterised_eye_agrees_with_the_pulse_run(tmp_path):
    corner = types.SimpleNamespace(vddq=0.7, folder=tmp_path)
    for delay in (300 * PS, 340 * PS):
        time, wave = smooth_pulse(pick.PULSE_AT, delay)
        fine = pick.eye_centre(corner, time, wave)
        coarse = pick.characterised_eye(corner, characterised(delay), pick.HAND_CODES)
        assert coarse[0] == pytest.approx(fine[0], abs=1.0 * PS)
        assert coarse[1] == pytest.approx(fine[1], abs=0.03)
        assert coarse[2] == pytest.approx(fine[2], abs=2e-3)
    later = pick.characterised_eye(corner, characterised(340 * PS), pick.HAND_CODES)[0]
    earlier = pick.characterised_eye(corner, characterised(300 * PS), pick.HAND_CODES)[0]
    assert later - earlier == pytest.approx(40 * PS, abs=1.0 * PS)


@pytest.mark.parametrize("change", [{"pulse_victim": [float("nan")] * 176}, {"pulse_victim": [0.0]},
                                    {"pulse_step_s": 0.0}])
def test_characterised_eye_rejects_a_garbled_pulse(tmp_path, change):
    corner = types.SimpleNamespace(vddq=0.7, folder=tmp_path)
    with pytest.raises(ValueError):
        pick.characterised_eye(corner, characterised(300 * PS) | change, pick.HAND_CODES)
    with pytest.raises(KeyError):
        pick.characterised_eye(corner, {"pulse_step_s": UI / 4, "line_idle_v": 0.7}, pick.HAND_CODES)


# STEP CAPS OF A PREAMBLE RUN
def test_a_stalled_preamble_run_goes_down_the_ladder(tmp_path, monkeypatch):
    tried = []

    def run(corner, name, deck, vectors, arrival, tmax):
        tried.append(tmax)
        if tmax == "2.5p":
            raise pick.PickError("ngspice: timestep too small at 0.3 ns")
        return {"time": np.zeros(1)}, ["11001101"]

    monkeypatch.setattr(pick, "arrival_deck", lambda *args: ("deck", ["v(clk2g)"]))
    monkeypatch.setattr(pick, "preamble_run", run)
    monkeypatch.setattr(pick, "arrival_result", lambda folder, name, arrival, data, lines: {"k": 7})
    result = pick.pick_at_arrival(types.SimpleNamespace(folder=tmp_path), None, 2, 0.5e-9, {})
    assert tried == ["2.5p", "2p"] and result == {"k": 7, "step_cap_ps": 2.0}
    assert (tmp_path / "stalled_arrival2.txt").exists()


def test_a_preamble_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def run(corner, name, deck, vectors, arrival, tmax):
        raise pick.PickError("no clk2g edge after the arrival")

    monkeypatch.setattr(pick, "arrival_deck", lambda *args: ("deck", []))
    monkeypatch.setattr(pick, "preamble_run", run)
    with pytest.raises(pick.PickError, match="no clk2g"):
        pick.pick_at_arrival(types.SimpleNamespace(folder=tmp_path), None, 1, 0.5e-9, {})


def test_no_pick_is_a_pick_error_that_the_read_can_tell_apart():
    assert issubclass(pick.NoPick, pick.PickError)
    assert not issubclass(pick.PickError, pick.NoPick)


# SPREAD ARRIVALS TOGETHER
def picked(edges, apart, shift=0):
    return {"k": 0, "edges": edges, "apart": apart, "shift": shift, "data": None}


def test_spread_shift_moves_edges_three_apart_and_stops_once_five_apart():
    assert pick.spread_shift([picked([2, 5], 3)]) == pick.phases_to_five_apart([2, 5])
    assert pick.spread_shift([picked([2, 5], 3)]) != 0
    assert pick.spread_shift([picked([0, 5], 5), picked([2, 5], 3)]) == 0
    assert pick.spread_shift([picked([2, 6], 4)]) == 0


def test_spread_picks_keep_the_moves_of_arrivals_run_one_by_one(tmp_path, monkeypatch):
    # the first spread arrival is moved onto edges five apart, the others run unmoved
    batches = []

    def together(corner, cells, indices, arrivals, codes, sweeps):
        batches.append(list(indices))
        return [picked([0, 5], 5) for _ in indices]

    monkeypatch.setattr(pick, "picks_together", together)
    results = [picked([2, 5], 3)]
    shares = [(np.array([index]), [index]) for index in range(4)]
    records = pick.spread_picks(None, None, results, 0.5e-9, shares, {}, 0.1)
    assert batches == [[1, 2, 3, 4]]
    assert [result["shift"] for result in results[1:]] == [pick.phases_to_five_apart([2, 5]), 0, 0, 0]
    assert [list(offsets) for _, offsets, _ in records] == [[0], [1], [2], [3]]


def test_spread_picks_run_again_from_a_wrong_guess(monkeypatch):
    # arrival 1 stays three apart, so arrival 2 must be moved, which the first run guessed as unmoved
    calls = []

    def together(corner, cells, indices, arrivals, codes, sweeps):
        calls.append((list(indices), list(arrivals)))
        first = [picked([1, 4], 3)] if indices[0] == 1 else [picked([0, 5], 5)]
        return first + [picked([0, 5], 5) for _ in indices[1:]]

    monkeypatch.setattr(pick, "picks_together", together)
    results = [picked([2, 6], 4)]
    shares = [(np.array([index]), [index]) for index in range(4)]
    pick.spread_picks(None, None, results, 0.5e-9, shares, {}, 0.1)
    assert [indices for indices, _ in calls] == [[1, 2, 3, 4], [2, 3, 4]]
    move = pick.phases_to_five_apart([1, 4])
    assert move != 0
    assert calls[1][1][0] == pytest.approx(0.5e-9 + 2 * pick.PHASE / pick.SPREAD + move * pick.PHASE)
    assert [result["shift"] for result in results[1:]] == [0, move, 0, 0]


def test_arrival_waves_take_their_own_columns_up_to_the_last_look():
    time = np.arange(6) * 1e-10
    data = {"time": time, **{name: time * 0 + 1 for name in pick.SHARED_VECTORS},
            "v(xa0.pad)": time * 0 + 2, "v(xa1.pad)": time * 0 + 3}
    own = pick.arrival_waves(data, {"v(pad)": "v(xa1.pad)"}, 3e-10)
    assert list(own["time"]) == list(time[:4]) and set(own["v(pad)"]) == {3}
    assert "v(xa0.pad)" not in own and len(own["v(clk2g)"]) == 4


def test_initial_conditions_move_into_the_arrival():
    assert pick.hierarchical_ic("v(xchannel.a1)=0.7000", "xa2") == "v(xa2.xchannel.a1)=0.7000"
    with pytest.raises(pick.PickError):
        pick.hierarchical_ic("i(vq)=0", "xa2")


def test_clock_source_resistance_is_shared_by_the_copies():
    text = pick.stimulus.clock_source("ck0", "ck0", 0.0, 0.7)
    assert pick.scaled_source(text, 1) == text
    scaled = pick.scaled_source(text, 4).splitlines()
    assert scaled[0] == text.splitlines()[0]
    assert float(scaled[1].split()[-1]) == pytest.approx(pick.stimulus.CLOCK_OHMS / 4)
    with pytest.raises(pick.PickError):
        pick.scaled_source("Vck0 ck0 0 0.7", 4)


def test_parallel_clock_path_multiplies_every_element(tmp_path):
    cells = [".subckt inv in out vdd vss", "M1 out in vdd vdd pmos_rvt l=20n nfin=2 m=1",
             "M2 out in vss vss nmos_rvt l=20n nfin=2", "C1 out vss 1f", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    level = tmp_path / "spice" / "clkpath.sp"
    level.parent.mkdir()
    level.write_text(".subckt clkpath a b vdd vss\n* INVERTERS\nx1 a mid vdd vss inv\nx2 mid b vdd vss inv\n"
                     "cw_mid mid vss '0.15f*wire_scale*cap_scale'\n.ends\n")
    original = pick.ROOT
    try:
        pick.ROOT = tmp_path
        text = pick.parallel_clock_path(types.SimpleNamespace(netlist=str(netlist)), 3)
    finally:
        pick.ROOT = original
    lines = text.splitlines()
    assert ".subckt clkpath_x3 a b vdd vss" in lines
    assert "x1 a mid vdd vss inv_x3" in lines and "x2 mid b vdd vss inv_x3" in lines
    assert "cw_mid mid vss '0.15f*wire_scale*cap_scale' m=3" in lines
    assert lines.count(".subckt inv_x3 in out vdd vss") == 1
    assert any(line.startswith("M1 ") and line.endswith("m=3") for line in lines)
    assert any(line.startswith("M2 ") and line.endswith("m=3") for line in lines)


def test_parallel_clock_path_refuses_a_line_it_cannot_copy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv in out vdd vss\nM1 out in vdd vdd pmos_rvt nfin=2\n.ends\n")
    level = tmp_path / "spice" / "clkpath.sp"
    level.parent.mkdir()
    level.write_text(".subckt clkpath a b vdd vss\nx1 a b vdd vss inv\nL1 a b 1n\n.ends\n")
    original = pick.ROOT
    try:
        pick.ROOT = tmp_path
        with pytest.raises(pick.PickError):
            pick.parallel_clock_path(types.SimpleNamespace(netlist=str(netlist)), 2)
    finally:
        pick.ROOT = original



def copied_level(tmp_path, level_text, copies):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv in out vdd vss\nM1 out in vdd vdd pmos_rvt nfin=2\n.ends\n")
    level = tmp_path / "spice" / "clkpath.sp"
    level.parent.mkdir()
    level.write_text(level_text)
    original = pick.ROOT
    try:
        pick.ROOT = tmp_path
        return pick.parallel_clock_path(types.SimpleNamespace(netlist=str(netlist)), copies)
    finally:
        pick.ROOT = original


def test_parallel_clock_path_multiplies_an_m_already_written(tmp_path):
    text = copied_level(tmp_path, ".subckt clkpath a b vdd vss\n+ c\nx1 a b vdd vss inv\nC1 a vss 1f m=2\n.ends\n", 3)
    assert "C1 a vss 1f m=6" in text.splitlines()
    assert "+ c" in text.splitlines()


def test_parallel_clock_path_refuses_a_continued_instance(tmp_path):
    # the cell name of a continued instance is on its last line, where the copy would not rename it
    with pytest.raises(pick.PickError):
        copied_level(tmp_path, ".subckt clkpath a b vdd vss\nx1 a b\n+ vdd vss inv\n.ends\n", 2)

class FakePipe:
    """Answers the run's commands with waves up to where a real run would have stopped."""

    def __init__(self, corner, name, deck):
        self.folder, self.now, self.stop_at, self.end = corner.folder, 0.0, 0.0, 0.0

    stops = []

    def command(self, line):
        words = line.split()
        if line.startswith("stop when time ="):
            self.stop_at = float(words[-1])
            self.stops.append(self.stop_at)
        elif words[0] == "tran":
            self.end = float(words[2])
            self.now = min(self.stop_at, self.end)
        elif words[0] == "resume":
            self.now = min(self.stop_at, self.end)
        elif words[0] == "wrdata":
            time = np.append(np.arange(0.0, self.now - 1e-11, 1e-11), self.now - 1e-15)
            rows = [" ".join(["time"] + words[2:])]
            rows += [" ".join(f"{value:.6e}" for value in [when] + [when] * len(words[2:])) for when in time]
            (self.folder / words[1]).write_text("\n".join(rows) + "\n")
        return []

    def close(self):
        pass


def test_spread_run_looks_at_each_arrival_on_its_own_grid(tmp_path, monkeypatch):
    arrivals = [1.0e-9, 1.1e-9]
    picks_after = {"arrival1": 2.4e-9, "arrival2": 2.9e-9}      # third and fourth look
    monkeypatch.setattr(pick, "Pipe", FakePipe)
    monkeypatch.setattr(FakePipe, "stops", [])
    monkeypatch.setattr(pick.lane, "snapshots", lambda data, vdd, after: (None, [f"{data['time'][-1]:.6e}"]))

    def replay(folder, lines, name):
        arrival = arrivals[int(name[-1]) - 1]
        return 0, 3 if float(lines[0]) - arrival >= picks_after[name] - 1e-12 else -1, 0

    monkeypatch.setattr(pick, "replay", replay)
    columns = [{"v(pad)": "v(xa0.pad)"}, {"v(pad)": "v(xa1.pad)"}]
    vectors = pick.SHARED_VECTORS + ["v(xa0.pad)", "v(xa1.pad)"]
    corner = types.SimpleNamespace(folder=tmp_path, vdd=0.7)
    found = pick.spread_run(corner, "arrivals1to2", "deck", vectors, columns, ["arrival1", "arrival2"], arrivals, "2.5p")
    ends = [data["time"][-1] for data, _ in found]
    assert ends[0] == pytest.approx(arrivals[0] + pick.FIRST_LOOK + 2 * pick.WORD, abs=1e-11)
    assert ends[1] == pytest.approx(arrivals[1] + pick.FIRST_LOOK + 3 * pick.WORD, abs=1e-11)
    assert set(found[1][0]) == {"time", "v(pad)", *pick.SHARED_VECTORS}
    assert max(FakePipe.stops) == pytest.approx(ends[1], abs=1e-11)


def test_spread_run_fails_when_the_run_stops_short_of_a_look(tmp_path, monkeypatch):
    class ShortPipe(FakePipe):
        def command(self, line):
            if line.split()[0] == "resume":
                return []
            return super().command(line)

    monkeypatch.setattr(pick, "Pipe", ShortPipe)
    monkeypatch.setattr(pick.lane, "snapshots", lambda data, vdd, after: (None, ["0"]))
    monkeypatch.setattr(pick, "replay", lambda folder, lines, name: (0, -1, 0))
    corner = types.SimpleNamespace(folder=tmp_path, vdd=0.7)
    with pytest.raises(pick.PickError, match="before its look"):
        pick.spread_run(corner, "arrivals1to2", "deck", pick.SHARED_VECTORS + ["v(xa0.pad)", "v(xa1.pad)"],
                        [{"v(pad)": "v(xa0.pad)"}, {"v(pad)": "v(xa1.pad)"}], ["arrival1", "arrival2"],
                        [1.0e-9, 1.05e-9], "2.5p")


def test_spread_run_gives_up_on_an_arrival_only_after_its_preamble(tmp_path, monkeypatch):
    arrivals = [1.0e-9, 1.05e-9]
    monkeypatch.setattr(pick, "Pipe", FakePipe)
    monkeypatch.setattr(pick.lane, "snapshots", lambda data, vdd, after: (None, ["0"]))
    monkeypatch.setattr(pick, "replay", lambda folder, lines, name: (0, -1, 0))
    columns = [{"v(pad)": "v(xa0.pad)"}, {"v(pad)": "v(xa1.pad)"}]
    corner = types.SimpleNamespace(folder=tmp_path, vdd=0.7)
    found = pick.spread_run(corner, "arrivals1to2", "deck", pick.SHARED_VECTORS + ["v(xa0.pad)", "v(xa1.pad)"],
                            columns, ["arrival1", "arrival2"], arrivals, "2.5p")
    for arrival, (data, _) in zip(arrivals, found):
        assert data["time"][-1] == pytest.approx(arrival + (pick.PREAMBLE + 4) * UI, abs=1e-11)


def test_edge_level_leaves_out_the_counters_on_their_reset():
    text = (CASES / "edge_counters.sp").read_text()
    cells = pick.subcircuits(text)
    level = pick.edge_level(text, cells).splitlines()
    assert level[0] == ".subckt edgepath_arrival in en count_en count_rst_n low0 low1 vdd vss"
    assert not any("clk_div2" in line for line in level)
    assert "Xgate amp_out count_en count_rst_n low_clk vdd vss count_gate" in level
    # wires on the counters' own nets go, the count gate's output keeps its wire and the first counter's clock fins
    assert "Cw3 low_clk vss 0.15f" in level and "Cw1 amp_out vss 0.15f" in level
    assert not any(line.startswith(("Cw5", "Cw9")) for line in level)
    assert "Nload_Xlow0_clk_nmos_rvt 0 low_clk 0 0 nmos_rvt l=20n nfin=2" in level
    assert "Nload_Xlow0_clk_pmos_rvt vdd low_clk vdd vdd pmos_rvt l=20n nfin=3" in level
    assert not any("low0_b" in line for line in level)


@pytest.mark.parametrize("old, new", [
    ("count_rst_n low0 low1 vdd vss\n", "low0 low1 vdd vss\n"),         # no reset port
    ("Xlow1 low0_b count_rst_n", "Xlow1 low0_b en"),                   # a counter the reset does not hold ...
    ("Xamp in en amp_out", "Xamp low0_b en amp_out"),                  # ... or a counter output in use
    ("Xlow0 low_clk count_rst_n low0 low0_b vdd vss", "Xlow0 low_clk count_rst_n low0 vdd vss"),
])
def test_edge_level_refuses_a_level_it_cannot_cut(old, new):
    text = (CASES / "edge_counters.sp").read_text()
    assert old in text
    garbled = text.replace(old, new)
    with pytest.raises(pick.PickError):
        pick.edge_level(garbled, pick.subcircuits(garbled))
