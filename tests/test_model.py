import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMOKE = CASES / "model_smoke.params"


@pytest.fixture(scope="module")
def pick_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [ROOT / "model/dq_model.sv", ROOT / "model/pick_tb.sv", ROOT / "rtl/dq_handover_pkg.sv", ROOT / "rtl/phase_pick.sv"]
    subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--unroll-count", "4", "--top-module", "pick_tb", "-o", "pick_tb", "--Mdir", str(folder / "obj"), *map(str, sources)],
                   cwd=folder, check=True, capture_output=True)
    return folder / "obj" / "pick_tb"


def run(binary, *arguments):
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (-?[\d.]+)$", text, re.M)}


def test_smoke_bursts_pick_inside_the_preamble(pick_bench):
    code, text = run(pick_bench, f"+params={SMOKE}", "+bursts=40")
    assert code == 0, text
    found = figures(text)
    assert found["bursts"] == 40
    assert found["lane_picks"] == 320
    assert found["lane_fails"] == 0
    assert found["model_picks_checked"] == 320
    assert found["model_pick_misses"] == 0


def test_matched_pass_is_repeatable_and_wider_than_with_jitter(pick_bench):
    first = figures(run(pick_bench, f"+params={SMOKE}", "+bursts=4", "+matched")[1])
    second = figures(run(pick_bench, f"+params={SMOKE}", "+bursts=4", "+matched")[1])
    jittered = figures(run(pick_bench, f"+params={SMOKE}", "+bursts=4")[1])
    assert first["model_margin_mv"] == second["model_margin_mv"]
    assert 20 < first["model_margin_mv"] < 175  # half of the 0.35 V swing at most
    assert jittered["model_margin_mv"] < first["model_margin_mv"]


def test_missing_parameter_file_fails(pick_bench, tmp_path):
    code, text = run(pick_bench, f"+params={tmp_path / 'absent.params'}")
    assert code != 0
    assert "cannot open" in text


def test_missing_parameter_fails(pick_bench, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("".join(line + "\n" for line in SMOKE.read_text().splitlines() if not line.startswith("clk_odd_position_s[5]")))
    code, text = run(pick_bench, f"+params={short}")
    assert code != 0
    assert "clk_odd_position_s[5] is missing" in text


def test_garbled_parameter_fails(pick_bench, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(SMOKE.read_text().replace("clk_even_position_s[3] = ", "clk_even_position_s[3] = fast"))
    code, text = run(pick_bench, f"+params={garbled}")
    assert code != 0
    assert "unparsed" in text


def test_no_parameter_file_fails(pick_bench):
    code, text = run(pick_bench)
    assert code != 0
    assert "+params" in text


def test_bench_lists_misses_without_failing(tmp_path, capsys):
    import sys
    sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
    import model_bench
    text = ("trained lane 0 det 5 edge 33 vref 31 h1 5\n"
            "pick_miss_burst 7 arrival_ps 4100.500\n"
            "misframed_burst 9 lane 3 arrival_ps 5200.000 slip 2 k 1\n"
            "lost_burst 11 lane 0 arrival_ps 6000.000\n"
            "misframed_lane_bursts = 1\n")
    misses = model_bench.list_misses(tmp_path, text)
    assert [line.split()[0] for line in misses] == ["pick_miss_burst", "misframed_burst", "lost_burst"]
    assert (tmp_path / "misses.txt").read_text().splitlines() == misses
    assert "slip 2" in capsys.readouterr().err
    assert model_bench.list_misses(tmp_path, "bursts = 4\n") == []
    assert (tmp_path / "misses.txt").read_text() == ""
