#!/usr/bin/env python3
import argparse
import os
import pathlib
import resource
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

Z_REFERENCE = 40.0
F_REPORT = 8e9
UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 50e-12
PULSE_HEIGHT = 1.0
TRAN_STOP = 4e-9
TRAN_STEP = 0.25e-12
FINE_POINTS = 2001  # 0 to 100 GHz in 50 MHz steps, so the pulse repeats every 20 ns
FINE_STOP = 100e9
IFFT_STEP = 0.5e-12

DECK = """channel bench: victim S21, far-end crosstalk and pulse response
.include {channel}

* VICTIM DRIVEN
vvictim src_v 0 dc 0 ac 1 pwl({pulse})
rsource_v src_v v_near_v {z}
xvictim v_near_a v_near_v v_near_b v_far_a v_far_v v_far_b channel
rnear_a v_near_a 0 {z}
rnear_b v_near_b 0 {z}
rfar_a v_far_a 0 {z}
rfar_v v_far_v 0 {z}
rfar_b v_far_b 0 {z}

* AGGRESSOR DRIVEN
vaggressor src_a 0 dc 0 ac 1
rsource_a src_a x_near_a {z}
xcrosstalk x_near_a x_near_v x_near_b x_far_a x_far_v x_far_b channel
rxnear_v x_near_v 0 {z}
rxnear_b x_near_b 0 {z}
rxfar_a x_far_a 0 {z}
rxfar_v x_far_v 0 {z}
rxfar_b x_far_b 0 {z}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {f_report} {f_report}
wrdata report.txt v(v_far_v) v(x_far_v)
ac dec 40 10meg 40g
wrdata sweep.txt v(v_far_v) v(x_far_v)
ac lin {fine_points} 0 {fine_stop}
wrdata fine.txt v(v_far_v)
tran {tran_step} {tran_stop} 0 {tran_step}
wrdata pulse.txt v(v_far_v)
.endc
.end
"""


# WAVEFORMS AND FIGURES
def trapezoid(times, height, start, width, edge):
    """Pulse of linear edges whose 50 % points lie at start + edge/2 and start + width + edge/2."""
    times = np.asarray(times, dtype=float)
    rise = np.clip((times - start) / edge, 0.0, 1.0)
    fall = np.clip((times - start - width) / edge, 0.0, 1.0)
    return height * (rise - fall)


def trapezoid_spectrum(freqs, height, start, width, edge):
    """Fourier transform of trapezoid(), in volt seconds."""
    freqs = np.asarray(freqs, dtype=float)
    centre = start + (width + edge) / 2
    return (height * width * np.sinc(freqs * width) * np.sinc(freqs * edge)
            * np.exp(-2j * np.pi * freqs * centre))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def gain_db(s):
    return 20 * np.log10(np.abs(s))


def pulse_from_s21(freqs, s21, spectrum, step):
    """Inverse FFT of S21/2 times the source spectrum, on a grid of the given time step.

    The sweep must start at 0 Hz with even spacing. The factor 1/2 takes the source
    voltage to the open-circuit convention of S21 in a matched system.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 3 or freqs[0] != 0:
        raise ValueError("the sweep must start at 0 Hz")
    spacing = np.diff(freqs)
    df = spacing[0]
    if not np.allclose(spacing, df, rtol=1e-6):
        raise ValueError("the sweep must be evenly spaced")
    size = int(round(1 / (df * step)))
    size += size % 2
    if size // 2 + 1 < len(freqs):
        raise ValueError("time step too coarse for the sweep")
    product = np.zeros(size // 2 + 1, dtype=complex)
    product[:len(freqs)] = np.asarray(s21) / 2 * np.asarray(spectrum)
    product[0] = product[0].real
    times = np.arange(size) / (size * df)
    return times, np.fft.irfft(product, size) * size * df


def error_pct(reference, other):
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("reference pulse has no peak")
    return 100 * np.max(np.abs(other - reference)) / peak


# NGSPICE OUTPUT
def read_columns(path, columns):
    """Rows of an ngspice wrdata file (one scale column, vector names on the first line)."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    if len(names) != columns:
        raise ValueError(f"{path}: expected {columns} columns, found {len(names)}")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: garbled rows")
    return rows


def complex_column(rows, index):
    return rows[:, 2 * index + 1] + 1j * rows[:, 2 * index + 2]


def run_ngspice(folder):
    pulse = trapezoid_points(PULSE_HEIGHT, PULSE_START, UI, EDGE)
    deck = DECK.format(channel=CHANNEL, pulse=pulse, z=Z_REFERENCE, f_report=F_REPORT,
                       fine_points=FINE_POINTS, fine_stop=FINE_STOP,
                       tran_step=TRAN_STEP, tran_stop=TRAN_STOP)
    (folder / "channel_tb.sp").write_text(deck)
    for name in ("report.txt", "sweep.txt", "fine.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)

    # Keep user and site init files out of the run, so the thread count stays at one.
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "channel_tb.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel_tb.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError("ngspice failed: " + "; ".join(bad[:3] or [log[-300:]]))


def trapezoid_points(height, start, width, edge):
    points = [(0, 0), (start, 0), (start + edge, height),
              (start + width, height), (start + width + edge, 0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def figures(folder):
    report = read_columns(folder / "report.txt", 5)
    if len(report) != 1 or not np.isclose(report[0, 0], F_REPORT):
        raise ValueError("report.txt: expected one row at 8 GHz")
    s21_report = 2 * complex_column(report, 0)[0]
    fext_report = 2 * complex_column(report, 1)[0]

    fine = read_columns(folder / "fine.txt", 3)
    if len(fine) != FINE_POINTS:
        raise ValueError(f"fine.txt: expected {FINE_POINTS} rows, found {len(fine)}")
    freqs = fine[:, 0]
    s21 = 2 * complex_column(fine, 0)
    spectrum = trapezoid_spectrum(freqs, PULSE_HEIGHT, PULSE_START, UI, EDGE)
    times, rebuilt = pulse_from_s21(freqs, s21, spectrum, IFFT_STEP)

    pulse = read_columns(folder / "pulse.txt", 2)
    if pulse[-1, 0] < 0.99 * TRAN_STOP:
        raise ValueError("pulse.txt: transient stopped early")
    grid = np.arange(0, TRAN_STOP, IFFT_STEP)
    simulated = np.interp(grid, pulse[:, 0], pulse[:, 1])
    rebuilt = rebuilt[:len(grid)]

    return {
        "il_8g_db": loss_db(s21_report),
        "pulse_fft_error_pct": error_pct(simulated, rebuilt),
        "fext_8g_db": gain_db(fext_report),
    }, (grid, simulated, rebuilt)


def plot(folder, pulses):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = read_columns(folder / "sweep.txt", 5)
    freqs = sweep[:, 0]
    s21 = gain_db(2 * complex_column(sweep, 0))
    fext = gain_db(2 * complex_column(sweep, 1))
    report = read_columns(folder / "report.txt", 5)
    marker = [gain_db(2 * complex_column(report, k)[0]) for k in (0, 1)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.semilogx(freqs / 1e9, s21, label="S21 victim")
    left.semilogx(freqs / 1e9, fext, label="FEXT a to v")
    left.plot([F_REPORT / 1e9] * 2, marker, "ko", markersize=4)
    for value in marker:
        left.annotate(f"{value:.2f} dB", (F_REPORT / 1e9, value), textcoords="offset points",
                      xytext=(6, 4), fontsize=8)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_title("40 ohm system", fontsize=9)
    left.set_ylim(-80, 2)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8, loc="lower left")

    grid, simulated, rebuilt = pulses
    window = grid < 1.5e-9
    right.plot(grid[window] * 1e9, simulated[window], label="transient")
    right.plot(grid[window] * 1e9, rebuilt[window], "--", label="IFFT of S21")
    right.set_xlabel("time (ns)")
    right.set_ylabel("far_v (V)")
    right.set_title("1 V, 1 UI source pulse", fontsize=9)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)

    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/channel_loss.png")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder or tempfile.mkdtemp(prefix="channel_")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run_ngspice(folder)
        results, pulses = figures(folder)
        if arguments.plot:
            plot(folder, pulses)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1

    for name, number in results.items():
        if not np.isfinite(number):
            print(f"channel bench failed: {name} is not finite", file=sys.stderr)
            return 1
    for name, number in results.items():
        print(f"{name} = {number:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
