import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import channel_bench as bench  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
START = 50e-12


# DECIBELS
def test_loss_and_gain_db():
    assert bench.loss_db(0.5) == pytest.approx(6.0206, abs=1e-4)
    assert bench.loss_db(-0.5j) == pytest.approx(6.0206, abs=1e-4)
    assert bench.loss_db(1.0) == pytest.approx(0.0)
    assert bench.gain_db(0.1) == pytest.approx(-20.0)
    assert bench.gain_db(np.array([2.0, 0.01j])) == pytest.approx([6.0206, -40.0], abs=1e-4)


# PULSE SPECTRUM
def test_trapezoid_shape():
    times = np.array([0, START + EDGE / 2, START + EDGE, START + UI, START + UI + EDGE / 2, 1e-9])
    assert bench.trapezoid(times, 0.7, START, UI, EDGE) == pytest.approx([0, 0.35, 0.7, 0.7, 0.35, 0])


def test_trapezoid_spectrum_matches_numerical_transform():
    step = 0.01e-12
    times = np.arange(0, 400e-12, step)
    wave = bench.trapezoid(times, 1.0, START, UI, EDGE)
    for f in (0.0, 3e9, 8e9, 21e9, 40e9):
        numerical = np.sum(wave * np.exp(-2j * np.pi * f * times)) * step
        analytic = bench.trapezoid_spectrum(f, 1.0, START, UI, EDGE)
        assert abs(analytic - numerical) < 1e-3 * UI
    assert bench.trapezoid_spectrum(0.0, 0.7, START, UI, EDGE) == pytest.approx(0.7 * UI)


# INVERSE FFT
def fine_sweep(df=50e6, points=2001):
    return np.arange(points) * df


@pytest.mark.parametrize("gain", [1.0, 0.4])
def test_ifft_of_delay_line_gives_half_the_delayed_pulse(gain):
    freqs = fine_sweep()
    delay = 300e-12
    s21 = gain * np.exp(-2j * np.pi * freqs * delay)
    spectrum = bench.trapezoid_spectrum(freqs, 1.0, START, UI, EDGE)
    times, pulse = bench.pulse_from_s21(freqs, s21, spectrum, 0.5e-12)
    expected = gain / 2 * bench.trapezoid(times, 1.0, START + delay, UI, EDGE)
    assert times[1] - times[0] == pytest.approx(0.5e-12, rel=1e-3)
    # Truncating the sweep at 100 GHz leaves a few percent of ringing at the corners
    assert np.max(np.abs(pulse - expected)) < 0.05 * gain / 2
    rising = times[np.argmax(pulse > gain / 4)]
    assert rising == pytest.approx(START + delay + EDGE / 2, abs=1e-12)


def test_ifft_of_low_pass_settles_to_dc_gain():
    freqs = fine_sweep()
    corner = 5e9
    s21 = 0.8 / (1 + 1j * freqs / corner)
    width = 2e-9
    spectrum = bench.trapezoid_spectrum(freqs, 1.0, START, width, EDGE)
    times, pulse = bench.pulse_from_s21(freqs, s21, spectrum, 0.5e-12)
    settled = (times > 1.5e-9) & (times < 2e-9)
    assert pulse[settled] == pytest.approx(0.4, abs=0.004)
    assert np.all(np.abs(pulse[times < START]) < 0.01)


def test_ifft_rejects_bad_sweeps():
    freqs = fine_sweep(points=11)
    ones = np.ones(11)
    with pytest.raises(ValueError):
        bench.pulse_from_s21(freqs + 1e6, ones, ones, 1e-12)
    with pytest.raises(ValueError):
        bench.pulse_from_s21(freqs ** 1.01, ones, ones, 1e-12)


# ERROR FIGURE
def test_error_pct():
    reference = np.array([0.0, -0.1, 0.5, 0.2, 0.0])
    assert bench.error_pct(reference, reference) == 0.0
    assert bench.error_pct(reference, reference + [0, 0, 0.01, 0, 0]) == pytest.approx(2.0)
    assert bench.error_pct(reference, -reference) == pytest.approx(200.0)
    assert bench.error_pct(-reference, -reference * 1.1) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        bench.error_pct(np.zeros(4), np.ones(4))


# NGSPICE FILES
def test_read_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" frequency v(a) v(a)\n 0 1 0\n 1e9 0.5 -0.25\n")
    rows = bench.read_columns(path, 3)
    assert bench.complex_column(rows, 0) == pytest.approx([1, 0.5 - 0.25j])


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n",
    " frequency v(a) v(a)\n 0 1 0\n 1e9 0.5\n",
    " frequency v(a) v(a)\n 0 1 nan\n",
    " frequency v(a) v(a)\n 0 1 0\n 1e9 oops 0\n",
    " frequency v(a)\n 0 1\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_columns(path, 3)


def test_missing_output_raises(tmp_path):
    with pytest.raises(OSError):
        bench.read_columns(tmp_path / "absent.txt", 3)
    with pytest.raises(OSError):
        bench.figures(tmp_path)
