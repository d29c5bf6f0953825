#!/usr/bin/env python3

import os
import pathlib
import re
import resource
import subprocess
import sys
import traceback

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import handover  # noqa: E402
import stimulus  # noqa: E402
from measure import energy, eye, timing, waves  # noqa: E402

# Run as a script, this file must also be the module that model_bench and characterise import, or
# their BenchError would be another class that main does not catch.
if __name__ == "__main__":
    sys.modules.setdefault("lane", sys.modules["__main__"])

UI = 62.5e-12
CLOCK = 2 * UI                  # 8 GHz bench clock
WORD = 8 * UI                   # one clk2g cycle
STEP = "1p"
STEP_CAPS = ("2.5p", "2p", "1p")    # tried in turn while ngspice stalls
TMAX = STEP_CAPS[0]             # without it ngspice caps its step at STEP
LANE_CAPS = ("2.5p", "2p", "1.5p", "1p")    # the read and rxclk decks' ladder
FIRST_CAP = {"ff": "2p"}        # every ff lane stage has stalled at 2.5 ps
OPTIONS = ".options klu"

CODES = ("pd_code", "pu_code", "det_code", "edge_code", "vref_code", "h1_code")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- CORNER
class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
        except KeyError as missing:
            raise BenchError(f"run under the sign-off command: {missing} is not set")
        self.vddq = self.vdd


# ---------------------------------------------------------------- DECK PARTS
def includes(corner, levels):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT}/spice/{level}.sp" for level in levels if level != "legs"]
    if "legs" in levels:
        netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
        lines.append(merged_instances((ROOT / "spice" / "legs.sp").read_text(), netlist))
    return "\n".join(lines)


# ngspice passes m on a subcircuit instance to the resistors and capacitors inside but not to the
# OSDI transistors. Identical instances that share every node are therefore merged into one copy of
# the cell with m on each of its elements, which gives the same circuit at one sixth of the devices.
def parallel_cell(netlist, cell, count):
    """A copy of a cell, named CELL_xCOUNT, with every device, resistor and capacitor COUNT times."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if stop is None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    words = lines[start].split()
    copy = [" ".join([words[0], f"{cell}_x{count}"] + words[2:])]
    for line in lines[start + 1:stop]:
        if line.startswith("+"):
            raise BenchError(f"continuation line in {cell}, which the merge does not read")
        if line[:1].upper() == "X":
            raise BenchError(f"{cell} holds a subcircuit, which the merge does not read")
        copy.append(scaled_element(line, count, cell))
    copy.append(".ends")
    return "\n".join(copy)


def scaled_element(line, count, cell):
    """A transistor, resistor or capacitor line with its m multiplied by count; other lines as they are."""
    if line[:1].upper() not in "MNRC":
        return line
    found = re.search(r"\bm=(\S+)", line)
    if not found:
        return f"{line} m={count}"
    try:
        return line[:found.start()] + f"m={float(found.group(1)) * count:g}" + line[found.end():]
    except ValueError:
        raise BenchError(f"unreadable m in {cell}: {line}")


def merged_instances(level, netlist):
    """A level with every group of identical instances replaced by one parallel copy of the cell."""
    out, cells = [], {}
    groups = {}
    for line in level.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and not any("=" in word for word in words):
            key = tuple(words[1:])
            if key in groups:
                groups[key][1] += 1
                continue
            groups[key] = [len(out), 1]
        out.append(line)
    for (*nodes, cell), (index, count) in groups.items():
        if count > 1:
            out[index] = " ".join([out[index].split()[0], *nodes, f"{cell}_x{count}"])
            cells[f"{cell}_x{count}"] = parallel_cell(netlist, cell, count)
    return "\n".join(list(cells.values()) + out)


RAMP = 50e-12                   # supplies and logic levels rise from zero, since runs start with uic


def supply(name, node, volts):
    return f"V{name} {node} 0 PWL(0 0 {RAMP:.3e} {volts})"


def static(name, node, high, vdd, resistance=1e3):
    """A logic output held at a level, through the driver's resistance."""
    level = vdd if high else 0.0
    return f"V{name} {node}_src 0 PWL(0 0 {RAMP:.3e} {level})\nR{name} {node}_src {node} {resistance}"


def logic_edge(name, node, times_levels, vdd, edge=20e-12, resistance=1e3):
    """A logic output that changes at given times, through the driver's resistance."""
    points = []
    level = times_levels[0][1]
    points += [(0.0, 0.0), (RAMP, level)]
    for when, new in times_levels[1:]:
        points.append((when, level))
        points.append((when + edge, new))
        level = new
    text = " ".join(f"{t:.4e} {v * vdd:.4f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} {resistance}"


def code_bits(prefix, code, vdd, width=6):
    return "\n".join(static(f"{prefix}{i}", f"{prefix}{i}", (code >> i) & 1, vdd) for i in range(width))


# ---------------------------------------------------------------- CPU LEDGER
CPU_LEDGER = []                 # (deck, CPU seconds of its ngspice run, step cap), stalled attempts included


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_ledger(folder):
    """cpu.txt: every ngspice run of the bench in order, with its CPU seconds."""
    text = "".join(f"{entry[0]} {entry[1]:.1f} {entry[2] if len(entry) > 2 else '-'}\n" for entry in CPU_LEDGER)
    (folder / "cpu.txt").write_text("deck cpu_seconds step_cap\n" + text)


def run_spice(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    since = children_seconds()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    CPU_LEDGER.append((name, children_seconds() - since))
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad + singular_nodes(text))[:4] or done.returncode}")
    return text


def singular_nodes(log):
    """The last node that ngspice named in a singular-matrix warning, which places a stall."""
    found = [line.strip() for line in log.splitlines() if "singular matrix" in line.lower()]
    return found[-1:]


def save(corner, name, vectors):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=16",
        "run",
        f"wrdata {name}.dat " + " ".join(vectors),
        "quit",
        ".endc",
    ])


# ---------------------------------------------------------------- CLOCKS AND RESET
RESET_RELEASE = 0.2e-9


def clock_lines(corner):
    return "\n".join([
        stimulus.clock_source("ck0", "ck0", 0.0, corner.vdd),
        stimulus.clock_source("ck90", "ck90", UI / 2, corner.vdd),
        logic_edge("rst", "rst_n", [(0, 0), (RESET_RELEASE, 1)], corner.vdd),
    ])


def clk2g_edges(data, vdd, after=0.0):
    """Rising crossings of the divided clock, as the logic sees them."""
    edges = waves.crossings(data["time"], data["v(clk2g)"], 0.5 * vdd, "rise")
    return edges[edges > after]


# ---------------------------------------------------------------- LOADS OF BLOCKS LEFT OUT
# The logic takes every slice output on an x1 standard cell (the library's DFFHQNx1 D pin is 0.56 fF
# at tt), which is about 3 + 3 gate fins.
LOGIC_FINS = {"nmos_rvt": 3, "pmos_rvt": 3}
LOGIC_INPUTS = [f"rx{i}" for i in range(8)] + [f"cap{i}" for i in range(8)] + ["clk2g", "clk1g"]

# shared nets of each block as the lane decks name them
BLOCK_INPUTS = {
    "rxpath": {"in": "pad", "clk_even": "clk_even", "clk_odd": "clk_odd", "ph0": "ph0o", "ph4": "ph4o",
               "clk4g": "clk4g", "clk2g": "clk2g"},
    "edgepath": {"in": "pad", "ph_cal": "clk_even", **{f"capclk{i}": f"capclk{i}" for i in range(8)}},
    "txpath": {"clk2g": "clk2g", "clk4g": "clk4g", "ph0": "ph0o", "ph4": "ph4o"},
}


def subcircuits(text):
    """Subcircuit name to (ports, element lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def gate_fins(circuits, cell, port):
    """Fins of every transistor gate that a port of a cell reaches, by model, through the hierarchy."""
    if cell not in circuits:
        raise BenchError(f"no subcircuit {cell} in the netlists")
    ports, elements = circuits[cell]
    if port not in ports:
        raise BenchError(f"{cell} has no port {port}")
    fins = {}
    for words in elements:
        kind = words[0][0].upper()
        if kind in "MN":
            if len(words) < 6:
                raise BenchError(f"unreadable device line in {cell}: {' '.join(words)}")
            if words[2] == port:
                found = re.search(r"\bnfin=(\d+)", " ".join(words[6:]))
                if not found:
                    raise BenchError(f"device {words[0]} in {cell} has no nfin")
                fins[words[5]] = fins.get(words[5], 0) + int(found.group(1))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            inner, nodes = nodes[-1], nodes[:-1]
            if port not in nodes:
                continue
            if inner not in circuits:
                raise BenchError(f"no subcircuit {inner} in the netlists")
            for inner_port, node in zip(circuits[inner][0], nodes):
                if node == port:
                    for model, count in gate_fins(circuits, inner, inner_port).items():
                        fins[model] = fins.get(model, 0) + count
    return fins


# Each stand-in is a MOS capacitor, one device per model with the counted fins and its source,
# drain and body on its own rail. Most counted clock fins sit in clocked stacks, pass gates and
# tail devices whose drains do not swing against the gate, so an inverter of the same fins, with
# its Miller charge, loads a net more than the real inputs do. On clk4g, which only the serialiser
# loads, the real cells put the edge 25.9 ps after ph0o, MOS capacitors 28.3 ps and an inverter 28.9 ps.
def fin_load(name, node, fins, supply_node):
    """The gate load of a real input: one MOS capacitor per model with its fins."""
    lines = []
    for model, count in sorted(fins.items()):
        rail = supply_node if model.startswith("p") else "0"
        lines.append(f"N{name}_{model} {rail} {node} {rail} {rail} {model} l=20n nfin={count}")
    return lines


def stand_in_loads(corner, blocks, nets=()):
    """Loads of the blocks that a deck leaves out, on the nets it has, and of the logic."""
    text = pathlib.Path(corner.netlist).read_text(errors="replace")
    text += "\n".join((ROOT / "spice" / f"{level}.sp").read_text() for level in ("rxpath", "edgepath", "txpath", "legs"))
    circuits = subcircuits(text)
    lines = [supply("load", "vdd_load", corner.vdd)]
    for block in blocks:
        for port, node in BLOCK_INPUTS[block].items():
            fins = gate_fins(circuits, block, port)
            if fins:
                lines += fin_load(f"{block}_{node}", node, fins, "vdd_load")
    for node in nets:
        lines += fin_load(f"logic_{node}", node, LOGIC_FINS, "vdd_load")
    return lines


# rxclk reads no capture clock, so each capture delay chain of its clock path is cut to the
# chain's input stage. That stage keeps the phase's load as the chain presents it, Miller charge
# included, and the fins of the next stage load its output as MOS capacitors.
def input_stage(circuits, cell, output="out"):
    """Subcircuit CELL_input with the ports of a leaf cell: the devices gated by its input ports, the
    wire loads on their outputs and the gate fins of the next stage there."""
    if cell not in circuits:
        raise BenchError(f"no subcircuit {cell} in the netlists")
    ports, body = circuits[cell]
    if output not in ports:
        raise BenchError(f"{cell} has no port {output}")
    supplies = {ports[-2], ports[-1]}
    inputs = set(ports) - supplies - {output}
    first = [words for words in body if words[0][0].upper() in "MN" and len(words) > 5 and words[2] in inputs]
    if not first:
        raise BenchError(f"no device of {cell} takes an input port on its gate")
    outputs = {net for words in first for net in (words[1], words[3])} - supplies - inputs
    lines = [" ".join([".subckt", f"{cell}_input", *ports]), *(" ".join(words) for words in first)]
    for words in body:
        kind = words[0][0].upper()
        if kind == "C" and set(words[1:3]) & outputs:
            lines.append(" ".join(words))
        elif kind == "X":
            raise BenchError(f"{cell} holds a subcircuit, which the input stage does not read")
    for net in sorted(outputs):
        fins = {}
        for words in body:
            if words[0][0].upper() in "MN" and len(words) > 5 and words[2] == net:
                found = re.search(r"\bnfin=(\d+)", " ".join(words[6:]))
                if not found:
                    raise BenchError(f"device {words[0]} in {cell} has no nfin")
                fins[words[5]] = fins.get(words[5], 0) + int(found.group(1))
        lines += fin_load(f"next_{net}", net, fins, ports[-2])
    return "\n".join(lines + [".ends"])


def level_with_input_stage(netlist, text, level, cell):
    """A level as subcircuit LEVEL_CELL_input, each instance of the cell cut to its input stage."""
    circuits = subcircuits(netlist + "\n" + text)
    if level not in circuits:
        raise BenchError(f"no subcircuit {level} in the netlists")
    ports, body = circuits[level]
    lines = [" ".join([".subckt", f"{level}_{cell}_input", *ports])]
    cut = 0
    for words in body:
        if words[0][0] in "Xx" and words[-1] == cell:
            words = words[:-1] + [f"{cell}_input"]
            cut += 1
        lines.append(" ".join(words))
    if not cut:
        raise BenchError(f"{level} holds no {cell}")
    return "\n".join([input_stage(circuits, cell), *lines, ".ends"])


# ---------------------------------------------------------------- READ DECKS
# The read runs in two stages, each with the blocks that it uses and the input fins of the other's
# blocks on the nets they share. The pick stage holds the clock path, the edge path with the
# vref_edge tap and the pad with its legs, and reads the preamble until the logic picks. The data
# stage holds the clock path, the receiver with its vref_hi and vref_lo taps and the pad, at the
# picked k from the start, over a preamble shortened by whole clk1g periods, so that the data keep
# their phase to every divided clock and word boundary.
READ_LEVELS = ["clkpath", "txpath", "legs"]
PICK_TAPS = ("Xedge",)
DATA_TAPS = ("Xhi", "Xlo")      # no block of the data stage takes vref, so its tap mux stays out
REFERENCE_NETS = ["vref", "vref_hi", "vref_lo", "vref_edge", "mid"]
CLOCK_WIRES = ["clk_even", "clk_odd", "ph0o", "ph4o", "clk4g"] + [f"capclk{i}" for i in range(8)]


def reference_level(name, taps):
    """vrefgen with only the tap muxes a stage uses; the outputs of the others are left to their wire loads."""
    text = (ROOT / "spice" / "vrefgen.sp").read_text()
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(" vrefgen ", f" {name} ", 1)
        elif words and words[0].startswith("X") and words[-1] == "tap_mux" and words[0] not in taps:
            continue
        kept.append(line)
    if not any(line.split()[-1:] == ["tap_mux"] for line in kept):
        raise BenchError(f"vrefgen has none of the tap muxes {taps}")
    return "\n".join(kept)


def read_supplies(corner, codes, reference):
    """Supplies split so that energy can be booked per block, the logic's codes and the reference."""
    vdd = corner.vdd
    high, low = threshold_codes(codes)
    lines = [
        supply("clk", "vdd_clk", vdd), supply("rx", "vdd_rx", vdd), supply("edge", "vdd_edge", vdd),
        supply("tx", "vdd_tx", vdd), supply("q", "vddq", corner.vddq), supply("ref", "vddq_ref", corner.vddq),
        clock_lines(corner),
        code_bits("pdc", codes["pd_code"], vdd), code_bits("puc", codes["pu_code"], vdd),
        code_bits("rc", codes["vref_code"], vdd), code_bits("hc", high, vdd), code_bits("lc", low, vdd),
        code_bits("ec", codes["edge_code"], vdd), code_bits("dc", codes["det_code"], vdd, width=4),
        static("cal", "det_cal", 0, vdd),
    ]
    lines += [f"Cw_{net} {net} 0 '0.15f*wire_scale*cap_scale'" for net in CLOCK_WIRES + REFERENCE_NETS]

    # The serialiser's data inputs rest high through a read, which keeps the pull-up legs on as ODT.
    lines += [static(f"d{i}", f"d{i}", 1, vdd) for i in range(8)]
    tx_ports = [f"d{i}" for i in range(8)] + ["clk2g", "clk4g", "ph0o", "ph4o"]
    tx_ports += [f"pdc{i}" for i in range(6)] + [f"puc{i}" for i in range(6)] + ["pad", "vddq", "vdd_tx", "0"]
    lines.append("xtx " + " ".join(tx_ports) + " txpath")

    ref_ports = ["vddq_ref"] + [f"{bus}{i}" for bus in ("rc", "hc", "lc", "ec") for i in range(6)]
    lines.append("xvref " + " ".join(ref_ports + REFERENCE_NETS + ["vdd_rx", "0", reference]))
    return lines


def settled_references(corner, codes, nets):
    """The reference outputs carry 0.5 pF behind a pass-gate tree and settle over about 100 ns after
    power-up, which the lane does not simulate, so they start from their settled level."""
    high, low = threshold_codes(codes)
    taps = {"vref": codes["vref_code"], "vref_hi": high, "vref_lo": low, "vref_edge": codes["edge_code"]}
    return ".ic " + " ".join(f"v({net})={tap_volts(taps[net], corner.vddq):.4f}" for net in nets)


def rx_instance():
    ports = ["pad", "vref_hi", "vref_lo", "clk_even", "clk_odd", "ph0o", "ph4o", "rt_sel", "clk4g", "clk2g"]
    return "xrx " + " ".join(ports + [f"rx{i}" for i in range(8)] + ["vdd_rx", "0"]) + " rxpath"


def edge_instance():
    ports = ["pad", "vref_edge", "edge_en", "det_cal", "clk_even"] + [f"dc{i}" for i in range(4)]
    ports += [f"capclk{i}" for i in range(8)] + [f"cap{i}" for i in range(8)]
    # The lane runs no framing, so the arrival counters are held in reset with their gate shut.
    ports += ["0", "0", "count_low0", "count_low1", "count_low2", "count_high0", "vdd_edge", "0"]
    return "xedge " + " ".join(ports) + " edgepath"


def tap_volts(code, vddq):
    """Ladder tap voltage: 64 taps over the upper half of VDDQ, tap 0 half a step above VDDQ/2."""
    return vddq * (64 + code + 0.5) / 128


def threshold_codes(codes):
    """Tap codes of vref_hi and vref_lo, the signed h1 either side of vref, held inside the ladder."""
    clamp = lambda code: min(63, max(0, code))
    return clamp(codes["vref_code"] + codes["h1_code"]), clamp(codes["vref_code"] - codes["h1_code"])


def model_codes(corner):
    """The corner's model parameters and the codes that the logic trains to on the model."""
    import model_bench
    params = model_bench.characterise(corner)
    codes = model_bench.train(corner, params)
    missing = [name for name in CODES if name not in codes]
    if missing:
        raise BenchError(f"training gave no {', '.join(missing)}")
    (corner.folder / "codes.txt").write_text("".join(f"{name} = {codes[name]}\n" for name in CODES))
    return params, codes


def leg_codes(corner):
    """Leg codes that zq_cal finds on the model, from this bench's own leg and ladder runs."""
    import model_bench
    codes = model_bench.leg_codes(corner)
    (corner.folder / "codes.txt").write_text("".join(f"{name} = {codes[name]}\n" for name in ("pd_code", "pu_code")))
    return codes


def one_hot(k, vdd, changes=None):
    """sel lines: phase k from the start, or a list of (time, k) changes."""
    changes = changes or [(0.0, k)]
    lines = []
    for i in range(8):
        levels = [(when, 1 if pick == i else 0) for when, pick in changes]
        lines.append(logic_edge(f"sel{i}", f"sel{i}", levels, vdd))
    return lines


# ---------------------------------------------------------------- READ
# The burst arrives one clk2g period after the start, so that the clocks are running when the
# preamble reaches the pad and the data keep the first lane's phase to the clocks and words.
ARRIVAL = 0.5e-9
PREAMBLE = 96
DATA_PREAMBLE = 32              # the data stage's preamble, shorter by four clk1g periods
DATA_SEED = 0x5A
AGGRESSOR_SEEDS = (0x1F, 0x63)
FLUSH = 40                      # channel, deserialiser latency and the word that reads the last bit, at every k
SNAPSHOT_START = RESET_RELEASE + WORD
# After the pick the stage runs on to book the edge path's idle current. The current has settled
# two clock periods after edge_en falls and is averaged over the next three.
IDLE_AFTER = 4 * UI
IDLE_SPAN = 6 * UI
EYE_SPAN = 12                   # UI of delays in the eye scan after each bit's launch
SLIP_REACH = 4                  # bits either way that the logged slip looks at


def read_burst():
    preamble = [i % 2 for i in range(PREAMBLE)]
    data = stimulus.prbs7(DATA_SEED, 127)
    return preamble, data


def burst_lines(corner, bits, skipped):
    """DRAM end, channel and both neighbours, the burst from bit `skipped` on, arriving at ARRIVAL."""
    lines = [f".include {ROOT}/benches/channel/channel.sp",
             "xchannel agg_a_near pad agg_b_near agg_a_far dram_pad agg_b_far channel",
             stimulus.dram_read_end("dram", "dram_pad", bits[skipped:], ARRIVAL, UI, corner.vddq)]
    for side, seed in zip("ab", AGGRESSOR_SEEDS):
        stream = stimulus.prbs7(seed, len(bits))[skipped:]
        lines.append(stimulus.aggressor(f"agg_{side}", f"agg_{side}_far", f"agg_{side}_near", stream, ARRIVAL, UI, corner.vddq))
    return lines


class Spice:
    """ngspice in pipe mode, so that the bench can stop the run, ask the logic and go on."""

    def __init__(self, corner, name, deck):
        self.corner = corner
        self.name = name
        path = corner.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(corner.folder / f"{name}.log", "w", buffering=1)
        self.since = children_seconds()
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=corner.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command("option numdgt=16")

    def command(self, line):
        self.marks += 1
        mark = f"lane_mark_{self.marks}"
        self.process.stdin.write(f"{line}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise BenchError(f"ngspice stopped during '{line}'")
            self.log.write(text)
            if text.strip() == mark:
                break
            lines.append(text)
        bad = [text for text in lines if text.lower().startswith(("error", "fatal"))
               or "timestep too small" in text.lower() or "aborted" in text.lower()]
        if bad:
            bad += singular_nodes("".join(lines))
            # a stalled run is stopped here, so that a rerun does not leave it waiting on its pipe
            self.process.kill()
            self.process.wait(timeout=60)
            self.book()
            self.log.close()
            raise BenchError(f"ngspice failed at '{line}': {'; '.join(text.strip() for text in bad[:2])}")
        return lines

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.book()
        self.log.close()

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait(timeout=60)
        self.book()
        if not self.log.closed:
            self.log.close()

    def book(self):
        if self.since is not None:
            CPU_LEDGER.append((self.name, children_seconds() - self.since))
            self.since = None


def pwl_vector(times_levels, vdd, edge=20e-12):
    points = [(0.0, 0.0), (RAMP, times_levels[0][1] * vdd)]
    level = times_levels[0][1]
    for when, new in times_levels[1:]:
        points += [(when, level * vdd), (when + edge, new * vdd)]
        level = new
    return "[ " + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + " ]"


# At ff ngspice can stop with "timestep too small" at a 2.5 ps cap where the same deck runs at 2 ps
# or 1 ps. A stalled run is started again from the beginning at the next cap, and the cap that made
# the figures is printed with them.
def step_ladder(corner, name, run):
    """run(cap) at each cap of the corner's ladder (STEP_CAPS unless start_ladder set one) until ngspice
    does not stall; its result and the cap in ps.

    Each stalled attempt's message is added to stalled_NAME.txt in the run folder.
    """
    caps = getattr(corner, "step_caps", STEP_CAPS)
    for cap in caps:
        booked = len(CPU_LEDGER)
        try:
            result = run(cap)
        except BenchError as error:
            mark_ledger(booked, cap)
            if "timestep too small" not in str(error).lower() or cap == caps[-1]:
                raise
            with open(corner.folder / f"stalled_{name}.txt", "a") as out:
                out.write(f"{cap}s cap: {error}\n")
            print(f"lane: {name} stalled at a {cap}s step cap (stalled_{name}.txt); run again from the start",
                  file=sys.stderr)
            continue
        mark_ledger(booked, cap)
        return result, float(cap.rstrip("p"))


def start_ladder(corner):
    """The read and rxclk decks' ladder at this corner, from its first cap on."""
    corner.step_caps = LANE_CAPS[LANE_CAPS.index(FIRST_CAP.get(corner.name, LANE_CAPS[0])):]


def mark_ledger(first, cap):
    """Add the step cap to the ledger's entries from index first on."""
    for index in range(first, len(CPU_LEDGER)):
        CPU_LEDGER[index] = CPU_LEDGER[index][:2] + (cap,)


def staged(corner, name, stage, *args):
    """A read stage on the ladder of step caps."""
    return step_ladder(corner, name, lambda cap: stage(corner, *args, cap))


def snapshots(data, vdd, after):
    """clk2g edges after a time and the capture flops at each, cap7 first, as the logic reads them."""
    edges = waves.crossings(data["time"], data["v(clk2g)"], vdd / 2, "rise")
    edges = edges[edges > after]
    lines = []
    for when in edges:
        levels = [waves.sample(data["time"], data[f"v(cap{i})"], [when])[0] > vdd / 2 for i in range(8)]
        lines.append("".join("1" if levels[i] else "0" for i in reversed(range(8))))
    return edges, lines


def pick_stage(corner, codes, bits, tmax):
    """Run the preamble until the logic picks; k, rt_sel, the switch time and the stage's waves."""
    vdd = corner.vdd
    stop = ARRIVAL + (PREAMBLE + 16) * UI
    vectors = ["v(clk2g)", "v(pad)"] + [f"v(cap{i})" for i in range(8)] + ["i(vclk)", "i(vedge)", "i(vref)"]
    vectors += ["v(clk_even)"] + [f"v(xclock.ph{i})" for i in range(8)]
    parts = [
        "wakeful-dq read lane, pick stage",
        OPTIONS,
        includes(corner, READ_LEVELS + ["edgepath"]),
        reference_level("vref_pick", PICK_TAPS),
        *read_supplies(corner, codes, "vref_pick"),
        *one_hot(0, vdd), static("rt", "rt_sel", 0, vdd), static("een", "edge_en", 1, vdd),
        clock_instance(), edge_instance(),
        settled_references(corner, codes, ["vref_edge"]),
        *stand_in_loads(corner, ["rxpath"], [f"cap{i}" for i in range(8)] + ["clk2g", "clk1g"]),
        *burst_lines(corner, bits, 0),
        ".save " + " ".join(vectors), ".end",
    ]
    spice = Spice(corner, "pick", "\n".join(parts))
    try:
        # stop every clk2g cycle, hand the snapshots to the logic, switch sel when it would
        now = ARRIVAL + 40 * UI
        spice.command(f"stop when time = {now:.5e}")
        spice.command(f"tran {STEP} {stop:.5e} 0 {tmax} uic")
        while True:
            spice.command("wrdata pick.dat v(clk2g) " + " ".join(f"v(cap{i})" for i in range(8)))
            edges, lines = snapshots(waves.read_wrdata(corner.folder / "pick.dat"), vdd, SNAPSHOT_START)
            (corner.folder / "snapshots.txt").write_text("\n".join(lines) + "\n")
            k, rt, sel_cycle, _ = pick_replay(corner, corner.folder / "snapshots.txt")
            if sel_cycle >= 0:
                break
            if now > ARRIVAL + PREAMBLE * UI:
                raise BenchError("no pick within the preamble")
            now += WORD
            spice.command(f"stop when time = {now:.5e}")
            spice.command("resume")
        switch = edges[-1] + (sel_cycle - (len(edges) - 1)) * WORD + 30e-12
        if switch <= now:
            raise BenchError(f"the pick came at {switch:.3e} s, before the run was stopped at {now:.3e} s")
        for i in range(8):
            spice.command(f"alter @vsel{i}[pwl] = {pwl_vector([(0.0, int(i == 0)), (switch, int(i == k))], vdd)}")
        spice.command(f"alter @vrt[pwl] = {pwl_vector([(0.0, 0), (switch, rt)], vdd)}")
        spice.command(f"alter @veen[pwl] = {pwl_vector([(0.0, 1), (switch, 0)], vdd)}")
        spice.command(f"stop when time = {switch + IDLE_AFTER + IDLE_SPAN + UI:.5e}")
        spice.command("resume")
        spice.command("wrdata pick_stage.dat " + " ".join(vectors))
        spice.close()
    except BaseException:
        # a stage that stops early still waits for ngspice, so that its CPU time is counted
        spice.stop()
        raise
    return k, rt, switch, waves.read_wrdata(corner.folder / "pick_stage.dat")


def data_stage(corner, codes, bits, k, rt, tmax):
    """The data at the picked k, after a preamble of DATA_PREAMBLE bits."""
    vdd = corner.vdd
    skipped = PREAMBLE - DATA_PREAMBLE
    stop = ARRIVAL + (DATA_PREAMBLE + 127 + FLUSH) * UI
    vectors = ["v(clk2g)", "v(pad)", "v(clk_even)", "v(vref_hi)", "v(vref_lo)"] + [f"v(rx{i})" for i in range(8)]
    vectors += ["v(clk_odd)"] + sorted({f"v(xclock.ph{phase})" for phase in (0, k, (k + 4) % 8)})
    vectors += ["i(vclk)", "i(vrx)", "i(vref)"]
    deck = "\n".join([
        "wakeful-dq read lane, data stage",
        OPTIONS,
        includes(corner, READ_LEVELS + ["rxpath"]),
        reference_level("vref_data", DATA_TAPS),
        *read_supplies(corner, codes, "vref_data"),
        *one_hot(k, vdd), static("rt", "rt_sel", rt, vdd), static("een", "edge_en", 0, vdd),
        clock_instance(), rx_instance(),
        settled_references(corner, codes, ["vref_hi", "vref_lo"]),
        *stand_in_loads(corner, ["edgepath"], [f"rx{i}" for i in range(8)] + ["clk2g", "clk1g"]),
        *burst_lines(corner, bits, skipped),
        ".save " + " ".join(vectors),
        ".end",
    ])
    spice = Spice(corner, "read", deck)
    try:
        # FLUSH covers the slowest k, so the run goes on by clk2g cycles only until the word that reads
        # the last bit is in
        now = ARRIVAL + (DATA_PREAMBLE + 127 + EYE_SPAN) * UI
        spice.command(f"stop when time = {now:.5e}")
        spice.command(f"tran {STEP} {stop:.5e} 0 {tmax} uic")
        while True:
            spice.command("wrdata burst.dat " + " ".join(vectors))
            burst = waves.read_wrdata(corner.folder / "burst.dat")
            if burst["time"][-1] >= stop * 0.999 or data_read(burst, vdd, k):
                break
            if now >= stop:
                raise BenchError("the read run ended early")
            now = min(now + WORD, stop)
            spice.command(f"stop when time = {now:.5e}")
            spice.command("resume")
        spice.close()
    except BaseException:
        spice.stop()
        raise
    return burst


def read_bench(corner):
    vdd = corner.vdd
    start_ladder(corner)
    since = children_seconds()
    params, codes = model_codes(corner)
    figures = dict(codes)
    figures["characterisation_cpu_seconds"] = children_seconds() - since
    preamble, data = read_burst()

    since = children_seconds()
    (k, rt, switch, picked), figures["pick_step_cap_ps"] = staged(corner, "pick", pick_stage, codes, preamble + data)
    figures["picked_k"] = k
    figures["pick_stage_cpu_seconds"] = children_seconds() - since

    since = children_seconds()
    burst, figures["step_cap_ps"] = staged(corner, "data", data_stage, codes, preamble + data, k, rt)
    figures["data_stage_cpu_seconds"] = children_seconds() - since
    figures.update(read_figures(corner, burst, picked, switch, k))

    # PICK OFFSET OVER ARRIVAL, with this stage's pick as the first arrival
    import pick_arrivals
    try:
        spread = pick_arrivals.pick_offset_in_read(corner, params, codes, picked, ARRIVAL, switch)
        figures.update(arrival_figures(spread))
    except pick_arrivals.NoPick as error:
        # the lane's other figures still stand; pick_offset_ui is not printed, so its row fails
        print(f"lane read: {error}", file=sys.stderr)

    # MODEL at the lane's arrival after clk2g, phase and codes, with no jitter, noise or offset
    import model_bench
    arrival = model_arrival(burst, vdd)
    figures["model_margin_mv"] = model_bench.matched_margin(corner, params, arrival, k, codes, DATA_SEED, AGGRESSOR_SEEDS)
    try:
        figures["margin_agreement_pct"] = agreement_pct(figures["model_margin_mv"], figures["margin_mv"])
    except BenchError as error:
        # the lane's other figures still stand; the agreement is left unmeasured
        print(f"lane read: {error}", file=sys.stderr)
    return figures


def arrival_figures(spread):
    """Figures of the pick offset over arrival, each arrival's under its own index."""
    figures = {"pick_offset_ui": spread["pick_offset_ui"]}
    for index, entry in enumerate(spread["arrivals"]):
        figures[f"pick_arrival{index}_ps"] = entry["arrival_ps"]
        figures[f"pick_arrival{index}_k"] = entry["k"]
        figures[f"pick_arrival{index}_edges_apart"] = entry["edges_apart"]
        figures[f"pick_arrival{index}_offset_ui"] = entry["offset_ui"]
        if entry.get("step_cap_ps") is not None:
            figures[f"pick_arrival{index}_step_cap_ps"] = entry["step_cap_ps"]
    for key in ("decision_delay_ps", "decision_delay_even_rise_ps", "decision_delay_even_fall_ps",
                "decision_delay_odd_rise_ps", "decision_delay_odd_fall_ps", "eye_centre_ps"):
        figures[f"pick_{key}"] = spread[key]
    for tag in ("even_rise", "even_fall", "odd_rise", "odd_fall"):
        figures[f"pick_decision_sweep_misses_{tag}"] = spread[f"decision_sweep_misses_{tag}"]
    figures["pick_arrivals_cpu_seconds"] = spread["cpu_seconds"]
    return figures


def model_arrival(burst, vdd):
    """The burst's launch at the DRAM after a rising edge of clk2g, as the matched pass takes it."""
    rises = waves.crossings(burst["time"], burst["v(clk2g)"], vdd / 2, "rise")
    try:
        edges = timing.divided_clock_edges(rises, WORD, RESET_RELEASE)
    except ValueError as error:
        raise BenchError(f"clk2g in the read run: {error}")
    return (ARRIVAL - timing.clock_phase(edges, WORD)) % WORD


def agreement_pct(model, transistors):
    """Difference of the model's margin from the transistor lane's, in percent of the lane's."""
    if not transistors > 0:
        raise BenchError(f"no open eye on transistors to compare the model with ({transistors} mV)")
    return abs(model - transistors) / transistors * 100


def read_figures(corner, burst, picked, switch, k):
    vdd = corner.vdd
    figures = {}
    preamble, data = read_burst()
    time_axis = burst["time"]

    # EYE at the slicer input
    data_start, vref_hi, vref_lo, delays, margins = data_eye(burst)
    sent = [preamble[-1]] + data
    centre, width, best = eye.eye_summary(delays, margins, UI)
    figures["eye_width_ui"] = width
    np.savetxt(corner.folder / "eye.txt", np.column_stack([delays, margins]), header="delay_s margin_v")
    (corner.folder / "data_start.txt").write_text(f"{data_start:.6e}\n")

    # PICK OFFSET from the sampling clock at the slicers
    clocks = waves.crossings(time_axis, burst["v(clk_even)"], vdd / 2, "rise")
    clocks = clocks[(clocks > data_start + centre) & (clocks < data_start + centre + 120 * UI)]
    if len(clocks) < 10:
        raise BenchError("the slicer clock does not run through the data")
    offsets = [eye.wrap_ui(when - (data_start + centre), UI) for when in clocks]
    figures["pick_offset_one_arrival_ui"] = float(np.median(offsets))
    pick_delay = centre + figures["pick_offset_one_arrival_ui"] * UI
    sampled = eye.dfe_eye(time_axis, burst["v(pad)"], sent, data_start - UI, UI, vref_hi, vref_lo, np.array([pick_delay]))
    figures["margin_mv"] = float(sampled[0]) * 1e3

    # BITS from the deserialiser, on the logic's clock, at the latency of the picked k
    figures["bit_errors"], figures["bits_checked"], figures["bit_slip_ui"] = data_errors(
        burst, vdd, k, data, [data_start + centre + n * UI for n in range(len(data))])

    # ENERGY over the data: clock path, receiver and references from the data stage, and the edge
    # path from its idle current after the pick, as it draws with edge_en low
    window = (data_start + centre, data_start + centre + 127 * UI)
    booked = {source: energy.supply_energy(time_axis, burst[f"i({source})"], volts, *window) / 127 * 1e12
              for source, volts in (("vclk", vdd), ("vrx", vdd), ("vref", corner.vddq))}
    idle = (switch + IDLE_AFTER, switch + IDLE_AFTER + IDLE_SPAN)
    if picked["time"][-1] < idle[1] * 0.999:
        raise BenchError("the pick stage ended before the edge path's idle window")
    edge_watts = energy.supply_energy(picked["time"], picked["i(vedge)"], vdd, *idle) / (idle[1] - idle[0])
    booked["vedge"] = edge_watts * UI * 1e12
    figures["energy_pj_per_bit"] = sum(booked.values())
    figures["energy_clock_pj_per_bit"] = booked["vclk"]
    figures["energy_receiver_pj_per_bit"] = booked["vrx"] + booked["vedge"]
    figures["energy_reference_pj_per_bit"] = booked["vref"]

    # PREAMBLE ENERGY from the arrival to the pick: clock path, edge path and ladder of the pick
    # stage, with the receiver and its tap muxes at their power over the data stage's preamble
    lead = (ARRIVAL + centre, switch)
    joules = sum(energy.supply_energy(picked["time"], picked[f"i({source})"], volts, *lead)
                 for source, volts in (("vclk", vdd), ("vedge", vdd), ("vref", corner.vddq)))
    span = (data_start - DATA_PREAMBLE * UI / 2, data_start)
    receiver_watts = energy.supply_energy(time_axis, burst["i(vrx)"], vdd, *span) / (span[1] - span[0])
    joules += receiver_watts * (lead[1] - lead[0])
    figures["preamble_energy_pj"] = joules * 1e12
    return figures


def data_eye(burst):
    """Data start, the DFE thresholds and the margin at each delay of the eye scan at the slicer input."""
    preamble, data = read_burst()
    time_axis = burst["time"]
    data_start = ARRIVAL + DATA_PREAMBLE * UI
    vref_hi = float(np.mean(waves.sample(time_axis, burst["v(vref_hi)"], [data_start, data_start + 100 * UI])))
    vref_lo = float(np.mean(waves.sample(time_axis, burst["v(vref_lo)"], [data_start, data_start + 100 * UI])))
    delays = np.arange(0, EYE_SPAN * UI, UI / 32)
    sent = [preamble[-1]] + data
    margins = eye.dfe_eye(time_axis, burst["v(pad)"], sent, data_start - UI, UI, vref_hi, vref_lo, delays)
    return data_start, vref_hi, vref_lo, delays, margins


def data_read(burst, vdd, k):
    """Whether a data stage run so far holds the eye scan and the word that carries the last data bit,
    with the reach of the slip beyond it."""
    _, data = read_burst()
    data_start = ARRIVAL + DATA_PREAMBLE * UI
    if burst["time"][-1] < data_start + (len(data) + EYE_SPAN - 0.5) * UI:
        return False
    _, _, _, delays, margins = data_eye(burst)
    centre = eye.eye_summary(delays, margins, UI)[0]
    try:
        centres = [data_start + centre + n * UI for n in range(len(data))]
        expected, received = expected_stream(burst, vdd, k, data, centres)
    except BenchError:
        # left to the whole run, whose bit check then gives the reason
        return False
    return max(index for index, _ in expected) + SLIP_REACH < len(received)


def data_errors(burst, vdd, k, bits, centres):
    """Errors of the bits whose eye centres are given, each read at the stream index that the latency
    table gives for the picked k, and the slip that would clear most of them (for the log only)."""
    expected, received = expected_stream(burst, vdd, k, bits, centres)
    errors, checked = handover.check_at_latency(expected, received)
    return errors, checked, handover.slip(expected, received, SLIP_REACH)


def expected_stream(burst, vdd, k, bits, centres):
    """(stream index, bit) of each bit whose eye centre is given, by the latency table for the picked k,
    and the bits received on the logic's clock."""
    time_axis = burst["time"]
    words = clk2g_edges(burst, vdd, RESET_RELEASE + 2 * WORD)
    received = []
    for when in words:
        received += [int(waves.sample(time_axis, burst[f"v(rx{i})"], [when])[0] > vdd / 2) for i in range(8)]

    def rises(name):
        return waves.crossings(time_axis, burst[f"v({name})"], vdd / 2, "rise")

    try:
        clocks = (rises("clk_even"), rises("clk_odd"))
        phases = (rises(f"xclock.ph{k}"), rises(f"xclock.ph{(k + 4) % 8}"))
        # the sampling clocks' delay after their phases, each the latest rise before the clock's
        delays = [float(np.median(timing.delays_after(phase, clock[clock > phase[0]])))
                  for phase, clock in zip(phases, clocks)]
        origin = handover.launch_origin(rises("xclock.ph0"), words[0])
        expected = []
        for bit, centre in zip(bits, centres):
            nearest = [clock[np.argmin(np.abs(clock - centre))] for clock in clocks]
            odd = int(abs(nearest[1] - centre) < abs(nearest[0] - centre))
            quarter = handover.sample_quarter(nearest[odd], k, odd, origin, delays[odd])
            expected.append((handover.stream_index(quarter, k, STREAM_LATENCY), bit))
    except ValueError as error:
        raise BenchError(f"read bit check: {error}")
    if any(not 0 <= index < len(received) for index, _ in expected):
        raise BenchError(f"read bit check: a stream index lies outside the {len(received)} bits received")
    return expected, received


def pick_replay(corner, snapshots):
    binary = corner.folder / "pick_replay"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(handover.TABLE),
                        str(ROOT / "rtl/phase_pick.sv"), str(ROOT / "tb/pick_replay.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+snapshots={snapshots}"], capture_output=True, text=True, check=True)
    (corner.folder / "pick_replay.log").write_text(done.stdout)
    found = dict(figure_pairs(done.stdout))
    try:
        return int(found["k"]), int(found["rt_sel"]), int(found["sel_cycle"]), int(found["fail"])
    except KeyError as missing:
        raise BenchError(f"the pick replay printed no {missing}")


def figure_pairs(text):
    for line in text.splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            key, value = key.strip(), value.strip()
            if key and value.lstrip("-").isdigit():
                yield key, value


# ---------------------------------------------------------------- CLOCK CHARACTERISATION
def clock_timing(corner, loads, k=0, stop=1.6e-9, tmax=None):
    """A short run of the clock path alone: phase positions and divided clocks at this corner."""
    vdd = corner.vdd
    phases = [f"v(xclock.ph{i})" for i in range(8)]
    deck = "\n".join([
        "wakeful-dq clock path timing",
        OPTIONS,
        includes(corner, ["clkpath"]),
        supply("clk", "vdd_clk", vdd),
        clock_lines(corner),
        *one_hot(k, vdd),
        clock_instance(),
        *stand_in_loads(corner, loads, ["clk2g", "clk1g"]),
        f".tran {STEP} {stop:.4e} 0 {tmax or TMAX} uic",
        save(corner, "clocks", phases + ["v(clk_even)", "v(clk_odd)", "v(clk2g)", "v(clk4g)", "v(capclk0)", "i(vclk)"]),
        ".end",
    ])
    run_spice(corner, "clocks", deck)
    data = waves.read_wrdata(corner.folder / "clocks.dat")
    late = stop - 4 * CLOCK
    rising = {}
    for i in range(8):
        edges = waves.crossings(data["time"], data[f"v(xclock.ph{i})"], vdd / 2, "rise")
        rising[i] = edges[edges > late][0]
    even = waves.crossings(data["time"], data["v(clk_even)"], vdd / 2, "rise")
    even = even[even > late][0]
    spacing = [((rising[i] - rising[0]) % CLOCK) - i * CLOCK / 8 for i in range(8)]
    spacing = [value - CLOCK if value > CLOCK / 2 else value for value in spacing]
    return {
        "phase_error_s": max(abs(value) for value in spacing),
        "ph0": rising[0],
        "mux_delay": (even - rising[k]) % CLOCK,
        "clk2g": clk2g_edges(data, vdd, RESET_RELEASE),
    }


def clock_instance(level="clkpath"):
    ports = ["ck0", "ck90", "rst_n"] + [f"sel{i}" for i in range(8)] + ["clk_even", "clk_odd", "ph0o", "ph4o"]
    ports += [f"capclk{i}" for i in range(8)] + ["clk4g", "clk2g", "clk1g", "vdd_clk", "0"]
    return "xclock " + " ".join(ports) + " " + level


# ---------------------------------------------------------------- WRITE
WRITE_SEED = 0x2B
WRITE_START = 2                 # first clk2g cycle after reset that carries data
LAUNCH = 40e-12                 # logic clock-to-output after clk2g
WRITE_SCAN = 3 * WORD           # eye scan after each bit's launch; the write path takes about 14 UI at tt


def write_bench(corner):
    vdd = corner.vdd
    codes = leg_codes(corner)
    clocks = clock_timing(corner, ["rxpath", "edgepath", "txpath"])
    edges = clocks["clk2g"]
    if len(edges) < 1:
        raise BenchError("clk2g never rose in the clock run")
    first_edge = edges[0]
    data = stimulus.prbs7(WRITE_SEED, 127)
    words = WRITE_START + (127 + 7) // 8 + 3
    stream = [1] * (8 * WRITE_START) + data + [1] * (8 * words - 8 * WRITE_START - 127)
    lines = []
    for bit in range(8):
        levels = [(0.0, 1)]
        for word in range(words):
            levels.append((first_edge + word * WORD + LAUNCH, stream[8 * word + bit]))
        lines.append(logic_edge(f"d{bit}", f"d{bit}", levels, vdd))
    stop = first_edge + WRITE_START * WORD + 128 * UI + WRITE_SCAN
    vectors = ["v(dram_pad)", "v(pad)", "i(vclk)", "i(vtx)", "i(vq)", "i(vdramq)"]
    tx_ports = [f"d{i}" for i in range(8)] + ["clk2g", "clk4g", "ph0o", "ph4o"]
    tx_ports += [f"pdc{i}" for i in range(6)] + [f"puc{i}" for i in range(6)] + ["pad", "vddq", "vdd_tx", "0"]

    parts = [
        "wakeful-dq write lane",
        OPTIONS,
        includes(corner, ["clkpath", "txpath", "legs"]),
        f".include {ROOT}/benches/channel/channel.sp",
        supply("clk", "vdd_clk", vdd), supply("tx", "vdd_tx", vdd), supply("q", "vddq", corner.vddq),
        clock_lines(corner),
        *one_hot(0, vdd),
        clock_instance(),
        *lines,
        code_bits("pdc", codes["pd_code"], vdd), code_bits("puc", codes["pu_code"], vdd),
        "xtx " + " ".join(tx_ports) + " txpath",
        *stand_in_loads(corner, ["rxpath", "edgepath"], ["clk2g", "clk1g"]),
        "xchannel agg_a_near pad agg_b_near agg_a_far dram_pad agg_b_far channel",
        stimulus.dram_write_end("dramq", "dram_pad", corner.vddq),
    ]
    for side, seed in zip("ab", AGGRESSOR_SEEDS):
        parts.append(stimulus.aggressor(f"agg_{side}", f"agg_{side}_near", f"agg_{side}_far",
                                        stimulus.prbs7(seed, len(stream)), first_edge + WRITE_START * WORD, UI, corner.vddq,
                                        drive_pad=200e-15, end_pad=250e-15))
    parts += [f".tran {STEP} {stop:.4e} 0 {TMAX} uic", save(corner, "write", vectors), ".end"]
    run_spice(corner, "write", "\n".join(parts))
    figures = {"pd_code": codes["pd_code"], "pu_code": codes["pu_code"]}
    figures.update(write_figures(corner, waves.read_wrdata(corner.folder / "write.dat"), first_edge + WRITE_START * WORD, data))
    return figures


def write_figures(corner, result, launch, data):
    vdd = corner.vdd
    time_axis = result["time"]

    # EYE AND BITS at the DRAM pad, sampled by the bench at the eye centre
    threshold = 0.75 * corner.vddq
    sent = [1] + data
    delays = np.arange(0, WRITE_SCAN, UI / 32)
    delays = delays[launch - UI + delays + 128 * UI < time_axis[-1]]
    margins = eye.dfe_eye(time_axis, result["v(dram_pad)"], sent, launch - UI, UI, threshold, threshold, delays)
    centre, width, best = eye.eye_summary(delays, margins, UI)
    if centre + width * UI / 2 > delays[-1] - UI:
        raise BenchError(f"the write eye ends {(centre + width * UI / 2) / UI:.1f} UI after the launch, "
                         f"too near the end of the scan at {delays[-1] / UI:.1f} UI")
    np.savetxt(corner.folder / "eye.txt", np.column_stack([delays, margins]), header="delay_s margin_v")
    (corner.folder / "data_start.txt").write_text(f"{launch:.6e}\n")
    instants = launch + np.arange(127) * UI + centre
    levels = waves.sample(time_axis, result["v(dram_pad)"], instants)
    decided = [int(level > threshold) for level in levels]
    figures = {
        "bit_errors": sum(int(a != b) for a, b in zip(decided, data)),
        "bits_checked": len(decided),
        "eye_height_mv": (min(levels[np.array(data) == 1]) - max(levels[np.array(data) == 0])) * 1e3,
        "eye_width_ui": width,
    }

    # ENERGY: serialiser, clock path, driver and both terminations over the data
    window = (launch + centre - UI / 2, launch + centre + 126.5 * UI)
    booked = {source: energy.supply_energy(time_axis, result[f"i({source})"], volts, *window) / 127 * 1e12
              for source, volts in (("vclk", vdd), ("vtx", vdd), ("vq", corner.vddq), ("vdramq", corner.vddq))}
    figures["energy_pj_per_bit"] = sum(booked.values())
    figures["energy_clock_pj_per_bit"] = booked["vclk"]
    figures["energy_transmitter_pj_per_bit"] = booked["vtx"]
    figures["energy_terminations_pj_per_bit"] = booked["vq"] + booked["vdramq"]
    return figures


# ---------------------------------------------------------------- RXCLK
RXCLK_BITS = 32
RXCLK_LEAD = 8
RXCLK_SEED = 0x11
RT_SEL_MAP, STREAM_LATENCY = handover.read_table()
RT_SWITCH = RXCLK_LEAD // 2 * UI  # into the next segment's lead, once the last bit has passed the handover
RETIME_OFFSETS = [shift * 1e-12 for shift in range(-30, 21)]


def boundary_pwl(name, node, boundaries, bits, v_low, v_high, edge=15e-12, resistance=20.0):
    """Line levels behind the Thevenin resistance of a driver against the termination."""
    level = v_high
    points = [(0.0, level)]
    for when, bit in zip(boundaries, bits):
        new = v_high if bit else v_low
        if new != level:
            points += [(when - edge / 2, level), (when + edge / 2, new)]
            level = new
    text = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return stimulus.timed_source(name, f"{node}_src", f"PWL({text})") + f"\nR{name} {node}_src {node} {resistance}"


def retime_flop_window(corner, tmax=None):
    """Setup and hold of retime_ff: data edges swept in 1 ps steps about one clock edge, both polarities."""
    import characterise
    vdd = corner.vdd
    clock_at = 0.3e-9
    parts = [
        "wakeful-dq retime_ff setup and hold",
        OPTIONS,
        includes(corner, []),
        supply("dd", "vdd", vdd),
        # a first clock edge loads the old data, the second is the one under test
        f"Vck ck_src 0 PWL(0 0 {clock_at - 156e-12:.4e} 0 {clock_at - 144e-12:.4e} {vdd} "
        f"{clock_at - 86e-12:.4e} {vdd} {clock_at - 74e-12:.4e} 0 {clock_at - 6e-12:.4e} 0 {clock_at + 6e-12:.4e} {vdd})",
        "Rck ck_src clk '100*res_scale'",
    ]
    vectors = ["v(clk)"]
    for n, shift in enumerate(RETIME_OFFSETS):
        when = clock_at + shift
        for tag, low, high in (("r", 0.0, vdd), ("f", vdd, 0.0)):
            parts += [f"V{tag}{n} d{tag}{n}_src 0 PWL(0 {low} {when - 5e-12:.4e} {low} {when + 5e-12:.4e} {high})",
                      f"R{tag}{n} d{tag}{n}_src d{tag}{n} 100",
                      f"X{tag}{n} d{tag}{n} clk q{tag}{n} vdd 0 retime_ff",
                      f"C{tag}{n} q{tag}{n} 0 1f"]
            vectors.append(f"v(q{tag}{n})")
    stop = clock_at + 0.12e-9
    parts += [f".tran {STEP} {stop:.4e} 0 {tmax or TMAX} uic", save(corner, "retime_window", vectors), ".end"]
    run_spice(corner, "retime_window", "\n".join(parts))
    data = waves.read_wrdata(corner.folder / "retime_window.dat")
    read_at = stop - 5e-12
    level = {name: waves.sample(data["time"], data[name], [read_at])[0] for name in vectors[1:]}
    rising = [level[f"v(qr{n})"] > vdd / 2 for n in range(len(RETIME_OFFSETS))]
    falling = [level[f"v(qf{n})"] < vdd / 2 for n in range(len(RETIME_OFFSETS))]
    try:
        lo, hi = characterise.worst_window(characterise.flop_window(RETIME_OFFSETS, rising),
                                           characterise.flop_window(RETIME_OFFSETS, falling))
    except ValueError as error:
        raise BenchError(f"retime_ff window: {error}")
    return -lo, hi


def rxclk_bench(corner):
    """The clock path and receiver at each of the eight k in one run, data centred on each k."""
    vdd = corner.vdd
    start_ladder(corner)
    # the bench's netlist holds the receive cells only, so the clock run carries the receiver's loads
    clocks, clock_cap = step_ladder(corner, "clocks", lambda cap: clock_timing(corner, ["rxpath"], tmax=cap))
    figures = {"phase_error_ps": clocks["phase_error_s"] * 1e12, "clocks_step_cap_ps": clock_cap}
    (setup, hold), figures["retime_step_cap_ps"] = step_ladder(corner, "retime_window",
                                                               lambda cap: retime_flop_window(corner, cap))
    figures["retime_setup_ps"] = setup * 1e12
    figures["retime_hold_ps"] = hold * 1e12

    # SEGMENTS: one per k, the data phase moving with the sampling clock
    first = clocks["ph0"] + clocks["mux_delay"] - UI / 2
    while first > RESET_RELEASE + 10 * UI:
        first -= CLOCK
    first += 4 * CLOCK
    boundaries, line, switches, checked_ranges = [], [], [], []
    when = first
    for k in range(8):
        switches.append((when - UI, k))
        segment = [i % 2 for i in range(RXCLK_LEAD)] + stimulus.prbs7(RXCLK_SEED + k, RXCLK_BITS)
        checked_ranges.append((len(line) + RXCLK_LEAD, RXCLK_BITS, when + RXCLK_LEAD * UI))
        for bit in segment:
            boundaries.append(when)
            line.append(bit)
            when += UI
        when += UI / 4
    for _ in range(28):
        boundaries.append(when)
        line.append(1)
        when += UI
    stop = when

    rx_ports = ["din", "vref_hi", "vref_lo", "clk_even", "clk_odd", "ph0o", "ph4o", "rt_sel", "clk4g", "clk2g"]
    rx_ports += [f"rx{i}" for i in range(8)] + ["vdd_rx", "0"]
    vref = 0.75 * corner.vddq
    # rt_sel changes a few UI after sel, so that no bit of the last segment is in the handover
    rt_changes = [(0.0, RT_SEL_MAP[0])] + [(at + UI + RT_SWITCH, RT_SEL_MAP[k]) for at, k in switches[1:]]
    clock_level = level_with_input_stage(pathlib.Path(corner.netlist).read_text(errors="replace"),
                                         (ROOT / "spice" / "clkpath.sp").read_text(), "clkpath", "cap_delay")

    def deck(cap):
        return "\n".join([
            "wakeful-dq receive clock path at every k",
            OPTIONS,
            includes(corner, ["rxpath"]),
            clock_level,
            supply("clk", "vdd_clk", vdd), supply("rx", "vdd_rx", vdd),
            clock_lines(corner),
            *one_hot(0, vdd, [(0.0, 0)] + switches[1:]),
            logic_edge("rt", "rt_sel", rt_changes, vdd),
            f"Vhi vref_hi_src 0 {vref + 0.02:.4f}", "Rhi vref_hi_src vref_hi 1k", "Chi vref_hi 0 0.5p",
            f"Vlo vref_lo_src 0 {vref - 0.02:.4f}", "Rlo vref_lo_src vref_lo 1k", "Clo vref_lo 0 0.5p",
            f".ic v(vref_hi)={vref + 0.02:.4f} v(vref_lo)={vref - 0.02:.4f}",
            boundary_pwl("din", "din", boundaries, line, corner.vddq / 2, corner.vddq),
            "Cdin din 0 200f",
            clock_instance("clkpath_cap_delay_input"),
            "xrx " + " ".join(rx_ports) + " rxpath",
            *stand_in_loads(corner, [], [f"rx{i}" for i in range(8)] + ["clk2g", "clk1g"]),
            f".tran {STEP} {stop:.4e} 0 {cap} uic",
            save(corner, "rxclk", ["v(clk2g)", "v(ph0o)", "v(ph4o)", "v(xrx.even_2ui)", "v(xrx.odd_2ui)",
                                   "v(xclock.ph0)", "v(clk_even)"] + [f"v(rx{i})" for i in range(8)]),
            ".end",
        ])

    _, figures["step_cap_ps"] = step_ladder(corner, "rxclk", lambda cap: run_spice(corner, "rxclk", deck(cap)))
    data = waves.read_wrdata(corner.folder / "rxclk.dat")
    words = clk2g_edges(data, vdd, RESET_RELEASE + 2 * WORD)

    def rises(name):
        return waves.crossings(data["time"], data[f"v({name})"], vdd / 2, "rise")

    # HANDOVER WINDOWS at each k, less the flop's setup and hold. The flops of both settings clock
    # on ph0o and ph4o whatever rt_sel is, so the setting that the measured windows favour is known
    # as well, and a k where it is not the table's is counted.
    crossings = {stream: waves.crossings(data["time"], data[f"v(xrx.{stream})"], vdd / 2, "both")
                 for stream in ("even_2ui", "odd_2ui")}
    ph0o = rises("ph0o")
    evens = rises("clk_even")
    mismatches = 0
    for k, (first_bit, count, start) in enumerate(checked_ranges):
        span = (start + 4 * UI, start + count * UI)
        net = []
        for rt in (0, 1):
            windows = []
            for stream, clock in (("even_2ui", "ph4o" if rt else "ph0o"), ("odd_2ui", "ph0o" if rt else "ph4o")):
                edges = rises(clock)
                setup_gap, hold_gap = timing.capture_window(crossings[stream], edges[(edges > span[0]) & (edges < span[1])])
                windows += [setup_gap - setup, hold_gap - hold]
            net.append(min(windows) * 1e12)
        figures[f"retime_margin_k{k}_ps"] = net[RT_SEL_MAP[k]]
        figures[f"retime_margin_other_k{k}_ps"] = net[1 - RT_SEL_MAP[k]]
        mismatches += int(net[1 - RT_SEL_MAP[k]] > net[RT_SEL_MAP[k]])
        inside = evens[(evens > span[0]) & (evens < span[1])]
        figures[f"even_after_ph0o_k{k}_ps"] = float(np.median(timing.delays_after(ph0o, inside))) * 1e12
    figures["retime_margin_ps"] = min(figures[f"retime_margin_k{k}_ps"] for k in range(8))
    figures["rt_sel_rule_mismatches"] = mismatches

    # BITS at the stream index that the latency table gives for each k, never at a best alignment
    received = []
    for edge in words:
        received += [int(waves.sample(data["time"], data[f"v(rx{i})"], [edge])[0] > vdd / 2) for i in range(8)]
    try:
        origin = handover.launch_origin(rises("xclock.ph0"), words[0])
        errors = checked = 0
        for k, (first_bit, count, start) in enumerate(checked_ranges):
            expected = []
            for i in range(first_bit, first_bit + count):
                odd = (i - first_bit) % 2
                quarter = handover.sample_quarter(boundaries[i] + UI / 2, k, odd, origin, clocks["mux_delay"])
                expected.append((handover.stream_index(quarter, k, STREAM_LATENCY), line[i]))
            wrong, hits = handover.check_at_latency(expected, received)
            errors += wrong
            checked += hits
            figures[f"bit_errors_k{k}"] = wrong
            figures[f"slip_k{k}_ui"] = handover.slip(expected, received)
    except ValueError as error:
        raise BenchError(f"rxclk bit check: {error}")
    figures["bit_errors"] = errors
    figures["bits_checked"] = checked
    return figures


# ---------------------------------------------------------------- MAIN
def cpu_seconds():
    """User and system time of this process and of every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


STAGES = {"read": read_bench, "write": write_bench, "rxclk": rxclk_bench}


def at_step_cap(cap, bench, corner):
    """A whole bench at one step cap. The write decks read the cap from TMAX."""
    global TMAX
    TMAX = cap
    return bench(corner)


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print(f"usage: lane.py {'|'.join(STAGES)}", file=sys.stderr)
        return 2
    status = 0
    corner = None
    try:
        corner = Corner()
        if argv[1] in ("read", "rxclk"):
            figures = STAGES[argv[1]](corner)   # each deck on its own ladder
        else:
            figures, cap = step_ladder(corner, "run", lambda cap: at_step_cap(cap, STAGES[argv[1]], corner))
            figures["step_cap_ps"] = cap
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except (BenchError, ValueError, KeyError, IndexError, OSError, subprocess.SubprocessError) as error:
        print(f"lane {argv[1]}: {error}", file=sys.stderr)
        status = 1
    except Exception:
        # an error of the bench itself still fails the point and prints its CPU time
        traceback.print_exc()
        status = 1
    if corner is not None:
        try:
            write_ledger(corner.folder)
        except OSError as error:
            print(f"lane {argv[1]}: no CPU ledger ({error})", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return status

if __name__ == "__main__":
    sys.exit(main(sys.argv))
