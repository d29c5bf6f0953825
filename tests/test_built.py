import os
import pathlib
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import built  # noqa: E402
import model_bench  # noqa: E402
from lane import BenchError  # noqa: E402


# ---------------------------------------------------------------- BUILT BINARIES
def tree(root, binary_age, source_age):
    (root / "rtl").mkdir()
    (root / "build").mkdir()
    source = root / "rtl" / "a.sv"
    program = root / "build" / "a_tb"
    source.write_text("module a; endmodule\n")
    program.write_text("binary\n")
    os.utime(source, (source_age, source_age))
    os.utime(program, (binary_age, binary_age))
    return program


def test_fresh_binary_is_found(tmp_path):
    program = tree(tmp_path, binary_age=2000, source_age=1000)
    assert built.binary("build/a_tb", ["rtl/*.sv"], tmp_path) == program


def test_stale_binary_fails(tmp_path):
    tree(tmp_path, binary_age=1000, source_age=2000)
    with pytest.raises(built.NotBuilt, match="older than rtl/a.sv"):
        built.binary("build/a_tb", ["rtl/*.sv"], tmp_path)


def test_missing_binary_fails(tmp_path):
    tree(tmp_path, binary_age=2000, source_age=1000)
    with pytest.raises(built.NotBuilt, match="missing"):
        built.binary("build/b_tb", ["rtl/*.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    tree(tmp_path, binary_age=2000, source_age=1000)
    with pytest.raises(built.NotBuilt, match="no source"):
        built.binary("build/a_tb", ["rtl/*.sv", "model/none.sv"], tmp_path)


def test_every_model_binary_has_a_make_rule():
    makefile = (ROOT / "Makefile").read_text()
    for name in built.BINARIES:
        assert f"\n{name}:" in makefile


# ---------------------------------------------------------------- LEG CODES FROM ZQ ON THE MODEL
# Pull-down legs of 480 - 6 c ohm reach 240 ohm at code 40, and the search keeps 39, the last code
# above it (246 ohm). The pull-up is then searched against that leg: 400 - 5 c stays at or above 246 ohm
# up to code 30.
PD_CODE, PU_CODE = 39, 30


def leg_table(path, pd_slope=6.0, pu_slope=5.0, drop=None):
    lines = ["vddq = 0.7", "ladder_mid_v = 0.35", "zq_offset_sigma_v = 0"]
    for code in range(64):
        lines += [f"pd_leg_ohm[{code}] = {480 - pd_slope * code}", f"pu_leg_ohm[{code}] = {400 - pu_slope * code}",
                  f"ladder_tap_v[{code}] = {0.35 + 0.0055 * (code - 32)}"]
    path.write_text("\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n")
    return path


@pytest.fixture(scope="module")
def zq_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("zq")
    sources = [ROOT / "model/dq_model.sv", ROOT / "model/zq_tb.sv", ROOT / "rtl/zq_cal.sv"]
    subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--unroll-count", "4", "--top-module", "zq_tb", "-o", "zq_tb", "--Mdir", str(folder / "obj"),
                    *map(str, sources)], cwd=folder, check=True, capture_output=True)
    return folder / "obj" / "zq_tb"


@pytest.fixture
def corner(tmp_path, zq_bench, monkeypatch):
    monkeypatch.setattr(model_bench, "binary", lambda top: zq_bench)
    return types.SimpleNamespace(name="tt", folder=tmp_path, vdd=0.7, vddq=0.7)


def fake_characterise(table):
    def characterise_zq(corner):
        return table, {}
    return characterise_zq


def test_leg_codes_reach_240_ohm(corner, monkeypatch):
    table = leg_table(corner.folder / "zq.params")
    monkeypatch.setattr(model_bench.measured, "characterise_zq", fake_characterise(table))
    assert model_bench.leg_codes(corner) == {"pd_code": PD_CODE, "pu_code": PU_CODE}


def test_leg_codes_follow_the_tables(corner, monkeypatch):
    table = leg_table(corner.folder / "zq.params", pd_slope=5.0, pu_slope=6.0)
    monkeypatch.setattr(model_bench.measured, "characterise_zq", fake_characterise(table))
    # 480 - 5 c stays above 240 ohm up to code 47 (245 ohm), and 400 - 6 c at or above 245 up to code 25
    assert model_bench.leg_codes(corner) == {"pd_code": 47, "pu_code": 25}


def test_leg_codes_fail_at_the_end_of_the_range(corner, monkeypatch):
    table = leg_table(corner.folder / "zq.params", pd_slope=0.0)
    monkeypatch.setattr(model_bench.measured, "characterise_zq", fake_characterise(table))
    with pytest.raises(BenchError, match="zq_cal flagged"):
        model_bench.leg_codes(corner)


def test_leg_codes_fail_on_a_missing_parameter(corner, monkeypatch):
    table = leg_table(corner.folder / "zq.params", drop="ladder_mid_v")
    monkeypatch.setattr(model_bench.measured, "characterise_zq", fake_characterise(table))
    with pytest.raises(BenchError, match="zq_tb failed"):
        model_bench.leg_codes(corner)
