import numpy as np
import pytest

from measure import counting
from measure.counting import SweepError, check_sweep, excursions

PS = 1e-12
UI = 62.5 * PS
VDD = 0.7
RAMP = 5 * PS


def high_between(time, intervals):
    """A wave at VDD within each (start, end) interval and 0 outside, with linear ramps."""
    wave = np.zeros_like(time)
    for start, end in intervals:
        rise = np.clip((time - start) / RAMP + 0.5, 0.0, 1.0)
        fall = np.clip((end - time) / RAMP + 0.5, 0.0, 1.0)
        wave = np.maximum(wave, VDD * np.minimum(rise, fall))
    return wave


def burst_waves(extra=0, drop=0, shut_phase=20 * PS):
    """One burst: opened on the idle line, sixteen edges, count_en shut after the tenth.

    The gate counts the edges before the shut, `extra` more and `drop` fewer, and the counters
    read exactly that count.
    """
    time = np.arange(0.0, 1.6e-9, 0.5 * PS)
    edges = list(0.4e-9 + UI * np.arange(16))
    opened, shut = 0.2e-9, edges[9] + shut_phase
    counted = 10 + extra - drop
    delay = 30 * PS
    amp = VDD - high_between(time, [(edges[i], edges[i + 1]) for i in range(0, 16, 2)])
    count_en = high_between(time, [(opened, shut)])
    low_clk = high_between(time, [(edges[i] + delay, edges[i + 1] + delay) for i in range(0, counted, 2)])
    high_clk = high_between(time, [(opened + delay, edges[0] + delay)]
                            + [(edges[i] + delay, edges[i + 1] + delay) for i in range(1, counted, 2)])
    lows = (counted + 1) // 2
    highs = counted // 2 + 1
    data = {"time": time, counting.LINE: amp, counting.ENABLE: count_en, counting.RESET: np.full_like(time, VDD),
            "v(xcount.low_clk)": low_clk, "v(xcount.high_clk)": high_clk}
    settle = shut + 0.1e-9
    bits = {"v(low0)": lows & 1, "v(low1)": (lows >> 1) & 1, "v(low2)": (lows >> 2) & 1, "v(high0)": highs & 1}
    for name in counting.COUNTER_NODES:
        if name in bits:
            value = bits[name]
        elif name.endswith("_b)"):
            value = 1 - bits[name.replace("xcount.", "").replace("_b)", ")")]
        else:
            value = 1
        data[name] = np.where(time > settle, value * VDD, 0.0)
    return data


def test_known_count_passes():
    records, failures = check_sweep(burst_waves(), VDD)
    assert failures == []
    assert len(records) == 1
    assert records[0]["edges_before"] == 10
    assert records[0]["counts"] == (5, 0)
    assert records[0]["extra"] == 0
    assert records[0]["narrowest_pulse_s"] == pytest.approx(UI, abs=2 * PS)


def test_one_edge_more_passes_as_extra():
    records, failures = check_sweep(burst_waves(extra=1), VDD)
    assert failures == []
    assert records[0]["counts"] == (6, 0)
    assert records[0]["extra"] == 1


@pytest.mark.parametrize("extra,drop", [(0, 1), (2, 0)])
def test_count_off_the_window_fails(extra, drop):
    records, failures = check_sweep(burst_waves(extra=extra, drop=drop), VDD)
    assert records[0]["extra"] is None
    assert any("read low" in failure for failure in failures)


def test_runt_after_the_shut_is_caught():
    data = burst_waves()
    time = data["time"]
    runt = np.where((time > 1.1e-9) & (time < 1.1e-9 + 12 * PS), VDD, 0.0)
    data["v(xcount.low_clk)"] = np.maximum(data["v(xcount.low_clk)"], runt)
    records, failures = check_sweep(data, VDD)
    assert any("runt" in failure for failure in failures)
    assert records[0]["narrowest_pulse_s"] < 15 * PS


def test_bump_below_mid_supply_is_caught():
    data = burst_waves()
    time = data["time"]
    bump = 0.35 * VDD * np.clip(1 - np.abs(time - 1.1e-9) / (20 * PS), 0, None)
    data["v(xcount.high_clk)"] = np.maximum(data["v(xcount.high_clk)"], bump)
    records, failures = check_sweep(data, VDD)
    assert any("runt" in failure for failure in failures)
    assert records[0]["lowest_peak_v"] < 0.4 * VDD


def test_narrowest_of_two_runts_in_either_order():
    found = []
    for first, second in ((10 * PS, 20 * PS), (20 * PS, 10 * PS)):
        data = burst_waves()
        time = data["time"]
        wave = data["v(xcount.low_clk)"]
        for start, width in ((1.1e-9, first), (1.2e-9, second)):
            wave = np.maximum(wave, np.where((time > start) & (time < start + width), VDD, 0.0))
        data["v(xcount.low_clk)"] = wave
        records, _ = check_sweep(data, VDD)
        found.append(records[0]["narrowest_pulse_s"])
    assert found[0] == pytest.approx(10 * PS, abs=1 * PS)
    assert found[1] == pytest.approx(10 * PS, abs=1 * PS)


def test_node_between_the_rails_is_caught():
    data = burst_waves()
    data["v(xcount.xlow1.s)"] = np.full_like(data["time"], 0.4 * VDD)
    records, failures = check_sweep(data, VDD)
    assert records[0]["worst_node"] == "v(xcount.xlow1.s)"
    assert any("from a rail" in failure for failure in failures)


def test_missing_wave_fails():
    data = burst_waves()
    del data["v(xcount.xhigh0.q)"]
    with pytest.raises(SweepError, match="xhigh0.q"):
        check_sweep(data, VDD)


def test_garbled_wave_fails():
    data = burst_waves()
    data["v(low1)"][100] = np.nan
    with pytest.raises(SweepError):
        check_sweep(data, VDD)
    data = burst_waves()
    data["v(low1)"] = data["v(low1)"][:-3]
    with pytest.raises(ValueError):
        check_sweep(data, VDD)


def test_enable_that_never_opens_or_shuts_fails():
    data = burst_waves()
    data[counting.ENABLE] = np.zeros_like(data["time"])
    with pytest.raises(SweepError, match="never opens"):
        check_sweep(data, VDD)
    data[counting.ENABLE] = np.where(data["time"] > 0.2e-9, VDD, 0.0)
    with pytest.raises(SweepError, match="never shuts"):
        check_sweep(data, VDD)


def test_excursion_widths():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    wave = np.where((time > 100 * PS) & (time < 150 * PS), VDD, 0.0)
    found = excursions(time, wave, VDD)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(50 * PS, abs=1 * PS)
    assert found[0][1] == pytest.approx(VDD)


def test_run_folder_without_header_fails(tmp_path):
    assert counting.main([str(tmp_path)]) == 1


def test_report_gives_the_shut_boundary():
    records, failures = check_sweep(burst_waves(), VDD)
    text = counting.report(records, failures)
    assert "low_earliest_missed_ps = 42.5" in text
    assert "amp_to_low_clk_ps = 30.0" in text
    assert "sweep_failures = 0" in text
    records, failures = check_sweep(burst_waves(extra=1), VDD)
    assert "low_latest_counted_ps = 42.5" in counting.report(records, failures)


def test_settle_time_of_a_slow_node():
    data = burst_waves()
    time = data["time"]
    shut = 0.4e-9 + 9 * UI + 20 * PS
    data["v(xcount.xlow2.m)"] = VDD * np.clip((time - shut - 100 * PS) / (50 * PS), 0.0, 1.0)
    records, failures = check_sweep(data, VDD)
    assert failures == []
    assert records[0]["settle_s"] == pytest.approx(145 * PS, abs=1 * PS)
    data["v(xcount.xlow2.m)"] = VDD * np.clip((time - shut - 330 * PS) / (50 * PS), 0.0, 1.0)
    records, failures = check_sweep(data, VDD)
    assert any("xlow2.m" in failure for failure in failures)
