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
# The scale multiplies the width of every finger of the tail and of both folded current sources
# together, with the finger count kept, so the tail and the folded branches keep their ratio of
# currents at any scale. A finger count would give no whole numbers for the NMOS booster's five
# sink fingers against its four tail fingers at most scales.
SOURCES = {
    "boost_n": ("xtail", "xsinka", "xsinkb"),
    "boost_p": ("xtail", "xsrca", "xsrcb"),
}
SCALES = (0.5, 0.71, 1.0, 1.41, 2.0)
NOMINAL_TAIL_UA = 40.0

# Schematics that name the swept devices
# The layout's LVS compares against these, so the extraction holds the same devices.
CORE = "ota_core"
CORE_SCHEMATIC = ROOT / "cells" / "ota_core.spice"
CELL_SCHEMATIC = ROOT / "cells" / "{cell}.spice"

# Transient readings
SETTLE_DECK = ROOT / "benches" / "settle_g4.sp"
SETTLE_STIMULUS = ROOT / "benches" / "include" / "settle_g4_stimulus.spice"
SETTLE_FRACTION = 1.2e-4
ERROR_DELAY = 125e-9

# Two points at once, each running its decks one after another
WORKERS = 2

# Nominal point against the pole_zero bench
# The sweep's nominal point and pole_zero's rows must agree within this fraction.
NOMINAL_TOLERANCE = 0.05
POLE_ZERO_ROWS = ("damping", "real_g1", "zero_g1")

# Printed table
TITLE = re.compile(r"^Booster bias sweep at (\S+), extracted core$")
COLUMNS = ("booster", "scale", "tail_ua", "crossover_g1_mhz", "damping", "real_g1", "zero_g1",
           "error_125ns_pct", "settle_ns")
HEADER = ("booster  scale  tail  crossover  damping    real    zero      error  settling",
          "                (uA)      (MHz)             (fc)    (fc)        (%)      (ns)")
ROW = ("{booster:8} {scale:5.2f} {tail_ua:5.1f} {crossover_g1_mhz:10.2f} {damping:8.4f} {real_g1:7.4f} "
       "{zero_g1:7.4f} {error_125ns_pct:+10.5f} {settle_ns:9.2f}")
NOTES = (
    "fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.",
    "tail is the nominal 40 uA times the width scale, not a measured current, and error is the",
    "gain-4 step error 125 ns after PHI2 rises, in % of the final value.",
)

# SPICE number with its unit prefix
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt]?)", re.IGNORECASE)
PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SweepError(ValueError):
    pass


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SweepError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()], match.group(2)


def spice_text(value, prefix):
    return f"{value / PREFIXES[prefix.lower()]:.6g}{prefix}"


# Netlist lines with continuations joined
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Body of each definition of a subcircuit, as (first line, .ends line) indices
def definitions(lines, cell):
    found = []
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            end = start + 1
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise SweepError(f"{cell}: no .ends")
            found.append((start, end))
    return found


# Device line as nets, model and parameters
# A MOS line reads NAME DRAIN GATE SOURCE BULK MODEL KEY=VALUE..., as the kit's subcircuits take it.
def device_fields(line):
    fields = line.split()
    nets = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for position, field in enumerate(fields):
        key, separator, text = field.partition("=")
        if separator:
            parameters[key.lower()] = (position, text)
    return fields, nets, parameters


# Swept devices of one booster, named as the flat extraction names them
# Each instance of the booster in the core's schematic maps the cell's ports to core nets, and
# Magic names an inner net by the instance and the cell's net, xbnp_tail for tail in xbnp.
def swept_devices(core_schematic, cell_schematic, cell):
    core_lines = joined_lines(core_schematic)
    cell_lines = joined_lines(cell_schematic)
    core_spans = definitions(core_lines, CORE)
    cell_spans = definitions(cell_lines, cell)
    if len(core_spans) != 1 or len(cell_spans) != 1:
        raise SweepError(f"found {len(core_spans)} schematics of {CORE} and {len(cell_spans)} of {cell}, need one each")

    # Ports of the cell
    start, end = cell_spans[0]
    ports = cell_lines[start].split()[2:]

    # Schematic devices that the sweep scales
    devices = {}
    for line in cell_lines[start + 1:end]:
        fields, nets, parameters = device_fields(line)
        if fields and fields[0].lower() in SOURCES[cell]:
            if len(nets) != 5 or "w" not in parameters or "l" not in parameters:
                raise SweepError(f"{cell}: cannot read '{line.strip()}' as drain, gate, source, bulk, model, w and l")
            devices[fields[0].lower()] = (nets, parameters)
    missing = sorted(set(SOURCES[cell]) - set(devices))
    if missing:
        raise SweepError(f"{cell}: devices {', '.join(missing)} not found")

    # Every instance of the cell in the core
    targets = []
    start, end = core_spans[0]
    for line in core_lines[start + 1:end]:
        fields, nets, _ = device_fields(line)
        if not fields or not fields[0].lower().startswith("x") or nets[-1:] != [cell]:
            continue
        instance = fields[0]
        if len(nets) - 1 != len(ports):
            raise SweepError(f"{CORE}: {instance} has {len(nets) - 1} nets for the {len(ports)} ports of {cell}")
        mapping = {port.lower(): net for port, net in zip(ports, nets)}
        for name, (device_nets, parameters) in devices.items():
            drain, gate, source, bulk = (mapping.get(net.lower(), f"{instance}_{net}") for net in device_nets[:4])
            targets.append({
                "instance": instance, "device": name, "model": device_nets[4].lower(),
                "gate": gate, "channel": frozenset((drain, source)), "bulk": bulk,
                "l": spice_number(parameters["l"][1], f"{cell}.{name} l")[0],
                "w": spice_number(parameters["w"][1], f"{cell}.{name} w")[0],
            })
    if not targets:
        raise SweepError(f"{CORE}: found no instance of {cell} in its schematic")
    return targets


# One device line with its width scaled and its finger count kept
# Areas scale with the width. A perimeter keeps its two ends across the diffusion, 2 as/w, and
# the rest, which runs along the width, scales with it.
def scale_device(line, ratio, where):
    fields, _, parameters = device_fields(line)
    if "w" not in parameters:
        raise SweepError(f"{where}: '{line.strip()}' lacks w=")
    position, text = parameters["w"]
    width, prefix = spice_number(text, where)
    if width <= 0:
        raise SweepError(f"{where}: width {text} in '{line.strip()}' is not positive")
    fields[position] = f"w={spice_text(width * ratio, prefix)}"

    # Junction areas and perimeters, where the line gives them
    for area_key, perimeter_key in (("ad", "pd"), ("as", "ps")):
        if (area_key in parameters) != (perimeter_key in parameters):
            raise SweepError(f"{where}: '{line.strip()}' gives only one of {area_key} and {perimeter_key}")
        if area_key not in parameters:
            continue
        area_position, area_text = parameters[area_key]
        area, area_prefix = spice_number(area_text, where)
        perimeter_position, perimeter_text = parameters[perimeter_key]
        perimeter, perimeter_prefix = spice_number(perimeter_text, where)
        ends = 2 * area / width
        if perimeter < ends:
            raise SweepError(f"{where}: {perimeter_key} {perimeter_text} is shorter than its two ends, 2 {area_key}/w")
        fields[area_position] = f"{area_key}={spice_text(area * ratio, area_prefix)}"
        fields[perimeter_position] = f"{perimeter_key}={spice_text(ends + (perimeter - ends) * ratio, perimeter_prefix)}"
    return " ".join(fields)


# Extracted core with one booster's current sources scaled
# signoff writes the extraction as a flat ota_core. Every finger of a swept device must be found
# in it, with the schematic's total width, in every copy of the core, or the patch would scale
# part of the booster without a word.
def scale_booster(netlist, cell, ratio, core_schematic, cell_schematic):
    targets = swept_devices(core_schematic, cell_schematic, cell)
    lines = joined_lines(netlist)
    spans = definitions(lines, CORE)
    if not spans:
        raise SweepError(f"{CORE}: found 0 definitions in the netlist, need at least one")
    if len({tuple(lines[start:end]) for start, end in spans}) != 1:
        raise SweepError(f"{CORE}: found {len(spans)} definitions in the netlist that differ, need one or copies of one")

    for start, end in spans:
        found = {index: 0.0 for index in range(len(targets))}
        for number in range(start + 1, end):
            fields, nets, parameters = device_fields(lines[number])
            if not fields or not fields[0].lower().startswith("x"):
                continue
            if nets[-1:] and nets[-1].lower() in SOURCES:
                raise SweepError(f"{CORE} in the netlist instances {nets[-1]}, so it is the schematic, not the "
                                 "extraction: run the sweep without --schematic")
            if len(nets) != 5 or "w" not in parameters or "l" not in parameters:
                continue
            drain, gate, source, bulk, model = nets
            length = spice_number(parameters["l"][1], f"{CORE} {fields[0]}")[0]
            for index, target in enumerate(targets):
                if (model.lower() == target["model"] and gate == target["gate"] and bulk == target["bulk"]
                        and frozenset((drain, source)) == target["channel"]
                        and abs(length - target["l"]) <= 1e-9 * target["l"]):
                    found[index] += spice_number(parameters["w"][1], f"{CORE} {fields[0]}")[0]
                    lines[number] = scale_device(lines[number], ratio, f"{CORE} {fields[0]}")
                    break

        # Whole width of each swept device
        for index, target in enumerate(targets):
            if abs(found[index] - target["w"]) > 1e-6 * target["w"]:
                raise SweepError(f"{CORE}: found {found[index] * 1e6:.4g} um of {target['instance']}.{target['device']} "
                                 f"in the extraction against {target['w'] * 1e6:.4g} um in the schematic")
    return "\n".join(lines) + "\n"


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
# The nominal point goes through the same patch at a scale of one, so its comparison with the
# pole_zero bench covers the patch too.
def run_point(booster, scale, base, schematics, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    label = f"{booster} x{scale:g}" if scale != 1.0 else "nominal"
    print(f"{label}: starting in {folder.name}", file=sys.stderr, flush=True)
    netlist = folder / "cells.spice"
    netlist.write_text(scale_booster(base, booster, scale, *schematics[booster]))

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
    lines = [f"Booster bias sweep at {corner}, extracted core", "", *HEADER]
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


# Sweep rows read back from the bench's CSV file
def read_sweep_csv(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
                raise SweepError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
            rows = []
            for number, entry in enumerate(reader, start=2):
                if entry["booster"] not in SOURCES:
                    raise SweepError(f"{path}:{number}: unknown booster '{entry['booster']}'")
                try:
                    rows.append({"booster": entry["booster"],
                                 **{name: float(entry[name]) for name in COLUMNS[1:]}})
                except (TypeError, ValueError):
                    raise SweepError(f"{path}:{number}: cannot read '{','.join(map(str, entry.values()))}'") from None
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


# pole_zero's rows at one corner, read from signoff's values file of that bench's own run
def read_pole_zero_values(path, corner):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SweepError(f"{path}: no row, where and value columns")
            values = {}
            for number, entry in enumerate(reader, start=2):
                if entry["where"] != corner or not entry["row"].startswith("pz_"):
                    continue
                if entry["row"] in values:
                    raise SweepError(f"{path}:{number}: {entry['row']} twice at {corner}")
                try:
                    values[entry["row"]] = float(entry["value"])
                except (TypeError, ValueError):
                    raise SweepError(f"{path}:{number}: cannot read the value of {entry['row']}") from None
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    return values


# Sweep's nominal point beside pole_zero's rows
# Returns the printed lines and the figures that differ by more than the tolerance.
def nominal_comparison(rows, values):
    lines = ["row                 pole_zero     sweep   difference"]
    misses = []
    for booster in SOURCES:
        nominal = [entry for entry in rows if entry["booster"] == booster and entry["scale"] == 1.0]
        if len(nominal) != 1:
            raise SweepError(f"found {len(nominal)} nominal rows of {booster} in the sweep, need one")
        for figure in POLE_ZERO_ROWS:
            name = f"pz_{booster[-1]}_{figure}"
            if name not in values:
                raise SweepError(f"pole_zero gave no {name}")
            bench, sweep = values[name], nominal[0][figure]
            if bench == 0:
                raise SweepError(f"pole_zero gave {name} = 0, which has no relative difference")
            difference = (sweep - bench) / abs(bench)
            lines.append(f"{name:18} {bench:10.4f} {sweep:9.4f} {100 * difference:+11.2f}%")
            if abs(difference) > NOMINAL_TOLERANCE:
                misses.append(f"{name} {sweep:.4f} against {bench:.4f}")
    return lines, misses


def compare_command(arguments):
    if len(arguments) != 4:
        raise SweepError("usage: boost_sweep.py compare CORNER SWEEP_CSV POLE_ZERO_VALUES REVISION_FILE")
    corner, sweep_csv, values_csv, revision_file = arguments
    try:
        revision = Path(revision_file).read_text().strip()
    except OSError as error:
        raise SweepError(f"{revision_file}: cannot read ({error})") from None
    if not revision:
        raise SweepError(f"{revision_file}: empty")
    rows = read_sweep_csv(sweep_csv)
    lines, misses = nominal_comparison(rows, read_pole_zero_values(values_csv, corner))

    # Whole table with its revision, then the nominal comparison
    print(table(rows, corner, []), end="")
    print(f"revision {revision}, make boost-sweep CORNER={corner}")
    print()
    print(f"Nominal point against the pole_zero bench at {corner}, extracted core")
    print()
    print("\n".join(lines))
    if misses:
        raise SweepError(f"nominal point differs from pole_zero by more than {100 * NOMINAL_TOLERANCE:g}%: "
                         + "; ".join(misses))
    print(f"every nominal figure within {100 * NOMINAL_TOLERANCE:g}% of pole_zero")


def sweep_command():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    base = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core_schematic = CORE_SCHEMATIC.read_text()
    schematics = {cell: (core_schematic, Path(str(CELL_SCHEMATIC).format(cell=cell)).read_text())
                  for cell in SOURCES}

    # Every patch checked before any simulation starts
    for booster in SOURCES:
        for scale in SCALES:
            scale_booster(base, booster, scale, *schematics[booster])

    # Nominal point runs once and serves both boosters
    points = [("boost_n", 1.0)] + [(booster, scale) for booster in SOURCES for scale in SCALES if scale != 1.0]
    print(f"sweeping {len(points)} points at {corner} on the extracted core, {WORKERS} at once",
          file=sys.stderr, flush=True)

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_point, booster, scale, base, schematics, header,
                               folder / point_name(booster, scale)): (booster, scale) for booster, scale in points}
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


# signoff runs the sweep with no arguments, and make runs the comparison after both benches
def main(argv):
    if argv and argv[0] == "compare":
        compare_command(argv[1:])
    elif argv:
        raise SweepError(f"unknown arguments {' '.join(argv)}, expected none or compare")
    else:
        sweep_command()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"boost_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
