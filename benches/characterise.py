#!/usr/bin/env python3

import math
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import slicer_bench  # noqa: E402
import stimulus  # noqa: E402
from lane import BenchError  # noqa: E402
from measure import offset, timing, waves  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI
SPACING = CLOCK / 8
WORD = 8 * UI
PULSE_STEP = UI / 4
PULSE_UI = 44
LEG_OHM = 240.0
COMMON_MODE = 0.525

# Assumed, not simulated: ngspice's devices are silent in transient.
SLICER_NOISE_V = 1.0e-3
ZQ_OFFSET_SIGMA_V = 3.0e-3      # zq_comp design target; the comparator is not drawn yet
JITTER_RJ_RMS_S = 1.5e-12
JITTER_SJ_PEAK_S = 5.0e-12
JITTER_SJ_HZ = 37e6
SLICER_SEEDS = range(1, 7)

ARRAYS = {"pulse_victim": None, "pulse_neighbour_a": None, "pulse_neighbour_b": None,
          "phase_position_s": 8, "clk_even_position_s": 8, "clk_odd_position_s": 8, "capture_clock_s": 8, "edge_pulse_rise_s": 16, "edge_pulse_fall_s": 16,
          "pd_leg_ohm": 64, "pu_leg_ohm": 64, "ladder_tap_v": 64,
          "capture_pulse_width_s": 7, "capture_pulse_start_s": 7, "capture_pulse_end_s": 7}
SCALARS = ["vddq", "line_idle_v", "pulse_step_s", "pulse_odt_ohm", "pulse_points",
           "slicer_delay_s", "slicer_tau_s", "slicer_overdrive_v", "dfe_mux_delay_s",
           "slicer_offset_mean_v", "slicer_offset_sigma_v", "slicer_noise_v",
           "retime_setup_s", "retime_hold_s", "retime_clkq_s", "ph0o_position_s", "ph4o_position_s",
           "edge_delay_rise_s", "edge_delay_fall_s", "edge_offset_v", "capture_aperture_s", "cal_delay_s",
           "capture_pulse_narrowest_s",
           "count_delay_rise_s", "count_delay_fall_s", "count_gate_delay_s",
           "ladder_mid_v", "tap_tau_s", "zq_offset_sigma_v",
           "jitter_rj_rms_s", "jitter_sj_peak_s", "jitter_sj_hz"]
ZQ_NAMES = ["vddq", "pd_leg_ohm", "pu_leg_ohm", "ladder_tap_v", "ladder_mid_v", "zq_offset_sigma_v"]


# ---------------------------------------------------------------- PARAMETER FILE
def write_params(path, params, required=None):
    required = SCALARS + list(ARRAYS) if required is None else required
    missing = [name for name in required if name not in params]
    if missing:
        raise BenchError(f"parameters not measured: {', '.join(missing)}")
    lines = []
    for name, value in params.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            lines += [f"{name}[{i}] = {float(item):.9g}" for i, item in enumerate(value)]
        else:
            lines.append(f"{name} = {float(value):.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as a dict, arrays as lists; any garbled line or missing entry raises ValueError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    scalars, indexed = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*([a-z_0-9]+)(?:\[(\d+)\])?\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path} line {number}: not a 'name = value' line")
        name, index, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path} line {number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: '{field}' is not finite")
        if index is None:
            scalars[name] = value
        else:
            indexed.setdefault(name, {})[int(index)] = value
    params = dict(scalars)
    for name, entries in indexed.items():
        if sorted(entries) != list(range(len(entries))):
            raise ValueError(f"{path}: {name} has gaps in its indices")
        params[name] = [entries[i] for i in range(len(entries))]
    missing = [name for name in SCALARS + list(ARRAYS) if name not in params]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name, length in ARRAYS.items():
        expected = int(params["pulse_points"]) if length is None else length
        if len(params[name]) != expected:
            raise ValueError(f"{path}: {name} has {len(params[name])} entries, expected {expected}")
    return params


# ---------------------------------------------------------------- MEASUREMENTS
def leg_ohms(pad_volts, currents, across):
    """Leg resistance from the voltage across it and its current, which must flow the right way."""
    pad_volts = np.asarray(pad_volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if pad_volts.shape != currents.shape or pad_volts.ndim != 1 or len(pad_volts) == 0:
        raise ValueError("voltages and currents must be 1-D and of the same length")
    if np.any(currents <= 0):
        raise ValueError("a leg carries no current or carries it the wrong way")
    return np.asarray(across, dtype=float) / currents


def settling_tau(time, wave, final, start, stop):
    """Time constant of an exponential settling towards final, fitted over [start, stop]."""
    time, wave = waves.checked(time, wave)
    chosen = (time >= start) & (time <= stop)
    error = np.abs(wave[chosen] - final)
    if chosen.sum() < 4:
        raise ValueError("too few points in the settling window")
    if np.any(error <= 0):
        raise ValueError("the wave reaches its final value inside the window, no time constant can be fitted")
    slope = np.polyfit(time[chosen], np.log(error), 1)[0]
    if slope >= 0:
        raise ValueError("the wave does not settle towards its final value")
    return -1.0 / slope


def pulse_samples(time, wave, launch, step, count):
    """The wave after launch at the given step, less its level just before launch."""
    time, wave = waves.checked(time, wave)
    instants = launch + step * np.arange(count)
    if instants[-1] > time[-1] or launch - step < time[0]:
        raise ValueError("the run does not cover the pulse window")
    idle = waves.sample(time, wave, [launch - step])[0]
    return waves.sample(time, wave, instants) - idle, idle


def phase_positions(edges, reference, period=CLOCK):
    """Each edge time less the reference, modulo the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    return np.mod(edges - reference, period)


def follow_delays(causes, effects, longest):
    """Delay from each cause to the first effect after it, for causes followed within longest."""
    causes = np.asarray(causes, dtype=float)
    effects = np.sort(np.asarray(effects, dtype=float))
    delays = []
    for when in causes:
        place = np.searchsorted(effects, when)
        if place < len(effects) and effects[place] - when <= longest:
            delays.append(effects[place] - when)
    if not delays:
        raise ValueError("no effect follows any cause")
    return np.array(delays)


def attribute_pulses(rises, falls, amp_edges, det_falls, det_rises, longest=UI):
    """Each detector pulse with the input edge that caused it: (rising, cause, delay, width).

    The whole edge path takes about a UI, so a pulse is traced back through the last amplifier
    edge before it to the last input crossing before that, not to whichever crossing came last.
    A crossing whose pulse the detector swallows inside an earlier one has no entry.
    """
    inputs = sorted([(when, True) for when in rises] + [(when, False) for when in falls])
    times = np.array([when for when, _ in inputs])
    amp_edges = np.sort(np.asarray(amp_edges, dtype=float))
    det_rises = np.sort(np.asarray(det_rises, dtype=float))
    found = []
    for fall in np.sort(np.asarray(det_falls, dtype=float)):
        place = np.searchsorted(amp_edges, fall) - 1
        if place < 0 or fall - amp_edges[place] > longest:
            continue
        middle = amp_edges[place]
        place = np.searchsorted(times, middle) - 1
        if place < 0 or middle - times[place] > longest:
            continue
        cause, rising = inputs[place]
        after = np.searchsorted(det_rises, fall)
        if after == len(det_rises):
            continue
        found.append((rising, cause, fall - cause, det_rises[after] - fall))
    return found


def low_widths(falls, rises):
    """Width of each low pulse, from a falling crossing to the next rising one."""
    return follow_delays(falls, rises, 1.0)


def resolve_fit(overdrives, delays):
    """Decision delay at the largest overdrive and the regeneration time constant.

    delay = base + tau * ln(largest / |overdrive|), fitted by least squares.
    """
    overdrives = np.abs(np.asarray(overdrives, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or len(overdrives) < 2:
        raise ValueError("need at least two overdrives with a delay each")
    if np.any(overdrives <= 0) or len(set(overdrives)) < 2:
        raise ValueError("overdrives must be positive and not all equal")
    largest = overdrives.max()
    tau, base = np.polyfit(np.log(largest / overdrives), delays, 1)
    if tau <= 0:
        raise ValueError("the decision does not slow down as the overdrive shrinks")
    return base, tau, largest


def flop_window(offsets, caught):
    """Unsafe window of a flop from data edges at offsets after the clock, True where the new value was caught.

    Returns (lo, hi): every offset at or below lo was caught and every one at or above hi was not.
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if offsets.shape != caught.shape or len(offsets) < 2:
        raise ValueError("need offsets with one result each")
    order = np.argsort(offsets)
    offsets, caught = offsets[order], caught[order]
    if not caught[0] or caught[-1]:
        raise ValueError("the sweep must start caught and end missed")
    lo = offsets[np.argmin(caught) - 1]
    hi = offsets[len(caught) - np.argmax(caught[::-1])]
    return lo, hi


def worst_window(*windows):
    """The union of unsafe windows: the lowest lo and the highest hi."""
    if not windows:
        raise ValueError("no window")
    return min(w[0] for w in windows), max(w[1] for w in windows)


def pulse_windows(widths, starts, caught):
    """Where a flop catches a low pulse of each width, from pulses started at a sweep of times.

    widths, starts and caught are one entry for each pulse, starts against the flop's sampling instant.
    For each width in rising order returns (width, latest start, earliest end) of a caught pulse, each
    limit halfway between the last caught and the first missed pulse of the sweep, or None where no
    pulse of that width was caught. The caught starts must be one unbroken run with a missed start on
    either side, or the sweep does not bound the window.
    """
    widths = np.asarray(widths, dtype=float)
    starts = np.asarray(starts, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if not (widths.shape == starts.shape == caught.shape) or widths.ndim != 1 or len(widths) == 0:
        raise ValueError("need one width, start and result for each pulse")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(starts))) or np.any(widths <= 0):
        raise ValueError("widths must be positive and starts finite")
    result = []
    for width in np.unique(widths):
        chosen = widths == width
        order = np.argsort(starts[chosen])
        at, hit = starts[chosen][order], caught[chosen][order]
        if len(at) < 3 or len(set(at)) != len(at):
            raise ValueError(f"the {width * 1e12:.1f} ps pulses need at least three distinct starts")
        if not hit.any():
            result.append((float(width), None))
            continue
        first, last = int(np.argmax(hit)), len(hit) - 1 - int(np.argmax(hit[::-1]))
        if not hit[first:last + 1].all():
            raise ValueError(f"the {width * 1e12:.1f} ps pulses are caught at starts that are not one run")
        if first == 0 or last == len(hit) - 1:
            raise ValueError(f"the sweep of {width * 1e12:.1f} ps pulses does not reach a missed start on both sides")
        latest_start = (at[last] + at[last + 1]) / 2
        earliest_end = (at[first - 1] + at[first]) / 2 + width
        result.append((float(width), (float(latest_start), float(earliest_end))))
    return result


def pulse_table(windows, centre):
    """Model parameters of the pulse windows against the capture instant (the step windows' centre).

    The narrowest width that was caught is given on its own, and every narrower width holds zeros there.
    """
    narrowest = [width for width, window in windows if window is not None]
    if not narrowest:
        raise ValueError("no pulse width of the sweep was caught")
    caught_from = min(narrowest)
    if any(window is None for width, window in windows if width > caught_from):
        raise ValueError("a pulse is missed at a width above one that was caught")
    return {"capture_pulse_width_s": [width for width, _ in windows],
            "capture_pulse_start_s": [window[0] - centre if window else 0.0 for _, window in windows],
            "capture_pulse_end_s": [window[1] - centre if window else 0.0 for _, window in windows],
            "capture_pulse_narrowest_s": caught_from}


def pulse_limits(table, width):
    """Latest start and earliest end, against the capture instant, of a caught low pulse of this width.

    The model's rule: None below the narrowest width caught in the sweep, the widths' own limits
    interpolated in between, and the widest one's above it.
    """
    if not np.isfinite(width) or width < table["capture_pulse_narrowest_s"]:
        return None
    kept = [(w, a, b) for w, a, b in zip(table["capture_pulse_width_s"], table["capture_pulse_start_s"],
                                          table["capture_pulse_end_s"]) if w >= table["capture_pulse_narrowest_s"]]
    widths, starts, ends = (np.array(column, dtype=float) for column in zip(*kept))
    return float(np.interp(width, widths, starts)), float(np.interp(width, widths, ends))


def folded_pulse(width, period=CLOCK):
    """Low time after each edge of a clock of the period, XNORed with a copy delayed by width."""
    width = np.mod(width, period)
    return np.minimum(width, period - width)


# ---------------------------------------------------------------- DECK PARTS
def edgepath_ports():
    text = (ROOT / "spice" / "edgepath.sp").read_text()
    header = re.search(r"^\.subckt\s+edgepath\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not header:
        raise BenchError("spice/edgepath.sp holds no edgepath subcircuit")
    return header.group(1).replace("\n+", " ").split()


def header(corner, title, levels=()):
    return "\n".join([title, lane.includes(corner, list(levels)), "Vss vss 0 0"])


CPU_TABLE = []


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(corner, name, parts, stop, vectors, step="1p", tmax=None, options="", uic=True, method="gear"):
    tran = f".tran {step} {stop:.5e} 0 {tmax}" if tmax else f".tran {step} {stop:.5e}"
    tran += " uic" if uic else ""
    started = child_seconds()
    lane.run_spice(corner, name, "\n".join([*parts, f".options method={method} {options}", tran, lane.save(corner, name, vectors), ".end", ""]))
    CPU_TABLE.append((name, child_seconds() - started))
    data = waves.read_wrdata(corner.folder / f"{name}.dat")
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: the run ended at {data['time'][-1]:.3e} s, before {stop:.3e} s")
    return data


def code_sources(prefix, codes, hold, start, vdd):
    """Six code bits stepping through codes, each held for hold from start."""
    lines = []
    for bit in range(6):
        levels = [(0.0, (codes[0] >> bit) & 1)]
        levels += [(start + n * hold, (code >> bit) & 1) for n, code in enumerate(codes) if n > 0]
        lines.append(lane.logic_edge(f"{prefix}{bit}", f"{prefix}{bit}", levels, vdd, resistance=100))
    return "\n".join(lines)


# ---------------------------------------------------------------- LEGS
LEG_HOLD = 300e-12
LEG_START = 300e-12


def legs(corner):
    vdd = corner.vdd
    codes = list(range(64))
    parts = [
        header(corner, "leg resistance against code at VDDQ/2"),
        lane.supply("dd", "vdd", vdd), lane.supply("ddq", "vddq", corner.vddq),
        lane.supply("pd", "pad_pd", corner.vddq / 2), lane.supply("pu", "pad_pu", corner.vddq / 2),
        lane.static("gate", "gate", 1, vdd, 100), lane.static("gaten", "gate_n", 0, vdd, 100),
        code_sources("code", codes, LEG_HOLD, LEG_START, vdd),
        "xpd pad_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg",
        "xpu pad_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg",
    ]
    stop = LEG_START + 65 * LEG_HOLD
    data = run(corner, "legs", parts, stop, ["v(pad_pd)", "v(pad_pu)", "v(vddq)", "i(vpd)", "i(vpu)"], step="2p", tmax="5p")
    instants = LEG_START + (np.arange(64) + 0.95) * LEG_HOLD
    sample = {name: waves.sample(data["time"], data[name], instants) for name in data if name != "time"}
    pull_down = leg_ohms(sample["v(pad_pd)"], -sample["i(vpd)"], sample["v(pad_pd)"])
    pull_up = leg_ohms(sample["v(pad_pu)"], sample["i(vpu)"], sample["v(vddq)"] - sample["v(pad_pu)"])
    return {"pd_leg_ohm": list(pull_down), "pu_leg_ohm": list(pull_up)}


def nearest_code(table, target=LEG_OHM):
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or len(table) == 0 or not np.all(np.isfinite(table)):
        raise ValueError("the leg table must be a list of finite resistances")
    return int(np.argmin(np.abs(table - target)))


# ---------------------------------------------------------------- LADDER
LADDER_STEP_AT = 2e-9
LADDER_STOP = 22e-9
LADDER_FROM, LADDER_TO = 32, 36


def ladder(corner):
    vdd = corner.vdd
    taps = " ".join(f"tap{i}" for i in range(64))
    parts = [
        header(corner, "ladder taps and tap mux settling"),
        f"Vdd vdd 0 {vdd}", f"Vddq vddq 0 {corner.vddq}",
        *[f"Vc{bit} c{bit} 0 PWL(0 {vdd * ((LADDER_FROM >> bit) & 1)} {LADDER_STEP_AT:.4e} {vdd * ((LADDER_FROM >> bit) & 1)} "
          f"{LADDER_STEP_AT + 20e-12:.4e} {vdd * ((LADDER_TO >> bit) & 1)})" for bit in range(6)],
        f"xladder vddq vss mid {taps} vref_ladder",
        f"xmux {taps} c0 c1 c2 c3 c4 c5 out vdd vss tap_mux",
        "* two slicer inputs on the tap, as in the receiver",
        "Cload out 0 2f",
    ]
    vectors = ["v(out)", "v(mid)"] + [f"v(tap{i})" for i in range(64)]
    # The ff operating point needs a shunt on every node (1e12 ohm, under 1 pA), as in the vref block bench.
    data = run(corner, "ladder", parts, LADDER_STOP, vectors, step="10p", tmax="20p", options="rshunt=1e12", uic=False)
    at = LADDER_STEP_AT * 0.9
    values = [waves.sample(data["time"], data[f"v(tap{i})"], [at])[0] for i in range(64)]
    final = values[LADDER_TO]
    tau = settling_tau(data["time"], data["v(out)"], final, LADDER_STEP_AT + 1e-9, LADDER_STOP - 1e-9)
    mid = waves.sample(data["time"], data["v(mid)"], [at])[0]
    return {"ladder_tap_v": values, "ladder_mid_v": mid, "tap_tau_s": tau}


# ---------------------------------------------------------------- CLOCK PATH
CLOCK_STOP = 1.65e-9           # the last k's output rise comes up to about 55 ps after its phase
CLOCK_LATE = 0.7e-9

# sel steps from k to k + 1 every clock period and a phase spacing, about 38 ps after the rise of
# ph k, while ph k and ph k + 1 are both high and ph k + 4 and ph k + 5 both low, so that neither
# mux glitches. The rises of ph k lie 47 to 72 ps after those of ck0 from ff to ss with doubled
# wire loads, and every corner keeps the step between the rise of ph k + 1 and the fall of ph k.
# The sampling clocks follow ph k by 30 to 53 ps, so the output rise of the last ph k edge before
# a step can come after it; the mux has passed that edge by then and holds its output high.
SEL_FIRST = 595e-12
SEL_STEP = CLOCK + SPACING
SEL_EDGE = 10e-12


def sel_changes():
    """The (time, k) steps of sel in the clock run: k = 0 from the start, then 1 to 7."""
    return [(0.0, 0)] + [(SEL_FIRST + (k - 1) * SEL_STEP, k) for k in range(1, 8)]


def clock_reference(time, clk2g, vdd):
    """Position of clk2g's settled rising edges within its period, and those edges.

    The first edge after reset release comes up to 0.3 ps late against the later ones, so it is
    left out, and at least one later edge is needed.
    """
    rises = waves.crossings(time, clk2g, vdd / 2, "rise")
    try:
        edges = timing.divided_clock_edges(rises, WORD, lane.RESET_RELEASE)
    except ValueError as error:
        raise BenchError(f"clk2g in the clock run: {error}")
    if len(edges) < 2:
        raise BenchError("clk2g in the clock run: no divided edge after the first")
    return timing.clock_phase(edges[1:], WORD), edges[1:]


def mux_edges(phase_rises, output_rises, changes, stop, odd):
    """Rise of ph k (ph k + 4 for clk_odd) and the output rise after it, for each k that sel steps through.

    In each interval of one k the last rise of that phase whose output follows within a UI is taken,
    even where the output rise comes after the next step of sel. The output rise before it must be
    more than a clock period less a phase spacing earlier, so that a glitch at the switch fails.
    """
    outputs = np.sort(np.asarray(output_rises, dtype=float))
    bounds = [when for when, _ in changes[1:]] + [stop]
    name = "clk_odd" if odd else "clk_even"
    found = {}
    for (start, k), end in zip(changes, bounds):
        phase = (k + 4) % 8 if odd else k
        pair = None
        for rise in np.sort(np.asarray(phase_rises[phase], dtype=float)):
            after = outputs[outputs > rise]
            if start < rise < end and len(after) and after[0] < rise + UI:
                pair = (float(rise), float(after[0]))
        if pair is None:
            raise BenchError(f"{name} does not follow ph{phase} while k = {k} is selected")
        before = outputs[outputs < pair[1]]
        if len(before) and pair[1] - before[-1] < CLOCK - SPACING:
            raise BenchError(f"{name} rises twice within a clock period at {pair[1]:.4e} s, k = {k}")
        if not 0 < pair[1] - pair[0] < UI:
            raise BenchError(f"{name} follows ph{phase} by {(pair[1] - pair[0]) * 1e12:.1f} ps, k = {k}")
        found[k] = pair
    return [found[k] for k in range(8)]


def launch_delay(clk2g_edges, ph0o_rises):
    """Delay of clk2g's settled rises after the ph0o rises that launch them, checked to be steady."""
    try:
        delays = timing.delays_after(ph0o_rises, clk2g_edges)
    except ValueError as error:
        raise BenchError(f"clk2g after ph0o: {error}")
    if not np.all((delays > 0) & (delays < CLOCK)) or np.ptp(delays) > 1e-12:
        raise BenchError("clk2g does not follow ph0o by a steady delay")
    return float(np.median(delays))


def clock_positions(outputs, changes, stop, ph0o_rises, launch):
    """Positions of the output rises against clk2g's, one for each k.

    clk2g is timed from ph0o, and ph0 and ph4 are later while a mux selects them, so clk2g moves
    with k by about 0.4 ps at tt. Each output rise is therefore taken against the ph0o rise that a
    ph0 rise under the same k produces, plus ph0o's own launch delay to clk2g.
    """
    ph0o_rises = np.sort(np.asarray(ph0o_rises, dtype=float))
    bounds = [when for when, _ in changes[1:]] + [stop]
    positions = []
    for ((start, k), end), (_, output) in zip(zip(changes, bounds), outputs):
        inside = ph0o_rises[(ph0o_rises > start + SEL_EDGE) & (ph0o_rises < end)]
        if len(inside) == 0:
            raise BenchError(f"no ph0o rise while k = {k} is selected")
        anchor = inside[np.argmin(np.abs(inside - output))]
        positions.append(float(np.mod(output - anchor - launch, CLOCK)))
    return positions


def half_period_delay(ph0o_rises, ph4o_rises):
    """Delay of ph4o's rises after ph0o's once the clocks have settled, checked to be steady and about
    half a clock period."""
    ph4o_rises = np.asarray(ph4o_rises, dtype=float)
    try:
        delays = timing.delays_after(ph0o_rises, ph4o_rises[ph4o_rises > CLOCK_LATE])
    except ValueError as error:
        raise BenchError(f"ph4o after ph0o: {error}")
    if len(delays) < 2 or np.ptp(delays) > 2e-12 or not np.all(np.abs(delays - UI) < SPACING):
        raise BenchError("ph4o does not follow ph0o by a steady half period")
    return float(np.median(delays))


def check_sel_switches(phase_rises, evens, changes):
    """Each step of sel must fall after the rise of the new phase and before the previous phase falls."""
    for when, k in changes[1:]:
        previous = np.asarray(phase_rises[k - 1], dtype=float)
        previous = previous[previous < when]
        if len(previous) == 0:
            raise BenchError(f"no rise of ph{k - 1} before sel steps to {k}")
        rise = previous[-1]
        new = np.asarray(phase_rises[k % 8], dtype=float)
        new = new[(new > rise) & (new < when)]
        if not (len(new) and evens[k - 1][0] == rise and when + SEL_EDGE < rise + UI):
            raise BenchError(f"sel steps to {k} at {(when - rise) * 1e12:.1f} ps after ph{k - 1}, "
                             f"outside the rise of ph{k % 8} and the fall of ph{k - 1}")


# The clocks carry the receive and transmit paths themselves, as in the read's data stage. With MOS
# capacitor stand-ins for them, clk_even came 1.2 ps earlier against clk2g at tt than with the
# real cells, most of it from the serialiser's clock inputs.
def clock_loads(corner):
    """The receive and transmit paths at rest on the clock nets, and stand-ins for the edge path and the logic."""
    vdd = corner.vdd
    tx_ports = [f"d{i}" for i in range(8)] + ["clk2g", "clk4g", "ph0o", "ph4o"]
    tx_ports += [f"pdc{i}" for i in range(6)] + [f"puc{i}" for i in range(6)] + ["pad", "vddq", "vdd_tx", "0"]
    return [
        lane.supply("rx", "vdd_rx", vdd), lane.supply("tx", "vdd_tx", vdd), lane.supply("q", "vddq", corner.vddq),
        *[lane.static(f"d{i}", f"d{i}", 1, vdd) for i in range(8)],
        lane.code_bits("pdc", 0, vdd), lane.code_bits("puc", 0, vdd),
        "xtx " + " ".join(tx_ports) + " txpath",
        level("pad", "pad", COMMON_MODE),
        level("hi", "vref_hi", COMMON_MODE + 0.016), level("lo", "vref_lo", COMMON_MODE - 0.016),
        lane.static("rt", "rt_sel", lane.RT_SEL_MAP[0], vdd),
        lane.rx_instance(),
        *[f"Cw_{net} {net} 0 '0.15f*wire_scale*cap_scale'" for net in lane.CLOCK_WIRES],
        *lane.stand_in_loads(corner, ["edgepath"], [f"rx{i}" for i in range(8)] + ["clk2g", "clk1g"]),
    ]


def clocks(corner):
    vdd = corner.vdd
    changes = sel_changes()
    parts = [
        header(corner, "clock path phase positions and mux delay at every k", ["clkpath", "rxpath", "txpath", "legs"]),
        lane.supply("clk", "vdd_clk", vdd),
        lane.clock_lines(corner),
        *one_hot_steps(changes, vdd),
        lane.clock_instance(),
        *clock_loads(corner),
    ]
    vectors = [f"v(xclock.ph{i})" for i in range(8)] + [f"v(capclk{i})" for i in range(8)]
    vectors += ["v(clk_even)", "v(clk_odd)", "v(clk2g)", "v(ph0o)", "v(ph4o)"]
    # Trapezoidal, as in the lane: with gear the edges of clk_even came 0.6 ps earlier against clk2g at ff.
    data = run(corner, "clocks", parts, CLOCK_STOP, vectors, tmax="2p", options="klu", method="trap")
    return clock_figures(data, vdd, changes)


def clock_figures(data, vdd, changes):
    reference, settled = clock_reference(data["time"], data["v(clk2g)"], vdd)

    def rises(name):
        return waves.crossings(data["time"], data[name], vdd / 2, "rise")

    def first_after(name):
        edges = rises(name)
        edges = edges[edges > CLOCK_LATE]
        if len(edges) == 0:
            raise BenchError(f"{name} does not run at the end of the clock run")
        return edges[0]

    phase_rises = [rises(f"v(xclock.ph{i})") for i in range(8)]
    stop = data["time"][-1]
    evens = mux_edges(phase_rises, rises("v(clk_even)"), changes, stop, odd=False)
    odds = mux_edges(phase_rises, rises("v(clk_odd)"), changes, stop, odd=True)
    check_sel_switches(phase_rises, evens, changes)
    ph0o = rises("v(ph0o)")
    launch = launch_delay(settled, ph0o)
    half = half_period_delay(ph0o, rises("v(ph4o)"))
    phases = [first_after(f"v(xclock.ph{i})") for i in range(8)]
    captures = [first_after(f"v(capclk{i})") for i in range(8)]
    return {
        "phase_position_s": list(phase_positions(phases, reference)),
        "capclk_s": list(phase_positions(captures, reference)),
        "clk_even_position_s": clock_positions(evens, changes, stop, ph0o, launch),
        "clk_odd_position_s": clock_positions(odds, changes, stop, ph0o, launch),
        # the handover and ph4 shift flops' clocks, on the same footing as the sampling clocks
        "ph0o_position_s": float(np.mod(-launch, CLOCK)),
        "ph4o_position_s": float(np.mod(half - launch, CLOCK)),
    }


def one_hot_steps(changes, vdd):
    """sel lines stepping through changes with SEL_EDGE transitions, as the logic's flops drive them."""
    lines = []
    for i in range(8):
        levels = [(when, 1 if pick == i else 0) for when, pick in changes]
        lines.append(lane.logic_edge(f"sel{i}", f"sel{i}", levels, vdd, edge=SEL_EDGE))
    return lines


# ---------------------------------------------------------------- PULSES
PULSE_LAUNCH = 0.5e-9
SETTLED_LAUNCH = 2.5e-9
PULSE_GAP = (PULSE_UI + 4) * UI
NEIGHBOUR_UI = 20               # crosstalk pulses are below 0.2 mV after 16 UI at every corner
NEIGHBOUR_GAP = (NEIGHBOUR_UI + 4) * UI
PULSE_TMAX = "2p"


def level(name, node, volts, resistance=100):
    """A DC level behind a resistance, so that the run can start from its operating point."""
    return f"V{name} {node}_src 0 {volts:.5f}\nR{name} {node}_src {node} {resistance}"


def receiver_loads(corner):
    """The inputs on the pad: four slicers (clock low) and the edge amplifier (off)."""
    netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
    # The four slicers share every input and leave their outputs open, so they are one parallel copy.
    return "\n".join([
        lane.parallel_cell(netlist, "sa_slicer", 4),
        "Xslicers pad vref slicer_clk outp outn vdd vss sa_slicer_x4",
        "Vslicer_clk slicer_clk 0 0", "Ven_amp en_amp 0 0",
        "Xamp pad vref en_amp amp_out vdd vss edge_amp",
        f"Vvref vref_src 0 {COMMON_MODE:.4f}", "Rvref vref_src vref 1k",
    ])


# m on a subcircuit line scales the resistors inside but not the OSDI transistors, so the six legs of
# each kind become one copy of the cell with m = 6 on every element, as in the lanes.
def odt_legs(corner):
    """Six pull-up and six pull-down legs on the pad, each six merged into one parallel copy."""
    legs = [f"xpu{i} pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg" for i in range(6)]
    legs += [f"xpd{i} pad pd_gate pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg" for i in range(6)]
    netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
    return lane.merged_instances("\n".join(legs), netlist)


def pulses(corner, pu_code):
    try:
        return pulse_run(corner, pu_code, PULSE_LAUNCH, from_rest=True)
    except BenchError as error:
        # The ff operating point of the legs can fail. The run then starts from zero and waits for
        # the line to settle before the first bit.
        if "Timestep too small" not in str(error):
            raise
        return pulse_run(corner, pu_code, SETTLED_LAUNCH, from_rest=False)


def pulse_run(corner, pu_code, first_launch, from_rest):
    vdd = corner.vdd
    launches = [first_launch, first_launch + PULSE_GAP, first_launch + PULSE_GAP + NEIGHBOUR_GAP]
    one = [0]
    lines = [
        header(corner, "pulse responses of the victim and both neighbours at the controller pad"),
        f".include {ROOT}/benches/channel/channel.sp",
        f"Vdd vdd 0 {vdd}", f"Vq vddq 0 {corner.vddq}",
        *[level(f"puc{i}", f"puc{i}", vdd * ((pu_code >> i) & 1)) for i in range(6)],
        *[level(f"pdc{i}", f"pdc{i}", 0.0) for i in range(6)],
        level("pun", "pu_n", 0.0), level("pdg", "pd_gate", 0.0),
        "* ODT: six pull-up legs on, six pull-down legs off, the pad",
        odt_legs(corner),
        "xpad pad vss dq_pad",
        receiver_loads(corner),
        "xchannel agg_a_near pad agg_b_near agg_a_far dram_pad agg_b_far channel",
        stimulus.dram_read_end("dram", "dram_pad", one, launches[0], UI, corner.vddq),
        stimulus.aggressor("agg_a", "agg_a_far", "agg_a_near", one, launches[1], UI, corner.vddq),
        stimulus.aggressor("agg_b", "agg_b_far", "agg_b_near", one, launches[2], UI, corner.vddq),
    ]
    stop = launches[2] + NEIGHBOUR_UI * UI + UI
    data = run(corner, "pulses", lines, stop, ["v(pad)"], tmax=PULSE_TMAX, uic=not from_rest)
    drift = np.ptp(waves.sample(data["time"], data["v(pad)"], np.linspace(first_launch - 0.2e-9, first_launch, 9)))
    if drift > 0.5e-3:
        raise BenchError(f"the idle line still moves by {drift * 1e3:.2f} mV before the first bit")
    count = int(PULSE_UI * UI / PULSE_STEP)
    # The DRAM source's edge is centred on the bit boundary, so the bit starts at its launch time.
    # Neighbour pulses are measured over their own shorter window and are zero beyond it.
    shapes = []
    idle = None
    for n, launch in enumerate(launches):
        points = count if n == 0 else int(NEIGHBOUR_UI * UI / PULSE_STEP)
        shape, at_launch = pulse_samples(data["time"], data["v(pad)"], launch, PULSE_STEP, points)
        shapes.append(np.concatenate([shape, np.zeros(count - points)]))
        idle = at_launch if idle is None else idle
    fine, _ = pulse_samples(data["time"], data["v(pad)"], launches[0], 1e-12, int(PULSE_UI * UI / 1e-12))
    return {
        "line_idle_v": idle, "pulse_step_s": PULSE_STEP, "pulse_points": count,
        "pulse_victim": list(shapes[0]), "pulse_neighbour_a": list(shapes[1]), "pulse_neighbour_b": list(shapes[2]),
    }, fine


def simplify_pwl(times, values, tolerance):
    """Corner points of a sampled wave such that straight lines between them stay within tolerance.

    Every kept point is a breakpoint of the source, and ngspice shortens its step at each one.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 2:
        raise ValueError("need at least two samples of equal length")
    kept = [0]
    start = 0
    while start < len(times) - 1:
        end = start + 1
        step = 1
        # grow the segment while the chord stays within tolerance, doubling and then backing off
        while True:
            trial = min(end + step, len(times) - 1)
            chord = values[start] + (values[trial] - values[start]) * (times[start:trial + 1] - times[start]) / (times[trial] - times[start])
            if np.max(np.abs(chord - values[start:trial + 1])) > tolerance:
                if step == 1:
                    break
                step //= 2
                continue
            end = trial
            if trial == len(times) - 1:
                break
            step *= 2
        kept.append(end)
        start = end
    return times[kept], values[kept]


def line_pwl(fine_pulse, idle, bits, start, step=1e-12):
    """Pad voltage for a bit stream by superposition of the victim's pulse (1 ps samples)."""
    length = len(fine_pulse)
    total = int(round((len(bits) * UI) / step)) + length
    wave = np.full(total, idle)
    per_bit = UI / step
    for n, bit in enumerate(bits):
        if not bit:
            first = int(round(n * per_bit))
            wave[first:first + length] += fine_pulse[:total - first]
    times = start + step * np.arange(total)
    return times, wave


# ---------------------------------------------------------------- SLICER
SLICER_OVERDRIVES = [0.1, 0.03, 0.01, 0.003, 0.001]
SLICER_LEAD = 2


def slicer_timing(corner):
    vdd = corner.vdd
    # Signs alternate so that every decision flips the latch, and the lead level is the opposite of the first.
    levels = [-SLICER_OVERDRIVES[0]]
    for value in SLICER_OVERDRIVES:
        levels += [value, -value]
    stop = (SLICER_LEAD + len(levels) + 1) * CLOCK
    parts = [
        header(corner, "slicer decision delay against overdrive, into a dfe_mux"),
        lane.supply("dd", "vdd", vdd),
        f"Vck ck_src 0 PULSE(0 {vdd} 0 12p 12p 50.5p 125p)", "Rck ck_src clk '100*res_scale'",
        slicer_bench.staircase("inp", "inp", levels, +1, lead=SLICER_LEAD),
        slicer_bench.staircase("inn", "inn", levels, -1, lead=SLICER_LEAD),
        "Xdut inp inn clk outp outn vdd vss sa_slicer",
        lane.static("prev", "prev", 1, vdd, 100), lane.static("lo", "lo", 0, vdd, 100),
        "Xmux outp lo prev out vdd vss dfe_mux",
        "Xnext out clk_odd_stub q vdd vss retime_ff", "Vstub clk_odd_stub 0 0",
        "Cout out 0 '0.15f*wire_scale*cap_scale'", "Coutp outp 0 '0.15f*wire_scale*cap_scale'",
        "Coutn outn 0 '0.15f*wire_scale*cap_scale'",
    ]
    data = run(corner, "slicer_timing", parts, stop, ["v(clk)", "v(outp)", "v(out)"])
    clock_edges = waves.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    decided = waves.crossings(data["time"], data["v(outp)"], vdd / 2, "both")
    muxed = waves.crossings(data["time"], data["v(out)"], vdd / 2, "both")
    overdrives, delays, mux = [], [], []
    for k, level in enumerate(levels):
        if k == 0:
            continue
        edge = clock_edges[np.argmin(np.abs(clock_edges - (SLICER_LEAD + k) * CLOCK))]
        after = decided[(decided > edge) & (decided < edge + CLOCK)]
        if len(after) == 0:
            raise BenchError(f"the slicer did not decide {level * 1e3:+.0f} mV within a clock")
        overdrives.append(level)
        delays.append(after[0] - edge)
        out_after = muxed[(muxed > after[0]) & (muxed < after[0] + UI)]
        if len(out_after):
            mux.append(out_after[0] - after[0])
    if not mux:
        raise BenchError("the dfe_mux output never followed the slicer")
    base, tau, largest = resolve_fit(overdrives, delays)
    return {"slicer_delay_s": base, "slicer_tau_s": tau, "slicer_overdrive_v": largest,
            "dfe_mux_delay_s": float(np.median(mux))}


OFFSET_SPAN = 0.030             # a shorter sweep than the slicer bench's, in whole steps up and back between them
OFFSET_STEP = 0.003
OFFSET_COARSE = 0.010
OFFSET_FINE = 0.012


def slicer_offsets(corner):
    source = pathlib.Path(corner.netlist).read_text()
    started = child_seconds()
    found = slicer_bench.group_offsets(corner, "slicer_seeds", source, list(SLICER_SEEDS),
                                       OFFSET_SPAN, OFFSET_STEP, OFFSET_COARSE, OFFSET_FINE)
    CPU_TABLE.append(("slicer_seeds", child_seconds() - started))
    mean, sigma = offset.spread([found[seed][0] for seed in SLICER_SEEDS])
    return {"slicer_offset_mean_v": mean, "slicer_offset_sigma_v": sigma}


# ---------------------------------------------------------------- FLOPS
FLOP_OFFSETS = [-12e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12, 9e-12, 12e-12, 18e-12]
FLOP_CLOCK = 0.3e-9
# Low pulses into capture_ff, the way the detector drives it: widths over the detector's codes and starts
# every 1.5 ps, the random jitter's rms, from where a 40 ps pulse ends too early at ff to where any pulse
# starts too late at ss. The 8 ps edges match det_out's 20 to 80 percent time (4 to 6 ps).
PULSE_WIDTHS = [12e-12, 16e-12, 20e-12, 24e-12, 28e-12, 32e-12, 40e-12]
PULSE_STARTS = [-36e-12 + 1.5e-12 * n for n in range(39)]
PULSE_EDGE = 8e-12


def flops(corner):
    """Retime and capture flops: data edges at each offset from one clock edge, rising and falling.

    The capture flop also takes low pulses of each width in PULSE_WIDTHS at every start in PULSE_STARTS.
    Each width has a clock of its own, as loaded as the step sweep's, and its starts are taken against
    its own clock crossing.
    """
    vdd = corner.vdd
    clock = (f"PWL(0 0 {FLOP_CLOCK - 156e-12:.4e} 0 {FLOP_CLOCK - 144e-12:.4e} {vdd} "
             f"{FLOP_CLOCK - 86e-12:.4e} {vdd} {FLOP_CLOCK - 74e-12:.4e} 0 {FLOP_CLOCK - 6e-12:.4e} 0 {FLOP_CLOCK + 6e-12:.4e} {vdd})")
    parts = [
        header(corner, "retime_ff and capture_ff windows and clock to output"),
        lane.supply("dd", "vdd", vdd),
        "* a first clock edge loads the old data, the second is the one under test",
        f"Vck ck_src 0 {clock}",
        "Rck ck_src clk '100*res_scale'",
    ]
    vectors = ["v(clk)"]
    pulses = [(group, width, start) for group, width in enumerate(PULSE_WIDTHS) for start in PULSE_STARTS]
    for group in range(len(PULSE_WIDTHS)):
        parts.append(f"Vckp{group} ckp{group}_src 0 {clock}")
        parts.append(f"Rckp{group} ckp{group}_src clkp{group} '100*res_scale'")
        vectors.append(f"v(clkp{group})")
    for n, (group, width, start) in enumerate(pulses):
        fall, rise = FLOP_CLOCK + start, FLOP_CLOCK + start + width
        half = PULSE_EDGE / 2
        parts.append(f"Vp{n} dp{n}_src 0 PWL(0 {vdd} {fall - half:.4e} {vdd} {fall + half:.4e} 0 {rise - half:.4e} 0 {rise + half:.4e} {vdd})")
        parts.append(f"Rp{n} dp{n}_src dp{n} 100")
        parts.append(f"Xcp{n} dp{n} clkp{group} cqp{n} vdd vss capture_ff")
        parts.append(f"Ccqp{n} cqp{n} 0 1f")
        vectors.append(f"v(cqp{n})")
    for n, shift in enumerate(FLOP_OFFSETS):
        when = FLOP_CLOCK + shift
        parts.append(f"Vr{n} dr{n}_src 0 PWL(0 0 {when - 5e-12:.4e} 0 {when + 5e-12:.4e} {vdd})")
        parts.append(f"Rr{n} dr{n}_src dr{n} 100")
        parts.append(f"Vf{n} df{n}_src 0 PWL(0 {vdd} {when - 5e-12:.4e} {vdd} {when + 5e-12:.4e} 0)")
        parts.append(f"Rf{n} df{n}_src df{n} 100")
        for kind in ("retime_ff", "capture_ff"):
            tag = kind[0]
            parts.append(f"X{tag}r{n} dr{n} clk {tag}qr{n} vdd vss {kind}")
            parts.append(f"X{tag}f{n} df{n} clk {tag}qf{n} vdd vss {kind}")
            parts.append(f"C{tag}qr{n} {tag}qr{n} 0 1f")
            parts.append(f"C{tag}qf{n} {tag}qf{n} 0 1f")
            vectors += [f"v({tag}qr{n})", f"v({tag}qf{n})"]
    stop = FLOP_CLOCK + 0.12e-9
    data = run(corner, "flops", parts, stop, vectors)
    clock_at = waves.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")[-1]
    read_at = stop - 5e-12
    result = {}
    for kind, tag in (("retime", "r"), ("capture", "c")):
        rising = [waves.sample(data["time"], data[f"v({tag}qr{n})"], [read_at])[0] > vdd / 2 for n in range(len(FLOP_OFFSETS))]
        falling = [waves.sample(data["time"], data[f"v({tag}qf{n})"], [read_at])[0] < vdd / 2 for n in range(len(FLOP_OFFSETS))]
        windows = {"rise": flop_window(FLOP_OFFSETS, rising), "fall": flop_window(FLOP_OFFSETS, falling)}
        q = waves.crossings(data["time"], data[f"v({tag}qr0)"], vdd / 2, "rise")
        q = q[q > clock_at]
        if len(q) == 0:
            raise BenchError(f"{kind}_ff never caught the earliest data")
        result[kind] = (worst_window(windows["rise"], windows["fall"]), q[0] - clock_at, windows)
    (retime_lo, retime_hi), retime_clkq, _ = result["retime"]
    (capture_lo, capture_hi), _, _ = result["capture"]
    centre = (capture_lo + capture_hi) / 2
    # a low pulse is caught where the flop's output is low when read
    low = [waves.sample(data["time"], data[f"v(cqp{n})"], [read_at])[0] < vdd / 2 for n in range(len(pulses))]
    # each width's starts on the step sweep's clock, so that they share its centre
    lag = [waves.crossings(data["time"], data[f"v(clkp{group})"], vdd / 2, "rise")[-1] - clock_at
           for group in range(len(PULSE_WIDTHS))]
    try:
        windows = pulse_windows([w for _, w, _ in pulses], [s - lag[g] for g, _, s in pulses], low)
        table = pulse_table(windows, centre)
    except ValueError as error:
        raise BenchError(f"capture_ff pulse sweep: {error}") from None
    return {"retime_setup_s": -retime_lo, "retime_hold_s": retime_hi, "retime_clkq_s": retime_clkq,
            "capture_aperture_s": capture_hi - capture_lo, "capture_centre_s": centre, **table}


# ---------------------------------------------------------------- EDGE PATH
EDGE_RAMP = 0.3e-9
EDGE_SPAN = 0.08
EDGE_DATA_START = 0.9e-9
EDGE_LEAD_UI = 4                # toggling ahead of the first measured code, as the line settles from idle
EDGE_HOLD_UI = 6
EDGE_SETTLE_UI = 2              # crossings this soon after a det_code step are left out
EDGE_LINE_TOLERANCE = 2e-3      # the line's local middle against its settled one, for a delay to count
CAL_START = 0.3e-9
CAL_HOLD = 1.5 * CLOCK
CAL_SETTLE = UI
REACH_MARGIN = 2                # codes measured on the line either side of the calibration's stopping code
PWL_TOLERANCE = 0.5e-3
EDGE_TMAX = "2p"


def edgepath_instance(trimmed, counting=False):
    """The edge path; its arrival counters run only when counting, and are held in reset otherwise."""
    ports = ["in", "vref_edge", "en"] + (["cal", "ph_cal"] + [f"det_code{i}" for i in range(4)] if trimmed else [])
    ports += [f"capclk{i}" for i in range(8)] + [f"cap{i}" for i in range(8)]
    if "count_en" in edgepath_ports():
        ports += (["count_en", "count_rst_n"] if counting else ["vss", "vss"]) + ["low0", "low1", "low2", "high0"]
    return "xedge " + " ".join(ports + ["vdd", "vss"]) + " edgepath"


def edge_common(corner, title, vref_edge):
    vdd = corner.vdd
    return [
        header(corner, title, ["edgepath"]),
        lane.supply("dd", "vdd", vdd),
        f"Vvref vref_src 0 {vref_edge:.5f}", "Rvref vref_src vref_edge 1k", "Cvref vref_edge 0 0.5p",
        f".ic v(vref_edge)={vref_edge:.5f}",
        lane.static("en", "en", 1, vdd, 100),
        *[lane.static(f"ck{i}", f"capclk{i}", 0, vdd, 100) for i in range(8)],
        *[f"Cq{i} cap{i} 0 1f" for i in range(8)],
    ]


def det_code_sources(steps, vdd):
    """det_code bits from (time, code) steps."""
    return [lane.logic_edge(f"dc{bit}", f"det_code{bit}", [(t, (c >> bit) & 1) for t, c in steps], vdd, resistance=100)
            for bit in range(4)]


def calibration_stop(cal_pulses, table=None):
    """The code at which the upward detector calibration stops.

    With the calibration edge half a phase before a capture instant, the first code whose pulse reaches
    the capture instant one and a half phase spacings on, where the pulse must end past it by the capture
    flop's pulse table. Without a table, the first pulse of 1.5 phase spacings.
    """
    pulses = np.asarray(cal_pulses, dtype=float)
    if pulses.ndim != 1 or len(pulses) == 0 or not np.all(np.isfinite(pulses)):
        raise ValueError("calibration pulses must be a list of finite widths")
    for code, width in enumerate(pulses):
        limits = (0.0, 0.0) if table is None else pulse_limits(table, width)
        if limits is not None and width >= 1.5 * SPACING + limits[1]:
            return code
    return len(pulses) - 1


def edge_calibration(corner):
    """Calibration pulse at every det_code and the delay from ph_cal, in one run stepping the code."""
    vdd = corner.vdd
    stop = CAL_START + 16 * CAL_HOLD
    parts = edge_common(corner, "edge detector on the calibration clock at each det_code", 0.5 * corner.vddq)
    parts += det_code_sources([(0.0, 0)] + [(CAL_START + n * CAL_HOLD, n) for n in range(1, 16)], vdd)
    parts.append(lane.static("cal", "cal", 1, vdd, 100))
    parts.append(f"Vphcal phcal_src 0 PULSE(0 {vdd} {CAL_START - CLOCK:.5e} 12p 12p 50.5p 125p)")
    parts.append("Rphcal phcal_src ph_cal '100*res_scale'")
    parts.append("Vin in_src 0 0\nRin in_src in '20*res_scale'")
    parts.append(edgepath_instance(True))
    data = run(corner, "edge_cal", parts, stop, ["v(xedge.det_out)", "v(ph_cal)"], tmax=EDGE_TMAX)
    time_axis = data["time"]
    det_fall = waves.crossings(time_axis, data["v(xedge.det_out)"], vdd / 2, "fall")
    det_rise = waves.crossings(time_axis, data["v(xedge.det_out)"], vdd / 2, "rise")
    ph_edges = waves.crossings(time_axis, data["v(ph_cal)"], vdd / 2, "both")
    ph_edges = ph_edges[ph_edges > CAL_START]
    # Calibration edges come every UI, so only the delay modulo a UI matters.
    try:
        cal_delay = float(np.mod(np.median(follow_delays(ph_edges, det_fall, UI)), UI))
    except ValueError:
        raise BenchError("the detector output never pulses on the calibration clock")
    pulses = [segment_low_time(det_fall, det_rise, CAL_START + n * CAL_HOLD + CAL_SETTLE, CAL_START + (n + 1) * CAL_HOLD)
              for n in range(16)]
    return {"cal_delay_s": cal_delay, "cal_pulse_s": pulses}


def segment_low_time(falls, rises, begin, end):
    """Median low time of the pulses that start in [begin, end): 0 without a fall, a UI when the output stays low."""
    falls = np.sort(np.asarray(falls, dtype=float))
    rises = np.sort(np.asarray(rises, dtype=float))
    chosen = falls[(falls >= begin) & (falls < end)]
    if len(chosen) == 0:
        return 0.0
    widths = []
    for fall in chosen:
        after = rises[rises > fall]
        # past a UI the pulses of neighbouring calibration edges have merged, and the capture sees the output low
        widths.append(min(after[0] - fall, UI) if len(after) else UI)
    return float(np.median(widths))


def fill_from_calibration(measured, cal_pulses):
    """A width at every code: measured ones kept, the others the nearest measured width moved by the calibration pulse's change."""
    cal = np.asarray(cal_pulses, dtype=float)
    if not measured:
        raise ValueError("no code was measured on the line")
    filled = []
    for code in range(len(cal)):
        if code in measured:
            filled.append(measured[code])
            continue
        nearest = min(measured, key=lambda c: (abs(c - code), c))
        if measured[nearest] <= 0 or cal[code] <= 0:
            filled.append(0.0)
        else:
            filled.append(max(0.0, measured[nearest] + cal[code] - cal[nearest]))
    return filled


def preamble_levels(fine_pulse, idle, step=1e-12):
    """Low and high of a toggling preamble once the pulse tails have settled, by superposition."""
    pulse = np.asarray(fine_pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 or not np.all(np.isfinite(pulse)) or not np.isfinite(idle):
        raise ValueError("need a finite pulse and idle level")
    count = 2 * (int(math.ceil(len(pulse) * step / UI)) // 2 + 2)
    times, wave = line_pwl(pulse, idle, [n % 2 for n in range(count)], 0.0, step)
    window = (times >= (count - 4) * UI) & (times < (count - 2) * UI)
    return float(np.min(wave[window])), float(np.max(wave[window]))


def settled_crossings(crossings, times, wave, middle, tolerance=EDGE_LINE_TOLERANCE):
    """The crossings at which the line's middle over the UI either side lies within tolerance of middle."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    kept = []
    for when in np.asarray(crossings, dtype=float):
        around = (times >= when - UI) & (times < when + UI)
        if not np.any(around):
            continue
        local = (np.min(wave[around]) + np.max(wave[around])) / 2
        if abs(local - middle) <= tolerance:
            kept.append(float(when))
    return np.array(kept)


def edge_path(corner, fine_pulse, idle, flop_table=None):
    """The edge path on a preamble built from the measured pulse, with vref_edge at the preamble's middle.

    The amplifier's delay after a crossing grows as the line's swing beyond the reference shrinks,
    so a reference off the middle puts a skew into the two delays that the amplifier does not have.
    The reference is therefore the settled preamble's middle, and only crossings where the line has
    settled to it are timed.
    """
    vdd = corner.vdd
    low, high = preamble_levels(fine_pulse, idle)
    vref_edge = (low + high) / 2
    ports = edgepath_ports()
    trimmed = "det_code0" in ports
    if not trimmed and ports[:3] != ["in", "vref", "en"]:
        raise BenchError(f"unknown edgepath ports: {' '.join(ports)}")
    result = {"edge_trimmed": 1 if trimmed else 0, "edge_reference_v": vref_edge}
    if trimmed:
        result.update(edge_calibration(corner))
        reach = calibration_stop(result["cal_pulse_s"], flop_table)
        codes = list(range(max(0, reach - REACH_MARGIN), min(15, reach + REACH_MARGIN) + 1))
        result["edge_reach_code"] = reach
    else:
        codes = [0, 0, 0]

    # The flight time through the channel is dropped so that line transitions follow the bit times.
    peak = np.max(np.abs(fine_pulse))
    lead = max(0, int(np.argmax(np.abs(fine_pulse) > 0.01 * peak)) - 100)
    fine_pulse = fine_pulse[lead:]

    # OFFSET RAMP, then a toggling line from the measured pulse with det_code stepping
    ramp = [(0.0, vref_edge - EDGE_SPAN), (0.2e-9, vref_edge - EDGE_SPAN), (0.2e-9 + EDGE_RAMP, vref_edge + EDGE_SPAN),
            (0.2e-9 + 2 * EDGE_RAMP, vref_edge - EDGE_SPAN)]
    bits = [1] * 4 + [i % 2 for i in range(EDGE_LEAD_UI + EDGE_HOLD_UI * len(codes))] + [1] * 8
    line_times, line = line_pwl(fine_pulse, idle, bits, EDGE_DATA_START)
    short = line_times < EDGE_DATA_START + (len(bits) + 2) * UI
    line_times, line = line_times[short], line[short]
    times, values = simplify_pwl(line_times, line, PWL_TOLERANCE)
    points = ramp + [(EDGE_DATA_START - 0.05e-9, idle)] + list(zip(times, values))
    stop = times[-1]
    segment = EDGE_HOLD_UI * UI
    first_bit = EDGE_DATA_START + (4 + EDGE_LEAD_UI) * UI
    parts = edge_common(corner, "edge path delay, skew, offset and pulse on the line", vref_edge)
    parts += ["Vin in_src 0 PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")", "Rin in_src in '20*res_scale'"]
    if trimmed:
        parts += det_code_sources([(0.0, codes[0])] + [(first_bit + n * segment, c) for n, c in enumerate(codes) if n > 0], vdd)
        parts += [lane.static("cal", "cal", 0, vdd, 100), "Vphcal ph_cal 0 0"]
    # The arrival counters count the whole line. Their gate opens on the idle line after the offset
    # ramp and shuts on the idle line at the end, which times both ends of a counting window.
    counting = "count_en" in edgepath_ports()
    vectors = ["v(in)", "v(xedge.amp_out)", "v(xedge.det_out)"]
    if counting:
        count_open = EDGE_DATA_START + 0.05e-9
        count_stop = stop - 0.15e-9
        parts += [lane.logic_edge("cen", "count_en", [(0.0, 0), (count_open, 1), (count_stop, 0)], vdd, resistance=100),
                  lane.static("crst", "count_rst_n", 1, vdd, 100)]
        vectors += ["v(count_en)", "v(xedge.low_clk)", "v(xedge.high_clk)"]
    parts.append(edgepath_instance(trimmed, counting))
    data = run(corner, "edge", parts, stop, vectors, tmax=EDGE_TMAX)
    time_axis = data["time"]

    # OFFSET: the input at the amplifier's switching points, up and down, averaged
    switching = []
    for window in ((0.2e-9, 0.2e-9 + EDGE_RAMP), (0.2e-9 + EDGE_RAMP, 0.2e-9 + 2 * EDGE_RAMP)):
        found = waves.crossings(time_axis, data["v(xedge.amp_out)"], vdd / 2, "both")
        found = found[(found > window[0]) & (found < window[1])]
        if len(found) != 1:
            raise BenchError(f"the edge amplifier switched {len(found)} times on one slow ramp")
        switching.append(waves.sample(time_axis, data["v(in)"], found)[0])
    edge_offset = float(np.mean(switching)) - vref_edge

    # PULSES AFTER EACH KIND OF EDGE, the first transitions of a code's segment left out
    threshold = vref_edge + edge_offset
    rises = waves.crossings(time_axis, data["v(in)"], threshold, "rise")
    falls = waves.crossings(time_axis, data["v(in)"], threshold, "fall")
    amp = waves.crossings(time_axis, data["v(xedge.amp_out)"], vdd / 2, "both")
    det_fall = waves.crossings(time_axis, data["v(xedge.det_out)"], vdd / 2, "fall")
    det_rise = waves.crossings(time_axis, data["v(xedge.det_out)"], vdd / 2, "rise")
    settled = set(settled_crossings(np.concatenate([rises, falls]), line_times, line, vref_edge))
    delays = {True: [], False: []}
    widths = {True: [[] for _ in codes], False: [[] for _ in codes]}
    for rising, cause, delay, width in attribute_pulses(rises, falls, amp, det_fall, det_rise):
        index = int((cause - first_bit) // segment)
        if not 0 <= index < len(codes):
            continue
        if cause - (first_bit + index * segment) < EDGE_SETTLE_UI * UI:
            continue
        if cause in settled:
            delays[rising].append(delay)
        widths[rising][index].append(width)
    if not delays[True] and not delays[False]:
        raise BenchError("the detector output never pulses where the preamble has settled to its middle")

    if counting:
        result.update(count_timing(time_axis, data, rises, falls, vdd))

    # An edge whose pulse the detector swallows has no delay of its own: it takes the other edge's.
    result.update({"edge_offset_v": edge_offset,
                   "edge_delay_rise_s": float(np.median(delays[True] or delays[False])),
                   "edge_delay_fall_s": float(np.median(delays[False] or delays[True]))})
    pulse = {kind: [float(np.median(items)) if items else 0.0 for items in widths[kind]] for kind in (True, False)}
    if trimmed:
        result["edge_pulse_rise_s"] = fill_from_calibration(dict(zip(codes, pulse[True])), result["cal_pulse_s"])
        result["edge_pulse_fall_s"] = fill_from_calibration(dict(zip(codes, pulse[False])), result["cal_pulse_s"])
    else:
        result["edge_pulse_rise_s"] = [float(np.median([w for w in pulse[True] if w > 0] or [0.0]))] * 16
        result["edge_pulse_fall_s"] = [float(np.median([w for w in pulse[False] if w > 0] or [0.0]))] * 16
    return result


# The gate passed every low pulse of 44 ps and more and swallowed the leading ones of 24 and 39 ps at
# ss with doubled wire loads, where the median low pulse was about 50 ps.
RUNT_SHARE = 0.85


def runt_lows(amp_falls, amp_rises):
    """The falls that start, and the rises that end, the leading low pulses of the amplifier after idle
    that are shorter than RUNT_SHARE of the window's median low pulse."""
    pulses = []
    for fall in amp_falls:
        after = amp_rises[amp_rises > fall]
        if after.size:
            pulses.append((float(fall), float(after[0])))
    if not pulses:
        return {"falls": np.array([]), "rises": np.array([])}
    median = float(np.median([rise - fall for fall, rise in pulses]))
    leading = []
    for fall, rise in pulses:
        if rise - fall >= RUNT_SHARE * median:
            break
        leading.append((fall, rise))
    return {"falls": np.array([fall for fall, _ in leading]), "rises": np.array([rise for _, rise in leading])}


def matched_edges(clocks, amp_edges, runts, name):
    """The amplifier edges that the clock pulses follow, one pulse each. An edge without a pulse must
    be a runt's; a pulse without an edge of its own, or two pulses on one edge, fails."""
    clocks = np.asarray(clocks, dtype=float)
    amp_edges = np.asarray(amp_edges, dtype=float)
    owners = []
    for clock in clocks:
        before = amp_edges[amp_edges < clock]
        if not before.size or clock - before[-1] > CLOCK:
            raise BenchError(f"a {name} pulse follows no amplifier edge")
        owners.append(float(before[-1]))
    if len(set(owners)) != len(owners):
        raise BenchError(f"two {name} pulses follow one amplifier edge")
    for edge in amp_edges:
        if float(edge) not in owners and not np.any(np.isclose(runts, edge, rtol=0, atol=1e-15)):
            raise BenchError(f"an amplifier edge at {edge * 1e12:.1f} ps has no {name} pulse")
    return np.array(sorted(owners))


def count_timing(time_axis, data, rises, falls, vdd):
    """Delays from the line's crossings to the counter clocks, and from count_en to the gate's opening.

    count_en opens the gate while the line is idle high, so high_clk rises after it, and shuts it
    on the idle line after the last edge. The gate shuts only while the line holds its clock low,
    so high_clk does not follow the shut, and the gate delay is the opening's. The count delay
    passes two UI at ss with doubled wire loads, so each clock pulse is traced back through the
    last amplifier edge before it to the last line crossing before that, and every amplifier edge
    in the window must have its pulse, but for the short leading low pulses after idle that the gate
    swallows.
    """
    low_clk = waves.crossings(time_axis, data["v(xedge.low_clk)"], vdd / 2, "rise")
    high_up = waves.crossings(time_axis, data["v(xedge.high_clk)"], vdd / 2, "rise")
    enable = waves.crossings(time_axis, data["v(count_en)"], vdd / 2, "both")
    if len(enable) != 2:
        raise BenchError(f"count_en crossed mid-supply {len(enable)} times instead of twice")
    opened, shut = enable
    amp_falls = waves.crossings(time_axis, data["v(xedge.amp_out)"], vdd / 2, "fall")
    amp_rises = waves.crossings(time_axis, data["v(xedge.amp_out)"], vdd / 2, "rise")
    amp_falls = amp_falls[(amp_falls > opened) & (amp_falls < shut)]
    amp_rises = amp_rises[(amp_rises > opened) & (amp_rises < shut)]
    lows = low_clk[low_clk > opened]
    highs = high_up[high_up > opened]
    if not len(lows) or not len(highs) or not len(amp_rises):
        raise BenchError(f"the counter clocks rose {len(lows)} and {len(highs)} times for {len(amp_falls)} falling "
                         f"and {len(amp_rises)} rising amplifier edges and the opening")
    gate = highs[0] - opened
    if gate > CLOCK or highs[0] > amp_rises[0]:
        raise BenchError("high_clk does not follow count_en at the opening")

    # The gate swallows the short low pulses of the amplifier's first edges after idle (at ss), so
    # only those leading pulses may go without a clock.
    runts = runt_lows(amp_falls, amp_rises)
    counted_falls = matched_edges(lows, amp_falls, runts["falls"], "low_clk")
    counted_rises = matched_edges(highs[1:], amp_rises, runts["rises"], "high_clk")

    def traced(clocks, amp_edges, line_edges):
        line_edges = np.sort(np.asarray(line_edges, dtype=float))
        delays = []
        for clock in clocks:
            amp = amp_edges[amp_edges < clock]
            line = line_edges[line_edges < (amp[-1] if amp.size else -np.inf)]
            if not amp.size or not line.size or clock - amp[-1] > CLOCK or amp[-1] - line[-1] > CLOCK:
                raise BenchError("a counter clock does not follow the line")
            delays.append(clock - line[-1])
        return float(np.median(delays))

    return {"count_delay_fall_s": traced(lows, counted_falls, falls), "count_delay_rise_s": traced(highs[1:], counted_rises, rises),
            "count_gate_delay_s": float(gate)}


# ---------------------------------------------------------------- ALL
def characterise(corner):
    params = {"vddq": corner.vddq}
    found = legs(corner)
    params.update(found)
    pu_code = nearest_code(found["pu_leg_ohm"])
    params["pulse_odt_ohm"] = found["pu_leg_ohm"][pu_code] / 6
    params.update(ladder(corner))
    timing = clocks(corner)
    shapes, fine = pulses(corner, pu_code)
    params.update(shapes)
    params.update(slicer_timing(corner))
    params.update(slicer_offsets(corner))
    flop = flops(corner)
    params.update({key: value for key, value in flop.items() if key != "capture_centre_s"})
    params["phase_position_s"] = timing["phase_position_s"]
    params["clk_even_position_s"] = timing["clk_even_position_s"]
    params["clk_odd_position_s"] = timing["clk_odd_position_s"]
    params["ph0o_position_s"] = timing["ph0o_position_s"]
    params["ph4o_position_s"] = timing["ph4o_position_s"]
    # Capture flop i is clocked on capclk i+1 (edge path level).
    capture_nets = np.roll(timing["capclk_s"], -1)
    params["capture_clock_s"] = [float(np.mod(value + flop["capture_centre_s"], CLOCK)) for value in capture_nets]
    edge = edge_path(corner, fine, shapes["line_idle_v"], flop)
    if "cal_delay_s" not in edge:
        # Without the trimmed detector there is no calibration path: its edge is placed where the plan
        # puts it, half a phase before capture sample 0 with k = 0 on ph_cal (clk_even).
        edge["cal_delay_s"] = float(np.mod(params["capture_clock_s"][0] - SPACING / 2
                                           - timing["clk_even_position_s"][0], UI))
    params.update(edge)
    params.update({"slicer_noise_v": SLICER_NOISE_V, "zq_offset_sigma_v": ZQ_OFFSET_SIGMA_V,
"jitter_rj_rms_s": JITTER_RJ_RMS_S,
                   "jitter_sj_peak_s": JITTER_SJ_PEAK_S, "jitter_sj_hz": JITTER_SJ_HZ,
                   "pulse_code": pu_code, "slicer_offset_seeds": len(SLICER_SEEDS)})
    path = corner.folder / "model.params"
    write_params(path, params)
    (corner.folder / "characterise_cpu.txt").write_text("".join(f"{name} {seconds:.1f}\n" for name, seconds in CPU_TABLE))
    return path, params


def characterise_zq(corner):
    """The legs and the ladder, which are all that the ZQ comparator of the model reads."""
    params = {"vddq": corner.vddq, "zq_offset_sigma_v": ZQ_OFFSET_SIGMA_V}
    params.update(legs(corner))
    params.update(ladder(corner))
    path = corner.folder / "zq.params"
    write_params(path, params, ZQ_NAMES)
    (corner.folder / "characterise_cpu.txt").write_text("".join(f"{name} {seconds:.1f}\n" for name, seconds in CPU_TABLE))
    return path, params


# ---------------------------------------------------------------- COMPARISON
# Each group is compared in one unit. The settings, codes and assumed values must match exactly.
PARAMETER_GROUPS = [
    ("legs", "ohm", 1.0, ["pd_leg_ohm", "pu_leg_ohm", "pulse_odt_ohm"]),
    ("ladder", "mV", 1e3, ["ladder_tap_v", "ladder_mid_v"]),
    ("tap settling", "ns", 1e9, ["tap_tau_s"]),
    ("line", "mV", 1e3, ["line_idle_v", "pulse_victim", "pulse_neighbour_a", "pulse_neighbour_b"]),
    ("clocks", "ps", 1e12, ["phase_position_s", "capture_clock_s", "clk_even_position_s", "clk_odd_position_s",
                            "ph0o_position_s", "ph4o_position_s"]),
    ("slicer timing", "ps", 1e12, ["slicer_delay_s", "slicer_tau_s", "dfe_mux_delay_s"]),
    ("slicer levels", "mV", 1e3, ["slicer_overdrive_v", "slicer_offset_mean_v", "slicer_offset_sigma_v"]),
    ("flops", "ps", 1e12, ["retime_setup_s", "retime_hold_s", "retime_clkq_s", "capture_aperture_s",
                           "capture_pulse_start_s", "capture_pulse_end_s", "capture_pulse_narrowest_s"]),
    ("edge path", "ps", 1e12, ["cal_delay_s", "cal_pulse_s", "edge_delay_rise_s", "edge_delay_fall_s", "edge_pulse_rise_s",
                               "edge_pulse_fall_s", "count_delay_rise_s", "count_delay_fall_s", "count_gate_delay_s"]),
    ("edge offset", "mV", 1e3, ["edge_offset_v", "edge_reference_v"]),
]
FIXED = ["vddq", "capture_pulse_width_s", "pulse_step_s", "pulse_points", "pulse_code", "edge_trimmed", "edge_reach_code", "slicer_offset_seeds",
         "slicer_noise_v", "zq_offset_sigma_v", "jitter_rj_rms_s", "jitter_sj_peak_s", "jitter_sj_hz"]


def compare_params(before, after):
    """Largest change of each group, as (group, unit, change, parameter), and the fixed entries that differ.

    Both sets must hold the same parameters with the same lengths, and every parameter must be in a group.
    """
    known = set(FIXED) | {name for _, _, _, members in PARAMETER_GROUPS for name in members}
    for label, table in (("before", before), ("after", after)):
        stray = sorted(set(table) - known)
        if stray:
            raise ValueError(f"{label} holds {', '.join(stray)}, which no group compares")
    if set(before) != set(after):
        raise ValueError(f"only one set holds {', '.join(sorted(set(before) ^ set(after)))}")
    rows = []
    for group, unit, scale, members in PARAMETER_GROUPS:
        largest, where = 0.0, None
        for name in members:
            if name not in before:
                continue
            old = np.atleast_1d(np.asarray(before[name], dtype=float))
            new = np.atleast_1d(np.asarray(after[name], dtype=float))
            if old.shape != new.shape:
                raise ValueError(f"{name} has {old.size} entries before and {new.size} after")
            change = float(np.max(np.abs(new - old))) * scale
            if where is None or change > largest:
                largest, where = change, name
        if where is not None:
            rows.append((group, unit, largest, where))
    differing = [name for name in FIXED if name in before
                 and not np.array_equal(np.atleast_1d(before[name]), np.atleast_1d(after[name]))]
    return rows, differing


def compare_main(before_path, after_path):
    try:
        rows, differing = compare_params(read_params(before_path), read_params(after_path))
    except ValueError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for group, unit, change, name in rows:
        print(f"{group} ({unit}) = {change:.4g}  # {name}")
    print(f"fixed entries that differ = {len(differing)}" + (f"  # {', '.join(differing)}" if differing else ""))
    return 0


def main():
    try:
        corner = lane.Corner()
        path, params = characterise(corner)
    except (BenchError, ValueError, KeyError, IndexError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"# parameters in {path}")
    for name in ("pulse_odt_ohm", "slicer_delay_s", "slicer_offset_sigma_v", "edge_delay_rise_s",
                 "edge_delay_fall_s", "edge_offset_v", "retime_setup_s", "retime_hold_s", "tap_tau_s", "edge_trimmed"):
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        sys.exit(compare_main(sys.argv[2], sys.argv[3]))
    sys.exit(main())
