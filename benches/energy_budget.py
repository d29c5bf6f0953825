#!/usr/bin/env python3

import pathlib
import sys

# BUDGET (pJ/bit), grouped by the supply that the lane books each item on
READ_BUDGET = [
    ("clock", "clock buffers and blenders", 0.12),
    ("clock", "muxes and slicer clocks", 0.06),
    ("receiver", "slicers", 0.06),
    ("receiver", "DFE, retime, deserialiser and dividers", 0.06),
    ("reference", "ladder", 0.01),
    ("reserve", "reserve", 0.06),
]
WRITE_BUDGET = [
    ("terminations", "termination current", 0.19),
    ("transmitter", "predriver and driver", 0.04),
    ("clock", "serialiser and clocks", 0.08),
    ("reserve", "reserve", 0.04),
]
LIMITS = {"read": 0.60, "write": 0.80}

# figures that each lane prints for a supply group
GROUP_FIGURES = {
    "read": {"clock": "energy_clock_pj_per_bit", "receiver": "energy_receiver_pj_per_bit",
             "reference": "energy_reference_pj_per_bit"},
    "write": {"terminations": "energy_terminations_pj_per_bit", "transmitter": "energy_transmitter_pj_per_bit",
              "clock": "energy_clock_pj_per_bit"},
}


class BudgetError(Exception):
    pass


def read_figures(path):
    """Figures a bench printed as 'name = number' lines; any other line with '=' is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"no bench output at {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{line.strip()}' is not a figure")
    return figures


def compare(lane, budget, figures):
    """Rows of (item, planned, measured or None) and the total line for one lane."""
    rows = []
    groups = GROUP_FIGURES[lane]
    for group in dict.fromkeys(group for group, _, _ in budget):
        items = [(name, value) for g, name, value in budget if g == group]
        planned = sum(value for _, value in items)
        measured = None
        if group in groups:
            key = groups[group]
            if key not in figures:
                raise BudgetError(f"the {lane} lane printed no {key}")
            measured = figures[key]
        rows.append((group, ", ".join(name for name, _ in items), planned, measured))
    if "energy_pj_per_bit" not in figures:
        raise BudgetError(f"the {lane} lane printed no energy_pj_per_bit")
    planned_total = sum(value for _, _, value in budget)
    return rows, (planned_total, figures["energy_pj_per_bit"], LIMITS[lane])


def report(lane, budget, figures):
    rows, (planned, measured, limit) = compare(lane, budget, figures)
    lines = [f"{lane} energy at tt (pJ/bit, measured on schematic transistors)",
             f"  {'group':<13} {'planned':>8} {'measured':>9}  items"]
    for group, items, plan, got in rows:
        shown = "-" if got is None else f"{got:.3f}"
        lines.append(f"  {group:<13} {plan:>8.3f} {shown:>9}  {items}")
    lines.append(f"  {'total':<13} {planned:>8.3f} {measured:>9.3f}  limit {limit:.2f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: energy_budget.py READ_COMMAND_LOG WRITE_COMMAND_LOG", file=sys.stderr)
        return 2
    try:
        print(report("read", READ_BUDGET, read_figures(argv[1])))
        print(report("write", WRITE_BUDGET, read_figures(argv[2])))
    except BudgetError as error:
        print(f"energy budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
