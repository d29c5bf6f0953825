import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_bench  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "CACHE", tmp_path / "cache")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist.write_text(".subckt a x\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return types.SimpleNamespace(name="tt", header=str(header), netlist=str(netlist), folder=folder)


def fake_characterise(calls):
    def characterise(corner):
        calls.append(corner.folder)
        path = corner.folder / "model.params"
        path.write_text(f"measured in {corner.folder.name}\n")
        (corner.folder / "characterise_cpu.txt").write_text("legs 1.0\n")
        return path, {}
    return characterise


def test_digest_follows_content_not_place(tmp_path):
    one, two = tmp_path / "a", tmp_path / "b"
    one.mkdir(), two.mkdir()
    (one / "x.sp").write_text("R1 a b 1k\n")
    (two / "x.sp").write_text("R1 a b 1k\n")
    assert model_bench.digest([one / "x.sp"]) == model_bench.digest([two / "x.sp"])
    (two / "x.sp").write_text("R1 a b 2k\n")
    assert model_bench.digest([one / "x.sp"]) != model_bench.digest([two / "x.sp"])
    assert model_bench.digest([one / "x.sp"], "-O1") != model_bench.digest([one / "x.sp"], "-O2")


def test_digest_leaves_out_spice_comments(tmp_path):
    one, two = tmp_path / "a", tmp_path / "b"
    one.mkdir(), two.mkdir()
    (one / "cells.spice").write_text("* The cells of bench read\n.subckt a x\n.ends\n")
    (two / "cells.spice").write_text("* The cells of bench write\n.subckt a x\n.ends\n")
    assert model_bench.digest([one / "cells.spice"]) == model_bench.digest([two / "cells.spice"])
    (two / "cells.spice").write_text("* The cells of bench write\n.subckt a x y\n.ends\n")
    assert model_bench.digest([one / "cells.spice"]) != model_bench.digest([two / "cells.spice"])


def test_second_bench_copies_the_first_characterisation(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench.measured, "characterise", fake_characterise(calls))
    first = model_bench.characterise(corner)
    other = corner.folder.parent / "other"
    other.mkdir()
    second = model_bench.characterise(types.SimpleNamespace(**{**vars(corner), "folder": other}))
    assert calls == [corner.folder]
    assert second.read_text() == first.read_text() == "measured in run\n"
    assert (other / "model_params_from.txt").exists()


def test_changed_netlist_characterises_again(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench.measured, "characterise", fake_characterise(calls))
    model_bench.characterise(corner)
    pathlib.Path(corner.netlist).write_text(".subckt a x y\n.ends\n")
    model_bench.characterise(corner)
    assert len(calls) == 2


def test_failed_characterisation_leaves_no_result(corner, monkeypatch):
    def broken(corner):
        raise model_bench.BenchError("deck failed")
    monkeypatch.setattr(model_bench.measured, "characterise", broken)
    with pytest.raises(model_bench.BenchError):
        model_bench.characterise(corner)
    assert not list(model_bench.CACHE.glob("params-*/model.params"))


def test_missing_netlist_fails(corner):
    pathlib.Path(corner.netlist).unlink()
    with pytest.raises(OSError):
        model_bench.characterise(corner)
