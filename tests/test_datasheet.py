"""Datasheet writer tests"""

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
            for name in ("settle_g4/{}/settle.txt", "loop_g1/{}/loop.txt"):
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


# Garbled and missing inputs
@pytest.mark.parametrize("line, message", [
    ("delay,tt_3v3_27,fast,ns,schematic", "not a number"),
    ("delay,tt_3v3_27,nan,ns,schematic", "not finite"),
    ("delay,tt_3v3_27,4.5,ns", "fields"),
    ("delay,sf_3v3_27,4.5,ns,schematic", "names no corner"),
    ("delay,tt_3v3_275,4.5,ns,schematic", "names no corner"),
    ("latency,tt_3v3_27,4.5,ns,schematic", "not in"),
    ("delay,tt_3v3_27,4.5,us,schematic", "unit"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text((CASE / "values.csv").read_text().replace("delay,tt_3v3_27,4.5,ns,schematic", line, 1))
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


def test_missing_record_of_a_plot_names_make_test(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "lipfold" / "spec" / "loop_g1" / "ss_3v0_125" / "loop.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="loop.txt is missing, so run `make test` first"):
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
    monkeypatch.setattr(plots, "step_corners", lambda *arguments: titles.append(arguments[-1]))
    monkeypatch.setattr(plots, "loop_corners", lambda *arguments: titles.append(arguments[-1]))
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    print(page, file=sys.stderr)
    lines = page.splitlines()
    assert lines[0] == "# lipfold-pga datasheet"
    assert lines[2].startswith("This is release 1.0 of the lipfold-pga IP") and "gain of 1 and a gain of 4" in lines[2]
    assert "| whole run | `make test`, `signoff run case.toml` | 89883de | SIGNOFF OPEN |" in page
    assert "| drawn core's run | `make test`, `signoff run core.toml` | 89883de | SIGNOFF PASS |" in page
    assert "| schematic settling run | `make settle-schematic` | bc00ee2 with uncommitted changes |" in page
    assert "The whole run is of revision 89883de" in page
    assert "| core_gain | at least 80 dB | 2 corners, 3.0 to 3.3 V, 27 to 125 C | 92.25 dB | 88.5 dB, ss_3v0_125 " \
           "| met | extracted core |" in page
    assert "| coupling_mismatch | at most 0.02 fF | tt_3v3_27 only, 3.3 V, 27 C | 0 fF | tt_3v3_27 only | met " \
           "| extracted core |" in page
    assert "DRC no violation, LVS 3 devices and 4 ports match. It read the same GDS as the whole run." in page
    assert "| tt_3v3_27 | 4.5 ns |" not in page and "| tt_3v3_27 | not in this run | not in this run |" in page
    assert "in --> core --> other --> out" in page and "| in | input | 1.0 V | input of the test case |" in page
    assert "The gate rating is a known exception" in page
    assert titles == ["Gain-4 step, no bench in the configuration, make test at 89883de",
                      "Gain-1 loop gain, no bench in the configuration, make test at 89883de"]


# The page's own outputs do not mark it as changed, any other tracked file does
def test_page_revision_leaves_out_its_own_outputs(tmp_path, monkeypatch):
    root = project(tmp_path)
    git = ["git", "-c", "user.name=case", "-c", "user.email=case@localhost"]
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "datasheet.md").write_text("old page\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run([*git, "add", "README.md", "doc/datasheet.md"], cwd=root, check=True)
    subprocess.run([*git, "commit", "-q", "-m", "Case"], cwd=root, check=True)
    monkeypatch.setattr(plots, "step_corners", lambda *arguments: None)
    monkeypatch.setattr(plots, "loop_corners", lambda *arguments: None)
    (root / "doc" / "datasheet.md").write_text("new page\n")
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    print("page revision with only its own output changed:", "uncommitted" not in page.split("wrote this page")[1][:60],
          file=sys.stderr)
    assert "with uncommitted changes. The whole run" not in page
    (root / "README.md").write_text((root / "README.md").read_text() + "\nchanged\n")
    page = datasheet.document(case_inputs(root), root, output_folder=tmp_path)
    assert "with uncommitted changes. The whole run" in page
