import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import handover  # noqa: E402
import stimulus  # noqa: E402

PS = 1e-12

PRINTER = """module table_print;
    initial begin
        for (int k = 0; k < 8; k++)
            $display("k %0d rt_sel %0d latency %0d", k, dq_handover::RT_SEL_MAP[k], dq_handover::STREAM_LATENCY[6 * k +: 6]);
        $finish;
    end
endmodule
"""


# TABLE READER
def test_reader_matches_the_package_as_icarus_reads_it(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to read the package")
    printer = tmp_path / "table_print.sv"
    printer.write_text(PRINTER)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "table_print"), str(handover.TABLE), str(printer)],
                   check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "table_print")], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in text.splitlines() if line.startswith("k ")]
    assert len(rows) == 8
    rt_sel, latency = handover.read_table()
    assert rt_sel == [int(row[3]) for row in rows]
    assert latency == [int(row[5]) for row in rows]


def test_table_known_answer():
    rt_sel, latency = handover.read_table()
    assert rt_sel == [0, 1, 1, 1, 1, 0, 0, 0]
    assert latency == [18, 25, 24, 23, 22, 21, 20, 19]


def test_lanes_use_the_table():
    import lane
    assert (lane.RT_SEL_MAP, lane.STREAM_LATENCY) == handover.read_table()


def last_field(text):
    line = next(line for line in text.splitlines() if "STREAM_LATENCY =" in line)
    return line[line.rindex(","):line.rindex("}") + 1]


@pytest.mark.parametrize("new, message", [
    (", 6'd18, 6'd18, 6'd18}", "fields"),
    ("}", "fields"),
    (", 6'd64}", "six-bit"),
    (", 18}", "six-bit"),
    (", 6'd1x}", "six-bit"),
])
def test_a_garbled_latency_fails(tmp_path, new, message):
    text = handover.TABLE.read_text()
    garbled = tmp_path / "garbled_pkg.sv"
    garbled.write_text(text.replace(last_field(text), new))
    with pytest.raises(ValueError, match=message):
        handover.read_table(garbled)


@pytest.mark.parametrize("old, new, message", [
    ("8'b0001_1110", "8'b0001_111", "RT_SEL_MAP"),
    ("8'b0001_1110", "8'b0001_1120", "RT_SEL_MAP"),
    ("STREAM_LATENCY = {", "STREAM_LATENCIES = {", "STREAM_LATENCY"),
])
def test_a_garbled_table_fails(tmp_path, old, new, message):
    text = handover.TABLE.read_text()
    assert old in text
    garbled = tmp_path / "garbled_pkg.sv"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        handover.read_table(garbled)


def test_a_second_map_fails(tmp_path):
    text = handover.TABLE.read_text()
    line = next(line for line in text.splitlines() if "RT_SEL_MAP =" in line)
    doubled = tmp_path / "doubled_pkg.sv"
    doubled.write_text(text.replace(line, line + "\n" + line.replace("0001_1110", "1111_0000")))
    with pytest.raises(ValueError, match="2 RT_SEL_MAP"):
        handover.read_table(doubled)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        handover.read_table(tmp_path / "none_pkg.sv")


# STREAM INDEX
def test_sample_quarter_known_answer():
    origin, delay = 1.0e-9, 23 * PS
    sample = origin + delay + 19 * handover.QUARTER + 0.6 * PS
    assert handover.sample_quarter(sample, 3, 0, origin, delay) == 19
    assert handover.sample_quarter(sample, 7, 1, origin, delay) == 19


def test_sample_quarter_off_the_grid_or_on_another_phase_fails():
    origin, delay = 1.0e-9, 23 * PS
    with pytest.raises(ValueError, match="off the phase grid"):
        handover.sample_quarter(origin + delay + 19.5 * handover.QUARTER, 3, 0, origin, delay)
    with pytest.raises(ValueError, match="phase 3"):
        handover.sample_quarter(origin + delay + 19 * handover.QUARTER, 3, 1, origin, delay)


def test_stream_index_known_answer():
    latency = [10, 9, 16, 15, 14, 13, 12, 11]
    assert handover.stream_index(8, 0, latency) == 5 + handover.STREAM_BASE
    assert handover.stream_index(12, 0, latency) == 6 + handover.STREAM_BASE
    # the step of the table: k = 2 lands two slots after k = 1, a quarter UI later
    assert handover.stream_index(10, 2, latency) - handover.stream_index(9, 1, latency) == 2


def test_launch_origin_takes_the_last_ph0_rise_before_the_word():
    rises = [0.1e-9 + n * handover.CLOCK for n in range(10)]
    assert handover.launch_origin(rises, rises[4] + 66 * PS) == pytest.approx(rises[4])
    with pytest.raises(ValueError, match="too near"):
        handover.launch_origin(rises, rises[4] + 5 * PS)
    with pytest.raises(ValueError, match="no blended ph0"):
        handover.launch_origin(rises, rises[0] - 10 * PS)


# CHECK AT LATENCY
def test_a_two_ui_slip_counts_as_errors():
    bits = stimulus.prbs7(0x11, 40)
    received = [1] * 20 + bits + [1] * 20
    expected = [(20 + n, bit) for n, bit in enumerate(bits)]
    assert handover.check_at_latency(expected, received) == (0, 40)
    slipped = [1, 1] + received[:-2]
    errors, checked = handover.check_at_latency(expected, slipped)
    assert checked == 40 and errors >= 10
    assert handover.slip(expected, slipped) == 2
    assert handover.slip(expected, received) == 0


def test_an_index_past_the_stream_fails():
    with pytest.raises(ValueError, match="outside"):
        handover.check_at_latency([(3, 1), (8, 0)], [1] * 8)
    with pytest.raises(ValueError, match="outside"):
        handover.check_at_latency([(-1, 1)], [1] * 8)


# THE READ'S CHECK ON A SYNTHETIC RUN
def clock_wave(time, rises, width=handover.UI / 2, edge=4 * PS):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 0.7 * wave


def read_run(k, slip_bits=0, mux=25 * PS, ph0=20 * PS, launch=66 * PS, offset=0.2):
    """Clocks and rx words of a read whose data bits land at the table's stream index, less slip_bits."""
    import lane
    step = 0.5 * PS
    time = np.arange(0.0, 8e-9, step)
    cycles = np.arange(0, int(8e-9 / handover.CLOCK) + 1)
    phase = {j: ph0 + j * handover.QUARTER + cycles * handover.CLOCK for j in {0, k, (k + 4) % 8}}
    burst = {"time": time}
    for j, rises in phase.items():
        burst[f"v(xclock.ph{j})"] = clock_wave(time, rises)
    evens = phase[k] + mux
    odds = phase[(k + 4) % 8] + mux
    burst["v(clk_even)"] = clock_wave(time, evens)
    burst["v(clk_odd)"] = clock_wave(time, odds)
    words = ph0 + launch + handover.CLOCK * 4 * np.arange(0, 17)
    burst["v(clk2g)"] = clock_wave(time, words, width=2 * handover.CLOCK)

    # bits sampled from 2 ns on, each by the clock rise 0.2 UI after its eye centre
    bits = [int(bit) for bit in np.random.default_rng(7).integers(0, 2, 40)]
    samples = np.sort(np.concatenate([evens, odds]))
    samples = samples[samples > 2e-9][:len(bits)]
    centres = samples - offset * handover.UI
    first_word = words[words > lane.RESET_RELEASE + 2 * lane.WORD][0]
    origin = ph0 + handover.CLOCK * np.floor((first_word - launch - ph0) / handover.CLOCK + 0.5)
    received = [1] * (8 * len(words))
    for bit, sample in zip(bits, samples):
        quarter = int(round((sample - mux - origin) / handover.QUARTER))
        received[handover.stream_index(quarter, k, lane.STREAM_LATENCY) + slip_bits] = bit

    # rx of the word read at each clk2g rise, changing 20 ps after the rise before
    read = words[words > lane.RESET_RELEASE + 2 * lane.WORD]
    for i in range(8):
        wave = np.ones_like(time)
        for j, rise in enumerate(read):
            wave[time > rise - handover.CLOCK * 4 + 20 * PS] = received[8 * j + i]
        burst[f"v(rx{i})"] = 0.7 * wave
    return burst, bits, centres


@pytest.mark.parametrize("k", [0, 1, 2, 5, 7])
def test_read_check_finds_every_bit_at_its_latency(k):
    import lane
    burst, bits, centres = read_run(k)
    assert lane.data_errors(burst, 0.7, k, bits, centres) == (0, len(bits), 0)


def test_read_check_counts_a_two_ui_slip():
    import lane
    burst, bits, centres = read_run(2, slip_bits=2)
    errors, checked, slip = lane.data_errors(burst, 0.7, 2, bits, centres)
    assert checked == len(bits) and errors >= 8 and slip == 2
