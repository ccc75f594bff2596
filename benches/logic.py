#!/usr/bin/env python3
"""Phase control logic bench

Runs the self-checking bench and the reset test of pga_ctrl in Icarus Verilog, once on the RTL
and once on the netlist that Yosys makes from it on the kit's standard cells, and prints
"failures = N" and "reset_unknown = N" with the counts of both runs added. The self-checking bench
must have made checks against its reference model and against the first release's lines. A
missing tool, a compile error, a crash or a result line that is missing or garbled ends the
script with a non-zero exit and no figure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import synth_pga_ctrl  # noqa: E402

RTL = ROOT / "rtl" / "pga_ctrl.sv"
CHECK_BENCH = ROOT / "benches" / "pga_ctrl" / "pga_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "pga_ctrl" / "pga_ctrl_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "logic"
TOOLS = ("iverilog", "vvp", "yosys")

# Result lines
RESULT_LINE = re.compile(r"(\w+) = (.*)")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


# Result parsing
def read_counts(text, names):
    """Counts printed as 'name = N' lines, each name exactly once"""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not COUNT.fullmatch(value):
            raise BenchError(f"garbled result line: {line.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return found


def check_failures(text):
    """Failures of the self-checking bench, which must have made checks of both kinds"""
    counts = read_counts(text, ("checks", "first_release_checks", "failures"))
    if counts["checks"] == 0:
        raise BenchError("the self-checking bench made no check")
    if counts["first_release_checks"] == 0:
        raise BenchError("the self-checking bench made no check against the first release")
    return counts["failures"]


def reset_unknowns(text):
    """Unknown outputs of the reset test, which must have started from an unknown state"""
    counts = read_counts(text, ("samples", "start_unknown", "reset_unknown"))
    if counts["samples"] == 0:
        raise BenchError("the reset test took no sample")
    if counts["start_unknown"] == 0:
        raise BenchError("the reset test showed no unknown output before the reset")
    return counts["reset_unknown"]


# Tools
def run(command, folder, log_name):
    progress(" ".join(str(part) for part in command))
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                                check=False)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    log = folder / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write((result.stdout + result.stderr)[-3000:])
        raise BenchError(f"{command[0]} exited with code {result.returncode}, log in {log}")
    return result.stdout


def simulate(name, sources, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], folder, f"{name}_compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


# Netlist on the kit's cells
def synthesise(folder):
    liberty, _ = synth_pga_ctrl.kit_paths()
    netlist = folder / "pga_ctrl_netlist.v"
    script = folder / "synth.ys"
    script.write_text(synth_pga_ctrl.yosys_script(liberty, folder / "pga_ctrl_netlist.json")
                      + f"write_verilog -noattr {netlist}\n")
    run(["yosys", "-q", "-s", script], folder, "synth.log")
    if not netlist.is_file():
        raise BenchError("yosys wrote no netlist")
    return netlist


def cell_models(netlist, folder):
    """Run-time copy of the kit's Verilog models of the cells that a netlist or the RTL uses

    Icarus cannot compile some specify blocks elsewhere in the kit's file, so only the cells in
    use are copied, unchanged.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    library = kit / "sg13g2_stdcell.v"
    primitives = kit / "sg13g2_udp.v"
    for path in (library, primitives):
        if not path.is_file():
            raise BenchError(f"kit file not found: {path}")
    modules = {match.group(1): match.group(0) for match in
               re.finditer(r"^module\s+(\w+)\b.*?^endmodule\b", library.read_text(), re.S | re.M)}
    used = sorted(set(re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(sg13g2_\w+)\s+\S+\s*\(", netlist.read_text(), re.M)))
    if not used:
        raise BenchError("the netlist holds no kit cell")
    unknown = [name for name in used if name not in modules]
    if unknown:
        raise BenchError(f"no Verilog model for {', '.join(unknown)}")
    progress(f"netlist cells {', '.join(used)}")
    models = folder / f"sg13g2_cells_of_{netlist.stem}.v"
    models.write_text("`timescale 1ns/10ps\n\n" + "\n\n".join(modules[name] for name in used) + "\n")
    return [models, primitives]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", DEFAULT_FOLDER)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")

    # RTL, with the kit cells that it instances by name
    rtl_models = cell_models(RTL, folder)
    failures = {"rtl": check_failures(simulate("check_rtl", [CHECK_BENCH, RTL, *rtl_models], folder))}
    unknowns = {"rtl": reset_unknowns(simulate("reset_rtl", [RESET_BENCH, RTL, *rtl_models], folder))}

    # Synthesised netlist
    netlist = synthesise(folder)
    models = cell_models(netlist, folder)
    failures["netlist"] = check_failures(simulate("check_netlist", [CHECK_BENCH, netlist, *models], folder))
    unknowns["netlist"] = reset_unknowns(simulate("reset_netlist", [RESET_BENCH, netlist, *models], folder))

    for kind in ("rtl", "netlist"):
        progress(f"{kind}: failures {failures[kind]}, unknown outputs after reset {unknowns[kind]}")
    print(f"failures = {sum(failures.values())}")
    print(f"reset_unknown = {sum(unknowns.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
