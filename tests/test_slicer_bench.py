import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import slicer_bench  # noqa: E402
from lane import BenchError  # noqa: E402

VDD = 0.7
NETLIST = (pathlib.Path(__file__).parent / "cases" / "slicer_mismatch.spice").read_text()


class Corner:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.vdd = VDD
        self.header = "header.spice"


# SEED CELLS
def test_seed_cell_is_the_slicer_alone_renamed_with_the_same_draw():
    text, drawn = slicer_bench.seed_cell(NETLIST, 7)
    lines = text.splitlines()
    assert lines[0] == ".subckt sa_slicer_s07 inp inn clk outp outn vdd vss"
    assert lines[-1] == ".ends"
    assert "other" not in text and len(lines) == 5
    assert drawn == slicer_bench.draw_mismatch(NETLIST, 7)[1]
    for name, value in drawn.items():
        line = next(line for line in lines if line.startswith(name + " "))
        assert f"delvtrand={value:.6e}" in line


def test_seed_cell_without_the_slicer_fails():
    with pytest.raises(BenchError):
        slicer_bench.seed_cell(NETLIST.replace("sa_slicer", "sa_other"), 1)


def test_groups_cover_every_seed_once_in_order():
    found = slicer_bench.groups(range(1, 41))
    assert [len(group) for group in found] == [8] * 5
    assert sum(found, []) == list(range(1, 41))
    assert slicer_bench.groups(range(1, 7)) == [[1, 2, 3, 4, 5, 6]]


# FINE SWEEP
@pytest.mark.parametrize("estimate, centre", [(4.7e-3, 4e-3), (5.1e-3, 6e-3), (-3.1e-3, -4e-3), (-0.9e-3, 0.0)])
def test_fine_centre_is_the_nearest_whole_step(estimate, centre):
    assert slicer_bench.fine_centre(estimate, 2e-3) == pytest.approx(centre, abs=1e-12)


def test_fine_centre_rejects_a_missing_estimate():
    with pytest.raises(ValueError):
        slicer_bench.fine_centre(float("nan"))


def test_fine_sweep_lies_on_the_full_sweeps_grid():
    full = np.round(np.array(slicer_bench.sweep_levels()) * 1e4)
    fine = np.round(np.array(slicer_bench.sweep_levels(slicer_bench.FINE_SPAN, slicer_bench.STEP, -0.012)) * 1e4)
    assert set(fine) <= set(full)
    assert fine[0] == -220 and fine.max() == -20


# DECK
def test_deck_gives_each_seed_its_own_sweep_sources_and_load():
    sweeps = {3: [-2e-3, 0.0, 2e-3], 11: [4e-3, 6e-3, 8e-3]}
    text = slicer_bench.deck(Corner("."), "seeds_03_11", sweeps, "seeds.spice")
    for tag in ("s03", "s11"):
        assert f"Xdut_{tag} inp_{tag} inn_{tag} clk_{tag} outp_{tag} outn_{tag} vdd vss sa_slicer_{tag}" in text
        assert re.search(rf"^Nloadp_{tag} mux_{tag} outp_{tag} ", text, re.M)
        assert re.search(rf"^Rck_{tag} ck_{tag}_src clk_{tag} ", text, re.M)
    first = text.split("Vinp_s11 ")[1].split("PWL(")[1].split()
    assert float(first[1]) == pytest.approx(slicer_bench.COMMON_MODE + 2e-3)
    assert "wrdata seeds_03_11.dat" in text and "v(outn_s11)" in text


def test_deck_refuses_sweeps_of_different_lengths():
    with pytest.raises(BenchError):
        slicer_bench.deck(Corner("."), "bad", {1: [0.0, 1e-3], 2: [0.0, 1e-3, 2e-3]}, "seeds.spice")


def test_seed_record_renames_one_seeds_vectors():
    data = {"time": np.arange(3.0)}
    for net in slicer_bench.RECORDED:
        data[f"v({net}_s02)"] = np.full(3, 2.0)
        data[f"v({net}_s05)"] = np.full(3, 5.0)
    record = slicer_bench.seed_record(data, 5)
    assert set(record) == {"time"} | {f"v({net})" for net in slicer_bench.RECORDED}
    assert all(np.all(record[f"v({net})"] == 5.0) for net in slicer_bench.RECORDED)
    with pytest.raises(BenchError):
        slicer_bench.seed_record(data, 9)


# COARSE AND FINE SWEEPS ON A STAND-IN SLICER
def pwl_wave(line, time):
    values = [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]
    return np.interp(time, values[0::2], values[1::2])


def ideal_runs(thresholds, written):
    """A run_spice that reads each seed's staircase from the deck and decides against its threshold."""
    def run_spice(corner, name, deck):
        written.append(name)
        stop = float(re.search(r"^\.tran 1p (\S+)", deck, re.M).group(1))
        time = np.arange(0.0, stop, 1e-12)
        clock = np.where(np.mod(time, slicer_bench.CLOCK) < 50e-12, VDD, 0.0)
        columns = {"time": time}
        for seed in re.findall(r"^Xdut_s(\d+) ", deck, re.M):
            tag = f"s{seed}"
            inp = pwl_wave(re.search(rf"^Vinp_{tag} .*$", deck, re.M).group(0), time)
            inn = pwl_wave(re.search(rf"^Vinn_{tag} .*$", deck, re.M).group(0), time)
            high = np.zeros_like(time, dtype=bool)
            rises = np.arange(0.0, stop, slicer_bench.CLOCK)
            for rise in rises:
                level = np.interp(rise - 5e-12, time, inp - inn)
                high[(time >= rise + 20e-12)] = level > thresholds[int(seed)]
            columns.update({f"v(clk_{tag})": clock, f"v(inp_{tag})": inp, f"v(inn_{tag})": inn,
                            f"v(outp_{tag})": np.where(high, VDD, 0.0), f"v(outn_{tag})": np.where(high, 0.0, VDD)})
        names = list(columns)
        rows = np.column_stack([columns[key] for key in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
        (corner.folder / f"{name}.dat").write_text(text)
    return run_spice


def test_coarse_then_fine_finds_known_thresholds(tmp_path, monkeypatch):
    written = []
    monkeypatch.setattr(slicer_bench, "run_spice", ideal_runs({1: 6.3e-3, 2: -17.1e-3}, written))
    found = slicer_bench.group_offsets(Corner(tmp_path), "seeds_01_02", NETLIST, [1, 2])
    assert written == ["seeds_01_02_coarse", "seeds_01_02_fine"]

    # up in whole steps and down between them, as a full sweep would place them
    assert found[1][0] == pytest.approx(6.5e-3, abs=1e-6)
    assert found[1][1] == pytest.approx([7e-3, 6e-3], abs=1e-6)
    assert found[2][0] == pytest.approx(-17.5e-3, abs=1e-6)
    assert found[2][1] == pytest.approx([-17e-3, -18e-3], abs=1e-6)
    assert not list(tmp_path.glob("*.dat"))


def test_threshold_outside_the_span_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer_bench, "run_spice", ideal_runs({1: 0.0, 2: 55e-3}, []))
    with pytest.raises(BenchError, match="seed 2"):
        slicer_bench.group_offsets(Corner(tmp_path), "seeds_01_02", NETLIST, [1, 2])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer_bench, "run_spice", lambda corner, name, deck: None)
    with pytest.raises(BenchError):
        slicer_bench.group_offsets(Corner(tmp_path), "seeds_01_02", NETLIST, [1, 2])
