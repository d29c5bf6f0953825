#!/usr/bin/env python3
import math
import pathlib
import sys

import numpy as np

F_REFERENCE = 8e9
FIT_FREQUENCIES = np.logspace(np.log10(0.2e9), np.log10(40e9), 200)
SKIN_CORNERS = (0.6e9, 4e9, 25e9)
DIELECTRIC_CORNERS = (3e9, 60e9)
LINES = ("a", "v", "b")

# PACKAGE AND BOARD
# Package traces are inhomogeneous, so inductive coupling exceeds capacitive coupling and
# far-end crosstalk appears. The board stripline is homogeneous (equal coefficients).
SECTIONS = [
    dict(name="package", z0=42.0, delay=50e-12, segments=9, loss_every=3,
         r_dc=1.2, r_skin_8g=9.0, tan_delta=0.015, k_l=0.08, k_c=0.04),
    dict(name="board", z0=40.0, delay=250e-12, segments=51, loss_every=3,
         r_dc=2.4, r_skin_8g=46.0, tan_delta=0.02, k_l=0.04, k_c=0.04),
]


def first_order_weights(corners, target):
    """Least-squares weights w_k of sum w_k x^2/(1+x^2), x = f/corner_k, against target."""
    basis = np.column_stack([(FIT_FREQUENCIES / fc) ** 2 / (1 + (FIT_FREQUENCIES / fc) ** 2)
                             for fc in corners])
    weights, *_ = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"fit gave a non-positive branch: {weights}")
    return weights


def skin_branches(r_skin_8g):
    """(R, L) pairs whose parallel R||L in series give Re Z = r_skin_8g sqrt(f / 8 GHz)."""
    target = r_skin_8g * np.sqrt(FIT_FREQUENCIES / F_REFERENCE)
    resistances = first_order_weights(SKIN_CORNERS, target)
    return [(r, r / (2 * math.pi * fc)) for r, fc in zip(resistances, SKIN_CORNERS)]


def dielectric_branches(capacitance, tan_delta):
    """(R, C) pairs whose series R-C branches give G = 2 pi f C tan_delta."""
    target = 2 * math.pi * FIT_FREQUENCIES * capacitance * tan_delta
    conductances = first_order_weights(DIELECTRIC_CORNERS, target)
    return [(1 / g, g / (2 * math.pi * fc)) for g, fc in zip(conductances, DIELECTRIC_CORNERS)]


def reactive_part_at_reference(pairs, kind):
    """Inductance (skin) or capacitance (dielectric) that the loss branches add at 8 GHz."""
    w = 2 * math.pi * F_REFERENCE
    total = 0.0
    for r, x in pairs:
        if kind == "skin":
            z = 1j * w * x * r / (r + 1j * w * x)
            total += z.imag / w
        else:
            y = 1 / (r + 1 / (1j * w * x))
            total += y.imag / w
    return total


class Netlist:
    def __init__(self):
        self.lines = []
        self.counts = {}
        self.shunt = {}

    def add(self, prefix, *fields):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        name = f"{prefix}{self.counts[prefix]}"
        self.lines.append(" ".join([name] + [str(f) for f in fields]))
        return name

    def add_shunt(self, node, value):
        self.shunt[node] = self.shunt.get(node, 0.0) + value

    def element_count(self):
        return sum(1 for line in self.lines if line[0] in "RLCK")


def value(x):
    return f"{x:.6g}"


def build():
    net = Netlist()
    node_names = {line: f"near_{line}" for line in LINES}
    node_count = 0

    for index, section in enumerate(SECTIONS):
        last_section = index == len(SECTIONS) - 1
        segments = section["segments"]
        loss_every = section["loss_every"]
        if segments % loss_every:
            raise ValueError(f"{section['name']}: segments must be a multiple of loss_every")
        cells = segments // loss_every

        # PER-SEGMENT VALUES
        inductance = section["z0"] * section["delay"] / segments
        capacitance = section["delay"] / section["z0"] / segments
        skin = skin_branches(section["r_skin_8g"] / cells)
        dielectric = dielectric_branches(capacitance * loss_every, section["tan_delta"])
        # The loss cell gives back the L and C that its branches add at 8 GHz, so the
        # impedance does not step every few segments and make a Bragg stop band.
        l_loss = inductance - reactive_part_at_reference(skin, "skin")
        c_loss = reactive_part_at_reference(dielectric, "dielectric")
        c_mutual = section["k_c"] * capacitance
        r_dc = section["r_dc"] / cells
        if l_loss <= 0 or capacitance / 2 - c_loss <= 2 * c_mutual:
            raise ValueError(f"{section['name']}: loss branches too large for the segment")

        net.lines.append(f"* {section['name'].upper()}")
        for segment in range(segments):
            has_loss = segment % loss_every == loss_every // 2
            ends = {}
            inductors = {}
            node_count += 1
            for line in LINES:
                start = node_names[line]
                last = last_section and segment == segments - 1
                end = f"far_{line}" if last else f"{line}{node_count}"
                if has_loss:
                    nodes = [f"{line}{node_count}l"]
                    nodes += [f"{line}{node_count}s{k}" for k in range(len(skin))] + [end]
                    inductors[line] = net.add("L", start, nodes[0], value(l_loss))
                    net.add("R", nodes[0], nodes[1], value(r_dc))
                    for (r, l), left, right in zip(skin, nodes[1:], nodes[2:]):
                        net.add("R", left, right, value(r))
                        net.add("L", left, right, value(l))
                    for k, (r, c) in enumerate(dielectric):
                        middle = f"{line}{node_count}d{k}"
                        net.add("R", end, middle, value(r))
                        net.add("C", middle, 0, value(c))
                else:
                    inductors[line] = net.add("L", start, end, value(inductance))
                ends[line] = end

            # COUPLING
            # The outer lines couple at a quarter of the neighbour coefficient. Leaving
            # that pair out also makes ngspice warn of an incomplete K set at every segment.
            net.add("K", inductors["a"], inductors["v"], value(section["k_l"]))
            net.add("K", inductors["v"], inductors["b"], value(section["k_l"]))
            net.add("K", inductors["a"], inductors["b"], value(section["k_l"] / 4))

            # SHUNT CAPACITANCE
            # Half of each segment's capacitance goes to each end, so the ladder is
            # symmetric and sections join without an extra half cell.
            for line in LINES:
                neighbours = 2 if line == "v" else 1
                to_ground = capacitance - neighbours * c_mutual
                net.add_shunt(node_names[line], to_ground / 2)
                net.add_shunt(ends[line], to_ground / 2 - (c_loss if has_loss else 0))
            for left, right in (("a", "v"), ("v", "b")):
                net.add_shunt((node_names[left], node_names[right]), c_mutual / 2)
                net.add_shunt((ends[left], ends[right]), c_mutual / 2)
            node_names = ends

    net.lines.append("* SHUNT CAPACITANCE")
    for node, c in net.shunt.items():
        if isinstance(node, tuple):
            first, second = node
        else:
            first, second = node, 0
        net.add("C", first, second, value(c))
    return net


def main():
    out = pathlib.Path(__file__).with_name("channel.sp")
    net = build()
    header = [
        "* Bench channel: coupled three-line RLGC ladder of package and board stripline",
        "* Generated by benches/channel/make_channel.py. Do not edit by hand, change the script and run it.",
        f"* {net.element_count()} elements. The values are the bench's own and do not scale with corner.",
        "",
        ".subckt channel near_a near_v near_b far_a far_v far_b",
    ]
    out.write_text("\n".join(header + net.lines + [".ends channel", ""]))
    print(f"wrote {out} with {net.element_count()} elements")


if __name__ == "__main__":
    sys.exit(main())
