#!/usr/bin/env python3
"""usage: plot_model.py (under tools/blocksim) | plot_model.py RUN_FOLDER OUT_FOLDER"""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

UI_PS = 62.5
TRACE_LANE = 0
TRAIN_BURSTS = 16
SCAN_POINTS = 24
# Nearby model seeds draw nearly the same sinusoidal jitter phase, so each jittered run also starts
# its burst a quarter of the 27 ns jitter period (in clk2g periods) later than the one before.
JITTER_RUNS = ((1, 0), (2, 14), (3, 27), (4, 41))    # model seed, lead in clk2g periods
RATE_FLOOR = -20                # log10 error rate below which the plot shows the floor
FRAME_FAIL = 0xFFFF             # error count that the lane reports for a burst it could not frame
PICK_LIMIT_UI = 0.3
DATA_SEED = 0x7F
ASSUMED = "1.5 ps rms random and 5 ps peak sinusoidal jitter at 37 MHz, 1 mV rms slicer noise"
SCAN_HEADER = "offset_ui matched_margin_mv jitter_margin_mv ber_log10"


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- TRACE
DETECTOR_LINE = re.compile(r"^detector lane (\d+) code (\d+) runs (\d+) shorter (\d+) longer (\d+) time_ns ([0-9.]+)$")
SEARCH_LINE = re.compile(r"^search lane (\d+) h1_sweep ([01]) code (-?\d+) errors (\d+) pick_ok ([01]) k (-?\d+) time_ns ([0-9.]+)$")
TRAINED_LINE = re.compile(r"^trained lane (\d+) det (\d+) edge (\d+) vref (\d+) h1 (-?\d+)$")


def read_trace(path, lane=TRACE_LANE):
    """Detector snapshots, search steps and trained codes of one lane from a model_tb log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such trace")
    detector, search, trained = [], [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        for kind, pattern in (("detector", DETECTOR_LINE), ("search", SEARCH_LINE), ("trained", TRAINED_LINE)):
            if line.startswith(kind + " "):
                match = pattern.match(line)
                if not match:
                    raise PlotError(f"{path}:{number}: garbled {kind} line: {line}")
                if int(match.group(1)) != lane:
                    break
                if kind == "detector":
                    detector.append({"code": int(match.group(2)), "runs": int(match.group(3)),
                                     "longer": int(match.group(5)), "time_ns": float(match.group(6))})
                elif kind == "search":
                    search.append({"h1": match.group(2) == "1", "code": int(match.group(3)), "errors": int(match.group(4)),
                                   "pick_ok": match.group(5) == "1", "time_ns": float(match.group(7))})
                else:
                    trained = {"det": int(match.group(2)), "vref": int(match.group(4)), "h1": int(match.group(5))}
                break
    if not detector:
        raise PlotError(f"{path}: no detector lines for lane {lane}")
    if not any(not step["h1"] for step in search) or not any(step["h1"] for step in search):
        raise PlotError(f"{path}: the vref or the h1 sweep of lane {lane} is missing")
    if trained is None:
        raise PlotError(f"{path}: no trained codes for lane {lane}")
    times = [item["time_ns"] for item in detector + search]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: trace times go backwards")
    return detector, search, trained


# ---------------------------------------------------------------- SCAN
def read_scan(path):
    """Margin scan rows and the name = value lines above them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such scan")
    facts, rows, header_seen = {}, [], False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if "=" in line and not header_seen:
            name, _, value = line.partition("=")
            facts[name.strip()] = value.strip()
        elif line == SCAN_HEADER:
            header_seen = True
        elif header_seen:
            fields = line.split()
            try:
                row = [float(field) for field in fields]
            except ValueError:
                row = []
            if len(row) != 4 or any(value != value for value in row):
                raise PlotError(f"{path}:{number}: garbled row: {line}")
            rows.append(row)
        else:
            raise PlotError(f"{path}:{number}: unexpected line: {line}")
    if not header_seen or len(rows) < 3:
        raise PlotError(f"{path}: fewer than three scan rows")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PlotError(f"{path}: offsets do not increase")
    for name in ("corner", "lane", "k", "vref_code", "h1_code", "trained_offset_ui"):
        if name not in facts:
            raise PlotError(f"{path}: no {name}")
    return facts, rows


def inside_limit(rows, limit=PICK_LIMIT_UI):
    """Worst matched and jittered margin over the offsets inside the pick limit."""
    inside = [row for row in rows if abs(row[0]) <= limit + 1e-9]
    if not inside:
        raise PlotError("no scan point inside the pick limit")
    return min(row[1] for row in inside), min(row[2] for row in inside)


# ---------------------------------------------------------------- PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_trace(detector, search, trained, corner, out):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100, gridspec_kw={"width_ratios": [1, 2.4]})

    # detector calibration
    steps = range(len(detector))
    left.step(steps, [item["code"] for item in detector], where="post", color="tab:blue", label="det_code")
    left.plot(steps, [item["runs"] for item in detector], "o", markersize=3, color="tab:orange", label="low runs in snapshot")
    left.plot(steps, [item["longer"] for item in detector], "x", markersize=4, color="tab:green", label="longest run (phases)")
    left.axhline(trained["det"], color="tab:blue", linestyle=":", linewidth=1)
    left.annotate(f"trained {trained['det']}", (0, trained["det"]), textcoords="offset points", xytext=(2, 4),
                  fontsize=8, color="tab:blue")
    left.set_xlabel("judged snapshot")
    left.set_ylabel("code, count")
    left.set_title("detector calibration", fontsize=10)
    left.yaxis.get_major_locator().set_params(integer=True)

    # vref and h1 searches
    x = range(len(search))
    vref = [(i, step["code"]) for i, step in zip(x, search) if not step["h1"]]
    h1 = [(i, step["code"]) for i, step in zip(x, search) if step["h1"]]
    right.step(*zip(*vref), where="post", color="tab:blue", label="vref_code")
    right.step(*zip(*h1), where="post", color="tab:purple", label="h1_code")
    right.axhline(trained["vref"], xmax=max(i for i, _ in vref) / len(search), color="tab:blue", linestyle=":", linewidth=1)
    right.axhline(trained["h1"], xmin=min(i for i, _ in h1) / len(search), color="tab:purple", linestyle=":", linewidth=1)
    right.annotate(f"trained vref {trained['vref']}", (0, trained["vref"]), textcoords="offset points", xytext=(2, 4),
                   fontsize=8, color="tab:blue")
    right.annotate(f"trained h1 {trained['h1']}", (min(i for i, _ in h1), trained["h1"]), textcoords="offset points",
                   xytext=(2, 4), fontsize=8, color="tab:purple")
    right.set_xlabel("search burst")
    right.set_ylabel("code")
    right.set_title("vref and h1 searches", fontsize=10)

    errors = right.twinx()
    counted = [(i, step["errors"]) for i, step in zip(x, search) if step["pick_ok"] and step["errors"] != FRAME_FAIL]
    unframed = [i for i, step in zip(x, search) if step["pick_ok"] and step["errors"] == FRAME_FAIL]
    unpicked = [i for i, step in zip(x, search) if not step["pick_ok"]]
    top = max([count for _, count in counted] + [1]) * 1.15
    if counted:
        errors.bar(*zip(*counted), width=1.0, color="0.6", alpha=0.6, label="PRBS errors in burst")
    if unframed:
        errors.plot(unframed, [top] * len(unframed), "v", color="tab:red", markersize=4, label="not framed")
    if unpicked:
        errors.plot(unpicked, [top] * len(unpicked), "x", color="black", markersize=4, label="no pick")
    errors.set_ylim(0, top * 1.08)
    errors.set_ylabel("errors in the burst")
    right.set_zorder(errors.get_zorder() + 1)
    right.patch.set_visible(False)

    handles, labels = [], []
    for axis in (left, right, errors):
        more_handles, more_labels = axis.get_legend_handles_labels()
        handles += more_handles
        labels += more_labels
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=8, frameon=False)
    figure.suptitle(f"Training of lane {TRACE_LANE} on the real-number model at {corner}\n"
                    f"assumed {ASSUMED}", fontsize=10)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def plot_scan(facts, rows, out):
    plt = pyplot()
    offsets = [row[0] for row in rows]
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.plot(offsets, [row[1] for row in rows], "o-", markersize=3, color="tab:blue", label="matched pass")
    axis.plot(offsets, [row[2] for row in rows], "s--", markersize=3, color="tab:orange",
              label=f"with jitter, worst of {len(JITTER_RUNS)} bursts")
    axis.axhline(0, color="0.3", linewidth=0.8)
    for limit in (-PICK_LIMIT_UI, PICK_LIMIT_UI):
        axis.axvline(limit, color="tab:red", linestyle=":", linewidth=1)
    axis.axvline(float(facts["trained_offset_ui"]), color="tab:green", linewidth=1, label="pick of the last training burst")
    axis.text(PICK_LIMIT_UI, axis.get_ylim()[1], " 0.3 UI pick limit", color="tab:red", fontsize=8, va="top")
    axis.set_xlabel("sampling phase offset from the eye centre (UI, late positive)")
    axis.set_ylabel("vertical margin (mV)")
    axis.set_xlim(-0.5, 0.5)

    rate = axis.twinx()
    rate.plot(offsets, [max(row[3], RATE_FLOOR) for row in rows], "^-", markersize=3, color="tab:purple", linewidth=0.8,
              label="error rate estimate, eight lanes")
    rate.set_ylim(RATE_FLOOR - 1, 0.5)
    rate.set_ylabel(f"log10 estimated error rate (floor at {RATE_FLOOR})")
    lines, labels = axis.get_legend_handles_labels()
    more_lines, more_labels = rate.get_legend_handles_labels()
    figure.legend(lines + more_lines, labels + more_labels, loc="lower center", ncol=2, fontsize=8, frameon=False)

    axis.set_title(f"Margin scan of lane {facts['lane']} on the real-number model at {facts['corner']}, k = {facts['k']}, "
                   f"vref_code {facts['vref_code']}, h1_code {facts['h1_code']}\n"
                   f"jitter and error rate with assumed {ASSUMED}", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# ---------------------------------------------------------------- RUN UNDER BLOCKSIM
def matched_arguments(codes, k, arrival_ps, seeds, matched):
    arguments = [f"+k={k}", f"+vref_code={codes['vref_code']}", f"+h1_code={codes['h1_code'] & 63}",
                 f"+pu_code={codes['pu_code']}", f"+pd_code={codes['pd_code']}", f"+rt_sel={model_bench.lane.RT_SEL_MAP[k]}",
                 f"+arrival_ps={arrival_ps:.4f}", f"+seed={DATA_SEED}", f"+aggressor_a={seeds[0]}",
                 f"+aggressor_b={seeds[1]}", f"+data_bits={model_bench.DATA_BITS}", "+no_pick"]
    return arguments + (["+matched"] if matched else [])


def scan_point(binary, params, folder, codes, k, arrival_ps, seeds, name):
    """Pick offset, matched margin, worst jittered margin over the runs and their mean estimated error rate."""
    matched = model_bench.need(model_bench.figures(model_bench.simulate(
        binary, params, matched_arguments(codes, k, arrival_ps, seeds, True), folder / f"{name}_matched.log")),
        ["margin_mv", "pick_offset_ui"], f"matched pass {name}")
    margins, rates = [], []
    for seed, lead in JITTER_RUNS:
        arguments = matched_arguments(codes, k, arrival_ps, seeds, False) + [f"+model_seed={seed}", f"+lead_words={lead}"]
        jittered = model_bench.need(model_bench.figures(model_bench.simulate(
            binary, params, arguments, folder / f"{name}_jitter_{seed}.log")),
            ["margin_mv", "ber_log10", "pick_offset_ui"], f"jittered pass {name} seed {seed}")
        margins.append(jittered["margin_mv"])
        rates.append(jittered["ber_log10"])
    top = max(rates)
    rate = top + math.log10(sum(10 ** (value - top) for value in rates) / len(rates))
    return matched["pick_offset_ui"], matched["margin_mv"], min(margins), rate


def run(corner):
    folder = corner.folder
    params = folder / "model.params"
    if not params.is_file():
        raise PlotError(f"{params}: characterise the corner first")

    # training with the trace
    text = model_bench.simulate(model_bench.binary("model_tb"), params,
                                [f"+bursts={TRAIN_BURSTS}", f"+trace_search={TRACE_LANE}"], folder / "trace.log")
    found = model_bench.need(model_bench.figures(text), ["ready", "pd_code", "pu_code", "k", "vref_code", "h1_code",
                                                         "last_arrival_ps", "last_burst"], "training")
    if found["ready"] != 1:
        raise PlotError("the logic did not finish training on the model")
    codes = {name: int(found[name]) for name in ("pd_code", "pu_code", "vref_code", "h1_code")}
    k = int(found["k"])
    burst = int(found["last_burst"])
    seeds = (1 + (burst * 29 + 61 + 5) % 127, 1 + (burst * 29 + 122 + 5) % 127)
    arrival_ps = (found["last_arrival_ps"] - 250.0) % 500.0

    # scan across the UI around the trained pick
    binary = model_bench.binary("matched_tb")
    trained_offset = scan_point(binary, params, folder, codes, k, arrival_ps, seeds, "scan_trained")[0]
    rows = []
    for index in range(SCAN_POINTS):
        target = (index + 0.5) / SCAN_POINTS - 0.5
        rows.append(scan_point(binary, params, folder, codes, k, arrival_ps + (trained_offset - target) * UI_PS,
                               seeds, f"scan_{index:02d}"))
    rows.sort()

    lines = [f"corner = {corner.name}", f"lane = {TRACE_LANE}", f"k = {k}", f"vref_code = {codes['vref_code']}",
             f"h1_code = {codes['h1_code']}", f"trained_offset_ui = {trained_offset:.4f}", SCAN_HEADER]
    lines += [f"{offset:.4f} {matched:.3f} {jittered:.3f} {rate:.3f}" for offset, matched, jittered, rate in rows]
    (folder / "scan.txt").write_text("\n".join(lines) + "\n")
    worst_matched, worst_jitter = inside_limit(rows)
    print(f"trained_offset_ui = {trained_offset:.4f}")
    print(f"margin_mv_within_limit = {worst_matched:.3f}")
    print(f"margin_jitter_mv_within_limit = {worst_jitter:.3f}")


def main(argv):
    global model_bench
    try:
        if len(argv) == 1:
            import lane
            import model_bench
            try:
                run(lane.Corner())
            except lane.BenchError as error:
                raise PlotError(str(error))
        elif len(argv) == 3:
            folder, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
            detector, search, trained = read_trace(folder / "trace.log")
            facts, rows = read_scan(folder / "scan.txt")
            out.mkdir(parents=True, exist_ok=True)
            plot_trace(detector, search, trained, facts["corner"], out / "training_trace.png")
            plot_scan(facts, rows, out / "margin_scan.png")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
