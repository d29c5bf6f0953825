#!/usr/bin/env python3
"""Table of the block testbenches at the crossed corners:
    tools/crossed_table.py RUNS [OUTPUT]
    tools/crossed_table.py --referenced    (decks that also need a run at tt)
RUNS holds one folder DECK_POINT per run, each with the run.log that tools/blocksim writes,
a status file with its exit code once it has ended, the time file of /usr/bin/time (user and
system seconds) and, for a deck that is checked after its run, that check's check.log."""

import math
import pathlib
import re
import sys

POINTS = {
    "ssc": "ss, 0.665 V, -10 C, passives 1.2",
    "ffh": "ff, 0.665 V, 110 C, passives 1.0",
    "ss_lowrc": "ss, 0.665 V, 110 C, passives 0.8",
    "ff_highrc": "ff, 0.735 V, -10 C, passives 1.2",
}

# ROWS: deck, figure or "a - b", lowest, highest, what the bound is
# A name ending in @tt is read from the same deck's run at tt, which the crossed target makes
# for every deck that such a row names.
ROWS = [
    ("capdelay_tb", "tracking_ps", -2.0, 2.0, "capture delay on its target"),
    ("capdelay_tb", "tracking_ps - tracking_ps@tt", -2.0, 2.0, "capture delay moves with its target from tt"),
    ("capdelay_tb", "edge_skew_ps", -2.0, 2.0, "edge path rise against fall"),
    ("clkpath_tb", "phase_error_ps", None, 1.5, "phase spacing"),
    ("clkpath_tb", "complement_skew_ps", None, 1.0, "clk_in_buf complement skew"),
    ("clkpath_tb", "divided_spread_ps", None, 2.0, "clk4g, clk2g and clk1g together"),
    ("clkpath_tb", "divider_slack_ps", 0.0, None, "dividers settle within a ph0 period"),
    ("clkpath_tb", "clk4g_duty_pct", 45.0, 55.0, "divided clock duty"),
    ("clkpath_tb", "clk2g_duty_pct", 45.0, 55.0, "divided clock duty"),
    ("clkpath_tb", "clk1g_duty_pct", 45.0, 55.0, "divided clock duty"),
    ("edgecount_tb", "sweep_bursts", 17, 17, "every burst of the count_en sweep checked"),
    ("edgecount_tb", "sweep_failures", 0, 0, "counts, counter clock pulses and settling in every burst"),
    ("edgedet_tb", "max_step_ps", None, 4.0, "detector trim step"),
    ("edgepath_tb", "t_edge_rise_ps - t_edge_fall_ps", -2.0, 2.0, "edge path rise against fall"),
    ("leg_tb", "pd_leg_ohm", 216.0, 264.0, "a pull-down code within 10% of 240 ohm"),
    ("leg_tb", "pu_leg_ohm", 216.0, 264.0, "a pull-up code within 10% of 240 ohm"),
    ("rxpath_tb", "bit_errors_k0", 0, 0, "receive path at k = 0"),
    ("rxpath_tb", "bit_errors_k3", 0, 0, "receive path at k = 3"),
    ("rxpath_tb", "bit_errors_k6", 0, 0, "receive path at k = 6"),
    ("slicer_tb", "offset_sigma_mv", None, 15.0, "untrimmed slicer offset sigma"),
    ("txpath_tb", "bit_errors", 0, 0, "PRBS7 at the pad"),
    ("txpath_tb", "serial_bit_errors", 0, 0, "PRBS7 at the ser_final output"),
    ("vref_tb", "settle_lo_27lsb_ns", None, 150.0, "a 27-tap step settles within the run"),
    ("vref_tb", "vref_edge_peak_error_mv", None, 5.4, "vref_edge within one tap while the others step"),
    ("zqcomp_tb", "offset_sigma_mv", None, 3.0, "ZQ comparator offset sigma"),
]

REFERENCE_POINT = "tt"
REFERENCE_SUFFIX = "@" + REFERENCE_POINT

# decks whose figures come from a check run on the waves after the deck
CHECKED = {"edgecount_tb": "check.log"}

FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)")


def read_figures(text):
    """name = number lines of an ngspice log; a later line of the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def figure_value(found, figure, reference=None):
    values = []
    for name in (name.strip() for name in figure.split(" - ")):
        source = found
        if name.endswith(REFERENCE_SUFFIX):
            name, source = name[: -len(REFERENCE_SUFFIX)], reference or {}
        if name not in source:
            return None
        values.append(source[name])
    return values[0] - values[1] if len(values) == 2 else values[0]


def referenced_decks(rows=ROWS):
    return sorted({row[0] for row in rows if REFERENCE_SUFFIX in row[1]})


def judge(value, lowest, highest):
    if value is None:
        return False
    return (lowest is None or value >= lowest) and (highest is None or value <= highest)


def read_run(folder, check=None):
    """The run's state (ok, failed or not run) and its figures; a garbled status counts as failed.

    A check log's figures join the run's, and a missing check log leaves them out, so its rows
    read "not printed".
    """
    folder = pathlib.Path(folder)
    status, log = folder / "status", folder / "run.log"
    if not status.exists():
        return "not run", {}
    try:
        code = int(status.read_text().strip())
    except ValueError:
        return "failed", {}
    if code != 0 or not log.exists():
        return "failed", {}
    found = read_figures(log.read_text(errors="replace"))
    if check and (folder / check).exists():
        found.update(read_figures((folder / check).read_text(errors="replace")))
    return "ok", found


def read_cpu(folder):
    """User plus system seconds from the last line of the run's time file, or None."""
    path = pathlib.Path(folder) / "time"
    if not path.exists():
        return None
    lines = path.read_text().split("\n")
    words = [line.split() for line in lines if line.strip()]
    try:
        return float(words[-1][0]) + float(words[-1][1])
    except (IndexError, ValueError):
        return None


def bound_text(lowest, highest):
    if lowest is not None and highest is not None:
        return f"{lowest:g}" if lowest == highest else f"{lowest:g} to {highest:g}"
    return f"at least {lowest:g}" if lowest is not None else f"at most {highest:g}"


def table(runs, points=POINTS, rows=ROWS):
    """The markdown table and the list of misses, each as (deck, figure, point, value)."""
    runs = pathlib.Path(runs)
    decks = sorted({row[0] for row in rows})
    results = {(deck, point): read_run(runs / f"{deck}_{point}", CHECKED.get(deck)) for deck in decks for point in points}
    references = {deck: read_run(runs / f"{deck}_{REFERENCE_POINT}", CHECKED.get(deck))[1] for deck in referenced_decks(rows)}
    lines = ["| testbench | figure | bound | " + " | ".join(points) + " |", "|---|---|---|" + "---|" * len(points)]
    misses = []
    for deck, figure, lowest, highest, _ in rows:
        cells = []
        for point in points:
            state, found = results[(deck, point)]
            if state != "ok":
                cells.append("run failed" if state == "failed" else "not run")
                misses.append((deck, figure, point, None))
                continue
            value = figure_value(found, figure, references.get(deck))
            text = "not printed" if value is None else f"{value:.4g}"
            if not judge(value, lowest, highest):
                text = f"**{text}**"
                misses.append((deck, figure, point, value))
            cells.append(text)
        lines.append(f"| {deck} | {figure} | {bound_text(lowest, highest)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def cpu_table(runs, points=POINTS, decks=None):
    """CPU seconds of every run, "-" where a run has no readable time file."""
    runs = pathlib.Path(runs)
    decks = decks or sorted({row[0] for row in ROWS})
    lines = ["| testbench | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
    for deck in decks:
        cells = []
        for point in points:
            seconds = read_cpu(runs / f"{deck}_{point}")
            cells.append("-" if seconds is None else f"{seconds:.0f}")
        lines.append(f"| {deck} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def reference_text(runs, rows=ROWS):
    """The tt figures that the rows with @tt subtract, or a line saying that they are missing."""
    runs = pathlib.Path(runs)
    lines = []
    for deck in referenced_decks(rows):
        state, found = read_run(runs / f"{deck}_{REFERENCE_POINT}", CHECKED.get(deck))
        names = sorted({name.strip()[: -len(REFERENCE_SUFFIX)] for row in rows if row[0] == deck
                        for name in row[1].split(" - ") if name.strip().endswith(REFERENCE_SUFFIX)})
        shown = ", ".join(f"{name} = {found[name]:.4g}" if name in found else f"{name} not printed" for name in names)
        lines.append(f"- {deck} at {REFERENCE_POINT}: " + (shown if state == "ok" else state.replace("failed", "run failed")))
    return "\n".join(lines) + "\n" if lines else ""


def main(argv):
    if argv[1:] == ["--referenced"]:
        print(" ".join(referenced_decks()))
        return 0
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    if not pathlib.Path(argv[1]).is_dir():
        print(f"crossed_table: no folder {argv[1]}", file=sys.stderr)
        return 2
    text, misses = table(argv[1])
    references = reference_text(argv[1])
    if references:
        text += "\nReference runs:\n\n" + references
    text += "\nCPU seconds of each run (user and system):\n\n" + cpu_table(argv[1])
    if len(argv) == 3:
        pathlib.Path(argv[2]).write_text(text)
    else:
        sys.stdout.write(text)
    for deck, figure, point, value in misses:
        print(f"miss {deck} {figure} {point} {'no figure' if value is None else f'{value:.4g}'}", file=sys.stderr)
    print(f"misses = {len(misses)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
