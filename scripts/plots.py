#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import third_order  # noqa: E402
from source_labels import CONFIG, bench_labels, read_config  # noqa: E402

# Pictures of about 600 px across
WIDTH = 7.5
DPI = 80
BAND = 0.012


def step_window(bench):
    stimulus = ROOT / "benches" / "include" / f"{bench}_stimulus.spice"
    return measure.last_window(measure.read_timing(stimulus), stimulus)


# Last step of a settle record, from the PHI2 mid-edge, with its error against the final value
def step_record(folder, bench, corner, length=300e-9):
    path = folder / bench / corner / "settle.txt"
    print(f"reading {path}", file=sys.stderr)
    time, (value,) = measure.read_waveforms(path, 1)
    start, end = step_window(bench)
    final = np.interp(end, time, value)
    window = (time > start - 20e-9) & (time < start + length)
    error = 100 * (value - final) / abs(final)
    return (time[window] - start) * 1e9, value[window], error[window]


def loop_record(path):
    print(f"reading {path}", file=sys.stderr)
    frequency, response = third_order.read_ac(path)
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def finish(figure, title, output):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output}", file=sys.stderr)


def step_axes(full, zoom):
    full.set_xlabel("time from PHI2 (ns)")
    full.set_ylabel("VOUTP - VOUTN (V)")
    full.legend(fontsize=8)
    zoom.axhline(BAND, color="gray", linewidth=0.8)
    zoom.axhline(-BAND, color="gray", linewidth=0.8)
    zoom.set_ylim(-0.05, 0.05)
    zoom.set_xlabel("time from PHI2 (ns)")
    zoom.set_ylabel("error (% of final value)")


def loop_axes(magnitude, phase):
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 140)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")


# One bench's step at several corners
def step_corners(folder, bench, corners, output, title, length=300e-9):
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(WIDTH, 3.0))
    for corner in corners:
        time, value, error = step_record(folder, bench, corner, length)
        full.plot(time, value, label=corner, linewidth=1)
        zoom.plot(time, error, label=corner, linewidth=1)
    step_axes(full, zoom)
    finish(figure, title, output)


# Gain-1 loop gain of loop_g1 at several corners
def loop_corners(folder, corners, output, title):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(WIDTH, 4.5), sharex=True)
    for corner in corners:
        frequency, gain, angle = loop_record(folder / "loop_g1" / corner / "loop.txt")
        magnitude.semilogx(frequency, gain, label=corner, linewidth=1)
        phase.semilogx(frequency, angle, label=corner, linewidth=1)
    loop_axes(magnitude, phase)
    finish(figure, title, output)


# Both ranges at one corner
def step_plot(folder, corner, output, source):
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(8, 3.2))
    for bench, label in (("settle_g1", "gain 1"), ("settle_g4", "gain 4")):
        time, value, error = step_record(folder, bench, corner)
        full.plot(time, value, label=label)
        zoom.plot(time, error, label=label)
    step_axes(full, zoom)
    finish(figure, f"Full-scale step, {source}, {corner}", output)


def loop_plot(folder, corner, output, source):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, label in (("g1", "gain 1"), ("g4", "gain 4")):
        frequency, gain, angle = loop_record(folder / "pole_zero" / corner / f"loop_{name}.txt")
        magnitude.semilogx(frequency, gain, label=label)
        phase.semilogx(frequency, angle, label=label)
    loop_axes(magnitude, phase)
    finish(figure, f"Loop gain, {source}, {corner}", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff" / "lipfold" / "spec"),
                        help="run folders of a whole signoff run")
    parser.add_argument("--corner", default="tt_3v3_27")
    parser.add_argument("--folder", default=str(ROOT / "doc"), help="where the pictures go")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    folder = Path(arguments.folder)

    # Netlist of each bench, from the configuration
    labels = bench_labels(read_config(CONFIG))
    step_plot(build, arguments.corner, folder / "step.png", labels["settle_g4"])
    loop_plot(build, arguments.corner, folder / "loop_gain.png", labels["pole_zero"])


if __name__ == "__main__":
    main()
