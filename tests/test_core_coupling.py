"""Core coupling tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coupling"
SCRIPT = ROOT / "scripts" / "core_coupling.py"
sys.path.insert(0, str(ROOT / "scripts"))

import core_coupling  # noqa: E402


def run_script(*arguments):
    print(f"running core_coupling.py {' '.join(map(str, arguments))}")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# Pair scores against the band of 10% or 0.02 fF
@pytest.mark.parametrize("coupling, mirror, expected", [
    (1.0, 1.1, 0.01),
    (1.0, 1.12, 0.028),
    (0.1, 0.12, 0.02),
    (0.1, 0.125, 0.025),
    (0.3, 0.0, 0.29),
    (2.0, 2.1, 0.0),
])
def test_score_in_both_orders(coupling, mirror, expected):
    assert core_coupling.score(coupling, mirror) == pytest.approx(expected, abs=1e-12)
    assert core_coupling.score(mirror, coupling) == pytest.approx(expected, abs=1e-12)


# Mirrors of named sides, booster inner nets and bias nets
@pytest.mark.parametrize("net, expected", [
    ("OUTP", "OUTN"), ("SPN", "SPP"), ("DRIVE_GNP", "DRIVE_GNN"), ("XBPP_FOLDA", "XBPN_FOLDA"),
    ("XBNN_MIRROR", "XBNP_MIRROR"), ("VREFN", "VREFN"), ("VBP", "VBP"), ("XOTA_TAIL", "XOTA_TAIL"),
])
def test_mirror(net, expected):
    assert core_coupling.mirror(net) == expected
    assert core_coupling.mirror(expected) == net


# Known worst pair, INN-VSSA 1.5 fF in two capacitors against INP-VSSA 1.0 fF
def test_known_extraction():
    rows = core_coupling.mirrored_pairs(core_coupling.read_couplings(CASES / "known.spice", "ota_core"))
    assert rows[0][:6] == ("INN", "VSSA", pytest.approx(1.5), "INP", "VSSA", pytest.approx(1.0))
    assert rows[0][6] == pytest.approx(0.37)
    scores = {(row[0], row[1]): row[6] for row in rows}
    assert scores[("INN", "OUTP")] == pytest.approx(0.04)
    assert scores[("INN", "SNP")] == 0.0
    assert scores[("INN", "XOTA_TAIL")] == 0.0
    assert ("INN", "INP") not in scores and ("INP", "INN") not in scores


# The same with P and N swapped gives the same figure, the worst pair named the other way
@pytest.mark.parametrize("name, worst", [
    ("known.spice", "worst pair: INN-VSSA 1.5000 fF against INP-VSSA 1.0000 fF"),
    ("swapped.spice", "worst pair: INN-VSSA 1.0000 fF against INP-VSSA 1.5000 fF"),
])
def test_figure_in_both_orders(name, worst):
    result = run_script(CASES / name)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "core_coupling_mismatch_ff = 0.3700"
    assert worst in result.stderr


# A mirror with no capacitor counts as zero
def test_coupling_on_one_side():
    result = run_script(CASES / "one_side.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "core_coupling_mismatch_ff = 0.2900"
    assert "worst pair: INN-SNN 0.0000 fF against INP-SNP 0.3000 fF" in result.stderr


def test_wiring_adds_every_capacitor_of_a_net():
    couplings = core_coupling.read_couplings(CASES / "known.spice", "ota_core")
    assert core_coupling.wiring(couplings, "OUTP") == pytest.approx(3.05)
    assert core_coupling.wiring(couplings, "inn") == pytest.approx(2.1 + 1.5 + 0.05 + 5 + 10.9)


# Inputs that must fail
@pytest.mark.parametrize("arguments, message", [
    ([CASES / "no_such_file.spice"], "is missing"),
    ([CASES / "garbled.spice"], "garbled capacitor line"),
    ([CASES / "bad_value.spice"], "not a value"),
    ([CASES / "resistor.spice"], "not capacitance only"),
    ([CASES / "other_cell.spice"], "no subcircuit ota_core"),
    ([CASES / "known.spice", "--cell", "ota_main"], "no subcircuit ota_main"),
])
def test_bad_input_fails(arguments, message):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_no_input_coupling_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt ota_core A B\nCw0 OUTP VSSA 1e-15\n.ends ota_core\n")
    with pytest.raises(core_coupling.CouplingError, match="no capacitor touches INP or INN"):
        core_coupling.mirrored_pairs(core_coupling.read_couplings(path, "ota_core"))
