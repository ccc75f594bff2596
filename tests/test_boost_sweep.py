"""Booster bias sweep tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import boost_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "boost_sweep"
EXTRACTED = (CASES / "extracted_core.spice").read_text()

# Schematics of the small case, a tail of two fingers and sinks of three
CORE_SCHEMATIC = """* core
.subckt ota_core SNP SNN VREFN DRIVE_GNP DRIVE_GNN VBN VBP VCN VCP VDDA VSSA
xbnp SNP VREFN DRIVE_GNP VBN VBP VCN VCP VDDA VSSA
+ boost_n
xbnn SNN VREFN DRIVE_GNN VBN VBP VCN VCP VDDA VSSA boost_n
.ends ota_core
"""

BOOST_N = """* booster
.subckt boost_n IN REF OUT VBN VBP VCN VCP VDDA VSSA
xtail tail VBP VDDA VDDA sg13_hv_pmos w=6.4u l=1u ng=2
xinref folda REF tail tail sg13_hv_pmos w=9.5u l=0.5u ng=1
xinsig foldb IN tail tail sg13_hv_pmos w=9.5u l=0.5u ng=1
xsinka folda VBN VSSA VSSA sg13_hv_nmos w=4.8u l=2u ng=3
xsinkb foldb VBN VSSA VSSA sg13_hv_nmos w=4.8u l=2u ng=3
xcomp OUT VSSA cap_cmim w=9.25u l=9.25u
.ends boost_n
"""

SWEPT_NETS = {"xbnp_tail", "xbnn_tail", "xbnp_folda", "xbnp_foldb", "xbnn_folda", "xbnn_foldb"}


def parameters(line):
    return {key: value for key, _, value in (field.partition("=") for field in line.split()) if value}


def devices(text):
    return {line.split()[0]: line for line in boost_sweep.joined_lines(text) if line.startswith("X")}


# Width scaling of one line
def test_schematic_line_scales_its_width_and_keeps_its_fingers():
    line = "xtail tail VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4"
    scaled = parameters(boost_sweep.scale_device(line, 0.71, "test"))
    assert float(scaled["w"].rstrip("u")) == pytest.approx(9.088)
    assert scaled["ng"] == "4" and scaled["l"] == "1u"


def test_extracted_line_scales_areas_and_perimeters():
    line = "X7 VSSA VBN xbnn_foldb VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=2u pre_layout=0"
    scaled = parameters(boost_sweep.scale_device(line, 0.5, "test"))
    assert float(scaled["w"].rstrip("u")) == pytest.approx(0.8)
    assert float(scaled["ad"].rstrip("p")) == pytest.approx(0.152)
    assert float(scaled["as"].rstrip("p")) == pytest.approx(0.272)

    # the two ends, 2 as/w, stay and the rest scales
    assert float(scaled["pd"].rstrip("u")) == pytest.approx(0.38 + 0.8)
    assert float(scaled["ps"].rstrip("u")) == pytest.approx(0.68 + 1.6)
    assert scaled["l"] == "2u" and scaled["pre_layout"] == "0"


def test_scale_one_keeps_the_values():
    line = "X2 xbnp_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=2u pre_layout=0"
    assert boost_sweep.scale_device(line, 1.0, "test") == line


@pytest.mark.parametrize("line, message", [
    ("X1 a g b b sg13_hv_nmos l=2u", "lacks w="),
    ("X1 a g b b sg13_hv_nmos w={wt} l=2u", "cannot read the number"),
    ("X1 a g b b sg13_hv_nmos w=1.6u l=2u ad=0.3p", "only one of ad and pd"),
    ("X1 a g b b sg13_hv_nmos w=1.6u l=2u as=0.3p ps=0.1u", "shorter than its two ends"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(boost_sweep.SweepError, match=message):
        boost_sweep.scale_device(line, 1.41, "test")


# Swept devices found in the flat extraction
@pytest.mark.parametrize("scale", [0.5, 0.71, 1.41, 2.0])
def test_every_finger_of_both_instances_scales_and_nothing_else(scale):
    before = devices(EXTRACTED)
    after = devices(boost_sweep.scale_booster(EXTRACTED, "boost_n", scale, CORE_SCHEMATIC, BOOST_N))
    assert set(after) == set(before)
    scaled = 0
    for name, line in before.items():
        fields = line.split()
        swept = (fields[5] in ("sg13_hv_pmos", "sg13_hv_nmos") and fields[2] in ("VBP", "VBN")
                 and SWEPT_NETS & {fields[1], fields[3]} and fields[1] != fields[2])
        if swept:
            scaled += 1
            width = float(parameters(line)["w"].rstrip("u"))
            assert float(parameters(after[name])["w"].rstrip("u")) == pytest.approx(width * scale)
        else:
            assert after[name].split() == line.split(), name
    assert scaled == 2 * (2 + 3 + 3)

    # the wiring stays
    assert "Cw0 SNP VSSA 1.2e-13" in boost_sweep.scale_booster(EXTRACTED, "boost_n", scale, CORE_SCHEMATIC, BOOST_N)


def test_every_sweep_scale_runs_on_the_drawn_finger_counts():
    for scale in boost_sweep.SCALES:
        boost_sweep.scale_booster(EXTRACTED, "boost_n", scale, CORE_SCHEMATIC, BOOST_N)
    assert min(boost_sweep.SCALES) == 0.5 and max(boost_sweep.SCALES) == 2.0 and 1.0 in boost_sweep.SCALES


def test_missing_finger_fails():
    text = EXTRACTED.replace("X13 xbnn_folda VBN", "X13 xbnn_other VBN")
    with pytest.raises(boost_sweep.SweepError, match="found 3.2 um of xbnn.xsinka in the extraction against 4.8 um"):
        boost_sweep.scale_booster(text, "boost_n", 1.41, CORE_SCHEMATIC, BOOST_N)


def test_wrong_length_is_not_taken():
    text = EXTRACTED.replace("X1 VDDA VBP xbnp_tail VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=1u",
                             "X1 VDDA VBP xbnp_tail VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=2u")
    with pytest.raises(boost_sweep.SweepError, match="xbnp.xtail"):
        boost_sweep.scale_booster(text, "boost_n", 0.71, CORE_SCHEMATIC, BOOST_N)


def test_schematic_core_fails():
    text = CORE_SCHEMATIC + BOOST_N
    with pytest.raises(boost_sweep.SweepError, match="without --schematic"):
        boost_sweep.scale_booster(text, "boost_n", 0.71, CORE_SCHEMATIC, BOOST_N)


def test_missing_core_fails():
    with pytest.raises(boost_sweep.SweepError, match="0 definitions"):
        boost_sweep.scale_booster(BOOST_N, "boost_n", 0.71, CORE_SCHEMATIC, BOOST_N)


def test_copies_of_the_core_that_differ_fail():
    text = EXTRACTED + EXTRACTED.replace("1.2e-13", "1.3e-13")
    with pytest.raises(boost_sweep.SweepError, match="2 definitions in the netlist that differ"):
        boost_sweep.scale_booster(text, "boost_n", 0.71, CORE_SCHEMATIC, BOOST_N)


def test_missing_schematic_device_fails():
    with pytest.raises(boost_sweep.SweepError, match="xsinkb not found"):
        boost_sweep.scale_booster(EXTRACTED, "boost_n", 0.71, CORE_SCHEMATIC, BOOST_N.replace("xsinkb", "xother"))


def test_core_without_the_booster_fails():
    with pytest.raises(boost_sweep.SweepError, match="no instance of boost_n"):
        boost_sweep.scale_booster(EXTRACTED, "boost_n", 0.71, CORE_SCHEMATIC.replace("boost_n", "boost_x"),
                                  BOOST_N)


def test_project_schematics_name_every_drawn_finger():
    core = (ROOT / "cells" / "ota_core.spice").read_text()
    for cell in boost_sweep.SOURCES:
        targets = boost_sweep.swept_devices(core, (ROOT / "cells" / f"{cell}.spice").read_text(), cell)
        assert len(targets) == 2 * len(boost_sweep.SOURCES[cell])
        assert {target["device"] for target in targets} == set(boost_sweep.SOURCES[cell])


def test_settle_deck_takes_the_netlist_copy():
    deck = boost_sweep.settle_deck("/runs/header.spice", "/runs/point/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/point/cells.spice"]

    # the deck runs in the point folder, so its own includes must be absolute and present
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes
    for include in includes:
        assert Path(include).is_absolute() and Path(include).is_file()

    # the settle_g4 run that it includes writes the step
    assert any("wrdata settle.txt output" in Path(include).read_text() for include in includes)


# Table reader
ROWS = [
    {"booster": booster, "scale": scale, "tail_ua": 40 * scale, "crossover_g1_mhz": 48.15, "damping": 0.7074,
     "real_g1": 1.6305 + 0.01 * scale, "zero_g1": 1.8107 * scale, "error_125ns_pct": -0.05067, "settle_ns": 147.46}
    for booster in boost_sweep.SOURCES for scale in (0.5, 0.71, 1.0, 2.0)
]


def test_table_reads_back_from_printed_and_indented_text():
    printed = boost_sweep.table(ROWS, "ss_3v0_125", [])
    other = boost_sweep.table(ROWS[:2], "tt_3v3_27", [])
    literal = "Tables\n\n::\n\n" + "".join("   " + line + "\n" for line in other.splitlines()) + "\nMore text.\n"
    tables = boost_sweep.read_tables(printed + "\n" + literal)
    assert sorted(tables) == ["ss_3v0_125", "tt_3v3_27"]
    assert len(tables["tt_3v3_27"]) == 2
    for read, written in zip(tables["ss_3v0_125"], ROWS):
        assert read["booster"] == written["booster"]
        for column in boost_sweep.COLUMNS[1:]:
            assert read[column] == pytest.approx(written[column], abs=1e-4)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("147.46", "147.4x", 1), "cannot read settle_ns"),
    (lambda text: text.replace("   -0.05067", "", 1), "expected 9 columns"),
    (lambda text: text.replace("(fc)", "(Hz)", 1), "column header"),
    (lambda text: text + "failed: boost_p_x200: impedance: ngspice exited with 1\n", "failed point"),
    (lambda text: text.replace("Booster bias sweep at", "Sweep at"), "no booster sweep table"),
    (lambda text: text.replace("extracted core", "schematic"), "no booster sweep table"),
])
def test_table_reader_refuses_a_spoiled_table(spoil, message):
    with pytest.raises(boost_sweep.SweepError, match=message):
        boost_sweep.read_tables(spoil(boost_sweep.table(ROWS, "ss_3v0_125", [])))


# Nominal point against pole_zero
def nominal_rows(n_real, p_zero):
    rows = [dict(entry) for entry in ROWS]
    for entry in rows:
        if entry["scale"] == 1.0:
            entry.update(damping=0.7811 if entry["booster"] == "boost_n" else 0.771)
            entry.update(real_g1=n_real if entry["booster"] == "boost_n" else 1.8158)
            entry.update(zero_g1=1.5973 if entry["booster"] == "boost_n" else p_zero)
    return rows


def test_nominal_within_five_percent_passes():
    values = boost_sweep.read_pole_zero_values(CASES / "pole_zero_values.csv", "ss_3v0_125")
    assert values["pz_n_damping"] == 0.7811 and len(values) == 8
    lines, misses = boost_sweep.nominal_comparison(nominal_rows(1.83 * 1.049, 1.6022 * 0.951), values)
    assert misses == []
    assert len(lines) == 7
    assert "+4.90%" in lines[2] and "-4.90%" in lines[6]


@pytest.mark.parametrize("n_real, p_zero, missed", [
    (1.83 * 1.06, 1.6022, "pz_n_real_g1"),
    (1.83, 1.6022 * 0.94, "pz_p_zero_g1"),
])
def test_nominal_off_by_six_percent_either_way_fails(n_real, p_zero, missed):
    values = boost_sweep.read_pole_zero_values(CASES / "pole_zero_values.csv", "ss_3v0_125")
    _, misses = boost_sweep.nominal_comparison(nominal_rows(n_real, p_zero), values)
    assert len(misses) == 1 and misses[0].startswith(missed)


def test_other_corner_lacks_the_rows():
    values = boost_sweep.read_pole_zero_values(CASES / "pole_zero_values.csv", "ff_3v6_m40")
    with pytest.raises(boost_sweep.SweepError, match="pole_zero gave no pz_n_real_g1"):
        boost_sweep.nominal_comparison(nominal_rows(1.83, 1.6022), values)


def test_garbled_values_fail():
    with pytest.raises(boost_sweep.SweepError, match="cannot read the value of pz_n_real_g1"):
        boost_sweep.read_pole_zero_values(CASES / "pole_zero_values_garbled.csv", "ss_3v0_125")


def test_missing_values_fail():
    with pytest.raises(boost_sweep.SweepError, match="cannot read"):
        boost_sweep.read_pole_zero_values(CASES / "missing.csv", "ss_3v0_125")


def test_sweep_without_a_nominal_row_fails():
    values = boost_sweep.read_pole_zero_values(CASES / "pole_zero_values.csv", "ss_3v0_125")
    rows = [entry for entry in ROWS if not (entry["booster"] == "boost_p" and entry["scale"] == 1.0)]
    with pytest.raises(boost_sweep.SweepError, match="found 0 nominal rows of boost_p"):
        boost_sweep.nominal_comparison(rows, values)


def test_sweep_csv_reads_back_and_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "boost_sweep.csv"
    path.write_text(",".join(boost_sweep.COLUMNS) + "\n" + "boost_n,1,40,61.4,0.78,1.83,1.60,-0.002,110.5\n")
    assert boost_sweep.read_sweep_csv(path)[0]["real_g1"] == 1.83
    path.write_text(",".join(boost_sweep.COLUMNS) + "\n" + "boost_n,1,40,61.4,0.78,1.8x,1.60,-0.002,110.5\n")
    with pytest.raises(boost_sweep.SweepError, match="cannot read"):
        boost_sweep.read_sweep_csv(path)
    path.write_text(",".join(boost_sweep.COLUMNS) + "\n")
    with pytest.raises(boost_sweep.SweepError, match="no rows"):
        boost_sweep.read_sweep_csv(path)
