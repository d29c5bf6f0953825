import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plot_model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# TRACE
def test_trace_keeps_one_lane_in_order():
    detector, search, trained = plot_model.read_trace(CASES / "model_trace.log")
    assert [item["code"] for item in detector] == [0, 0, 1, 1, 2, 2]
    assert [item["runs"] for item in detector] == [0, 0, 2, 2, 2, 2]
    assert [item["longer"] for item in detector] == [0, 0, 1, 2, 2, 2]
    assert [step["code"] for step in search if not step["h1"]] == [0, 1, 2, 2, 3]
    assert [step["code"] for step in search if step["h1"]] == [-32, -31, -30]
    assert [step["errors"] for step in search][:2] == [plot_model.FRAME_FAIL, 40]
    assert [step["pick_ok"] for step in search][2:4] == [False, True]
    assert trained == {"det": 2, "vref": 2, "h1": -31}


def test_trace_of_another_lane_has_its_own_steps():
    with pytest.raises(plot_model.PlotError, match="h1 sweep of lane 1"):
        plot_model.read_trace(CASES / "model_trace.log", lane=1)


def test_trace_without_h1_sweep_fails():
    with pytest.raises(plot_model.PlotError, match="h1 sweep"):
        plot_model.read_trace(CASES / "model_trace_no_h1.log")


def test_garbled_trace_fails():
    with pytest.raises(plot_model.PlotError, match="garbled detector"):
        plot_model.read_trace(CASES / "model_trace_garbled.log")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_model.PlotError, match="no such trace"):
        plot_model.read_trace(tmp_path / "trace.log")


# SCAN
def test_scan_rows_and_facts():
    facts, rows = plot_model.read_scan(CASES / "model_scan.txt")
    assert facts["k"] == "2" and facts["trained_offset_ui"] == "0.0520"
    assert [row[0] for row in rows] == [-0.4, -0.2, 0.0, 0.2, 0.4]
    assert rows[2][1:] == [60.0, 41.0, -9.0]


def test_worst_margin_inside_pick_limit_either_side():
    _, rows = plot_model.read_scan(CASES / "model_scan.txt")
    assert plot_model.inside_limit(rows) == (20.0, 5.0)
    mirrored = [[-row[0], *row[1:]] for row in reversed(rows)]
    assert plot_model.inside_limit(mirrored) == (20.0, 5.0)
    swapped = [[row[0], row[2], row[1], row[3]] for row in rows]
    assert plot_model.inside_limit(swapped) == (5.0, 20.0)


@pytest.mark.parametrize("name, message", [("model_scan_garbled.txt", "garbled row"),
                                           ("model_scan_backwards.txt", "do not increase"),
                                           ("missing_scan.txt", "no such scan")])
def test_bad_scan_fails(name, message):
    with pytest.raises(plot_model.PlotError, match=message):
        plot_model.read_scan(CASES / name)


def test_scan_without_trained_offset_fails(tmp_path):
    text = (CASES / "model_scan.txt").read_text().replace("trained_offset_ui = 0.0520\n", "")
    (tmp_path / "scan.txt").write_text(text)
    with pytest.raises(plot_model.PlotError, match="trained_offset_ui"):
        plot_model.read_scan(tmp_path / "scan.txt")


# PLOTS
def test_plots_are_small_pngs(tmp_path):
    pytest.importorskip("matplotlib")
    (tmp_path / "run").mkdir()
    for source, target in (("model_trace.log", "trace.log"), ("model_scan.txt", "scan.txt")):
        (tmp_path / "run" / target).write_text((CASES / source).read_text())
    assert plot_model.main(["plot_model.py", str(tmp_path / "run"), str(tmp_path / "out")]) == 0
    for name in ("training_trace.png", "margin_scan.png"):
        data = (tmp_path / "out" / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (800, 500)
        assert len(data) < 100_000


def test_plot_of_missing_run_fails(tmp_path):
    assert plot_model.main(["plot_model.py", str(tmp_path), str(tmp_path / "out")]) == 1
