import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402


def pwl_points(text):
    match = re.fullmatch(r"PWL\((.*)\)", text)
    assert match, text
    numbers = [float(x) for x in match.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def flat(points):
    return [x for point in points for x in point]


# PRBS7
def test_prbs7_first_bits_from_all_ones():
    # Worked by hand from state 1111111 with new bit = s6 xor s5
    assert stimulus.prbs7(0x7F, 16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x5A])
def test_prbs7_period_and_balance(seed):
    bits = stimulus.prbs7(seed, 3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for shorter in (1, 7, 63, 126):
        if 127 % shorter == 0:
            assert bits[:127] != (bits[:shorter] * (127 // shorter))


def test_prbs7_seeds_give_shifted_sequences():
    reference = stimulus.prbs7(0x7F, 254)
    other = stimulus.prbs7(0x35, 127)
    assert any(reference[k:k + 127] == other for k in range(127))
    assert other != reference[:127]


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(seed, 8)


# PWL
def test_pwl_levels_and_edges():
    text = stimulus.pwl([1, 0, 0, 1], 100e-12, 62.5e-12, 10e-12, 0.0, 0.7)
    expected = [(0.0, 0.7), (157.5e-12, 0.7), (167.5e-12, 0.0),
                (282.5e-12, 0.0), (292.5e-12, 0.7)]
    assert flat(pwl_points(text)) == pytest.approx(flat(expected), abs=1e-18)


def test_pwl_idles_before_and_after_burst():
    text = stimulus.pwl([0, 1], 50e-12, 62.5e-12, 15e-12, 0.35, 0.7, v_idle=0.7)
    expected = [(0.0, 0.7), (42.5e-12, 0.7), (57.5e-12, 0.35),
                (105e-12, 0.35), (120e-12, 0.7)]
    assert flat(pwl_points(text)) == pytest.approx(flat(expected), abs=1e-18)


def test_pwl_times_increase():
    bits = stimulus.prbs7(0x11, 127)
    times = [t for t, _ in pwl_points(stimulus.pwl(bits, 20e-12, 62.5e-12, 15e-12, 0, 0.7, 0.7))]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("edge,start", [(0.0, 1e-10), (62.5e-12, 1e-10), (15e-12, 5e-12)])
def test_pwl_rejects_bad_timing(edge, start):
    with pytest.raises(ValueError):
        stimulus.pwl([1, 0], start, 62.5e-12, edge, 0, 0.7)


# BENCH SOURCES
def behavioural_points(text, name):
    """Points of the pwl(time, ...) of behavioural source B<name>."""
    match = re.search(rf"^B{name} \S+ 0 V=pwl\(time, ([^)]*)\)$", text, re.M)
    assert match, text
    numbers = [float(x) for x in match.group(1).split(",")]
    return list(zip(numbers[0::2], numbers[1::2]))


def clock_wave(text, name):
    match = re.search(rf"^B{name} \S+ 0 V=(\S+?)\+u\(time-(\S+?)\)\*\(pwl\(\(time-(\S+?)\)-(\S+?)\*floor\(\(time-(\S+?)\)/(\S+?)\), ([^)]*)\)-(\S+?)\)$",
                      text, re.M)
    assert match, text
    rest, start, shift, period, shift2, period2 = (float(match.group(i)) for i in range(1, 7))
    assert start == shift == shift2 and period == period2
    assert rest == float(match.group(8))
    numbers = [float(x) for x in match.group(7).split(",")]
    return start, period, list(zip(numbers[0::2], numbers[1::2]))


def test_clock_source_edges():
    text = stimulus.clock_source("ck90", "ck90", 31.25e-12)
    start, period, corners = clock_wave(text, "ck90")
    assert period == pytest.approx(125e-12)
    assert start + 6e-12 == pytest.approx(31.25e-12)
    assert flat(corners) == pytest.approx(flat([(0.0, 0.005), (12e-12, 0.695), (62.5e-12, 0.695), (74.5e-12, 0.005), (125e-12, 0.005)]))
    assert re.search(r"^Rck90 ck90_source ck90 100$", text, re.M)


def test_clock_source_wraps_zero_delay():
    start, _, _ = clock_wave(stimulus.clock_source("ck0", "ck0", 0.0), "ck0")
    assert start + 6e-12 == pytest.approx(125e-12)


def test_timed_source_keeps_points():
    text = stimulus.timed_source("din", "din_source", stimulus.pwl([1, 0], 100e-12, 62.5e-12, 10e-12, 0.0, 0.7))
    points = [(0.0, 0.7), (157.5e-12, 0.7), (167.5e-12, 0.0), (1.0000000001675, 0.0)]
    assert flat(behavioural_points(text, "din")) == pytest.approx(flat(points), rel=1e-9, abs=1e-18)


def test_timed_source_holds_the_last_level():
    text = stimulus.timed_source("din", "din_source", "PWL(0 0 1e-10 0.7)")
    times, levels = zip(*behavioural_points(text, "din"))
    assert levels[-1] == levels[-2] == 0.7
    assert times[-1] - times[-2] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["PULSE(0 1 0 1p 1p 1n 2n)", "PWL()", "PWL(0 0 1e-10)"])
def test_timed_source_rejects_other_text(text):
    with pytest.raises(ValueError):
        stimulus.timed_source("din", "din_source", text)


def test_dram_and_aggressor_parts():
    read = stimulus.dram_read_end("dram", "far_v", [0, 1], 100e-12)
    assert re.search(r"^Rdram dram_source far_v 40$", read, re.M)
    assert re.search(r"^Cdram far_v 0 2.5e-13$", read, re.M)
    points = behavioural_points(read, "dram")
    assert points[0] == (0.0, 0.7)
    assert min(v for _, v in points) == 0.0

    write = stimulus.dram_write_end("dramq", "far_v", 0.665)
    assert write.splitlines() == ["Vdramq dramq_vddq 0 0.665", "Rdramq far_v dramq_vddq 40",
                                  "Cdramq far_v 0 2.5e-13"]

    neighbour = stimulus.aggressor("agg_a", "far_a", "near_a", stimulus.prbs7(0x21, 16), 100e-12)
    assert re.search(r"^Ragg_a_drive agg_a_source far_a 40$", neighbour, re.M)
    assert re.search(r"^Ragg_a_end near_a agg_a_vddq 40$", neighbour, re.M)
    assert re.search(r"^Cagg_a_drive far_a 0 2.5e-13$", neighbour, re.M)
    assert re.search(r"^Cagg_a_end near_a 0 2e-13$", neighbour, re.M)


def test_line_source_levels():
    text = stimulus.line_source("din", "din", [1, 0], 100e-12, v_low=0.35, v_high=0.7)
    assert re.search(r"^Rdin din_source din 20$", text, re.M)
    levels = {v for _, v in behavioural_points(text, "din")}
    assert levels == {0.35, 0.7}
