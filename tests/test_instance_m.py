import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Decks that still load a net through m on a cell instance. They belong to the edge path and
# the capture delay, and stay listed here until their loads are written out.
KNOWN_MISSES = {"edgedet_tb.sp"}


class DeckError(Exception):
    pass


def statements(text):
    """Element and control lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit name to its element lines, and the top-level element lines."""
    cells, top, current = {}, [], None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise DeckError(f"subcircuit without a name: {line}")
            current = cells.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        else:
            (top if current is None else current).append(line)
    return cells, top


def schematic_cells():
    """Leaf cells of cells/ whose schematics place a transistor."""
    return {path.stem.lower() for path in (ROOT / "cells").glob("*.sch")
            if re.search(r"devices/[np]mos", path.read_text(errors="replace"))}


def instance_parts(line):
    """Subcircuit name and parameters of an X line (parameters may be spaced around '=')."""
    text = re.sub(r"\s*=\s*", "=", line)
    words = text.split()[1:]
    nodes = [word for word in words if "=" not in word]
    if not nodes:
        raise DeckError(f"instance without a subcircuit: {line}")
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return nodes[-1].lower(), {key.lower(): value for key, value in params.items()}


def holds_transistors(name, cells, leaves, seen=()):
    if name in cells:
        for line in cells[name]:
            kind = line[0].upper()
            if kind in "MN":
                return True
            if kind == "X" and name not in seen:
                inner, _ = instance_parts(line)
                if holds_transistors(inner, cells, leaves, seen + (name,)):
                    return True
        return False
    if name in leaves:
        return True
    raise DeckError(f"no subcircuit {name}")


def multiplied_instances(text, leaves, extra="", titled=True):
    """X lines that put m other than 1 on a subcircuit holding transistors.

    ngspice multiplies resistors and capacitors inside such an instance but leaves OSDI
    transistors at one, so the load is silently lighter than written.
    """
    if titled:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    cells, top = parse(extra + "\n" + text)
    found = []
    for lines in [top] + list(cells.values()):
        for line in lines:
            if line[0].upper() != "X":
                continue
            name, params = instance_parts(line)
            if "m" in params and params["m"].strip("'{}\" ") not in ("1", "1.0"):
                if holds_transistors(name, cells, leaves):
                    found.append(line.split()[0])
    return found


def levels_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))


# CASES
def test_known_bad_case_is_caught():
    found = multiplied_instances((CASES / "instance_m_bad.sp").read_text(), {"retime_ff"})
    assert found == ["xdirect", "xnested", "xcell"]


def test_good_case_passes():
    assert multiplied_instances((CASES / "instance_m_good.sp").read_text(), {"retime_ff"}) == []


def test_unknown_subcircuit_fails():
    with pytest.raises(DeckError):
        multiplied_instances("title\nx1 a b nowhere m=2\n", set())


def test_dangling_continuation_fails():
    with pytest.raises(DeckError):
        multiplied_instances("title\n+ a b cell m=2\n", set())


def test_schematic_cells_are_found():
    leaves = schematic_cells()
    assert {"retime_ff", "clk_drv", "phase_mux8"} <= leaves


# PROJECT DECKS
def test_levels_carry_no_multiplied_cell():
    assert multiplied_instances(levels_text(), schematic_cells(), titled=False) == []


DECKS = sorted((ROOT / "benches" / "blocks").glob("*.sp"))


@pytest.mark.parametrize("deck", [
    pytest.param(path, marks=pytest.mark.xfail(reason="listed miss: loads written as m", strict=False))
    if path.name in KNOWN_MISSES else path
    for path in DECKS
], ids=[path.name for path in DECKS])
def test_block_testbench_carries_no_multiplied_cell(deck):
    assert multiplied_instances(deck.read_text(), schematic_cells(), levels_text()) == []
