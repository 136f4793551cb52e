#!/usr/bin/env python3
# ============================================================================
# run_flow.py  routes the sequencer in ORFS and times it
# ============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = "ihp-sg13g2"
DESIGN = "bw_seq"
CORNERS = ("slow", "fast")
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CELL_MODELS = PDK_ROOT / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
BENCH_FIGURES = ("errors", "checks", "unknown_outputs")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the flow left no {path.name}")
    return path.read_text(errors="replace")


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its report and its log."""
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    stray = [line for line in drc_report.splitlines()
             if line.strip() and not re.match(r"^(violation type:|\s+srcs:|\s+bbox = )", line)]
    if stray:
        raise FlowError(f"unreadable line in the route DRC report: {stray[0]!r}")
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("no violation count in the route log")
    if int(counts[-1]) != listed:
        raise FlowError(f"route log gives {counts[-1]} violations, DRC report lists {listed}")
    return listed


def timing_slacks(report):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    sections = dict(re.findall(r"^== (\w+)\n(.*?)(?=^== |\Z)", report, re.MULTILINE | re.DOTALL))
    for name in ("annotation", "check_setup", "paths", "worst"):
        if name not in sections:
            raise FlowError(f"timing report lacks its {name} section")

    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", sections["annotation"], re.MULTILINE)
    loaded = re.search(r"^loaded unannotated drivers: (\d+)", sections["annotation"], re.MULTILINE)
    if not partial or not loaded:
        raise FlowError("timing report lacks the parasitic annotation counts")
    if int(partial.group(1)) or int(loaded.group(1)):
        raise FlowError("timing report has loaded nets without parasitics")
    if sections["check_setup"].strip():
        raise FlowError(f"check_setup complains: {sections['check_setup'].strip().splitlines()[0]}")

    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sections["worst"], re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing report gives {len(found)} worst {kind} slacks")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so nothing was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def worst_slacks(per_corner):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in per_corner.values()),
            min(hold for _, hold in per_corner.values()))


def bench_figures(output):
    values = {}
    for name in BENCH_FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"gate-level bench printed {name} {len(found)} times")
        values[name] = int(found[0])
    return values


# ---------------------------------------------------------------- tools

def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def tool_environment(work):
    # A make above this script passes its jobserver and flags down; ORFS
    # must start clean.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(FLOW_HOME=str(FLOW_HOME), PLATFORM_DIR=str(FLOW_HOME / "platforms" / PLATFORM),
               SEQ_SDC_FILE=str(FLOW / "bw_seq.sdc"), WORK_HOME=str(work))
    return env


def run_orfs(work, env):
    for folder in WORK_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "finish"], work / "orfs.log", env=env)


def time_corner(corner, results, work, env):
    report = work / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    corner_env = dict(env, SEQ_CORNER=corner, SEQ_RESULTS_DIR=str(results),
                      SEQ_TIMING_REPORT=str(report))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
        work / f"timing_{corner}.log", env=corner_env)
    return timing_slacks(read_report(report))


def gate_simulation(results, work):
    """The testbench on the routed netlist, with the kit's cell models."""
    folder = work / "gate"
    folder.mkdir(exist_ok=True)
    netlist, renamed = re.subn(r"^module bw_seq\b", "module bw_seq_netlist",
                               read_report(results / "6_final.v"), flags=re.MULTILINE)
    if renamed != 1:
        raise FlowError("routed netlist does not define bw_seq exactly once")
    (folder / "bw_seq_netlist.v").write_text(netlist)

    # The cells' specify blocks use forms Icarus does not support; the run is
    # a zero-delay functional one.
    sources = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v",
               folder / "bw_seq_netlist.v", ROOT / "rtl" / "bw_seq.sv", ROOT / "tb" / "bw_seq_tb.sv"]
    run(["iverilog", "-g2012", "-gno-specify", "-DGATE_NETLIST", "-o", "bw_seq_gate.vvp"]
        + [str(path) for path in sources], folder / "iverilog.log", cwd=folder)
    run(["vvp", "-n", "bw_seq_gate.vvp"], folder / "vvp.log", cwd=folder)
    return bench_figures(read_report(folder / "vvp.log"))


# ---------------------------------------------------------------- main

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    env = tool_environment(work)

    start = time.monotonic()
    run_orfs(work, env)
    flow_wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_cpu = usage.ru_utime + usage.ru_stime

    violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                  read_report(logs / "5_2_route.log"))

    per_corner = {corner: time_corner(corner, results, work, env) for corner in CORNERS}
    setup, hold = worst_slacks(per_corner)
    gate = gate_simulation(results, work)

    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"flow run: {flow_wall:.0f} s wall, {flow_cpu:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for name in BENCH_FIGURES:
        print(f"gate_{name} = {gate[name]}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"run_flow: {error}")
