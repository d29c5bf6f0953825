#!/usr/bin/env python3
"""Writes cells/cal_launch.sch: the clock buffers and two CML latches, each wired, the nets between them by label."""
import pathlib

from sheet import inverter_wiring, items, label, name, wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAP = "'0.15f*wire_scale*cap_scale'"

# SIZES
CLOCK_INVERTER = 2                  # fins of each device in the two clock buffers
PAIR, HOLD, CLOCK_PAIR, TAIL = 3, 3, 4, 8
LOAD = 5000                         # ohm
START_LOAD = 5100                   # ohm, the master's one uneven load
OUTPUT = 3000                       # ohm, into the amplifier copy's input pair


def note(x, y, text):
    items.append(f"T {{{text}}} {x} {y} 0 0 0.16 0.16 {{}}")


def mos(kind, model, x, y, fins, text):
    items.append(f"C {{devices/{kind}mos4.sym}} {x} {y} 0 0 {{name={name('M')} model={model} w=0 l=20n extra=\"nfin={fins}\" m=1}}")
    note(x + 30, y + 30 if kind == "n" else y - 42, text)


def resistor(x, y, ohms, text):
    items.append(f"C {{devices/res.sym}} {x} {y} 0 0 {{name={name('R')} value=\"'{ohms}*res_scale'\" m=1}}")
    note(x + 20, y - 10, text)


def load_cap(x, y, net):
    """The local wire load of a net, hanging from a point on its wire."""
    wire(x, y, x, y + 20, net)
    items.append(f"C {{devices/parax_cap.sym}} {x} {y + 30} 0 0 {{name={name('C')} gnd=vss value=\"{CAP}\" m=1}}")


def inverter(x, y, gate, drain, text):
    """PMOS over NMOS at column x, gate and drain joints at y + 60."""
    mos("p", "pmos_slvt", x, y, CLOCK_INVERTER, text)
    mos("n", "nmos_slvt", x, y + 120, CLOCK_INVERTER, f"{CLOCK_INVERTER} fins")
    inverter_wiring(x, y, gate, drain)


def latch(x, y, out_a, out_b, in_a, in_b, track_clock, hold_clock, load_b, title):
    """A CML latch: track pair, cross-coupled hold pair, clock pair, tail on cal, two resistor loads.

    Columns from the left: track device of a, track device of b, hold device of a, hold device of b.
    out_a is pulled low by in_a while tracking, and by out_b while holding.
    """
    note(x - 40, y - 330, title)
    columns = [x, x + 200, x + 400, x + 600]
    track_a, track_b, hold_a, hold_b = columns

    # loads
    resistor(track_a + 20, y - 200, LOAD, f"{LOAD // 1000} kohm: 0.35 to 0.5 V of swing, and a loop gain over one with the hold pair")
    if load_b == LOAD:
        resistor(track_b + 20, y - 200, load_b, f"{LOAD // 1000} kohm")
    else:
        resistor(track_b + 20, y - 200, load_b,
                 f"{load_b / 1000:g} kohm: 2 percent uneven, so the divider leaves its balanced rest state")
    wire(track_a + 20, y - 230, track_a + 20, y - 260, "vdd")
    wire(track_b + 20, y - 230, track_b + 20, y - 260, "vdd")
    wire(track_a + 20, y - 260, track_b + 20, y - 260, "vdd")
    label(track_b + 20, y - 260, "vdd", right=True)

    # track and hold pairs
    mos("n", "nmos_slvt", track_a, y, PAIR, f"{PAIR} fins: track pair")
    mos("n", "nmos_slvt", track_b, y, PAIR, f"{PAIR} fins")
    mos("n", "nmos_slvt", hold_a, y, HOLD, f"{HOLD} fins: hold pair")
    mos("n", "nmos_slvt", hold_b, y, HOLD, f"{HOLD} fins")

    # out_a: its load, its track device and its hold device
    wire(track_a + 20, y - 170, track_a + 20, y - 100, out_a)
    wire(track_a + 20, y - 100, track_a + 20, y - 30, out_a)
    wire(track_a + 20, y - 100, hold_a + 20, y - 100, out_a)
    wire(hold_a + 20, y - 100, hold_a + 20, y - 30, out_a)
    wire(hold_a + 20, y - 100, hold_b - 40, y - 100, out_a)
    wire(hold_b - 40, y - 100, hold_b - 40, y, out_a)
    wire(hold_b - 40, y, hold_b - 20, y, out_a)
    wire(hold_a + 20, y - 100, hold_a + 20, y - 100, out_a)
    load_cap(track_a + 80, y - 100, out_a)

    # out_b
    wire(track_b + 20, y - 170, track_b + 20, y - 140, out_b)
    wire(track_b + 20, y - 140, track_b + 20, y - 30, out_b)
    wire(track_b + 20, y - 140, hold_b + 20, y - 140, out_b)
    wire(hold_b + 20, y - 140, hold_b + 20, y - 30, out_b)
    wire(hold_a - 40, y - 140, hold_a - 40, y, out_b)
    wire(hold_a - 40, y, hold_a - 20, y, out_b)
    load_cap(hold_b + 80, y - 140, out_b)
    wire(hold_b + 20, y - 140, hold_b + 120, y - 140, out_b)
    label(hold_b + 120, y - 140, out_b, right=True)
    wire(track_a + 20, y - 100, track_a - 60, y - 100, out_a)
    label(track_a - 60, y - 100, out_a)

    # inputs
    wire(track_a - 20, y, track_a - 60, y, in_a)
    label(track_a - 60, y, in_a)
    wire(track_b - 20, y, track_b - 60, y, in_b)
    wire(track_b - 60, y, track_b - 60, y + 40, in_b)
    label(track_b - 60, y + 40, in_b)

    # bodies
    for column in columns:
        wire(column + 20, y, column + 40, y, "vss")
        label(column + 40, y, "vss", right=True)

    # pair sources to the clock pair, the clock pair to the tail
    wire(track_a + 20, y + 30, track_a + 20, y + 60, f"{out_a}_track")
    wire(track_b + 20, y + 30, track_b + 20, y + 60, f"{out_a}_track")
    wire(track_a + 20, y + 60, track_b + 20, y + 60, f"{out_a}_track")
    wire(hold_a + 20, y + 30, hold_a + 20, y + 60, f"{out_a}_hold")
    wire(hold_b + 20, y + 30, hold_b + 20, y + 60, f"{out_a}_hold")
    wire(hold_a + 20, y + 60, hold_b + 20, y + 60, f"{out_a}_hold")
    load_cap(track_b - 30, y + 60, f"{out_a}_track")
    load_cap(hold_b - 30, y + 60, f"{out_a}_hold")
    clock_a, clock_b = x + 100, x + 500
    mos("n", "nmos_slvt", clock_a, y + 150, CLOCK_PAIR, f"{CLOCK_PAIR} fins: clock pair, tracks on {track_clock}")
    mos("n", "nmos_slvt", clock_b, y + 150, CLOCK_PAIR, f"{CLOCK_PAIR} fins: holds on {hold_clock}")
    wire(clock_a + 20, y + 60, clock_a + 20, y + 120, f"{out_a}_track")
    wire(clock_b + 20, y + 60, clock_b + 20, y + 120, f"{out_a}_hold")
    wire(clock_a - 20, y + 150, clock_a - 60, y + 150, track_clock)
    label(clock_a - 60, y + 150, track_clock)
    wire(clock_b - 20, y + 150, clock_b - 60, y + 150, hold_clock)
    label(clock_b - 60, y + 150, hold_clock)
    for column in (clock_a, clock_b):
        wire(column + 20, y + 150, column + 40, y + 150, "vss")
        label(column + 40, y + 150, "vss", right=True)
        wire(column + 20, y + 180, column + 20, y + 210, f"{out_a}_tail")
    wire(clock_a + 20, y + 210, clock_b + 20, y + 210, f"{out_a}_tail")
    load_cap(clock_a + 120, y + 210, f"{out_a}_tail")
    tail = x + 300
    mos("n", "nmos_slvt", tail, y + 270, TAIL, f"{TAIL} fins: tail, on only while cal is high")
    wire(tail + 20, y + 210, tail + 20, y + 240, f"{out_a}_tail")
    wire(tail - 20, y + 270, tail - 60, y + 270, "cal")
    label(tail - 60, y + 270, "cal")
    wire(tail + 20, y + 270, tail + 40, y + 270, "vss")
    wire(tail + 40, y + 270, tail + 40, y + 300, "vss")
    wire(tail + 20, y + 300, tail + 40, y + 300, "vss")
    wire(tail + 20, y + 300, tail + 20, y + 330, "vss")
    label(tail + 20, y + 330, "vss", right=True)


def main():
    # CLOCK BUFFERS
    # ph_cal sees the 2 + 2 fins that the detector's calibration input gave clk_even before
    note(-700, -330, "CLOCK BUFFERS")
    wire(-820, -40, -720, -40, "ph_cal")
    label(-820, -40, "ph_cal")
    inverter(-700, -100, "ph_cal", "ckb", f"{CLOCK_INVERTER} fins: the load on clk_even")
    wire(-680, -40, -520, -40, "ckb")
    inverter(-500, -100, "ckb", "ck", f"{CLOCK_INVERTER} fins")
    load_cap(-600, -40, "ckb")
    wire(-600, -40, -600, -40, "ckb")
    label(-560, -40, "ckb", right=True)
    wire(-480, -40, -380, -40, "ck")
    load_cap(-430, -40, "ck")
    label(-380, -40, "ck", right=True)

    # MASTER AND SLAVE
    latch(0, 0, "mp", "mn", "slave_p", "slave_n", "ckb", "ck", START_LOAD,
          "MASTER: tracks the inverted output while ph_cal is low")
    latch(1100, 0, "slave_n", "slave_p", "mp", "mn", "ck", "ckb", LOAD,
          "SLAVE: passes the master while ph_cal is high, so the output turns once a clock period")

    # OUTPUT RESISTORS
    # With the input pair of the amplifier's copy they add a delay that scales with the passives,
    # sized so that the detector's fall leads the next capture sample by half a phase.
    note(1960, -330, "OUTPUT")
    for column, inner, port in ((2000, "slave_p", "outp"), (2200, "slave_n", "outn")):
        resistor(column, -100, OUTPUT, f"{OUTPUT // 1000} kohm: sets the launch delay with the copy's 8-fin gates")
        wire(column, -130, column, -180, inner)
        label(column, -180, inner, right=True)
        wire(column, -70, column, -20, port)
        label(column, -20, port, right=True)

    pins = [("ipin", "ph_cal"), ("ipin", "cal"), ("opin", "outp"), ("opin", "outn"), ("iopin", "vdd"), ("iopin", "vss")]
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    header += ["T {drawn by tools/draw_cal_launch.py} -820 -560 0 0 0.2 0.2 {}"]
    header += [f"C {{devices/{kind}.sym}} -820 {-500 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}" for i, (kind, net) in enumerate(pins)]
    (ROOT / "cells" / "cal_launch.sch").write_text("\n".join(header + items) + "\n")


if __name__ == "__main__":
    main()
