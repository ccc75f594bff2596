#!/usr/bin/env python3
"""Range-change glitch count of the phase control

The range_glitches bench drives the transistor-level pga_ctrl and a level shifter on each of its
lines through a gain 4, 16, 1, 16, 4 sequence that starts right after reset. This script writes
that bench's stimulus (write) and, after the run, counts the pulses on every switch line (count).

Each of the twelve lines is judged on its logic side, the pga_ctrl output at half of VDDD, and on
its two switch lines, the level shifter's outputs at half of VDDA. A pulse is an excursion of one
of these across half its supply that is not one of its expected edges. The logic side is judged
because the level shifter's latch filters a pulse of a few hundred picoseconds: with plain phase
copies in place of the late ones the logic outputs pulse for about 0.2 ns at each change into or
out of gain 16 at tt_3v3_27, while the switch lines stay still. The expected edges come from the first release's and the gain-16 line equations
applied to the pins of the stimulus, with the range registers loaded at each PHI1 rise. Each
expected edge takes the first crossing in its direction within WINDOW_NS after the pin's edge;
the crossings left over are pulses, two to a pulse. An excursion narrower than MIN_WIDTH_NS
counts as a pulse as well, even when both its crossings were taken as expected edges. Each
expected pulse on one line lasts at least 5 ns (SRO high from the PHI1 fall to the PHI2 rise),
while a clock-to-output glitch lasts about the range register's clock-to-output, well under
1 ns, so 2 ns tells them apart. An expected edge that never comes, or a line that starts at
the wrong level, ends the script with a non-zero exit and no figure, as does a missing or
garbled waveform file.
"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequence_stimulus as sequence  # noqa: E402

STIMULUS = ROOT / "benches" / "include" / "range_glitches_stimulus.spice"
WAVEFORMS = "lines.txt"

# Power-up and phases as in the measuring benches
PREAMBLE = sequence.QUICK
EDGE = sequence.EDGE
PERIOD = sequence.PERIOD
GAINS = (4, 16, 1, 16, 4)

# Range pin changes, (cycle, ns into that cycle, pin, level)
# Each sets the range of the next cycle. The first is made during the reset, the 4 to 16 and
# 1 to 16 changes during PHI2, and the changes out of gain 16 close to the next PHI1 rise (their
# pin edges end 2 and 1 ns before the PHI1 edge starts).
INITIAL_PINS = {"range": 1, "range16": 0}
PIN_CHANGES = (
    (0, 700.0, "range16", 1),
    (1, 997.0, "range16", 0),
    (1, 997.0, "range", 0),
    (2, 800.0, "range16", 1),
    (3, 998.0, "range16", 0),
    (3, 998.0, "range", 1),
)

# Judging
# The judged record starts once the supplies have settled inside the reset and ends with the
# last cycle. Each expected edge may come up to WINDOW_NS after the middle of its pin's edge,
# which holds the late phase copy and the level shifter at the slowest corner.
JUDGE_START = 300.0
WINDOW_NS = 10.0
EARLY_NS = 0.5
MIN_WIDTH_NS = 2.0

# Logic outputs in port order, with their switch lines (level shifter OUT and OUTB)
LINES = (
    ("sample", "s1", "s1b"),
    ("sample_early", "s1e", "s1eb"),
    ("amplify", "s2", "s2b"),
    ("amplify_g1", "s2g1", "s2g1b"),
    ("amplify_g4", "s2g4", "s2g4b"),
    ("amplify_b", "s2fb", "s2fbb"),
    ("short_b", "s2sb", "s2sbb"),
    ("autozero", "saz", "sazb"),
    ("noise_hold", "snh", "snhb"),
    ("cm_select", "scm", "scmb"),
    ("output_reset", "sro", "srob"),
    ("preset", "preset", "presetb"),
)


class GlitchError(Exception):
    pass


def progress(message):
    print(f"range_glitches: {message}", file=sys.stderr, flush=True)


# Stimulus
def cycle_start(cycle):
    return PREAMBLE.start + PERIOD * cycle


def end_time():
    return cycle_start(len(GAINS))


def phase_points():
    count = len(GAINS)
    start = PREAMBLE.start
    phi1 = sequence.pulse_points(sequence.windows(count, 0.0, sequence.PHI1_FALL, start), 1, PREAMBLE.phi1_fall)
    phi1e = sequence.pulse_points(sequence.windows(count, 0.0, sequence.PHI1E_FALL, start), 1, PREAMBLE.phi1e_fall)
    phi2 = sequence.pulse_points(sequence.windows(count, sequence.PHI2_RISE, sequence.PHI2_FALL, start), 1)
    reset = [(0.0, 0), (PREAMBLE.reset_end, 0), (PREAMBLE.reset_end + EDGE, 1)]
    return {"phi1": phi1, "phi1e": phi1e, "phi2": phi2, "rst_n": reset}


def pin_points():
    points = {pin: [(0.0, level)] for pin, level in INITIAL_PINS.items()}
    for cycle, time, pin, level in PIN_CHANGES:
        instant = cycle_start(cycle) + time
        points[pin] += [(instant, points[pin][-1][1]), (instant + EDGE, level)]
    return points


def stimulus_points():
    return {**phase_points(), **pin_points()}


def stimulus_text():
    def pwl(points):
        return "pwl(" + " ".join(f"{time:g}n {'{vddd}' if level else 0}" for time, level in points) + ")"

    points = stimulus_points()
    lines = [
        "* range_glitches stimulus",
        "* Generated by benches/range_glitches.py write, do not edit by hand.",
        "",
        f".param stop_time={end_time() * 1e-9:.7g}",
        "",
        *sequence.power_lines(PREAMBLE),
        "",
        "* Reset, range pins and phases at the pins",
        *[f"v{name} {name}_src 0 {pwl(points[name])}" for name in ("rst_n", "range", "range16", "phi1", "phi1e", "phi2")],
    ]
    return "\n".join(lines) + "\n"


# Expected lines
def logic_levels(pins, registered):
    """Logic outputs of pga_ctrl, zero delay, from pin levels and the registered range"""
    phi1, phi1e, phi2 = pins["phi1"], pins["phi1e"], pins["phi2"]
    gain4, gain16 = registered
    return {
        "sample": phi1,
        "sample_early": phi1e and not gain16,
        "amplify": phi2,
        "amplify_g1": phi2 and not gain4 and not gain16,
        "amplify_g4": phi2 and (gain4 or gain16),
        "amplify_b": phi2 and not gain16,
        "short_b": phi2 and gain16,
        "autozero": phi1e and gain16,
        "noise_hold": phi1 and gain16,
        "cm_select": phi1 and gain16,
        "output_reset": not phi2 and not (phi1 and gain16),
        "preset": not pins["rst_n"],
    }


def pin_edges():
    """Every pin edge as (middle of the edge in ns, pin, new level), in time order"""
    edges = []
    for pin, points in stimulus_points().items():
        for (start, before), (_, after) in zip(points, points[1:]):
            if before != after:
                edges.append((start + EDGE / 2, pin, after))
    return sorted(edges)


def expected_edges():
    """Starting level of each judged line at JUDGE_START, and its expected edges as (ns, level)"""
    pins = {pin: points[0][1] for pin, points in stimulus_points().items()}
    registered = (0, 0)
    edges = {name: [] for name, _, _, _, _ in judged_lines()}
    start = None
    for time, pin, level in pin_edges():
        if time > JUDGE_START and start is None:
            start = logic_levels(pins, registered)
        rising_phi1 = pin == "phi1" and level == 1 and pins["phi1"] == 0
        pins[pin] = level
        if rising_phi1 and pins["rst_n"]:
            registered = (pins["range"], pins["range16"])
        if not pins["rst_n"]:
            registered = (0, 0)
        now = logic_levels(pins, registered)
        if start is None:
            continue
        for line, _, _, name, inverted in judged_lines():
            level = bool(now[name]) != inverted
            before = edges[line][-1][1] if edges[line] else bool(start[name]) != inverted
            if level != before:
                edges[line].append((time, level))
    starting = {line: bool(start[name]) != inverted for line, _, _, name, inverted in judged_lines()}
    return starting, edges


# Waveforms
def judged_lines():
    """Each judged line as (name, column, supply column, logic output it follows, inverted)"""
    judged = []
    for name, out, outb in LINES:
        judged.append((f"logic_{name}", f"v(logic_{name})", "v(vddd)", name, False))
        judged.append((out, f"v({out})", "v(vdda)", name, False))
        judged.append((outb, f"v({outb})", "v(vdda)", name, True))
    return judged


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    if not path.is_file():
        raise GlitchError(f"waveform file not found: {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise GlitchError(f"waveform file {path.name} is empty")
    names = [name.lower() for name in rows[0].split()]
    wanted = ["time", "v(vdda)", "v(vddd)"] + [column for _, column, _, _, _ in judged_lines()]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise GlitchError(f"waveform file lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(names):
            raise GlitchError(f"garbled waveform line {number}: {row[:80]!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise GlitchError(f"garbled waveform line {number}: {row[:80]!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise GlitchError(f"waveform line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = [value * 1e9 for value in columns["time"]]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise GlitchError("waveform time falls back")

    # Steps at one printed time, as at a breakpoint, keep the last
    kept = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    time = [time[index] for index in kept]
    columns = {name: [values[index] for index in kept] for name, values in columns.items()}
    if time[0] > JUDGE_START or time[-1] < end_time() - EDGE:
        raise GlitchError(f"waveforms cover {time[0]:g} to {time[-1]:g} ns, not {JUDGE_START:g} to {end_time():g} ns")
    return time, columns


def crossings(time, values, supply):
    """Crossings of half the supply after JUDGE_START, as (ns, rising), and the level at JUDGE_START"""
    found = []
    level = None
    for index in range(1, len(time)):
        if time[index] <= JUDGE_START:
            continue
        before = values[index - 1] - supply[index - 1] / 2
        after = values[index] - supply[index] / 2
        if level is None:
            level = before > 0
        if (before > 0) != (after > 0):
            instant = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            found.append((instant, after > 0))
    return found, level


def count_line(line, found, starting, edges, level):
    """Pulses on one line, from its crossings and its expected edges"""
    if level != starting:
        raise GlitchError(f"line {line} starts {'high' if level else 'low'} at {JUDGE_START:g} ns, "
                          f"expected {'high' if starting else 'low'}")
    taken = [False] * len(found)
    position = 0
    for expected_time, rising in edges:
        match = None
        for index in range(position, len(found)):
            instant, direction = found[index]
            if instant > expected_time + WINDOW_NS:
                break
            if instant >= expected_time - EARLY_NS and direction == rising and not taken[index]:
                match = index
                break
        if match is None:
            raise GlitchError(f"line {line} misses its {'rising' if rising else 'falling'} edge "
                              f"at {expected_time:g} ns")
        taken[match] = True
        position = match + 1
    left_over = taken.count(False)
    narrow = sum(1 for index in range(len(found) - 1)
                 if taken[index] and taken[index + 1] and found[index + 1][0] - found[index][0] < MIN_WIDTH_NS)
    return (left_over + 1) // 2 + narrow


def count_pulses(path):
    time, columns = read_waveforms(path)
    starting, edges = expected_edges()
    total = 0
    for line, column, supply, _, _ in judged_lines():
        found, level = crossings(time, columns[column], columns[supply])
        pulses = count_line(line, found, starting[line], edges[line], level)
        progress(f"line {line}: {len(edges[line])} expected edges, {len(found)} crossings, {pulses} pulses")
        total += pulses
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("write", "count"))
    parser.add_argument("--waveforms", type=Path, help="wrdata file, default $SIGNOFF_DIR/lines.txt")
    arguments = parser.parse_args()
    if arguments.action == "write":
        STIMULUS.write_text(stimulus_text())
        progress(f"wrote {STIMULUS.relative_to(ROOT)}, {len(GAINS)} cycles, end {end_time():g} ns")
        return
    path = arguments.waveforms
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise GlitchError("no waveform file given and SIGNOFF_DIR unset")
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORMS
    print(f"range_glitches = {count_pulses(path)}")


if __name__ == "__main__":
    try:
        main()
    except GlitchError as error:
        print(f"range_glitches failed: {error}", file=sys.stderr)
        sys.exit(1)
