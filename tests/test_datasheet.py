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


def case_config(root=CASE):
    return datasheet.read_config(Path("case.toml"), root)


def case_entries(root=CASE):
    return datasheet.read_values(root / "values.csv", case_config(root))


def row(name):
    return next(spec for spec in case_config().specs if spec["name"] == name)


# Copy of the case laid out as a project, with a whole run and a schematic run in build/
def project(tmp_path, whole=True, schematic=True):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASE / "pending", tmp_path / "signoff" / "pending")
    if whole:
        spec = tmp_path / "build" / "signoff" / "lipfold" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASE / "report.json", spec.parent)
        shutil.copy(CASE / "values.csv", spec)
        shutil.copy(CASE / "table.md", spec)
    if schematic:
        spec = tmp_path / "build" / "settle_schematic" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASE / "values.csv", spec)
    return tmp_path


def test_labels_follow_the_netlist_of_each_bench():
    print("labelling the benches of the test case", file=sys.stderr)
    sources = datasheet.bench_sources(case_config(), CASE)
    assert sources == {
        "whole": datasheet.EXTRACTED,
        "probe": datasheet.SCHEMATIC,
        "alone": datasheet.EXTRACTED_ALONE,
        "fit": datasheet.EXTRACTED,
        "partial": datasheet.SCHEMATIC,
        "rules": datasheet.DRAWN_GDS,
        "model": datasheet.MODEL_EXTRACTED,
        "logic": "RTL and kit-cell netlist, Icarus",
    }
    assert datasheet.row_source(row("flow_slack"), sources) == datasheet.NO_BENCH


def test_label_changes_with_the_deck(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text(deck.read_text().replace("schematic_fixture.spice", "core_fixture.spice"))
    config = case_config(tmp_path)
    print("probe bench with the drawn core's fixture", file=sys.stderr)
    assert datasheet.bench_source(config, config.benches["probe"], tmp_path) == datasheet.EXTRACTED


def test_label_changes_with_the_configuration(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "case.toml"
    path.write_text(path.read_text().replace('layout = "build/layout/core.gds"\n', ""))
    config = case_config(tmp_path)
    print("no drawn cell in the configuration", file=sys.stderr)
    assert datasheet.bench_source(config, config.benches["whole"], tmp_path) == datasheet.SCHEMATIC
    assert datasheet.bench_source(config, config.benches["model"], tmp_path) == datasheet.MODEL_SCHEMATIC
    with pytest.raises(datasheet.DatasheetError, match="no rule"):
        datasheet.bench_source(config, config.benches["rules"], tmp_path)


def test_labels_of_the_project_configuration():
    config = datasheet.read_config(datasheet.CONFIG)
    sources = datasheet.bench_sources(config)
    print(f"project labels: {sources}", file=sys.stderr)
    assert sources["settle_g4"] == datasheet.EXTRACTED
    assert sources["pole_zero"] == datasheet.EXTRACTED
    assert sources["headroom"] == datasheet.SCHEMATIC
    assert sources["own_rules"] == datasheet.DRAWN_GDS


def test_missing_include_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "cells" / "top.spice").unlink()
    config = case_config(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="top.spice"):
        datasheet.bench_source(config, config.benches["whole"], tmp_path)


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


def test_rows_without_figures_say_so(tmp_path):
    inputs = datasheet.read_inputs(project(tmp_path), Path("case.toml"))
    table = "\n".join(datasheet.row_lines(inputs, datasheet.bench_sources(inputs.config, tmp_path)))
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


@pytest.mark.parametrize("line, message", [
    ("delay,tt_3v3_27,fast,ns,schematic", "not a number"),
    ("delay,tt_3v3_27,nan,ns,schematic", "not finite"),
    ("delay,tt_3v3_27,4.5,ns", "fields"),
    ("delay,sf_3v3_27,4.5,ns,schematic", "names no corner"),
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
        datasheet.read_inputs(root, Path("case.toml"))


def test_missing_whole_run_names_make_test(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run `make test` first"):
        datasheet.read_inputs(project(tmp_path, whole=False), Path("case.toml"))


def test_missing_schematic_run_names_its_target(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run `make settle-schematic` first"):
        datasheet.read_inputs(project(tmp_path, schematic=False), Path("case.toml"))


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gate_rating known exception\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(path)


def test_run_revision_is_the_first_with_the_recorded_files():
    content = subprocess.run(["git", "show", "HEAD:README.md"], cwd=ROOT, capture_output=True, check=True).stdout
    first = datasheet.git("log", "-1", "--first-parent", "--format=%h", "--", "README.md").strip()
    digest = datasheet.hashlib.sha256(content).hexdigest()
    print(f"README.md last changed at {first}", file=sys.stderr)
    revision, text = datasheet.run_revision({"inputs": {"README.md": digest, "build/layout/core.gds": "0" * 64}})
    assert revision == first
    assert f"names the run by {first}" in text


def test_run_revision_of_unknown_files_is_not_known():
    revision, text = datasheet.run_revision({"inputs": {"README.md": "0" * 64}})
    assert revision is None
    assert "not known" in text
