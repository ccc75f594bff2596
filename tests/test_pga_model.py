"""Settling and noise model tests"""

import math
import shutil
import sys
from pathlib import Path

import control
import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model as bench  # noqa: E402
import pga_model  # noqa: E402
import third_order  # noqa: E402

CASES = ROOT / "tests" / "cases"
MHZ = 2e6 * math.pi
BAND = 1.2e-4

# Known loop at gain 4
# A pair and zero far above the crossover, a slew limit well inside the step and a plain A0.
KNOWN = dict(A0=1e5, GBW=70 * MHZ, z1=140 * MHZ, Re=140 * MHZ, zeta=0.75, beta=0.24, slew=90e6)


def known_loop(**changes):
    return pga_model.Loop(**dict(KNOWN, **changes))


# Direct integration of the same equations
# The pair is written as its own second-order ODE in y with the zero taken from y', a different
# realisation from the model's, and solved by an eighth-order method to a tight tolerance.
def direct_settling(loop, start, target, duration, law):
    limit = loop.slew / loop.GBW
    a2, a1 = loop.zeta**2 / loop.Re**2, 2 * loop.zeta**2 / loop.Re

    def stage(u):
        if law == "clip":
            return np.clip(u, -limit, limit)
        return limit * np.tanh(u / limit)

    def rates(t, state):
        y, slope, output = state
        current = stage(loop.beta * (target - output))
        curvature = (current - y - a1 * slope) / a2
        return [slope, curvature, loop.GBW * (y + slope / loop.z1 - output / loop.A0)]

    # Nothing moves before the loop closes
    times = np.linspace(loop.delay, duration, 200001)
    solution = integrate.solve_ivp(rates, (loop.delay, duration), [0.0, 0.0, start], method="DOP853", t_eval=times,
                                   rtol=1e-10, atol=[1e-12, 1e-3, 1e-12], max_step=0.05e-9)
    assert solution.success
    return measure.settle_time(solution.t, solution.y[2], loop.delay, duration, BAND) + loop.delay


# Slew and linear settling
def test_one_pole_with_clip_matches_closed_form():
    loop = known_loop(A0=1e12, z1=5000 * MHZ, Re=5000 * MHZ, slew=30e6, law="clip", delay=2e-9)
    start, target = -0.5, 1.0
    limit = loop.slew / loop.GBW

    # Slew until the error falls to limit/beta, then one pole at beta GBW
    slewing = (target - start - limit / loop.beta) / loop.slew
    linear = math.log(limit / loop.beta / (BAND * target)) / (loop.beta * loop.GBW)
    expected = loop.delay + slewing + linear

    times, record = pga_model.step_response(loop, start, target, 400e-9, step=0.01e-9)
    settle = pga_model.settling_time(times, record[:, 0], BAND)
    print(f"closed form {expected * 1e9:.3f} ns, model {settle * 1e9:.3f} ns")
    assert settle == pytest.approx(expected, rel=0.02)
    assert slewing > 0.2 * expected


@pytest.mark.parametrize("law", ["tanh", "clip"])
def test_third_order_with_slew_matches_direct_integration(law):
    loop = known_loop(law=law, delay=1.5e-9)
    expected = direct_settling(loop, -0.3, 1.0, 300e-9, law)
    settle, _, _ = pga_model.settle(loop, 0.0, 1.0, 300e-9, BAND)
    times, record = pga_model.step_response(loop, -0.3, 1.0, 300e-9)
    from_start = pga_model.settling_time(times, record[:, 0], BAND)
    print(f"{law}: direct {expected * 1e9:.3f} ns, model {from_start * 1e9:.3f} ns")
    assert from_start == pytest.approx(expected, rel=0.02)
    assert settle < from_start


def test_slew_and_gain_bandwidth_each_move_the_settling():
    base = pga_model.settle(known_loop(), -1.0, 1.0, 400e-9, BAND)[0]
    slow_slew = pga_model.settle(known_loop(slew=45e6), -1.0, 1.0, 400e-9, BAND)[0]
    slow_loop = pga_model.settle(known_loop(GBW=35 * MHZ, slew=45e6), -1.0, 1.0, 400e-9, BAND)[0]
    print(f"base {base * 1e9:.2f} ns, half slew {slow_slew * 1e9:.2f} ns, half GBW {slow_loop * 1e9:.2f} ns")
    assert slow_slew > 1.05 * base
    assert slow_loop > 1.8 * base


def test_previous_output_sets_the_start():
    # The SAR capacitor's charge starts the output on the side of the previous sample.
    loop = known_loop(carry=0.5)
    from_below = pga_model.settle(loop, -1.0, 1.0, 400e-9, BAND)
    from_above = pga_model.settle(loop, 1.0, 1.0, 400e-9, BAND)
    assert from_below[2][0] == pytest.approx(-0.5 * (1 - 1 / (loop.beta * loop.A0)), rel=1e-3)
    assert from_above[2][0] > 0
    assert from_below[0] > from_above[0] + 5e-9


def test_small_step_follows_the_transfer_functions():
    loop = known_loop(slew=1e12)
    times, record = pga_model.step_response(loop, 0.0, 1e-3, 200e-9, step=0.01e-9)
    response = control.step_response(loop.closed_loop(), T=times)
    reference = 1e-3 * np.asarray(response.outputs).ravel()
    print(f"largest difference {np.max(np.abs(record[:, 0] - reference)):.3g} V")
    assert np.max(np.abs(record[:, 0] - reference)) < 1e-3 * 2e-3


def test_settling_time_agrees_with_the_transistor_measure():
    loop = known_loop(delay=1e-9)
    times, record = pga_model.step_response(loop, -0.4, 1.0, 500e-9)
    model = pga_model.settling_time(times, record[:, 0], BAND)
    reference = measure.settle_time(times, record[:, 0], 0.0, times[-1], BAND)
    assert model == pytest.approx(reference, rel=1e-6)


def test_settling_time_needs_a_settled_end():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(pga_model.ModelError):
        pga_model.settling_time(times, np.zeros_like(times), BAND)
    with pytest.raises(pga_model.ModelError):
        pga_model.settling_time(times, np.where(times < 9.95e-9, 1.0, 2.0), BAND)


# Loop parameters
def test_loop_rejects_a_bad_parameter():
    with pytest.raises(pga_model.ModelError):
        known_loop(slew=-1.0)
    with pytest.raises(pga_model.ModelError):
        known_loop(beta=float("nan"))


def test_gain_bandwidth_fit_recovers_known_loop():
    frequency = np.logspace(5, 9, 161)
    amplifier = third_order.ThirdOrder(KNOWN["A0"], KNOWN["GBW"], KNOWN["z1"], KNOWN["Re"], KNOWN["zeta"])
    truth = 55 * MHZ
    loop = KNOWN["beta"] * third_order.open_loop(2j * np.pi * frequency, KNOWN["A0"], truth, KNOWN["z1"],
                                                 KNOWN["Re"], KNOWN["zeta"])
    fitted, residual = pga_model.fit_gain_bandwidth(frequency, loop, amplifier, KNOWN["beta"], (1e6, 1e8))
    assert fitted == pytest.approx(truth, rel=1e-3)
    assert residual < 1e-3
    with pytest.raises(pga_model.ModelError):
        pga_model.fit_gain_bandwidth(frequency, -loop * (1 + 0.5j), amplifier, KNOWN["beta"], (1e6, 1e8))


def test_static_curve_integrates_inverse_gain():
    # 1/A = 1e-6 (1 + V^2) gives g(V) = 1e-6 (V + V^3/3).
    outputs = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    curve = pga_model.static_curve(outputs, 1 / (1e-6 * (1 + outputs**2)))
    assert curve(1.0) == pytest.approx(1e-6 * 4 / 3, rel=1e-6)
    assert curve(-0.5) == pytest.approx(-1e-6 * (0.5 + 0.125 / 3), rel=1e-6)
    with pytest.raises(pga_model.ModelError):
        pga_model.static_curve([0.0, 1.0], [1e5, 1e5])


# Noise and mismatch
def test_sampled_noise_known_figure():
    # sqrt(2 k 300 K 4 pF) / 1 pF
    assert pga_model.sampled_noise(300.0, 4e-12, 1e-12) == pytest.approx(1.8203e-4, rel=1e-3)
    assert pga_model.sampled_noise(300.0, 1e-12, 4e-12) < 0.2 * 1.8203e-4
    assert pga_model.total_noise(3e-4, 4e-4) == pytest.approx(5e-4)


def test_gain_sigma_of_the_array():
    # One unit of 25.75 um square: 1% um / 25.75 um, times sqrt(3/4) for a side, over sqrt(2) for both
    expected = 0.01 / 25.75 * math.sqrt(3 / 4) / math.sqrt(2)
    assert pga_model.gain_sigma(25.75**2, 4) == pytest.approx(expected, rel=1e-9)
    assert pga_model.gain_sigma(4 * 25.75**2, 4) == pytest.approx(expected / 2, rel=1e-9)


# Spectrum
def test_sfdr_of_a_known_cubic():
    # x + a x^3 for x = A sin gives a third harmonic of a A^3/4 beside a fundamental of A + 3 a A^3/4.
    samples, cycles, amplitude, cubic = 4096, 1021, 1.0, 1e-4
    sine = pga_model.coherent_sine(samples, cycles, amplitude)
    expected = 20 * math.log10((amplitude + 0.75 * cubic * amplitude**3) / (0.25 * cubic * amplitude**3))
    measured = pga_model.sfdr_db(sine + cubic * sine**3, cycles)
    print(f"expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_sfdr_through_the_model():
    # A static curve g(V) = c V^3 leaves V = T - c T^3 / beta, a third harmonic of c A^3 / (4 beta).
    cubic, amplitude, samples, cycles = 1e-4, 1.0, 512, 67
    loop = known_loop(static=Polynomial([0.0, 1e-7, 0.0, cubic]), carry=0.3)
    targets = pga_model.coherent_sine(samples, cycles, amplitude)
    record = pga_model.record(loop, targets, 300e-9, step=0.1e-9)
    expected = 20 * math.log10(4 * loop.beta / (cubic * amplitude**2))
    measured = pga_model.sfdr_db(record, cycles)
    print(f"expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_coherent_record_needs_coprime_cycles():
    with pytest.raises(pga_model.ModelError):
        pga_model.coherent_sine(4096, 1024, 1.0)


# Noise files
def test_read_noise_sums_parts(tmp_path):
    path = tmp_path / "noise.txt"
    shutil.copy(CASES / "model_noise.txt", path)
    total, devices = pga_model.read_noise(path)
    assert total == pytest.approx(6.374563e-05, rel=1e-9)
    switch = devices["n.xsw.nsg13_hv_nmos"]
    assert switch["idid"] == pytest.approx(2.540769e-05)
    parts = (6.422715e-10, 7.607112e-10, 2.540769e-05, 9.130433e-07, 4.651347e-07, 1.279387e-06, 3.450555e-07,
             4.122894e-07, 1.078987e-06, 3.207300e-14)
    assert pga_model.device_noise(switch) == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-6)
    resistor = devices["n.xr.nr1"]
    assert resistor["body thermal noise"] == pytest.approx(5.809391e-05)
    assert pga_model.device_noise(devices["rl"]) == pytest.approx(3.835931e-09)


def test_read_noise_missing_file(tmp_path):
    with pytest.raises(pga_model.NoiseFileError):
        pga_model.read_noise(tmp_path / "none.txt")


def test_read_noise_garbled_value(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "model_noise.txt").read_text().replace("2.540769e-05", "2.54O769e-05"))
    with pytest.raises(pga_model.NoiseFileError, match="cannot parse"):
        pga_model.read_noise(path)


def test_read_noise_without_total_or_parts(tmp_path):
    path = tmp_path / "noise.txt"
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("onoise_total =")))
    with pytest.raises(pga_model.NoiseFileError, match="no onoise_total"):
        pga_model.read_noise(path)
    path.write_text("onoise_total = 1e-4\n")
    with pytest.raises(pga_model.NoiseFileError, match="no device"):
        pga_model.read_noise(path)


def test_silent_switch_fails_the_bench():
    _, devices = pga_model.read_noise(CASES / "model_noise.txt")
    assert bench.thermal_noise(devices, ("xsw", "xr"))["n.xr.nr1"] > 0
    silent = {name: dict(parts) for name, parts in devices.items()}
    silent["n.xsw.nsg13_hv_nmos"]["idid"] = 0.0
    with pytest.raises(bench.BenchError, match="no thermal noise from n.xsw"):
        bench.thermal_noise(silent, ("xsw",))
    silent["n.xsw.nsg13_hv_nmos"]["idid"] = -1e-6
    with pytest.raises(bench.BenchError):
        bench.thermal_noise(silent, ("xsw",))
    with pytest.raises(bench.BenchError, match="no noise figure"):
        bench.thermal_noise(devices, ("xgone",))


# AC files of a run
def test_read_run_missing_ac_file(tmp_path):
    with pytest.raises(third_order.AcFileError):
        bench.read_run(tmp_path)


def test_read_run_garbled_ac_file(tmp_path):
    frequency = np.logspace(1, 9, 40)
    columns = np.column_stack([frequency, np.ones(40), np.zeros(40)])
    np.savetxt(tmp_path / "open_loop.txt", columns)
    text = (tmp_path / "open_loop.txt").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "loop_g4.txt").write_text("\n".join(text))
    with pytest.raises(third_order.AcFileError, match="cannot parse"):
        bench.read_run(tmp_path)


# Stopped branch
def test_stopped_branch_only_acts_on_large_steps():
    plain, stopped = known_loop(), known_loop(cutoff=0.5, recovery=2e-9)
    _, small_plain = pga_model.step_response(plain, 0.0, 0.05, 200e-9)
    _, small_stopped = pga_model.step_response(stopped, 0.0, 0.05, 200e-9)
    # Only the curvature of the pair differs, since the stopped branch sets its steering voltage.
    assert np.max(np.abs(small_plain - small_stopped)) < 1e-3 * 0.05

    # The stopped branch keeps the output driven after the error falls, so the output runs further the
    # longer the booster takes to recover.
    times, large_plain = pga_model.step_response(plain, -1.0, 1.0, 400e-9)
    _, large_stopped = pga_model.step_response(stopped, -1.0, 1.0, 400e-9)
    _, large_longer = pga_model.step_response(known_loop(cutoff=0.5, recovery=6e-9), -1.0, 1.0, 400e-9)
    settle = [pga_model.settling_time(times, record[:, 0], BAND) for record in (large_plain, large_stopped,
                                                                                   large_longer)]
    print("settling " + ", ".join(f"{value * 1e9:.2f} ns" for value in settle))
    assert settle[1] != pytest.approx(settle[0], rel=0.01)
    assert settle[2] != pytest.approx(settle[1], rel=0.01)
    assert np.max(large_plain[:, 0]) < np.max(large_stopped[:, 0]) < np.max(large_longer[:, 0])
