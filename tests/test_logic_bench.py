import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402


def test_figure_reads_its_line():
    text = "PASS one\nfailures = 3\ncases = 17\n"
    assert logic_bench.figure(text, "failures", "bench") == 3
    assert logic_bench.figure(text, "cases", "bench") == 17


def test_figure_missing_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("cases = 4\n", "failures", "bench")


def test_figure_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("failures = 0\nfailures = 2\n", "failures", "bench")


def test_figure_garbled_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("failures = x\nfailures=1\n", "failures", "bench")


def test_failed_command_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["false"], tmp_path / "false.log", tmp_path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["no-such-tool-here"], tmp_path / "missing.log", tmp_path)
