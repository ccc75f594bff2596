"""Datasheet writer tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import plots  # noqa: E402
import source_labels as labels  # noqa: E402


def case_config(root=CASE):
    return labels.read_config(Path("case.toml"), root)


def case_entries(root=CASE):
    return datasheet.read_values(root / "values.csv", case_config(root))


def row(name):
    return next(spec for spec in case_config().specs if spec["name"] == name)


# Copy of the case laid out as a project, with a whole run, its revision and a schematic run in build/
def project(tmp_path, whole=True, schematic=True, core=True):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASE / "pending", tmp_path / "signoff" / "pending")
    build = tmp_path / "build"
    if whole:
        spec = build / "signoff" / "lipfold" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASE / "report.json", spec.parent)
        shutil.copy(CASE / "values.csv", spec)
        shutil.copy(CASE / "table.md", spec)
        shutil.copy(CASE / "test_revision.txt", build / "test_revision.txt")
        for corner in ("tt_3v3_27", "ss_3v0_125", "ff_3v6_m40"):
            for name in ("settle_g4/{}/settle.txt", "loop_g1/{}/loop.txt", "whole/{}/settle.txt"):
                record = spec / name.format(corner)
                record.parent.mkdir(parents=True, exist_ok=True)
                record.write_text("")
    if core:
        spec = build / "signoff" / "ota_core" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASE / "core" / "report.json", spec.parent)
        shutil.copy(CASE / "core" / "values.csv", spec)
        shutil.copy(CASE / "core" / "table.md", spec)
    if schematic:
        spec = build / "settle_schematic" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASE / "values.csv", spec)
        shutil.copy(CASE / "schematic_revision.txt", spec.parent / "revision.txt")
    return tmp_path


def case_inputs(root):
    return datasheet.read_inputs(root, Path("case.toml"), Path("core.toml"))


# Labels
def test_labels_follow_the_netlist_of_each_bench():
    print("labelling the benches of the test case", file=sys.stderr)
    assert labels.bench_labels(case_config(), CASE) == {
        "whole": labels.EXTRACTED,
        "probe": labels.SCHEMATIC,
        "alone": labels.EXTRACTED_ALONE,
        "fit": labels.EXTRACTED,
        "partial": labels.SCHEMATIC,
        "rules": labels.DRAWN_GDS,
        "model": labels.MODEL_EXTRACTED,
        "logic": "RTL and kit-cell netlist, Icarus",
    }
    assert labels.row_label(row("flow_slack"), {}) == labels.NO_BENCH


def test_labels_of_a_library_with_a_drawn_cell():
    print("labelling the benches of the drawn core's test case", file=sys.stderr)
    config = labels.read_config(Path("core.toml"), CASE)
    assert labels.bench_labels(config, CASE) == {"gain_alone": labels.EXTRACTED_ALONE,
                                                 "coupling": labels.EXTRACTED_ALONE}


def test_label_changes_with_the_deck(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text(deck.read_text().replace("schematic_fixture.spice", "core_fixture.spice"))
    config = case_config(tmp_path)
    print("probe bench with the drawn core's fixture", file=sys.stderr)
    assert labels.bench_label(config, config.benches["probe"], tmp_path) == labels.EXTRACTED


def test_label_changes_with_the_configuration(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "case.toml"
    path.write_text(path.read_text().replace('layout = "build/layout/core.gds"\n', ""))
    config = case_config(tmp_path)
    print("no drawn cell in the configuration", file=sys.stderr)
    assert labels.bench_label(config, config.benches["whole"], tmp_path) == labels.SCHEMATIC
    assert labels.bench_label(config, config.benches["model"], tmp_path) == labels.MODEL_SCHEMATIC
    with pytest.raises(labels.LabelError, match="no rule"):
        labels.bench_label(config, config.benches["rules"], tmp_path)


def test_labels_of_the_project_configurations():
    found = labels.bench_labels(labels.read_config(labels.CONFIG))
    print(f"project labels: {found}", file=sys.stderr)
    named = {"headroom": labels.SCHEMATIC, "own_rules": labels.DRAWN_GDS, "model": labels.MODEL_EXTRACTED,
             "logic": labels.NAMED["logic"], "flow": labels.NAMED["flow"], "range_glitches": labels.SCHEMATIC}
    assert "supply_step" in found
    assert found == {name: named.get(name, labels.EXTRACTED) for name in found}
    core = labels.bench_labels(labels.read_config(Path("signoff/ota_core.toml")))
    print(f"drawn core's labels: {core}", file=sys.stderr)
    assert core == {"ota_core_gain": labels.EXTRACTED_ALONE, "core_coupling": labels.EXTRACTED_ALONE}


def test_missing_include_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "cells" / "top.spice").unlink()
    config = case_config(tmp_path)
    with pytest.raises(labels.LabelError, match="top.spice"):
        labels.bench_label(config, config.benches["whole"], tmp_path)


def test_plots_do_not_import_the_writer():
    code = "import sys; sys.path.insert(0, 'scripts'); import plots; print('datasheet' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    print(f"plots alone imports datasheet: {result.stdout.strip()}", file=sys.stderr)
    assert result.stdout.strip() == "False"


# Figures
@pytest.mark.parametrize("name", ["delay", "delay_reversed"])
def test_greatest_is_worst_for_a_max_row(name):
    entries = [entry for entry in case_entries() if entry.row == name]
    assert datasheet.typical_text(row(name), entries, "tt_3v3_27") == "4.5 ns"
    assert datasheet.worst_text(row(name), entries, "tt_3v3_27") == "8.25 ns, ss_3v0_125"


@pytest.mark.parametrize("name", ["gain", "gain_reversed"])
def test_least_is_worst_for_a_min_row(name):
    entries = [entry for entry in case_entries() if entry.row == name]
    assert datasheet.typical_text(row(name), entries, "tt_3v3_27") == "96.25 dB"
    assert datasheet.worst_text(row(name), entries, "tt_3v3_27") == "91.5 dB, ss_3v0_125"


def test_nearest_bound_is_worst_for_a_window():
    entries = [entry for entry in case_entries() if entry.row == "window"]
    assert datasheet.worst_text(row("window"), entries, "tt_3v3_27") == "1.125, ss_3v0_125"
    entries = [datasheet.Entry("window", entry.where, entry.corner, 3.0 - entry.value, "") for entry in entries]
    assert datasheet.worst_text(row("window"), entries, "tt_3v3_27") == "1.875, ss_3v0_125"


def test_statistic_row_gives_both_ends():
    entries = [entry for entry in case_entries() if entry.row == "spread"]
    assert datasheet.typical_text(row("spread"), entries, "tt_3v3_27") == \
        "-0.0625 to 0.0375 %, mean -/+ 3 sigma of 4 samples"
    assert datasheet.worst_text(row("spread"), entries, "tt_3v3_27") == "tt_3v3_27 only"


@pytest.mark.parametrize("order", [1, -1])
def test_least_sample_is_typical_in_either_order(order):
    spec = {"name": "headroom", "min": 0.1, "unit": "V"}
    entries = [datasheet.Entry("headroom", f"tt_3v3_27, sample {number}", "tt_3v3_27", value, "V")
               for number, value in enumerate([0.15, 0.132, 0.2][::order])]
    found = datasheet.typical_text(spec, entries, "tt_3v3_27")
    print(f"headroom over samples: {found}", file=sys.stderr)
    assert found.startswith("0.132 V (sample ") and found.endswith("least of 3 samples")


def test_rows_without_figures_say_so(tmp_path):
    inputs = case_inputs(project(tmp_path))
    table = "\n".join(datasheet.row_lines(inputs.whole))
    print(table, file=sys.stderr)
    assert "| noise | at most 0.35 mV rms | 3 corners, 3.0 to 3.6 V, 125 C (temperature set for the row) | " \
           "not in this run | not in this run | not measured | model, fitted to the extracted core |" in table
    assert "| flow_slack | at least 0 ns | tt_3v3_27 only, 3.3 V, 27 C | not in this run | not in this run | " \
           "not measured | no bench in the configuration |" in table
    assert "| delay | at most 10 ns | 3 corners, 3.0 to 3.6 V, -40 to 125 C | 4.5 ns | 8.25 ns, ss_3v0_125 | met | " \
           "extracted core, other blocks schematic |" in table


def test_figures_keep_the_digits_that_the_limit_needs():
    assert datasheet.figure(0.999957, {"min": 0.99, "max": 1.01}) == "0.99996"
    assert datasheet.figure(122.089, {"min": 84}) == "122.1"
    assert datasheet.figure(0.0039, {"max": 0.5}) == "0.0039"


# Rows of the project's own and of gain 16
def test_own_rows_are_those_of_the_top_file():
    config = case_config()
    print(f"own rows of the case: {sorted(config.own)}", file=sys.stderr)
    assert config.own == {"supply_step", "settle_g16", "gap_excursion_g16", "offset_g16", "uncancelled_offset_g16",
                          "noise_g16", "range_glitches", "az_phase_margin"}
    assert labels.read_config(Path("core.toml"), CASE).own == {"coupling_mismatch"}
    assert labels.read_config(Path("case.limits.toml"), CASE).own == \
        {spec["name"] for spec in config.specs} - config.own


def test_project_rows_of_gain_16_are_the_projects_own():
    config = labels.read_config(labels.CONFIG)
    locked = {spec["name"] for spec in labels.read_config(Path("signoff/lipfold.limits.toml")).specs}
    found = {spec["name"] for spec in config.specs if datasheet.gain16(spec)}
    print(f"gain-16 rows of the project: {sorted(found)}", file=sys.stderr)
    assert {"settle_g16", "gap_excursion_g16", "convert_gain_g16", "offset_g16", "range_glitches"} <= found
    assert found <= config.own and not config.own & locked
    assert not {"settle_g4", "settle_g1", "cm_phase_margin", "supply_step", "sar_hold_margin"} & found
    assert {"supply_step", "sar_hold_margin", "settle_g16"} <= config.own


def test_gain16_rows_give_their_figures_and_marks(tmp_path):
    whole = case_inputs(project(tmp_path)).whole
    table = "\n".join(datasheet.row_lines(whole, datasheet.gain16))
    print(table, file=sys.stderr)
    assert "| settle_g16 | at most 480 ns (the project's own) | 3 corners, 3.0 to 3.6 V, -40 to 125 C | 310.5 ns | " \
           "402.2 ns, ss_3v0_125 | met | extracted core, other blocks schematic |" in table
    assert "| offset_g16 | -3 to 3 mV (the project's own) | tt_3v3_27 only, 3.3 V, 27 C, 4 mismatch samples, 3 sigma " \
           "about the mean | -1.25 to 2.5 mV, mean -/+ 3 sigma of 4 samples | tt_3v3_27 only | met | " \
           "schematic |" in table
    assert "| uncancelled_offset_g16 | none, recorded only (stretch, the project's own) |" in table
    assert "| noise_g16 | at most 1.5 mV rms (the project's own) | 3 corners, 3.0 to 3.6 V, 125 C (temperature set " \
           "for the row) | 1.125 mV rms | 1.25 mV rms, ss_3v0_125 temp=125 | met | " \
           "model, fitted to the extracted core |" \
           in table
    assert "| range_glitches | at most 0 (the project's own) |" in table
    assert "| az_phase_margin | at least 60 deg (the project's own) | 3 corners, 3.0 to 3.6 V, -40 to 125 C | " \
           "not in this run | not in this run | not measured |" in table
    assert len(table.splitlines()) == 2 + 7
    rest = "\n".join(datasheet.row_lines(whole, lambda spec: not datasheet.gain16(spec)))
    assert "_g16 |" not in rest and "| range_glitches |" not in rest
    assert "| settle_g4 | at most 250 ns | 3 corners" in rest
    assert "| supply_step | at most 0.05 LSB (the project's own) |" in rest
    assert "are rows of case.toml beside the specification's included rows" in datasheet.gain16_text(whole)


def test_ranges_take_their_figures_from_the_run(tmp_path):
    whole = case_inputs(project(tmp_path)).whole
    lines = datasheet.range_lines(whole, "tt_3v3_27", "the run")
    print("\n".join(lines), file=sys.stderr)
    assert lines[3].startswith("| 4 | 0 | 1 | 0.5 Vpp | 0.233 | 75.5 ns, worst 110.2 ns, ss_3v0_125 (settle_g4) | "
                               "no row noise_g4 in the configuration, so not in this run |")
    assert lines[4] == "| 16 | 1 | x | 0.125 Vpp | 0.056 | 310.5 ns, worst 402.2 ns, ss_3v0_125 (settle_g16) | " \
                       "1.125 mV rms, worst 1.25 mV rms, ss_3v0_125 temp=125 (noise_g16) | " \
                       "-1.25 to 2.5 mV, mean -/+ 3 sigma of 4 samples (offset_g16) |"
    assert lines[2].startswith("| 1 | 0 | 0 | 2 Vpp | 0.93 | no row settle_g1 in the configuration")
    assert "noise_g16 (model, fitted to the extracted core) and offset_g16 (schematic)." in lines[-1]


GAIN16_ROWS = ("settle_g16", "gap_excursion_g16", "offset_g16", "uncancelled_offset_g16", "noise_g16",
               "range_glitches", "az_phase_margin")


# The run's files without the gain-16 rows, and without the other rows that drop holds
def drop_rows(root, drop=lambda line: False):
    spec, schematic = root / "build" / "signoff" / "lipfold" / "spec", root / "build" / "settle_schematic" / "spec"
    for path, rows in ((spec / "values.csv", lambda line: line.split(",")[0] in GAIN16_ROWS),
                       (schematic / "values.csv", lambda line: line.split(",")[0] in GAIN16_ROWS),
                       (spec / "table.md", lambda line: "16" in line)):
        text = path.read_text().splitlines(keepends=True)
        path.write_text("".join(line for line in text if not rows(line) and not drop(line)))


def test_range_figure_not_run_at_the_typical_corner_gives_the_worst(tmp_path):
    whole = case_inputs(project(tmp_path)).whole
    whole = whole._replace(entries=[entry for entry in whole.entries if entry.corner != "tt_3v3_27"])
    found = datasheet.range_figure(whole, "settle_g16", "tt_3v3_27")
    print(f"settle_g16 without tt_3v3_27: {found}", file=sys.stderr)
    assert found == "not run at tt_3v3_27, worst 402.2 ns, ss_3v0_125 (settle_g16)"


def test_gain16_rows_missing_from_the_run_say_so(tmp_path):
    root = project(tmp_path)
    drop_rows(root)
    inputs = case_inputs(root)
    table = "\n".join(datasheet.row_lines(inputs.whole, datasheet.gain16))
    print(table, file=sys.stderr)
    for name in ("settle_g16", "gap_excursion_g16", "offset_g16", "noise_g16", "range_glitches"):
        assert f"| {name} |" in table
    assert table.count("| not in this run | not in this run | not in this run |") == 7
    ranges = "\n".join(datasheet.range_lines(inputs.whole, "tt_3v3_27", "the run"))
    assert "| settle_g16 not in this run | noise_g16 not in this run | offset_g16 not in this run |" in ranges
    assert ranges.endswith("come from the run, settle_g4 (extracted core, other blocks schematic).")
    offset = datasheet.offset_g16_text(inputs.whole, "tt_3v3_27")
    assert "The gain-16 output offset with the offset sample (row offset_g16) is not in this run." in offset
    assert "The gain-16 output offset that the offset sample takes away (row uncancelled_offset_g16) is not in " \
           "this run." in offset


def test_configuration_without_gain16_rows_says_so(tmp_path, monkeypatch):
    root = project(tmp_path)
    path = root / "case.toml"
    path.write_text(path.read_text().split("# The project's own rows")[0])
    drop_rows(root, lambda line: "supply step" in line or "supply_step" in line)
    whole = case_inputs(root).whole
    print(datasheet.gain16_text(whole), file=sys.stderr)
    assert whole.config.own == set()
    assert datasheet.gain16_text(whole) == \
        "The configuration holds no gain-16 row, so no gain-16 figure is in this run."
    assert "no row settle_g16 in the configuration, so not in this run" in datasheet.range_lines(
        whole, "tt_3v3_27", "the run")[4]
    git = ["git", "-c", "user.name=case", "-c", "user.email=case@localhost"]
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run([*git, "add", "README.md"], cwd=root, check=True)
    subprocess.run([*git, "commit", "-q", "-m", "Case"], cwd=root, check=True)
    monkeypatch.setattr(plots, "step_corners", lambda *arguments, **options: None)
    monkeypatch.setattr(plots, "loop_corners", lambda *arguments: None)
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    assert "The gain-16 step is not in this run, since the configuration has no settle_g16 row." in page
    assert "## Gain 16\n\nThe configuration holds no gain-16 row, so no gain-16 figure is in this run.\n\n## " in page


# Garbled and missing inputs
@pytest.mark.parametrize("line, message", [
    ("delay,tt_3v3_27,fast,ns,schematic", "not a number"),
    ("delay,tt_3v3_27,nan,ns,schematic", "not finite"),
    ("delay,tt_3v3_27,4.5,ns", "fields"),
    ("delay,sf_3v3_27,4.5,ns,schematic", "names no corner"),
    ("delay,tt_3v3_275,4.5,ns,schematic", "names no corner"),
    ("latency,tt_3v3_27,4.5,ns,schematic", "not in"),
    ("delay,tt_3v3_27,4.5,us,schematic", "unit"),
    ("settle_g16,tt_3v3_27,slow,ns,schematic", "not a number"),
    ("settle_g16,tt_3v3_27,inf,ns,schematic", "not finite"),
    ("settle_g16,tt_3v3_27,310.5,us,schematic", "unit"),
    ("settle_g16,tt_3v3_27,310.5,schematic", "fields"),
    ("noise_g16,tt_3v3_27 temp=125,1.125,mV,model", "unit"),
    ("settle_g64,tt_3v3_27,310.5,ns,schematic", "not in"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    old = line.split(",")[0].replace("settle_g64", "settle_g16")
    old = {"delay": "delay,tt_3v3_27,4.5,ns,schematic", "settle_g16": "settle_g16,tt_3v3_27,310.5,ns,schematic",
           "noise_g16": "noise_g16,tt_3v3_27 temp=125,1.125,mV rms,model"}.get(old, "delay,tt_3v3_27,4.5,ns,schematic")
    text = (CASE / "values.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, line, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path, case_config())


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join((CASE / "values.csv").read_text().splitlines()[1:]))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path, case_config())


def test_garbled_core_values_fail(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "ota_core" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("88.5", "eighty", 1))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        case_inputs(root)


@pytest.mark.parametrize("old, new, message", [
    ("| window | at least 1, at most 2 | 1.125 |  |", "| window | at least 1, at most 2 | 1.125 |", "cells"),
    ("| window |", "| windows |", "not in"),
    ("| Row | Limit |", "| Name | Limit |", "header"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = tmp_path / "table.md"
    path.write_text((CASE / "table.md").read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_table(path, case_config())


def test_figures_without_a_table_line_fail(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "lipfold" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("| window")))
    with pytest.raises(datasheet.DatasheetError, match="window"):
        case_inputs(root)


def test_missing_whole_run_names_make_test(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run `make test` first"):
        case_inputs(project(tmp_path, whole=False))


def test_missing_schematic_run_names_its_target(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run `make settle-schematic` first"):
        case_inputs(project(tmp_path, schematic=False))


def test_missing_core_run_is_not_in_the_run(tmp_path):
    inputs = case_inputs(project(tmp_path, core=False))
    assert inputs.core.report is None and inputs.core.entries == []
    assert "| core_gain | at least 80 dB | 2 corners, 3.0 to 3.3 V, 27 to 125 C | not in this run |" in \
        "\n".join(datasheet.row_lines(inputs.core))


@pytest.mark.parametrize("record", ["loop_g1/ss_3v0_125/loop.txt", "whole/ff_3v6_m40/settle.txt"])
def test_missing_record_of_a_plot_names_make_test(tmp_path, record):
    root = project(tmp_path)
    (root / "build" / "signoff" / "lipfold" / "spec" / record).unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"{record} is missing, so run `make test` first"):
        datasheet.document(case_inputs(root), root, output_folder=tmp_path)


# Revisions
def test_revision_file_names_the_run(tmp_path):
    inputs = case_inputs(project(tmp_path))
    print(f"whole run {inputs.revision}, schematic run {inputs.schematic_revision}", file=sys.stderr)
    assert inputs.revision == "89883de"
    assert inputs.schematic_revision == "bc00ee2 with uncommitted changes"


def test_missing_revision_file_names_make_test(tmp_path):
    root = project(tmp_path)
    (root / "build" / "test_revision.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="test_revision.txt is missing, so run `make test` first"):
        case_inputs(root)


@pytest.mark.parametrize("text", ["", "\n", "89883de\nbc00ee2\n", "fatal: not a git repository\n", "-dirty\n"])
def test_garbled_revision_file_names_make_test(tmp_path, text):
    root = project(tmp_path)
    (root / "build" / "test_revision.txt").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="holds no revision, so run `make test` again"):
        case_inputs(root)


def test_garbled_schematic_revision_names_its_target(tmp_path):
    root = project(tmp_path)
    (root / "build" / "settle_schematic" / "revision.txt").write_text("bc00ee2\n M cells/pga.spice\n")
    with pytest.raises(datasheet.DatasheetError, match="run `make settle-schematic` again"):
        case_inputs(root)


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gate_rating known exception\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(path)


# Whole page, with the plots left out
def test_page_names_the_release_and_its_runs(tmp_path, monkeypatch):
    root = project(tmp_path)
    git = ["git", "-c", "user.name=case", "-c", "user.email=case@localhost"]
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run([*git, "add", "README.md"], cwd=root, check=True)
    subprocess.run([*git, "commit", "-q", "-m", "Case"], cwd=root, check=True)
    titles = []
    monkeypatch.setattr(plots, "step_corners", lambda *arguments, **options: titles.append((arguments[-1], options)))
    monkeypatch.setattr(plots, "loop_corners", lambda *arguments: titles.append((arguments[-1], {})))
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    print(page, file=sys.stderr)
    lines = page.splitlines()
    assert lines[0] == "# lipfold-pga datasheet"
    assert lines[2].startswith("This is release 1.1 of the lipfold-pga IP") and "gain of 1, 4 or 16" in lines[2]
    assert "| whole run | `make test`, `signoff run case.toml` | 89883de | SIGNOFF OPEN |" in page
    assert "| drawn core's run | `make test`, `signoff run core.toml` | 89883de | SIGNOFF PASS |" in page
    assert "| schematic settling run | `make settle-schematic` | bc00ee2 with uncommitted changes |" in page
    assert "The whole run is of revision 89883de" in page
    assert "| core_gain | at least 80 dB | 2 corners, 3.0 to 3.3 V, 27 to 125 C | 92.25 dB | 88.5 dB, ss_3v0_125 " \
           "| met | extracted core |" in page
    assert "| coupling_mismatch | at most 0.02 fF (the project's own) | tt_3v3_27 only, 3.3 V, 27 C | 0 fF " \
           "| tt_3v3_27 only | met " \
           "| extracted core |" in page
    assert "DRC no violation, LVS 3 devices and 4 ports match. It read the same GDS as the whole run." in page
    assert "| tt_3v3_27 | 4.5 ns |" not in page
    assert "| tt_3v3_27 | 75.5 ns | 75.5 ns | not in this run | not in this run | 310.5 ns | 310.5 ns |" in page
    assert "## Ranges" in page and "## Gain 16" in page
    assert "| RANGE16 | registered with RANGE at the rising edge of PHI1, low after reset | design value |" in page
    assert "The gain-16 output noise at 125 C (row noise_g16) is 1.125 mV rms at tt_3v3_27 temp=125, 1.25 mV rms at " \
           "ss_3v0_125 temp=125 and 1 mV rms at ff_3v6_m40 temp=125, against at most 1.5 mV rms (the project's own), " \
           "in the whole run of revision 89883de (model, fitted to the extracted core)." in page
    assert "The gain-4 output noise at 125 C has no row noise_g4 in the configuration, so it is not in this run." \
        in page
    assert page.index("## Specification") < page.index("## Gain 16") < page.index("| settle_g16 |")
    assert "in --> core --> other --> out" in page and "| in | input | 1.0 V | input of the test case |" in page
    assert "The gate rating is a known exception" in page
    assert titles == [("Gain-4 step, no bench in the configuration, make test at 89883de", {}),
                      ("Gain-1 loop gain, no bench in the configuration, make test at 89883de", {}),
                      ("Gain-16 step, extracted core, other blocks schematic, make test at 89883de",
                       {"length": 520e-9})]
    assert "The gain-16 step at every corner, from the whole records of the whole run of revision 89883de " \
           "(extracted core, other blocks schematic)." in page


# The page's own outputs do not mark it as changed, any other tracked file does
def test_page_revision_leaves_out_its_own_outputs(tmp_path, monkeypatch):
    root = project(tmp_path)
    git = ["git", "-c", "user.name=case", "-c", "user.email=case@localhost"]
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "datasheet.md").write_text("old page\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run([*git, "add", "README.md", "doc/datasheet.md"], cwd=root, check=True)
    subprocess.run([*git, "commit", "-q", "-m", "Case"], cwd=root, check=True)
    monkeypatch.setattr(plots, "step_corners", lambda *arguments, **options: None)
    monkeypatch.setattr(plots, "loop_corners", lambda *arguments: None)
    (root / "doc" / "datasheet.md").write_text("new page\n")
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    print("page revision with only its own output changed:", "uncommitted" not in page.split("wrote this page")[1][:60],
          file=sys.stderr)
    assert "with uncommitted changes. The whole run" not in page
    (root / "README.md").write_text((root / "README.md").read_text() + "\nchanged\n")
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    assert "with uncommitted changes. The whole run" in page


# Gain-16 step plot, on a step written for the test that settles with a 50 ns time constant
def test_gain16_step_plot_covers_its_settling(tmp_path):
    start, end = plots.step_window("settle_g16")
    record = tmp_path / "settle_g16" / "tt_3v3_27" / "settle.txt"
    record.parent.mkdir(parents=True)
    lines = []
    for time in (index * 1e-9 for index in range(int(end * 1e9) + 2)):
        value = -2.0 if time < start else 2.0 - 4.0 * math.exp((start - time) / 50e-9)
        lines.append(f"{time:.9e} {value:.9e}\n")
    record.write_text("".join(lines))
    time, value, error = plots.step_record(tmp_path, "settle_g16", "tt_3v3_27", 520e-9)
    print(f"gain-16 step window from {start * 1e9:g} ns: {time[0]:.1f} to {time[-1]:.1f} ns", file=sys.stderr)
    assert time[0] < 0 and 515 < time[-1] < 520
    assert abs(error[-1]) < 0.012
    assert error[time.searchsorted(50.0)] == pytest.approx(-100 * 2 / math.e, rel=0.03)
    assert plots.step_record(tmp_path, "settle_g16", "tt_3v3_27")[0][-1] < 300
    plots.step_corners(tmp_path, "settle_g16", ["tt_3v3_27"], tmp_path / "step.png", "case", length=520e-9)
    assert (tmp_path / "step.png").stat().st_size > 1000


# The page repeats the user guide's port table and block diagram, so both must cover the top level
def test_readme_parts_cover_every_pin_of_the_top_level():
    header = next(line for line in (ROOT / "cells" / "pga.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt pga "))
    pins = header.split()[2:]
    ports = datasheet.readme_part("Ports", r"\|", r"\n(?=## )")
    named = {name.strip() for line in ports.splitlines()[2:] if line.startswith("| ")
             for name in line.split("|")[1].split(",")}
    print(f"pins of pga: {pins}, not in the port table: {sorted(set(pins) - named)}", file=sys.stderr)
    assert "RANGE16" in pins and set(pins) <= named
    diagram = datasheet.readme_part("Block diagram", "```", "\n```")
    assert all(word in diagram for word in ("RANGE16", "autozero", "noise-hold", "pair 2"))


# A gain-16 row of the included limits file keeps the specification's limit, without the mark
def test_gain16_row_of_the_limits_file_is_not_marked_own(tmp_path):
    root = project(tmp_path)
    path = root / "case.limits.toml"
    path.write_text(path.read_text() + '\n[[spec]]\nname = "locked_g16"\nfigure = "whole.locked_ns"\nmax = 5\n'
                    'unit = "ns"\nabout = "a locked row at gain 16"\n')
    whole = case_inputs(root).whole
    text = datasheet.gain16_text(whole)
    table = "\n".join(datasheet.row_lines(whole, datasheet.gain16))
    print(text, file=sys.stderr)
    assert "locked_g16" not in whole.config.own
    assert text.endswith(" locked_g16 is a row of the specification's included file that the table lists here "
                         "because it names gain 16.")
    assert "| locked_g16 | at most 5 ns | 3 corners" in table
    assert "| settle_g16 | at most 480 ns (the project's own) |" in table


# The SAR load that the gain-1 phase margin holds with, in the timing table and the row's conditions
def test_sar_load_is_named_in_timing_and_phase_margin_conditions(tmp_path):
    whole = case_inputs(project(tmp_path)).whole
    timing = "\n".join(datasheet.timing_lines(whole, "tt_3v3_27"))
    print(timing, file=sys.stderr)
    assert "| SAR starts tracking | from the rise of PHI2 at the pin, 2 pF a side, holding the last sample until " \
           "then | requirement on the SAR, the load of every closed-loop bench |" in timing
    assert timing.index("| SAR starts tracking |") < timing.index("| SAR stops tracking |")
    config = labels.read_config(labels.CONFIG)
    conditions = {spec["name"]: datasheet.conditions_text(spec, config) for spec in config.specs}
    print(f"phase_margin_g1 conditions: {conditions['phase_margin_g1']}", file=sys.stderr)
    assert conditions["phase_margin_g1"].endswith(", with the 2 pF SAR load tracking in PHI2")
    assert [name for name, text in conditions.items() if "SAR load" in text] == ["phase_margin_g1"]
