"""Source labels of the benches"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/lipfold.toml")

EXTRACTED = "extracted core, other blocks schematic"
EXTRACTED_ALONE = "extracted core"
SCHEMATIC = "schematic"
DRAWN_GDS = "drawn core's GDS"
MODEL_EXTRACTED = "model, fitted to the extracted core"
MODEL_SCHEMATIC = "model, fitted to the schematic"
NO_BENCH = "no bench in the configuration"

# Benches that hold no netlist of the PGA
NAMED = {"logic": "RTL and kit-cell netlist, Icarus", "flow": "routed standard cells, OpenROAD"}


class LabelError(ValueError):
    pass


@dataclass
class Config:
    path: Path
    corners: list
    specs: list
    benches: dict
    library: dict
    cells: list
    own: set = field(default_factory=set)

    def corner(self, name):
        found = [corner for corner in self.corners if corner["name"] == name]
        if not found:
            raise LabelError(f"{self.path}: no corner named {name}")
        return found[0]


# Configuration with its included files first, which signoff adds up. The rows that the file
# itself holds are the project's own, and the rows of its included files are the specification's.
def read_config(path, root=ROOT, seen=()):
    if path in seen:
        raise LabelError(f"{path}: included twice")
    try:
        with open(root / path, "rb") as handle:
            part = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LabelError(f"{path}: cannot read ({error})") from error
    includes = part.get("include", [])
    parts = [read_config(name, root, (*seen, path)) for name in ([includes] if isinstance(includes, str) else includes)]
    config = Config(Path(path), [], [], {}, part.get("library", {}), [],
                    {spec.get("name") for spec in part.get("spec", [])})
    for other in [*parts, Config(path, part.get("corner", []), part.get("spec", []),
                                 {bench["name"]: bench for bench in part.get("bench", [])}, {}, part.get("cell", []))]:
        config.corners += other.corners
        config.specs += other.specs
        config.benches |= other.benches
        config.cells += other.cells
        config.library = config.library or other.library
    names = [spec["name"] for spec in config.specs]
    if len(set(names)) != len(names):
        raise LabelError(f"{path}: a row name is used twice")
    return config


# Subcircuits instanced under each definition of a deck and its included files, None for the top
# level. ngspice ignores case, and a deck's first line is its title, whatever it holds.
def read_calls(path, root, calls, seen, title=False):
    if path in seen:
        return calls
    seen.add(path)
    try:
        text = path.read_text().lower().splitlines()[1 if title else 0:]
    except OSError as error:
        raise LabelError(f"{path}: cannot read ({error})") from error
    lines = []
    for raw in text:
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside, control = None, False
    for words in (line.split() for line in lines):
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = root / name if (root / name).is_file() else path.parent / name
            if not target.is_file():
                raise LabelError(f"{path}: included file {name} is missing")
            read_calls(target, root, calls, seen)
        elif words[0] in (".subckt", ".ends"):
            inside = words[1] if words[0] == ".subckt" else None
        elif words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            calls.setdefault(inside, set()).update(names[-1:])
    return calls


# Cells that the top level reaches, without looking inside a drawn one
def reached_cells(calls, drawn):
    reached, queue = set(), list(calls.get(None, ()))
    while queue:
        name = queue.pop()
        if name not in reached:
            reached.add(name)
            queue += [] if name in drawn else calls.get(name, ())
    return reached


# A bench that reaches a drawn cell simulates its extraction, and the other blocks it reaches stay
# schematic. A command bench with no cells reads a drawn cell's GDS when its command names it.
def bench_label(config, bench, root=ROOT):
    drawn = {cell["name"].lower() for cell in config.cells if cell.get("layout")}
    library = {name.lower() for name in config.library.get("cells", [])}
    layouts = [cell["layout"] for cell in config.cells if cell.get("layout")]
    if config.library.get("layout"):
        drawn |= library
        layouts += [config.library["layout"].format(cell=name) for name in library]
    cells = bench.get("cell", [])
    cells = {cell.lower() for cell in ([cells] if isinstance(cells, str) else cells)}
    if bench["name"] in NAMED:
        return NAMED[bench["name"]]
    if bench["name"] == "model":
        return MODEL_EXTRACTED if cells & drawn else MODEL_SCHEMATIC
    if "deck" in bench:
        cells = reached_cells(read_calls(root / bench["deck"], root, {}, set(), title=True), drawn)
    if cells:
        if not cells & drawn:
            return SCHEMATIC
        return EXTRACTED if (cells & library) - drawn else EXTRACTED_ALONE
    if any(layout in bench.get("command", "") for layout in layouts):
        return DRAWN_GDS
    raise LabelError(f"bench {bench['name']}: no rule gives the source of its figures")


def bench_labels(config, root=ROOT):
    return {name: bench_label(config, bench, root) for name, bench in config.benches.items()}


def row_label(spec, labels):
    return labels.get(spec["figure"].split(".")[0], NO_BENCH)
