#!/usr/bin/env python3

import os
import pathlib
import resource
import subprocess
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import characterise  # noqa: E402
import lane  # noqa: E402
import stimulus  # noqa: E402
from measure import eye, offset, timing, waves  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI
WORD = 8 * UI                   # one clk2g cycle
PHASE = CLOCK / 8               # capture phase spacing
STEP, TMAX, RAMP = lane.STEP, lane.TMAX, lane.RAMP
RESET_RELEASE = 0.2e-9
SNAPSHOT_START = RESET_RELEASE + WORD

# codes, set by hand at the typical corner for runs outside the read bench
VREF_CODE = 32
H1_TAPS = 5
PULLDOWN_CODE = 24
PULLUP_CODE = 24
EDGE_CODE = 32
DET_CODE = 6                    # edge path block bench at tt
HAND_CODES = {"pd_code": PULLDOWN_CODE, "pu_code": PULLUP_CODE, "det_code": DET_CODE, "edge_code": EDGE_CODE,
              "vref_code": VREF_CODE, "h1_code": H1_TAPS}

ARRIVAL = 0.4e-9                # earliest burst arrival, once the clock path runs
SETTLE = 16 * UI                # the line settles from idle before the pick looks
SPREAD = 5                      # arrivals spread evenly over one phase spacing
SEARCH = 3                      # further arrivals to find edges five phases apart
PREAMBLE = 96
DATA_SEED = 0x5A
DATA_BITS = 127


class PickError(lane.BenchError):
    pass


class NoPick(PickError):
    """An arrival whose preamble ended without a pick."""


# ---------------------------------------------------------------- CORNER
def corner_from_environment():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        return types.SimpleNamespace(
            name=os.environ["SIGNOFF_CORNER"], vdd=vdd, vddq=vdd,
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
            wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")))
    except KeyError as missing:
        raise PickError(f"run under the sign-off command: {missing} is not set")


# ---------------------------------------------------------------- DECK PARTS
def includes(corner, files):
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}"]
                     + [f".include {ROOT / name}" for name in files])


supply = lane.supply


def held(name, node, level, vdd, resistance=1e3, ramp=True):
    """A logic level behind its driver's resistance, rising from zero unless the run starts from its operating point."""
    source = f"PWL(0 0 {RAMP:.3e} {level * vdd:.4f})" if ramp else f"{level * vdd:.4f}"
    return f"V{name} {node}_src 0 {source}\nR{name} {node}_src {node} {resistance}"


def logic_edges(name, node, times_levels, vdd, edge=20e-12, resistance=1e3):
    points = [(0.0, 0.0), (RAMP, times_levels[0][1])]
    level = times_levels[0][1]
    for when, new in times_levels[1:]:
        points += [(when, level), (when + edge, new)]
        level = new
    text = " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} {resistance}"


def code_lines(prefix, code, vdd, width, ramp=True):
    return [held(f"{prefix}{i}", f"{prefix}{i}", (code >> i) & 1, vdd, ramp=ramp) for i in range(width)]


def tap_volts(code, vddq):
    return vddq * (64 + code + 0.5) / 128


def wire(net, copies=1):
    return f"Cw_{net} {net} 0 '0.15f*wire_scale*cap_scale'" + (f" m={copies}" if copies > 1 else "")


def run_spice(corner, name, deck):
    try:
        lane.run_spice(corner, name, deck)
    except lane.BenchError as error:
        raise PickError(str(error)) from None
    data = waves.read_wrdata(corner.folder / f"{name}.dat")
    return data


def transient(name, stop, vectors, start="uic"):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP} {stop:.5e} 0 {TMAX} {start}",
        f"wrdata {name}.dat " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ])


class Pipe(lane.Spice):
    """The read lane's pipe-mode ngspice, with its failures raised as PickError."""

    def __init__(self, corner, name, deck):
        try:
            super().__init__(corner, name, deck)
        except lane.BenchError as error:
            raise PickError(str(error)) from None

    def command(self, line):
        try:
            return super().command(line)
        except lane.BenchError as error:
            raise PickError(str(error)) from None

    def close(self):
        if self.process.poll() is None:
            super().close()
        elif not self.log.closed:
            self.log.close()


# ---------------------------------------------------------------- FIN LOADS
def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def gate_fins(cells, cell, port):
    """(model, nfin) of every device of a leaf cell whose gate is on the given port."""
    if cell not in cells:
        raise PickError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell]
    if port not in ports:
        raise PickError(f"{cell} has no port {port}")
    found = []
    for words in body:
        if words[0][0] not in "MmNn" or len(words) < 6:
            continue
        if words[2] != port:
            continue
        fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
        if not fins:
            raise PickError(f"device {words[0]} of {cell} has no nfin")
        found.append((words[5], int(float(fins[0]))))
    return found


def level_loads(cells, level, port, skip=()):
    """Gate fins that a level hangs on one of its ports, through its leaf instances."""
    if level not in cells:
        raise PickError(f"no level {level}")
    ports, body = cells[level]
    if port not in ports:
        raise PickError(f"{level} has no port {port}")
    found = []
    for words in body:
        if words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        cell, nets = nets[-1], nets[:-1]
        if cell in skip or port not in nets:
            continue
        if cell not in cells:
            raise PickError(f"{level} uses {cell}, which is not in the netlist")
        cell_ports = cells[cell][0]
        if len(cell_ports) != len(nets):
            raise PickError(f"{words[0]} in {level} has {len(nets)} nets for the {len(cell_ports)} ports of {cell}")
        for net, cell_port in zip(nets, cell_ports):
            if net == port:
                found += gate_fins(cells, cell, cell_port)
    return found


def fin_load(name, net, fins):
    """The gates of the real inputs on a net as one device per model with their fins, its channel on its own rail."""
    totals = {}
    for model, count in fins:
        totals[model] = totals.get(model, 0) + count
    lines = []
    for model, count in sorted(totals.items()):
        rail = "vdd" if model.lower().startswith("pmos") else "0"
        lines.append(f"Nload_{name}_{model} {rail} {net} {rail} {rail} {model} l=20n nfin={count}")
    return lines


def edge_reference(level_text, cells, output="vref_edge"):
    """The reference level as subcircuit vrefgen_edge, keeping only the tap mux that drives vref_edge.

    The slicer references do not move in a preamble run, and their three muxes cost
    about a third of the run's time at every step.
    """
    lines = []
    inside = False
    kept = 0
    for text in level_text.replace("\n+", " ").splitlines():
        words = text.split()
        if words and words[0].lower() == ".subckt" and words[1] == "vrefgen":
            inside = True
            lines.append(text.replace("vrefgen", "vrefgen_edge", 1))
            continue
        if not inside:
            continue
        if words and words[0].lower().startswith(".ends"):
            lines.append(".ends")
            break
        if words and words[0][0] in "Xx" and words[-1] == "tap_mux":
            ports = cells["tap_mux"][0] if "tap_mux" in cells else None
            if ports is None or len(ports) != len(words) - 2:
                raise PickError(f"{words[0]} in vrefgen does not match the ports of tap_mux")
            if words[1 + ports.index("out")] != output:
                continue
            kept += 1
        lines.append(" ".join(words))
    if not inside or kept != 1:
        raise PickError(f"vrefgen must have exactly one tap mux driving {output}, found {kept}")
    return "\n".join(lines) + "\n"


# The arrivals hold the edge counters in reset with the count gate shut and book no energy, so the
# counters only leak into an ideal supply. Their flops are left out of the arrival decks, and the
# count gate keeps their clock fins on its outputs.
def edge_level(level_text, cells, reset="count_rst_n", counter="clk_div2"):
    """The edge path level as subcircuit edgepath_arrival, without the counters on the reset net."""
    header, body, inside = None, [], False
    for text in level_text.replace("\n+", " ").splitlines():
        words = text.split()
        if words and words[0].lower() == ".subckt" and words[1] == "edgepath":
            header, inside = words, True
        elif inside and words and words[0].lower().startswith(".ends"):
            break
        elif inside and words and not words[0].startswith("*"):
            body.append(words)
    if header is None or reset not in header:
        raise PickError(f"the edge path level has no subcircuit edgepath with a port {reset}")
    if counter not in cells:
        raise PickError(f"the netlist has no subcircuit {counter}")
    ports = cells[counter][0]
    dropped = [words for words in body if words[0][0] in "Xx" and words[-1] == counter and reset in words[1:-1]]
    if not dropped:
        raise PickError(f"the edge path has no {counter} on {reset}")
    for words in dropped:
        if len(words) - 2 != len(ports):
            raise PickError(f"{words[0]} in edgepath does not match the ports of {counter}")
    kept = [words for words in body if words not in dropped]
    driven = {net for words in dropped for net, port in zip(words[1:-1], ports) if port in ("out", "outb")}
    touched = {net for words in kept if words[0][0] not in "Cc" for net in words[1:]}
    if driven & touched:
        raise PickError(f"the edge path uses a counter output ({', '.join(sorted(driven & touched))})")
    loads = []
    for words in dropped:
        for net, port in zip(words[1:-1], ports):
            if net in driven or net in (reset, "vdd", "vss"):
                continue
            loads += fin_load(f"{words[0]}_{port}", net, gate_fins(cells, counter, port))
    kept = [words for words in kept if words[0][0] not in "Cc" or not set(words[1:3]) & driven]
    return "\n".join([" ".join([".subckt", "edgepath_arrival"] + header[2:]), *(" ".join(words) for words in kept),
                      *loads, ".ends"]) + "\n"


# ---------------------------------------------------------------- LINE
def merged_legs(corner):
    """One copy of each leg cell with its devices six times, which ngspice honours where m on the instance fails."""
    netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
    try:
        return [lane.parallel_cell(netlist, cell, 6) for cell in ("pu_leg", "pd_leg")]
    except lane.BenchError as error:
        raise PickError(str(error)) from None


def line(corner, cells, bits, start, with_edge_input, ramp=True, codes=None):
    """DRAM end, channel with quiet neighbours, pad, legs as ODT and the receiver's input gates."""
    vdd, vddq = corner.vdd, corner.vddq
    codes = codes or HAND_CODES
    quiet = [1] * 4
    lines = [
        stimulus.dram_read_end("dram", "dram_pad", bits, start, UI, vddq),
        "xchannel agg_a_near pad agg_b_near agg_a_far dram_pad agg_b_far channel",
        stimulus.aggressor("agg_a", "agg_a_far", "agg_a_near", quiet, start, UI, vddq),
        stimulus.aggressor("agg_b", "agg_b_far", "agg_b_near", quiet, start, UI, vddq),
        "xpad pad 0 dq_pad",
        held("pu_n", "pu_n", 0, vdd, ramp=ramp), held("pd", "pd", 0, vdd, ramp=ramp),
        *code_lines("puc", codes["pu_code"], vdd, 6, ramp), *code_lines("pdc", codes["pd_code"], vdd, 6, ramp),
        *merged_legs(corner),
        "xpu pad pu_n " + " ".join(f"puc{i}" for i in range(6)) + " vddq vdd 0 pu_leg_x6",
        "xpd pad pd " + " ".join(f"pdc{i}" for i in range(6)) + " vdd 0 pd_leg_x6",
    ]
    lines += fin_load("rx_in", "pad", level_loads(cells, "rxpath", "in"))
    if with_edge_input:
        lines += fin_load("edge_in", "pad", level_loads(cells, "edgepath", "in"))
    return lines


CHANNEL_ENDS = {"near_a": "agg_a_near", "near_v": "pad", "near_b": "agg_b_near",
                "far_a": "agg_a_far", "far_v": "dram_pad", "far_b": "agg_b_far"}


def idle_line(channel_text, vddq):
    """.ic of every node of the channel at VDDQ, where a line terminated to VDDQ at both ends rests."""
    found = subcircuits(channel_text)
    if "channel" not in found:
        raise PickError("the channel model has no subcircuit channel")
    ports, body = found["channel"]
    nodes = set()
    for words in body:
        if words[0][0] in "RLCrlc" and len(words) >= 4:
            nodes.update(words[1:3])
    nodes.discard("0")
    names = [CHANNEL_ENDS[node] if node in ports else f"xchannel.{node}" for node in sorted(nodes)]
    return ".ic " + " ".join(f"v({name})={vddq:.4f}" for name in names)


def eye_line_bits():
    return [i % 2 for i in range(PREAMBLE)] + stimulus.prbs7(DATA_SEED, DATA_BITS)


# ---------------------------------------------------------------- EYE FROM A PULSE
PULSE_AT = 0.3e-9
PULSE_TAIL = 64


def pulse_run(corner, cells, codes=None):
    vdd, vddq = corner.vdd, corner.vddq
    bits = [1] * 4 + [0] + [1] * PULSE_TAIL
    start = PULSE_AT - 4 * UI
    stop = PULSE_AT + PULSE_TAIL * UI
    deck = "\n".join([
        "wakeful-dq read line pulse",
        includes(corner, ["benches/channel/channel.sp"]),
        f"Vdd vdd 0 {vdd}", f"Vq vddq 0 {vddq}",
        *line(corner, cells, bits, start, with_edge_input=True, ramp=False, codes=codes),
        transient("pulse", stop, ["v(pad)"], start=""),
    ])
    data = run_spice(corner, "pulse", deck)
    return data["time"], data["v(pad)"]


def pulse_response(time, wave, at, idle_from, resolution):
    """Pad voltage less its idle level, on a grid from the pulse's start at the DRAM source."""
    time, wave = waves.checked(time, wave)
    if not time[0] <= idle_from < at < time[-1]:
        raise ValueError("the pulse and its idle reference must lie within the run")
    idle = float(np.mean(wave[(time >= idle_from) & (time < at)]))
    grid = np.arange(0.0, time[-1] - at, resolution)
    return grid, waves.sample(time, wave, at + grid) - idle, idle


def superpose(response, idle, bits, per_ui):
    """Line of a bit pattern, idle high, from the response to one low bit among ones."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    if per_ui < 1 or int(per_ui) != per_ui:
        raise ValueError("samples per UI must be a whole number")
    impulses = np.zeros(len(bits) * int(per_ui))
    impulses[::int(per_ui)] = 1 - bits
    return idle + np.convolve(impulses, response)[:len(impulses)]


EYE_PER_UI = 32


def eye_centre(corner, time, wave, codes=None):
    """Centre delay after a bit's start at the DRAM source, width and best margin of the noiseless eye."""
    response, idle = pulse_response(time, wave, PULSE_AT, PULSE_AT - 3 * UI, UI / EYE_PER_UI)[1:]
    return line_eye(corner, response, idle, codes or HAND_CODES)


def characterised_eye(corner, params, codes):
    """The same eye from the characterisation's victim pulse, which is kept every pulse_step_s and read
    between its points linearly, as the model reads it."""
    pulse = np.asarray(params["pulse_victim"], dtype=float)
    step = float(params["pulse_step_s"])
    if pulse.ndim != 1 or len(pulse) < 2 or not np.all(np.isfinite(pulse)) or not step > 0:
        raise ValueError("the characterised victim pulse is missing or garbled")
    grid = np.arange(len(pulse)) * step
    fine = np.arange(0.0, grid[-1], UI / EYE_PER_UI)
    return line_eye(corner, np.interp(fine, grid, pulse), float(params["line_idle_v"]), codes, "characterised_eye")


def line_eye(corner, response, idle, codes, name="eye"):
    per_ui = EYE_PER_UI
    bits = eye_line_bits()
    padded = bits + [1] * 16
    line_wave = superpose(response, idle, padded, per_ui)
    line_time = np.arange(len(line_wave)) * UI / per_ui
    data_start = PREAMBLE * UI
    high, low = lane.threshold_codes(codes)
    vref_hi = tap_volts(high, corner.vddq)
    vref_lo = tap_volts(low, corner.vddq)
    delays = np.arange(0, 12 * UI, UI / 32)
    sent = [bits[PREAMBLE - 1]] + bits[PREAMBLE:]
    margins = eye.dfe_eye(line_time, line_wave, sent, data_start - UI, UI, vref_hi, vref_lo, delays)
    np.savetxt(corner.folder / f"{name}.txt", np.column_stack([delays, margins]), header="delay_s margin_v")
    return eye.eye_summary(delays, margins, UI)


# ---------------------------------------------------------------- SNAPSHOTS
def trailing_edges(snapshot):
    """Phases i with capture[i] high and capture[i+1] low, from a line written capture[7] first."""
    if len(snapshot) != 8 or set(snapshot) - {"0", "1"}:
        raise ValueError(f"a snapshot is 8 characters of 0 and 1, not {snapshot!r}")
    level = [snapshot[7 - i] == "1" for i in range(8)]
    return [i for i in range(8) if level[i] and not level[(i + 1) % 8]]


def decode(snapshot):
    """k and the spacing of the two trailing edges, as the pick logic decodes a good snapshot."""
    edges = trailing_edges(snapshot)
    if len(edges) != 2:
        return None, None
    spacing = edges[1] - edges[0]
    if not 3 <= spacing <= 5:
        return None, spacing
    return (edges[0] + spacing // 2 - 2) % 8, spacing


def replay(folder, lines, name="replay"):
    binary = folder / "pick_replay_arrivals"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/dq_handover_pkg.sv"), str(ROOT / "rtl/phase_pick.sv"),
                        str(ROOT / "tb/pick_replay.sv")], check=True, capture_output=True)
    path = folder / f"{name}_replay.txt"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+snapshots={path}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise PickError(f"the pick replay failed: {done.stdout[-200:]}{done.stderr[-200:]}")
    found = {}
    for text in done.stdout.splitlines():
        key, _, value = text.partition("=")
        if value.strip().lstrip("-").isdigit():
            found[key.strip()] = int(value)
    try:
        return found["k"], found["sel_cycle"], found["fail"]
    except KeyError as missing:
        raise PickError(f"the pick replay printed no {missing}")


# ---------------------------------------------------------------- PREAMBLE AT ONE ARRIVAL
CLOCK_NETS = {                  # clock path output: the ports of the receive and transmit levels on it
    "clk_even": [("rxpath", "clk_even")],
    "clk_odd": [("rxpath", "clk_odd")],
    "ph0o": [("rxpath", "ph0"), ("txpath", "ph0")],
    "ph4o": [("rxpath", "ph4"), ("txpath", "ph4")],
    "clk4g": [("rxpath", "clk4g"), ("txpath", "clk4g")],
    "clk2g": [("rxpath", "clk2g"), ("txpath", "clk2g")],
}


def clock_part(corner, cells, sel_changes, skip=(), copies=1):
    """The clock path with the loads of the levels on its outputs.

    With copies above one the clock path stands for that many lanes' own clock paths in step:
    every element carries m = copies, and so do its sources, wire loads and fin loads, so that
    copies sets of capture flops and slicers on its nets see the clocks of one lane.
    """
    vdd = corner.vdd
    lines = [
        scaled_source(stimulus.clock_source("ck0", "ck0", 0.0, vdd), copies),
        scaled_source(stimulus.clock_source("ck90", "ck90", UI / 2, vdd), copies),
        logic_edges("rst", "rst_n", [(0, 0), (RESET_RELEASE, 1)], vdd, resistance=1e3 / copies),
    ]
    for i in range(8):
        lines.append(logic_edges(f"sel{i}", f"sel{i}", [(when, int(k == i)) for when, k in sel_changes], vdd,
                                 resistance=1e3 / copies))
    ports = ["ck0", "ck90", "rst_n"] + [f"sel{i}" for i in range(8)] + ["clk_even", "clk_odd", "ph0o", "ph4o"]
    ports += [f"capclk{i}" for i in range(8)] + ["clk4g", "clk2g", "clk1g", "vdd", "0"]
    lines.append("xclock " + " ".join(ports) + (f" clkpath_x{copies}" if copies > 1 else " clkpath"))
    for net, pins in CLOCK_NETS.items():
        for level, port in pins:
            fins = level_loads(cells, level, port, skip)
            lines += fin_load(f"{net}_{level}", net, [(model, count * copies) for model, count in fins])
        lines.append(wire(net, copies))
    lines += [f"Cload_clk1g clk1g 0 {0.5 * copies:g}f"] + [wire(f"capclk{i}", copies) for i in range(8)]
    return lines


def scaled_source(text, copies):
    """A clock source behind its resistance divided by copies, which drives copies clock paths in step."""
    if copies == 1:
        return text
    lines = text.strip().splitlines()
    if len(lines) != 2 or not lines[1].startswith("R"):
        raise PickError(f"a clock source is a source and its resistor, not {text!r}")
    words = lines[1].split()
    return "\n".join([lines[0], " ".join(words[:-1] + [f"{float(words[-1]) / copies:g}"])])


def parallel_clock_path(corner, copies):
    """clkpath_xCOPIES: the clock path level and its leaf cells with every element copies times."""
    netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
    level = []
    leaves = []
    previous = "*"
    try:
        for text in (ROOT / "spice" / "clkpath.sp").read_text().splitlines():
            words = text.split()
            kind = words[0][0].upper() if words else "*"
            if kind == "+" and previous != ".subckt":
                # the instance's cell name would sit on the continuation line
                raise PickError(f"clkpath continues a line other than its header: {text}")
            if kind in "*+":
                level.append(text)
            elif words[0].lower() == ".subckt":
                level.append(text.replace(" clkpath ", f" clkpath_x{copies} ", 1))
            elif words[0].lower().startswith(".ends"):
                level.append(text)
            elif kind == "X":
                if words[-1] not in leaves:
                    leaves.append(words[-1])
                level.append(" ".join(words[:-1] + [f"{words[-1]}_x{copies}"]))
            elif kind in "CRMN":
                level.append(lane.scaled_element(text, copies, "clkpath"))
            else:
                raise PickError(f"clkpath holds a line that the copy does not read: {text}")
            if kind != "+":
                previous = words[0].lower() if words else previous
        cells = [lane.parallel_cell(netlist, cell, copies) for cell in leaves]
    except lane.BenchError as error:
        raise PickError(str(error)) from None
    return "\n".join(cells + level)


def arrival_deck(corner, cells, arrival, codes, sweep=None):
    """The preamble from one arrival, with the slicers of a share of the decision sweep on the clocks if given."""
    parts, own, outputs = arrival_parts(corner, cells, arrival, codes, sweep)
    vectors = ["v(clk2g)", "v(clk_even)"] + own + [f"v(xclock.ph{i})" for i in range(8)]
    if sweep is not None:
        vectors += ["v(clk_odd)"] + outputs
    return "\n".join([
        "wakeful-dq preamble at one arrival",
        lane.OPTIONS,
        includes(corner, ["spice/clkpath.sp", "benches/channel/channel.sp"]),
        edge_level((ROOT / "spice/edgepath.sp").read_text(), cells),
        edge_reference((ROOT / "spice/vrefgen.sp").read_text(), cells),
        supply("dd", "vdd", corner.vdd), f"Vq vddq 0 {corner.vddq}",
        *clock_part(corner, cells, [(0.0, 0)], skip=("sa_slicer",) if sweep is not None else ()),
        *parts,
        ".save " + " ".join(vectors),
        ".end",
    ]), vectors


def arrival_parts(corner, cells, arrival, codes, sweep=None):
    """Slicers of the sweep share, edge path, reference and line of one arrival, its pad and capture
    vectors, and the slicer outputs."""
    vdd, vddq = corner.vdd, corner.vddq
    bits = [i % 2 for i in range(PREAMBLE)]
    high, low = lane.threshold_codes(codes)
    det_code, edge_code = codes["det_code"], codes["edge_code"]
    references = {"vref": codes["vref_code"], "vref_hi": high, "vref_lo": low, "vref_edge": edge_code}
    capture = [f"capclk{i}" for i in range(8)] + [f"cap{i}" for i in range(8)]
    vectors = ["v(pad)"] + [f"v(cap{i})" for i in range(8)]
    slicers, outputs = [], []
    if sweep is not None:
        slicers, outputs = slicer_parts(corner, cells, codes["vref_code"], *sweep)
    return [
        *slicers,

        # EDGE PATH, detector trimmed, calibration off
        held("een", "edge_en", 1, vdd), held("cal", "cal", 0, vdd),
        *code_lines("det_code", det_code, vdd, 4),
        "xedge pad vref_edge edge_en cal clk_even " + " ".join(f"det_code{i}" for i in range(4)) + " "
        + " ".join(capture) + " 0 0 count_low0 count_low1 count_low2 count_high0 vdd 0 edgepath_arrival",
        *[f"Cload_cap{i} cap{i} 0 0.5f" for i in range(8)],

        # REFERENCE, settled long before the burst
        *code_lines("rc", codes["vref_code"], vdd, 6), *code_lines("hc", high, vdd, 6),
        *code_lines("lc", low, vdd, 6), *code_lines("ec", edge_code, vdd, 6),
        "xvref vddq " + " ".join(f"{prefix}{i}" for prefix in ("rc", "hc", "lc", "ec") for i in range(6))
        + " vref vref_hi vref_lo vref_edge mid vdd 0 vrefgen_edge",
        *[wire(net) for net in references] + [wire("mid")],
        ".ic " + " ".join(f"v({net})={tap_volts(code, vddq):.4f}" for net, code in references.items()),

        # LINE, at rest from a long idle
        *line(corner, cells, bits, arrival, with_edge_input=False, codes=codes),
        idle_line((ROOT / "benches/channel/channel.sp").read_text(), vddq),
    ], vectors, outputs


FIRST_LOOK = 1.5e-9             # no pick can come sooner after the arrival


def pick_at_arrival(corner, cells, index, arrival, codes, sweep=None):
    """Preamble from one arrival until the logic has picked, or until the preamble ends.

    A run that stalls goes down the read lane's ladder of step caps.
    """
    name = f"arrival{index}"
    deck, vectors = arrival_deck(corner, cells, arrival, codes, sweep)
    (data, lines), cap = lane.step_ladder(
        corner, name, lambda tmax: preamble_run(corner, name, deck, vectors, arrival, tmax))
    return arrival_result(corner.folder, name, arrival, data, lines) | {"step_cap_ps": cap}


def preamble_run(corner, name, deck, vectors, arrival, tmax):
    spice = Pipe(corner, name, deck)
    try:
        now = arrival + FIRST_LOOK
        spice.command(f"stop when time = {now:.5e}")
        spice.command(f"tran {STEP} {arrival + (PREAMBLE + 4) * UI:.5e} 0 {tmax} uic")
        while True:
            spice.command(f"wrdata {name}.dat " + " ".join(vectors))
            data = waves.read_wrdata(corner.folder / f"{name}.dat")
            _, lines = lane.snapshots(data, corner.vdd, SNAPSHOT_START)
            _, sel_cycle, _ = replay(corner.folder, lines, name)
            if sel_cycle >= 0 or now > arrival + PREAMBLE * UI:
                break
            now += WORD
            spice.command(f"stop when time = {now:.5e}")
            spice.command("resume")
    finally:
        spice.close()
    return data, lines


# ---------------------------------------------------------------- SPREAD ARRIVALS TOGETHER
# The spread arrivals run in one deck beside one clock path with m equal to their count on every
# element, which gives each arrival's capture flops and slicers the clocks of its own lane.
LOOK_SLACK = 1e-12              # well under one step
SHARED_VECTORS = ["v(clk2g)", "v(clk_even)"] + [f"v(xclock.ph{i})" for i in range(8)] + ["v(clk_odd)"]
ARRIVAL_PORTS = ["clk_even", "clk_odd"] + [f"capclk{i}" for i in range(8)] + ["vdd", "vddq"]


def spread_shift(results):
    """Whole phases to move the next spread arrival by, from the arrivals before it."""
    if any(result["apart"] == 5 for result in results):
        return 0
    previous = results[-1]
    return phases_to_five_apart(previous.get("edges"), previous.get("shift", 0))


def spread_picks(corner, cells, results, own_arrival, shares, codes, best):
    """The spread arrivals after the read's own, added to results, and their sweep records.

    An arrival's move depends on the picks before it, so only the first waiting arrival's move is
    known when they start together, and the others are run unmoved. From the first arrival whose
    move turns out otherwise, the rest run again together.
    """
    waiting = list(enumerate(shares, start=1))
    records = []
    while waiting:
        shifts = [spread_shift(results)] + [0] * (len(waiting) - 1)
        arrivals = [own_arrival + index * PHASE / SPREAD + shift * PHASE for (index, _), shift in zip(waiting, shifts)]
        sweeps = [(offsets, clocks, best) for _, (offsets, clocks) in waiting]
        batch = picks_together(corner, cells, [index for index, _ in waiting], arrivals, codes, sweeps)
        for shift, result in zip(shifts, batch):
            if shift != spread_shift(results):
                break
            _, (offsets, clocks) = waiting.pop(0)
            result["shift"] = shift
            records.append((result["data"], offsets, clocks))
            results.append(result)
    return records


def picks_together(corner, cells, indices, arrivals, codes, sweeps):
    """Preambles from several arrivals in one run, each until the logic has picked on it."""
    if len(arrivals) == 1:
        return [pick_at_arrival(corner, cells, indices[0], arrivals[0], codes, sweeps[0])]
    name = f"arrivals{indices[0]}to{indices[-1]}"
    deck, vectors, columns = spread_deck(corner, cells, arrivals, codes, sweeps)
    names = [f"arrival{index}" for index in indices]
    found, cap = lane.step_ladder(
        corner, name, lambda tmax: spread_run(corner, name, deck, vectors, columns, names, arrivals, tmax))
    return [arrival_result(corner.folder, own, arrival, data, lines) | {"step_cap_ps": cap}
            for own, arrival, (data, lines) in zip(names, arrivals, found)]


def spread_deck(corner, cells, arrivals, codes, sweeps):
    """Each arrival as a subcircuit of its own on the nets of one clock path of len(arrivals) copies."""
    copies = len(arrivals)
    definitions, body, ics, columns = {}, [], [], []
    for number, (arrival, sweep) in enumerate(zip(arrivals, sweeps)):
        parts, own, outputs = arrival_parts(corner, cells, arrival, codes, sweep)
        instance = f"xa{number}"
        inner, block = [], None
        for text in "\n".join(parts).splitlines():
            words = text.split()
            if block is not None:
                block.append(text)
                if words and words[0].lower().startswith(".ends"):
                    definitions.setdefault(block[0].split()[1], "\n".join(block))
                    block = None
            elif words and words[0].lower() == ".subckt":
                block = [text]
            elif words and words[0].lower() == ".ic":
                ics.append(".ic " + " ".join(hierarchical_ic(word, instance) for word in words[1:]))
            else:
                inner.append(text)
        if block is not None:
            raise PickError(f"subcircuit {block[0].split()[1]} in an arrival has no .ends")
        body += [f".subckt arrival{number} " + " ".join(ARRIVAL_PORTS), *inner, ".ends",
                 f"{instance} " + " ".join(ARRIVAL_PORTS) + f" arrival{number}"]
        columns.append({vector: f"v({instance}.{vector[2:]}" for vector in own + outputs})
    vectors = SHARED_VECTORS + [vector for column in columns for vector in column.values()]
    deck = "\n".join([
        f"wakeful-dq preamble at {copies} arrivals beside one clock path",
        lane.OPTIONS,
        includes(corner, ["benches/channel/channel.sp"]),
        edge_level((ROOT / "spice/edgepath.sp").read_text(), cells),
        edge_reference((ROOT / "spice/vrefgen.sp").read_text(), cells),
        parallel_clock_path(corner, copies),
        *definitions.values(),
        supply("dd", "vdd", corner.vdd), f"Vq vddq 0 {corner.vddq}",
        *clock_part(corner, cells, [(0.0, 0)], skip=("sa_slicer",), copies=copies),
        *body,
        *ics,
        ".save " + " ".join(vectors),
        ".end",
    ])
    return deck, vectors, columns


def hierarchical_ic(word, instance):
    """v(NODE)=VOLTS of a node inside an arrival, as the top level names it."""
    if not (word.lower().startswith("v(") and ")=" in word):
        raise PickError(f"an initial condition is v(NODE)=VOLTS, not {word}")
    return f"v({instance}.{word[2:]}"


def arrival_waves(data, column, last):
    """One arrival's waves from a run of several, up to its own last look, under the names of its own run."""
    keep = data["time"] <= last
    own = {name: data[name][keep] for name in ["time"] + SHARED_VECTORS}
    own.update({name: data[inner][keep] for name, inner in column.items()})
    return own


def spread_run(corner, name, deck, vectors, columns, names, arrivals, tmax):
    """Each arrival looked at on its own grid of clk2g cycles, as a run of its own stops, until every one
    has picked or passed its preamble; each arrival's waves and snapshots up to its last look."""
    spice = Pipe(corner, name, deck)
    found = [None] * len(arrivals)
    looks = [0] * len(arrivals)
    end = max(arrivals) + (PREAMBLE + 4) * UI

    def next_look(number):
        return min(arrivals[number] + FIRST_LOOK + looks[number] * WORD, arrivals[number] + (PREAMBLE + 4) * UI)

    try:
        now = min(next_look(number) for number in range(len(arrivals)))
        spice.command(f"stop when time = {now:.5e}")
        spice.command(f"tran {STEP} {end:.5e} 0 {tmax} uic")
        while True:
            spice.command(f"wrdata {name}.dat " + " ".join(vectors))
            data = waves.read_wrdata(corner.folder / f"{name}.dat")
            # ngspice stops on the last point before the look, which can lie a femtosecond short of it
            if data["time"][-1] < now - LOOK_SLACK and data["time"][-1] < end - LOOK_SLACK:
                raise PickError(f"{name} stopped at {data['time'][-1]:.4e} s, before its look at {now:.4e} s")
            reached = data["time"][-1] >= end - LOOK_SLACK
            for number, arrival in enumerate(arrivals):
                while found[number] is None and (next_look(number) <= max(data["time"][-1], now) or reached):
                    look = arrival + FIRST_LOOK + looks[number] * WORD
                    own = arrival_waves(data, columns[number], next_look(number))
                    _, lines = lane.snapshots(own, corner.vdd, SNAPSHOT_START)
                    _, sel_cycle, _ = replay(corner.folder, lines, names[number])
                    if sel_cycle >= 0 or look > arrival + PREAMBLE * UI:
                        found[number] = (own, lines)
                    looks[number] += 1
            if all(found):
                break
            if reached:
                raise PickError(f"{name} ran to its end without a look at every arrival")
            now = min(next_look(number) for number in range(len(arrivals)) if found[number] is None)
            spice.command(f"stop when time = {now:.5e}")
            spice.command("resume")
    finally:
        spice.close()
    return found


def arrival_result(folder, name, arrival, data, lines):
    """The logic's pick from a run's snapshots, with the snapshot it picked on and its two trailing edges."""
    (folder / f"{name}_snapshots.txt").write_text("\n".join(lines) + "\n")
    k, sel_cycle, _ = replay(folder, lines, name)
    result = {"arrival": arrival, "data": data, "snapshots": lines, "k": None, "snapshot": None, "apart": None}
    if sel_cycle < 0:
        return result
    picked = lines[sel_cycle - 3]
    decoded, apart = decode(picked)
    if decoded != k:
        raise PickError(f"{name}: the logic picked k = {k} from {picked}, which decodes to {decoded}")
    result.update(k=k, snapshot=picked, apart=apart, edges=trailing_edges(picked))
    return result


# ---------------------------------------------------------------- ARRIVALS
def spread_arrivals(count, first=ARRIVAL):
    return [first + index * PHASE / count for index in range(count)]


def next_arrival(results):
    """Where to look for a snapshot with edges five phases apart, or None once one is found.

    A whole number of phases later the same two edges come round to phases 5 and 0,
    where the logic reads them as five apart, so edges three apart at phases x and x+3
    are moved on by 5 - x phases. Otherwise the search halves the gap between
    neighbouring arrivals where both trailing edges moved at once, since the edges
    moved one at a time in between.
    """
    picked = sorted((result for result in results if result["k"] is not None), key=lambda result: result["arrival"])
    if any(result["apart"] == 5 for result in picked):
        return None
    tried = [result["arrival"] for result in results]
    for result in picked:
        if result["apart"] == 3:
            arrival = result["arrival"] + (5 - min(result["edges"])) % 8 * PHASE
            if all(abs(arrival - other) > 0.1e-12 for other in tried):
                return arrival
    if len(picked) < 2:
        return None
    pairs = list(zip(picked, picked[1:]))
    wrapped = dict(picked[0], arrival=picked[0]["arrival"] + PHASE, edges=[(edge + 1) % 8 for edge in picked[0]["edges"]])
    if picked[-1]["arrival"] < wrapped["arrival"]:
        pairs.append((picked[-1], wrapped))
    for early, late in pairs:
        if sorted(early["edges"]) != sorted(late["edges"]):
            return (early["arrival"] + late["arrival"]) / 2
    return None


def circle_pair(edges):
    """The first of two trailing edges three phases apart round the circle, or None."""
    if edges is None:
        return None
    if any(not 0 <= edge <= 7 or int(edge) != edge for edge in edges):
        raise ValueError(f"trailing edges are phases 0 to 7, not {edges}")
    if len(edges) != 2:
        return None
    first, second = sorted(edges)
    if second - first == 3:
        return first
    if second - first == 5:
        return second
    return None


def phases_to_five_apart(edges, shift=0):
    """Whole phases to move the next arrival by, so that edges three apart like these are read five apart.

    edges were seen at an arrival moved on by shift phases. The pair is brought to start at phase 5
    or 6, where it straddles the wrap from 7 to 0, so one step of both edges at the next arrival
    still leaves it there. The move is kept within four phases either way.
    """
    first = circle_pair(edges)
    if first is None:
        return 0
    first = (first - shift) % 8
    moves = [((target - first + 4) % 8) - 4 for target in (5, 6)]
    return min(moves, key=lambda move: (abs(move), -move))


# ---------------------------------------------------------------- SLICER DECISION
SWEEP_FIRST = -24e-12           # step instants against the clock crossing
SWEEP_STEP = 2e-12
SWEEP_POINTS = 20
SWEEP_START = 0.5e-9
STEP_HELD = 80e-12              # the input goes back before the next decision
SLICER_EDGE = 15e-12
READ_AFTER = 110e-12            # decisions are read late in the period, while the latch holds them
SWEEP_MISSES = 2                # decisions of one slicer that the fitted flip may disagree with


def sweep_offsets():
    return SWEEP_FIRST + SWEEP_STEP * np.arange(SWEEP_POINTS)


def step_source(name, node, planned, offsets, low, high, rising):
    """Steps of one slicer input, one per clock, behind the line's Thevenin resistance."""
    before, after = (low, high) if rising else (high, low)
    points = [(0.0, before)]
    for clock, offset_s in zip(planned, offsets):
        for when, level, other in ((clock + offset_s, after, before), (clock + offset_s + STEP_HELD, before, after)):
            points += [(when - SLICER_EDGE / 2, other), (when + SLICER_EDGE / 2, level)]
    text = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} 20"


def sweep_clocks(planned_even, count):
    """clk_even crossings that carry the steps, every other one from the first planned crossing."""
    if len(planned_even) == 0:
        raise PickError("no clk_even crossing to plan the slicer steps on")
    return [planned_even[0] + (2 * index + 1) * CLOCK for index in range(count)]


def sweep_shares(planned_even, runs):
    """The sweep dealt over several runs, each run taking every runs-th step instant on its own clocks."""
    offsets = sweep_offsets()
    if runs < 1 or runs > len(offsets):
        raise ValueError(f"the sweep of {len(offsets)} instants cannot be dealt over {runs} runs")
    return [(offsets[share::runs], sweep_clocks(planned_even, len(offsets[share::runs]))) for share in range(runs)]


def slicer_parts(corner, cells, vref_code, offsets, even_clocks, amplitude):
    """Four real slicers on clk_even and clk_odd with their input steps, and the vectors to save.

    Every step follows a cycle that decided the level before the step, as a data transition
    does, because at ss a slicer keeps some memory of its last decision.
    """
    threshold = tap_volts(vref_code, corner.vddq)
    odd_clocks = [when + UI for when in even_clocks]
    parts = [f"Vth vth_src 0 {threshold:.5f}", "Rth vth_src vth 1k", "Cth vth 0 0.5p", f".ic v(vth)={threshold:.5f}"]
    outputs = []
    for net, clocks in (("clk_even", even_clocks), ("clk_odd", odd_clocks)):
        for rising in (True, False):
            tag = f"{net[4:]}_{'rise' if rising else 'fall'}"
            parts.append(step_source(f"in_{tag}", f"in_{tag}", clocks, offsets, threshold - amplitude,
                                     threshold + amplitude, rising))
            parts.append(f"xs_{tag} in_{tag} vth {net} out_{tag} outn_{tag} vdd 0 sa_slicer")
            parts += fin_load(f"out_{tag}", f"out_{tag}", gate_fins(cells, "dfe_mux", "hi"))
            parts += [wire(f"out_{tag}"), wire(f"outn_{tag}"), wire(f"in_{tag}")]
            outputs += [f"v(out_{tag})", f"v(outn_{tag})"]
    return parts, outputs


def slicer_run(corner, cells, planned_even, ks, amplitude, vref_code=VREF_CODE):
    """Real slicers on clk_even and clk_odd: input steps swept across the clock, then each picked k."""
    vdd = corner.vdd
    offsets = sweep_offsets()
    even_clocks = sweep_clocks(planned_even, SWEEP_POINTS)
    sweep_end = even_clocks[-1] + CLOCK
    changes = [(0.0, 0)] + [(sweep_end + index * 3 * CLOCK, k) for index, k in enumerate(ks)]
    stop = sweep_end + 3 * CLOCK * len(ks) + CLOCK
    slicers, outputs = slicer_parts(corner, cells, vref_code, offsets, even_clocks, amplitude)
    capture_loads = []
    for i in range(8):
        capture_loads += fin_load(f"capclk{i}", f"capclk{i}", level_loads(cells, "edgepath", f"capclk{i}"))
    deck = "\n".join([
        "wakeful-dq slicer decision on the sampling clocks",
        includes(corner, ["spice/clkpath.sp"]),
        supply("dd", "vdd", vdd),
        *clock_part(corner, cells, changes, skip=("sa_slicer",)),
        *capture_loads,
        *slicers,
        transient("slicer", stop, ["v(clk_even)", "v(clk_odd)"] + [f"v(xclock.ph{i})" for i in range(8)] + outputs),
    ])
    data = run_spice(corner, "slicer", deck)
    return data, offsets, even_clocks, sweep_end, changes


def decision_delay(data, vdd, offsets, even_clocks):
    """Delay from each sampling clock's crossing to the instant its slicers decide on, for rising and falling steps."""
    return merged_decision_delay([(data, offsets, even_clocks)], vdd)


def merged_decision_delay(records, vdd):
    return decision_sweep(records, vdd)[0]


def decision_sweep(records, vdd):
    """Each slicer's decision instant from a sweep dealt over several runs, each record (data, offsets,
    even_clocks), and the number of its decisions that disagree with it.

    Each step instant is taken against the clock crossing of its own run.
    """
    if not records:
        raise ValueError("no slicer sweep to measure the decision delay from")
    found, misses = {}, {}
    for parity, net in enumerate(("even", "odd")):
        for rising in (True, False):
            tag = f"{net}_{'rise' if rising else 'fall'}"
            actual, caught = [], []
            for data, offsets, even_clocks in records:
                crossings = waves.crossings(data["time"], data[f"v(clk_{net})"], vdd / 2, "rise")
                for when, offset_s in zip([when + parity * UI for when in even_clocks], offsets):
                    clock = nearest(crossings, when)
                    if clock + READ_AFTER > data["time"][-1]:
                        raise ValueError(f"the run ends before the decision at {clock + READ_AFTER:.4e} s is read")
                    decided = offset.decisions(data["time"], data[f"v(out_{tag})"], data[f"v(outn_{tag})"],
                                               [clock + READ_AFTER], vdd)[0]
                    actual.append(when + offset_s - clock)
                    caught.append(decided if rising else -decided)
            try:
                found[tag], misses[tag] = flip_fit(actual, caught)
            except ValueError as error:
                raise ValueError(f"{tag}: {error}") from None
    return found, misses


def flip_fit(step_instants, caught, most=SWEEP_MISSES):
    """The flip from caught (+1) to missed (-1) that disagrees with the fewest decisions, and how many it
    disagrees with.

    At ss a slicer's decisions near its flip can go back and forth over a few ps, where the step barely
    outweighs what the latch keeps of earlier cycles. Where several flips disagree equally, the middle
    of them is taken.
    A monotone sweep gives the midpoint between its last caught and first missed instant.
    """
    step_instants = np.asarray(step_instants, dtype=float)
    caught = np.asarray(caught)
    if step_instants.ndim != 1 or caught.shape != step_instants.shape or len(caught) < 2:
        raise ValueError("step instants and decisions must be 1-D, of the same length and at least two")
    if not np.all(np.isfinite(step_instants)) or len(np.unique(step_instants)) != len(step_instants):
        raise ValueError("step instants must be finite and distinct")
    if not np.all((caught == 1) | (caught == -1)):
        raise ValueError("decisions must be +1 or -1")
    order = np.argsort(step_instants)
    step_instants, caught = step_instants[order], caught[order]
    listed = " ".join(f"{when * 1e12:.1f}:{sign:+d}" for when, sign in zip(step_instants, caught))
    if caught[0] != 1 or caught[-1] != -1:
        raise ValueError(f"the sweep does not start caught and end missed: {listed}")

    # FEWEST DISAGREEMENTS, the flip lying after the first j instants
    late_caught = np.concatenate([np.cumsum((caught == 1)[::-1])[::-1], [0]])
    early_missed = np.concatenate([[0], np.cumsum(caught == -1)])
    disagree = early_missed + late_caught
    positions = np.arange(1, len(caught))
    fewest = int(disagree[positions].min())
    if fewest > most:
        raise ValueError(f"no flip from caught to missed disagrees with {most} decisions or fewer: {listed}")
    tied = positions[disagree[positions] == fewest]
    flips = 0.5 * (step_instants[tied - 1] + step_instants[tied])
    return float(0.5 * (flips[0] + flips[-1])), fewest


def nearest(crossings, when, within=PHASE):
    if len(crossings) == 0:
        raise PickError("a clock never crosses mid-supply")
    index = int(np.argmin(np.abs(crossings - when)))
    if abs(crossings[index] - when) > within:
        raise PickError(f"no clock crossing within {within * 1e12:.1f} ps of {when:.4e} s")
    return float(crossings[index])


def mux_delays(data, vdd, changes, stop):
    """clk_even crossing less the phase crossing before it, for the phase selected in each interval."""
    found = {}
    bounds = [when for when, _ in changes[1:]] + [stop]
    for (start, k), end in zip(changes, bounds):
        phases = waves.crossings(data["time"], data[f"v(xclock.ph{k})"], vdd / 2, "rise")
        evens = waves.crossings(data["time"], data["v(clk_even)"], vdd / 2, "rise")
        settled = evens[(evens > max(start + CLOCK, SWEEP_START)) & (evens < end)]
        if len(settled) == 0:
            raise PickError(f"clk_even does not run while k = {k} is selected")
        try:
            delays = timing.delays_after(phases, settled)
        except ValueError as error:
            raise PickError(f"clk_even after ph{k}: {error}")
        found.setdefault(k, []).extend(delays)
    return {k: float(np.median(values)) for k, values in found.items()}


def clock_delay(data, vdd, after, before):
    """Median delay of clk_even's crossing after the crossing of ph0 before it, while k = 0 is selected."""
    phases = waves.crossings(data["time"], data["v(xclock.ph0)"], vdd / 2, "rise")
    evens = waves.crossings(data["time"], data["v(clk_even)"], vdd / 2, "rise")
    evens = evens[(evens > after) & (evens < before)]
    delays = timing.delays_after(phases, [when for when in evens if np.any(phases < when)])
    if len(delays) < 2:
        raise ValueError("fewer than two clk_even crossings with ph0 selected")
    if np.ptp(delays) > PHASE / 2:
        raise ValueError("clk_even does not follow ph0 by a steady delay")
    return float(np.median(delays))


# ---------------------------------------------------------------- OFFSET
def arrival_offset(phase_rises, arrival, centre, delay, after):
    """Median of the decision instants less the eye centre, in UI, wrapped to -0.5..0.5."""
    phase_rises = np.asarray(phase_rises, dtype=float)
    chosen = phase_rises[phase_rises > after]
    if len(chosen) < 2:
        raise ValueError("fewer than two clock crossings in the preamble")
    offsets = eye.wrap_ui(chosen + delay - (arrival + centre), UI)
    spread = float(np.max(offsets) - np.min(offsets))
    if spread > 0.5:
        raise ValueError("the decision instants wrap across the eye's edge")
    return float(np.median(offsets)), spread


def preamble_lag(time, pad, threshold, arrival, centre, after):
    """Eye centre less the midpoint between the preamble's crossings of vref_edge at the pad, in UI."""
    crossings = waves.crossings(time, pad, threshold, "both")
    crossings = crossings[crossings > after]
    if len(crossings) < 4:
        raise ValueError("fewer than four preamble crossings at the pad")
    lags = eye.wrap_ui(arrival + centre - (crossings + UI / 2), UI)
    return float(np.median(lags))


def arrival_offsets(results, vdd, centre, to_clock, delay, threshold=None, first=ARRIVAL):
    """Offset of the decision instant of the picked phase from the eye centre, at each arrival."""
    found = []
    for result in results:
        k = result["k"]
        to_even = result.get("clock_delay", to_clock.get(k))
        if to_even is None:
            raise PickError(f"no clock delay was measured for k = {k}")
        data = result["data"]
        rises = waves.crossings(data["time"], data[f"v(xclock.ph{k})"], vdd / 2, "rise")
        value, spread = arrival_offset(rises, result["arrival"], centre, to_even + delay,
                                       result["arrival"] + SETTLE)
        entry = {"arrival_ps": (result["arrival"] - first) * 1e12, "k": k, "snapshot": result["snapshot"],
                 "edges_apart": result["apart"], "offset_ui": value, "spread_ui": spread,
                 "step_cap_ps": result.get("step_cap_ps")}
        if threshold is not None:
            entry["preamble_lag_ui"] = preamble_lag(data["time"], data["v(pad)"], threshold, result["arrival"], centre,
                                                    result["arrival"] + SETTLE)
        found.append(entry)
    return found


def signed_worst(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no offsets, or an offset that is not a number")
    return max(values, key=abs)


def pick_offset_over_arrival(corner, codes=None):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_before = usage.ru_utime + usage.ru_stime
    cells = subcircuits(pathlib.Path(corner.netlist).read_text() + "".join(
        (ROOT / "spice" / f"{level}.sp").read_text() for level in ("rxpath", "txpath", "edgepath")))

    codes = codes or HAND_CODES

    # EYE CENTRE from the line's pulse
    centre, width, best = eye_centre(corner, *pulse_run(corner, cells, codes), codes)
    if width <= 0:
        raise PickError("the noiseless eye at the slicer input is closed")

    # PREAMBLE AT SPREAD ARRIVALS, then at arrivals that can show edges five apart
    results = []
    for arrival in spread_arrivals(SPREAD):
        results.append(pick_at_arrival(corner, cells, len(results), arrival, codes))
    for _ in range(SEARCH):
        arrival = next_arrival(results)
        if arrival is None:
            break
        results.append(pick_at_arrival(corner, cells, len(results), arrival, codes))
    missed = [result for result in results if result["k"] is None]
    write_arrivals(corner.folder, results, ARRIVAL)
    if missed:
        raise NoPick("no pick at arrival " + ", ".join(f"+{(result['arrival'] - ARRIVAL) * 1e12:.2f} ps"
                                                         for result in missed))

    # SLICER DECISION on the corner's clk_even
    first = results[0]["data"]
    evens = waves.crossings(first["time"], first["v(clk_even)"], corner.vdd / 2, "rise")
    evens = evens[evens > SWEEP_START]
    ks = sorted({result["k"] for result in results})
    data, offsets, even_clocks, sweep_end, changes = slicer_run(corner, cells, list(evens), ks, best, codes["vref_code"])
    decided, misses = decision_sweep([(data, offsets, even_clocks)], corner.vdd)
    delay = 0.5 * (decided["even_rise"] + decided["even_fall"])
    to_clock = mux_delays(data, corner.vdd, changes, data["time"][-1])

    per_arrival = arrival_offsets(results, corner.vdd, centre, to_clock, delay, tap_volts(codes["edge_code"], corner.vddq))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "pick_offset_ui": signed_worst([entry["offset_ui"] for entry in per_arrival]),
        "arrivals": per_arrival,
        "decision_delay_ps": delay * 1e12,
        **{f"decision_delay_{tag}_ps": value * 1e12 for tag, value in decided.items()},
        **{f"decision_sweep_misses_{tag}": count for tag, count in misses.items()},
        "clock_delay_ps": {k: value * 1e12 for k, value in to_clock.items()},
        "eye_centre_ps": centre * 1e12,
        "eye_width_ui": width,
        "eye_amplitude_mv": best * 1e3,
        "cpu_seconds": usage.ru_utime + usage.ru_stime - cpu_before,
    }


# ---------------------------------------------------------------- IN THE READ BENCH
def unshifted(result):
    """A result as the arrival it stands for, before its move by whole phases."""
    shift = result.get("shift", 0)
    return dict(result, arrival=result["arrival"] - shift * PHASE,
                edges=[(edge - shift) % 8 for edge in result.get("edges") or []] or None)


def pick_offset_in_read(corner, params_path, codes, own, own_arrival, switch):
    """The read's pick offset over arrivals spread across a phase spacing.

    The read's own pick stage (waves in own, sel switched at switch) is the first arrival, and
    the others are preamble-only runs that also carry the decision sweep. The eye centre comes
    from the characterisation's victim pulse.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_before = usage.ru_utime + usage.ru_stime
    vdd = corner.vdd
    cells = subcircuits(pathlib.Path(corner.netlist).read_text() + "".join(
        (ROOT / "spice" / f"{level}.sp").read_text() for level in ("rxpath", "txpath", "edgepath")))

    # EYE CENTRE from the characterised pulse
    centre, width, best = characterised_eye(corner, characterise.read_params(params_path), codes)
    if width <= 0:
        raise PickError("the noiseless eye at the slicer input is closed")

    # OWN ARRIVAL from the pick stage
    _, lines = lane.snapshots(own, vdd, SNAPSHOT_START)
    first = arrival_result(corner.folder, "arrival0", own_arrival, own, lines)
    if first["k"] is None:
        raise PickError("the read's own snapshots make no pick on replay")
    first["clock_delay"] = clock_delay(own, vdd, SWEEP_START, switch)
    results = [first]

    # SPREAD ARRIVALS, each moved by whole phases so that edges three apart come round to five apart
    evens = waves.crossings(own["time"], own["v(clk_even)"], vdd / 2, "rise")
    shares = sweep_shares(list(evens[(evens > SWEEP_START) & (evens < switch)]), SPREAD - 1)
    records = spread_picks(corner, cells, results, own_arrival, shares, codes, best)

    # SEARCH for edges five apart where the moves did not bring them
    for _ in range(SEARCH):
        picked = [unshifted(result) for result in results if result["k"] is not None]
        arrival = next_arrival(picked) if picked else None
        if arrival is None:
            break
        results.append(pick_at_arrival(corner, cells, len(results), arrival, codes))
    write_arrivals(corner.folder, results, own_arrival)
    missed = [result for result in results if result["k"] is None]
    if missed:
        raise NoPick("no pick at arrival " + ", ".join(f"+{(result['arrival'] - own_arrival) * 1e12:.2f} ps"
                                                         for result in missed))
    for result in results[1:]:
        result["clock_delay"] = clock_delay(result["data"], vdd, SWEEP_START, result["data"]["time"][-1])

    # DECISION DELAY from the sweep dealt over the spread runs
    decided, misses = decision_sweep(records, vdd)
    delay = 0.5 * (decided["even_rise"] + decided["even_fall"])
    per_arrival = arrival_offsets(results, vdd, centre, {}, delay, tap_volts(codes["edge_code"], corner.vddq), own_arrival)
    for entry, result in zip(per_arrival, results):
        entry.update(shift_phases=result.get("shift", 0), clock_delay_ps=result["clock_delay"] * 1e12)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "pick_offset_ui": signed_worst([entry["offset_ui"] for entry in per_arrival]),
        "arrivals": per_arrival,
        "decision_delay_ps": delay * 1e12,
        **{f"decision_delay_{tag}_ps": value * 1e12 for tag, value in decided.items()},
        **{f"decision_sweep_misses_{tag}": count for tag, count in misses.items()},
        "eye_centre_ps": centre * 1e12,
        "eye_width_ui": width,
        "eye_amplitude_mv": best * 1e3,
        "cpu_seconds": usage.ru_utime + usage.ru_stime - cpu_before,
    }


def write_arrivals(folder, results, first):
    """arrivals.txt: arrival after the first, whole phases moved, k, edges apart and the snapshot picked on."""
    folder.joinpath("arrivals.txt").write_text("".join(
        f"{(result['arrival'] - first) * 1e12:.2f} {result.get('shift', 0)} {result['k']} {result['apart']} "
        f"{result['snapshot']}\n" for result in results))


# ---------------------------------------------------------------- MAIN
def main():
    try:
        corner = corner_from_environment()
        _, codes = lane.model_codes(corner)
        figures = pick_offset_over_arrival(corner, codes)
    except (PickError, lane.BenchError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"pick_arrivals: {error}", file=sys.stderr)
        return 1
    for entry in figures["arrivals"]:
        print(f"arrival +{entry['arrival_ps']:.2f} ps: {entry['snapshot']} edges {entry['edges_apart']} apart, "
              f"k = {entry['k']}, offset {entry['offset_ui']:+.3f} UI, eye centre {entry['preamble_lag_ui']:+.3f} UI "
              "after the preamble's mid-bit")
    for k, value in figures["clock_delay_ps"].items():
        print(f"clock_delay_k{k}_ps = {value:.4g}")
    for key, value in figures.items():
        if isinstance(value, (float, int)):
            print(f"{key} = {value:.6g}")
    print(f"arrivals = {len(figures['arrivals'])}")
    print(f"arrivals_five_apart = {sum(entry['edges_apart'] == 5 for entry in figures['arrivals'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
