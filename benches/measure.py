"""Transient measurements"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

LSB_12BIT = 2.0 / 4096

# Gain of each range, and how far a started PGA may lie from it
NOMINAL_GAIN = {0: 1.0, 1: 4.0}
GAIN_TOLERANCE = 0.01


class MeasureError(ValueError):
    pass


# wrdata reader
def read_waveforms(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'") from error
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(count)]


# Last exit from the settling band
def settle_time(time, value, start, final, fraction):
    if not time[0] <= start < final <= time[-1]:
        raise MeasureError(f"window {start:g} to {final:g} s lies outside the record")
    target = np.interp(final, time, value)
    band = fraction * abs(target)
    if band <= 0:
        raise MeasureError("final value is zero, so the band is empty")
    window = (time >= start) & (time <= final)
    outside = np.abs(value[window] - target) > band
    if not outside.any():
        return 0.0
    times = time[window]
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(times):
        raise MeasureError("the signal is still outside the band at the final time")

    # Interpolate the exit between the two samples
    error_before = abs(value[window][last] - target) - band
    error_after = abs(value[window][last + 1] - target) - band
    share = error_before / (error_before - error_after)
    return times[last] + share * (times[last + 1] - times[last]) - start


# Error a given delay into the window, as a fraction of the final value
# The sign follows the step, so a value still short of the final one reads negative and an
# overshoot reads positive, whichever way the output moves.
def step_error(time, value, start, final, delay):
    if not time[0] <= start < start + delay < final <= time[-1]:
        raise MeasureError(f"instant {start + delay:g} s or final time {final:g} s lies outside the record")
    target = np.interp(final, time, value)
    if target == 0:
        raise MeasureError("final value is zero, so the error has no scale")
    direction = np.sign(target - np.interp(start, time, value))
    if direction == 0:
        raise MeasureError("the output does not move over the window, so the step has no direction")
    return direction * (np.interp(start + delay, time, value) - target) / abs(target)


# Values held at given instants
def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


# Best-fit straight line and its worst residual
def line_fit(inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("a line fit needs at least three pairs of equal length")
    if np.ptp(inputs) == 0:
        raise MeasureError("a line fit needs at least two different inputs")
    gain, offset = np.polyfit(inputs, outputs, 1)
    residual = np.max(np.abs(outputs - (gain * inputs + offset)))
    return gain, offset, residual


# Timing parameters of a generated stimulus
def read_timing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    timing = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.lower().startswith(".param"):
            continue
        for entry in line.split()[1:]:
            key, _, text = entry.partition("=")
            try:
                timing[key] = float(text)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: cannot parse '{entry}'") from error
    return timing


# Last amplify phase of a stimulus, from its mid-point to its sampling instant
def last_window(timing, path):
    cycles = sorted(int(key.split("_")[1]) for key in timing if key.startswith("amplify_"))
    if not cycles:
        raise MeasureError(f"{path}: no amplify_N timing")
    last = cycles[-1]
    if f"sample_{last}" not in timing:
        raise MeasureError(f"{path}: amplify_{last} has no sample_{last}")
    return timing[f"amplify_{last}"], timing[f"sample_{last}"]


def settle_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start, final_time = last_window(read_timing(arguments.stimulus), arguments.stimulus)
    time, (value,) = read_waveforms(folder / arguments.file, 1)
    print(f"reading {arguments.file}, {len(time)} points, window {start * 1e9:g} to {final_time * 1e9:g} ns",
          file=sys.stderr)
    settle = settle_time(time, value, start, final_time, arguments.fraction)
    final = np.interp(final_time, time, value)
    print(f"final_v = {final:.6f}")
    print(f"settle_ns = {settle * 1e9:.2f}")


# Largest move of a signal from its value at the start of a window
def excursion(time, value, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, value)
    moved = np.abs(np.concatenate((value[inside], edges[1:])) - edges[0])
    return float(moved.max())


# Gaps of a stimulus, from PHI1E falling to PHI2 rising at the pins
def gap_windows(timing, path):
    cycles = sorted(int(key.rsplit("_", 1)[1]) for key in timing if key.startswith("phi1e_fall_"))
    if not cycles:
        raise MeasureError(f"{path}: no phi1e_fall_N timing, so the stimulus holds no gain-16 gap")
    windows = []
    for cycle in cycles:
        if f"amplify_{cycle}" not in timing:
            raise MeasureError(f"{path}: phi1e_fall_{cycle} has no amplify_{cycle}")
        windows.append((cycle, timing[f"phi1e_fall_{cycle}"], timing[f"amplify_{cycle}"]))
    return windows


# Output excursion in the gain-16 gaps
# The differential output is the figure, because each output also moves by the common-mode step
# from VCMI toward VOCM that the CMFB makes on purpose in the gap, while an open loop shows as a
# differential move. Each output's own move is printed beside it.
def gap_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    windows = gap_windows(read_timing(arguments.stimulus), arguments.stimulus)
    time, (plus, minus) = read_waveforms(folder / arguments.file, 2)
    print(f"reading {arguments.file}, {len(time)} points, {len(windows)} gaps", file=sys.stderr)
    worst = {"differential": 0.0, "plus": 0.0, "minus": 0.0}
    for cycle, start, end in windows:
        moves = {"differential": excursion(time, plus - minus, start, end),
                 "plus": excursion(time, plus, start, end), "minus": excursion(time, minus, start, end)}
        print(f"gap {cycle}, {start * 1e9:g} to {end * 1e9:g} ns: " +
              ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in moves.items()), file=sys.stderr)
        worst = {name: max(worst[name], moves[name]) for name in worst}
    print(f"gap_output_p_v = {worst['plus']:.5f}")
    print(f"gap_output_n_v = {worst['minus']:.5f}")
    print(f"gap_excursion_v = {worst['differential']:.5f}")


# Range codes of the sample tables, as scripts/sequence_stimulus.py writes them
RANGE_NAMES = {0: "g1", 1: "g4", 2: "g16"}
GAIN_16_CODE = 2


# Sequence table
def read_sequence(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "sample_ns,range,input_v":
        raise MeasureError(f"{path}: header 'sample_ns,range,input_v' missing")
    table = []
    for number, line in enumerate(rows[1:], start=2):
        try:
            instant, level, value = line.split(",")
            table.append((float(instant) * 1e-9, int(level), float(value)))
        except ValueError as error:
            raise MeasureError(f"{path}: row {number} cannot be parsed: '{line}'") from error
    return table


def sequence_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (value,) = read_waveforms(folder / arguments.file, 1)
    table = read_sequence(arguments.table)
    print(f"reading {arguments.file} and {len(table)} samples", file=sys.stderr)
    held = sample(time, value, [instant for instant, _, _ in table])
    unknown = sorted({level for _, level, _ in table} - set(RANGE_NAMES))
    if unknown:
        raise MeasureError(f"{arguments.table}: unknown range code {unknown[0]}")

    # Gain, offset and residual of each range
    # Gains 1 and 4 are always read, gain 16 only where the table holds it. The residual of the
    # specification's two ranges is one figure, and gain 16 gives its own.
    worst = 0.0
    for level, name in RANGE_NAMES.items():
        chosen = [index for index, (_, row_level, _) in enumerate(table) if row_level == level]
        if level == GAIN_16_CODE and not chosen:
            continue
        inputs = [table[index][2] for index in chosen]
        gain, offset, residual = line_fit(inputs, held[chosen])
        if level != GAIN_16_CODE:
            worst = max(worst, residual / LSB_12BIT)
        print(f"gain_{name} = {gain:.6f}")
        print(f"offset_{name}_mv = {offset * 1e3:.4f}")
        print(f"residual_{name}_lsb = {residual / LSB_12BIT:.4f}")
    print(f"residual_lsb = {worst:.4f}")


# First crossing of a level, interpolated
def first_crossing(time, value, level):
    above = np.nonzero(value >= level)[0]
    if not len(above):
        raise MeasureError(f"the signal never reaches {level:g}")
    first = above[0]
    if first == 0:
        raise MeasureError(f"the signal starts at or above {level:g}")
    share = (level - value[first - 1]) / (value[first] - value[first - 1])
    return time[first - 1] + share * (time[first] - time[first - 1])


# First of a run of settled samples
# Each sample is judged against the last reading of the same input. The run must end before those
# last readings, or a record too short to settle would pass on its own reference. Every later
# sample must stay in the band, and the last two readings of each input must agree within a fifth
# of it, or the record ends before the output has settled and its last readings prove nothing.
def first_settled(held, inputs, band, run=3, flat=0.2):
    held = np.asarray(held, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if len(held) != len(inputs):
        raise MeasureError("samples and inputs differ in length")
    readings = {value: np.nonzero(inputs == value)[0] for value in np.unique(inputs)}
    if any(len(indices) < 2 for indices in readings.values()):
        raise MeasureError("every input needs two readings at the end of the record")
    last = {value: indices[-1] for value, indices in readings.items()}
    reference = np.array([held[last[value]] for value in inputs])
    error = np.abs(held - reference)

    # Flat end of the record
    for value, indices in readings.items():
        drift = abs(held[indices[-1]] - held[indices[-2]])
        if drift > flat * band:
            raise MeasureError(f"the last two readings of input {value:g} differ by {drift * 1e3:.4g} mV, "
                               f"more than {flat * band * 1e3:.4g} mV, so the record ends before the output settles")

    # First run, and no later sample out of the band
    end = min(last.values())
    for first in range(0, end - run + 1):
        if np.all(error[first:first + run] <= band):
            if np.any(error[first:] > band):
                late = first + int(np.nonzero(error[first:] > band)[0][0])
                raise MeasureError(f"sample {late + 1} leaves the band after the run from sample {first + 1}, "
                                   "so the record does not show the settled values")
            return first, error
    raise MeasureError(f"no {run} samples in a row within {band * 1e3:.4g} mV before the last reading of each input")


# Start-up time of one record
# The settled samples must also follow the input at the range's gain. An output stuck at a rail
# reads the same at every sample and would otherwise count as settled from the first one.
def startup_case(path, table, name):
    levels = {level for _, level, _ in table}
    if len(levels) != 1 or not levels <= set(NOMINAL_GAIN):
        raise MeasureError("a startup table holds one range, 0 or 1")
    nominal = NOMINAL_GAIN[levels.pop()]
    time, (value, supply) = read_waveforms(path, 2)
    powered = first_crossing(time, supply, 0.9 * supply[-1])
    instants = [instant for instant, _, _ in table]
    inputs = np.array([entry for _, _, entry in table])
    held = sample(time, value, instants)
    first, error = first_settled(held, inputs, 0.5 * LSB_12BIT)
    gain, _, _ = line_fit(inputs[first:], held[first:])
    print(f"{path.name}: VDDA at 90% at {powered * 1e6:.4f} us, gain {gain:.6f} from sample {first + 1} on, "
          "sample errors in LSB " + " ".join(f"{entry / LSB_12BIT:.3g}" for entry in error), file=sys.stderr)
    if abs(gain / nominal - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"the settled samples give gain {gain:.4f} against {nominal:g}, so the PGA did not start")
    print(f"{name} = {(instants[first] - powered) * 1e6:.4f}")


def startup_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_sequence(arguments.table)
    print(f"reading {arguments.file} at {len(table)} samples", file=sys.stderr)
    startup_case(folder / arguments.file, table, arguments.figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle", help="settling time of a step")
    settle.add_argument("--file", default="settle.txt")
    settle.add_argument("--stimulus", required=True, help="generated stimulus that holds the timing")
    settle.add_argument("--fraction", type=float, default=1.2e-4)
    sequence = commands.add_parser("sequence", help="gain and residual of a sample sequence")
    sequence.add_argument("--file", default="output.txt")
    sequence.add_argument("--table", required=True)
    gap = commands.add_parser("gap", help="output excursion from PHI1E falling to PHI2 rising at gain 16")
    gap.add_argument("--file", default="gap.txt")
    gap.add_argument("--stimulus", required=True, help="generated stimulus that holds the timing")
    startup = commands.add_parser("startup", help="start-up time from a slow power-up")
    startup.add_argument("--file", default="startup.txt")
    startup.add_argument("--table", required=True)
    startup.add_argument("--figure", required=True)
    arguments = parser.parse_args(argv)
    try:
        {"settle": settle_command, "sequence": sequence_command, "gap": gap_command,
         "startup": startup_command}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
