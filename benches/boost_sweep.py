"""Booster bias sweep"""

import concurrent.futures
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pole_zero  # noqa: E402

# Swept current sources
# The scale multiplies the finger count of the tail and of both folded current sources together,
# so each folded branch keeps half the tail current and every finger keeps the unit width that
# bias_gen mirrors to. A tail scaled alone would starve the folded branches above 1.9 times.
SOURCES = {
    "boost_n": ("xtail", "xsinka", "xsinkb"),
    "boost_p": ("xtail", "xsrca", "xsrcb"),
}
SCALES = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
NOMINAL_TAIL_UA = 40.0

# Transient readings
SETTLE_DECK = ROOT / "benches" / "settle_g4.sp"
SETTLE_STIMULUS = ROOT / "benches" / "include" / "settle_g4_stimulus.spice"
SETTLE_FRACTION = 1.2e-4
ERROR_DELAY = 125e-9

# Two points at once, each running its decks one after another
WORKERS = 2

# Printed table
TITLE = re.compile(r"^Booster bias sweep at (\S+), schematic$")
COLUMNS = ("booster", "scale", "tail_ua", "crossover_g1_mhz", "damping", "real_g1", "zero_g1",
           "error_125ns_pct", "settle_ns")
HEADER = ("booster  scale  tail  crossover  damping    real    zero      error  settling",
          "                (uA)      (MHz)             (fc)    (fc)        (%)      (ns)")
ROW = ("{booster:8} {scale:5.2f} {tail_ua:5.0f} {crossover_g1_mhz:10.2f} {damping:8.4f} {real_g1:7.4f} "
       "{zero_g1:7.4f} {error_125ns_pct:+10.5f} {settle_ns:9.2f}")
NOTES = (
    "fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.",
    "tail is the nominal 40 uA times the scale, and error is the gain-4 step error 125 ns after PHI2",
    "rises, in % of the final value.",
)


class SweepError(ValueError):
    pass


# Core that the sweep reaches
# The sweep scales boost_n and boost_p where they are defined, which reaches the PGA only while
# ota_core instances them. Magic's flat extraction of a drawn core holds neither, so the run needs
# the schematic (signoff sim --schematic), and any other netlist is an error.
CORE = "ota_core"


def require_schematic_core(text):

    # Continuation lines joined
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Subcircuits instanced in each definition of the core
    definitions = []
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == CORE
            if inside:
                definitions.append(set())
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names:
                definitions[-1].add(names[-1].lower())

    # Both boosters inside every definition
    if not definitions:
        raise SweepError(f"{CORE}: found 0 definitions in the netlist, need at least one")
    for instanced in definitions:
        missing = sorted(set(SOURCES) - instanced)
        if missing:
            raise SweepError(f"{CORE} in the netlist instances no {', '.join(missing)}, so it is not the schematic "
                             "and the sweep would move nothing: run it with signoff sim --schematic")


# Netlist copy with one booster's sources scaled
# signoff writes a listed cell's subcells into its block as well, so the netlist holds a copy of
# each booster inside ota_core and one of its own. Every copy must be the same, and all are scaled.
def scale_cell(text, cell, devices, scale):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if not starts:
        raise SweepError(f"{cell}: found 0 definitions in the netlist, need at least one")

    # Each definition's body
    bodies = []
    for start in starts:
        index = start + 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise SweepError(f"{cell}: no .ends")
        bodies.append((start, index))
    if len({tuple(lines[start:end]) for start, end in bodies}) != 1:
        raise SweepError(f"{cell}: found {len(starts)} definitions in the netlist that differ, need one or copies of one")

    # Swept devices in every copy
    for start, end in bodies:
        found = set()
        for index in range(start + 1, end):
            fields = lines[index].split()
            if fields and fields[0].lower() in devices:
                name = fields[0].lower()
                if name in found:
                    raise SweepError(f"{cell}: device {name} appears twice")
                found.add(name)
                lines[index] = scale_device(lines[index], cell, scale)
        missing = sorted(set(devices) - found)
        if missing:
            raise SweepError(f"{cell}: devices {', '.join(missing)} not found")
    return "\n".join(lines) + "\n"


# One device line with its fingers and total width scaled
def scale_device(line, cell, scale):
    fields = line.split()
    values = {}
    for position, field in enumerate(fields):
        key, _, text = field.partition("=")
        if key.lower() in ("w", "ng") and text:
            values[key.lower()] = (position, text)
    if set(values) != {"w", "ng"}:
        raise SweepError(f"{cell}: '{line.strip()}' lacks w= or ng=")

    # Finger count
    position, text = values["ng"]
    try:
        fingers = int(text)
    except ValueError:
        raise SweepError(f"{cell}: cannot read ng in '{line.strip()}'") from None
    scaled = fingers * scale
    if abs(scaled - round(scaled)) > 1e-9 or round(scaled) < 1:
        raise SweepError(f"{cell}: scale {scale:g} gives {scaled:g} fingers in '{line.strip()}'")
    fields[position] = f"ng={round(scaled)}"

    # Total width, so the finger width stays
    position, text = values["w"]
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)u", text, re.IGNORECASE)
    if not match:
        raise SweepError(f"{cell}: cannot read w in '{line.strip()}', expected a width in um")
    fields[position] = f"w={float(match.group(1)) * scale:.6g}u"
    return " ".join(fields)


# Gain-4 settling deck on a netlist copy
# The point folders are the working directories, so the deck's own includes become absolute.
def settle_deck(header, netlist):
    lines = SETTLE_DECK.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SweepError(f"{SETTLE_DECK}: no title line")
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise SweepError(f"{SETTLE_DECK}: cannot read '{line.strip()}'")
            path = Path(fields[1]) if Path(fields[1]).is_absolute() else ROOT / fields[1]
            if not path.is_file():
                raise SweepError(f"{SETTLE_DECK}: {fields[1]} missing")
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0] + ", bias sweep", f".include {header}", f".include {netlist}"] + body) + "\n"


# Step readings of one transient
def step_figures(folder):
    start, final_time = measure.last_window(measure.read_timing(SETTLE_STIMULUS), SETTLE_STIMULUS)
    time, (value,) = measure.read_waveforms(folder / "settle.txt", 1)
    settle = measure.settle_time(time, value, start, final_time, SETTLE_FRACTION)
    error = measure.step_error(time, value, start, final_time, ERROR_DELAY)
    return {"error_125ns_pct": 100 * error, "settle_ns": settle * 1e9}


# One booster at one scale
def run_point(booster, scale, base, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    label = f"{booster} x{scale:g}" if scale != 1.0 else "nominal"
    print(f"{label}: starting in {folder.name}", file=sys.stderr, flush=True)
    netlist = folder / "cells.spice"
    text = base
    if scale != 1.0:
        text = scale_cell(base, booster, SOURCES[booster], scale)
    netlist.write_text(text)

    fields = dict(header=header, netlist=netlist, root=ROOT)
    placement = pole_zero.place(folder, fields)
    pole_zero.run_deck("settle", settle_deck(header, netlist), folder)
    figures = step_figures(folder)
    print(f"{label}: settles in {figures['settle_ns']:.2f} ns", file=sys.stderr, flush=True)
    return placement, figures


def point_name(booster, scale):
    return "nominal" if scale == 1.0 else f"{booster}_x{round(100 * scale):03d}"


def row(booster, scale, result):
    placement, figures = result
    prefix = booster[-1]
    return {
        "booster": booster,
        "scale": scale,
        "tail_ua": NOMINAL_TAIL_UA * scale,
        "crossover_g1_mhz": placement["crossover_g1_mhz"],
        "damping": placement[f"{prefix}_damping"],
        "real_g1": placement[f"{prefix}_real_g1"],
        "zero_g1": placement[f"{prefix}_zero_g1"],
        **figures,
    }


# Printed table of every point that ran
def table(rows, corner, failures):
    lines = [f"Booster bias sweep at {corner}, schematic", "", *HEADER]
    lines += [ROW.format(**entry) for entry in rows]
    lines += ["", *NOTES]
    lines += [f"failed: {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# Tables read back from printed text
# The text may hold several tables, indented as in a literal block. A table with a failed point,
# a row that does not parse or a missing header is an error, never a shorter table.
def read_tables(text):
    lines = text.splitlines()
    tables = {}
    index = 0
    while index < len(lines):
        match = TITLE.match(lines[index].strip())
        if not match:
            index += 1
            continue
        corner = match.group(1)
        if corner in tables:
            raise SweepError(f"line {index + 1}: a second table for {corner}")

        # Header
        header = [line.strip() for line in lines[index + 1:index + 4]]
        if header != ["", HEADER[0].strip(), HEADER[1].strip()]:
            raise SweepError(f"line {index + 1}: table for {corner} lacks its column header")
        index += 4

        # Rows up to the blank line
        rows = []
        while index < len(lines) and lines[index].strip():
            rows.append(read_row(lines[index], index + 1))
            index += 1
        if not rows:
            raise SweepError(f"table for {corner} has no rows")

        # Notes up to the next blank line or table
        while index < len(lines) and not lines[index].strip():
            index += 1
        while index < len(lines) and lines[index].strip() and not TITLE.match(lines[index].strip()):
            if lines[index].strip().startswith("failed:"):
                raise SweepError(f"line {index + 1}: table for {corner} has a failed point")
            index += 1
        tables[corner] = rows
    if not tables:
        raise SweepError("no booster sweep table found")
    return tables


def read_row(line, number):
    fields = line.split()
    if len(fields) != len(COLUMNS):
        raise SweepError(f"line {number}: expected {len(COLUMNS)} columns, found {len(fields)}: '{line.strip()}'")
    if fields[0] not in SOURCES:
        raise SweepError(f"line {number}: unknown booster '{fields[0]}'")
    entry = {"booster": fields[0]}
    for name, text in zip(COLUMNS[1:], fields[1:]):
        try:
            entry[name] = float(text)
        except ValueError:
            raise SweepError(f"line {number}: cannot read {name} from '{text}'") from None
    return entry


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    base = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    require_schematic_core(base)

    # Nominal point runs once and serves both boosters
    points = [("boost_n", 1.0)] + [(booster, scale) for booster in SOURCES for scale in SCALES if scale != 1.0]
    print(f"sweeping {len(points)} points at {corner}, {WORKERS} at once", file=sys.stderr, flush=True)

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_point, booster, scale, base, header, folder / point_name(booster, scale)):
                   (booster, scale) for booster, scale in points}
        for future in concurrent.futures.as_completed(futures):
            booster, scale = futures[future]
            try:
                results[(booster, scale)] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{point_name(booster, scale)}: {error}")
                print(f"{point_name(booster, scale)} failed: {error}", file=sys.stderr, flush=True)

    # Table and file of every point that ran
    rows = []
    for booster in SOURCES:
        for scale in SCALES:
            key = (booster, scale) if scale != 1.0 else ("boost_n", 1.0)
            if key in results:
                rows.append(row(booster, scale, results[key]))
    text = table(rows, corner, sorted(failures))
    print(text, file=sys.stderr)
    (folder / "boost_sweep.txt").write_text(text)
    with open(folder / "boost_sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in rows:
            writer.writerow({key: entry[key] if isinstance(entry[key], str) else f"{entry[key]:.6g}"
                             for key in COLUMNS})
    print(f"wrote {folder / 'boost_sweep.txt'} and boost_sweep.csv", file=sys.stderr)

    if failures:
        raise SweepError(f"{len(failures)} of {len(points)} points failed: " + "; ".join(sorted(failures)))

    # Figures of every point
    for entry in rows:
        name = f"{entry['booster'][-1]}_x{round(100 * entry['scale']):03d}"
        print(f"{name}_crossover_g1_mhz = {entry['crossover_g1_mhz']:.2f}")
        for column in ("damping", "real_g1", "zero_g1"):
            print(f"{name}_{column} = {entry[column]:.4f}")
        print(f"{name}_error_125ns_pct = {entry['error_125ns_pct']:.5f}")
        print(f"{name}_settle_ns = {entry['settle_ns']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"boost_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
