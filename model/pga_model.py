"""Settling and noise model"""

import dataclasses
import math
from pathlib import Path

import control
import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize

import third_order

BOLTZMANN = 1.380649e-23

# Matching of cap_cmim
# The kit's ngspice capacitor models with mismatch (section cmim) scale each cap_cmim by
# 1 + 0.01 / sqrt(W L) standard deviations, with W and L in um, so sigma(dC/C) = 1% um / sqrt(area).
CMIM_MATCHING_UM = 0.01

# Time step of the step responses
STEP_S = 0.05e-9

# Loop fit
LOOP_STARTS = (0.5, 1.0, 2.0)
MAX_LOOP_RESIDUAL = 0.05


class ModelError(ValueError):
    pass


class NoiseFileError(ValueError):
    pass


# Loop at gain 4
# The OTA is A(s) = A0 (1 + s/z1) / ((1 + s A0/GBW)(1 + 2 zeta^2 s/Re + zeta^2 (s/Re)^2)), split
# into an input stage that saturates at the slew current, the cascode pair and zero H(s), and the
# output node, an integrator at GBW with the finite-gain leak. The top plates give the OTA the
# input u = beta (target - output).
@dataclasses.dataclass(frozen=True)
class Loop:
    A0: float
    GBW: float
    z1: float
    Re: float
    zeta: float
    beta: float
    slew: float
    delay: float = 0.0
    carry: float = 0.0
    static: Polynomial | None = None
    law: str = "tanh"
    cutoff: float | None = None
    recovery: float = 0.0

    def __post_init__(self):
        for name in ("A0", "GBW", "z1", "Re", "zeta", "beta", "slew"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value!r}")
        if not (0 <= self.delay < 1e-6 and 0 <= self.carry < 1):
            raise ModelError(f"delay {self.delay!r} s and carry {self.carry!r} are out of range")
        if self.cutoff is not None and not (0 < self.cutoff < 1 and 0 <= self.recovery < 1e-7):
            raise ModelError(f"cutoff {self.cutoff!r} and recovery {self.recovery!r} s are out of range")

    # Input voltage of the saturating stage at full slew current
    @property
    def limit(self):
        return self.slew / self.GBW

    # Natural frequency of the pair
    @property
    def natural(self):
        return self.Re / self.zeta

    # Input that holds a given output, the finite-gain curve
    def hold(self, output):
        if self.static is None:
            return output / self.A0
        return self.static(output)

    # Transfer functions
    def amplifier(self):
        s = control.tf("s")
        return self.A0 * self.cascode() / (1 + s * self.A0 / self.GBW)

    def cascode(self):
        s = control.tf("s")
        return (1 + s / self.z1) / (1 + 2 * self.zeta**2 * s / self.Re + self.zeta**2 * (s / self.Re) ** 2)

    def loop_gain(self):
        return self.beta * self.amplifier()

    def closed_loop(self):
        return control.feedback(self.loop_gain(), 1)

    def crossover(self):
        params = third_order.ThirdOrder(self.A0, self.GBW, self.z1, self.Re, self.zeta)
        return third_order.crossover(params, self.beta)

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


# Step response through slew and the linear loop
# Every column of start and target is one amplify phase. The output holds its start until the
# loop closes after the delay, and the pair starts at rest.
#
# With a cutoff, the folded branches are modelled as well. The pair steers a fraction x of its
# half tail, and the branch whose cascode would need more than its own current (x above the
# cutoff, the branch current over the half tail) stops conducting. Its output then gets the branch
# current alone while the pair's excess charges the folding node, and it conducts again only after
# that charge has gone, the integral of (x - cutoff) back to zero, and the booster has recovered.
# Both branches together give x times the small-signal current, a stopped branch half as much.
def step_response(loop, start, target, duration, step=STEP_S):
    start, target = np.broadcast_arrays(np.atleast_1d(np.asarray(start, dtype=float)),
                                        np.atleast_1d(np.asarray(target, dtype=float)))
    count = int(math.ceil(duration / step))
    times = np.arange(count + 1) * step
    natural, damping, lead = loop.natural, loop.zeta, loop.natural / loop.z1
    if max(natural, loop.GBW * loop.beta) * step > 0.5:
        raise ModelError(f"a step of {step:.3g} s is too long for a pair at {natural / 2 / math.pi:.3g} Hz")
    gbw, beta, cutoff = loop.GBW, loop.beta, loop.cutoff
    steer_limit = loop.limit if cutoff is None else 2 * loop.limit / (1 + cutoff)

    # Stopped branch, its charge and its recovery
    side = np.zeros_like(start)
    charge = np.zeros_like(start)
    waiting = np.zeros_like(start)

    def steer(output):
        return input_stage(beta * (target - output), steer_limit, loop.law) / steer_limit

    # Pair states p and q = p' / natural, with H(s) = (1 + s/z1) natural^2 / (s^2 + 2 zeta natural s + natural^2)
    def derivative(pair, pair_rate, output):
        x = steer(output)
        if cutoff is None:
            current = steer_limit * x
        else:
            current = np.where(side == 0, steer_limit * x, steer_limit / 2 * (x + side * cutoff))
        pair_slope = natural * pair_rate
        rate_slope = natural * (current - pair) - 2 * damping * natural * pair_rate
        output_slope = gbw * (pair + lead * pair_rate - loop.hold(output))
        return pair_slope, rate_slope, output_slope

    pair = np.zeros_like(start)
    pair_rate = np.zeros_like(start)
    output = start.copy()
    record = np.empty((count + 1, len(start)))
    record[0] = output
    for index in range(1, count + 1):
        if times[index] > loop.delay:
            h = min(step, times[index] - max(times[index - 1], loop.delay))
            k1 = derivative(pair, pair_rate, output)
            k2 = derivative(pair + h / 2 * k1[0], pair_rate + h / 2 * k1[1], output + h / 2 * k1[2])
            k3 = derivative(pair + h / 2 * k2[0], pair_rate + h / 2 * k2[1], output + h / 2 * k2[2])
            k4 = derivative(pair + h * k3[0], pair_rate + h * k3[1], output + h * k3[2])
            pair = pair + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            pair_rate = pair_rate + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            output = output + h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])

            # Branch states, once a step
            if cutoff is not None:
                x = steer(output)
                stopped = side != 0
                charge = np.where(stopped, charge + h * (side * x - cutoff), 0.0)
                empty = stopped & (charge <= 0)
                waiting = np.where(empty, waiting + h, 0.0)
                released = empty & (waiting >= loop.recovery)
                side = np.where(released, 0.0, side)
                starting = (side == 0) & (np.abs(x) > cutoff)
                side = np.where(starting, np.sign(x), side)
                charge = np.where(side == 0, 0.0, np.maximum(charge, 0.0))
        record[index] = output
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
