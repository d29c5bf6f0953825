#!/usr/bin/env python3
import math
import pathlib
import re
import subprocess
import sys
import traceback

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import slicer_bench  # noqa: E402
from lane import BenchError, Corner, cpu_seconds, run_spice, save  # noqa: E402

SEEDS = range(1, 41)
EXTERNAL_OHMS = 240.0           # the reference resistor, off chip, so it does not scale with res_scale
TERMINATION_OHMS = 40.0
TARGET_OHMS = 40.0
LEGS = 6

CLOCK_RISE = 0.1e-9             # the comparator resolves once per decision run, on this edge
DECISION_STOP = 0.4e-9
SETTLE_RUN = 0.5e-9             # a leg without its pad settles in tens of ps
TAPS = " ".join(f"tap{i}" for i in range(64))


# ---------------------------------------------------------------- LOGIC
class Logic:
    """zq_cal in Icarus, stepped cycle by cycle; each state it compares for the first time is answered by decide."""

    built = set()                   # binaries compiled by this run, so that none is left from an earlier one

    def __init__(self, corner):
        self.folder = corner.folder
        self.binary = corner.folder / "zq_step"
        if self.binary not in Logic.built:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), str(ROOT / "benches" / "zq_step.sv"),
                                    str(ROOT / "rtl" / "zq_cal.sv")], capture_output=True, text=True)
            if compiled.returncode != 0:
                raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
            Logic.built.add(self.binary)

    def run(self, decide, pulldown_only=False):
        command = ["vvp", "-n", str(self.binary)] + (["+pulldown_only"] if pulldown_only else [])
        process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)
        printed = []
        try:
            for line in process.stdout:
                printed.append(line)
                kind, fields = parse_logic(line)
                if kind == "need":
                    process.stdin.write(f"{decide(fields)}\n")
                    process.stdin.flush()
                elif kind is not None:
                    return fields
            raise BenchError("the logic printed no result: " + " | ".join(text.strip() for text in printed[-3:]))
        finally:
            if process.poll() is None:
                process.kill()
            process.wait(timeout=60)


def parse_logic(line):
    """One line of the logic: ('need', state), ('done', fields), ('pulldown', fields) or (None, None)."""
    words = line.split()
    if words:
        if words[0] == "need" and len(words) == 5:
            return "need", tuple(int(word) for word in words[1:])
        if words[0] == "done":
            found = re.fullmatch(r"done fail (\d) pd (\d+) pu (\d+) searches (\d+) (\d+) (\d+) (\d+) cycles (\d+)", line.strip())
            if not found:
                raise BenchError(f"unparsed logic line: {line.strip()}")
            values = [int(value) for value in found.groups()]
            return "done", {"zq_fail": values[0], "pd_code": values[1], "pu_code": values[2],
                            "searches": values[3:7], "cycles": values[7]}
        if words[0] == "pulldown":
            found = re.fullmatch(r"pulldown (\d+) searches (\d+) (\d+) cycles (\d+)", line.strip())
            if not found:
                raise BenchError(f"unparsed logic line: {line.strip()}")
            values = [int(value) for value in found.groups()]
            return "pulldown", {"pd_code": values[0], "searches": values[1:3], "cycles": values[3]}
        if words[0].rstrip(":") in ("stuck", "error"):
            raise BenchError(f"the logic did not finish: {line.strip()}")
    return None, None


# ---------------------------------------------------------------- DECISIONS
def dc_bits(prefix, code, vdd):
    """Logic outputs held at their levels through the driver's resistance, from the operating point on."""
    return "\n".join(f"V{prefix}{i} {prefix}{i}_src 0 {vdd if (code >> i) & 1 else 0}\nR{prefix}{i} {prefix}{i}_src {prefix}{i} 1k"
                     for i in range(6))


def decision_deck(corner, state, reference):
    select, swap, pd, pu = state
    vdd = corner.vdd
    return "\n".join([
        f"zq decision, select {select} swap {swap} pd code {pd} pu code {pu}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/zq.sp",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vddq vddq 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* LOGIC OUTPUTS AND CLOCK",
        "* The run starts from the operating point at this state, the comparator in reset.",
        dc_bits("pdc", pd, vdd),
        dc_bits("puc", pu, vdd),
        f"Vswap swap_src 0 {vdd if swap else 0}\nRswap swap_src swap 1k",
        f"Vselect select_src 0 {vdd if select else 0}\nRselect select_src select 1k",
        f"Vck ck_src 0 PWL(0 0 {CLOCK_RISE:.4e} 0 {CLOCK_RISE + 20e-12:.4e} {vdd})",
        "Rck ck_src clk '100*res_scale'",
        "",
        "* REFERENCE, LADDER AND CALIBRATION",
        f"Rext vddq zq {EXTERNAL_OHMS:g}" if reference else "* reference open",
        f"Xladder vddq vss mid {TAPS} vref_ladder",
        "Xzq zq mid clk swap select comp pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss zq",
        *lane.fin_load("logic_comp", "comp", lane.LOGIC_FINS, "vdd"),
        "",
        f".tran 1p {DECISION_STOP:.4e} 0 {lane.TMAX}",
        save(corner, "decision", ["v(clk)", "v(comp)", "v(zq)", "v(xzq.pun)", "v(mid)", "v(xzq.inp)", "v(xzq.inn)"]),
        ".end",
        "",
    ])


def read_decision(path, vdd):
    """The comparator's answer after its clock edge: 1 above, 0 below; an undecided level fails."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise BenchError(f"{path.name} holds no waveform")
    last = data[-1]
    clock, comp = last[1], last[2]
    if clock < 0.9 * vdd:
        raise BenchError(f"{path.name}: the comparator clock never rose")
    if 0.2 * vdd < comp < 0.8 * vdd:
        raise BenchError(f"{path.name}: the comparator is undecided at {comp:.3f} V")
    return int(comp > 0.5 * vdd), {"zq": last[3], "pun": last[4], "mid": last[5]}


class Decisions:
    def __init__(self, corner, name, reference):
        self.corner, self.name, self.reference = corner, name, reference
        self.log = []
        self.caps = []

    def __call__(self, state):
        tag = f"{self.name}_{len(self.log):02d}"

        def attempt(cap):
            lane.TMAX = cap
            run_spice(self.corner, tag, decision_deck(self.corner, state, self.reference))
            return read_decision(self.corner.folder / "decision.dat", self.corner.vdd)

        (value, levels), cap = lane.step_ladder(self.corner, tag, attempt)
        (self.corner.folder / "decision.dat").rename(self.corner.folder / f"{tag}.dat")
        self.caps.append(cap)
        self.log.append((state, value, levels))
        return value


# ---------------------------------------------------------------- IMPEDANCE
def impedance_deck(corner, groups, cells):
    """Operating point of leg groups, each (name, cells, code, kind) on its own pad against 40 ohm."""
    vdd = corner.vdd
    lines = [
        "six-leg impedance at the calibrated codes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {cells}",
        "",
        "Vdd vdd 0 " + f"{vdd}",
        "Vddq vddq 0 " + f"{vdd}",
        "Vss vss 0 0",
        "Vgate gate 0 " + f"{vdd}",
        "Vgate_n gate_n 0 0",
    ]
    codes = sorted({code for _, _, code, _ in groups})
    for code in codes:
        for i in range(6):
            lines.append(f"Vc{code}_{i} c{code}_{i} 0 {vdd if (code >> i) & 1 else 0}")
    for name, cells, code, kind in groups:
        bits = " ".join(f"c{code}_{i}" for i in range(6))
        if kind == "pd":
            lines.append(f"Rt_{name} vddq pad_{name} {TERMINATION_OHMS:g}")
            lines += [f"X{name}_{k} pad_{name} gate {bits} vdd vss {cell}" for k, cell in enumerate(cells)]
        else:
            lines.append(f"Rt_{name} pad_{name} 0 {TERMINATION_OHMS:g}")
            lines += [f"X{name}_{k} pad_{name} gate_n {bits} vddq vdd vss {cell}" for k, cell in enumerate(cells)]
    lines += [
        ".control",
        "op",
        "print " + " ".join(f"v(pad_{name})" for name, _, _, _ in groups) + " > impedance.txt",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def leg_ohms(corner, groups, cells, name):
    run_spice(corner, name, impedance_deck(corner, groups, cells))
    text = (corner.folder / "impedance.txt").read_text()
    (corner.folder / "impedance.txt").rename(corner.folder / f"{name}.txt")
    found = dict(re.findall(r"v\(pad_(\w+)\)\s*=\s*([-+0-9.eE]+)", text))
    ohms = {}
    for group, _, _, kind in groups:
        if group not in found:
            raise BenchError(f"{name}: no operating point for {group}")
        volts = float(found[group])
        if not 0.0 < volts < corner.vdd:
            raise BenchError(f"{name}: pad {group} at {volts:.4f} V, outside the supply")
        if kind == "pd":
            ohms[group] = TERMINATION_OHMS * volts / (corner.vdd - volts)
        else:
            ohms[group] = TERMINATION_OHMS * (corner.vdd - volts) / volts
    return ohms


# ---------------------------------------------------------------- SEEDS
# Each seed's replica leg and six driver legs carry their own delvtrand. The seed's pull-down
# searches run in the same logic, each decision the sign of the replica's pin against the ladder's
# VDDQ/2 from an operating point, so the comparator and its offset stay out of the seed figure. The
# six driver legs are then read at the seed's code against 40 ohm, as the calibrated figure is.
def seed_decks(corner):
    """The replica on the pin against 240 ohm with the ladder, and the six driver legs against 40 ohm."""
    vdd = corner.vdd
    head = [f".include {corner.header}", f".include {corner.netlist}", f"Vdd vdd 0 {vdd}", f"Vddq vddq 0 {vdd}", "Vss vss 0 0"]
    replica = ["replica leg of one mismatch seed", *head,
               f"Xladder vddq vss mid {TAPS} vref_ladder",
               f"Rext vddq zq {EXTERNAL_OHMS:g}",
               "Xpin zq vdd c0 c1 c2 c3 c4 c5 vdd vss pd_leg",
               *[f"Vc{i} c{i} 0 0" for i in range(6)], ".end", ""]
    driver = ["six driver legs of one mismatch seed", *head,
              f"Rt vddq pad {TERMINATION_OHMS:g}",
              *[f"Xleg{k} pad vdd c0 c1 c2 c3 c4 c5 vdd vss pd_leg" for k in range(1, LEGS + 1)],
              *[f"Vc{i} c{i} 0 0" for i in range(6)], ".end", ""]
    return "\n".join(replica), "\n".join(driver)


def printed(lines, names):
    values = {}
    for line in lines:
        found = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


class SeedSession:
    def __init__(self, corner, netlist):
        self.corner = corner
        lines = netlist.splitlines()
        devices = [lines[i] for i in slicer_bench.device_rows(lines, "pd_leg")]
        self.devices = [line.split()[0].lower() for line in devices]
        self.fins = [slicer_bench.fin_count(line, "pd_leg") for line in devices]
        self.retries = 0
        replica, driver = seed_decks(corner)
        self.replica = lane.Spice(corner, "seed_replica", replica)
        self.driver = lane.Spice(corner, "seed_driver", driver)

    def draw(self, seed):
        generator = np.random.default_rng(seed)
        for spice, instance in [(self.replica, "xpin")] + [(self.driver, f"xleg{k}") for k in range(1, LEGS + 1)]:
            for device, fins in zip(self.devices, self.fins):
                value = generator.normal(0.0, slicer_bench.SIGMA_ONE_FIN / math.sqrt(fins))
                spice.command(f"alter n.{instance}.{device} delvtrand = {value:.6e}")

    def code(self, spice, code):
        for i in range(6):
            spice.command(f"alter vc{i} dc = {self.corner.vdd if (code >> i) & 1 else 0}")

    def settled(self, spice, nodes):
        """Node voltages at the operating point, or at the end of a short run from zero where the
        operating point lands outside the supply, as it can at ff."""
        spice.command("op")
        values = printed(spice.command("print " + " ".join(f"v({node})" for node in nodes)), [f"v({node})" for node in nodes])
        if all(0.0 < value < self.corner.vdd for value in values):
            return values
        self.retries += 1
        spice.command(f"tran 1p {SETTLE_RUN:.3e} 0 5p uic")
        for node in nodes:
            spice.command(f"meas tran end_{node} find v({node}) at={SETTLE_RUN:.3e}")
        values = printed(spice.command("print " + " ".join(f"end_{node}" for node in nodes)), [f"end_{node}" for node in nodes])
        if not all(0.0 < value < self.corner.vdd for value in values):
            raise BenchError(f"no settled level of {', '.join(nodes)} inside the supply: {values}")
        return values

    def pin(self, code):
        self.code(self.replica, code)
        return self.settled(self.replica, ["zq", "mid"])

    def driver_ohms(self, code):
        self.code(self.driver, code)
        volts, = self.settled(self.driver, ["pad"])
        return TERMINATION_OHMS * volts / (self.corner.vdd - volts)

    def close(self):
        for spice in (self.replica, self.driver):
            spice.close()

    def stop(self):
        for spice in (self.replica, self.driver):
            spice.stop()


def seed_figures(corner, netlist):
    session = SeedSession(corner, netlist)
    lines = ["seed pd_code search_swap0 search_swap1 pulldown_ohm"]
    deviation = 0.0
    try:
        for seed in SEEDS:
            session.draw(seed)
            logic = Logic(corner)

            def decide(state):
                select, _, pd, _ = state
                if select:
                    raise BenchError("the pull-down search asked for the pull-up node")
                pin, mid = session.pin(pd)
                return int(pin > mid)

            result = logic.run(decide, pulldown_only=True)
            ohms = session.driver_ohms(result["pd_code"])
            deviation = max(deviation, abs(ohms - TARGET_OHMS) / TARGET_OHMS * 100)
            lines.append(f"{seed} {result['pd_code']} {result['searches'][0]} {result['searches'][1]} {ohms:.3f}")
        session.close()
    finally:
        session.stop()
    (corner.folder / "seeds.txt").write_text("\n".join(lines) + "\n")
    return deviation, session.retries


# ---------------------------------------------------------------- MAIN
def calibrate(corner, name, reference):
    logic = Logic(corner)
    decisions = Decisions(corner, name, reference)
    result = logic.run(decisions)
    rows = [f"{s[0]} {s[1]} {s[2]} {s[3]} {value} {levels['zq']:.5f} {levels['pun']:.5f} {levels['mid']:.5f}"
            for s, value, levels in decisions.log]
    (corner.folder / f"{name}_decisions.txt").write_text("select swap pd pu comp zq pun mid\n" + "\n".join(rows) + "\n")
    return result, decisions


def run(corner):
    netlist = pathlib.Path(corner.netlist).read_text(errors="replace")
    result, decisions = calibrate(corner, "calibration", reference=True)
    if result["zq_fail"]:
        raise BenchError(f"the calibration failed against 240 ohm: {result}")
    open_result, _ = calibrate(corner, "open", reference=False)

    x6 = corner.folder / "legs_x6.spice"
    x6.write_text(lane.parallel_cell(netlist, "pd_leg", LEGS) + "\n" + lane.parallel_cell(netlist, "pu_leg", LEGS) + "\n")
    ohms = leg_ohms(corner, [("pd", ["pd_leg_x6"], result["pd_code"], "pd"), ("pu", ["pu_leg_x6"], result["pu_code"], "pu")],
                    x6, "legs")
    figures = {
        "pulldown_ohm": ohms["pd"],
        "pullup_ohm": ohms["pu"],
        "pd_code": result["pd_code"],
        "pu_code": result["pu_code"],
        "pd_search_swap0": result["searches"][0],
        "pd_search_swap1": result["searches"][1],
        "pu_search_swap0": result["searches"][2],
        "pu_search_swap1": result["searches"][3],
        "decisions": len(decisions.log),
        "step_cap_ps": max(decisions.caps),
        "zq_fail": open_result["zq_fail"],
    }
    figures["pulldown_seeds_dev_pct"], figures["seed_settle_runs"] = seed_figures(corner, netlist)
    figures["seeds"] = len(SEEDS)
    return figures


def main():
    status = 0
    try:
        corner = Corner()
        figures = run(corner)
        print(f"# mismatch: delvtrand on every pd_leg device, normal with sigma 25 mV / sqrt(nfin), numpy seeds "
              f"{SEEDS[0]} to {SEEDS[-1]}")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except (BenchError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"zq: {error}", file=sys.stderr)
        status = 1
    except Exception:
        traceback.print_exc()
        status = 1
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
