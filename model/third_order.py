"""Third-order open-loop fit"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

MIN_POINTS = 20
MAX_RESIDUAL = 0.05
MIN_DC_GAIN = 10.0

# start grid, relative to GBW
REAL_STARTS = (0.5, 1.0, 2.0)
ZERO_STARTS = (0.5, 1.0, 2.0)
DAMPING_STARTS = (0.5, 0.8)
REFINED_STARTS = 4
MAX_EVALUATIONS = 400

CROSSOVER_POINTS = 600


class AcFileError(ValueError):
    pass


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class ThirdOrder:
    A0: float
    GBW: float
    z1: float
    Re: float
    zeta: float
    residual: float = 0.0
    sign: int = 1

    def __call__(self, s):
        return open_loop(s, self.A0, self.GBW, self.z1, self.Re, self.zeta)


# model, pair poles at -Re +/- j Re sqrt(1/zeta^2 - 1)
def open_loop(s, A0, GBW, z1, Re, zeta):
    dominant = 1 + s * A0 / GBW
    pair = 1 + 2 * zeta**2 * s / Re + zeta**2 * (s / Re) ** 2
    return A0 * (1 + s / z1) / (dominant * pair)


# ngspice wrdata reader
def read_ac(path, vector=0):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AcFileError(f"{path}: cannot read ({error})") from error

    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            # Accept one name line ahead of the data because `set wr_vecnames` writes it.
            if rows or header is not None or any(_is_number(field) for field in fields):
                raise AcFileError(f"{path}:{number}: cannot parse line {line.strip()!r}") from None
            header = number
            continue
        if not np.all(np.isfinite(rows[-1])):
            raise AcFileError(f"{path}:{number}: non-finite value in line {line.strip()!r}")
        if len(rows[-1]) != len(rows[0]):
            raise AcFileError(
                f"{path}:{number}: {len(rows[-1])} columns where earlier lines have {len(rows[0])}")

    if not rows:
        raise AcFileError(f"{path}: no data")
    frequency_hz, real, imaginary = _columns(path, np.array(rows), vector)

    if len(frequency_hz) < MIN_POINTS:
        raise AcFileError(f"{path}: {len(frequency_hz)} points, need at least {MIN_POINTS}")
    if frequency_hz[0] <= 0:
        raise AcFileError(f"{path}: frequencies must be positive")
    if np.any(np.diff(frequency_hz) <= 0):
        raise AcFileError(f"{path}: frequencies do not increase")
    return frequency_hz, real + 1j * imaginary


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _columns(path, table, vector):
    count = table.shape[1]
    frequency_hz = table[:, 0]

    # scale repeated per vector, the wrdata default
    repeated = count % 3 == 0 and all(
        np.array_equal(table[:, 3 * k], frequency_hz) for k in range(count // 3))
    if repeated:
        vectors = count // 3
        first = 3 * vector + 1
    elif count % 2 == 1 and count >= 3:
        # scale written once, after `set wr_singlescale`
        vectors = (count - 1) // 2
        first = 2 * vector + 1
    else:
        raise AcFileError(f"{path}: {count} columns do not hold frequency, real, imag per vector")

    if not 0 <= vector < vectors:
        raise AcFileError(f"{path}: vector {vector} asked, file holds {vectors}")
    return frequency_hz, table[:, first], table[:, first + 1]


# fit
def fit(frequency_hz, response, max_hz=None, max_residual=MAX_RESIDUAL):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if max_hz is not None:
        keep = frequency_hz <= max_hz
        frequency_hz, response = frequency_hz[keep], response[keep]
    if len(frequency_hz) < MIN_POINTS:
        raise FitError(f"{len(frequency_hz)} points to fit, need at least {MIN_POINTS}")
    if not (np.all(np.isfinite(response)) and np.all(np.diff(frequency_hz) > 0) and frequency_hz[0] > 0):
        raise FitError("response must be finite on positive, increasing frequencies")

    sign = _dc_sign(response)
    response = sign * response
    s = 2j * np.pi * frequency_hz

    # log-frequency weights
    spacing = np.gradient(np.log(frequency_hz))
    weight = np.sqrt(spacing / spacing.mean())
    measured = _log_unwrapped(response)

    # Trial points far from the answer overflow or divide by zero, and the optimiser steps away from them.
    def residual(x):
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            error = weight * (_log_unwrapped(open_loop(s, *np.exp(x))) - measured)
        return np.concatenate([error.real, error.imag])

    def rms(x):
        return np.sqrt(np.mean(residual(x) ** 2) * 2)

    # start grid
    A0, GBW = _dominant_start(frequency_hz, response)
    starts = [np.log([A0, GBW, zero * GBW, real * GBW, damping])
              for real in REAL_STARTS for zero in ZERO_STARTS for damping in DAMPING_STARTS]
    starts.sort(key=rms)

    # refine best starts
    best = None
    for start in starts[:REFINED_STARTS]:
        result = optimize.least_squares(residual, start, method="lm", max_nfev=MAX_EVALUATIONS)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError(f"fit did not converge within {MAX_EVALUATIONS} evaluations from any start")

    A0, GBW, z1, Re, zeta = np.exp(best.x)
    params = ThirdOrder(A0, GBW, z1, Re, zeta, residual=rms(best.x), sign=sign)
    if params.residual > max_residual:
        raise FitError(f"rms log residual {params.residual:.3g} exceeds {max_residual:.3g}, "
                       "the response is not third order over this band and the fit is not to be trusted")

    # zero and pair inside the band
    top = 2 * np.pi * frequency_hz[-1]
    for name, value in (("z1", z1), ("natural frequency Re/zeta", Re / zeta)):
        if value > top:
            raise FitError(f"{name} {value / 2 / np.pi / 1e6:.1f} MHz lies above the measured band "
                           f"({frequency_hz[-1] / 1e6:.1f} MHz) and is not resolved")
    return params


def _log_unwrapped(response):
    # Unwrap the phase because a wrapped log leaves false minima wherever the error passes 180 deg.
    return np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))


def _dc_sign(response):
    # The first point must lie near the real axis because only then does its sign give the DC sign.
    cosine = response[0].real / abs(response[0])
    if abs(cosine) < 0.5:
        raise FitError(f"phase {np.degrees(np.angle(response[0])):.0f} deg at the lowest frequency, "
                       "cannot tell the DC sign")
    return 1 if cosine > 0 else -1


def _dominant_start(frequency_hz, response):
    magnitude = np.abs(response)
    A0 = np.median(magnitude[:3])
    if A0 < MIN_DC_GAIN:
        raise FitError(f"DC gain {A0:.3g} too low for a dominant-pole fit")

    # one-pole slope extrapolated to unity
    target = min(A0 / 2, np.sqrt(A0))
    index = np.argmin(np.abs(np.log(magnitude / target)))
    level = min(magnitude[index], A0 / 1.01)
    GBW = 2 * np.pi * frequency_hz[index] * A0 * level / np.sqrt(A0**2 - level**2)
    return A0, GBW


# loop crossover
def crossover(params, beta):
    def loop_log(x):
        return np.log(beta * np.abs(params(1j * np.exp(x))))

    low = np.log(1e-3 * params.GBW / params.A0)
    high = np.log(1e3 * max(params.GBW, params.z1, params.Re / params.zeta))
    if loop_log(low) <= 0:
        raise ValueError(f"loop gain beta*A0 = {beta * params.A0:.3g} never exceeds one")

    grid = np.linspace(low, high, CROSSOVER_POINTS)
    level = loop_log(grid)
    falling = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(falling) == 0:
        raise ValueError(f"no unity-gain crossing for beta = {beta:.3g}")

    # Take the highest crossing because peaking of the pair can cross unity again.
    k = falling[-1]
    return float(np.exp(optimize.brentq(loop_log, grid[k], grid[k + 1], maxiter=200)))


# unity crossing of measured loop-gain data
def measured_crossover(frequency_hz, response):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    level = np.log(np.abs(np.asarray(response)))
    falling = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(falling) == 0:
        raise ValueError("the measured loop gain never falls through one")

    # Interpolate on log frequency at the highest crossing
    k = falling[-1]
    share = level[k] / (level[k] - level[k + 1])
    log_frequency = np.log(frequency_hz[k]) + share * (np.log(frequency_hz[k + 1]) - np.log(frequency_hz[k]))
    return 2 * np.pi * float(np.exp(log_frequency))


# placement ratios
def placement(params, beta_g1, beta_g4):
    crossover_g1 = crossover(params, beta_g1)
    crossover_g4 = crossover(params, beta_g4)
    return {
        "real_g1": params.Re / crossover_g1,
        "zero_g1": params.z1 / crossover_g1,
        "real_g4": params.Re / crossover_g4,
        "damping": params.zeta,
    }


# command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit an ngspice AC response to the third-order open-loop form")
    parser.add_argument("file")
    parser.add_argument("--beta-g1", type=float, default=0.5)
    parser.add_argument("--beta-g4", type=float, default=0.2)
    parser.add_argument("--prefix", choices=("n", "p"), default="n")
    parser.add_argument("--vector", type=int, default=0)
    parser.add_argument("--max-hz", type=float, default=None)
    parser.add_argument("--max-residual", type=float, default=MAX_RESIDUAL)
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.file}", file=sys.stderr)
        frequency_hz, response = read_ac(args.file, args.vector)
        print(f"fitting {len(frequency_hz)} points", file=sys.stderr)
        params = fit(frequency_hz, response, args.max_hz, args.max_residual)
        print(f"placing for beta {args.beta_g1:g} and {args.beta_g4:g}", file=sys.stderr)
        ratios = placement(params, args.beta_g1, args.beta_g4)
        crossover_g1 = crossover(params, args.beta_g1)
        crossover_g4 = crossover(params, args.beta_g4)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    megahertz = 2 * np.pi * 1e6
    lines = [
        ("damping", f"{ratios['damping']:.4f}"),
        ("real_g1", f"{ratios['real_g1']:.4f}"),
        ("zero_g1", f"{ratios['zero_g1']:.4f}"),
        ("real_g4", f"{ratios['real_g4']:.4f}"),
        ("a0_db", f"{20 * np.log10(params.A0):.2f}"),
        ("gbw_mhz", f"{params.GBW / megahertz:.2f}"),
        ("z1_mhz", f"{params.z1 / megahertz:.2f}"),
        ("real_mhz", f"{params.Re / megahertz:.2f}"),
        ("crossover_g1_mhz", f"{crossover_g1 / megahertz:.2f}"),
        ("crossover_g4_mhz", f"{crossover_g4 / megahertz:.2f}"),
        ("sign", f"{params.sign:d}"),
        ("residual", f"{params.residual:.3g}"),
    ]
    for name, value in lines:
        print(f"{args.prefix}_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
