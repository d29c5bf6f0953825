"""Drawing primitives shared by the cell generators, which append xschem lines to items."""
import collections

items = []
counts = collections.Counter()


def name(kind):
    counts[kind] += 1
    return f"{kind}{counts[kind]}"


def wire(x1, y1, x2, y2, net):
    items.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def label(x, y, net, right=False):
    items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name={name('l')} sig_type=std_logic lab={net}}}")


def inverter_wiring(x, y, gate, drain):
    """Wires of a PMOS at (x, y) over an NMOS at (x, y + 120): gate and drain joints at y + 60, rails above and below."""

    # gates and drains
    wire(x - 20, y, x - 20, y + 60, gate)
    wire(x - 20, y + 60, x - 20, y + 120, gate)
    wire(x + 20, y + 30, x + 20, y + 60, drain)
    wire(x + 20, y + 60, x + 20, y + 90, drain)

    # PMOS source and body to vdd, NMOS source and body to vss
    wire(x + 20, y, x + 40, y, "vdd")
    wire(x + 40, y, x + 40, y - 30, "vdd")
    wire(x + 20, y - 30, x + 40, y - 30, "vdd")
    wire(x + 20, y - 30, x + 20, y - 60, "vdd")
    label(x + 20, y - 60, "vdd", right=True)
    wire(x + 20, y + 120, x + 40, y + 120, "vss")
    wire(x + 40, y + 120, x + 40, y + 150, "vss")
    wire(x + 20, y + 150, x + 40, y + 150, "vss")
    wire(x + 20, y + 150, x + 20, y + 180, "vss")
    label(x + 20, y + 180, "vss", right=True)
