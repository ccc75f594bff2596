"""Range-change glitch count tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import range_glitches  # noqa: E402


# Known answers
# Each case holds every logic output moving at its expected edges 1 ns after the pins and every
# switch line 2 ns after them, with pulses planted on top: a 0.3 ns glitch on SAZ in the gain-1
# cycle, a 0.2 ns glitch on the logic side of autozero alone, as the plain phase copies give, two
# pulses on two lines, and an SRO excursion of 1 ns whose edges both fall inside their expected
# windows. The cases were written from the expected edges by a one-off script.
@pytest.mark.parametrize("name, expected", [
    ("range_glitches_clean.txt", 0),
    ("range_glitches_pulse.txt", 1),
    ("range_glitches_logic_pulse.txt", 1),
    ("range_glitches_two_pulses.txt", 2),
    ("range_glitches_narrow.txt", 1),
])
def test_pulses_are_counted(name, expected):
    print(f"counting {name}")
    assert range_glitches.count_pulses(CASES / name) == expected


# Inputs that must fail
@pytest.mark.parametrize("name, message", [
    ("range_glitches_missing_edge.txt", "snhb misses its falling edge at 1400.5 ns"),
    ("range_glitches_cut.txt", "not 300 to 5400 ns"),
    ("range_glitches_garbled.txt", "garbled waveform line 20"),
    ("range_glitches_no_lines.txt", "lacks v\\(vddd\\), v\\(logic_sample\\)"),
    ("range_glitches_absent.txt", "not found"),
])
def test_bad_waveforms_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(range_glitches.GlitchError, match=message):
        range_glitches.count_pulses(CASES / name)


# The line equations at gain 16 against the first release
def test_expected_edges_follow_the_ranges():
    starting, edges = range_glitches.expected_edges()
    assert starting["s1"] and starting["presetb"] is False and starting["logic_preset"]
    assert edges["logic_autozero"] == edges["saz"]
    assert [not level for _, level in edges["srob"]] == [level for _, level in edges["sro"]]
    assert [time for time, _ in edges["saz"]] == [1400.5, 1882.5, 3400.5, 3882.5]
    assert [time for time, _ in edges["s2g1"]] == [2890.5, 3395.5]
    assert edges["s1e"][1:3] == [(400.5, True), (882.5, False)]
    assert all(not level for time, level in edges["s1e"] if 1400 < time < 2000)


# The committed stimulus is the one that the script writes
def test_stimulus_is_current():
    assert range_glitches.STIMULUS.read_text() == range_glitches.stimulus_text()


# A run with no waveform file prints no figure
def test_missing_run_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "range_glitches.py"), "count"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "waveform file not found" in result.stderr
