#!/usr/bin/env python3
"""Phase control through the stock OpenROAD flow

Takes rtl/pga_ctrl.sv through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2 with the
design folder flow/pga_ctrl, on one thread, in a work folder of its own ($SIGNOFF_DIR/flow, or
build/flow when run by hand). The final timing is then read in OpenROAD once at the slow corner
and once at the fast one, each with the 5% derate of the constraints, once the final netlist
is seen to hold the delay gates of the late phase copies. The script prints
"setup_slack_ns", "hold_slack_ns" (the worst of both corners) and "route_violations" (the
detailed router's final count). Anything missing or unread ends it with a non-zero exit and no
figure.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "pga_ctrl"
CONFIG = DESIGN / "config.mk"
SDC = DESIGN / "constraint.sdc"
TIMING_SCRIPT = DESIGN / "final_timing.tcl"
PLATFORM = "ihp-sg13g2"
NICKNAME = "pga_ctrl"
TOOLS = ("make", "yosys", "openroad", "klayout")

# What a run leaves in its work folder
EARLIER_RUN = ("logs", "objects", "reports", "results", "flow.log", "timing_*")

# Stages of the stock flow, in order
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# Liberty of each timing corner, as config.mk gives them to the flow
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Delay gates of the late phase copies, instanced by name in the RTL
DELAY_CELL = "sg13g2_dlygate4sd3_1"
DELAY_GATES = tuple(f"{phase}_delay_{order}" for phase in ("phi1", "phi1e") for order in ("first", "second", "third"))

# A slack this large is OpenSTA's infinity, which means that no path was timed
NO_PATH_SLACK_NS = 1e6

# Result lines
SLACK_LINE = re.compile(r"(setup_slack_ns|hold_slack_ns) = (.*)")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")
ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-\d+\]\s+Number of violations = (\S+)")


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Result parsing
def read_slacks(text):
    """Setup and hold slack of one corner from the timing script's output"""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} is printed twice")
        if not NUMBER.fullmatch(value):
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        slack = float(value)
        if abs(slack) >= NO_PATH_SLACK_NS:
            raise FlowError(f"{name} is {value}, so no path was timed")
        found[name] = slack
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns") if name not in found]
    if missing:
        raise FlowError(f"no result line for {', '.join(missing)}")
    return found


def read_route_violations(text):
    """The detailed router's last violation count in its log"""
    counts = ROUTER_VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    last = counts[-1].rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise FlowError(f"garbled violation count: {counts[-1]!r}")
    return int(last)


def check_delay_gates(text):
    """The late phase copies' delay gates, each still in the final netlist as its kit cell"""
    found = dict((instance, kind) for kind, instance in
                 re.findall(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(", text, re.M))
    for name in DELAY_GATES:
        if name not in found:
            raise FlowError(f"the final netlist has lost the delay gate {name}")
        if found[name] != DELAY_CELL:
            raise FlowError(f"the delay gate {name} became {found[name]}")
    return len(DELAY_GATES)


# Flow
def run_stage(stage, work, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", stage]
    start = time.monotonic()
    progress(f"{stage}: {' '.join(command)}")
    with open(log, "a") as handle:
        handle.write(f"\n### {' '.join(command)}\n")
        handle.flush()
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-4000:])
        raise FlowError(f"{stage} failed with exit code {result.returncode}, log in {log}")
    progress(f"{stage}: done in {time.monotonic() - start:.0f} s")


def corner_timing(corner, work, results):
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    paths = {
        "PGA_CTRL_ODB": results / "6_final.odb",
        "PGA_CTRL_SPEF": results / "6_final.spef",
        "PGA_CTRL_LIBERTY": liberty,
        "PGA_CTRL_SDC": SDC,
    }
    for path in paths.values():
        if not path.is_file():
            raise FlowError(f"file not found: {path}")
    environment = dict(os.environ, **{name: str(path) for name, path in paths.items()},
                       PGA_CTRL_REPORT=str(work / f"timing_{corner}.rpt"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    progress(f"timing at the {corner} corner")
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True, check=False)
    log = work / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write((result.stdout + result.stderr)[-3000:])
        raise FlowError(f"openroad failed at the {corner} corner with exit code {result.returncode}, log in {log}")
    slacks = read_slacks(result.stdout)
    progress(f"{corner}: setup slack {slacks['setup_slack_ns']:.4f} ns, hold slack {slacks['hold_slack_ns']:.4f} ns")
    return slacks


def main():
    start = time.monotonic()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Work folder, emptied of an earlier run's results
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in EARLIER_RUN:
        for path in work.glob(name):
            shutil.rmtree(path) if path.is_dir() else path.unlink()
    log = work / "flow.log"
    progress(f"work folder {work}")

    # Stock flow
    for stage in STAGES:
        run_stage(stage, work, log)

    # Delay gates kept to the end
    results = work / "results" / PLATFORM / NICKNAME / "base"
    final_netlist = results / "6_final.v"
    if not final_netlist.is_file():
        raise FlowError(f"file not found: {final_netlist}")
    progress(f"final netlist holds all {check_delay_gates(final_netlist.read_text())} delay gates")

    # Final timing, one corner at a time
    slacks = [corner_timing(corner, work, results) for corner in CORNERS]

    # Detailed routing
    route_log = work / "logs" / PLATFORM / NICKNAME / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"file not found: {route_log}")
    violations = read_route_violations(route_log.read_text())

    progress(f"wall time {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {min(slack['setup_slack_ns'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold_slack_ns'] for slack in slacks):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
