import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / "rtl" / "dq_handover_pkg.sv"

UI = 62.5e-12
QUARTER = UI / 4
CLOCK = 2 * UI

# Stream index of a slot, as the benches read the deserialiser: rx is sampled at the clk2g rise
# after the one that loaded it, and the quarters are counted from the blended ph0 rise that
# launches the first clk2g rise read. The value comes from the receive path's structure (the
# ph4o entry, two clk4g registers and the clk2g load), and a check against it must not fit it.
STREAM_BASE = 17

_MAP = re.compile(r"^\s*localparam\s+logic\s*\[7:0\]\s*RT_SEL_MAP\s*=\s*8'b([01]{4})_?([01]{4})\s*;", re.M)
_LATENCY = re.compile(r"^\s*localparam\s+logic\s*\[47:0\]\s*STREAM_LATENCY\s*=\s*\{([^}]*)\}\s*;", re.M)
_FIELD = re.compile(r"^\s*6'd(\d+)\s*$")


def read_table(path=TABLE):
    """rt_sel and the stream latency (quarter UI) for k = 0 to 7, from the logic's package."""
    text = pathlib.Path(path).read_text()
    maps = _MAP.findall(text)
    latencies = _LATENCY.findall(text)
    if len(maps) != 1:
        raise ValueError(f"{path}: {len(maps)} RT_SEL_MAP lines, one of 8 bits is needed")
    if len(latencies) != 1:
        raise ValueError(f"{path}: {len(latencies)} STREAM_LATENCY lines, one of 48 bits is needed")
    bits = "".join(maps[0])
    rt_sel = [int(bit) for bit in reversed(bits)]
    fields = latencies[0].split(",")
    if len(fields) != 8:
        raise ValueError(f"{path}: STREAM_LATENCY has {len(fields)} fields, not 8")
    values = []
    for field in fields:
        found = _FIELD.match(field)
        if not found or int(found.group(1)) > 63:
            raise ValueError(f"{path}: STREAM_LATENCY field '{field.strip()}' is not a six-bit 6'dN")
        values.append(int(found.group(1)))
    latency = list(reversed(values))  # the concatenation lists k = 7 first
    return rt_sel, latency


def sample_quarter(sample, k, odd, ph0_origin, clock_delay):
    """Quarter UI of a sample on the blended phase grid from ph0_origin, checked against k.

    sample is the sampling clock's rise, clock_delay the delay from its blended phase to it.
    """
    quarters = (sample - clock_delay - ph0_origin) / QUARTER
    whole = round(quarters)
    if abs(quarters - whole) > 0.3:
        raise ValueError(f"a sample lies {quarters:.2f} quarters from ph0, off the phase grid")
    if whole % 8 != (k + 4 * odd) % 8:
        raise ValueError(f"a sample on phase {(k + 4 * odd) % 8} sits at quarter {whole}, phase {whole % 8}")
    return whole


def stream_index(quarter, k, latency, base=STREAM_BASE):
    """Index in the received stream of the bit sampled at a quarter, by the table for the picked k."""
    return (quarter + latency[k] + 2) // 4 + base


def launch_origin(ph0_rises, first_word):
    """The blended ph0 rise that launches the first clk2g rise read: the last one before it."""
    earlier = [rise for rise in ph0_rises if rise < first_word]
    if not earlier:
        raise ValueError("no blended ph0 rise before the first clk2g rise read")
    gap = first_word - earlier[-1]
    if not CLOCK / 8 < gap < 7 * CLOCK / 8:
        raise ValueError(f"clk2g rises {gap * 1e12:.1f} ps after ph0, too near a ph0 rise to tell which launched it")
    return earlier[-1]


def check_at_latency(expected, received):
    """Errors of (stream index, bit) pairs against the received stream, each at its own index."""
    errors = 0
    for index, bit in expected:
        if not 0 <= index < len(received):
            raise ValueError(f"stream index {index} lies outside the {len(received)} bits received")
        errors += int(received[index] != bit)
    return errors, len(expected)


def slip(expected, received, reach=4):
    """The shift in bits that would clear most errors, for the log only: a check never uses it."""
    best = (None, 0)
    for shift in range(-reach, reach + 1):
        moved = [(index + shift, bit) for index, bit in expected]
        if all(0 <= index < len(received) for index, _ in moved):
            errors, _ = check_at_latency(moved, received)
            if best[0] is None or errors < best[0] or (errors == best[0] and abs(shift) < abs(best[1])):
                best = (errors, shift)
    return best[1]
