#!/usr/bin/env python3
"""Transistor lane benches of wakeful-dq: read, write and rxclk.

Run by the sign-off command as a command bench (python3 benches/lane.py STAGE).
It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints `name = number` figures. Every figure here comes from schematic
transistors in ngspice.
"""

import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import stimulus  # noqa: E402
from measure import bits as bitcheck  # noqa: E402
from measure import energy, eye, waves  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI                  # 8 GHz bench clock
WORD = 8 * UI                   # one clk2g cycle
STEP = "1p"
LEVELS = ["clkpath", "rxpath", "edgepath", "vrefgen", "txpath", "slice"]

# first-cut codes, set by hand at the typical corner from the channel's pulse response
VREF_CODE = 32
H1_TAPS = 5
DRIVER_CODE = 32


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
    lines += [f".include {ROOT}/spice/{level}.sp" for level in levels]
    return "\n".join(lines)


def static(name, node, high, vdd, resistance=1e3):
    """A logic output held at a level, through the driver's resistance."""
    level = vdd if high else 0.0
    return f"V{name} {node}_src 0 {level}\nR{name} {node}_src {node} {resistance}"


def logic_edge(name, node, times_levels, vdd, edge=20e-12, resistance=1e3):
    """A logic output that changes at given times, through the driver's resistance."""
    points = []
    level = times_levels[0][1]
    points.append((0.0, level))
    for when, new in times_levels[1:]:
        points.append((when, level))
        points.append((when + edge, new))
        level = new
    text = " ".join(f"{t:.4e} {v * vdd:.4f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} {resistance}"


def code_bits(prefix, code, vdd, width=6):
    return "\n".join(static(f"{prefix}{i}", f"{prefix}{i}", (code >> i) & 1, vdd) for i in range(width))


def run_spice(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:3] or done.returncode}")
    return text


def save(corner, name, vectors):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {name}.dat " + " ".join(vectors),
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


def clk2g_edges(data, after=0.0):
    """Rising crossings of the divided clock, as the logic sees them."""
    edges = waves.crossings(data["time"], data["v(clk2g)"], 0.5 * data["vdd"], "rise")
    return edges[edges > after]


# ---------------------------------------------------------------- SLICE INSTANCE
def slice_instance(corner, sel, rt_sel, edge_en, data_bits=None):
    """The slice with its supplies split so that energy can be booked per block."""
    vdd = corner.vdd
    lines = [
        f"Vclk vdd_clk 0 {vdd}", f"Vrx vdd_rx 0 {vdd}", f"Vedge vdd_edge 0 {vdd}",
        f"Vtx vdd_tx 0 {vdd}", f"Vq vddq 0 {corner.vddq}", f"Vref vddq_ref 0 {corner.vddq}",
        clock_lines(corner),
    ]
    lines += sel
    lines.append(rt_sel)
    lines.append(edge_en)
    if data_bits is None:
        lines += [static(f"d{i}", f"d{i}", 1, vdd) for i in range(8)]
    else:
        lines += data_bits
    lines += [code_bits("pdc", DRIVER_CODE, vdd), code_bits("puc", DRIVER_CODE, vdd),
              code_bits("rc", VREF_CODE, vdd), code_bits("hc", VREF_CODE + H1_TAPS, vdd),
              code_bits("lc", VREF_CODE - H1_TAPS, vdd)]
    ports = (["ck0", "ck90", "rst_n"] + [f"sel{i}" for i in range(8)] + ["rt_sel", "edge_en"]
             + [f"d{i}" for i in range(8)] + [f"pdc{i}" for i in range(6)] + [f"puc{i}" for i in range(6)]
             + [f"rc{i}" for i in range(6)] + [f"hc{i}" for i in range(6)] + [f"lc{i}" for i in range(6)]
             + [f"rx{i}" for i in range(8)] + [f"cap{i}" for i in range(8)]
             + ["clk2g", "clk1g", "pad", "vddq", "vddq_ref", "vdd_clk", "vdd_rx", "vdd_edge", "vdd_tx", "0"])
    lines.append("xslice " + " ".join(ports) + " slice")
    for node in ["rx0", "rx1", "rx2", "rx3", "rx4", "rx5", "rx6", "rx7", "clk2g", "clk1g",
                 "cap0", "cap1", "cap2", "cap3", "cap4", "cap5", "cap6", "cap7"]:
        lines.append(f"Cload_{node} {node} 0 0.5f")
    return "\n".join(lines)


def one_hot(k, vdd, changes=None):
    """sel lines: phase k from the start, or a list of (time, k) changes."""
    changes = changes or [(0.0, k)]
    lines = []
    for i in range(8):
        levels = [(when, 1 if pick == i else 0) for when, pick in changes]
        lines.append(logic_edge(f"sel{i}", f"sel{i}", levels, vdd))
    return lines


# ---------------------------------------------------------------- READ
ARRIVAL = 1.3e-9                # burst arrival after the bench starts
PREAMBLE = 96
DATA_SEED = 0x5A
AGGRESSOR_SEEDS = (0x1F, 0x63)
FLUSH = 40


def read_burst():
    preamble = [i % 2 for i in range(PREAMBLE)]
    data = stimulus.prbs7(DATA_SEED, 127)
    return preamble, data


def read_deck(corner, name, stop, sel_lines, rt_sel, edge_en, vectors):
    preamble, data = read_burst()
    burst = preamble + data
    parts = [
        f"wakeful-dq read lane {name}",
        includes(corner, LEVELS),
        f".include {ROOT}/benches/channel/channel.sp",
        slice_instance(corner, sel_lines, rt_sel, edge_en),
        "xchannel agg_a_near pad agg_b_near agg_a_far dram_pad agg_b_far channel",
        stimulus.dram_read_end("dram", "dram_pad", burst, ARRIVAL, UI, corner.vddq),
    ]
    for side, seed in zip("ab", AGGRESSOR_SEEDS):
        pattern = [1] * 0 + stimulus.prbs7(seed, len(burst))
        parts.append(stimulus.aggressor(f"agg_{side}", f"agg_{side}_far", f"agg_{side}_near", pattern, ARRIVAL, UI, corner.vddq))
    parts += [f".tran {STEP} {stop:.4e}", save(corner, name, vectors), ".end"]
    return "\n".join(parts)


def read_bench(corner):
    vdd = corner.vdd
    figures = {}
    preamble, data = read_burst()

    # PICK: preamble with the capture flops running
    pick_stop = ARRIVAL + 72 * UI
    capture = [f"v(cap{i})" for i in range(8)]
    deck = read_deck(corner, "pick", pick_stop, one_hot(0, vdd), static("rt", "rt_sel", 0, vdd),
                     static("een", "edge_en", 1, vdd), ["v(clk2g)"] + capture)
    run_spice(corner, "pick", deck)
    picked = waves.read_wrdata(corner.folder / "pick.dat")
    picked["vdd"] = vdd
    edges = clk2g_edges(picked, RESET_RELEASE + 2 * WORD)
    lines = []
    for when in edges:
        sample = [waves.sample(picked["time"], picked[f"v(cap{i})"], [when])[0] > vdd / 2 for i in range(8)]
        lines.append("".join("1" if sample[i] else "0" for i in reversed(range(8))))
    (corner.folder / "snapshots.txt").write_text("\n".join(lines) + "\n")
    k, rt, sel_cycle, fail = pick_replay(corner, corner.folder / "snapshots.txt")
    if fail or sel_cycle >= len(edges):
        raise BenchError(f"the pick failed on the captured snapshots (fail={fail}, sel_cycle={sel_cycle})")
    switch = edges[sel_cycle] + 30e-12
    figures["picked_k"] = k

    # BURST: the whole read with sel switched when the logic would
    stop = ARRIVAL + (PREAMBLE + 127 + FLUSH) * UI
    vectors = ["v(clk2g)", "v(pad)", "v(xslice.clk_even)", "v(xslice.vref_hi)", "v(xslice.vref_lo)"]
    vectors += [f"v(rx{i})" for i in range(8)]
    vectors += ["i(vclk)", "i(vrx)", "i(vedge)", "i(vref)"]
    deck = read_deck(corner, "burst", stop, one_hot(0, vdd, [(0.0, 0), (switch, k)]),
                     logic_edge("rt", "rt_sel", [(0, 0), (switch, rt)], vdd),
                     logic_edge("een", "edge_en", [(0, 1), (switch, 0)], vdd), vectors)
    run_spice(corner, "burst", deck)
    burst = waves.read_wrdata(corner.folder / "burst.dat")
    burst["vdd"] = vdd
    time_axis = burst["time"]

    # EYE at the slicer input
    data_start = ARRIVAL + PREAMBLE * UI
    vref_hi = float(np.mean(waves.sample(time_axis, burst["v(xslice.vref_hi)"], [data_start, data_start + 100 * UI])))
    vref_lo = float(np.mean(waves.sample(time_axis, burst["v(xslice.vref_lo)"], [data_start, data_start + 100 * UI])))
    delays = np.arange(0, 12 * UI, UI / 32)
    sent = [preamble[-1]] + data
    margins = eye.dfe_eye(time_axis, burst["v(pad)"], sent, data_start - UI, UI, vref_hi, vref_lo, delays)
    centre, width, best = eye.eye_summary(delays, margins, UI)
    figures["eye_width_ui"] = width

    # PICK OFFSET from the sampling clock at the slicers
    clocks = waves.crossings(time_axis, burst["v(xslice.clk_even)"], vdd / 2, "rise")
    clocks = clocks[(clocks > data_start + centre) & (clocks < data_start + centre + 120 * UI)]
    if len(clocks) < 10:
        raise BenchError("the slicer clock does not run through the data")
    offsets = [eye.wrap_ui(when - (data_start + centre), UI) for when in clocks]
    figures["pick_offset_ui"] = float(np.median(offsets))
    pick_delay = centre + figures["pick_offset_ui"] * UI
    sampled = eye.dfe_eye(time_axis, burst["v(pad)"], sent, data_start - UI, UI, vref_hi, vref_lo, np.array([pick_delay]))
    figures["margin_mv"] = float(sampled[0]) * 1e3

    # BITS from the deserialiser, on the logic's clock
    words = clk2g_edges(burst, RESET_RELEASE + 2 * WORD)
    received = []
    for when in words:
        levels = [waves.sample(time_axis, burst[f"v(rx{i})"], [when])[0] > vdd / 2 for i in range(8)]
        received += [int(level) for level in levels]
    line_bits = [1] * 64 + preamble + data + [1] * FLUSH
    errors, checked = data_errors(line_bits, received, first=64 + PREAMBLE, count=127)
    figures["bit_errors"] = errors
    figures["bits_checked"] = checked

    # ENERGY: receiver and clock path over the data, detector off
    window = (data_start + centre, data_start + centre + 127 * UI)
    joules = sum(energy.supply_energy(time_axis, burst[f"i({source})"], vdd, *window) for source in ("vclk", "vrx", "vedge"))
    joules += energy.supply_energy(time_axis, burst["i(vref)"], corner.vddq, *window)
    figures["energy_pj_per_bit"] = joules / 127 * 1e12
    preamble_window = (ARRIVAL + centre, data_start + centre)
    joules = sum(energy.supply_energy(time_axis, burst[f"i({source})"], vdd, *preamble_window) for source in ("vclk", "vrx", "vedge"))
    joules += energy.supply_energy(time_axis, burst["i(vref)"], corner.vddq, *preamble_window)
    figures["preamble_energy_pj"] = joules * 1e12
    return figures


def data_errors(line_bits, received, first, count):
    """Align the received stream with the line and count errors over the data bits only."""
    errors, checked, offset = bitcheck.compare(line_bits, received, len(line_bits) - 8)
    hits = 0
    wrong = 0
    for index, bit in enumerate(received):
        where = index + offset
        if first <= where < first + count:
            hits += 1
            wrong += int(bit != line_bits[where])
    if hits < count:
        raise BenchError(f"only {hits} of the {count} data bits reached the deserialiser output")
    return wrong, hits


def pick_replay(corner, snapshots):
    binary = corner.folder / "pick_replay"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/phase_pick.sv"), str(ROOT / "tb/pick_replay.sv")],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+snapshots={snapshots}"], capture_output=True, text=True, check=True)
    (corner.folder / "pick_replay.log").write_text(done.stdout)
    found = dict(waves_pairs(done.stdout))
    try:
        return int(found["k"]), int(found["rt_sel"]), int(found["sel_cycle"]), int(found["fail"])
    except KeyError as missing:
        raise BenchError(f"the pick replay printed no {missing}")


def waves_pairs(text):
    for line in text.splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            key, value = key.strip(), value.strip()
            if key and value.lstrip("-").isdigit():
                yield key, value


# ---------------------------------------------------------------- MAIN
STAGES = {"read": read_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print(f"usage: lane.py {'|'.join(STAGES)}", file=sys.stderr)
        return 2
    started = time.time()
    try:
        corner = Corner()
        figures = STAGES[argv[1]](corner)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"lane {argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    (corner.folder / "runtime.txt").write_text(f"{time.time() - started:.0f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
