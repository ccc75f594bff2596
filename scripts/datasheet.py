#!/usr/bin/env python3
"""Datasheet writer"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequence_stimulus  # noqa: E402

CONFIG = Path("signoff/lipfold.toml")
RUN = Path("build/signoff/lipfold")
CORE_RUN = Path("build/signoff/ota_core")
SCHEMATIC_RUN = Path("build/settle_schematic")
PENDING = Path("signoff/pending")
OUTPUT = Path("doc/datasheet.md")

WHOLE_RUN_COMMAND = "make test"
SCHEMATIC_COMMAND = "make settle-schematic"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

EXTRACTED = "extracted core, other blocks schematic"
EXTRACTED_ALONE = "extracted core"
SCHEMATIC = "schematic"
DRAWN_GDS = "drawn core's GDS"
MODEL_EXTRACTED = "model, fitted to the extracted core"
MODEL_SCHEMATIC = "model, fitted to the schematic"
NO_BENCH = "no bench in the configuration"

# Benches that hold no netlist of the PGA
NAMED_SOURCES = {"logic": "RTL and kit-cell netlist, Icarus", "flow": "routed standard cells, OpenROAD"}

# Model figures, in the order the model section lists them
MODEL_FIGURES = ["settle_model_ns", "settle_transistor_ns", "settle_error_pct", "a0_db", "gbw_mhz", "z1_mhz",
                 "real_mhz", "damping", "slew_v_per_us", "noise_g4_mv", "sfdr_g4_db"]

NOT_IN_RUN = "not in this run"


class DatasheetError(ValueError):
    pass


# Configuration
@dataclass
class Config:
    path: Path
    corners: list
    specs: list
    benches: dict
    library: dict
    cells: list

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        raise DatasheetError(f"{self.path}: no corner named {name}")

    @property
    def typical(self):
        typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise DatasheetError(f"{self.path}: expected one tt corner, found {len(typical)}")
        return typical[0]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


# Included files first, as signoff adds them up
def config_parts(path, root, seen=()):
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    part = read_toml(root / path)
    includes = part.get("include", [])
    parts = []
    for include in [includes] if isinstance(includes, str) else includes:
        parts += config_parts(include, root, (*seen, path))
    return parts + [part]


def read_config(path, root=ROOT):
    corners, specs, benches, cells, library = [], [], {}, [], {}
    for part in config_parts(str(path), root):
        corners += part.get("corner", [])
        specs += part.get("spec", [])
        cells += part.get("cell", [])
        library = part.get("library", library)
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
    names = [spec["name"] for spec in specs]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is used twice")
    return Config(Path(path), corners, specs, benches, library, cells)


# SPICE reading
# Lines are joined at their + continuations and lowered, since ngspice ignores case. A deck's
# first line is its title, whatever it holds.
def spice_lines(path, title=False):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    lines, control = [], False
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_target(line):
    names = [token for token in line.split()[1:] if "=" not in token]
    return names[-1] if names else None


@dataclass
class Netlist:
    definitions: dict
    top: set


def read_netlist(path, root, netlist, seen=None, title=False):
    seen = seen if seen is not None else set()
    if path in seen:
        return netlist
    seen.add(path)
    inside = None
    for line in spice_lines(path, title):
        words = line.split()
        if words[0] in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = root / name if (root / name).is_file() else path.parent / name
            if not target.is_file():
                raise DatasheetError(f"{path}: included file {name} is missing")
            read_netlist(target, root, netlist, seen)
        elif words[0] == ".subckt":
            inside = words[1]
            netlist.definitions.setdefault(inside, set())
        elif words[0] == ".ends":
            inside = None
        elif words[0].startswith("x"):
            target = instance_target(line)
            if target:
                (netlist.definitions[inside] if inside else netlist.top).add(target)
    return netlist


# Source labels
def drawn_cells(config):
    drawn = {cell["name"].lower() for cell in config.cells if cell.get("layout")}
    if config.library.get("layout"):
        drawn |= {name.lower() for name in config.library.get("cells", [])}
    return drawn


def library_files(config, root):
    files = []
    pattern = config.library.get("schematic")
    for name in config.library.get("cells", []):
        if isinstance(pattern, str):
            files.append(root / pattern.format(cell=name))
    for cell in config.cells:
        schematic = cell.get("schematic", [])
        files += [root / name for name in ([schematic] if isinstance(schematic, str) else schematic)]
    if isinstance(pattern, list):
        files += [root / name for name in pattern]
    return files


def reached_cells(netlist, drawn):
    reached, queue = set(), list(netlist.top)
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        reached.add(name)
        if name not in drawn:
            queue += netlist.definitions.get(name, ())
    return reached


def netlist_source(reached, drawn, library):
    if not reached & drawn:
        return SCHEMATIC
    others = (reached & library) - drawn
    return EXTRACTED if others else EXTRACTED_ALONE


def bench_source(config, bench, root=ROOT):
    drawn = drawn_cells(config)
    library = {name.lower() for name in config.library.get("cells", [])}
    name = bench["name"]
    if name in NAMED_SOURCES:
        return NAMED_SOURCES[name]
    if "deck" in bench:
        netlist = Netlist({}, set())
        for path in library_files(config, root):
            read_netlist(path, root, netlist)
        netlist.top = set()
        read_netlist(root / bench["deck"], root, netlist, title=True)
        return netlist_source(reached_cells(netlist, drawn), drawn, library)
    cells = bench.get("cell", [])
    cells = {cell.lower() for cell in ([cells] if isinstance(cells, str) else cells)}
    if name == "model":
        return MODEL_EXTRACTED if cells & drawn else MODEL_SCHEMATIC
    if cells:
        return netlist_source(cells, drawn, library)
    layouts = [cell["layout"] for cell in config.cells if cell.get("layout")]
    if config.library.get("layout"):
        layouts += [config.library["layout"].format(cell=cell) for cell in config.library.get("cells", [])]
    if any(layout in bench.get("command", "") for layout in layouts):
        return DRAWN_GDS
    raise DatasheetError(f"bench {name}: no rule gives the source of its figures")


def bench_sources(config, root=ROOT):
    return {name: bench_source(config, bench, root) for name, bench in config.benches.items()}


def row_source(spec, sources):
    return sources.get(spec["figure"].split(".")[0], NO_BENCH)


# Run files
@dataclass
class Entry:
    row: str
    where: str
    corner: str
    value: float
    unit: str


def need(path, command=None):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing" + (f", so run `{command}` first" if command else ""))


def read_values(path, config, command=WHOLE_RUN_COMMAND):
    need(path, command)
    rows = {spec["name"]: spec for spec in config.specs}
    corners = sorted((corner["name"] for corner in config.corners), key=len, reverse=True)
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {','.join(VALUES_HEADER)} missing")
    entries = []
    for line_number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = record
        if row not in rows:
            raise DatasheetError(f"{path}:{line_number}: row {row} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value {text!r} is not finite")
        corner = next((name for name in corners if where == name or where.startswith((name + " ", name + ","))),
                      None)
        if corner is None:
            raise DatasheetError(f"{path}:{line_number}: {where!r} names no corner of {config.path}")
        if unit != rows[row].get("unit", ""):
            raise DatasheetError(f"{path}:{line_number}: unit {unit!r} of row {row} is not the configuration's "
                                 f"{rows[row].get('unit', '')!r}, so the run is of another configuration")
        entries.append(Entry(row, where, corner, value, unit))
    return entries


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path, config, command=WHOLE_RUN_COMMAND):
    need(path, command)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: table header missing")
    labels = {}
    for spec in config.specs:
        labels.setdefault(spec.get("about", spec["name"]), []).append(spec["name"])
    status = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: not a row of {len(TABLE_HEADER)} cells")
        names = [name for name in labels.get(cells[0], []) if name not in status]
        if not names:
            raise DatasheetError(f"{path}:{line_number}: row {cells[0]!r} is not in {config.path}")
        status[names[0]] = cells[7]
    return status


def read_report(path, command=WHOLE_RUN_COMMAND):
    need(path, command)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: cannot parse ({error})") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report


# Printed figures of a bench's runs
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(folder):
    figures = {}
    for log in ("command.log", "run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


# Pending list
def read_pending(path):
    need(path)
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, separator, reason = line.partition("  ")
        if not separator or not reason.strip():
            raise DatasheetError(f"{path}:{number}: no reason after {key!r}")
        items.append((key.strip(), reason.strip()))
    return items


# Numbers and limits
def number(value):
    text = f"{value:.6g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def volts(value):
    text = number(value)
    return text if "." in text or "e" in text else text + ".0"


# Four significant digits, and three of the distance to the nearest bound, so that a gain of
# 0.99996 against 0.99 to 1.01 does not print as 1.000.
def figure(value, spec=None):
    if value == 0:
        return "0"
    if not 1e-3 <= abs(value) < 1e6:
        return number(float(f"{value:.4g}"))
    decimals = 3 - math.floor(math.log10(abs(value)))
    if spec and ("min" in spec or "max" in spec):
        distance = abs(margin(spec, value))
        if distance > 0:
            decimals = max(decimals, 2 - math.floor(math.log10(distance)))
    text = f"{value:.{min(max(decimals, 0), 10)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def with_unit(value, unit, spec=None):
    return f"{figure(value, spec)} {unit}".strip()


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {with_unit(spec['max'], unit)}"
    elif "min" in spec:
        text = f"at least {with_unit(spec['min'], unit)}"
    elif "max" in spec:
        text = f"at most {with_unit(spec['max'], unit)}"
    else:
        text = "none, recorded only"
    return text + (" (stretch)" if spec.get("stretch") else "")


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst_entry(spec, entries):
    return min(entries, key=lambda entry: margin(spec, entry.value))


def conditions_text(spec, config):
    names = spec.get("corners", [corner["name"] for corner in config.corners])
    corners = [config.corner(name) for name in names]
    at = spec.get("at", {})
    temps = at.get("temp", [corner["temp"] for corner in corners])
    temps = temps if isinstance(temps, list) else [temps]
    supplies = [corner["vdd"] for corner in corners]
    if len(names) == 1:
        text = f"{names[0]} only"
    else:
        text = f"{len(names)} corners"
    supply = (f"{volts(min(supplies))} V" if min(supplies) == max(supplies)
              else f"{volts(min(supplies))} to {volts(max(supplies))} V")
    heat = f"{number(min(temps))} C" if min(temps) == max(temps) else f"{number(min(temps))} to {number(max(temps))} C"
    text += f", {supply}, {heat}"
    if "temp" in at:
        text += " (temperature set for the row)"
    if "samples" in spec:
        statistic = spec.get("statistic")
        text += f", {spec['samples']} mismatch samples"
        text += f", {statistic.replace('3sigma', '3 sigma about the mean')}" if statistic else ", every sample"
    return text


def spread_text(entries, unit, spec=None):
    values = [entry.value for entry in entries]
    return f"{figure(min(values), spec)} to {with_unit(max(values), unit, spec)}"


def qualifier(entry):
    return entry.where[len(entry.corner):].strip(" ,")


def typical_text(spec, entries, typical):
    chosen = [entry for entry in entries if entry.corner == typical]
    if not chosen:
        return NOT_IN_RUN if not entries else f"not run at {typical}"
    unit = chosen[0].unit
    if len(chosen) == 1:
        return with_unit(chosen[0].value, unit, spec)
    if spec.get("statistic"):
        return f"{spread_text(chosen, unit, spec)}, {qualifier(chosen[0]).replace('3sigma', 'mean -/+ 3 sigma')}"
    samples = all(re.fullmatch(r"sample \d+", qualifier(entry)) for entry in chosen)
    noun = "samples" if samples else "values"
    if not ("min" in spec or "max" in spec):
        return f"{spread_text(chosen, unit, spec)} over {len(chosen)} {noun}"
    worst = worst_entry(spec, chosen)
    side = "least" if "min" in spec and margin(spec, worst.value) == worst.value - spec["min"] else "greatest"
    return f"{with_unit(worst.value, unit, spec)} ({qualifier(worst)}), {side} of {len(chosen)} {noun}"


def worst_text(spec, entries, typical):
    if not entries:
        return NOT_IN_RUN
    corners = {entry.corner for entry in entries}
    if not ("min" in spec or "max" in spec):
        return f"no limit, {spread_text(entries, entries[0].unit, spec)}"
    if corners == {typical}:
        return f"{typical} only"
    if len({entry.value for entry in entries}) == 1:
        return f"{with_unit(entries[0].value, entries[0].unit, spec)} at every corner"
    worst = worst_entry(spec, entries)
    return f"{with_unit(worst.value, worst.unit, spec)}, {worst.where}"


def status_text(status):
    if status is None:
        return NOT_IN_RUN
    return re.sub(r" on the [\w ]+?(?=( \(|$))", "", status)


# Revisions
def git(*arguments, root=ROOT):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def blob_hashes(commit, paths, cache, root=ROOT):
    listing = git("ls-tree", "-r", commit, "--", *paths, root=root)
    blobs = {}
    for line in listing.splitlines():
        info, _, path = line.partition("\t")
        blobs[path] = info.split()[2]
    hashes = {}
    for path, blob in blobs.items():
        if blob not in cache:
            content = subprocess.run(["git", "cat-file", "blob", blob], cwd=root, capture_output=True).stdout
            cache[blob] = hashlib.sha256(content).hexdigest()
        hashes[path] = cache[blob]
    return hashes


# The run records the hash of each input file, so the revisions whose files hash the same are
# the ones it may have been made on. Only the first-parent line counts, since a merged branch
# holds older files between the merge and the revisions that made them.
def run_revision(report, root=ROOT):
    inputs = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    head = git("rev-parse", "--short", "HEAD", root=root).strip()
    if not inputs:
        return None, "The run records no input files, so its revision is not known."
    commits = git("rev-list", "--first-parent", "HEAD", root=root).split()
    cache, newest, oldest = {}, None, None
    for commit in commits:
        if blob_hashes(commit, list(inputs), cache, root) == inputs:
            newest = newest or commit
            oldest = commit
        elif newest:
            break
    working = all((root / path).is_file() and hashlib.sha256((root / path).read_bytes()).hexdigest() == digest
                  for path, digest in inputs.items())
    if newest is None:
        where = "the working tree" if working else "no committed revision and not the working tree"
        return None, f"Its recorded input files match {where}, so its revision is not known."
    newest_short = git("rev-parse", "--short", newest, root=root).strip()
    oldest_short = git("rev-parse", "--short", oldest, root=root).strip()
    if oldest == newest:
        text = f"Its recorded input files are those of revision {newest_short}"
    else:
        text = f"Its recorded input files are those of every revision from {oldest_short} to {newest_short}"
    if newest_short != head:
        text += f", and not those of the current revision {head}, so the run does not describe it"
    elif not working:
        text += ", but the working tree has changed them since"
    return oldest_short, text + f", and this page names the run by {oldest_short}."


# Settling comparison
def settle_table(whole, schematic, corners, sources):
    names = [f"{row}, {name}" for row in ("settle_g4", "settle_g1")
             for name in ("schematic", "extracted" if sources.get(row, "").startswith("extracted")
                          else sources.get(row, NO_BENCH))]
    lines = ["| Corner | " + " | ".join(names) + " |", "|---|---|---|---|---|"]
    for corner in corners:
        cells = []
        for row in ("settle_g4", "settle_g1"):
            for entries in (schematic, whole):
                found = [entry for entry in entries if entry.row == row and entry.where == corner]
                cells.append(with_unit(found[0].value, found[0].unit) if found else NOT_IN_RUN)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


# Revision line of a run, then a line for each simulated file changed since it
def recorded_revision(path):
    if not path.is_file():
        return "an unrecorded revision"
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise DatasheetError(f"{path}: first line is not a revision")
    changed = len([line for line in lines[1:] if line.strip()])
    return lines[0].strip() + (f" with uncommitted changes to {changed} simulated files" if changed else "")


def picture_revision(path, root=ROOT):
    return git("log", "-1", "--format=%h", "--", str(path), root=root).strip() or "an uncommitted state"


# Document
def read_block_diagram(root=ROOT):
    text = (root / "README.md").read_text()
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.S | re.M)
    if not match:
        raise DatasheetError("README.md: no block diagram under its Block diagram heading")
    return match.group(1)


def port_lines(config):
    supplies = [corner["vdd"] for corner in config.corners]
    logic = [corner.get("params", {}).get("vddd") for corner in config.corners]
    if None in logic:
        raise DatasheetError(f"{config.path}: a corner has no vddd")
    low, high = min(supplies), max(supplies)
    middle_low, middle_high = low / 2, high / 2

    # Port levels of the user guide's port table, as absolute voltages over the supply range
    ports = [
        ("VDDA, VSSA", "supply", f"{volts(low)} to {volts(high)} V", "analog supply and ground"),
        ("VDDD", "supply", f"{volts(min(logic))} to {volts(max(logic))} V", "pga_ctrl and level-shifter inputs"),
        ("VINP, VINN", "input", f"{volts(middle_low - 0.6)} to {volts(middle_high + 0.6)} V",
         "differential input of 2 Vpp at gain 1 or 0.5 Vpp at gain 4, VOCM +/- 0.5 V with the common mode "
         "within VOCM +/- 0.1 V"),
        ("VOUTP, VOUTN", "output", f"{volts(middle_low - 0.55)} to {volts(middle_high + 0.55)} V",
         "VOCM +/- 0.55 V to the SAR sampling network, which must stop tracking at least 3 ns before PHI2 "
         "falls at the pin"),
        ("VCMI", "input", "1.0 V", "OTA input common mode and top-plate sampling level"),
        ("VOCM", "input", f"{volts(middle_low)} to {volts(middle_high)} V", "output common mode, VDDA/2"),
        ("IBIAS", "input", "10 uA into the pin", "reference current into a diode-connected NMOS"),
        ("PHI1, PHI1E, PHI2", "input", f"0 to {volts(max(logic))} V, VDDD logic",
         "sample, early sample and amplify phases"),
        ("RANGE", "input", f"0 to {volts(max(logic))} V, VDDD logic",
         "0 for gain 1, 1 for gain 4, taken at the rising edge of PHI1"),
        ("RST_N", "input", f"0 to {volts(max(logic))} V, VDDD logic",
         "asynchronous reset of pga_ctrl, gain 1 after reset, presets the CMFB"),
    ]
    lines = ["| Port | Direction | Range | Use |", "|---|---|---|---|"]
    lines += [f"| {port} | {direction} | {level} | {use} |" for port, direction, level, use in ports]
    return lines


def timing_lines(entries, typical):
    stimulus = sequence_stimulus
    margins = [entry for entry in entries if entry.row == "sar_hold_margin" and entry.corner == typical]
    hold = (f"{with_unit(margins[0].value, margins[0].unit)} after the SAR stand-in opens at {typical}, "
            f"so {number(margins[0].value - stimulus.SAR_EARLY)} ns after PHI2 falls at the pin"
            if margins else NOT_IN_RUN)
    rows = [
        ("Period", f"{number(stimulus.PERIOD)} ns (1 MS/s)", "design value"),
        ("PHI1 high", f"0 to {number(stimulus.PHI1_FALL)} ns", "design value"),
        ("PHI1E falls", f"{number(stimulus.PHI1E_FALL)} ns, "
                        f"{number(stimulus.PHI1_FALL - stimulus.PHI1E_FALL)} ns before PHI1", "design value"),
        ("PHI2 high", f"{number(stimulus.PHI2_RISE)} to {number(stimulus.PHI2_FALL)} ns", "design value"),
        ("Edges at the pins", f"{number(stimulus.EDGE)} ns", "design value"),
        ("RANGE", "registered at the rising edge of PHI1", "design value"),
        ("SAR stops tracking", f"at least {number(stimulus.SAR_EARLY)} ns before PHI2 falls at the pin",
         "requirement on the SAR, the benches use exactly this edge"),
        ("Flip switches open", hold, "simulated, sar_hold_margin of `make test`"),
    ]
    lines = ["| Event | Time | Source |", "|---|---|---|"]
    lines += [f"| {event} | {time} | {source} |" for event, time, source in rows]
    return lines


def corner_lines(config):
    lines = ["| Corner | MOS | Passives | VDDA | VDDD | Temperature |", "|---|---|---|---|---|---|"]
    for corner in config.corners:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else (
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {volts(corner['vdd'])} V | "
                     f"{volts(corner.get('params', {}).get('vddd', float('nan')))} V | {number(corner['temp'])} C |")
    return lines


@dataclass
class Inputs:
    config: Config
    entries: list
    status: dict
    report: dict
    schematic: list
    schematic_revision: str
    pending: list
    core_report: dict | None


def read_inputs(root=ROOT, config_path=CONFIG):
    config = read_config(config_path, root)
    report = read_report(root / RUN / "report.json")
    entries = read_values(root / RUN / "spec" / "values.csv", config)
    status = read_table(root / RUN / "spec" / "table.md", config)
    for entry in entries:
        if entry.row not in status:
            raise DatasheetError(f"row {entry.row} has figures in values.csv but no line in table.md")
    schematic = read_values(root / SCHEMATIC_RUN / "spec" / "values.csv", config, SCHEMATIC_COMMAND)
    schematic_revision = recorded_revision(root / SCHEMATIC_RUN / "revision.txt")
    pending = read_pending(root / PENDING)
    core_path = root / CORE_RUN / "report.json"
    core_report = read_report(core_path) if core_path.is_file() else None
    return Inputs(config, entries, status, report, schematic, schematic_revision, pending, core_report)


def row_lines(inputs, sources):
    config = inputs.config
    typical = config.typical
    lines = ["| Row | Limit | Conditions | Typical, " + typical + " | Worst, where | Status | Source |",
             "|---|---|---|---|---|---|---|"]
    for spec in config.specs:
        entries = [entry for entry in inputs.entries if entry.row == spec["name"]]
        cells = [spec["name"], limit_text(spec), conditions_text(spec, config), typical_text(spec, entries, typical),
                 worst_text(spec, entries, typical), status_text(inputs.status.get(spec["name"])),
                 row_source(spec, sources)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def model_lines(inputs, run_folder, sources):
    config = inputs.config
    if "model" not in config.benches:
        return [f"The model's figures are {NOT_IN_RUN}, because the configuration has no model bench yet."]
    folder = run_folder / "spec" / "model"
    if not folder.is_dir():
        return [f"The model's figures are {NOT_IN_RUN}, which holds no model bench folder."]
    corners = [corner["name"] for corner in config.corners if (folder / corner["name"]).is_dir()]
    figures = {corner: printed_figures(folder / corner) for corner in corners}
    names = [name for name in MODEL_FIGURES if any(name in found for found in figures.values())]
    names += sorted({name for found in figures.values() for name in found} - set(names))
    if not names:
        raise DatasheetError(f"{folder}: the model bench printed no figure")
    lines = [f"The model bench (`{config.benches['model'].get('command', 'model')}`, "
             f"{sources['model']}) printed these figures in the same run.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(figure(figures[corner][name]) if name in figures[corner]
                                                  else "not printed" for corner in corners) + " |")
    return lines


def write_plots(inputs, run_folder, output_folder, run_name, sources):
    import plots

    corners = [corner["name"] for corner in inputs.config.corners]
    step = output_folder / "datasheet_step_g4.png"
    plots.step_corners(run_folder / "spec", "settle_g4", corners, step,
                       f"Gain-4 step, {sources.get('settle_g4', NO_BENCH)}, {run_name.replace('`', '')}")
    loop = output_folder / "datasheet_loop_g1.png"
    plots.loop_corners(run_folder / "spec", corners, loop,
                       f"Gain-1 loop gain, {sources.get('loop_g1', NO_BENCH)}, {run_name.replace('`', '')}")
    return step, loop


def document(inputs, root=ROOT, run_folder=None, output_folder=None):
    run_folder = run_folder or root / RUN
    output_folder = output_folder or root / OUTPUT.parent
    config = inputs.config
    sources = bench_sources(config, root)
    typical = config.typical
    head = git("rev-parse", "--short", "HEAD", root=root).strip()
    dirty = bool(git("status", "--porcelain", "--untracked-files=no", root=root).strip())
    revision, revision_text = run_revision(inputs.report, root)
    run_name = f"`{WHOLE_RUN_COMMAND}` on the inputs of {revision}" if revision else f"`{WHOLE_RUN_COMMAND}`"
    verdict = f"SIGNOFF {inputs.report['verdict']}"
    corners = [corner["name"] for corner in config.corners]
    step, loop = write_plots(inputs, run_folder, output_folder, run_name, sources)
    print(f"drew {step.name} and {loop.name}", file=sys.stderr)

    lines = [
        "# lipfold-pga datasheet",
        "",
        "<!-- Generated by `make datasheet` (scripts/datasheet.py), do not edit by hand. -->",
        "",
        "lipfold-pga is a fully differential switched-capacitor programmable-gain amplifier on IHP SG13G2. "
        "It drives the input of a 12-bit SAR ADC at 1 MS/s with a gain of 1 (2 Vpp input) or 4 (0.5 Vpp input), "
        "chosen by the RANGE pin, and settles to 0.012% of a 2 Vpp output step within 250 ns from VDDA = 3.0 to "
        "3.6 V and -40 to 125 C. A bottom-plate-sampled flip-around capacitor array feeds a PMOS-input "
        "folded-cascode OTA whose cascodes are gain-boosted, and each booster is placed for settling.",
        "",
        f"`make datasheet` wrote this page at revision {head}" + (" with uncommitted changes" if dirty else "")
        + f" from the whole run that `{WHOLE_RUN_COMMAND}` left in `build/signoff/lipfold`, which runs "
        f"`signoff run {config.path}`. {revision_text} That run ended {verdict}. "
        f"The schematic settling figures come from `{SCHEMATIC_COMMAND}` on revision {inputs.schematic_revision}.",
        "",
        "## Block diagram",
        "",
        "```",
        read_block_diagram(root),
        "```",
        "",
        "## Ports",
        "",
        "The ranges are the design values of the ports over the supply range, with VOCM at VDDA/2. "
        "They are not simulated limits.",
        "",
        *port_lines(config),
        "",
        "## Timing",
        "",
        "The phases come from the benches' stimulus at 1 MS/s. A RANGE change during PHI2 takes effect from "
        "the next sample. The flip switches open after PHI2 falls, through pga_ctrl and the level shifters, "
        "so a SAR that still tracked then would hold an output that the broken loop is already moving.",
        "",
        *timing_lines(inputs.entries, typical),
        "",
        "## Corners",
        "",
        "Every corner sets the process of the MOS devices and of the passives, the supplies and the temperature.",
        "",
        *corner_lines(config),
        "",
        "## Specification",
        "",
        f"Each row below is a row of the specification, with its figures from {run_name}. The typical figure "
        f"is at {typical}, and the worst is the one nearest the limit, with where it was found. The source says "
        "which netlist made the figure. A bench that holds the drawn core simulates its extracted netlist "
        "with every other block at the schematic level, and signoff's own table calls such a figure schematic. "
        f"A row whose figure is missing says {NOT_IN_RUN}.",
        "",
        *row_lines(inputs, sources),
        "",
    ]

    # Rows run at fewer corners
    limited = [spec for spec in config.specs if "corners" in spec]
    if limited:
        lines += ["These rows run at fewer corners than the others.", "", "| Row | Corners | Reason |", "|---|---|---|"]
        lines += [f"| {spec['name']} | {', '.join(spec['corners'])} | "
                  f"{spec.get('reason', 'the configuration gives none')} |" for spec in limited]
        lines.append("")

    # Settling
    lines += [
        "## Settling",
        "",
        "The settling time runs from the 50% point of PHI2 at the pin to the last exit from the 0.012% band "
        "around the final value, which is read at the end of an amplify phase lengthened to 1 us. The table "
        f"gives settle_g4 and settle_g1 on the schematic core, from `{SCHEMATIC_COMMAND}` on revision "
        f"{inputs.schematic_revision}, beside the figures of {run_name} "
        f"({sources.get('settle_g4', NO_BENCH)}).",
        "",
        *settle_table(inputs.entries, inputs.schematic, corners, sources),
        "",
        f"![Gain-4 step at the four corners]({step.name})",
        "",
        f"The gain-4 step at the four corners, drawn from the settle_g4 records of {run_name} "
        f"({sources.get('settle_g4', NO_BENCH)}).",
        "",
    ]

    # Stability
    lines += [
        "## Loop gain",
        "",
        f"![Gain-1 loop gain at the four corners]({loop.name})",
        "",
        f"The gain-1 loop gain at the four corners, drawn from the loop_g1 records of {run_name} "
        f"({sources.get('loop_g1', NO_BENCH)}).",
        "",
    ]

    # Noise and SFDR
    lines += ["## Noise and SFDR", ""]
    lines += [
        "ngspice has no periodic noise analysis and its devices are silent in a transient, so the gain-4 noise "
        "is an estimate. It adds the sampled kT/C to the amplify-phase noise from a .noise run, and ignores "
        "how the switching folds noise.",
        "",
    ]
    for name, what in (("noise_g4", "The gain-4 output noise at 125 C"), ("sfdr_g4", "The gain-4 SFDR")):
        spec = next((spec for spec in config.specs if spec["name"] == name), None)
        if spec is None:
            continue
        entries = [entry for entry in inputs.entries if entry.row == name]
        if entries:
            values = listed([f"{with_unit(entry.value, entry.unit)} at {entry.where}" for entry in entries])
            lines.append(f"{what} is {values}, against {limit_text(spec)}, from {run_name} "
                         f"({row_source(spec, sources)}).")
        else:
            lines.append(f"{what} is {NOT_IN_RUN}, against {limit_text(spec)}.")
        lines.append("")
    if not any(entry.row == "noise_g4" for entry in inputs.entries):
        lines += ["The design notes keep an earlier estimate in their section Gain-4 noise estimate.", ""]

    # Model
    lines += ["## Model", "", *model_lines(inputs, run_folder, sources), ""]
    model_step = output_folder / "model_step.png"
    if model_step.is_file():
        lines += [f"![Model step]({model_step.name})", "",
                  f"The model's step, drawn by `make model` and committed at revision "
                  f"{picture_revision(model_step.relative_to(root), root)}.", ""]
    else:
        lines += ["The model's step picture comes from `make model`, which has not drawn it yet.", ""]

    # Offset
    offsets = [entry for entry in inputs.entries if entry.row == "offset_g4"]
    lines += ["## Offset", ""]
    if offsets:
        values = [entry.value for entry in offsets]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0
        unit = offsets[0].unit
        lines.append(f"The untrimmed output offset at gain 4, (plus + minus)/2, is {figure(min(values))} to "
                     f"{with_unit(max(values), unit)} over {len(values)} mismatch samples at {offsets[0].corner}, "
                     f"with a mean of {with_unit(mean, unit)} and a sigma of {with_unit(sigma, unit)}. The row "
                     f"offset_g4 records it from the gain_error bench of {run_name} "
                     f"({sources.get('gain_error', NO_BENCH)}) and binds nothing.")
    else:
        lines.append(f"The untrimmed output offset (row offset_g4) is {NOT_IN_RUN}.")
    lines.append("")

    # Drawn core
    lines += ["## Drawn core", ""]
    if inputs.core_report:
        core = inputs.core_report
        checks = core.get("checks", {})
        found = [f"{name.upper()} {re.sub(r' in [^ ]+$', '', item['text'])}" for name in ("drc", "lvs", "pex")
                 for item in checks.get(name, {}).get("items", [])]
        gds = [digest for path, digest in core.get("inputs", {}).items() if path.endswith(".gds")]
        same = gds and gds == [digest for path, digest in inputs.report.get("inputs", {}).items()
                               if path.endswith(".gds")]
        lines.append(f"`signoff run signoff/ota_core.toml`, also from `{WHOLE_RUN_COMMAND}`, ended SIGNOFF "
                     f"{core['verdict']} on the drawn core with "
                     + (", ".join(found) if found else "no DRC, LVS or extraction item") + ". "
                     + ("Both runs read the same GDS." if same else "The two runs did not read the same GDS."))
    else:
        lines.append(f"The drawn core's own run is {NOT_IN_RUN}.")
    lines += [
        "",
        "![Drawn core](ota_core_layout.png)",
        "",
        "The drawn core, ota_main at the left and the booster column at the right, from `make layout-picture`, "
        f"committed at revision {picture_revision(Path('doc/ota_core_layout.png'), root)}.",
        "",
        "![Booster bias sweep](boost_sweep.png)",
        "",
        "Gain-4 settling against the pair placement as each booster's bias is swept, from `make boost-sweep` "
        "at ss_3v0_125 and ff_3v6_m40 on the extracted core of revision 4842716. The booster bias sweep "
        "document gives the tables.",
        "",
    ]

    # Open items
    lines += ["## Open items and known exceptions", "",
              "These items stand on the pending list, which every whole run prints.", "",
              "| Item | Reason |", "|---|---|"]
    for key, reason in inputs.pending:
        item = f"row {key.split(':')[-1]}" if ":spec:" in key else key
        lines.append(f"| {item} | {reason} |")
    lines.append("")
    exception = [reason for key, reason in inputs.pending if key == "gate_rating"]
    if exception:
        found = re.search(r"up to ([0-9.]+ V) at VDDA = ([0-9.]+ V)", exception[0])
        seen = f"up to {found.group(1)} at VDDA = {found.group(2)}" if found else "more than the rating"
        lines += [f"The gate rating is a known exception and is not fixed. The level-shifter and driver stages "
                  f"that swing a gate rail to rail see {seen}, above the kit's 3.3 V gate rating for thick-oxide "
                  "devices, as the item above gives. " + swing_text(run_folder, config, run_name, sources), ""]
    return "\n".join(lines)


# Largest switch-line swing that the convert bench prints at each corner
def swing_text(run_folder, config, run_name, sources):
    folder = run_folder / "spec" / "convert"
    swings = [(corner["name"], printed_figures(folder / corner["name"]).get("gate_voltage_max_v"))
              for corner in config.corners]
    swings = [(corner, value) for corner, value in swings if value is not None]
    if not swings:
        return f"The convert bench's largest switch-line swing is {NOT_IN_RUN}."
    values = listed([f"{figure(value)} V at {corner}" for corner, value in swings])
    return (f"The largest swing of any switch line, gate_voltage_max_v of the convert bench in {run_name} "
            f"({sources.get('convert', NO_BENCH)}), is {values}.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        print(f"reading {RUN}, {SCHEMATIC_RUN} and {CONFIG}", file=sys.stderr)
        inputs = read_inputs()
        text = document(inputs, output_folder=Path(arguments.output).parent)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
