#!/usr/bin/env python3
"""usage: plot_lane.py read|write RUN_FOLDER OUT.png"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import waves  # noqa: E402

UI = 62.5e-12


def fold(time, wave, start, stop, phase):
    """Cut the waveform into two-UI traces starting at the given phase."""
    traces = []
    at = start + phase
    grid = np.linspace(0, 2 * UI, 129)
    while at + 2 * UI < stop:
        traces.append(np.interp(at + grid, time, wave))
        at += UI
    return grid, traces


def main(argv):
    if len(argv) != 4 or argv[1] not in ("read", "write"):
        print(__doc__, file=sys.stderr)
        return 2
    stage, folder, out = argv[1], pathlib.Path(argv[2]), argv[3]
    if stage == "read":
        data = waves.read_wrdata(folder / "burst.dat")
        node, title = "v(pad)", "Read eye at the slicer input, typical corner"
        eye = np.loadtxt(folder / "eye.txt")
    else:
        data = waves.read_wrdata(folder / "write.dat")
        node, title = "v(dram_pad)", "Write eye at the DRAM pad, typical corner"
        eye = np.loadtxt(folder / "eye.txt")
    time = data["time"]
    start = float((folder / "data_start.txt").read_text())
    centre = eye[np.argmax(eye[:, 1]), 0]
    grid, traces = fold(time, data[node], start, start + 127 * UI, centre - UI)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for trace in traces:
        axis.plot((grid - UI) / UI, trace, color="tab:blue", alpha=0.15, linewidth=0.8)
    axis.set_xlabel("time from eye centre (UI)")
    axis.set_ylabel("volts")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
