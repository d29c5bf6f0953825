import os
import pathlib
import re
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402

CASES = ROOT / "tests" / "cases"


def circuits(name):
    return lane.subcircuits((CASES / name).read_text())


# GATE FINS
def test_fins_through_the_hierarchy():
    found = circuits("fins_netlist.sp")
    assert lane.gate_fins(found, "top", "in") == {"pmos_rvt": 6, "nmos_rvt": 4}
    assert lane.gate_fins(found, "top", "clk") == {"nmos_lvt": 4, "pmos_rvt": 1, "nmos_rvt": 12}


def test_drain_and_source_are_not_gate_load():
    found = circuits("fins_netlist.sp")
    assert lane.gate_fins(found, "latch", "d") == {}
    assert lane.gate_fins(found, "top", "out") == {}


def test_continuation_line_is_read():
    assert lane.gate_fins(circuits("fins_netlist.sp"), "latch", "clk")["nmos_rvt"] == 5


@pytest.mark.parametrize("name, cell, port", [
    ("fins_no_nfin.sp", "top", "in"),
    ("fins_missing_cell.sp", "top", "in"),
    ("fins_netlist.sp", "top", "nowhere"),
    ("fins_netlist.sp", "absent", "in"),
])
def test_unreadable_netlist_fails(name, cell, port):
    with pytest.raises(lane.BenchError):
        lane.gate_fins(circuits(name), cell, port)


# STAND-IN DEVICES
def test_fin_load_puts_each_model_on_its_rail():
    lines = lane.fin_load("rx_clk", "clk_even", {"nmos_lvt": 10, "pmos_rvt": 4}, "vdd_load")
    assert sorted(lines) == ["Nrx_clk_nmos_lvt 0 clk_even 0 0 nmos_lvt l=20n nfin=10",
                             "Nrx_clk_pmos_rvt vdd_load clk_even vdd_load vdd_load pmos_rvt l=20n nfin=4"]


# CPU TIME
def test_cpu_seconds_counts_children():
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(6_000_000))"], check=True)
    assert lane.cpu_seconds() - before > 0.1


# PARALLEL LEGS
def test_parallel_cell_multiplies_every_element():
    copy = lane.parallel_cell((CASES / "parallel_cells.sp").read_text(), "leg", 6).splitlines()
    assert copy[0] == ".subckt leg_x6 pad gate vss"
    assert "R1 pad mid '100*res_scale' m=6" in copy
    assert "N1 mid gate vss vss nmos_rvt l=20n nfin=4 m=12" in copy
    assert "C1 mid vss '0.15f*wire_scale*cap_scale' m=6" in copy
    assert copy[-1] == ".ends"


def test_only_identical_instances_merge():
    netlist = (CASES / "parallel_cells.sp").read_text()
    merged = lane.merged_instances((CASES / "parallel_level.sp").read_text(), netlist).splitlines()
    assert "x1 pad g1 vss leg_x3" in merged
    assert "x4 pad g2 vss leg" in merged
    assert not any(line.startswith(("x2 ", "x3 ")) for line in merged)
    assert merged.count(".subckt leg_x3 pad gate vss") == 1


@pytest.mark.parametrize("cell", ["absent", "nested"])
def test_parallel_cell_refuses_what_it_cannot_copy(cell):
    with pytest.raises(lane.BenchError):
        lane.parallel_cell((CASES / "parallel_cells.sp").read_text(), cell, 2)


# CODES AND AGREEMENT
def test_threshold_codes_take_signed_h1_and_clamp():
    assert lane.threshold_codes({"vref_code": 32, "h1_code": 5}) == (37, 27)
    assert lane.threshold_codes({"vref_code": 32, "h1_code": -3}) == (29, 35)
    assert lane.threshold_codes({"vref_code": 60, "h1_code": 9}) == (63, 51)
    assert lane.threshold_codes({"vref_code": 2, "h1_code": 9}) == (11, 0)


def test_agreement_in_percent_of_the_lane():
    assert lane.agreement_pct(60.0, 50.0) == pytest.approx(20.0)
    assert lane.agreement_pct(40.0, 50.0) == pytest.approx(20.0)
    assert lane.agreement_pct(50.0, 25.0) == pytest.approx(100.0)
    assert lane.agreement_pct(25.0, 50.0) == pytest.approx(50.0)


@pytest.mark.parametrize("closed", [0.0, -3.0, float("nan")])
def test_agreement_needs_an_open_eye(closed):
    with pytest.raises(lane.BenchError):
        lane.agreement_pct(40.0, closed)


# A FAILED POINT
def run_lane(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param res_scale=1\n.param cap_scale=1\n.param wire_scale=1\n")
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "write"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_missing_netlist_fails_with_cpu_seconds(tmp_path):
    done = run_lane(tmp_path, tmp_path / "missing.spice")
    assert done.returncode == 1
    assert re.search(r"^cpu_seconds = \d+$", done.stdout, re.M)
    assert "lane write:" in done.stderr and "Traceback" not in done.stderr


def test_failed_characterisation_is_caught_as_the_bench_error(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pd_leg pad\n.ends\n")
    done = run_lane(tmp_path, netlist)
    assert done.returncode == 1
    assert re.search(r"^cpu_seconds = \d+$", done.stdout, re.M)
    assert "Traceback" not in done.stderr


# READ STAGES
def test_reference_level_keeps_only_the_stage_taps():
    text = lane.reference_level("vref_pick", lane.PICK_TAPS)
    instances = [line.split()[0] for line in text.splitlines() if line.split()[-1:] == ["tap_mux"]]
    assert instances == ["Xedge"]
    assert text.splitlines()[0].split()[:2] == [".subckt", "vref_pick"]
    data = lane.reference_level("vref_data", lane.DATA_TAPS)
    assert [line.split()[0] for line in data.splitlines() if line.split()[-1:] == ["tap_mux"]] == ["Xhi", "Xlo"]


def test_reference_level_without_taps_fails():
    with pytest.raises(lane.BenchError):
        lane.reference_level("vref_none", ("Xnone",))


def test_data_stage_burst_keeps_the_data_window():
    preamble, data = lane.read_burst()
    bits = preamble + data
    skipped = lane.PREAMBLE - lane.DATA_PREAMBLE
    periods = skipped * lane.UI / 1e-9            # clk1g periods that the data move earlier
    assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    full = lane.burst_lines(types.SimpleNamespace(vddq=0.7), bits, 0)
    short = lane.burst_lines(types.SimpleNamespace(vddq=0.7), bits, skipped)

    def first_edge(line):
        numbers = [float(x) for x in re.search(r"pwl\(time, ([^)]*)\)", line).group(1).split(",")]
        return numbers[2]

    # both bursts open with a low at the arrival, and the short one leaves out the first bits of every line
    assert first_edge(full[2]) == pytest.approx(first_edge(short[2]))
    assert len(short[2]) < len(full[2]) and len(short[3]) < len(full[3])


def test_snapshots_read_the_flops_on_rising_clk2g_cap7_first():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where((time % 500e-12) < 250e-12, 0.0, 0.7)      # rises at 250 ps, 750 ps, ...
    data = {"time": time, "v(clk2g)": clock}
    for i in range(8):
        data[f"v(cap{i})"] = np.full_like(time, 0.7 if i in (0, 5) else 0.0)
    data["v(cap3)"] = np.where(time < 1e-9, 0.0, 0.7)            # goes high between the second and third edge
    edges, lines = lane.snapshots(data, 0.7, 0.5e-9)
    assert edges == pytest.approx([750e-12, 1250e-12, 1750e-12], abs=2e-12)
    assert lines == ["00100001", "00101001", "00101001"]


# STEP LADDER
def stalling_run(stall_at):
    tried = []

    def run(cap):
        tried.append(cap)
        if cap in stall_at:
            raise lane.BenchError(f"ngspice failed: Timestep too small at a {cap} cap")
        return {"cap": cap}
    return run, tried


def test_step_ladder_goes_down_until_a_run_passes(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path)
    run, tried = stalling_run({"2.5p"})
    result, cap = lane.step_ladder(corner, "data", run)
    assert tried == ["2.5p", "2p"] and result == {"cap": "2p"} and cap == 2.0
    assert (tmp_path / "stalled_data.txt").read_text().startswith("2.5ps cap:")


def test_step_ladder_passes_at_the_first_cap_without_a_note(tmp_path):
    run, tried = stalling_run(set())
    assert lane.step_ladder(types.SimpleNamespace(folder=tmp_path), "run", run)[1] == 2.5
    assert tried == ["2.5p"] and not (tmp_path / "stalled_run.txt").exists()


def test_step_ladder_fails_when_the_last_cap_stalls(tmp_path):
    run, tried = stalling_run(set(lane.STEP_CAPS))
    with pytest.raises(lane.BenchError, match="Timestep too small at a 1p cap"):
        lane.step_ladder(types.SimpleNamespace(folder=tmp_path), "run", run)
    assert tried == list(lane.STEP_CAPS)
    assert len((tmp_path / "stalled_run.txt").read_text().splitlines()) == 2


def test_step_ladder_does_not_retry_other_failures(tmp_path):
    def run(cap):
        raise lane.BenchError("ngspice failed: Error on line 3")
    with pytest.raises(lane.BenchError, match="line 3"):
        lane.step_ladder(types.SimpleNamespace(folder=tmp_path), "run", run)
    assert not (tmp_path / "stalled_run.txt").exists()


def test_a_stall_leaves_the_next_deck_at_the_first_cap(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path)
    lane.step_ladder(corner, "pick", stalling_run({"2.5p"})[0])
    later, tried = stalling_run(set())
    assert lane.step_ladder(corner, "data", later)[1] == 2.5
    assert tried == [lane.STEP_CAPS[0]]


def test_ff_read_and_rxclk_decks_start_at_their_own_first_cap(tmp_path):
    ff, tt = types.SimpleNamespace(folder=tmp_path, name="ff"), types.SimpleNamespace(folder=tmp_path, name="tt")
    lane.start_ladder(ff)
    lane.start_ladder(tt)
    run, tried = stalling_run(set())
    assert lane.step_ladder(ff, "pick", run)[1] == 2.0
    run, tried_tt = stalling_run(set())
    assert lane.step_ladder(tt, "pick", run)[1] == 2.5
    assert tried == ["2p"] and tried_tt == ["2.5p"]


def test_read_and_rxclk_decks_try_1p5_before_1p(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="ff")
    lane.start_ladder(corner)
    run, tried = stalling_run({"2p"})
    assert lane.step_ladder(corner, "rxclk", run)[1] == 1.5
    assert tried == ["2p", "1.5p"]


def test_ledger_books_each_attempt_with_its_cap(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "CPU_LEDGER", [])

    def run(cap):
        lane.CPU_LEDGER.append(("rxclk", 10.0 if cap == "2.5p" else 40.0))
        if cap == "2.5p":
            raise lane.BenchError("ngspice failed: Timestep too small")
        return None

    lane.step_ladder(types.SimpleNamespace(folder=tmp_path), "rxclk", run)
    lane.write_ledger(tmp_path)
    assert (tmp_path / "cpu.txt").read_text().splitlines() == ["deck cpu_seconds step_cap", "rxclk 10.0 2.5p",
                                                              "rxclk 40.0 2p"]


def test_write_decks_take_the_ladder_cap():
    corner = types.SimpleNamespace()
    assert lane.at_step_cap("2p", lambda _: lane.TMAX, corner) == "2p"
    lane.at_step_cap(lane.STEP_CAPS[0], lambda _: None, corner)


def clk2g_after_power_up(phase, stop=3e-9, step=1e-12):
    """clk2g that follows the supply up at power-up, falls once the divider runs, then rises at phase + n * 500 ps."""
    time = np.arange(0.0, stop, step)
    running = np.where(((time - phase) % lane.WORD) < lane.WORD / 2, 0.7, 0.0)
    powered = np.where(time < 400e-12, np.clip(time / 60e-12, 0.0, 1.0) * 0.7, running)
    return {"time": time, "v(clk2g)": powered}


def test_model_arrival_ignores_the_power_up_rise():
    # the power-up rise crosses at 30 ps, the running clock rises at 621 ps, 1121 ps, ...
    burst = clk2g_after_power_up(121e-12)
    assert lane.model_arrival(burst, 0.7) == pytest.approx((lane.ARRIVAL - 121e-12) % lane.WORD, abs=1.5e-12)


def test_model_arrival_needs_a_running_clk2g():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.model_arrival({"time": time, "v(clk2g)": np.clip(time / 60e-12, 0.0, 1.0) * 0.7}, 0.7)


# PICK OFFSET OVER ARRIVAL FIGURES
def spread_of(offsets):
    arrivals = [{"arrival_ps": 3.125 * index, "k": 1 + index, "edges_apart": 5 - index, "offset_ui": offset,
                 "step_cap_ps": None if index == 0 else 2.5} for index, offset in enumerate(offsets)]
    delays = {key: 1.0 for key in ("decision_delay_ps", "decision_delay_even_rise_ps", "decision_delay_even_fall_ps",
                                   "decision_delay_odd_rise_ps", "decision_delay_odd_fall_ps")}
    misses = {f"decision_sweep_misses_{tag}": count
              for count, tag in enumerate(("even_rise", "even_fall", "odd_rise", "odd_fall"))}
    return {"pick_offset_ui": max(offsets, key=abs), "arrivals": arrivals, "eye_centre_ps": 343.0,
            "cpu_seconds": 12.0} | delays | misses


def test_arrival_figures_keep_each_arrival_under_its_index():
    figures = lane.arrival_figures(spread_of([0.05, -0.21]))
    assert figures["pick_offset_ui"] == -0.21
    assert figures["pick_arrival0_offset_ui"] == 0.05 and figures["pick_arrival1_offset_ui"] == -0.21
    assert figures["pick_arrival1_k"] == 2 and figures["pick_arrival1_edges_apart"] == 4
    assert "pick_arrival0_step_cap_ps" not in figures and figures["pick_arrival1_step_cap_ps"] == 2.5
    assert figures["pick_eye_centre_ps"] == 343.0 and figures["pick_arrivals_cpu_seconds"] == 12.0
    assert figures["pick_decision_sweep_misses_even_fall"] == 1 and figures["pick_decision_sweep_misses_odd_fall"] == 3


def test_arrival_figures_fail_without_the_sweep_misses():
    spread = spread_of([0.1])
    del spread["decision_sweep_misses_odd_rise"]
    with pytest.raises(KeyError):
        lane.arrival_figures(spread)


def test_arrival_figures_fail_on_a_spread_without_offsets():
    spread = spread_of([0.1])
    del spread["pick_offset_ui"]
    with pytest.raises(KeyError):
        lane.arrival_figures(spread)


def test_a_stall_names_the_last_singular_node():
    log = ("Warning: singular matrix:  check node xclock.xblend6.nm4#di\n"
           "Warning: singular matrix:  check node nrxpath_clk_even_nmos_rvt#di\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.28e-10\n")
    assert lane.singular_nodes(log) == ["Warning: singular matrix:  check node nrxpath_clk_even_nmos_rvt#di"]
    assert lane.singular_nodes("doAnalyses: TRAN:  Timestep too small\n") == []


# DATA STAGE STOP
def data_run(stop):
    time = np.arange(0.0, stop, 1e-12)
    return {"time": time}


def test_data_run_waits_for_the_eye_scan(monkeypatch):
    monkeypatch.setattr(lane, "data_eye", lambda burst: pytest.fail("the eye scan ran on a short run"))
    short = lane.ARRIVAL + (lane.DATA_PREAMBLE + 127 + lane.EYE_SPAN - 1) * lane.UI
    assert not lane.data_read(data_run(short), 0.7, 1)


@pytest.mark.parametrize("last, received, done", [(150, 160, True), (156, 160, False), (155, 160, True)])
def test_data_run_waits_for_the_last_bit_and_the_slip_reach(monkeypatch, last, received, done):
    delays = np.arange(0, 12 * lane.UI, lane.UI / 32)
    monkeypatch.setattr(lane, "data_eye", lambda burst: (0.0, 0.5, 0.4, delays, np.cos(delays / lane.UI)))
    monkeypatch.setattr(lane, "expected_stream", lambda *args: ([(last - 3, 1), (last, 0)], [0] * received))
    assert lane.data_read(data_run(14e-9), 0.7, 1) is done


def test_data_run_goes_on_when_the_bits_cannot_be_placed_yet(monkeypatch):
    delays = np.arange(0, 12 * lane.UI, lane.UI / 32)
    monkeypatch.setattr(lane, "data_eye", lambda burst: (0.0, 0.5, 0.4, delays, np.cos(delays / lane.UI)))

    def unplaced(*args):
        raise lane.BenchError("read bit check: a stream index lies outside the 160 bits received")

    monkeypatch.setattr(lane, "expected_stream", unplaced)
    assert not lane.data_read(data_run(14e-9), 0.7, 1)


# INPUT STAGE OF A CUT CELL
def test_input_stage_keeps_the_first_stage_and_loads_its_output():
    text = (CASES / "input_stage.sp").read_text()
    stage = lane.input_stage(lane.subcircuits(text), "chain").splitlines()
    assert stage[0] == ".subckt chain_input in out vdd vss"
    assert [line.split()[0] for line in stage[1:4]] == ["M1", "M2", "C1"]
    assert "M3" not in " ".join(stage) and "C2" not in " ".join(stage)
    # the next stage's fins sit on net1, pmos on the cell's own supply
    assert "Nnext_net1_pmos_rvt vdd net1 vdd vdd pmos_rvt l=20n nfin=3" in stage
    assert "Nnext_net1_nmos_rvt 0 net1 0 0 nmos_rvt l=20n nfin=2" in stage
    assert stage[-1] == ".ends"


def test_level_with_input_stage_renames_only_the_cut_cell():
    text = (CASES / "input_stage.sp").read_text()
    level = lane.level_with_input_stage("", text, "level", "chain").splitlines()
    assert ".subckt level_chain_input ph0 ph1 cap0 cap1 vdd vss" in level
    assert "xcap0 ph0 cap0 vdd vss chain_input" in level and "xcap1 ph1 cap1 vdd vss chain_input" in level
    assert "xbuf ph0 ph1 vdd vss buffer" in level
    assert sum(line.startswith(".subckt") for line in level) == 2


# a cell the level does not hold, a level that is not there, a cell without an out port, and a
# chain whose input gates nothing
@pytest.mark.parametrize("cell, level, garble", [("none", "level", ""), ("chain", "nolevel", ""),
                                                  ("buffer", "level", ""), ("chain", "level", "net1 in vdd vdd")])
def test_input_stage_refuses_what_it_cannot_cut(cell, level, garble):
    text = (CASES / "input_stage.sp").read_text()
    if garble:
        text = text.replace("M1 net1 in vdd vdd", "M1 net1 vdd vdd vdd").replace("M2 net1 in vss", "M2 net1 vss vss")
    with pytest.raises(lane.BenchError):
        lane.level_with_input_stage("", text, level, cell)


# WRITE EYE SCAN
def write_result(latency_ui, launch=1.6e-9):
    """DRAM pad levels of the write data, each bit from launch + latency + n UI, idle high."""
    ui = lane.UI
    data = [(n * 37 + 11) % 3 % 2 for n in range(127)]
    time = np.arange(0.0, launch + 128 * ui + lane.WRITE_SCAN, 1e-12)
    index = np.floor((time - launch - latency_ui * ui) / ui).astype(int)
    bits = np.array([1] + data + [1])
    level = bits[np.clip(index + 1, 0, len(bits) - 1)]
    result = {"time": time, "v(dram_pad)": 0.35 + 0.35 * level}
    result.update({f"i({source})": np.zeros_like(time) for source in ("vclk", "vtx", "vq", "vdramq")})
    return result, launch, data


def test_write_eye_found_at_the_path_latency(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7, vddq=0.7, folder=tmp_path)
    result, launch, data = write_result(13.7)
    figures = lane.write_figures(corner, result, launch, data)
    assert figures["bit_errors"] == 0 and figures["bits_checked"] == 127
    assert figures["eye_height_mv"] == pytest.approx(350, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.05)


def test_write_eye_at_the_end_of_its_scan_fails(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7, vddq=0.7, folder=tmp_path)
    result, launch, data = write_result(lane.WRITE_SCAN / lane.UI - 1.2)
    with pytest.raises(lane.BenchError):
        lane.write_figures(corner, result, launch, data)
