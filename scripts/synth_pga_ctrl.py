#!/usr/bin/env python3
"""Phase control synthesis"""

import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SOURCE = REPO / "rtl" / "pga_ctrl.sv"
OUTPUT = REPO / "cells" / "pga_ctrl.spice"
TOP = "pga_ctrl"

PORTS = (
    "phi1", "phi1e", "phi2", "range_sel", "range16_sel", "rst_n",
    "sample", "sample_early", "amplify", "amplify_g1", "amplify_g4", "amplify_b", "short_b",
    "autozero", "noise_hold", "cm_select", "output_reset", "preset",
)
SUPPLY = {"VDD": "VDDD", "VSS": "VSS"}

# Every output leaves through this cell so that a level shifter sees a firm edge
OUTPUT_BUFFER = "sg13g2_buf_2"


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = cells / "spice" / "sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            sys.exit(f"error: kit file not found: {path}")
    return liberty, spice


def yosys_script(liberty, netlist_json):
    return "\n".join([
        # The kit's cells come first, since the RTL instances some of them by name
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        f"iopadmap -outpad {OUTPUT_BUFFER} A:X -bits",
        # Constants would need tie cells, the logic is expected to have none
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        "stat",
        f"write_json {netlist_json}",
        "",
    ])


def run_yosys(liberty, work):
    script = work / "synth.ys"
    netlist_json = work / "netlist.json"
    log = work / "yosys.log"
    script.write_text(yosys_script(liberty, netlist_json))
    env = dict(os.environ, TMPDIR="/tmp")
    print(f"synth: running yosys on {SOURCE.relative_to(REPO)}", flush=True)
    print(f"synth: dfflibmap and abc onto the kit cells, {OUTPUT_BUFFER} on each output", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(
            ["yosys", "-s", str(script)],
            stdout=handle, stderr=subprocess.STDOUT, env=env, check=False)
    if result.returncode != 0:
        sys.stderr.write(log.read_text()[-4000:])
        sys.exit(f"error: yosys failed with exit code {result.returncode}")
    return json.loads(netlist_json.read_text())


def kit_cell_ports(spice):
    ports = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    names = {}

    # Ports and named wires keep their names
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names[bit] = name
    for name, net in sorted(module["netnames"].items()):
        if not net["hide_name"] and len(net["bits"]) == 1:
            names.setdefault(net["bits"][0], name)

    # Internal nets are numbered in cell order
    count = 0
    for name, cell in sorted(module["cells"].items()):
        for bits in cell["connections"].values():
            for bit in bits:
                if not isinstance(bit, str) and bit not in names:
                    count += 1
                    names[bit] = f"net{count}"
    return names


def instance_lines(module, cell_ports):
    names = net_names(module)
    lines = []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            sys.exit(f"error: cell {name} of type {kind} is not a kit standard cell")
        nodes = []
        driven = []
        for pin in cell_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"error: pin {pin} of {name} is unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"error: pin {pin} of {name} is tied to constant {bit}")
            nodes.append(names[bit])
            if cell["port_directions"].get(pin) == "output":
                driven.append(names[bit])

        # Name each instance after its cell and the net it drives
        label = f"X{kind.removeprefix('sg13g2_')}_{driven[0]}"
        lines.append((label, f"{label} {' '.join(nodes)} {kind}"))
    return [line for _, line in sorted(lines)]


def check_outputs(module):
    drivers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    drivers[bit] = cell["type"]
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        driver = drivers.get(port["bits"][0])
        if driver != OUTPUT_BUFFER:
            sys.exit(f"error: output {name} is driven by {driver}, not {OUTPUT_BUFFER}")


def instanced_cells():
    """Kit cells that the RTL instances by name, as {instance: cell}"""
    pattern = re.compile(r"^\s*(?:\(\*.*?\*\)\s*)?(sg13g2_\w+)\s+(\w+)\s*\(", re.M)
    return {instance: kind for kind, instance in pattern.findall(SOURCE.read_text())}


def check_kept(module):
    """Every kit cell that the RTL instances by name is still in the netlist"""
    wanted = instanced_cells()
    if not wanted:
        sys.exit(f"error: {SOURCE.name} instances no kit cell, the late phase copies are missing")
    for instance, kind in sorted(wanted.items()):
        cell = module["cells"].get(instance)
        if cell is None or cell["type"] != kind:
            sys.exit(f"error: synthesis dropped {kind} {instance}")
        print(f"synth:   kept {kind} {instance}", flush=True)


def write_subcircuit(lines):
    text = [
        f"* {TOP} standard-cell netlist",
        "* Generated by scripts/synth_pga_ctrl.py from rtl/pga_ctrl.sv, do not edit by hand",
        "",
        f".subckt {TOP} {' '.join(PORTS)} VDDD VSS",
        *lines,
        f".ends {TOP}",
        "",
    ]
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(text))
    print(f"synth: wrote {OUTPUT.relative_to(REPO)} with {len(lines)} cells", flush=True)


def main():
    liberty, spice = kit_paths()
    print(f"synth: liberty {liberty}", flush=True)
    with tempfile.TemporaryDirectory(prefix="synth_pga_ctrl_", dir="/tmp") as folder:
        design = run_yosys(liberty, Path(folder))
    module = design["modules"].get(TOP)
    if module is None or not module["cells"]:
        sys.exit("error: synthesis gave an empty netlist")

    # Ports
    found = tuple(module["ports"])
    if found != PORTS:
        sys.exit(f"error: ports {found} differ from the expected order {PORTS}")

    # Cells
    print("synth: checking output buffers", flush=True)
    check_outputs(module)
    print("synth: checking the hand-placed cells", flush=True)
    check_kept(module)
    cell_ports = kit_cell_ports(spice)
    lines = instance_lines(module, cell_ports)
    counts = Counter(cell["type"] for cell in module["cells"].values())
    for kind, count in sorted(counts.items()):
        print(f"synth:   {kind} x{count}", flush=True)

    write_subcircuit(lines)


if __name__ == "__main__":
    main()
