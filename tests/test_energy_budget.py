import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import energy_budget  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_groups_sum_their_items_and_take_their_figures():
    figures = energy_budget.read_figures(CASES / "energy_read.log")
    rows, total = energy_budget.compare("read", energy_budget.READ_BUDGET, figures)
    by_group = {group: (planned, measured) for group, _, planned, measured in rows}
    assert by_group["clock"] == pytest.approx((0.18, 0.12))
    assert by_group["receiver"] == pytest.approx((0.12, 0.07))
    assert by_group["reference"] == pytest.approx((0.01, 0.01))
    assert by_group["reserve"][1] is None
    assert total == pytest.approx((0.37, 0.2, 0.6))


def test_write_budget_totals_the_plan():
    figures = {"energy_pj_per_bit": 0.31, "energy_terminations_pj_per_bit": 0.2,
               "energy_transmitter_pj_per_bit": 0.05, "energy_clock_pj_per_bit": 0.06}
    rows, total = energy_budget.compare("write", energy_budget.WRITE_BUDGET, figures)
    assert total == pytest.approx((0.35, 0.31, 0.8))
    assert rows[0][:2] == ("terminations", "termination current")


def test_missing_group_figure_fails():
    figures = {"energy_pj_per_bit": 0.2, "energy_clock_pj_per_bit": 0.1}
    with pytest.raises(energy_budget.BudgetError, match="energy_receiver"):
        energy_budget.compare("read", energy_budget.READ_BUDGET, figures)


def test_garbled_figure_fails():
    with pytest.raises(energy_budget.BudgetError, match="not a figure"):
        energy_budget.read_figures(CASES / "energy_garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(energy_budget.BudgetError, match="no bench output"):
        energy_budget.read_figures(tmp_path / "command.log")
