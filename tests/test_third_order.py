"""Third-order fit tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import third_order  # noqa: E402

MHZ = 2 * np.pi * 1e6
FREQUENCY_HZ = np.logspace(0, 10, 401)
NAMES = ("A0", "GBW", "z1", "Re", "zeta")

# known responses
ZERO_ABOVE_REAL = dict(A0=10 ** (90 / 20), GBW=150 * MHZ, z1=140 * MHZ, Re=120 * MHZ, zeta=0.72)
ZERO_BELOW_REAL = dict(A0=10 ** (75 / 20), GBW=200 * MHZ, z1=90 * MHZ, Re=160 * MHZ, zeta=0.6)


def response(values, sign=1):
    return sign * third_order.open_loop(2j * np.pi * FREQUENCY_HZ, **values)


def relative_errors(params, values):
    return {name: getattr(params, name) / values[name] - 1 for name in NAMES}


def write_ac(path, frequency_hz, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency_hz, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


# fit recovery
@pytest.mark.parametrize("values", [ZERO_ABOVE_REAL, ZERO_BELOW_REAL], ids=["zero_above", "zero_below"])
@pytest.mark.parametrize("sign", [1, -1], ids=["plain", "negated"])
def test_fit_recovers_parameters(values, sign):
    params = third_order.fit(FREQUENCY_HZ, response(values, sign))
    errors = relative_errors(params, values)
    print(f"sign {params.sign} residual {params.residual:.2g} errors {errors}")
    assert params.sign == sign
    for name, error in errors.items():
        assert abs(error) < 0.02, name


# fit resolution
@pytest.mark.parametrize("name", ["z1", "Re"])
def test_fit_tells_halved_parameter(name):
    halved = dict(ZERO_ABOVE_REAL, **{name: ZERO_ABOVE_REAL[name] / 2})
    params = third_order.fit(FREQUENCY_HZ, response(halved))
    fitted = getattr(params, name)
    print(f"{name} halved, fitted {fitted / MHZ:.2f} MHz")
    assert abs(fitted / ZERO_ABOVE_REAL[name] - 1) > 0.02
    assert abs(fitted / halved[name] - 1) < 0.02


def test_fit_rejects_noisy_response():
    print("fitting a response with 30% multiplicative noise")
    noise = np.random.default_rng(7).normal(0, 0.3, FREQUENCY_HZ.size)
    with pytest.raises(third_order.FitError, match="residual"):
        third_order.fit(FREQUENCY_HZ, response(ZERO_ABOVE_REAL) * np.exp(noise))


# crossover
def test_crossover_of_one_pole():
    params = third_order.ThirdOrder(A0=1e4, GBW=100 * MHZ, z1=1e6 * MHZ, Re=1e6 * MHZ, zeta=0.7)
    for beta in (0.5, 0.2):
        found = third_order.crossover(params, beta)
        print(f"beta {beta} crossover {found / MHZ:.2f} MHz")
        assert found == pytest.approx(beta * params.GBW, rel=0.01)


def test_measured_crossover_of_sampled_loop():
    frequency = np.logspace(1, 10, 721)
    for unity in (2 * np.pi * 40e6, 2 * np.pi * 90e6):
        loop = 1e6 / (1 + 1j * 2 * np.pi * frequency * 1e6 / unity)
        found = third_order.measured_crossover(frequency, loop)
        assert found == pytest.approx(unity, rel=0.01)
        assert abs(found - 2 * unity) > 0.5 * unity


def test_measured_crossover_needs_a_crossing():
    frequency = np.logspace(1, 10, 100)
    with pytest.raises(ValueError):
        third_order.measured_crossover(frequency, 0.5 * np.ones_like(frequency))


def test_placement_ratios():
    params = third_order.ThirdOrder(**ZERO_ABOVE_REAL)
    ratios = third_order.placement(params, 0.5, 0.2)
    print(f"placement {ratios}")
    assert set(ratios) == {"real_g1", "zero_g1", "real_g4", "damping"}
    assert ratios["damping"] == ZERO_ABOVE_REAL["zeta"]
    assert ratios["real_g4"] > ratios["real_g1"]
    assert abs(0.5 * params(1j * params.Re / ratios["real_g1"])) == pytest.approx(1, rel=1e-6)


# file reader
def test_read_ac_round_trip(tmp_path):
    path = tmp_path / "ac.txt"
    expected = response(ZERO_BELOW_REAL)
    write_ac(path, FREQUENCY_HZ, np.ones_like(expected), expected)
    frequency_hz, read = third_order.read_ac(path, vector=1)
    print(f"read {len(frequency_hz)} points")
    assert np.allclose(frequency_hz, FREQUENCY_HZ, rtol=1e-7)
    assert np.allclose(read, expected, rtol=1e-7)


def test_read_ac_missing_file(tmp_path):
    with pytest.raises(ValueError, match="absent.txt"):
        third_order.read_ac(tmp_path / "absent.txt")


def test_read_ac_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty.txt"):
        third_order.read_ac(path)


def test_read_ac_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    write_ac(path, FREQUENCY_HZ, response(ZERO_ABOVE_REAL))
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20] + "#?x" + lines[100][20:]
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="garbled.txt:101"):
        third_order.read_ac(path)


def test_read_ac_nan(tmp_path):
    path = tmp_path / "nan.txt"
    values = response(ZERO_ABOVE_REAL)
    values[50] = np.nan
    write_ac(path, FREQUENCY_HZ, values)
    with pytest.raises(ValueError, match="nan.txt"):
        third_order.read_ac(path)


def test_read_ac_short_and_unordered(tmp_path):
    short = tmp_path / "short.txt"
    write_ac(short, FREQUENCY_HZ[:10], response(ZERO_ABOVE_REAL)[:10])
    with pytest.raises(ValueError, match="short.txt"):
        third_order.read_ac(short)

    unordered = tmp_path / "unordered.txt"
    write_ac(unordered, FREQUENCY_HZ[::-1], response(ZERO_ABOVE_REAL))
    with pytest.raises(ValueError, match="do not increase"):
        third_order.read_ac(unordered)


# command line
def run_command(*args):
    command = [sys.executable, str(MODEL / "third_order.py"), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, check=False)


def test_command_line_prints_placement(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQUENCY_HZ, response(ZERO_ABOVE_REAL, sign=-1))
    result = run_command(path, "--beta-g1", 0.45, "--beta-g4", 0.18, "--prefix", "p")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("damping", "real_g1", "zero_g1", "real_g4", "a0_db", "gbw_mhz", "z1_mhz", "real_mhz"):
        assert f"p_{name}" in printed
    assert float(printed["p_damping"]) == pytest.approx(0.72, rel=0.02)
    assert float(printed["p_a0_db"]) == pytest.approx(90, abs=0.1)
    assert printed["p_sign"] == "-1"


def test_command_line_missing_file(tmp_path):
    result = run_command(tmp_path / "absent.txt")
    print(result.stderr)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr
