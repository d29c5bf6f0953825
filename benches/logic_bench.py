#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
PARAMS = ROOT / "tests/cases/model_smoke.params"

import built  # noqa: E402

# Icarus benches of single modules and of the sequencer: name, sources
UNIT_BENCHES = [
    ("phase_pick_tb", ["rtl/dq_handover_pkg.sv", "rtl/phase_pick.sv"]),
    ("prbs7_tb", ["rtl/prbs7.sv"]),
    ("gear_tb", ["rtl/tx_gear.sv", "rtl/rx_gear.sv"]),
    ("frame_tb", ["rtl/dq_handover_pkg.sv", "rtl/rx_gear.sv", "rtl/frame_align.sv", "rtl/prbs7.sv"]),
    ("det_cal_tb", ["rtl/det_cal.sv"]),
    ("zq_cal_tb", ["rtl/zq_cal.sv"]),
    ("h1_search_tb", ["rtl/h1_search.sv"]),
    ("edge_trim_tb", ["rtl/edge_trim.sv"]),
    ("dq_train_tb", ["rtl/dq_train.sv", "rtl/det_cal.sv"]),
    ("dq_regs_tb", ["rtl/dq_regs.sv"]),
]

# closed-loop runs around the model: case name, plusargs
MODEL_CASES = [
    ("train", []),
    ("train", ["+matched"]),
    ("train", ["+reads=1024"]),
    ("train", ["+late_lows=1", "+late_lanes=0a"]),
    ("zq_open", ["+zq_open"]),
    ("det_counts", ["+det_counts=2,3,4,3,3,2,1,0"]),
    ("h1_window", ["+h1_window=2,9"]),
]

RUN_SECONDS = 900


class BenchError(Exception):
    pass


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not finish: {error}")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines '{name} = N'")
    return int(found[0])


def binary(name, sources=None):
    """A binary that make builds before sign-off (make logic-binaries)."""
    try:
        return built.binary(name, sources)
    except built.NotBuilt as error:
        raise BenchError(str(error)) from None


def unit_bench(name, sources, folder):
    program = binary(f"build/rtl/{name}", [*sources, f"tb/{name}.sv"])
    text = run(["vvp", "-n", str(program)], folder / f"{name}.log", folder)
    return figure(text, "failures", name), figure(text, "cases", name), text


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    cases = 0
    zq_open = []

    # MODULE BENCHES
    for name, sources in UNIT_BENCHES:
        bench_failures, bench_cases, text = unit_bench(name, sources, folder)
        print(f"{name}: failures {bench_failures} of {bench_cases} cases")
        failures += bench_failures
        cases += bench_cases
        if name == "zq_cal_tb":
            zq_open.append(figure(text, "zq_open_flagged", name))

    # RESET TEST
    program = binary("build/rtl/dq_top_reset_tb", ["rtl/*.sv", "tb/dq_top_reset_tb.sv"])
    text = run(["vvp", "-n", str(program)], folder / "dq_top_reset_tb.log", folder)
    unknown = figure(text, "unknown_outputs", "dq_top_reset_tb")
    if figure(text, "sampled_edges", "dq_top_reset_tb") == 0:
        raise BenchError("the reset test sampled no clk1g edge")
    print(f"dq_top_reset_tb: {unknown} unknown outputs")

    # CLOSED LOOP AROUND THE MODEL
    if not PARAMS.is_file():
        raise BenchError(f"model parameter file {PARAMS} is missing")
    program = binary("build/model/logic_model_tb")
    for number, (case, plusargs) in enumerate(MODEL_CASES):
        log = folder / f"logic_model_{number}_{case}.log"
        text = run([str(program), f"+params={PARAMS}", f"+case={case}", *plusargs], log, folder)
        case_failures = figure(text, "failures", log.name)
        case_cases = figure(text, "cases", log.name)
        print(f"logic_model_tb {case} {' '.join(plusargs)}: failures {case_failures} of {case_cases} cases")
        failures += case_failures
        cases += case_cases
        if case == "zq_open":
            zq_open.append(figure(text, "zq_open_flagged", log.name))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"zq_open_flagged = {1 if zq_open and all(zq_open) else 0}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
