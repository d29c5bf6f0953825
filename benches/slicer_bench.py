#!/usr/bin/env python3
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from lane import BenchError, Corner, cpu_seconds, run_spice, save  # noqa: E402
from measure import offset  # noqa: E402

SEEDS = range(1, 41)
SIGMA_ONE_FIN = 0.025           # threshold sigma of a one-fin device, V
CELL = "sa_slicer"

CLOCK = 125e-12
COMMON_MODE = 0.525
SPAN = 0.040                    # the sweep runs from -SPAN to +SPAN and back
STEP = 0.002
LEAD = 2                        # clocks at the first level before the sweep
CHANGE = 80e-12                 # input steps this long after a clock rise, in the reset phase
EDGE = 15e-12
SOURCE_OHMS = 20                # pad side, 40 ohm termination against a 40 ohm driver


# ---------------------------------------------------------------- MISMATCH
def device_rows(lines, cell):
    """Indices of the transistor lines of one subcircuit in a netlist's lines."""
    start = next((i for i, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if stop is None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    return [i for i in range(start + 1, stop) if lines[i].split() and lines[i].split()[0][0] in "Nn"]


def fin_count(line, cell):
    """nfin times m of one transistor line."""
    fins = re.search(r"\bnfin=([0-9.eE+-]+)", line)
    multiplier = re.search(r"\bm=([0-9.eE+-]+)", line)
    if fins is None:
        raise BenchError(f"device {line.split()[0]} of {cell} has no nfin")
    return float(fins.group(1)) * (float(multiplier.group(1)) if multiplier else 1.0)


def draw_mismatch(netlist, seed, cell=CELL):
    """The netlist with a delvtrand on every device line of the cell, and the values drawn.

    A positive delvtrand lowers the threshold of an NMOS in this model.
    """
    lines = netlist.splitlines()
    generator = np.random.default_rng(seed)
    drawn = {}
    for i in device_rows(lines, cell):
        fields = lines[i].split()
        if "delvtrand" in lines[i].lower():
            raise BenchError(f"device {fields[0]} of {cell} already carries a delvtrand")
        value = generator.normal(0.0, SIGMA_ONE_FIN / math.sqrt(fin_count(lines[i], cell)))
        lines[i] += f" delvtrand={value:.6e}"
        drawn[fields[0]] = value
    if not drawn:
        raise BenchError(f"subcircuit {cell} has no devices")
    return "\n".join(lines) + "\n", drawn


# ---------------------------------------------------------------- SWEEP
def sweep_levels():
    """Differential input per decision: up in whole steps, back down between them."""
    count = int(round(SPAN / STEP))
    up = [STEP * k for k in range(-count, count + 1)]
    down = [STEP * (k - 0.5) for k in range(count, -count, -1)]
    return up + down


def staircase(name, node, levels, sign, lead=LEAD):
    """PWL source of one input, each level held from the reset phase before its clock rise."""
    points = [(0.0, COMMON_MODE + sign * levels[0] / 2)]
    for k in range(1, len(levels)):
        when = (lead + k - 1) * CLOCK + CHANGE
        points.append((when, COMMON_MODE + sign * levels[k - 1] / 2))
        points.append((when + EDGE, COMMON_MODE + sign * levels[k] / 2))
    text = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} '{SOURCE_OHMS}*res_scale'"


def deck(corner, seed, netlist, levels):
    stop = (LEAD + len(levels)) * CLOCK
    return "\n".join([
        f"{CELL} offset sweep, mismatch seed {seed}",
        f"* every {CELL} device carries delvtrand from a normal draw of sigma 25 mV / sqrt(nfin), numpy seed {seed}",
        f".include {corner.header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND CLOCK",
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
        f"Vck ck_src 0 PULSE(0 {corner.vdd} 0 12p 12p 50.5p 125p)",
        "Rck ck_src clk '100*res_scale'",
        "",
        "* INPUTS",
        staircase("inp", "inp", levels, +1),
        staircase("inn", "inn", levels, -1),
        "",
        "* SLICER AND LOAD",
        f"Xdut inp inn clk outp outn vdd vss {CELL}",
        "* outp drives one dfe_mux data input (2 lvt fins each side). outn is unloaded, as in the receive path.",
        "Nloadp mux_node outp vdd vdd pmos_lvt l=20n nfin=2",
        "Nloadn mux_node outp vss vss nmos_lvt l=20n nfin=2",
        "Cmux mux_node 0 '0.15f*wire_scale*cap_scale'",
        "Coutp outp 0 '0.15f*wire_scale*cap_scale'",
        "",
        f".tran 1p {stop:.5e}",
        save(corner, f"seed_{seed:02d}", ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]),
        ".end",
        "",
    ])


# ---------------------------------------------------------------- MAIN
def run(corner):
    try:
        source = pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {corner.netlist}: {error.strerror}")
    levels = sweep_levels()
    offsets = []
    table = ["seed offset_mv up_mv down_mv"]
    for seed in SEEDS:
        name = f"seed_{seed:02d}"
        netlist, _ = draw_mismatch(source, seed)
        (corner.folder / f"{name}.spice").write_text(netlist)
        run_spice(corner, name, deck(corner, seed, f"{name}.spice", levels))
        try:
            value, runs = offset.seed_offset(corner.folder / f"{name}.dat", corner.vdd, len(levels), (LEAD - 0.5) * CLOCK)
        except ValueError as error:
            raise BenchError(f"seed {seed}: {error}")
        offsets.append(value)
        table.append(f"{seed} " + " ".join(f"{volts * 1e3:.4f}" for volts in [value, *runs]))

        # The waveforms take about 1 MB a seed, so they are kept only for a seed that fails.
        (corner.folder / f"{name}.dat").unlink()
    (corner.folder / "offsets.txt").write_text("\n".join(table) + "\n")
    mean, sigma = offset.spread(offsets)
    return {"offset_sigma_mv": sigma * 1e3, "offset_mean_mv": mean * 1e3, "seeds": len(offsets)}


def main():
    started = time.time()
    try:
        corner = Corner()
        figures = run(corner)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    print(f"# mismatch: delvtrand on every {CELL} device, normal with sigma 25 mV / sqrt(nfin), numpy seeds "
          f"{SEEDS[0]} to {SEEDS[-1]}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    (corner.folder / "runtime.txt").write_text(f"{time.time() - started:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} s cpu\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
