#!/usr/bin/env python3
"""Writes cells/predriver.sch: two inverter chains, each stage wired, the chains' ends by label."""
import pathlib

from sheet import inverter_wiring, items, label, name, wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAP = "'0.15f*wire_scale*cap_scale'"
PITCH = 300

# (PMOS fins, its note, NMOS fins, its note) a stage; input, stage outputs, output of each chain
PULL_UP = ("in", ["u1", "u2", "pu_n"], [
    (5, "5 fins: fanout of about 3 from ser_final", 5, "5 fins"),
    (30, "30 fins: taper of about 6, NMOS larger for the pad fall", 32, "32 fins"),
    (160, "160 fins: taper of about 5, then 2034 gate fins of six pull-up legs", 150, "150 fins"),
])
PULL_DOWN = ("in", ["d1", "d2", "pd"], [
    (5, "5 fins: fanout of about 3 from ser_final", 5, "5 fins"),
    (26, "26 fins: taper of about 5, NMOS larger for the pad fall", 28, "28 fins"),
    (130, "130 fins: taper of about 5, then 1356 gate fins of six pull-down legs", 124, "124 fins"),
])


def mos(kind, x, y, fins, note):
    model = "pmos_rvt" if kind == "p" else "nmos_rvt"
    items.append(f"C {{devices/{kind}mos4.sym}} {x} {y} 0 0 {{name={name('M')} model={model} w=0 l=20n extra=\"nfin={fins}\" m=1}}")
    items.append(f"T {{{note}}} {x + 60} {y - 12} 0 0 0.16 0.16 {{}}")


def inverter(x, y, stage, gate, drain):
    """PMOS over NMOS at column x; gate and drain joints at y + 60, rails above and below."""
    p_fins, p_note, n_fins, n_note = stage
    mos("p", x, y, p_fins, p_note)
    mos("n", x, y + 120, n_fins, n_note)
    inverter_wiring(x, y, gate, drain)


def chain(y, spec):
    source, outputs, stages = spec
    x0 = 0
    wire(x0 - 120, y + 60, x0 - 20, y + 60, source)
    label(x0 - 120, y + 60, source)
    for index, (stage, net) in enumerate(zip(stages, outputs)):
        x = x0 + index * PITCH
        inverter(x, y, stage, ([source] + outputs)[index], net)
        # the stage output runs to the next gates; the last one ends on its port label
        end = x + PITCH - 20 if index + 1 < len(stages) else x + 160
        middle = x + 100
        wire(x + 20, y + 60, middle, y + 60, net)
        wire(middle, y + 60, end, y + 60, net)
        if index + 1 < len(stages):
            # the local wire load of each internal net
            wire(middle, y + 60, middle, y + 80, net)
            items.append(f"C {{devices/parax_cap.sym}} {middle} {y + 90} 0 0 {{name={name('C')} gnd=vss value=\"{CAP}\" m=1}}")
            label(middle, y + 60, net, right=True)
        else:
            label(end, y + 60, net, right=True)


def main():
    chain(0, PULL_UP)
    chain(400, PULL_DOWN)
    pins = [("ipin", "in"), ("opin", "pu_n"), ("opin", "pd"), ("iopin", "vdd"), ("iopin", "vss")]
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    header += ["T {drawn by tools/draw_predriver.py} -400 -460 0 0 0.2 0.2 {}"]
    header += [f"C {{devices/{kind}.sym}} -400 {-400 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}" for i, (kind, net) in enumerate(pins)]
    (ROOT / "cells" / "predriver.sch").write_text("\n".join(header + items) + "\n")


if __name__ == "__main__":
    main()
