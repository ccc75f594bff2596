"""Own layout rule tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "own_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import own_rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def tie(x, y, width=1.0, height=30.0):
    return [(ACTIV, (x, y, x + width, y + height)), (PSD, (x, y, x + width, y + height)),
            (CONT, (x + 0.3, y + 0.3, x + 0.46, y + 0.46))]


def write_gds(path, shapes, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]

    # Every case holds Activ and Metal1, away from its shapes
    shapes = shapes + tie(-500, -500) + [(METAL["Metal1"], (-500, -500, -499.8, -499.8))]
    for layer, (left, bottom, right, top) in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# N+ area beside a 30 um tie, its far edge at a given distance
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_beside_a_tie(tmp_path, side, distance, expected):
    area = (1 + distance - 2, 0, 1 + distance, 30) if side > 0 else (-distance, 0, 2 - distance, 30)
    shapes = tie(0, 0) + [(ACTIV, area)]
    assert own_rules.measure(write_gds(tmp_path / "lu.gds", shapes)) == (expected, 0)


# N+ corner diagonal to a tie corner, where a square reach would cover 28 um
@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_is_euclidean(tmp_path, distance, expected):
    offset = distance / 2 ** 0.5
    shapes = tie(-1, -1, 1, 1) + [(ACTIV, (offset - 1, offset - 1, offset, offset))]
    assert own_rules.measure(write_gds(tmp_path / "lu.gds", shapes)) == (expected, 0)


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (40, 0, 45, 30)), (NWELL, (39, -1, 46, 31))]
    assert own_rules.measure(write_gds(tmp_path / "lu.gds", shapes)) == (0, 0)


def test_lu_b_needs_a_contact_on_the_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 30)), (PSD, (0, 0, 1, 30)), (ACTIV, (5, 0, 6, 30))]
    assert own_rules.measure(write_gds(tmp_path / "lu.gds", shapes)) == (1, 0)


def lines(layer, width, space, run, side):
    # Wide line 2 um longer than the run each way, narrow neighbour of the run's length
    wide = (0, -2, width, run + 2)
    narrow = (width + space, 0, width + space + 0.2, run) if side > 0 else (-space - 0.2, 0, -space, run)
    return [(METAL[layer], wide), (METAL[layer], narrow)]


WIDE_CASES = [
    ("Metal1", 0.31, 0.21, 1.01, 1),
    ("Metal1", 0.30, 0.21, 1.01, 0),
    ("Metal1", 0.31, 0.22, 1.01, 0),
    ("Metal1", 0.31, 0.21, 1.00, 0),
    ("Metal2", 0.40, 0.23, 1.01, 1),
    ("Metal3", 0.40, 0.23, 1.01, 1),
    ("Metal3", 0.39, 0.23, 1.01, 0),
    ("Metal3", 0.35, 0.21, 1.01, 0),
    ("Metal3", 0.40, 0.24, 1.01, 0),
    ("Metal3", 0.40, 0.23, 1.00, 0),
    ("Metal4", 0.40, 0.23, 1.01, 1),
    ("Metal5", 0.40, 0.23, 1.01, 1),
    ("Metal1", 10.01, 0.59, 10.01, 1),
    ("Metal1", 10.00, 0.59, 10.01, 0),
    ("Metal1", 10.01, 0.60, 10.01, 0),
    ("Metal1", 10.01, 0.59, 10.00, 0),
    ("Metal4", 10.01, 0.59, 10.01, 1),
    ("Metal1", 10.01, 0.21, 10.01, 1),
    ("TopMetal2", 5.01, 4.99, 50.01, 1),
    ("TopMetal2", 5.00, 4.99, 50.01, 0),
    ("TopMetal2", 5.01, 5.00, 50.01, 0),
    ("TopMetal2", 5.01, 4.99, 50.00, 0),
]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("layer, width, space, run, expected", WIDE_CASES)
def test_wide_space_limits(tmp_path, layer, width, space, run, expected, side):
    shapes = tie(100, 0) + lines(layer, width, space, run, side)
    assert own_rules.measure(write_gds(tmp_path / "wide.gds", shapes)) == (0, expected)


def test_two_wide_lines_count_once(tmp_path):
    shapes = tie(100, 0) + [(METAL["Metal2"], (0, 0, 0.5, 3)), (METAL["Metal2"], (0.7, 0, 1.2, 3))]
    assert own_rules.measure(write_gds(tmp_path / "wide.gds", shapes)) == (0, 1)


def test_figures_are_printed(tmp_path):
    shapes = (tie(0, 0) + [(ACTIV, (18, 0, 22.5, 30))] + lines("Metal1", 0.31, 0.21, 1.01, 1)
              + lines("Metal2", 0.40, 0.23, 1.01, -1) + [(METAL["Metal2"], (0.63, 0, 0.83, 1.01))])
    result = run_script(write_gds(tmp_path / "both.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "lu_b_violations = 1\nwide_space_violations = 3\n"
    assert "LU.b violation" in result.stderr and "21.500 um" in result.stderr
    assert "Metal2 at" in result.stderr and "space 0.230 um" in result.stderr


def test_named_cell_is_measured(tmp_path):
    path = write_gds(tmp_path / "two.gds", tie(0, 0) + [(ACTIV, (25, 0, 26, 30))], tops=("CORE", "SPARE"))
    assert run_script(path).returncode != 0
    result = run_script(path, "--cell", "CORE")
    assert result.stdout == "lu_b_violations = 1\nwide_space_violations = 0\n"


@pytest.mark.parametrize("content", [None, b"", b"HEADER garbled \x00\x06\x02" * 40])
def test_bad_file_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    result = run_script(path)
    assert result.returncode != 0 and result.stdout == ""
    assert "own_rules failed" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run_script(write_gds(tmp_path / "top.gds", []), "--cell", "NOCELL")
    assert result.returncode != 0 and result.stdout == ""


def test_layout_without_activ_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "metal.gds"))
    result = run_script(tmp_path / "metal.gds")
    assert result.returncode != 0 and result.stdout == ""
    assert "no Activ" in result.stderr
