#!/usr/bin/env python3
"""Sequence stimulus writer"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

PERIOD = 1000.0
EDGE = 1.0

# Reference current, ramped with VDDA in the startup bench
IBIAS = "10u"


# Power-up preamble, ns
# The supplies ramp from zero with RST_N low and PHI1 high, so the run needs no operating point
# and every switched node starts from a driven level.
@dataclass(frozen=True)
class Preamble:
    ramp: float
    reset_end: float
    phi1_fall: float
    phi1e_fall: float
    start: float
    sar_fall: float | None
    slow: bool
    reset_tied: bool = False


# Quick power-up of the measuring benches
# The SAR stand-in tracks the preset outputs during reset, so its capacitors start at VOCM. Left
# at zero, they would kick the output common mode at the first amplify phase hard enough to pull
# the top plates below ground.
QUICK = Preamble(ramp=20.0, reset_end=350.0, phi1_fall=360.0, phi1e_fall=357.0, start=400.0, sar_fall=340.0,
                 slow=False)

# Slow power-up of the startup benches
# VDDA, VDDD and IBIAS ramp together over 1 us, and every level that is high in the preamble rises
# with its supply. RST_N is released 350 ns after the supplies are up, or in the tied case follows
# VDDD up its ramp and never falls, so the CMFB preset never happens. The SAR stand-in does not
# track in reset, so its capacitors start at zero as after a real power-up.
SLOW = Preamble(ramp=1000.0, reset_end=1350.0, phi1_fall=1360.0, phi1e_fall=1357.0, start=1400.0, sar_fall=None,
                slow=True)
SLOW_TIED = replace(SLOW, reset_tied=True)

# Phase edges within a cycle, ns
PHI1_FALL = 485.0
PHI1E_FALL = 482.0
PHI2_RISE = 490.0
PHI2_FALL = 995.0
SAR_EARLY = 3.0
INPUT_CHANGE = 700.0
RANGE_CHANGE = 800.0
SAMPLE_BEFORE_SAR = 2.0

# Amplify phase of a settling record, lengthened to 1 us
LONG_PHI2_FALL = PHI2_RISE + 1000.0

# Startup cycles
# Full scale at gain 1, alternating, with RST_N released and tied high. Each record must judge a
# run of three samples and hold two later readings of each input as its settled value. Eight
# cycles judge a start up to about 5.5 us from VDDA at 90%, and a later start fails the bench,
# although the startup row allows 20 us. The records had 24 cycles, which judged up to 20 us, until
# the drawn core's extraction made each of the eight runs take 17 to 20 minutes and CI passed its
# 30 minutes.
STARTUP_CYCLES = 8

# Gain-16 common-mode drift cycles
# Full scale at gain 16, alternating, right after reset, so the second CMFB pair starts from its
# preset.
DRIFT_CYCLES = 20

# Range codes of the sequences, as the levels of the RANGE and RANGE16 pins
# Gain 16 holds RANGE low, since RANGE16 high selects it whatever RANGE is.
GAIN_1, GAIN_4, GAIN_16 = 0, 1, 2
PINS = {GAIN_1: (0, 0), GAIN_4: (1, 0), GAIN_16: (0, 1)}

# Sequences, as (range code, differential input in V), and whether the last amplify phase is lengthened
# Only the typ, convert and both startup sequences are read back from a sample table, by benches/measure.py.
SAMPLED = {"typ", "convert", "startup", "startup_tied"}
PREAMBLES = {"startup": SLOW, "startup_tied": SLOW_TIED}
SEQUENCES = {
    "typ": ([(0, -1.0), (0, 1.0), (0, -1.0), (0, 0.999), (0, 0.001), (0, -0.001), (0, 0.5), (0, -0.5),
             (1, -0.25), (1, 0.25), (1, -0.25), (1, 0.24975), (1, 0.00025), (1, -0.00025), (1, 0.125), (1, -0.125),
             (GAIN_16, -0.0625), (GAIN_16, 0.0625), (GAIN_16, 0.0000625), (GAIN_16, -0.03125)], False),
    # The first gain-16 sample follows one gain-4 sample after reset, so the second CMFB pair
    # works from its preset, and the ranges then change 4, 16, 4, 1.
    "convert": ([(1, 0.25), (GAIN_16, 0.0625), (GAIN_16, -0.0625), (GAIN_16, -0.0000625), (GAIN_16, 0.03125),
                 (1, -0.25), (1, -0.00025), (1, 0.125), (0, -1.0), (0, 1.0), (0, 0.001), (0, -0.5)], False),
    "power": ([(0, -1.0), (0, 1.0), (1, -0.25), (1, 0.25), (GAIN_16, -0.0625), (GAIN_16, 0.0625)], False),
    "gain_error": ([(1, 0.25), (1, -0.25), (GAIN_16, 0.0625), (GAIN_16, -0.0625)], False),
    "settle_g1": ([(0, -1.0), (0, 1.0)], True),
    "settle_g4": ([(1, -0.25), (1, 0.25)], True),
    "settle_g16": ([(GAIN_16, -0.0625), (GAIN_16, 0.0625)], True),
    "cm_drift_g16": ([(GAIN_16, 0.0625), (GAIN_16, -0.0625)] * (DRIFT_CYCLES // 2), False),
    "startup": ([(0, 1.0), (0, -1.0)] * (STARTUP_CYCLES // 2), False),
    "startup_tied": ([(0, 1.0), (0, -1.0)] * (STARTUP_CYCLES // 2), False),
}


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def step_points(levels, change, start):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = start + PERIOD * (index - 1) + change
            points += [(time, levels[index - 1]), (time + EDGE, levels[index])]
    return points


def pulse_points(windows, high, preamble=None):
    points = [(0.0, high), (preamble, high), (preamble + EDGE, 0)] if preamble else [(0.0, 0)]
    for rise, fall in windows:
        points += [(rise, 0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0)]
    return points


# Start level rising with its supply
def with_supply(points, ramp):
    if not ramp or points[0][1] == 0:
        return points
    return [(0.0, 0), (ramp, points[0][1])] + points[1:]


def windows(count, rise, fall, start, last_fall=None):
    edges = [(start + PERIOD * index + rise, start + PERIOD * index + fall) for index in range(count)]
    if last_fall is not None:
        edges[-1] = (edges[-1][0], start + PERIOD * (count - 1) + last_fall)
    return edges


def power_lines(preamble):
    ramp = f"{preamble.ramp:g}n"
    lines = [
        "* Supplies ramped from zero",
        f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})",
        f"vddd vddd 0 pwl(0 0 {ramp} {{vddd}})",
    ]
    if preamble.slow:
        lines += [f"ibias vdda ibias pwl(0 0 {ramp} {IBIAS})"]
    return lines


def reset_lines(preamble):
    if preamble.reset_tied:
        return ["* RST_N tied to VDDD from power-up, so the CMFB preset never happens",
                f"vrstn rstn_src 0 pwl(0 0 {preamble.ramp:g}n {{vddd}})"]
    return [f"vrstn rstn_src 0 pwl(0 0 {preamble.reset_end:g}n 0 {preamble.reset_end + EDGE:g}n {{vddd}})"]


def write(name, sequence, long_last, preamble, folder):
    count = len(sequence)
    start = preamble.start
    ramp = preamble.ramp if preamble.slow else None
    phi2_fall = LONG_PHI2_FALL if long_last else PHI2_FALL
    amplify = windows(count, PHI2_RISE, PHI2_FALL, start, phi2_fall)
    tracking = [(rise, fall - SAR_EARLY) for rise, fall in amplify]
    sar_points = pulse_points(tracking, "{vdd}", preamble.sar_fall)
    sarb_points = [(time, "{vdd}" if level == 0 else 0) for time, level in sar_points]
    ranges = [f"{{{PINS[code][0]}*vddd}}" for code, _ in sequence]
    ranges16 = [f"{{{PINS[code][1]}*vddd}}" for code, _ in sequence]
    positive = [f"{{vdd/2+({value / 2:g})}}" for _, value in sequence]
    negative = [f"{{vdd/2-({value / 2:g})}}" for _, value in sequence]
    end = amplify[-1][1] + 5.0
    samples = [fall - SAMPLE_BEFORE_SAR for _, fall in tracking]
    timing = [("stop_time", end)]
    timing += [(f"amplify_{index}", rise + EDGE / 2) for index, (rise, _) in enumerate(amplify, start=1)]
    timing += [(f"sample_{index}", instant) for index, instant in enumerate(samples, start=1)]
    timing += [(f"cycle_{index}", start + PERIOD * (index - 1)) for index in range(1, count + 2)]

    # Gain-16 gaps, from PHI1E falling at the pin, read by benches/measure.py gap
    timing += [(f"phi1e_fall_{index}", start + PERIOD * (index - 1) + PHI1E_FALL + EDGE / 2)
               for index, (code, _) in enumerate(sequence, start=1) if code == GAIN_16]
    phi1 = pulse_points(windows(count, 0.0, PHI1_FALL, start), "{vddd}", preamble.phi1_fall)
    phi1e = pulse_points(windows(count, 0.0, PHI1E_FALL, start), "{vddd}", preamble.phi1e_fall)
    fixture = "pga_fixture ibias_fixed=0" if preamble.slow else "pga_fixture"
    lines = [
        f"* {name} stimulus",
        "* Generated by scripts/sequence_stimulus.py, do not edit by hand.",
        "",
        "* Timing in seconds",
        "* The decks read these through .csparam and benches/measure.py reads them from this file.",
        *[f".param {key}={value * 1e-9:.7g}" for key, value in timing],
        "",
        *power_lines(preamble),
        "",
        "* Reset and range",
        *reset_lines(preamble),
        f"vrange range_src 0 {pwl(step_points(ranges, RANGE_CHANGE, start))}",
        f"vrange16 range16_src 0 {pwl(step_points(ranges16, RANGE_CHANGE, start))}",
        "",
        "* Phases",
        f"vphi1 phi1_src 0 {pwl(with_supply(phi1, ramp))}",
        f"vphi1e phi1e_src 0 {pwl(with_supply(phi1e, ramp))}",
        f"vphi2 phi2_src 0 {pwl(pulse_points(amplify, '{vddd}'))}",
        f"vsar sar_src 0 {pwl(sar_points)}",
        f"vsarb sarb_src 0 {pwl(with_supply(sarb_points, ramp))}",
        "",
        "* Input",
        f"vinp inp_src 0 {pwl(step_points(positive, INPUT_CHANGE, start))}",
        f"vinn inn_src 0 {pwl(step_points(negative, INPUT_CHANGE, start))}",
        "",
        "* PGA and SAR stand-in",
        "xfix inp_src inn_src phi1_src phi1e_src phi2_src range_src range16_src rstn_src sar_src sarb_src voutp voutn sarp sarn "
        f"vdda vddd ibias {fixture}",
    ]
    stimulus = folder / f"{name}_stimulus.spice"
    stimulus.write_text("\n".join(lines) + "\n")

    print(f"wrote {stimulus.name}, {count} cycles, last amplify from {amplify[-1][0]:g} ns, end {end:g} ns",
          file=sys.stderr)

    # Sample table, read 2 ns before the SAR stand-in opens
    if name in SAMPLED:
        table = folder / f"{name}_sequence.csv"
        rows = ["# Generated by scripts/sequence_stimulus.py, do not edit by hand.", "sample_ns,range,input_v"]
        for instant, (level, value) in zip(samples, sequence):
            rows.append(f"{instant:g},{level},{value:g}")
        table.write_text("\n".join(rows) + "\n")
        print(f"wrote {table.name}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(Path(__file__).resolve().parents[1] / "benches" / "include"))
    arguments = parser.parse_args()
    for name, (sequence, long_last) in SEQUENCES.items():
        write(name, sequence, long_last, PREAMBLES.get(name, QUICK), Path(arguments.folder))


if __name__ == "__main__":
    main()
