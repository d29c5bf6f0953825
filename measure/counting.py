"""Check of the arrival counters over a sweep of count_en's fall against the line.

Every burst opens count_en on the idle line and shuts it while the line toggles. The edges of the
amplifier output (the count gate's input) before count_en's fall give the expected count. The
counts read after the fall must be that count or include exactly one more edge, every excursion
of a counter clock must be a whole pulse, and every counter node must sit at a rail when read.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from measure import waves

UI = 62.5e-12
# count_en falls on a clk2g edge and the logic samples the counts on clk1g, no earlier than one
# clk2g period after that edge. 150 ps of it is left for count_en's launch and route.
READ_DELAY = 350e-12
MIN_PULSE_UI = 0.5      # narrowest counter clock pulse, above mid-supply
RUNT_LEVEL = 0.2        # an excursion starts above this fraction of vdd
FULL_LEVEL = 0.8        # and must reach this one
RAIL_TOLERANCE = 0.1    # a node read within this fraction of vdd of a rail

LINE = "v(xcount.amp_out)"
ENABLE = "v(count_en)"
RESET = "v(count_rst_n)"
CLOCKS = ("v(xcount.low_clk)", "v(xcount.high_clk)")
LOW_BITS = ("v(low0)", "v(low1)", "v(low2)")
HIGH_BIT = "v(high0)"
STAGES = ("xlow0", "xlow1", "xlow2", "xhigh0")
STORAGE = ("m", "mq", "s", "q")
OUTPUTS = ("v(low0)", "v(xcount.low0_b)", "v(low1)", "v(xcount.low1_b)", "v(low2)", "v(xcount.low2_b)",
           "v(high0)", "v(xcount.high0_b)")
COUNTER_NODES = tuple(f"v(xcount.{stage}.{node})" for stage in STAGES for node in STORAGE) + OUTPUTS


class SweepError(ValueError):
    pass


def excursions(time, wave, vdd, after=0.0):
    """Every excursion of a clock above RUNT_LEVEL * vdd that starts after `after`.

    Returns (start, peak, width) for each, the width being the time spent above mid-supply.
    An excursion still open at the end of the data is reported up to the last sample.
    """
    time, wave = waves.checked(time, wave)
    above = wave > RUNT_LEVEL * vdd
    starts = np.flatnonzero(~above[:-1] & above[1:]) + 1
    ends = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0]:
        starts = np.concatenate([[0], starts])
    if above[-1]:
        ends = np.concatenate([ends, [len(wave)]])
    found = []
    for first, last in zip(starts, ends):
        if time[first] <= after:
            continue
        span = slice(max(first - 1, 0), min(last + 1, len(wave)))
        segment_time, segment = time[span], wave[span]
        high = segment > vdd / 2
        width = 0.0
        if high.any():
            rises = waves.crossings(segment_time, segment, vdd / 2, "rise")
            falls = waves.crossings(segment_time, segment, vdd / 2, "fall")
            begin = rises[0] if rises.size else segment_time[0]
            end = falls[-1] if falls.size else segment_time[-1]
            width = end - begin
        found.append((float(time[first]), float(segment.max()), float(width)))
    return found


def expected_counts(edges, extra_high):
    """Low count modulo 8 and high count modulo 2 after each prefix of the edges.

    `edges` holds True for a rising edge of the amplifier output and False for a falling one.
    """
    counts = [(0, extra_high % 2)]
    low, high = 0, extra_high
    for rising in edges:
        if rising:
            high += 1
        else:
            low += 1
        counts.append((low % 8, high % 2))
    return counts


def check_sweep(data, vdd, ui=UI):
    """One record for each burst of the sweep, and the list of failures.

    `data` maps vector names to arrays as read_wrdata gives them, with "time" as the scale.
    """
    if not vdd > 0:
        raise SweepError("vdd must be positive")
    needed = (LINE, ENABLE, RESET) + CLOCKS + LOW_BITS + (HIGH_BIT,) + COUNTER_NODES
    missing = [name for name in ("time",) + needed if name not in data]
    if missing:
        raise SweepError(f"the waves lack {', '.join(missing)}")
    time = np.asarray(data["time"], dtype=float)
    for name in needed:
        waves.checked(time, data[name])
    if np.any(~np.isfinite(np.concatenate([np.asarray(data[name], dtype=float) for name in needed]))):
        raise SweepError("a wave holds a value that is not a number")

    opens = waves.crossings(time, data[ENABLE], vdd / 2, "rise")
    clears = waves.crossings(time, data[RESET], vdd / 2, "fall")
    shuts = waves.crossings(time, data[ENABLE], vdd / 2, "fall")
    if opens.size == 0:
        raise SweepError("count_en never opens")
    line_rises = waves.crossings(time, data[LINE], vdd / 2, "rise")
    line_falls = waves.crossings(time, data[LINE], vdd / 2, "fall")
    line_edges = np.concatenate([line_rises, line_falls])
    line_kinds = np.concatenate([np.ones(line_rises.size, bool), np.zeros(line_falls.size, bool)])
    order = np.argsort(line_edges)
    line_edges, line_kinds = line_edges[order], line_kinds[order]

    pulses = {name: excursions(time, data[name], vdd, after=opens[0] - ui) for name in CLOCKS}
    clock_delays = {}
    for name, causes in zip(CLOCKS, (line_falls, line_rises)):
        rises = waves.crossings(time, data[name], vdd / 2, "rise")
        delays = [rise - causes[causes < rise][-1] for rise in rises if np.any(causes < rise)]
        clock_delays[name] = float(np.median([d for d in delays if d < 2 * ui])) if delays else float("nan")
    records, failures = [], []
    for number, opened in enumerate(opens):
        later = shuts[shuts > opened]
        if later.size == 0:
            raise SweepError(f"burst {number}: count_en opens at {opened:.4e} s and never shuts")
        shut = later[0]
        read = shut + READ_DELAY
        if read > time[-1]:
            raise SweepError(f"burst {number}: the data end before the read at {read:.4e} s")
        if number + 1 < len(opens) and opens[number + 1] < read:
            raise SweepError(f"burst {number}: count_en opens again before the read")

        extra_high = int(waves.sample(time, data[LINE], [opened])[0] > vdd / 2)
        inside = (line_edges > opened) & (line_edges < shut)
        before = line_kinds[inside]
        following = line_kinds[line_edges > shut][:1]
        following_at = line_edges[line_edges > shut][:1]
        if following.size == 0:
            raise SweepError(f"burst {number}: no line edge follows count_en's fall")
        counts = expected_counts(list(before) + list(following), extra_high)
        bits = [waves.sample(time, data[name], [read])[0] > vdd / 2 for name in LOW_BITS]
        read_counts = (int(bits[0]) + 2 * int(bits[1]) + 4 * int(bits[2]),
                       int(waves.sample(time, data[HIGH_BIT], [read])[0] > vdd / 2))

        settled = shut
        window_end = min([time[-1]] + list(opens[opens > shut][:1]) + list(clears[clears > shut][:1]))
        span = (time > shut) & (time < window_end)
        for name in COUNTER_NODES:
            wave = np.asarray(data[name], dtype=float)[span]
            between = np.minimum(np.abs(wave), np.abs(wave - vdd)) > RAIL_TOLERANCE * vdd
            if between.any():
                settled = max(settled, float(time[span][np.flatnonzero(between)[-1]]))

        levels = np.array([waves.sample(time, data[name], [read])[0] for name in COUNTER_NODES])
        rail_distance = np.minimum(np.abs(levels), np.abs(levels - vdd))
        worst_node = COUNTER_NODES[int(np.argmax(rail_distance))]

        until = opens[number + 1] - ui if number + 1 < len(opens) else time[-1]
        window = [pulse for name in CLOCKS for pulse in pulses[name] if opened - ui < pulse[0] < until]
        narrowest = min((width for _, _, width in window), default=float("inf"))
        lowest_peak = min((peak for _, peak, _ in window), default=vdd)
        late = [pulse for pulse in window if pulse[0] > read]

        phase = np.nan
        falls_inside = line_edges[inside & ~line_kinds]
        if falls_inside.size:
            phase = (shut - falls_inside[0]) % (2 * ui)
        record = {"burst": number, "shut_s": float(shut), "phase_s": float(phase), "edges_before": int(before.size),
                  "counts": read_counts, "extra": None, "narrowest_pulse_s": float(narrowest),
                  "lowest_peak_v": float(lowest_peak), "rail_distance_v": float(rail_distance.max()),
                  "worst_node": worst_node, "settle_s": settled - shut, "next_edge_s": float(following_at[0] - shut),
                  "next_rising": bool(following[0]), "clock_delay_s": clock_delays[CLOCKS[int(following[0])]]}
        for extra in (0, 1):
            if read_counts == counts[before.size + extra]:
                record["extra"] = extra
        if record["extra"] is None:
            failures.append(f"burst {number}: read low {read_counts[0]} high {read_counts[1]}, expected "
                            f"{counts[before.size]} or {counts[before.size + 1]} (low, high)")
        if narrowest < MIN_PULSE_UI * ui or lowest_peak < FULL_LEVEL * vdd:
            failures.append(f"burst {number}: runt on a counter clock, {narrowest * 1e12:.1f} ps wide, "
                            f"peak {lowest_peak:.3f} V")
        if late:
            failures.append(f"burst {number}: a counter clock pulses {(late[0][0] - shut) * 1e12:.1f} ps after count_en fell, "
                            "after the read")
        if rail_distance.max() > RAIL_TOLERANCE * vdd:
            failures.append(f"burst {number}: {worst_node} at {rail_distance.max() * 1e3:.0f} mV from a rail when read")
        records.append(record)
    return records, failures


def supply_from_header(folder):
    """vdd from the run folder's header.spice."""
    path = pathlib.Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SweepError(f"{path}: no single .param vdd line")
    return float(found[0])


def report(records, failures, ui=UI):
    lines = ["burst  shut after fall (ps)  edges before  low  high  extra  narrowest (UI)  settled (ps)  worst node (mV from rail)"]
    for record in records:
        extra = "-" if record["extra"] is None else f"+{record['extra']}"
        lines.append(f"{record['burst']:5d}  {record['phase_s'] * 1e12:20.1f}  {record['edges_before']:12d}  "
                     f"{record['counts'][0]:3d}  {record['counts'][1]:4d}  {extra:>5}  "
                     f"{record['narrowest_pulse_s'] / ui:14.2f}  {record['settle_s'] * 1e12:12.1f}  {record['worst_node']} {record['rail_distance_v'] * 1e3:.1f}")
    lines += failures
    lines.append(f"sweep_bursts = {len(records)}")
    lines.append(f"sweep_extra_edges = {sum(1 for record in records if record['extra'] == 1)}")
    lines.append(f"narrowest_pulse_ui = {min(record['narrowest_pulse_s'] for record in records) / ui:.3f}")
    lines.append(f"worst_rail_distance_mv = {max(record['rail_distance_v'] for record in records) * 1e3:.1f}")
    lines.append(f"latest_settle_ps = {max(record['settle_s'] for record in records) * 1e12:.1f}")
    for rising, name in ((False, "low"), (True, "high")):
        kept = [record["next_edge_s"] for record in records if record["next_rising"] == rising and record["extra"] == 1]
        left = [record["next_edge_s"] for record in records if record["next_rising"] == rising and record["extra"] == 0]
        if kept:
            lines.append(f"{name}_latest_counted_ps = {max(kept) * 1e12:.1f}")
        if left:
            lines.append(f"{name}_earliest_missed_ps = {min(left) * 1e12:.1f}")
        delays = [record["clock_delay_s"] for record in records if record["next_rising"] == rising]
        if delays:
            lines.append(f"amp_to_{name}_clk_ps = {delays[0] * 1e12:.1f}")
    lines.append(f"sweep_failures = {len(failures)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the arrival counters' sweep in a run folder")
    parser.add_argument("folder", help="run folder of benches/blocks/edgecount_tb.sp")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_header(args.folder)
        data = waves.read_wrdata(pathlib.Path(args.folder) / "sweep.dat")
        records, failures = check_sweep(data, vdd)
    except ValueError as error:
        print(f"error: {error}")
        return 1
    print(report(records, failures))
    return 1 if failures or not records else 0


if __name__ == "__main__":
    sys.exit(main())
