#!/usr/bin/env python3
"""Writes cells/clk_duty.sch: every block wired, nets between blocks by label."""
import pathlib

from sheet import items, label, name, wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAP = "'0.15f*wire_scale*cap_scale'"


def mos(kind, x, y, fins, note):
    model = "pmos_rvt" if kind == "p" else "nmos_rvt"
    items.append(f"C {{devices/{kind}mos4.sym}} {x} {y} 0 0 {{name={name('M')} model={model} w=0 l=20n extra=\"nfin={fins}\" m=1}}")
    items.append(f"T {{{note}}} {x + 60} {y - 12} 0 0 0.16 0.16 {{}}")


def cap(x, y, net):
    items.append(f"C {{devices/parax_cap.sym}} {x} {y + 10} 0 0 {{name={name('C')} gnd=vss value=\"{CAP}\" m=1}}")


def rails(x, y, top, bottom):
    """Source and body of a PMOS at the top and an NMOS at the bottom to their rails."""
    wire(x + 20, y - 130, x + 20, y - 160, "vdd")
    wire(x + 20, y - 100, x + 50, y - 100, "vdd")
    wire(x + 50, y - 100, x + 50, y - 160, "vdd")
    wire(x + 20, y - 160, x + 50, y - 160, "vdd")
    label(x + 50, y - 160, "vdd", right=True)
    wire(x + 20, y + 130, x + 20, y + 160, "vss")
    wire(x + 20, y + 100, x + 50, y + 100, "vss")
    wire(x + 50, y + 100, x + 50, y + 160, "vss")
    wire(x + 20, y + 160, x + 50, y + 160, "vss")
    label(x + 50, y + 160, "vss", right=True)


def inverter(x, y, net_in, net_out, pfin, nfin, pnote, nnote, in_label=True, out_label=True):
    mos("p", x, y - 100, pfin, pnote)
    mos("n", x, y + 100, nfin, nnote)
    rails(x, y, "vdd", "vss")
    wire(x + 20, y - 70, x + 20, y, net_out)
    wire(x + 20, y + 70, x + 20, y, net_out)
    wire(x - 20, y - 100, x - 40, y - 100, net_in)
    wire(x - 40, y - 100, x - 40, y, net_in)
    wire(x - 40, y, x - 40, y + 100, net_in)
    wire(x - 40, y + 100, x - 20, y + 100, net_in)
    if in_label:
        wire(x - 40, y, x - 80, y, net_in)
        label(x - 80, y, net_in)
    if out_label:
        wire(x + 20, y, x + 100, y, net_out)
        label(x + 100, y, net_out, right=True)
        cap(x + 70, y, net_out)


def pass_gate(x, y, net_in, net_out, pfin, nfin, note):
    """PMOS above, NMOS below, both always on; the input joins their lower and upper ends."""
    mos("p", x, y - 100, pfin, note)
    mos("n", x, y + 100, nfin, "gate at vdd")
    label(x - 20, y - 100, "vss")
    label(x - 20, y + 100, "vdd")
    wire(x + 20, y - 100, x + 50, y - 100, "vdd")
    label(x + 50, y - 100, "vdd", right=True)
    wire(x + 20, y + 100, x + 50, y + 100, "vss")
    label(x + 50, y + 100, "vss", right=True)
    wire(x + 20, y - 130, x + 20, y - 160, net_in)
    wire(x + 20, y - 160, x - 60, y - 160, net_in)
    wire(x - 60, y - 160, x - 60, y, net_in)
    wire(x - 60, y, x - 60, y + 160, net_in)
    wire(x - 60, y + 160, x + 20, y + 160, net_in)
    wire(x + 20, y + 160, x + 20, y + 130, net_in)
    wire(x - 60, y, x - 100, y, net_in)
    label(x - 100, y, net_in)
    wire(x + 20, y - 70, x + 20, y, net_out)
    wire(x + 20, y + 70, x + 20, y, net_out)
    wire(x + 20, y, x + 100, y, net_out)
    label(x + 100, y, net_out, right=True)
    cap(x + 70, y, net_out)


# PORTS
for y, net, sym in ((-300, "a", "ipin"), (-260, "b", "ipin"), (-220, "out", "opin"), (-180, "vdd", "iopin"), (-140, "vss", "iopin")):
    items.append(f"C {{devices/{sym}.sym}} -300 {y} 0 0 {{name={name('l')} lab={net}}}")
    wire(-300, y, -240, y, net)
    label(-240, y, net, right=True)

# SET SIDE
items.append("T {SET: ph k rising edge through a pass gate, window closes three inverters later} -100 -380 0 0 0.25 0.25 {}")
pass_gate(0, 0, "a", "a_t", 7, 6, "7/6 fins: delay matched to the reset side's inverter")
inverter(400, 0, "a", "a_1", 3, 1, "3 fins: fast rearm when a falls", "1 fin: slow, stretches the window", out_label=False)
inverter(600, 0, "a_1", "a_2", 1, 3, "1 fin", "3 fins: rearm", in_label=False, out_label=False)
inverter(800, 0, "a_2", "a_stopb", 3, 1, "3 fins: rearm", "1 fin", in_label=False)
wire(420, 0, 560, 0, "a_1")
wire(620, 0, 760, 0, "a_2")
for x, net in ((490, "a_1"), (690, "a_2")):
    cap(x, 0, net)
    label(x, 0, net, right=True)

# RESET SIDE
items.append("T {RESET: ph k+4 rising edge through an inverter, window closes two inverters after its pass gate} -100 420 0 0 0.25 0.25 {}")
inverter(0, 800, "b", "b_c", 8, 8, "8 fins: drives the 20-fin reset PMOS", "8 fins")
pass_gate(400, 800, "b", "b_t", 2, 2, "2 fins: start of the reset window chain")
inverter(800, 800, "b_t", "b_2", 3, 1, "3 fins: rearm", "1 fin", in_label=False, out_label=False)
inverter(1000, 800, "b_2", "b_stop", 1, 3, "1 fin", "3 fins: rearm", in_label=False)
wire(500, 800, 760, 800, "b_t")
wire(820, 800, 960, 800, "b_2")
cap(890, 800, "b_2")
label(890, 800, "b_2", right=True)

# LATCH
# start devices next to xn, stop devices at the rails, as in clk_pair
items.append("T {LATCH} 1300 -380 0 0 0.25 0.25 {}")
x = 1400
mos("p", x, -150, 20, "20 fins: stops the pull-up, gate b_stop")
mos("p", x, -50, 20, "20 fins: pulls xn up at the ph k+4 edge, gate b_c")
mos("n", x, 150, 14, "14 fins: pulls xn down at the ph k edge, gate a_t")
mos("n", x, 250, 14, "14 fins: stops the pull-down, gate a_stopb")
label(x - 20, -150, "b_stop")
label(x - 20, -50, "b_c")
label(x - 20, 150, "a_t")
label(x - 20, 250, "a_stopb")
wire(x + 20, -180, x + 20, -220, "vdd")
wire(x + 20, -150, x + 60, -150, "vdd")
wire(x + 20, -50, x + 60, -50, "vdd")
wire(x + 60, -50, x + 60, -150, "vdd")
wire(x + 60, -150, x + 60, -220, "vdd")
wire(x + 20, -220, x + 60, -220, "vdd")
label(x + 60, -220, "vdd", right=True)
wire(x + 20, -120, x + 20, -80, "reset")
cap(x - 10, -100, "reset")
label(x - 10, -100, "reset")
wire(x - 10, -100, x + 20, -100, "reset")
wire(x + 20, -20, x + 20, 50, "xn")
wire(x + 20, 50, x + 20, 120, "xn")
wire(x + 20, 50, x + 200, 50, "xn")
label(x + 200, 50, "xn", right=True)
cap(x + 120, 50, "xn")
wire(x + 20, 180, x + 20, 220, "set")
cap(x - 10, 200, "set")
label(x - 10, 200, "set")
wire(x - 10, 200, x + 20, 200, "set")
wire(x + 20, 280, x + 20, 320, "vss")
wire(x + 20, 150, x + 60, 150, "vss")
wire(x + 20, 250, x + 60, 250, "vss")
wire(x + 60, 150, x + 60, 250, "vss")
wire(x + 60, 250, x + 60, 320, "vss")
wire(x + 20, 320, x + 60, 320, "vss")
label(x + 60, 320, "vss", right=True)

# KEEPER
items.append("T {KEEPER} 1300 580 0 0 0.25 0.25 {}")
inverter(1400, 800, "xn", "keep", 1, 1, "1 fin: keeper", "1 fin", out_label=False)
inverter(1600, 800, "keep", "xn", 1, 1, "1 fin: keeper feedback", "1 fin", in_label=False, out_label=False)
wire(1420, 800, 1560, 800, "keep")
cap(1490, 800, "keep")
label(1490, 800, "keep", right=True)
wire(1620, 800, 1700, 800, "xn")
label(1700, 800, "xn", right=True)

# OUTPUT
items.append("T {OUTPUT: drives the slicers and catch flop, 146 fins} 1900 -380 0 0 0.25 0.25 {}")
inverter(2000, 0, "xn", "out", 20, 22, "20 fins", "22 fins: NMOS ahead, equal edges into the slicer load", out_label=False)
wire(2020, 0, 2100, 0, "out")
label(2100, 0, "out", right=True)

header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
          "T {drawn by tools/draw_clk_duty.py} -300 -460 0 0 0.2 0.2 {}"]
(ROOT / "cells" / "clk_duty.sch").write_text("\n".join(header + items) + "\n")
