import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossed_table  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "crossed"
POINTS = {"hot": "hot", "cold": "cold"}
ROWS = [
    ("edgepath_tb", "t_edge_rise_ps - t_edge_fall_ps", -2.0, 2.0, "rise against fall"),
    ("leg_tb", "pd_leg_ohm", 216.0, 264.0, "pull-down"),
    ("leg_tb", "pu_leg_ohm", 216.0, 264.0, "pull-up"),
]


def test_difference_takes_rise_less_fall():
    found = crossed_table.read_figures((RUNS / "edgepath_tb_hot" / "run.log").read_text())
    assert crossed_table.figure_value(found, "t_edge_rise_ps - t_edge_fall_ps") == pytest.approx(1.1)
    found = crossed_table.read_figures((RUNS / "edgepath_tb_cold" / "run.log").read_text())
    assert crossed_table.figure_value(found, "t_edge_rise_ps - t_edge_fall_ps") == pytest.approx(-2.5)


def test_bounds_at_both_ends():
    assert crossed_table.judge(216.0, 216.0, 264.0)
    assert not crossed_table.judge(215.9, 216.0, 264.0)
    assert not crossed_table.judge(264.1, 216.0, 264.0)
    assert crossed_table.judge(-3.0, None, 1.5)
    assert not crossed_table.judge(0.1, 0.0, 0.0)
    assert not crossed_table.judge(None, None, 1.5)


def test_table_marks_every_miss():
    text, misses = crossed_table.table(RUNS, POINTS, ROWS)
    assert "| edgepath_tb | t_edge_rise_ps - t_edge_fall_ps | -2 to 2 | 1.1 | **-2.5** |" in text
    assert "| leg_tb | pd_leg_ohm | 216 to 264 | 241.1 | run failed |" in text
    assert "| leg_tb | pu_leg_ohm | 216 to 264 | **not printed** | run failed |" in text
    assert sorted((deck, figure, point) for deck, figure, point, _ in misses) == [
        ("edgepath_tb", "t_edge_rise_ps - t_edge_fall_ps", "cold"),
        ("leg_tb", "pd_leg_ohm", "cold"),
        ("leg_tb", "pu_leg_ohm", "cold"),
        ("leg_tb", "pu_leg_ohm", "hot"),
    ]


def test_missing_run_is_a_miss(tmp_path):
    text, misses = crossed_table.table(tmp_path, POINTS, ROWS[:1])
    assert text.count("not run") == 2
    assert len(misses) == 2


def test_garbled_status_is_a_failed_run():
    assert crossed_table.read_run(ROOT / "tests" / "cases" / "crossed_garbled" / "leg_tb_hot") == ("failed", {})


def test_every_row_names_a_deck():
    decks = {path.stem for path in (ROOT / "benches" / "blocks").glob("*_tb.sp")}
    assert {row[0] for row in crossed_table.ROWS} == decks


def test_check_log_joins_the_run_figures():
    rows = [("edgecount_tb", "sweep_bursts", 17, 17, "bursts"), ("edgecount_tb", "sweep_failures", 0, 0, "failures")]
    state, found = crossed_table.read_run(RUNS / "edgecount_tb_hot", "check.log")
    assert state == "ok"
    assert found["sweep_failures"] == 1 and found["count_delay_fall_ps"] == pytest.approx(92.8)
    text, misses = crossed_table.table(RUNS, POINTS, rows)
    assert "| edgecount_tb | sweep_bursts | 17 | 17 | **not printed** |" in text
    assert "| edgecount_tb | sweep_failures | 0 | **1** | **not printed** |" in text
    assert len(misses) == 3


def test_checked_deck_without_its_check_is_a_miss():
    state, found = crossed_table.read_run(RUNS / "edgecount_tb_cold", "check.log")
    assert state == "ok" and "sweep_failures" not in found
    assert crossed_table.CHECKED["edgecount_tb"] == "check.log"


def test_cpu_seconds_from_the_time_file():
    assert crossed_table.read_cpu(RUNS / "edgepath_tb_hot") == pytest.approx(413.33)
    assert crossed_table.read_cpu(RUNS / "leg_tb_cold") == pytest.approx(21.0)
    assert crossed_table.read_cpu(RUNS / "leg_tb_hot") is None
    assert crossed_table.read_cpu(RUNS / "edgepath_tb_cold") is None
    text = crossed_table.cpu_table(RUNS, POINTS, ["edgepath_tb", "leg_tb"])
    assert "| edgepath_tb | 413 | - |" in text
    assert "| leg_tb | - | 21 |" in text


def test_tt_reference_is_subtracted():
    rows = [("capdelay_tb", "tracking_ps", -2.0, 2.0, "on target"),
            ("capdelay_tb", "tracking_ps - tracking_ps@tt", -2.0, 2.0, "moves with the target")]
    assert crossed_table.referenced_decks(rows) == ["capdelay_tb"]
    text, misses = crossed_table.table(RUNS, POINTS, rows)
    assert "| capdelay_tb | tracking_ps - tracking_ps@tt | -2 to 2 | 1.7 | **-9.6** |" in text
    assert "| capdelay_tb | tracking_ps | -2 to 2 | **4.5** | **-6.8** |" in text
    assert len(misses) == 3
    assert "capdelay_tb at tt: tracking_ps = 2.8" in crossed_table.reference_text(RUNS, rows)


def test_missing_tt_reference_is_a_miss():
    rows = [("capdelay_tb", "tracking_ps - tracking_ps@tt", -2.0, 2.0, "moves with the target")]
    text, misses = crossed_table.table(ROOT / "tests" / "cases" / "crossed_no_tt", {"hot": "hot"}, rows)
    assert "**not printed**" in text
    assert len(misses) == 1
    assert "capdelay_tb at tt: not run" in crossed_table.reference_text(ROOT / "tests" / "cases" / "crossed_no_tt", rows)


def test_referenced_decks_of_the_table():
    assert crossed_table.referenced_decks() == ["capdelay_tb"]
