#!/usr/bin/env python3

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import built  # noqa: E402
import characterise as measured  # noqa: E402
import lane  # noqa: E402
from lane import BenchError  # noqa: E402

BURSTS = 1000
TRAIN_BURSTS = 16
DATA_BITS = 160
RUN_SECONDS = 3600


# ---------------------------------------------------------------- BINARIES AND RUNS
def with_logic():
    return (ROOT / "rtl" / "dq_top.sv").exists()


def binary(top):
    """The Verilator build of one model bench, made by make before sign-off."""
    try:
        return built.binary(f"build/model/{top}")
    except built.NotBuilt as error:
        raise BenchError(str(error)) from None


def simulate(binary, params, arguments, log):
    command = [str(binary), f"+params={params}", *arguments]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{binary.name} did not finish within {RUN_SECONDS} s")
    pathlib.Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{binary.name} failed: {' / '.join(tail)}")
    return done.stdout


def figures(text):
    """name = number lines of a run, numbers as floats."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, re.M):
        found[name] = float(value)
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- INTERFACE FOR THE LANES
def characterise(corner):
    """Every model parameter at the corner, measured in this bench's own folder; the file's path."""
    path, _ = measured.characterise(corner)
    return path


def leg_codes(corner):
    """Leg codes that zq_cal finds on the model's ZQ comparator, from the legs and the ladder alone."""
    path, _ = measured.characterise_zq(corner)
    text = simulate(binary("zq_tb"), path, ["+zq_only"], corner.folder / "zq.log")
    found = need(figures(text), ["zq_fail", "pd_code", "pu_code"], "the ZQ run")
    if found["zq_fail"] != 0:
        raise BenchError("zq_cal flagged a failure on the model's ZQ comparator")
    return {"pd_code": int(found["pd_code"]), "pu_code": int(found["pu_code"])}


def train(corner, params):
    """Codes that the logic finds on the model at this corner."""
    folder = corner.folder
    if with_logic():
        text = simulate(binary("model_tb"), params, [f"+bursts={TRAIN_BURSTS}"], folder / "train.log")
        found = need(figures(text), ["ready", "pd_code", "pu_code", "k", "det_code", "edge_code", "vref_code", "h1_code"], "training")
        if found["ready"] != 1:
            raise BenchError("the logic did not finish training on the model")
        return {name: int(found[name]) for name in ("pd_code", "pu_code", "det_code", "edge_code", "vref_code", "h1_code")}
    return bench_codes(corner, params)


def bench_codes(corner, params):
    """Without dq_top the bench sets the codes itself: legs nearest 240 ohm and the slicer eye's own middle."""
    table = measured.read_params(params)
    codes = {"pd_code": measured.nearest_code(table["pd_leg_ohm"]), "pu_code": measured.nearest_code(table["pu_leg_ohm"]),
             "det_code": 0, "vref_code": 32, "h1_code": 5}
    found = matched_pass(corner, params, 0.0, 0, codes, 0x7F, (0x1F, 0x63), "bench_codes")
    taps = table["ladder_tap_v"]
    step = (taps[63] - taps[0]) / 63
    middle = taps[32] - found["vref_offset_mv"] * 1e-3
    codes["vref_code"] = min(range(64), key=lambda code: abs(taps[code] - middle))
    codes["h1_code"] = max(1, round(found["best_h1_mv"] * 1e-3 / step))
    codes["edge_code"] = codes["vref_code"]
    return codes


def matched_pass(corner, params, arrival_s, k, codes, data_seed, aggressor_seeds, name="matched"):
    folder = corner.folder
    arguments = [f"+k={k}", f"+vref_code={codes['vref_code']}", f"+h1_code={codes['h1_code'] & 63}",
                 f"+pu_code={codes['pu_code']}", f"+pd_code={codes['pd_code']}", f"+rt_sel={lane.RT_SEL_MAP[k]}",
                 f"+arrival_ps={arrival_s * 1e12:.4f}", f"+seed={data_seed}", f"+aggressor_a={aggressor_seeds[0]}",
                 f"+aggressor_b={aggressor_seeds[1]}", f"+data_bits={DATA_BITS}", "+matched", "+no_pick"]
    text = simulate(binary("matched_tb"), params, arguments, folder / f"{name}.log")
    return need(figures(text), ["margin_mv", "vref_offset_mv", "best_h1_mv"], "the matched pass")


def matched_margin(corner, params, arrival_s, k, codes, data_seed, aggressor_seeds):
    """Vertical margin in mV at phase k with no jitter, noise or offset.

    arrival_s is the DRAM launch of the first preamble bit after a rising edge of clk2g.
    """
    return matched_pass(corner, params, arrival_s, k, codes, data_seed, aggressor_seeds)["margin_mv"]


# ---------------------------------------------------------------- BENCH
# Counts that the bench prints beside the specification's figures; misses are listed, never a reason to exit.
COUNTS = ["ready", "zq_fail", "det_fail_lanes", "train_fail_lanes", "code_errors", "misframed_lane_bursts",
          "lost_lane_bursts", "bit_errors", "bits_checked", "unknown_cycles", "model_x_inputs"]
MISS_LINES = r"^(?:pick_miss\w*|misframed_burst|lost_burst) .*$"
STDERR_MISSES = 20


def list_misses(folder, text):
    """Every listed miss of the burst run into misses.txt, and the first few on stderr."""
    misses = re.findall(MISS_LINES, text, re.M)
    (pathlib.Path(folder) / "misses.txt").write_text("".join(line + "\n" for line in misses))
    for line in misses[:STDERR_MISSES]:
        print(line, file=sys.stderr)
    if len(misses) > STDERR_MISSES:
        print(f"... {len(misses) - STDERR_MISSES} more in misses.txt", file=sys.stderr)
    return misses


def run_bench(corner):
    folder = corner.folder
    params = characterise(corner)
    counts = {}
    if with_logic():
        text = simulate(binary("model_tb"), params, [f"+bursts={BURSTS}"], folder / "bursts.log")
        found = need(figures(text), ["bursts", "pick_ok_bursts", "pd_code", "pu_code", "k", "det_code", "edge_code",
                                     "vref_code", "h1_code", "last_arrival_ps", "last_burst", "model_margin_mv",
                                     "model_ber_log10"] + COUNTS, "the burst run")
        counts = {name: int(found[name]) for name in COUNTS}
        codes = {name: int(found[name]) for name in ("pd_code", "pu_code", "det_code", "edge_code", "vref_code", "h1_code")}
        k = int(found["k"])
        burst = int(found["last_burst"])
        seeds = (1 + (burst * 29 + 61 + 5) % 127, 1 + (burst * 29 + 122 + 5) % 127)
        # the matched pass takes the last burst's arrival after its clk2g edge; clk2g rises at 250 ps + n * 500 ps
        arrival_s = ((found["last_arrival_ps"] - 250.0) % 500.0) * 1e-12
    else:
        print("# rtl/dq_top.sv does not exist: phase_pick alone picks, and the bench sets the other codes", file=sys.stderr)
        codes = bench_codes(corner, params)
        arguments = [f"+bursts={BURSTS}", f"+vref_code={codes['vref_code']}", f"+h1_code={codes['h1_code']}",
                     f"+pd_code={codes['pd_code']}", f"+pu_code={codes['pu_code']}", f"+edge_code={codes['edge_code']}"]
        text = simulate(binary("pick_tb"), params, arguments, folder / "bursts.log")
        found = need(figures(text), ["bursts", "lane_picks", "model_margin_mv", "model_ber_log10", "model_pick_misses",
                                     "last_arrival_ps", "k"], "the burst run")
        found["pick_ok_bursts"] = found["bursts"] - found.get("missed_bursts", found["model_pick_misses"])
        k = int(found["k"])
        seeds = (0x1F, 0x63)
        arrival_s = ((found["last_arrival_ps"] - 250.0) % 500.0) * 1e-12

    misses = list_misses(folder, text)
    (folder / "pick_misses.txt").write_text("".join(line + "\n" for line in misses if line.startswith("pick_miss")))
    matched = matched_pass(corner, params, arrival_s, k, codes, 0x7F, seeds)
    result = {
        "bursts": int(found["bursts"]),
        "pick_ok_bursts": int(found["pick_ok_bursts"]),
        "margin_mv": matched["margin_mv"],
        "margin_jitter_mv": found["model_margin_mv"],
        "ber_log10_estimate": found["model_ber_log10"],
        "k": k,
        "det_code": codes["det_code"],
        "edge_code": codes["edge_code"],
        "vref_code": codes["vref_code"],
        "vref_offset_mv": matched["vref_offset_mv"],
        "h1_code": codes["h1_code"],
        "pd_code": codes["pd_code"],
        "pu_code": codes["pu_code"],
    }
    result.update(counts)
    result["listed_misses"] = len(misses)
    return result


def main():
    try:
        corner = lane.Corner()
        result = run_bench(corner)
    except (BenchError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_seconds = {lane.cpu_seconds():.0f}")
        return 1
    result["cpu_seconds"] = lane.cpu_seconds()
    print("# from the model, with 1.5 ps rms random and 5 ps peak sinusoidal jitter and 1 mV rms slicer noise assumed;"
          " the error rate is a Gaussian-tail estimate")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
