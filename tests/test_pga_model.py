"""Settling and noise model tests"""

import dataclasses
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
AMPLIFIER = ("A0", "GBW", "z1", "Re", "zeta")


def known_loop(**changes):
    values = dict(KNOWN, **changes)
    amplifier = third_order.ThirdOrder(*(values.pop(name) for name in AMPLIFIER))
    return pga_model.Loop(amplifier, **values)


# Known half circuit
# About the drawn core at ss_3v0_m40: 420 uA of tail, 105 uA of branch, the booster at 150 MHz.
HALF = dict(tail=420e-6, branch=105e-6, load=3.75e-12, fold=0.47e-12, leak=0.07e-3, cascode=1.15e-3,
            cascode_output=0.23e-3, booster_gain=1400.0, booster_unity=150 * MHZ, fold_rest=0.54, gate_rest=1.54,
            gate_low=0.05, gate_high=2.9)


def half_loop(gain_bandwidth=70 * MHZ, **changes):
    half = pga_model.HalfCircuit(**dict(HALF, **changes))
    return pga_model.Loop(half.third_order(gain_bandwidth, 1e5), beta=0.24, slew=gain_bandwidth * 0.25,
                          delay=1e-9, half=half)


# Direct integration of the same equations
# The pair is written as its own second-order ODE in y with the zero taken from y', a different
# realisation from the model's, and solved by an eighth-order method to a tight tolerance.
def direct_settling(loop, start, target, duration, law):
    limit = loop.slew / loop.GBW
    zeta, real, zero = loop.amplifier.zeta, loop.amplifier.Re, loop.amplifier.z1
    a2, a1 = zeta**2 / real**2, 2 * zeta**2 / real

    def stage(u):
        if law == "clip":
            return np.clip(u, -limit, limit)
        return limit * np.tanh(u / limit)

    def rates(t, state):
        y, slope, output = state
        current = stage(loop.beta * (target - output))
        curvature = (current - y - a1 * slope) / a2
        return [slope, curvature, loop.GBW * (y + slope / zero - output / loop.A0)]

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


# Gain 16
# The planned array: 4.00 pF of units and 0.45 pF more on a top plate, one 0.25 pF unit fed back
PLATE_G16 = 4.45e-12
UNIT_G16 = 0.25e-12


def test_feedback_factor_at_gain_16():
    beta = pga_model.feedback_factor(UNIT_G16, PLATE_G16)
    print(f"beta at gain 16 {beta:.5f}")
    assert beta == pytest.approx(0.25 / 4.45, rel=1e-12)
    assert pga_model.feedback_factor(2 * UNIT_G16, PLATE_G16) == pytest.approx(2 * beta, rel=1e-12)
    for feedback, plate in ((PLATE_G16, UNIT_G16), (0.0, PLATE_G16), (UNIT_G16, float("nan"))):
        with pytest.raises(pga_model.ModelError):
            pga_model.feedback_factor(feedback, plate)


def test_effective_load_takes_the_fed_back_part():
    # 3.0 pF at the output with 0.25 pF fed back at beta 0.05 leaves 3.0 - 0.0125 pF.
    assert pga_model.effective_load(3.0e-12, UNIT_G16, 0.05) == pytest.approx(2.9875e-12, rel=1e-12)
    assert pga_model.effective_load(3.0e-12, 2 * UNIT_G16, 0.05) == pytest.approx(2.975e-12, rel=1e-12)
    with pytest.raises(pga_model.ModelError):
        pga_model.effective_load(0.01e-12, UNIT_G16, 0.05)
    with pytest.raises(pga_model.ModelError):
        pga_model.effective_load(3.0e-12, UNIT_G16, float("nan"))


def test_held_noise_times_the_noise_gain():
    # 69 uV on the top plates at beta 0.25/4.45 is 1.228 mV at the output (the review, R19).
    beta = pga_model.feedback_factor(UNIT_G16, PLATE_G16)
    assert pga_model.held_noise(69e-6, beta) == pytest.approx(69e-6 * 17.8, rel=1e-12)
    assert pga_model.held_noise(69e-6, 2 * beta) == pytest.approx(69e-6 * 8.9, rel=1e-12)
    for plate_noise, factor in ((-1e-6, beta), (float("nan"), beta), (69e-6, 1.5), (69e-6, 0.0)):
        with pytest.raises(pga_model.ModelError):
            pga_model.held_noise(plate_noise, factor)


def test_gain_16_noise_of_the_plan():
    # sqrt(2 k 398.15 K 4.45 pF) / 0.25 pF = 0.884 mV, and with 0.79 and 0.38 mV the plan's 1.245 mV
    ktc = pga_model.sampled_noise(398.15, PLATE_G16, UNIT_G16)
    print(f"kT/C at gain 16 {ktc * 1e3:.4f} mV")
    assert ktc == pytest.approx(math.sqrt(2 * pga_model.BOLTZMANN * 398.15 * PLATE_G16) / UNIT_G16, rel=1e-12)
    assert ktc == pytest.approx(0.8842e-3, rel=1e-3)
    assert pga_model.total_noise(ktc, 0.79e-3, 0.38e-3) == pytest.approx(1.2450e-3, rel=1e-3)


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


def test_instance_noise_adds_devices_in_power():
    _, devices = pga_model.read_noise(CASES / "model_noise.txt")
    switch = pga_model.device_noise(devices["n.xsw.nsg13_hv_nmos"])
    resistor = pga_model.device_noise(devices["n.xr.nr1"])
    assert pga_model.instance_noise(devices, ("xsw",)) == pytest.approx(switch, rel=1e-12)
    assert pga_model.instance_noise(devices, ("xsw", "xr")) == pytest.approx(math.hypot(switch, resistor), rel=1e-12)
    assert pga_model.instance_noise(devices, ("xr", "xgone")) == pytest.approx(resistor, rel=1e-12)
    with pytest.raises(pga_model.NoiseFileError, match="xgone"):
        pga_model.instance_noise(devices, ("xgone",))

    # Without its flicker part the switch keeps the rest, and every device together is the whole
    flicker = devices["n.xsw.nsg13_hv_nmos"]["flicker"]
    assert flicker > 0
    assert pga_model.instance_noise(devices, ("xsw",), skip=("flicker",)) == pytest.approx(
        math.sqrt(switch**2 - flicker**2), rel=1e-12)
    whole = math.sqrt(sum(pga_model.device_noise(parts) ** 2 for parts in devices.values()))
    assert pga_model.instance_noise(devices) == pytest.approx(whole, rel=1e-12)
    with pytest.raises(pga_model.NoiseFileError):
        pga_model.instance_noise({})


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


# Charge of the SAR capacitor when the loop closes
def test_sar_carry_decays_through_both_switches():
    # 2 pF of SAR against 1 pF on the output node, 200 ohm of reset half and 300 ohm of SAR switch
    data = dict(sar_f=2e-12, reset_ohm=400.0, sar_switch_ohm=300.0)
    output, feedback, load = 3.25e-12, 0.25e-12, 3.0e-12
    shared = 2 / 3
    tau = 500.0 * 3e-12
    assert bench.sar_carry(data, output, feedback, load, 0.0, True) == pytest.approx(shared, rel=1e-12)
    assert bench.sar_carry(data, output, feedback, load, 1e-9, True) == pytest.approx(shared * math.exp(-1e-9 / tau),
                                                                                    rel=1e-12)
    assert bench.sar_carry(data, output, feedback, load, 2e-9, True) == pytest.approx(
        shared * math.exp(-2e-9 / tau), rel=1e-12)
    assert bench.sar_carry(data, output, feedback, 4e-12, 1e-9, False) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(KeyError):
        bench.sar_carry(dict(sar_f=2e-12), output, feedback, load, 1e-9, True)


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


# Half circuit
def first_crossing(times, values, level):
    above = np.nonzero(values >= level)[0]
    assert len(above), "the output never reaches its final value"
    return times[above[0]]


def test_small_step_through_the_half_circuit_settles_as_its_third_order_loop():
    loop = half_loop()
    times, record = pga_model.step_response(loop, 0.0, 0.01, 300e-9)
    half = pga_model.settling_time(times, record[:, 0], BAND)

    # The same loop without the half circuit, through python-control
    linear = control.step_response(dataclasses.replace(loop, half=None).closed_loop(), T=np.arange(0, 300e-9, 0.02e-9))
    output = 0.01 * np.asarray(linear.outputs).ravel()
    reference = pga_model.settling_time(linear.time, output, BAND) + loop.delay
    print(f"half circuit {half * 1e9:.3f} ns, third-order loop {reference * 1e9:.3f} ns")
    assert half == pytest.approx(reference, rel=0.02)


def test_half_circuit_pair_is_the_third_order_form():
    # With no leak and no output conductance, the pair is
    # (1 + s/z) / (1 + s (1/z + C p/(gm z)) + s^2 C/(gm z)), with the booster's pole p and z = unity + p.
    half = pga_model.HalfCircuit(**dict(HALF, leak=0.0, cascode_output=0.0))
    scale, zero, real, zeta = half.pair()
    pole = HALF["booster_unity"] / HALF["booster_gain"]
    expected_zero = HALF["booster_unity"] + pole
    natural = math.sqrt(HALF["cascode"] * expected_zero / HALF["fold"])
    linear = (1 + HALF["fold"] * pole / HALF["cascode"]) / expected_zero
    assert scale == pytest.approx(1.0, rel=1e-12)
    assert zero == pytest.approx(expected_zero, rel=1e-12)
    assert zeta == pytest.approx(linear * natural / 2, rel=1e-9)
    assert real == pytest.approx(zeta * natural, rel=1e-9)


def test_unclamped_booster_with_a_branch_that_never_stops_gives_the_linear_answer():
    # A branch as large as the tail keeps the cascode on, so only the pair's tanh is left.
    loop = half_loop(branch=420e-6, cascode=4.6e-3, gate_low=-math.inf, gate_high=math.inf)
    times, record = pga_model.step_response(loop, -0.5, 0.5, 400e-9)
    half = pga_model.settling_time(times, record[:, 0], BAND)
    limit = loop.half.tail / (loop.GBW * loop.half.load)
    linear = dataclasses.replace(loop, half=None, slew=limit * loop.GBW)
    times, record = pga_model.step_response(linear, -0.5, 0.5, 400e-9)
    reference = pga_model.settling_time(times, record[:, 0], BAND)
    print(f"half circuit {half * 1e9:.3f} ns, linear loop {reference * 1e9:.3f} ns")
    assert half == pytest.approx(reference, rel=0.01)


def test_clamped_booster_crosses_the_final_value_later():
    clamped, free = half_loop(), half_loop(gate_low=-math.inf, gate_high=math.inf)
    times, record_clamped = pga_model.step_response(clamped, -1.0, 1.0, 400e-9)
    _, record_free = pga_model.step_response(free, -1.0, 1.0, 400e-9)
    late = first_crossing(times, record_clamped[:, 0], record_clamped[-1, 0])
    early = first_crossing(times, record_free[:, 0], record_free[-1, 0])
    print(f"crossing clamped {late * 1e9:.2f} ns, free {early * 1e9:.2f} ns")
    assert early < 100e-9
    assert late > early + 2e-9

    # A small step never reaches the clamp.
    _, small_clamped = pga_model.step_response(clamped, 0.0, 0.01, 200e-9)
    _, small_free = pga_model.step_response(free, 0.0, 0.01, 200e-9)
    assert np.max(np.abs(small_clamped - small_free)) < 1e-9


def test_booster_with_a_range_slews_at_unity_times_its_range():
    # A folding node far above rest drives the gate down at unity times the range, and no faster.
    for booster_range in (0.1, 0.2):
        loop = half_loop(booster_range=booster_range)
        rates = pga_model.half_rates(loop, np.array([1.0]))
        state = np.array([0.0, 1.5, HALF["fold_rest"], HALF["gate_rest"], HALF["gate_rest"]])
        slope = rates(0.0, state)[3]
        print(f"range {booster_range} V: gate slope {slope * 1e-9:.4f} V/ns")
        assert slope == pytest.approx(-HALF["booster_unity"] * booster_range, rel=1e-3)


def test_half_circuit_rejects_a_gate_outside_its_range():
    with pytest.raises(pga_model.ModelError):
        pga_model.HalfCircuit(**dict(HALF, gate_high=1.0))
    with pytest.raises(pga_model.ModelError):
        pga_model.HalfCircuit(**dict(HALF, fold=-1e-12))


# Booster loop files
BOOSTER = CASES / "model_booster"


def test_booster_fit_recovers_known_loop():
    data = bench.read_booster(BOOSTER)
    circuit = bench.half_circuit(data, 3.75e-12)
    print(circuit)
    assert circuit.cascode == pytest.approx(1.2e-3, rel=1e-3)
    assert circuit.cascode_output == pytest.approx(0.2e-3, rel=1e-2)
    assert circuit.fold == pytest.approx(0.5e-12, rel=1e-2)
    assert circuit.leak == pytest.approx(0.05e-3, rel=5e-2)
    assert circuit.booster_gain == pytest.approx(1000, rel=1e-3)
    assert circuit.booster_unity == pytest.approx(150 * MHZ, rel=1e-2)
    assert circuit.tail == pytest.approx(400e-6)
    assert circuit.branch == pytest.approx(100e-6)
    assert (circuit.gate_low, circuit.gate_rest, circuit.gate_high) == pytest.approx((0.05, 1.5, 2.9), abs=1e-3)

    # The booster's pair, 40 uA over 0.25 mS, and the leak of the .dc sweep with the cascode off
    swept = bench.half_circuit(data, 3.75e-12, slewing=True, swept=True)
    assert swept.booster_range == pytest.approx(0.16, rel=1e-9)
    assert swept.leak == pytest.approx(20e-6, rel=1e-3)


def test_booster_missing_dc_sweep(tmp_path):
    for name in ("booster.txt", "booster.log"):
        shutil.copy(BOOSTER / name, tmp_path / name)
    with pytest.raises(measure.MeasureError, match="missing"):
        bench.read_booster(tmp_path)


# Copy of the booster case with one line of one file garbled
def garbled_booster(folder, name, index):
    shutil.copytree(BOOSTER, folder, dirs_exist_ok=True)
    lines = (BOOSTER / name).read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    (folder / name).write_text("\n".join(lines))


def test_booster_garbled_dc_sweep(tmp_path):
    garbled_booster(tmp_path, "booster_dc.txt", 20)
    with pytest.raises(measure.MeasureError, match="cannot parse"):
        bench.read_booster(tmp_path)


def test_booster_missing_or_garbled_ac(tmp_path):
    garbled_booster(tmp_path, "booster.txt", 30)
    with pytest.raises(third_order.AcFileError, match="cannot parse"):
        bench.read_booster(tmp_path)
    (tmp_path / "booster.txt").unlink()
    with pytest.raises(third_order.AcFileError):
        bench.read_booster(tmp_path)


def test_booster_sweep_that_misses_the_rest_fails():
    sweep = np.linspace(0.2, 1.4, 50)
    with pytest.raises(pga_model.ModelError):
        pga_model.booster_range(sweep, np.full(50, 1.5), 1.5)


def test_booster_finger_lines_must_parse(tmp_path):
    shutil.copytree(BOOSTER, tmp_path, dirs_exist_ok=True)
    text = (BOOSTER / "booster.log").read_text()
    (tmp_path / "booster.log").write_text(text.replace("cascode_n -1", "cascode_n -l"))
    with pytest.raises(bench.BenchError, match="cannot parse"):
        bench.read_booster(tmp_path)
    (tmp_path / "booster.log").write_text("\n".join(line for line in text.splitlines() if "sink_n" not in line))
    with pytest.raises(bench.BenchError, match="sink_n"):
        bench.read_booster(tmp_path)
