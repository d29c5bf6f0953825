import pathlib
import shutil
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import zq_bench  # noqa: E402
from lane import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7


# LOGIC LINES
def test_a_request_names_select_swap_and_both_codes():
    assert zq_bench.parse_logic("need 1 0 24 17\n") == ("need", (1, 0, 24, 17))


def test_a_finished_calibration_gives_codes_and_searches():
    kind, fields = zq_bench.parse_logic("done fail 0 pd 24 pu 23 searches 25 23 22 24 cycles 221")
    assert kind == "done"
    assert fields == {"zq_fail": 0, "pd_code": 24, "pu_code": 23, "searches": [25, 23, 22, 24], "cycles": 221}


def test_the_pulldown_result_is_read_apart_from_the_pullup():
    assert zq_bench.parse_logic("pulldown 8 searches 9 7 cycles 110") == (
        "pulldown", {"pd_code": 8, "searches": [9, 7], "cycles": 110})


def test_other_lines_are_skipped():
    assert zq_bench.parse_logic("VCD info: dumping\n") == (None, None)


@pytest.mark.parametrize("line", ["done fail 0 pd 24 pu", "pulldown x searches 1 2 cycles 3",
                                  "stuck after 2000 cycles", "error: no decision for the state"])
def test_a_garbled_or_failed_logic_line_fails(line):
    with pytest.raises(BenchError):
        zq_bench.parse_logic(line)


# PRINTED VALUES
def test_printed_values_are_read_in_the_order_asked():
    lines = ["v(zq) = 3.507000e-01\n", "v(mid) = 3.500000e-01\n"]
    assert zq_bench.printed(lines, ["v(mid)", "v(zq)"]) == [0.35, 0.3507]


def test_a_value_not_printed_fails():
    with pytest.raises(BenchError):
        zq_bench.printed(["v(zq) = 3.5e-01\n"], ["v(zq)", "v(mid)"])


# DECISIONS
def test_a_high_comparator_is_a_pin_above_the_reference():
    value, levels = zq_bench.read_decision(CASES / "zq_decision_high.dat", VDD)
    assert value == 1
    assert levels == {"zq": pytest.approx(0.3507), "pun": pytest.approx(0.369), "mid": pytest.approx(0.35)}


def test_a_low_comparator_is_a_pin_below_the_reference():
    assert zq_bench.read_decision(CASES / "zq_decision_low.dat", VDD)[0] == 0


@pytest.mark.parametrize("case", ["zq_decision_undecided.dat", "zq_decision_no_clock.dat", "zq_decision_garbled.dat",
                                  "no_such_decision.dat"])
def test_an_undecided_or_missing_decision_fails(case):
    with pytest.raises((BenchError, OSError, ValueError)):
        zq_bench.read_decision(CASES / case, VDD)


# STEPPED LOGIC
# Legs that fall 1.2 % a code from 400 ohm reach 240 ohm at code 42.3, as in the logic's own bench.
def leg_ohms(code):
    return 400.0 * 0.988 ** code


def answer(offset=0.0, open_reference=False):
    def decide(state):
        select, swap, pd, pu = state
        if select:
            node = VDD * leg_ohms(pd) / (leg_ohms(pd) + leg_ohms(pu))
        else:
            node = 0.0 if open_reference else VDD * leg_ohms(pd) / (leg_ohms(pd) + 240.0)
        return int(node - VDD / 2 + (-offset if swap else offset) > 0)
    return decide


@pytest.fixture
def logic(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return zq_bench.Logic(types.SimpleNamespace(folder=tmp_path))


def test_the_stepped_logic_finds_240_ohm(logic):
    result = logic.run(answer())
    assert result["zq_fail"] == 0
    assert abs(result["pd_code"] - 42) <= 1 and abs(result["pu_code"] - 42) <= 1


def test_an_offset_splits_the_swapped_searches_and_the_average_cancels_it(logic):
    result = logic.run(answer(offset=0.015))
    assert result["searches"][0] - result["searches"][1] >= 10
    assert abs(result["pd_code"] - 42) <= 1


def test_the_pulldown_run_stops_before_the_pullup_node(logic):
    asked = []

    def decide(state):
        asked.append(state)
        return answer()(state)

    result = logic.run(decide, pulldown_only=True)
    assert abs(result["pd_code"] - 42) <= 1
    assert all(state[0] == 0 for state in asked)


def test_an_open_reference_is_flagged(logic):
    assert logic.run(answer(open_reference=True))["zq_fail"] == 1
