"""Settling and noise model"""

import dataclasses
import math
from pathlib import Path

import control
import numpy as np
from numpy.polynomial import Polynomial
from scipy import integrate, optimize

import third_order

BOLTZMANN = 1.380649e-23

# Matching of cap_cmim
# The kit's ngspice capacitor models with mismatch (section cmim) scale each cap_cmim by
# 1 + 0.01 / sqrt(W L) standard deviations, with W and L in um, so sigma(dC/C) = 1% um / sqrt(area).
CMIM_MATCHING_UM = 0.01

# Solver of the step responses
# Explicit Runge-Kutta with a step ceiling, because a booster output that stops at its level
# makes the rates jump.
STEP_S = 0.05e-9
SOLVER = "RK45"
SOLVER_RTOL = 1e-8
SOLVER_ATOL = 1e-10

# Loop fit
LOOP_STARTS = (0.5, 1.0, 2.0)
MAX_LOOP_RESIDUAL = 0.05


class ModelError(ValueError):
    pass


class NoiseFileError(ValueError):
    pass


# Loop at gain 4
# The OTA is the third-order fit A(s) = A0 (1 + s/z1) / ((1 + s A0/GBW)(1 + 2 zeta^2 s/Re + zeta^2 (s/Re)^2))
# with GBW at the gain-4 load, split into an input stage that saturates at the slew current, the
# cascode pair and zero H(s), and the output node, an integrator at GBW with the finite-gain leak.
# The top plates give the OTA the input u = beta (target - output). With a half circuit, the step
# runs through its large-signal equations instead, and the fit stays for the small-signal loop.
@dataclasses.dataclass(frozen=True)
class Loop:
    amplifier: third_order.ThirdOrder
    beta: float
    slew: float
    delay: float = 0.0
    carry: float = 0.0
    static: Polynomial | None = None
    law: str = "tanh"
    half: "HalfCircuit | None" = None

    def __post_init__(self):
        values = dict(beta=self.beta, slew=self.slew)
        values.update({name: getattr(self.amplifier, name) for name in ("A0", "GBW", "z1", "Re", "zeta")})
        for name, value in values.items():
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value!r}")
        if not (0 <= self.delay < 1e-6 and 0 <= self.carry < 1):
            raise ModelError(f"delay {self.delay!r} s and carry {self.carry!r} are out of range")

    @property
    def A0(self):
        return self.amplifier.A0

    @property
    def GBW(self):
        return self.amplifier.GBW

    # Input voltage of the saturating stage at full slew current
    @property
    def limit(self):
        return self.slew / self.GBW

    # Natural frequency of the pair
    @property
    def natural(self):
        return self.amplifier.Re / self.amplifier.zeta

    # Input that holds a given output, the finite-gain curve
    def hold(self, output):
        if self.static is None:
            return output / self.A0
        return self.static(output)

    # Transfer functions
    def amplifier_tf(self):
        s = control.tf("s")
        return self.A0 * self.cascode() / (1 + s * self.A0 / self.GBW)

    def cascode(self):
        s = control.tf("s")
        zeta, real = self.amplifier.zeta, self.amplifier.Re
        return (1 + s / self.amplifier.z1) / (1 + 2 * zeta**2 * s / real + zeta**2 * (s / real) ** 2)

    def loop_gain(self):
        return self.beta * self.amplifier_tf()

    def closed_loop(self):
        return control.feedback(self.loop_gain(), 1)

    def crossover(self):
        return third_order.crossover(self.amplifier, self.beta)

    # Output at rest for a target, where beta (target - output) holds the output
    def final(self, target):
        target = np.asarray(target, dtype=float)
        low = target - 2 * abs(target) - 1
        high = target + 2 * abs(target) + 1
        output = np.empty_like(target)
        for index, value in np.ndenumerate(target):
            balance = lambda v: self.beta * (value - v) - self.hold(v)  # noqa: E731
            output[index] = optimize.brentq(balance, low[index], high[index], xtol=1e-15, rtol=1e-15)
        return output


# Large-signal half circuit of the folded cascode
# Each side has its folding node, where the pair's drain, the sink and the NMOS cascode's source
# meet, and the NMOS booster that drives the cascode gate from that node. The PMOS side gives each
# output the cascode's rest current. Currents are in A, capacitances in F, levels in V. With a
# finite booster_range, the booster's own pair is a tanh of that linear range, so its output moves
# at most unity times the range per second.
@dataclasses.dataclass(frozen=True)
class HalfCircuit:
    tail: float
    branch: float
    load: float
    fold: float
    leak: float
    cascode: float
    cascode_output: float
    booster_gain: float
    booster_unity: float
    fold_rest: float
    gate_rest: float
    gate_low: float = -math.inf
    gate_high: float = math.inf
    booster_range: float = math.inf

    def __post_init__(self):
        for name in ("tail", "branch", "load", "fold", "cascode", "booster_gain", "booster_unity"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value!r}")
        for name in ("leak", "cascode_output"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be finite and not negative, got {value!r}")
        if not self.booster_range > 0:
            raise ModelError(f"booster_range must be positive, got {self.booster_range!r}")
        if not self.gate_low < self.gate_rest < self.gate_high:
            raise ModelError(f"the gate at rest, {self.gate_rest!r} V, lies outside the booster's range "
                             f"{self.gate_low!r} to {self.gate_high!r} V")

    # Booster's own pole, below its unity-gain frequency by its gain
    @property
    def booster_pole(self):
        return self.booster_unity / self.booster_gain

    # Overdrive of the cascode at rest, for a square law with the measured gm
    @property
    def overdrive(self):
        return 2 * self.branch / self.cascode

    # Sink current, the pair's half tail and the branch
    @property
    def sink(self):
        return self.tail / 2 + self.branch

    # Cascode current, from the gate and the folding node
    # A square law with the measured gm, whose output conductance's part scales with the channel's
    # own current, so nothing flows once the channel has closed
    def cascode_current(self, gate, fold):
        on = np.maximum(1 + (gate - fold - self.gate_rest + self.fold_rest) / self.overdrive, 0.0)
        return on**2 * np.maximum(self.branch - self.cascode_output * (fold - self.fold_rest), 0.0)

    # Small-signal pair and zero, H(s) = H0 (1 + s/z1) / (1 + a1 s + a2 s^2)
    # The cascode passes gm (g + 1 + unity/(s + pole)) + gds of the folding node's voltage to the
    # output, and the folding node's capacitance and leak keep the rest.
    def pair(self):
        pole, unity, gm, gds = self.booster_pole, self.booster_unity, self.cascode, self.cascode_output
        passed = gm * (pole + unity) + gds * pole
        constant = self.leak * pole + passed
        zero = passed / (gm + gds)
        a1 = (self.fold * pole + self.leak + gm + gds) / constant
        a2 = self.fold / constant
        natural = 1 / math.sqrt(a2)
        zeta = a1 * natural / 2
        return passed / constant, zero, zeta * natural, zeta

    # Third-order form of the small-signal loop, for a pair of the given gain-bandwidth at the load
    def third_order(self, gain_bandwidth, static_gain):
        scale, zero, real, zeta = self.pair()
        return third_order.ThirdOrder(static_gain * scale, gain_bandwidth * scale, zero, real, zeta)


# Input stage
# Its current, in volts of input, has the small-signal slope 1 and saturates at the slew limit.
# tanh is the pair in weak inversion, square the pair in strong inversion, which steers fully at
# sqrt(2) times the limit, and clip the textbook slew limit.
def input_stage(voltage, limit, law="tanh"):
    if law == "tanh":
        return limit * np.tanh(voltage / limit)
    if law == "square":
        steer = np.clip(voltage / (math.sqrt(2) * limit), -1, 1)
        return limit * steer * np.sqrt(2 - steer**2)
    if law == "clip":
        return np.clip(voltage, -limit, limit)
    raise ModelError(f"unknown input stage law {law!r}")


# Linear loop with a saturating input stage
# States per column: the pair p and q = p' / natural, with
# H(s) = (1 + s/z1) natural^2 / (s^2 + 2 zeta natural s + natural^2), and the output v.
def linear_rates(loop, target):
    natural, damping = loop.natural, loop.amplifier.zeta
    lead = natural / loop.amplifier.z1

    def rates(time, state):
        pair, pair_rate, output = state.reshape(3, -1)
        current = input_stage(loop.beta * (target - output), loop.limit, loop.law)  # input stage
        pair_slope = natural * pair_rate  # pair
        rate_slope = natural * (current - pair) - 2 * damping * natural * pair_rate  # pair rate
        output_slope = loop.GBW * (pair + lead * pair_rate - loop.hold(output))  # output node
        return np.concatenate([pair_slope, rate_slope, output_slope])

    return rates


# Large-signal loop through the half circuit
# States per column: the differential output, the folding nodes and the booster outputs of both
# sides. The input pair's linear range follows from the tail over the gain-bandwidth at the load.
# A booster output at a level it cannot pass stops there, and moves again as soon as its input
# drives it back.
def half_rates(loop, target):
    half = loop.half
    range_v = half.tail / (loop.GBW * half.load)
    transconductance = half.tail / range_v
    pole, unity = half.booster_pole, half.booster_unity

    def booster(fold, gate):
        error = fold - half.fold_rest
        if math.isfinite(half.booster_range):
            error = half.booster_range * np.tanh(error / half.booster_range)
        slope = -unity * error - pole * (gate - half.gate_rest)
        stopped = ((gate >= half.gate_high) & (slope > 0)) | ((gate <= half.gate_low) & (slope < 0))
        return np.where(stopped, 0.0, slope)

    def rates(time, state):
        output, fold_p, fold_n, gate_p, gate_n = state.reshape(5, -1)
        steer = np.tanh(loop.beta * (target - output) / range_v)  # input pair
        pair_p = half.tail / 2 * (1 + steer)  # pair into P fold
        pair_n = half.tail / 2 * (1 - steer)  # pair into N fold
        cascode_p = half.cascode_current(gate_p, fold_p)  # P cascode
        cascode_n = half.cascode_current(gate_n, fold_n)  # N cascode
        fold_p_slope = (pair_p + cascode_p - half.sink - half.leak * (fold_p - half.fold_rest)) / half.fold
        fold_n_slope = (pair_n + cascode_n - half.sink - half.leak * (fold_n - half.fold_rest)) / half.fold
        gate_p_slope = booster(fold_p, gate_p)  # P booster
        gate_n_slope = booster(fold_n, gate_n)  # N booster
        output_slope = (cascode_n - cascode_p - transconductance * loop.hold(output)) / half.load  # output node
        return np.concatenate([output_slope, fold_p_slope, fold_n_slope, gate_p_slope, gate_n_slope])

    return rates


# Step response through slew and the loop
# Every column of start and target is one amplify phase. The output holds its start until the
# loop closes after the delay, and the OTA starts at rest. The solver's settings are fixed, and its
# steps are at most step long.
def step_response(loop, start, target, duration, step=STEP_S):
    start, target = np.broadcast_arrays(np.atleast_1d(np.asarray(start, dtype=float)),
                                        np.atleast_1d(np.asarray(target, dtype=float)))
    count = int(math.ceil(duration / step))
    times = np.arange(count + 1) * step
    record = np.empty((count + 1, len(start)))
    waiting = times <= loop.delay
    record[waiting] = start
    if loop.half is None:
        rates = linear_rates(loop, target)
        initial = np.concatenate([np.zeros_like(start), np.zeros_like(start), start])
    else:
        half = loop.half
        rates = half_rates(loop, target)
        rest = np.ones_like(start)
        initial = np.concatenate([start, half.fold_rest * rest, half.fold_rest * rest, half.gate_rest * rest,
                                  half.gate_rest * rest])
    solution = integrate.solve_ivp(rates, (loop.delay, times[-1]), initial, method=SOLVER, t_eval=times[~waiting],
                                   max_step=step, rtol=SOLVER_RTOL, atol=SOLVER_ATOL)
    if not solution.success:
        raise ModelError(f"the step response failed: {solution.message}")
    record[~waiting] = solution.y[2 * len(start):].T if loop.half is None else solution.y[:len(start)].T
    if not np.all(np.isfinite(record)):
        raise ModelError("the step response diverged")
    return times, record


# Last exit from the band around the final value, interpolated
def settling_time(times, values, fraction):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    final = values[-1]
    band = fraction * abs(final)
    if band <= 0:
        raise ModelError("the final value is zero, so the band is empty")
    outside = np.abs(values - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if times[last] > times[0] + 0.9 * (times[-1] - times[0]):
        raise ModelError("the response leaves the band in the last tenth of the record, so it has not settled")
    before = abs(values[last] - final) - band
    after = abs(values[last + 1] - final) - band
    return times[last] + before / (before - after) * (times[last + 1] - times[last])


# Settling of one step, from the previous output held on the SAR capacitor
def settle(loop, previous, target, duration, fraction, step=STEP_S):
    start = loop.carry * loop.final(previous)
    times, record = step_response(loop, start, target, duration, step)
    return settling_time(times, record[:, 0], fraction), times, record[:, 0]


# Finite gain across the output range
# The OTA needs the input g(V), the integral of 1/A over the output, to hold an output V. The
# polynomial passes through every measured point.
def static_curve(outputs, gains):
    outputs = np.asarray(outputs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(outputs) != len(gains) or len(outputs) < 3 or len(set(outputs)) != len(outputs):
        raise ModelError("the finite-gain curve needs three or more distinct output points")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 1):
        raise ModelError("every gain point must exceed 1")
    inverse = Polynomial.fit(outputs, 1 / gains, len(outputs) - 1).convert()
    return inverse.integ(lbnd=0)


# Gain-bandwidth at the gain-4 load from the loop gain
# Above the dominant pole the loop gain is beta GBW4 H(s) / s, so the feedback factor and the
# gain-bandwidth cannot be told apart there. The feedback factor comes from the capacitances, and
# the pair and zero from the open-loop fit, which leaves GBW4. The band starts a decade below the
# crossover, because far below it the loop gain also holds the local feedback through the wiring
# from the outputs to the inputs.
def fit_gain_bandwidth(frequency_hz, response, amplifier, beta, band_hz, max_residual=MAX_LOOP_RESIDUAL):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    low, high = band_hz
    keep = (frequency_hz >= low) & (frequency_hz <= high)
    if keep.sum() < third_order.MIN_POINTS:
        raise ModelError(f"{keep.sum()} loop-gain points between {low:.3g} and {high:.3g} Hz, "
                         f"need at least {third_order.MIN_POINTS}")
    frequency_hz, response = frequency_hz[keep], response[keep]
    if not (np.all(np.isfinite(response)) and np.all(np.abs(response) > 0)):
        raise ModelError("the loop gain must be finite and nonzero")
    s = 2j * np.pi * frequency_hz
    measured = np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))

    # Branch of the measured phase, fixed by the first point
    def residual(x):
        model = beta * third_order.open_loop(s, amplifier.A0, math.exp(x[0]), amplifier.z1, amplifier.Re,
                                             amplifier.zeta)
        logarithm = np.log(np.abs(model)) + 1j * np.unwrap(np.angle(model))
        logarithm += 2j * np.pi * np.round((measured[0].imag - logarithm[0].imag) / (2 * np.pi))
        error = logarithm - measured
        return np.concatenate([error.real, error.imag])

    best = None
    for scale in LOOP_STARTS:
        result = optimize.least_squares(residual, [math.log(scale * amplifier.GBW)], method="lm")
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("the gain-bandwidth fit did not converge")
    rms = float(np.sqrt(np.mean(residual(best.x) ** 2) * 2))
    if rms > max_residual:
        raise ModelError(f"gain-bandwidth fit residual {rms:.3g} exceeds {max_residual:.3g}")
    return math.exp(best.x[0]), rms


# Feedback factor from the capacitances
# The feedback capacitor over everything on the top plate, beta = Cf / C_plate, so the cap corner
# cancels. At gain 16 Cf is one 0.25 pF unit of the sixteen.
def feedback_factor(feedback, plate):
    if not (math.isfinite(feedback) and math.isfinite(plate) and 0 < feedback < plate):
        raise ModelError(f"a feedback capacitance of {feedback!r} F needs a larger plate capacitance, "
                         f"got {plate!r} F")
    return feedback / plate


# Effective load of the loop
# The output capacitance with the top plates held holds all of Cf, of which the loop carries
# beta Cf back to the inputs, so the load is C_out - beta Cf.
def effective_load(output, feedback, beta):
    load = output - beta * feedback
    if not (math.isfinite(load) and load > 0 and 0 < beta < 1):
        raise ModelError(f"no positive load from {output!r} F of output and {feedback!r} F of feedback "
                         f"at a feedback factor of {beta!r}")
    return load


# Offset-sample noise at the output
# The top plates keep the buffer's differential noise when the autozero switches open, and the
# amplify phase puts that charge on Cf, so it reaches the output times the noise gain 1/beta.
def held_noise(plate_noise, beta):
    if not (math.isfinite(plate_noise) and plate_noise >= 0 and 0 < beta < 1):
        raise ModelError(f"held noise needs a plate noise of zero or more and 0 < beta < 1, got "
                         f"{plate_noise!r} V and {beta!r}")
    return plate_noise / beta


# Sampled kT/C at the output
# Each top plate freezes a charge of sqrt(kT C) with C everything on that node, and the amplify
# phase puts it on the feedback capacitor. The two sides add in power.
def sampled_noise(kelvin, plate, feedback):
    if not (kelvin > 0 and plate > 0 and feedback > 0):
        raise ModelError("temperature and capacitances must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin * plate) / feedback


def total_noise(*parts):
    return math.sqrt(sum(part**2 for part in parts))


# Gain error from unit mismatch, one sigma of the differential gain
# The gain is the sum of the units over the feedback unit, so its relative error is
# (units - 1)/units times the difference of the rest and the feedback unit. The differential
# gain is the mean of both sides.
def gain_sigma(unit_area_um2, units=4, matching_um=CMIM_MATCHING_UM):
    if unit_area_um2 <= 0 or units < 2:
        raise ModelError("a unit needs a positive area and the array two units or more")
    unit = matching_um / math.sqrt(unit_area_um2)
    side = (units - 1) / units * unit * math.sqrt(1 / (units - 1) + 1)
    return side / math.sqrt(2)


# Coherent record through the model
# Each sample is one amplify phase from the previous sample held on the SAR capacitor, so the
# record is run again with the samples of the last pass until no sample moves.
def record(loop, targets, window, step=STEP_S, passes=4, tolerance=1e-12):
    targets = np.asarray(targets, dtype=float)
    previous = np.roll(loop.final(targets), 1)
    for _ in range(passes):
        _, outputs = step_response(loop, loop.carry * previous, targets, window, step)
        samples = outputs[-1]
        moved = np.max(np.abs(np.roll(samples, 1) - previous))
        previous = np.roll(samples, 1)
        if moved < tolerance:
            return samples
    raise ModelError(f"the record still moves by {moved:.3g} V after {passes} passes")


def coherent_sine(samples, cycles, amplitude):
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not a coherent record")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


# Spurious-free dynamic range of a coherent record
def sfdr_db(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples)) ** 2
    if not 0 < cycles < len(power) - 1:
        raise ModelError(f"bin {cycles} lies outside the spectrum")
    spurs = np.delete(power[1:], cycles - 1)
    if power[cycles] <= spurs.max():
        raise ModelError("the largest bin is not the signal")
    return 10 * math.log10(power[cycles] / max(spurs.max(), np.finfo(float).tiny))


# Integrated noise printed by ngspice
# The file holds the lines of `print all` after a .noise run. Each device's figure is summed in
# power from its parts, because the device total that ngspice prints for OSDI devices does not
# equal the sum of its parts.
def read_noise(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseFileError(f"{path}: cannot read ({error})") from error

    values = {}
    total = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        name, separator, value = line.partition(" = ")
        try:
            value = float(value)
        except ValueError:
            separator = ""
        if not separator or not math.isfinite(value):
            raise NoiseFileError(f"{path}:{number}: cannot parse {line!r}")
        if name == "onoise_total":
            total = value
        else:
            # Some OSDI devices print two parts of one name, which add in power.
            key = name[len("onoise_total_"):]
            values[key] = math.hypot(values.get(key, 0.0), value)
    if total is None:
        raise NoiseFileError(f"{path}: no onoise_total")
    if not values:
        raise NoiseFileError(f"{path}: no device contributions, run .noise with a summary interval")

    # Parts under the shortest name that is itself a device
    devices = {}
    for name, value in values.items():
        owner = None
        for index, character in enumerate(name):
            if character == "_" and name[:index] in values:
                owner = name[:index]
                break
        if owner is not None:
            devices.setdefault(owner, {})[name[len(owner) + 1:]] = value
    for name, value in values.items():
        if name not in devices and not any(name.startswith(owner + "_") for owner in devices):
            devices[name] = {"total": value}
    return total, devices


def device_noise(parts):
    return math.sqrt(sum(value**2 for value in parts.values()))


# Noise of the devices inside some instances, or of every device, added in power
# The parts named in skip, such as flicker, are left out.
def instance_noise(devices, instances=None, skip=()):
    found = [parts for name, parts in devices.items()
             if instances is None or any(name.startswith(f"n.{instance}.") for instance in instances)]
    if not found:
        raise NoiseFileError("no noise figure for any device of " + ", ".join(instances or ("the run",)))
    return math.sqrt(sum(value**2 for parts in found for part, value in parts.items() if part not in skip))


# Folding node and booster from the booster loop's .ac
# A test current of 1 A goes into the folding node with the outputs held at AC ground. The
# booster's transfer H is v(gate)/v(fold), its gain the lowest point and its unity-gain frequency
# the crossing of 1. The cascode passes I/v(fold) = gm (1 - H) + gds to the output, and the rest,
# 1/v(fold) less that, is the folding node's own g + sC.
def fit_booster(frequency_hz, transfer, fold, output, band_hz, max_residual=MAX_LOOP_RESIDUAL):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    transfer, fold, output = (np.asarray(values, dtype=complex) for values in (transfer, fold, output))
    if not (np.all(np.isfinite(transfer)) and np.all(np.isfinite(output)) and np.all(np.abs(fold) > 0)):
        raise ModelError("the booster's .ac must be finite, with a nonzero folding node")
    if transfer[0].real >= 0:
        raise ModelError(f"the booster does not invert at {frequency_hz[0]:.3g} Hz")
    gain = abs(transfer[0])
    unity = third_order.measured_crossover(frequency_hz, transfer)
    low, high = band_hz
    keep = (frequency_hz >= low) & (frequency_hz <= high)
    if keep.sum() < third_order.MIN_POINTS:
        raise ModelError(f"{keep.sum()} booster points between {low:.3g} and {high:.3g} Hz, "
                         f"need at least {third_order.MIN_POINTS}")
    s = 2j * np.pi * frequency_hz[keep]
    transfer, fold, output = transfer[keep], fold[keep], output[keep]

    # Least squares on real and imaginary parts, each row scaled by the size it is judged against
    def solve(columns, values, scale):
        matrix = np.column_stack(columns) / scale[:, None]
        matrix = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(matrix, np.concatenate([(values / scale).real, (values / scale).imag]),
                                   rcond=None)[0]
        fitted = np.column_stack(columns) @ solution
        return solution, float(np.sqrt(np.mean(np.abs((fitted - values) / scale) ** 2)))

    # The folding node's part is judged against its whole admittance, of which it is a small part at
    # low frequencies.
    (cascode, cascode_output), residual = solve([1 - transfer, np.ones_like(s)], output / fold, np.abs(output / fold))
    rest = 1 / fold - cascode * (1 - transfer)
    (total, capacitance), residual_fold = solve([np.ones_like(s), s], rest, np.abs(1 / fold))
    for name, value in (("cascode gm", cascode), ("folding node capacitance", capacitance.real)):
        if not value.real > 0:
            raise ModelError(f"the {name} from the booster's .ac is {value.real:.3g}, not positive")
    residual = max(residual, residual_fold)
    if residual > max_residual:
        raise ModelError(f"booster fit residual {residual:.3g} exceeds {max_residual:.3g}")
    # The folding node's own leak is what the cascode's output conductance does not carry.
    leak = max(total.real - cascode_output.real, 0.0)
    return dict(booster_gain=gain, booster_unity=unity, cascode=cascode.real, cascode_output=max(cascode_output.real, 0.0),
                fold=capacitance.real, leak=leak, residual=residual)


# Folding node's own conductance with the cascode off, from the .dc sweep
# Where the booster output sits within margin of its low level, the cascode carries nothing, and the
# current that the forcing source delivers, -i(vforce), is the sinks' less the pair's. Its slope
# over the folding node is the leak.
def swept_leak(fold_v, gate_v, force_a, low, rest, span=(0.2, 0.9), margin=0.05):
    fold_v, gate_v, force_a = (np.asarray(values, dtype=float) for values in (fold_v, gate_v, force_a))
    keep = (gate_v <= low + margin) & (fold_v >= rest + span[0]) & (fold_v <= rest + span[1])
    if keep.sum() < 5:
        raise ModelError(f"{keep.sum()} points of the booster's .dc sweep with the cascode off, need 5")
    slope = np.polyfit(fold_v[keep], -force_a[keep], 1)[0]
    if not slope >= 0:
        raise ModelError(f"the folding node's leak from the .dc sweep is {slope:.3g} S, negative")
    return float(slope)


# Levels the booster output reaches, from the .dc sweep of its folding node
def booster_range(fold_v, gate_v, rest):
    fold_v, gate_v = np.asarray(fold_v, dtype=float), np.asarray(gate_v, dtype=float)
    if len(fold_v) < 10 or not (np.all(np.isfinite(gate_v)) and np.all(np.diff(fold_v) > 0)):
        raise ModelError("the booster's .dc sweep needs ten or more finite points on a rising folding node")
    low, high = float(gate_v.min()), float(gate_v.max())
    if not (gate_v[0] > rest > gate_v[-1] and high - low > 0.5):
        raise ModelError(f"the booster's .dc sweep, {gate_v[0]:.3g} to {gate_v[-1]:.3g} V, does not pass "
                         f"its output at rest, {rest:.3g} V, falling")
    return low, high


# Half circuit whose small-signal pair and zero are those of a fit
# The folding node's capacitance, the booster's unity-gain frequency and the cascode's gm move
# until the pair gives the fit's z1, Re and zeta, and everything else stays as measured.
def matched_half(half, amplifier):
    def mismatch(x):
        unity, fold, cascode = np.exp(x)
        trial = dataclasses.replace(half, booster_unity=unity, fold=fold, cascode=cascode)
        _, zero, real, zeta = trial.pair()
        return [math.log(zero / amplifier.z1), math.log(real / amplifier.Re), math.log(zeta / amplifier.zeta)]

    result = optimize.least_squares(mismatch, np.log([half.booster_unity, half.fold, half.cascode]), method="lm")
    if not (result.success and np.max(np.abs(result.fun)) < 1e-6):
        raise ModelError("no half circuit gives the fit's pair and zero")
    unity, fold, cascode = np.exp(result.x)
    return dataclasses.replace(half, booster_unity=unity, fold=fold, cascode=cascode)
