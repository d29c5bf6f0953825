import re

VDDQ = 0.70
UI = 62.5e-12
CLOCK_PERIOD = 125e-12
CLOCK_EDGE = 12e-12
DATA_EDGE = 15e-12
DRIVER_OHMS = 40.0
CLOCK_OHMS = 100.0
DRAM_PAD = 250e-15
CONTROLLER_PAD = 200e-15


# PRBS7
def prbs7(seed, count):
    """Bits of the x^7 + x^6 + 1 sequence, new bit first, from a nonzero 7-bit state."""
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# PWL TEXT
def _number(x):
    return f"{x:.12g}"


def pwl(bits, t_start, ui, edge, v_low, v_high, v_idle=None):
    """PWL(...) of a bit stream, bit k from t_start + k*ui, edges centred on the bit boundaries.

    With v_idle the source rests there before t_start and returns to it after the last bit.
    """
    if not 0 < edge < ui:
        raise ValueError("edge must be positive and shorter than one UI")
    if t_start < edge / 2:
        raise ValueError("t_start must leave room for half an edge")
    levels = [v_high if bit else v_low for bit in bits]
    if not levels:
        raise ValueError("no bits")
    before = levels[0] if v_idle is None else v_idle
    if v_idle is not None:
        levels = levels + [v_idle]

    points = [(0.0, before)]
    for index, level in enumerate(levels):
        if level == before:
            continue
        boundary = t_start + index * ui
        points.append((boundary - edge / 2, before))
        points.append((boundary + edge / 2, level))
        before = level
    return "PWL(" + " ".join(f"{_number(t)} {_number(v)}" for t, v in points) + ")"


# CLOCK
CLOCK_INSET = 5e-3


def clock_source(name, node, delay, vdd=VDDQ, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """Square wave behind 100 ohm whose rising edges cross half swing at delay + n*period.

    The wave is the trapezoid of a PULSE source, written as a behavioural source so that ngspice
    sets no breakpoint at its corners. Breakpoints cut the step to a tenth of the gap to the next
    one, which held a lane's mean step near 1.3 ps. The clock stays low until its first whole
    rising edge.

    The levels sit 5 mV inside the rails: at the rails the clock-only deck of the write lane at
    ff stalled at 171 ps, and 5 mV inside them it ran through. Lanes at ff can still stall at a
    2.5 ps step cap. ngspice then names ck0 only because it is the first free node of every lane
    deck, and neither the edge shape nor the source resistance removes the stall (lane CPU note).
    """
    start = (delay - edge / 2) % period
    low, high = CLOCK_INSET, vdd - CLOCK_INSET
    corners = [(0.0, low), (edge, high), (period / 2, high), (period / 2 + edge, low), (period, low)]
    phase = f"(time-{_number(start)})-{_number(period)}*floor((time-{_number(start)})/{_number(period)})"
    wave = ", ".join(f"{_number(t)}, {_number(v)}" for t, v in corners)
    return (f"B{name} {name}_source 0 V={_number(low)}+u(time-{_number(start)})*(pwl({phase}, {wave})-{_number(low)})\n"
            f"R{name} {name}_source {node} {_number(CLOCK_OHMS)}\n")


def timed_source(name, node, pwl_text):
    """Behavioural source of a PWL(...) text, without breakpoints at its points (see clock_source).

    ngspice's pwl() function goes on along its last segment after the last point, so a point one
    second later holds the last level.
    """
    match = re.fullmatch(r"PWL\((.*)\)", pwl_text)
    numbers = match.group(1).split() if match else []
    if len(numbers) < 2 or len(numbers) % 2:
        raise ValueError(f"not a PWL text: {pwl_text[:40]}")
    numbers += [_number(float(numbers[-2]) + 1.0), numbers[-1]]
    return f"B{name} {node} 0 V=pwl(time, {', '.join(numbers)})"


# DRAM END
def dram_read_end(name, pad, bits, t_start, ui=UI, vddq=VDDQ, edge=DATA_EDGE):
    """DRAM driver of a read burst: Thevenin 0 or VDDQ behind 40 ohm into a 250 fF pad, idle high."""
    source = pwl(bits, t_start, ui, edge, 0.0, vddq, v_idle=vddq)
    return (timed_source(name, f"{name}_source", source) + "\n"
            f"R{name} {name}_source {pad} {_number(DRIVER_OHMS)}\n"
            f"C{name} {pad} 0 {_number(DRAM_PAD)}\n")


def dram_write_end(name, pad, vddq=VDDQ):
    """DRAM end of a write: 40 ohm to its own VDDQ source (V<name>, for the current) and a 250 fF pad."""
    return (f"V{name} {name}_vddq 0 {_number(vddq)}\n"
            f"R{name} {pad} {name}_vddq {_number(DRIVER_OHMS)}\n"
            f"C{name} {pad} 0 {_number(DRAM_PAD)}\n")


# LINE AND AGGRESSORS
def line_source(name, node, bits, t_start, ui=UI, v_low=VDDQ / 2, v_high=VDDQ, edge=DATA_EDGE):
    """Line levels behind 20 ohm, the Thevenin equivalent of a 40 ohm driver against 40 ohm ODT."""
    source = pwl(bits, t_start, ui, edge, v_low, v_high)
    return (timed_source(name, f"{name}_source", source) + "\n"
            f"R{name} {name}_source {node} {_number(DRIVER_OHMS / 2)}\n")


def aggressor(name, drive_node, end_node, bits, t_start, ui=UI, vddq=VDDQ, edge=DATA_EDGE,
              drive_pad=DRAM_PAD, end_pad=CONTROLLER_PAD):
    """Neighbour bit: driver behind 40 ohm at one channel end, 40 ohm to VDDQ at the other, idle high.

    The bits should come from prbs7() with a seed of their own. The default pads put
    the driver at the DRAM end, as in a read. A write aggressor takes
    drive_pad=CONTROLLER_PAD and end_pad=DRAM_PAD.
    """
    source = pwl(bits, t_start, ui, edge, 0.0, vddq, v_idle=vddq)
    return (timed_source(name, f"{name}_source", source) + "\n"
            f"R{name}_drive {name}_source {drive_node} {_number(DRIVER_OHMS)}\n"
            f"C{name}_drive {drive_node} 0 {_number(drive_pad)}\n"
            f"V{name}_vddq {name}_vddq 0 {_number(vddq)}\n"
            f"R{name}_end {end_node} {name}_vddq {_number(DRIVER_OHMS)}\n"
            f"C{name}_end {end_node} 0 {_number(end_pad)}\n")
