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
from measure import offset, waves  # noqa: E402

SEEDS = range(1, 41)
SIGMA_ONE_FIN = 0.025           # threshold sigma of a one-fin device, V
CELL = "sa_slicer"

CLOCK = 125e-12
COMMON_MODE = 0.525
SPAN = 0.040                    # the sweep runs from -SPAN to +SPAN and back
STEP = 0.002
COARSE_STEP = 0.008             # the first sweep's step, over the whole span
FINE_SPAN = 0.010               # the second sweep runs this far either side of the first's estimate
LEAD = 2                        # clocks at the first level before the sweep
CHANGE = 80e-12                 # input steps this long after a clock rise, in the reset phase
EDGE = 15e-12
SOURCE_OHMS = 20                # pad side, 40 ohm termination against a 40 ohm driver
RECORDED = ("clk", "inp", "inn", "outp", "outn")
GROUP = 8                       # seeds a run


# ---------------------------------------------------------------- MISMATCH
def subcircuit_span(lines, cell):
    """Indices of the .subckt line of one subcircuit and of its .ends line."""
    start = next((i for i, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if stop is None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    return start, stop


def device_rows(lines, cell):
    """Indices of the transistor lines of one subcircuit in a netlist's lines."""
    start, stop = subcircuit_span(lines, cell)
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


def seed_cell(netlist, seed, cell=CELL):
    """The cell's subcircuit alone with the seed's draw, named CELL_sNN, and the values drawn."""
    text, drawn = draw_mismatch(netlist, seed, cell)
    lines = text.splitlines()
    start, stop = subcircuit_span(lines, cell)
    words = lines[start].split()
    header = " ".join([words[0], f"{cell}_s{seed:02d}"] + words[2:])
    return "\n".join([header] + lines[start + 1:stop + 1]) + "\n", drawn


# ---------------------------------------------------------------- SWEEP
def sweep_levels(span=SPAN, step=STEP, centre=0.0):
    """Differential input per decision: up in whole steps over centre +- span, back down between them."""
    count = int(round(span / step))
    up = [centre + step * k for k in range(-count, count + 1)]
    down = [centre + step * (k - 0.5) for k in range(count, -count, -1)]
    return up + down


def fine_centre(estimate, step=STEP):
    """The whole step nearest a coarse estimate, so that the fine sweep keeps the grid of a full one."""
    if not math.isfinite(estimate):
        raise ValueError("the coarse estimate is not finite")
    return step * round(estimate / step)


def staircase(name, node, levels, sign, lead=LEAD):
    """PWL source of one input, each level held from the reset phase before its clock rise."""
    points = [(0.0, COMMON_MODE + sign * levels[0] / 2)]
    for k in range(1, len(levels)):
        when = (lead + k - 1) * CLOCK + CHANGE
        points.append((when, COMMON_MODE + sign * levels[k - 1] / 2))
        points.append((when + EDGE, COMMON_MODE + sign * levels[k] / 2))
    text = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} '{SOURCE_OHMS}*res_scale'"


def deck(corner, name, sweeps, cells):
    """One run for several seeds, each slicer with its own sweep, sources and load (sweeps: seed to levels)."""
    seeds = list(sweeps)
    lengths = {len(levels) for levels in sweeps.values()}
    if len(lengths) != 1:
        raise BenchError("the seeds of one run need sweeps of one length")
    stop = (LEAD + lengths.pop()) * CLOCK
    lines = [
        f"{CELL} offset sweep, mismatch seeds {', '.join(str(seed) for seed in seeds)}",
        f"* every {CELL} device carries delvtrand from a normal draw of sigma 25 mV / sqrt(nfin), numpy seed as named",
        f".include {corner.header}",
        f".include {cells}",
        "",
        "* SUPPLY",
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
    ]
    vectors = []
    for seed in seeds:
        tag = f"s{seed:02d}"
        lines += [
            "",
            f"* SEED {seed}",
            f"Vck_{tag} ck_{tag}_src 0 PULSE(0 {corner.vdd} 0 12p 12p 50.5p 125p)",
            f"Rck_{tag} ck_{tag}_src clk_{tag} '100*res_scale'",
            staircase(f"inp_{tag}", f"inp_{tag}", sweeps[seed], +1),
            staircase(f"inn_{tag}", f"inn_{tag}", sweeps[seed], -1),
            f"Xdut_{tag} inp_{tag} inn_{tag} clk_{tag} outp_{tag} outn_{tag} vdd vss {CELL}_{tag}",
            "* outp drives one dfe_mux data input (2 lvt fins each side). outn is unloaded, as in the receive path.",
            f"Nloadp_{tag} mux_{tag} outp_{tag} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nloadn_{tag} mux_{tag} outp_{tag} vss vss nmos_lvt l=20n nfin=2",
            f"Cmux_{tag} mux_{tag} 0 '0.15f*wire_scale*cap_scale'",
            f"Coutp_{tag} outp_{tag} 0 '0.15f*wire_scale*cap_scale'",
        ]
        vectors += [f"v({net}_{tag})" for net in RECORDED]
    lines += ["", f".tran 1p {stop:.5e}", save(corner, name, vectors), ".end", ""]
    return "\n".join(lines)


def seed_record(data, seed):
    """One seed's vectors from a group's record, under the names that the offset measurement reads."""
    tag = f"s{seed:02d}"
    try:
        return {"time": data["time"], **{f"v({net})": data[f"v({net}_{tag})"] for net in RECORDED}}
    except KeyError as missing:
        raise BenchError(f"the record of seed {seed} has no {missing}") from None


def groups(seeds, size=GROUP):
    seeds = list(seeds)
    return [seeds[i:i + size] for i in range(0, len(seeds), size)]


def sweep_run(corner, name, cells, sweeps):
    """Offset and switching levels of each seed from one run of their sweeps."""
    run_spice(corner, name, deck(corner, name, sweeps, cells))
    try:
        data = waves.read_wrdata(corner.folder / f"{name}.dat")
    except ValueError as error:
        raise BenchError(str(error)) from None
    found = {}
    for seed, levels in sweeps.items():
        try:
            found[seed] = offset.sweep_offset(*offset.record(seed_record(data, seed), corner.vdd, len(levels),
                                                             (LEAD - 0.5) * CLOCK))
        except ValueError as error:
            raise BenchError(f"seed {seed} in {name}: {error}") from None

    # The waveforms take about 1 MB a seed, so they are kept only for a run that fails.
    (corner.folder / f"{name}.dat").unlink()
    return found


def group_offsets(corner, name, source, seeds, span=SPAN, step=STEP, coarse=COARSE_STEP, fine=FINE_SPAN):
    """Offset and switching levels of each seed of a group.

    A coarse sweep over the whole span places each seed's threshold within half a coarse step, and
    a fine sweep about it on the grid of a full sweep gives the offset. The levels far from the
    threshold decide the same way in both, so the fine sweep leaves them out.
    """
    cells = f"{name}.spice"
    (corner.folder / cells).write_text("".join(seed_cell(source, seed)[0] for seed in seeds))
    rough = sweep_run(corner, f"{name}_coarse", cells, {seed: sweep_levels(span, coarse) for seed in seeds})
    return sweep_run(corner, f"{name}_fine", cells,
                     {seed: sweep_levels(fine, step, fine_centre(rough[seed][0], step)) for seed in seeds})


# ---------------------------------------------------------------- MAIN
def run(corner):
    try:
        source = pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {corner.netlist}: {error.strerror}")
    offsets = []
    table = ["seed offset_mv up_mv down_mv"]
    for group in groups(SEEDS):
        found = group_offsets(corner, f"seeds_{group[0]:02d}_{group[-1]:02d}", source, group)
        for seed in group:
            value, runs = found[seed]
            offsets.append(value)
            table.append(f"{seed} " + " ".join(f"{volts * 1e3:.4f}" for volts in [value, *runs]))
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
