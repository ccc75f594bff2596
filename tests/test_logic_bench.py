"""Logic bench result parsing tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Known counts
# The failures case is the planted fault's run, the range registers on the falling PHI1 edge.
@pytest.mark.parametrize("name, expected", [("logic_check_g16_clean.txt", 0), ("logic_check_g16_failures.txt", 83718)])
def test_check_failures_are_read(name, expected):
    assert logic.check_failures(case(name)) == expected


@pytest.mark.parametrize("name, expected", [
    ("logic_reset_clean.txt", 0),
    ("logic_reset_g16_clean.txt", 0),
    ("logic_reset_unknown.txt", 20640),
])
def test_reset_unknowns_are_read(name, expected):
    assert logic.reset_unknowns(case(name)) == expected


# Results that must fail
# The first release's bench printed no check against the first release's lines, so its outputs,
# clean or failing, no longer give a figure.
@pytest.mark.parametrize("name, message", [
    ("logic_check_garbled.txt", "garbled"),
    ("logic_check_cut.txt", "no result line for first_release_checks, failures"),
    ("logic_check_no_checks.txt", "no result line for first_release_checks"),
    ("logic_check_clean.txt", "no result line for first_release_checks"),
    ("logic_check_failures.txt", "no result line for first_release_checks"),
    ("logic_check_g16_no_checks.txt", "made no check$"),
    ("logic_check_g16_no_first_release.txt", "no check against the first release"),
])
def test_bad_check_output_fails(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.check_failures(case(name))


@pytest.mark.parametrize("name, message", [
    ("logic_reset_known_start.txt", "no unknown output before the reset"),
    ("logic_reset_twice.txt", "printed twice"),
    ("logic_check_clean.txt", "no result line for samples, start_unknown, reset_unknown"),
])
def test_bad_reset_output_fails(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.reset_unknowns(case(name))


# A missing simulator ends the bench with no figure
def test_missing_tool_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing tool" in result.stderr
