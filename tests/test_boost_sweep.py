"""Booster bias sweep tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import boost_sweep  # noqa: E402

NETLIST = """* cells
.subckt boost_n IN REF OUT VBN VBP VCN VCP VDDA VSSA
xtail tail VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4
xinref folda REF tail tail sg13_hv_pmos w=19u l=0.5u ng=2
xsinka folda VBN VSSA VSSA sg13_hv_nmos w=3.2u l=1u ng=4
xsinkb foldb VBN VSSA VSSA sg13_hv_nmos w=3.2u l=1u ng=4
.ends boost_n
.subckt boost_p IN REF OUT VBN VBP VCN VCP VDDA VSSA
xtail tail VBN VSSA VSSA sg13_hv_nmos w=3.2u l=1u ng=4
xsrca folda VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4
xsrcb foldb VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4
.ends boost_p
"""

DEVICES = boost_sweep.SOURCES["boost_n"]


def device(text, cell, name):
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif inside and fields and fields[0] == name:
            return dict(field.split("=") for field in fields if "=" in field)
    raise AssertionError(f"{cell}.{name} not found")


@pytest.mark.parametrize("scale, fingers, tail_width, sink_width", [(1.5, 6, 19.2, 4.8), (0.5, 2, 6.4, 1.6)])
def test_scale_moves_only_the_swept_sources(scale, fingers, tail_width, sink_width):
    scaled = boost_sweep.scale_cell(NETLIST, "boost_n", DEVICES, scale)
    tail = device(scaled, "boost_n", "xtail")
    assert tail["ng"] == str(fingers)
    assert float(tail["w"].rstrip("u")) == pytest.approx(tail_width)
    for name in ("xsinka", "xsinkb"):
        sink = device(scaled, "boost_n", name)
        assert sink["ng"] == str(fingers)
        assert float(sink["w"].rstrip("u")) == pytest.approx(sink_width)

    # the pair and the other booster stay
    assert device(scaled, "boost_n", "xinref") == {"w": "19u", "l": "0.5u", "ng": "2"}
    assert device(scaled, "boost_p", "xtail") == {"w": "3.2u", "l": "1u", "ng": "4"}


def test_other_booster_scales_its_own_cell():
    scaled = boost_sweep.scale_cell(NETLIST, "boost_p", boost_sweep.SOURCES["boost_p"], 2.0)
    assert device(scaled, "boost_p", "xtail")["ng"] == "8"
    assert device(scaled, "boost_p", "xsrcb")["w"] == "25.6u"
    assert device(scaled, "boost_n", "xtail")["ng"] == "4"


def test_every_sweep_scale_gives_whole_fingers():
    for scale in boost_sweep.SCALES:
        boost_sweep.scale_cell(NETLIST, "boost_n", DEVICES, scale)
    assert min(boost_sweep.SCALES) == 0.5 and max(boost_sweep.SCALES) == 2.0
    assert len(boost_sweep.SCALES) >= 5


def test_fractional_fingers_fail():
    with pytest.raises(boost_sweep.SweepError, match="fingers"):
        boost_sweep.scale_cell(NETLIST, "boost_n", DEVICES, 0.6)


def test_missing_device_fails():
    text = NETLIST.replace("xsinkb", "xother")
    with pytest.raises(boost_sweep.SweepError, match="xsinkb"):
        boost_sweep.scale_cell(text, "boost_n", DEVICES, 1.5)


def test_missing_cell_fails():
    with pytest.raises(boost_sweep.SweepError, match="0 definitions"):
        boost_sweep.scale_cell(NETLIST, "boost_x", DEVICES, 1.5)


def test_every_copy_of_a_cell_scales():
    copy = NETLIST.split(".subckt boost_p")[0].replace("* cells\n", "")
    scaled = boost_sweep.scale_cell(copy + NETLIST, "boost_n", DEVICES, 1.5)
    tails = [line for line in scaled.splitlines() if line.startswith("xtail tail VBP")]
    assert len(tails) == 2
    assert all("ng=6" in line and "w=19.2u" in line for line in tails)


def test_copies_that_differ_fail():
    copy = NETLIST.split(".subckt boost_p")[0].replace("* cells\n", "").replace("l=0.5u", "l=0.6u")
    with pytest.raises(boost_sweep.SweepError, match="2 definitions in the netlist that differ"):
        boost_sweep.scale_cell(copy + NETLIST, "boost_n", DEVICES, 1.5)


def test_unreadable_width_fails():
    text = NETLIST.replace("xtail tail VBP VDDA VDDA sg13_hv_pmos w=12.8u", "xtail tail VBP VDDA VDDA sg13_hv_pmos w={wt}")
    with pytest.raises(boost_sweep.SweepError, match="cannot read w"):
        boost_sweep.scale_cell(text, "boost_n", DEVICES, 1.5)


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


# Core guard
SCHEMATIC_CORE = """.subckt ota_core INP INN OUTP OUTN CTRL VBN VBP VCN VCP VREFN VREFP
+ DRIVE_GNP DRIVE_GNN DRIVE_GPP DRIVE_GPN GNP GNN GPP GPN SNP SNN SPP SPN VDDA VSSA
xota INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA ota_main
xbnp SNP VREFN DRIVE_GNP VBN VBP VCN VCP VDDA VSSA
+ boost_n
xbpp SPP VREFP DRIVE_GPP VBN VBP VCN VCP VDDA VSSA boost_p
.ends ota_core
"""

EXTRACTED_CORE = """.subckt ota_core INP INN OUTP OUTN CTRL VBN VBP VCN VCP VREFN VREFP
+ DRIVE_GNP DRIVE_GNN DRIVE_GPP DRIVE_GPN GNP GNN GPP GPN SNP SNN SPP SPN VDDA VSSA
X0 xbnp_tail VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4
X1 SNP VBN VSSA VSSA sg13_hv_nmos w=40u l=2u ng=25
C0 SNP VSSA 12.1f
.ends ota_core
"""


def test_schematic_core_passes():
    boost_sweep.require_schematic_core(NETLIST + SCHEMATIC_CORE)


def test_extracted_core_fails():
    with pytest.raises(boost_sweep.SweepError, match="--schematic"):
        boost_sweep.require_schematic_core(NETLIST + EXTRACTED_CORE)


def test_core_with_one_booster_fails():
    text = NETLIST + SCHEMATIC_CORE.replace(" boost_p\n", " boost_x\n")
    with pytest.raises(boost_sweep.SweepError, match="instances no boost_p"):
        boost_sweep.require_schematic_core(text)


def test_missing_core_fails():
    with pytest.raises(boost_sweep.SweepError, match="0 definitions"):
        boost_sweep.require_schematic_core(NETLIST)


def test_any_extracted_copy_of_the_core_fails():
    with pytest.raises(boost_sweep.SweepError, match="--schematic"):
        boost_sweep.require_schematic_core(NETLIST + SCHEMATIC_CORE + EXTRACTED_CORE)


# Table reader
ROWS = [
    {"booster": booster, "scale": scale, "tail_ua": 40 * scale, "crossover_g1_mhz": 48.15, "damping": 0.7074,
     "real_g1": 1.6305 + 0.01 * scale, "zero_g1": 1.8107 * scale, "error_125ns_pct": -0.05067, "settle_ns": 147.46}
    for booster in boost_sweep.SOURCES for scale in (0.5, 1.0, 2.0)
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
])
def test_table_reader_refuses_a_spoiled_table(spoil, message):
    with pytest.raises(boost_sweep.SweepError, match=message):
        boost_sweep.read_tables(spoil(boost_sweep.table(ROWS, "ss_3v0_125", [])))
