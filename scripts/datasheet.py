#!/usr/bin/env python3
"""Datasheet writer"""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
import sequence_stimulus as stimulus  # noqa: E402
from source_labels import CONFIG, NO_BENCH, bench_labels, read_config, row_label  # noqa: E402
from source_labels import LabelError as DatasheetError  # noqa: E402

CORE_CONFIG = Path("signoff/ota_core.toml")
RUN = Path("build/signoff/lipfold")
CORE_RUN = Path("build/signoff/ota_core")
SCHEMATIC_RUN = Path("build/settle_schematic")
REVISION = Path("build/test_revision.txt")
PENDING = Path("signoff/pending")
OUTPUT = Path("doc/datasheet.md")
TEMPLATE = ROOT / "scripts" / "datasheet_page.md"

WHOLE_COMMAND = "make test"
SCHEMATIC_COMMAND = "make settle-schematic"
RELEASE = "1.1"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NOT_IN_RUN = "not in this run"
OWN = "the project's own"

# Ranges with their design values, the feedback factors from the plan
Range = namedtuple("Range", "gain range16 range input feedback")
RANGES = [Range(1, "0", "0", "2 Vpp", 0.93), Range(4, "0", "1", "0.5 Vpp", 0.233),
          Range(16, "1", "x", "0.125 Vpp", 0.056)]

# Length of the gain-16 step plot, past the 480 ns of settle_g16
STEP_G16_NS = 520

# SAR load of every closed-loop bench, and the rows whose figures hold only with it
SAR_LOAD = "2 pF"
LOADED = {"phase_margin_g1": f"with the {SAR_LOAD} SAR load tracking in PHI2"}

# Rows of the gain-16 range, by name or by the gain their about text names
GAIN16 = re.compile(r"_g16$|\bgain[- ]16\b|\bgain (\d+, )+16\b")

# Model figures, in the order the model section lists them
MODEL_FIGURES = ["settle_model_ns", "settle_transistor_ns", "settle_error_pct", "a0_db", "gbw_mhz", "z1_mhz",
                 "real_mhz", "damping", "slew_v_per_us", "noise_g4_mv", "sfdr_g4_db", "settle_g16_model_ns",
                 "settle_g16_transistor_ns", "settle_error_g16_pct", "noise_g16_mv"]


# Run files
Entry = namedtuple("Entry", "row where corner value unit")


def need(path, command=None):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing" + (f", so run `{command}` first" if command else ""))


# One line of `git describe --always --dirty`, which the make target takes before its run
def read_revision(path, command):
    need(path, command)
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) != 1 or not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9._/+-]*", lines[0].strip()):
        raise DatasheetError(f"{path} holds no revision, so run `{command}` again")
    return lines[0].strip().replace("-dirty", " with uncommitted changes")


def read_values(path, config, command=WHOLE_COMMAND):
    need(path, command)
    units = {spec["name"]: spec.get("unit", "") for spec in config.specs}
    corners = sorted((corner["name"] for corner in config.corners), key=len, reverse=True)
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {','.join(VALUES_HEADER)} missing")
    entries = []
    for number, record in enumerate(records[1:], start=2):
        place = f"{path}:{number}"
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{place}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = record
        if row not in units:
            raise DatasheetError(f"{place}: row {row} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text!r} is not finite")
        corner = next((name for name in corners if re.match(re.escape(name) + r"($|[ ,])", where)), None)
        if corner is None:
            raise DatasheetError(f"{place}: {where!r} names no corner of {config.path}")
        if unit != units[row]:
            raise DatasheetError(f"{place}: unit {unit!r} of row {row} is not the configuration's "
                                 f"{units[row]!r}, so the run is of another configuration")
        entries.append(Entry(row, where, corner, value, unit))
    return entries


# Status of each row, from signoff's table, which names a row by its about text
def read_table(path, config, command=WHOLE_COMMAND):
    need(path, command)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line[1:-1].split("|")] if line[0] == line[-1] == "|" else None
             for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: table header missing")
    status = {}
    for number, found in enumerate(cells[2:], start=3):
        if found is None or len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        names = [spec["name"] for spec in config.specs
                 if spec.get("about", spec["name"]) == found[0] and spec["name"] not in status]
        if not names:
            raise DatasheetError(f"{path}:{number}: row {found[0]!r} is not in {config.path}")
        status[names[0]] = found[7]
    return status


def read_report(path):
    need(path, WHOLE_COMMAND)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: cannot parse ({error})") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report


# Figures that a bench printed as name = value lines
def printed_figures(folder):
    figures = {}
    for log in ("command.log", "run.log", "post.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def read_pending(path):
    need(path)
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip() and not line.startswith("#"):
            key, separator, reason = line.partition("  ")
            if not separator or not reason.strip():
                raise DatasheetError(f"{path}:{number}: no reason after {key!r}")
            items.append((key.strip(), reason.strip()))
    return items


# Numbers and limits
def number(value):
    return f"{value:.6g}".replace("e-0", "e-").replace("e+0", "e")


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
    if spec and ("min" in spec or "max" in spec) and margin(spec, value) != 0:
        decimals = max(decimals, 2 - math.floor(math.log10(abs(margin(spec, value)))))
    text = f"{value:.{min(max(decimals, 0), 10)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def with_unit(value, unit, spec=None):
    return f"{figure(value, spec)} {unit}".strip()


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def span(low, high, unit):
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def limit_text(spec, own=False):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {with_unit(spec['max'], unit)}"
    elif "min" in spec:
        text = f"at least {with_unit(spec['min'], unit)}"
    else:
        text = f"at most {with_unit(spec['max'], unit)}" if "max" in spec else "none, recorded only"
    marks = ["stretch"] * bool(spec.get("stretch")) + [OWN] * own
    return text + (f" ({', '.join(marks)})" if marks else "")


def margin(spec, value):
    bounds = [value - spec["min"]] if "min" in spec else []
    return min(bounds + [spec["max"] - value] if "max" in spec else bounds)


def conditions_text(spec, config):
    names = spec.get("corners", [corner["name"] for corner in config.corners])
    corners = [config.corner(name) for name in names]
    temps = spec.get("at", {}).get("temp", [corner["temp"] for corner in corners])
    temps = temps if isinstance(temps, list) else [temps]
    supplies = [corner["vdd"] for corner in corners]
    text = f"{names[0]} only" if len(names) == 1 else f"{len(names)} corners"
    text += f", {span(volts(min(supplies)), volts(max(supplies)), 'V')}"
    text += f", {span(number(min(temps)), number(max(temps)), 'C')}"
    text += " (temperature set for the row)" if "temp" in spec.get("at", {}) else ""
    text += f", {LOADED[spec['name']]}" if spec["name"] in LOADED else ""
    if "samples" in spec:
        statistic = spec.get("statistic")
        text += f", {spec['samples']} mismatch samples, "
        text += statistic.replace("3sigma", "3 sigma about the mean") if statistic else "every sample"
    return text


def spread_text(entries, spec):
    values = [entry.value for entry in entries]
    return f"{figure(min(values), spec)} to {with_unit(max(values), entries[0].unit, spec)}"


def typical_text(spec, entries, typical):
    chosen = [entry for entry in entries if entry.corner == typical]
    if not chosen:
        return f"not run at {typical}" if entries else NOT_IN_RUN
    if len(chosen) == 1:
        return with_unit(chosen[0].value, chosen[0].unit, spec)
    qualifiers = [entry.where[len(entry.corner):].strip(" ,") for entry in chosen]
    if spec.get("statistic"):
        return f"{spread_text(chosen, spec)}, {qualifiers[0].replace('3sigma', 'mean -/+ 3 sigma')}"
    noun = "samples" if all(re.fullmatch(r"sample \d+", text) for text in qualifiers) else "values"
    if not ("min" in spec or "max" in spec):
        return f"{spread_text(chosen, spec)} over {len(chosen)} {noun}"
    worst = min(chosen, key=lambda entry: margin(spec, entry.value))
    side = "least" if "min" in spec and margin(spec, worst.value) == worst.value - spec["min"] else "greatest"
    return (f"{with_unit(worst.value, worst.unit, spec)} ({worst.where[len(worst.corner):].strip(' ,')}), "
            f"{side} of {len(chosen)} {noun}")


def worst_text(spec, entries, typical):
    if not entries:
        return NOT_IN_RUN
    if not ("min" in spec or "max" in spec):
        return f"no limit, {spread_text(entries, spec)}"
    if {entry.corner for entry in entries} == {typical}:
        return f"{typical} only"
    if len({entry.value for entry in entries}) == 1:
        return f"{with_unit(entries[0].value, entries[0].unit, spec)} at every corner"
    worst = min(entries, key=lambda entry: margin(spec, entry.value))
    return f"{with_unit(worst.value, worst.unit, spec)}, {worst.where}"


# signoff's status without its own netlist words, since the source column gives the netlist
def status_text(status):
    return NOT_IN_RUN if status is None else re.sub(r" on the [\w ]+?(?=( \(|$))", "", status)


# Files the writer makes itself
OWN_OUTPUTS = ("doc/datasheet.md", "doc/datasheet_step_g4.png", "doc/datasheet_step_g16.png",
               "doc/datasheet_loop_g1.png")


def git(*arguments, root=ROOT):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def committed(path, root=ROOT):
    revision = git("log", "-1", "--format=%h", "--", str(path), root=root)
    return f"committed at revision {revision}" if revision else "not committed yet"


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# Inputs
Run = namedtuple("Run", "config labels report entries status")
Inputs = namedtuple("Inputs", "whole core revision schematic schematic_revision pending")


# A sign-off run of one configuration. The whole PGA's run must be there, and the drawn core's
# files are read when present.
def read_run(folder, config_path, root, required):
    config = read_config(config_path, root)
    report, values, status = folder / "report.json", folder / "spec" / "values.csv", folder / "spec" / "table.md"
    run = Run(config, bench_labels(config, root), read_report(report) if required or report.is_file() else None,
              read_values(values, config) if required or values.is_file() else [],
              read_table(status, config) if required or status.is_file() else {})
    for entry in run.entries:
        if entry.row not in run.status:
            raise DatasheetError(f"row {entry.row} has figures in {values} but no line in table.md")
    return run


def read_inputs(root=ROOT, config_path=CONFIG, core_config_path=CORE_CONFIG):
    revision = read_revision(root / REVISION, WHOLE_COMMAND)
    whole = read_run(root / RUN, config_path, root, True)
    core = read_run(root / CORE_RUN, core_config_path, root, False)
    schematic = read_values(root / SCHEMATIC_RUN / "spec" / "values.csv", whole.config, SCHEMATIC_COMMAND)
    schematic_revision = read_revision(root / SCHEMATIC_RUN / "revision.txt", SCHEMATIC_COMMAND)
    return Inputs(whole, core, revision, schematic, schematic_revision, read_pending(root / PENDING))


# Sections
def typical_corner(config):
    typical = [corner["name"] for corner in config.corners if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{config.path}: expected one tt corner, found {len(typical)}")
    return typical[0]


def gain16(spec):
    return bool(GAIN16.search(spec["name"]) or GAIN16.search(spec.get("about", "")))


def own(spec, config):
    return spec["name"] in config.own


# Rows of a run, all of them or those that pick holds
def row_lines(run, pick=lambda spec: True):
    typical = typical_corner(run.config)
    rows = []
    for spec in filter(pick, run.config.specs):
        entries = [entry for entry in run.entries if entry.row == spec["name"]]
        rows.append([spec["name"], limit_text(spec, own(spec, run.config)), conditions_text(spec, run.config),
                     typical_text(spec, entries, typical), worst_text(spec, entries, typical),
                     status_text(run.status.get(spec["name"])), row_label(spec, run.labels)])
    return table(["Row", "Limit", "Conditions", f"Typical, {typical}", "Worst, where", "Status", "Source"], rows)


def timing_lines(run, typical):
    margins = [entry for entry in run.entries if entry.row == "sar_hold_margin" and entry.corner == typical]
    hold = NOT_IN_RUN if not margins else (
        f"{with_unit(margins[0].value, margins[0].unit)} after the SAR stand-in opens at {typical}, so "
        f"{number(margins[0].value - stimulus.SAR_EARLY)} ns after PHI2 falls at the pin")
    design = "design value"
    return table(["Event", "Time", "Source"], [
        ["Period", f"{number(stimulus.PERIOD)} ns (1 MS/s)", design],
        ["PHI1 high", f"0 to {number(stimulus.PHI1_FALL)} ns", design],
        ["PHI1E falls", f"{number(stimulus.PHI1E_FALL)} ns, {number(stimulus.PHI1_FALL - stimulus.PHI1E_FALL)} ns "
         "before PHI1", design],
        ["PHI2 high", f"{number(stimulus.PHI2_RISE)} to {number(stimulus.PHI2_FALL)} ns", design],
        ["Edges at the pins", f"{number(stimulus.EDGE)} ns", design],
        ["RANGE", "registered at the rising edge of PHI1", design],
        ["RANGE16", "registered with RANGE at the rising edge of PHI1, low after reset", design],
        ["Autozero switches open, gain 16",
         f"when PHI1E falls, {number(stimulus.PHI1_FALL - stimulus.PHI1E_FALL)} ns before PHI1", design],
        ["Output reset closes, gain 16", "when PHI1 falls, after the autozero switches open", design],
        ["SAR starts tracking",
         f"from the rise of PHI2 at the pin, {SAR_LOAD} a side, holding the last sample until then",
         "requirement on the SAR, the load of every closed-loop bench"],
        ["SAR stops tracking", f"at least {number(stimulus.SAR_EARLY)} ns before PHI2 falls at the pin",
         "requirement on the SAR, the benches use exactly this edge"],
        ["Flip switches open", hold, f"sar_hold_margin of the whole run ({run.labels.get('typ', NO_BENCH)})"]])


def corner_lines(config):
    rows = []
    for corner in config.corners:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        rows.append([corner["name"], corner["process"], res if res == cap else f"res {res}, cap {cap}",
                     f"{volts(corner['vdd'])} V", f"{volts(corner.get('params', {}).get('vddd', math.nan))} V",
                     f"{number(corner['temp'])} C"])
    return table(["Corner", "MOS", "Passives", "VDDA", "VDDD", "Temperature"], rows)


def settle_lines(inputs, corners):
    rows = []
    for corner in corners:
        cells = []
        for name in ("settle_g4", "settle_g1", "settle_g16"):
            for entries in (inputs.schematic, inputs.whole.entries):
                found = [entry for entry in entries if entry.row == name and entry.where == corner]
                cells.append(with_unit(found[0].value, found[0].unit) if found else NOT_IN_RUN)
        rows.append([corner, *cells])
    return table(["Corner", "settle_g4, schematic", "settle_g4, whole run", "settle_g1, schematic",
                  "settle_g1, whole run", "settle_g16, schematic", "settle_g16, whole run"], rows)


# One figure of a range's row, the typical one with the worst beside it where they differ
def range_figure(run, name, typical):
    spec = next((spec for spec in run.config.specs if spec["name"] == name), None)
    if spec is None:
        return f"no row {name} in the configuration, so {NOT_IN_RUN}"
    entries = [entry for entry in run.entries if entry.row == name]
    if not entries:
        return f"{name} {NOT_IN_RUN}"
    found, worst = typical_text(spec, entries, typical), worst_text(spec, entries, typical)
    if worst != f"{typical} only" and not worst.startswith("no limit"):
        found += f", worst {worst}"
    return f"{found} ({name})"


# The three ranges, with the settling, noise and offset rows of each from the whole run
def range_lines(run, typical, run_text):
    rows, names = [], []
    for each in RANGES:
        cells = []
        for quantity in ("settle", "noise", "offset"):
            names.append(f"{quantity}_g{each.gain}")
            cells.append(range_figure(run, names[-1], typical))
        rows.append([each.gain, each.range16, each.range, each.input, number(each.feedback), *cells])
    found = {entry.row for entry in run.entries}
    specs = [spec for name in names for spec in run.config.specs if spec["name"] == name and name in found]
    sources = {}
    for spec in specs:
        sources.setdefault(row_label(spec, run.labels), []).append(spec["name"])
    text = listed([f"{listed(rows_of)} ({label})" for label, rows_of in sources.items()])
    return [*table(["Gain", "RANGE16", "RANGE", "Input, differential", "Feedback factor, plan",
                    f"Settling, {typical}", f"Noise at 125 C, {typical}", f"Offset, {typical}"], rows), "",
            f"The input ranges, gains and feedback factors are design values, the feedback factors those of "
            f"the plan. The other figures come from {run_text}, {text}." if sources else
            "The input ranges, gains and feedback factors are design values, the feedback factors those of "
            "the plan. The whole run holds none of the ranges' settling, noise or offset figures."]


# Rows of the gain-16 range, which the specification gives no limits for
def gain16_text(run):
    specs = [spec for spec in run.config.specs if gain16(spec)]
    if not specs:
        return "The configuration holds no gain-16 row, so no gain-16 figure is in this run."
    owned = [spec["name"] for spec in specs if own(spec, run.config)]
    locked = [spec["name"] for spec in specs if not own(spec, run.config)]
    text = (f"The specification gives no gain-16 limits, so the project sets its own. {listed(owned)} "
            f"{'is a row' if len(owned) == 1 else 'are rows'} of {run.config.path} beside the specification's "
            f"included rows, and each limit says so." if owned else "")
    if locked:
        text += (f" {listed(locked)} {'is a row' if len(locked) == 1 else 'are rows'} of the specification's "
                 "included file that the table lists here because it names gain 16.")
    return text.strip()


def model_lines(run, folder):
    if "model" not in run.config.benches or not folder.is_dir():
        return [f"The model's figures are {NOT_IN_RUN}."]
    corners = [corner["name"] for corner in run.config.corners if (folder / corner["name"]).is_dir()]
    figures = {corner: printed_figures(folder / corner) for corner in corners}
    names = [name for name in MODEL_FIGURES if any(name in found for found in figures.values())]
    names += sorted({name for found in figures.values() for name in found} - set(names))
    if not names:
        raise DatasheetError(f"{folder}: the model bench printed no figure")
    return [f"The model bench (`{run.config.benches['model'].get('command', 'model')}`, {run.labels['model']}) "
            "printed these figures in the whole run.", "",
            *table(["Figure", *corners], [[name, *(figure(figures[corner][name]) if name in figures[corner]
                                                   else "not printed" for corner in corners)] for name in names])]


def offset_text(run):
    offsets = [entry for entry in run.entries if entry.row == "offset_g4"]
    if len(offsets) < 2:
        return f"The untrimmed output offset (row offset_g4) needs two samples, and the whole run holds {len(offsets)}."
    values, unit = [entry.value for entry in offsets], offsets[0].unit
    return (f"The untrimmed output offset at gain 4, (plus + minus)/2, is {spread_text(offsets, None)} over "
            f"{len(values)} mismatch samples at {offsets[0].corner}, with a mean of "
            f"{with_unit(statistics.mean(values), unit)} and a sigma of {with_unit(statistics.stdev(values), unit)}. "
            f"The row offset_g4 records it from the gain_error bench of the whole run "
            f"({run.labels.get('gain_error', NO_BENCH)}) and binds nothing.")


# Gain-16 offset with the offset sample, and the offset that it takes away
def offset_g16_text(run, typical):
    parts = []
    for name, what in (("offset_g16", "The gain-16 output offset with the offset sample"),
                       ("uncancelled_offset_g16", "The gain-16 output offset that the offset sample takes away")):
        spec = next((spec for spec in run.config.specs if spec["name"] == name), None)
        if spec is None:
            parts.append(f"{what} has no row {name} in the configuration, so it is {NOT_IN_RUN}.")
            continue
        entries = [entry for entry in run.entries if entry.row == name]
        if not entries:
            parts.append(f"{what} (row {name}) is {NOT_IN_RUN}.")
            continue
        found = typical_text(spec, entries, typical)
        bound = f"against {limit_text(spec, own(spec, run.config))}" if "min" in spec or "max" in spec else \
            "recorded without a limit"
        parts.append(f"{what} is {found}, {bound}. It is row {name}, from the {spec['figure'].split('.')[0]} "
                     f"bench of the whole run ({row_label(spec, run.labels)}).")
    return " ".join(parts)


def core_text(core, whole):
    if core.report is None:
        return f"The drawn core's run left no report in {CORE_RUN}, so its verdict is not known."
    found = [f"{name.upper()} {re.sub(r' in [^ ]+$', '', item['text'])}" for name in ("drc", "lvs", "pex")
             for item in core.report.get("checks", {}).get(name, {}).get("items", [])]
    gds = [[digest for path, digest in report.get("inputs", {}).items() if path.endswith(".gds")]
           for report in (core.report, whole.report)]
    return (f"The drawn core's run ended SIGNOFF {core.report['verdict']} with "
            f"{', '.join(found) if found else 'no DRC, LVS or extraction item'}. It "
            f"{'read' if gds[0] and gds[0] == gds[1] else 'did not read'} the same GDS as the whole run.")


# Largest switch-line swing that the convert bench prints at each corner
def gate_text(run, run_folder):
    swings = [(corner["name"], printed_figures(run_folder / "spec" / "convert" / corner["name"]))
              for corner in run.config.corners]
    swings = [f"{figure(found['gate_voltage_max_v'])} V at {corner}" for corner, found in swings
              if "gate_voltage_max_v" in found]
    return ("The gate rating is a known exception and is not fixed. The level-shifter and driver stages that swing a "
            "gate rail to rail see more than the kit's 3.3 V gate rating for thick-oxide devices. The largest swing "
            f"of any switch line, gate_voltage_max_v of the convert bench in the whole run "
            f"({run.labels.get('convert', NO_BENCH)}), is {listed(swings) if swings else NOT_IN_RUN}.")


def document(inputs, root=ROOT, run_folder=None, output_folder=None):
    run_folder = run_folder or root / RUN
    output_folder = output_folder or root / OUTPUT.parent
    whole, core = inputs.whole, inputs.core
    config = whole.config
    typical = typical_corner(config)
    corners = [corner["name"] for corner in config.corners]
    label = whole.labels.get

    # Plots of the whole run
    # The gain-16 step comes from the bench of the settle_g16 row, at that row's corners.
    settle16 = next((spec for spec in config.specs if spec["name"] == "settle_g16"), None)
    bench16 = settle16["figure"].split(".")[0] if settle16 else None
    corners16 = settle16.get("corners", corners) if settle16 else []
    for corner in corners:
        need(run_folder / "spec" / "settle_g4" / corner / "settle.txt", WHOLE_COMMAND)
        need(run_folder / "spec" / "loop_g1" / corner / "loop.txt", WHOLE_COMMAND)
    for corner in corners16:
        need(run_folder / "spec" / bench16 / corner / "settle.txt", WHOLE_COMMAND)

    # Revision of the page
    # The page's own outputs are left out, so that writing it again does not mark it as changed.
    page = git("rev-parse", "--short", "HEAD", root=root)
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", *[f":!{name}" for name in OWN_OUTPUTS],
           root=root):
        page += " with uncommitted changes"

    # Plots
    step, loop = output_folder / "datasheet_step_g4.png", output_folder / "datasheet_loop_g1.png"
    plots.step_corners(run_folder / "spec", "settle_g4", corners, step,
                       f"Gain-4 step, {label('settle_g4', NO_BENCH)}, {WHOLE_COMMAND} at {inputs.revision}")
    plots.loop_corners(run_folder / "spec", corners, loop,
                       f"Gain-1 loop gain, {label('loop_g1', NO_BENCH)}, {WHOLE_COMMAND} at {inputs.revision}")
    step16 = output_folder / "datasheet_step_g16.png"
    if settle16:
        plots.step_corners(run_folder / "spec", bench16, corners16, step16,
                           f"Gain-16 step, {label(bench16, NO_BENCH)}, {WHOLE_COMMAND} at {inputs.revision}",
                           length=STEP_G16_NS * 1e-9)
        step16_text = [f"![Gain-16 step at every corner]({step16.name})", "",
                       f"The gain-16 step at every corner, from the {bench16} records of the whole run of revision "
                       f"{inputs.revision} ({label(bench16, NO_BENCH)})."]
    else:
        step16_text = f"The gain-16 step is {NOT_IN_RUN}, since the configuration has no settle_g16 row."

    # Parts of the page
    run = f"the whole run of revision {inputs.revision}"
    runs = [["whole run", f"`{WHOLE_COMMAND}`, `signoff run {config.path}`", inputs.revision,
             f"SIGNOFF {whole.report['verdict']}"],
            ["drawn core's run", f"`{WHOLE_COMMAND}`, `signoff run {core.config.path}`", inputs.revision,
             f"SIGNOFF {core.report['verdict']}" if core.report else NOT_IN_RUN],
            ["schematic settling run", f"`{SCHEMATIC_COMMAND}`", inputs.schematic_revision, "no verdict, a simulation"]]
    limited = [[spec["name"], ", ".join(spec["corners"]), spec.get("reason", "the configuration gives none")]
               for spec in config.specs if "corners" in spec]
    noise = []
    for name, what in (("noise_g4", "The gain-4 output noise at 125 C"), ("sfdr_g4", "The gain-4 SFDR"),
                       ("noise_g16", "The gain-16 output noise at 125 C")):
        specs = [spec for spec in config.specs if spec["name"] == name]
        if not specs:
            noise.append(f"{what} has no row {name} in the configuration, so it is {NOT_IN_RUN}.")
        for spec in specs:
            values = [f"{with_unit(entry.value, entry.unit)} at {entry.where}"
                      for entry in whole.entries if entry.row == name]
            found = f"{listed(values)}, against {limit_text(spec, own(spec, config))}, in" if values else "not in"
            noise.append(f"{what} (row {name}) is {found} {run} ({row_label(spec, whole.labels)}).")
    model = model_lines(whole, run_folder / "spec" / "model")
    for name, what in (("model_step.png", "gain-4 step"), ("model_step_g16.png", "gain-16 step")):
        if (output_folder / name).is_file():
            model += ["", f"![Model {what}]({name})", "", f"The model's {what}, drawn by `make model`, "
                      f"{committed((output_folder / name).relative_to(root), root)}."]
    pending = [[f"row {key.split(':')[-1]}" if ":spec:" in key else key, reason] for key, reason in inputs.pending]
    parts = {
        "release": RELEASE, "runs": table(["Run", "Command", "Revision", "Ended"], runs), "page": page,
        "stale": "" if page == inputs.revision else f" The whole run is of revision {inputs.revision}, so a change "
                 "made since then is not in its figures.",
        "block_diagram": readme_part("Block diagram", "```", "\n```", root),
        "ports": readme_part("Ports", r"\|", r"\n(?=## )", root), "timing": timing_lines(whole, typical),
        "corners": corner_lines(config), "run": run, "typical": typical,
        "rows": row_lines(whole, lambda spec: not gain16(spec)), "ranges": range_lines(whole, typical, run),
        "gain16_rows": row_lines(whole, gain16) if any(map(gain16, config.specs)) else "",
        "gain16": gain16_text(whole), "config": config.path,
        "offset_g16": offset_g16_text(whole, typical),
        "limited": ["These rows run at fewer corners than the others.", "",
                    *table(["Row", "Corners", "Reason"], limited)] if limited else "",
        "settle_label": label("settle_g4", NO_BENCH), "settling": settle_lines(inputs, corners), "step": step.name,
        "step_g16": step16_text,
        "loop": loop.name, "loop_label": label("loop_g1", NO_BENCH), "noise": "\n\n".join(noise), "model": model,
        "offset": offset_text(whole), "core": core_text(core, whole), "core_config": core.config.path,
        "core_rows": row_lines(core), "layout_picture": committed(Path("doc/ota_core_layout.png"), root),
        "pending": table(["Item", "Reason"], pending),
        "gate": gate_text(whole, run_folder) if any(key == "gate_rating" for key, _ in inputs.pending) else ""}
    text = TEMPLATE.read_text().format(**{key: "\n".join(part) if isinstance(part, list) else part
                                          for key, part in parts.items()})
    return re.sub(r"\n{3,}", "\n\n", text).rstrip("\n") + "\n"


# Block diagram and port table of the user guide, which the page repeats
def readme_part(heading, start, end, root=ROOT):
    match = re.search(rf"^## {heading}\s*\n+({start}.*?{end})", (root / "README.md").read_text(), re.S | re.M)
    if not match:
        raise DatasheetError(f"README.md: no {heading.lower()} under its {heading} heading")
    return match.group(1).rstrip("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        print(f"reading {RUN}, {CORE_RUN}, {SCHEMATIC_RUN}, {REVISION} and {CONFIG}", file=sys.stderr)
        text = document(read_inputs(), output_folder=Path(arguments.output).parent)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
