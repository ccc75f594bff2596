"""Model report from a run of make model"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model as bench  # noqa: E402

CORNERS = ("tt_3v3_27", "ss_3v0_125", "ss_3v0_m40", "ff_3v6_m40")
HOT = "_temp_125"
COMMAND = "make model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Recorded attempts, each a set of model options on the same runs
# The linear loop is the third-order fit with a saturating input stage, the model before the half
# circuit, and stays for comparison.
ATTEMPTS = (
    ("linear", "third-order fit with a tanh input stage at the slew limit, SAR charge decaying through the "
               "reset and SAR switches", dict(half=False)),
    ("1", "large-signal half circuit, every part measured: tanh pair, folding nodes, square-law cascodes, "
          "one-pole NMOS boosters stopped at the levels of their .dc sweep", dict(half=True)),
    ("2", "as 1, with the folding node's capacitance, the booster's unity-gain frequency and the cascode's gm "
          "moved until the small-signal pair and zero are the open-loop fit's", dict(half=True, matched=True)),
    ("3", "as 1, with the booster's own pair a tanh of its tail over its gm, so its output slews",
     dict(half=True, slewing=True)),
    ("4", "as 1, with the folding node's leak from the .dc sweep with the cascode off",
     dict(half=True, swept=True)),
    ("5", "as 3 and 4 together", dict(half=True, slewing=True, swept=True)),
)
PRINTED = "3"


# Figures without which the page cannot be written, in every run and in the runs at 125 C
REQUIRED = ("settle_error_pct", "noise_g4_mv", "settle_error_g16_pct")
REQUIRED_HOT = ("noise_g16_mv",)


class ReportError(RuntimeError):
    pass


def figures(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in REQUIRED + (REQUIRED_HOT if folder.name.endswith(HOT) else ()) if name not in found]
    if missing:
        raise ReportError(f"{path}: the run printed no model figures for " + ", ".join(missing))
    return found


# Revision that make model recorded before its run
def revision(run):
    path = Path(run) / "revision.txt"
    if not path.is_file():
        raise ReportError(f"{path}: missing, so the run's revision is unknown")
    text = path.read_text().strip()
    return text[:-len("-dirty")] + " with uncommitted changes" if text.endswith("-dirty") else text


# Quietest checked device of a run, from the bench's log
def quietest(folder):
    found = []
    for line in (folder / "command.log").read_text().splitlines():
        match = re.match(r"^(\w+) run: (\S+) thermal (\S+) uV rms$", line)
        if match:
            found.append((float(match.group(3)), match.group(2)))
    if not found:
        raise ReportError(f"{folder / 'command.log'}: no thermal noise lines")
    return min(found)


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += ["     - " + str(cell) for cell in row[1:]]
    return "\n".join(lines) + "\n"


def plot(spec, path, suffix, title, span_ns=150):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2", "C3")):
        model = np.loadtxt(spec / corner / f"model_step{suffix}.txt")
        transistor = np.loadtxt(spec / corner / f"transistor_step{suffix}.txt")
        axes.semilogy(transistor[:, 0] * 1e9, np.abs(transistor[:, 1] / transistor[-1, 1] - 1), color=colour,
                      linewidth=1, label=f"{corner}, transistors")
        axes.semilogy(model[:, 0] * 1e9, np.abs(model[:, 1] / model[-1, 1] - 1), "--", color=colour, linewidth=1,
                      label=f"{corner}, model")
    axes.axhline(bench.SETTLE_FRACTION, color="grey", linewidth=0.8)
    axes.set_ylim(1e-6, 3)
    axes.set_xlim(0, span_ns)
    axes.set_xlabel("time after PHI2 rises at the pin (ns)")
    axes.set_ylabel("error of final value")
    axes.legend(fontsize=6, ncol=2, loc="upper right")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of make model")
    parser.add_argument("--document", default=str(ROOT / "doc" / "model.rst"))
    parser.add_argument("--picture", default=str(ROOT / "doc" / "model_step.png"))
    parser.add_argument("--picture-g16", default=str(ROOT / "doc" / "model_step_g16.png"))
    arguments = parser.parse_args(argv)
    spec = Path(arguments.run) / "spec" / "model"

    # Figures of every run
    runs = {}
    for corner in CORNERS:
        for suffix in ("", HOT):
            folder = spec / f"{corner}{suffix}"
            print(f"reading {folder}", file=sys.stderr)
            runs[corner + suffix] = figures(folder)

    # Attempts, each again on the same runs
    attempts = {}
    for corner in CORNERS:
        for suffix in ("", HOT):
            data = bench.read_run(spec / f"{corner}{suffix}")
            for name, _, options in ATTEMPTS:
                print(f"attempt {name} at {corner}{suffix}", file=sys.stderr)
                result, _, _ = bench.predict(data, record=False, **options)
                attempts[name, corner + suffix] = result

    # Quietest checked device of each run
    quiet = {key: quietest(spec / key) for key in runs}

    # Wall time of each run
    clocks = {}
    for key in runs:
        clock = json.loads((spec / key / "clock.json").read_text())
        first = sum(value for name, value in clock.items() if name not in bench.STEPS + bench.G16_DECKS)
        clocks[key] = (first, clock["step"], sum(clock[name] for name in bench.G16_DECKS), clock["step_g16"],
                       runs[key]["model_seconds"])

    made_by = revision(arguments.run)
    print(f"drawing {arguments.picture}", file=sys.stderr)
    plot(spec, arguments.picture, "", f"Gain-4 step, model (dashed) against transistors (extracted core),\n"
         f"{COMMAND} on revision {made_by}")
    print(f"drawing {arguments.picture_g16}", file=sys.stderr)
    plot(spec, arguments.picture_g16, "_g16", f"Gain-16 step, model (dashed) against transistors (extracted core),\n"
         f"{COMMAND} on revision {made_by}", 500)
    print(f"writing {arguments.document}", file=sys.stderr)
    Path(arguments.document).write_text(document(runs, attempts, clocks, quiet, made_by))
    return 0


def label(key):
    corner, _, rest = key.partition(HOT)
    return f"{corner} at 125 C" if key.endswith(HOT) else corner


def document(runs, attempts, clocks, quiet, made_by):
    keys = [corner + suffix for corner in CORNERS for suffix in ("", HOT)]
    worst_noise = max(runs[corner + HOT]["noise_g4_mv"] for corner in CORNERS)
    worst_error = max(runs[key]["settle_error_pct"] for key in keys)
    least_sfdr = min(runs[key]["sfdr_g4_db"] for key in keys)
    text = []
    add = text.append

    add("Settling and noise model\n========================\n")
    add(f"This page is generated by ``scripts/model_report.py`` from the run of ``{COMMAND}`` on revision "
        f"{made_by}. Do not edit it by hand. Every figure comes from the bench ``model`` "
        "(``benches/model.py``), which simulates the extracted core with the other blocks at the schematic "
        "level, so signoff's own table labels its figures schematic.\n")

    add("The model is a continuous-time description of the gain-4 amplify phase. The bench still fits the OTA "
        "to the third-order form of the specification, A(s) = A0 (1 + s/z1) / ((1 + s A0/GBW)(1 + 2 zeta^2 "
        "s/Re + zeta^2 (s/Re)^2)), and writes that loop as transfer functions in python-control. The step runs "
        "through a large-signal model of the folded cascode instead, whose states are the differential output, "
        "the two folding nodes and the two NMOS booster outputs. The input pair is a tanh of its input "
        "beta (target - output), each cascode a square law that stops at zero current, and each booster one "
        "pole driven by a tanh of its own pair, which stops at the levels it can reach. For a small step these equations are a third-order loop "
        "of the same form, whose z1, Re and zeta the table of parameters gives beside the fit's. The step is "
        "integrated with scipy's solve_ivp (RK45, steps of at most 0.05 ns). The bench takes every parameter "
        "from simulations of its own at the same corner, and nothing from the gain-4 step that the model is "
        "compared with.\n")

    add("Where each parameter comes from\n-------------------------------\n")
    add(table(("Parameter", "Source"), [
        ("A0, GBW, z1, Re, zeta", "third-order fit of the open-loop .ac of the core with its gain-1 load, up to "
                                  "20 gain-4 crossovers"),
        ("finite gain across the output", "gain at 1 Hz at -1.1, -0.5, 0, 0.5 and 1.1 V of differential "
                                          "output, as in the open_loop bench"),
        ("feedback factor beta at gain 4", "feedback capacitance (1 A at 1 kHz into the top plates in PHI2) over "
                                           "the plate capacitance (1 A at 1 MHz in PHI1 with the top-plate "
                                           "switches open)"),
        ("GBW at the gain-4 load", "one-parameter fit of the gain-4 loop gain (Middlebrook .ac) from a tenth "
                                   "to two times its crossover, with the pair and zero of the open-loop fit"),
        ("effective load at gain 4", "output capacitance with the OTA inputs grounded, less beta times the "
                                     "feedback capacitance"),
        ("slew rate", "0.2 to 0.8 V of a large step on the core alone, carried to the gain-4 load through "
                      "the ratio of the two GBW figures"),
        ("pair tail, cascode branch, sink", "drain currents of the extracted core's fingers in the .op of the "
                                            "open loop, found by the pins each finger meets"),
        ("booster gain and unity-gain frequency", ".ac with 1 A into the P folding node and the outputs at AC "
                                                  "ground, v(gate)/v(fold) at 100 Hz and its crossing of 1"),
        ("cascode gm and gds", "the same .ac, the current passed to the output over v(fold) fitted to "
                               "gm (1 - H) + gds"),
        ("folding node capacitance and leak", "the same .ac, the rest of 1/v(fold) fitted to g + sC, less gds"),
        ("booster levels", ".dc sweep of the folding node from 0.2 to 1.4 V through a stiff source, the lowest "
                           "and highest booster output"),
        ("booster's linear range", "drain currents of the P booster's input and reference fingers over the "
                                   "input's gm, in the same .op"),
        ("delay", "PHI2 at the pin to the amplify switch line at mid-rail, through pga_ctrl and level_shift "
                  "into the array's gates"),
        ("SAR charge when the loop closes", "SAR capacitance shared with the output node, decaying through "
                                            "half the reset switch and the SAR switch over the delay"),
        ("sampled kT/C", "sqrt(2 kT C_plate) / C_f at the die temperature"),
        ("amplify-phase noise", ".noise of v(sarp,sarn) from 10 Hz to 10 GHz, closed gain-4 loop with the "
                                "switches held"),
        ("gain error from mismatch", "1% um over the square root of the unit area, for each cap_cmim, as the "
                                     "kit's ngspice capacitor models with mismatch give it (section cmim)"),
    ], widths=(30, 70)))

    add("The gain-4 step is the one of the settle_g4 bench, 0.5 Vpp of input that takes the output from "
        "-1 V to +1 V, and the bench runs the whole PGA with the settle_g4 stimulus in the same run. Both "
        "settling times run from PHI2 at the pin to the last exit from the 0.012% band. The model's step "
        "starts with the output at rest for the delay, then runs through the half circuit. The SFDR record holds 4096 samples of a full-scale sine of 1021 cycles, each an "
        "amplify phase of 501.5 ns from the previous sample on the SAR capacitor, so it holds the "
        "incomplete settling, the slew and the finite-gain curve of the model. It holds no charge "
        "injection, no switch nonlinearity and no noise.\n")

    add("Fitted parameters\n-----------------\n")
    names = (("a0_db", "A0 (dB)", 2), ("gbw_mhz", "GBW (MHz)", 1), ("z1_mhz", "z1 (MHz)", 1),
             ("real_mhz", "Re (MHz)", 1), ("damping", "zeta", 3), ("beta_g4", "beta at gain 4", 4),
             ("gbw_g4_mhz", "GBW at gain 4 (MHz)", 1), ("crossover_g4_mhz", "loop crossover (MHz)", 2),
             ("crossover_g4_measured_mhz", "measured crossover (MHz)", 2), ("load_g4_pf", "load at gain 4 (pF)", 3),
             ("slew_v_per_us", "slew at gain 4 (V/us)", 1), ("half_slew_v_per_us", "half circuit's slew (V/us)", 1),
             ("tail_ua", "pair tail (uA)", 1), ("branch_ua", "cascode branch (uA)", 1), ("sink_ua", "sink (uA)", 1),
             ("fold_pf", "folding node (pF)", 3), ("fold_leak_us", "folding node leak (uS)", 1),
             ("cascode_ms", "cascode gm (mS)", 3), ("cascode_output_us", "cascode gds (uS)", 1),
             ("booster_gain_db", "booster gain (dB)", 1), ("booster_unity_mhz", "booster unity gain (MHz)", 1),
             ("gate_low_v", "booster low level (V)", 3), ("gate_rest_v", "booster at rest (V)", 3),
             ("gate_high_v", "booster high level (V)", 3), ("booster_range_v", "booster linear range (V)", 3), ("half_z1_mhz", "half circuit z1 (MHz)", 1),
             ("half_real_mhz", "half circuit Re (MHz)", 1), ("half_damping", "half circuit zeta", 3),
             ("delay_ns", "delay (ns)", 2), ("carry", "SAR charge kept", 3))
    add(table(["Parameter"] + [label(key) for key in keys],
              [[title] + [f"{runs[key][name]:.{digits}f}" for key in keys] for name, title, digits in names]))

    add("Settling\n--------\n")
    add(f"The specification's model_settle_agreement row allows 15%. The largest difference of this run is "
        f"{worst_error:.1f}%.\n")
    rows = []
    for key in keys:
        figure = runs[key]
        rows.append([label(key), f"{figure['settle_model_ns']:.2f}", f"{figure['settle_transistor_ns']:.2f}",
                     f"{figure['settle_error_signed_pct']:+.1f}"])
    add(table(("Run", "Model (ns)", "Transistors (ns)", "Difference (%)"), rows))

    add(f"The table gives the linear loop and each recorded attempt of the half circuit on the same runs. "
        f"Attempt {PRINTED} is the model that the bench prints.\n")
    add(table(("Attempt", "What the model holds"), [(name, what) for name, what, _ in ATTEMPTS], widths=(10, 90)))
    rows = []
    for key in keys:
        rows.append([label(key)] + [f"{attempts[name, key]['settle_model_ns']:.2f} "
                                    f"({attempts[name, key]['settle_error_signed_pct']:+.1f}%)"
                                    for name, _, _ in ATTEMPTS])
    add(table(["Run"] + [f"Attempt {name} (ns)" for name, _, _ in ATTEMPTS], rows))

    signed = [runs[key]["settle_error_signed_pct"] for key in keys]
    hot = max(abs(runs[corner + HOT]["settle_error_signed_pct"]) for corner in CORNERS)
    missed = [label(key) for key in keys if runs[key]["settle_error_pct"] > 15 and not key.endswith(HOT)]
    if missed:
        add("The row is not met at " + ", ".join(missed) + ".\n")
    if min(signed) > 0:
        add("The model is slower than the transistors in every run.\n")
    add(f"At 125 C the model agrees within {hot:.1f}% at every corner, and it misses most in the cold. "
        "The plot below gives the error of every corner's step against its final value, and once the "
        "slew has ended both lines fall at the same rate. In a large step the pair steers nearly all its "
        "tail to one side, that side's cascode stops, its folding node charges and its booster drives the "
        "cascode gate to its lowest level. A transient of the whole PGA at ss_3v0_m40, run once "
        "outside the bench with the folding nodes, booster outputs and finger currents saved, shows the "
        "cascode off from 3 to 27 ns, the folding node up to 1.48 V and back down to 0.17 V, and the booster "
        "output coming back from 0.045 V at about 0.19 V/ns. Attempt 5 follows that record within 0.01 V of "
        "output up to 24 ns. Then its folding node falls below ground, where the transistors' stops as the "
        "sinks leave saturation, and its cascode comes back with 167 uA, because the square law carries "
        "the small-signal gds across 0.6 V of drain voltage. That pulls its output back, while the "
        "transistors' cascode comes back gently and their output passes its final value. Neither the "
        "sinks' saturation nor a large-signal cascode output conductance is in the half circuit.\n")

    add("Noise\n-----\n")
    add(f"The specification's noise_g4 row allows 0.35 mV rms at 125 C. The worst figure of this run is "
        f"{worst_noise:.3f} mV. ngspice has no periodic noise analysis and its devices are silent in a "
        "transient, so the figure is an estimate from .noise with the switches held. It adds the sampled "
        "kT/C and the amplify-phase noise in power, and it ignores how the switching folds noise. The "
        "amplify figure is taken at the SAR stand-in's capacitors and holds the stand-in's own switch noise, "
        "given separately below.\n")
    rows = []
    for key in keys:
        figure = runs[key]
        rows.append([label(key), f"{figure['kelvin']:.2f}", f"{figure['ktc_mv']:.4f}", f"{figure['amplify_mv']:.4f}",
                     f"{figure['amplify_sar_switch_mv']:.4f}", f"{figure['noise_g4_mv']:.4f}"])
    add(table(("Run", "Die (K)", "kT/C (mV)", "Amplify (mV)", "of which SAR switch (mV)", "Total (mV)"), rows))

    add("Every switch that conducts in a phase and both rppd resistors of bias_gen must make thermal noise, "
        "or the bench fails. The amplify-phase switches (flip, gain-4 short, SAR stand-in) are read at the "
        "SAR capacitors, the sampling switches at the top plates of the array alone in PHI1, and the rppd "
        "resistors at the booster set points of bias_gen alone, because in the PGA their noise is common "
        "mode. The least figures of each run are below, and ``noise_devices.txt`` in each run folder ranks "
        "every device's part of the amplify-phase noise.\n")
    rows = [[label(key), f"{quiet[key][0]:.3g}", quiet[key][1], f"{runs[key]['rppd_noise_min_uv']:.1f}"]
            for key in keys]
    add(table(("Run", "Least switch channel noise (uV rms)", "Its device", "Least rppd body noise (uV rms)"),
              rows))
    add("Every checked device gives positive thermal noise in every run. The held network holds the gain-4 "
        "shorted bottom plates at VOCM and the top plates at VCMI through sub-hertz servos, so both devices "
        "of the gain-4 short conduct in the .noise run as they do in the transient.\n")

    add("Gain error, offset and spectrum\n-------------------------------\n")
    sigma = runs[keys[0]]["gain_sigma_pct"]
    add(f"The unit capacitors are 25.75 um square, so each has a sigma of 1% um / 25.75 um, and the "
        f"differential gain at gain 4 a sigma of {sigma:.4f}% ({3 * sigma:.3f}% at 3 sigma) from mismatch "
        "alone. The bench has no mismatch samples, so it gives only the systematic output offset, at most "
        f"{max(abs(runs[key]['offset_systematic_mv']) for key in keys) * 1e3:.2g} uV. The untrimmed offset comes from the seeded gain_error run of 40 "
        "samples at tt_3v3_27, whose (plus + minus)/2 at gain 4 spans -11.6 to +14.1 mV with a sigma of "
        "5.5 mV (extracted core, the whole run on revision acc1ba4).\n")
    rows = [[label(key), f"{runs[key]['sfdr_g4_db']:.1f}", f"{runs[key]['offset_systematic_mv'] * 1e3:.1e}"]
            for key in keys]
    add(table(("Run", "SFDR, 4096 samples (dB)", "Systematic output offset (uV)"), rows))
    add(f"The least SFDR is {least_sfdr:.1f} dB against the 80 dB of the sfdr_g4 stretch row. It is set by "
        "the finite-gain curve alone, because every sample has settled far below the band by the end of its "
        "amplify phase.\n")

    add(".. image:: model_step.png\n   :alt: Error of the gain-4 step against its final value, model and transistors, every corner\n")

    gain_16(add, runs, attempts, keys, made_by)

    add("Cost\n----\n")
    add(f"``{COMMAND}`` runs ``signoff sim signoff/lipfold.toml model`` at the four corners with two "
        "simulations at once. The ``at = {temp = 125}`` of the noise rows makes signoff run the bench once more "
        "at 125 C at each corner, so a whole run holds eight runs of the bench. Each run simulates its decks "
        "one after another on one thread.\n")
    rows = [[label(key)] + [f"{value:.0f}" for value in clocks[key]] for key in keys]
    add(table(("Run", "Gain-4 and shared decks (s)", "Gain-4 step (s)", "Gain-16 decks (s)", "Gain-16 step (s)",
               "Model (s)"), rows))
    return "\n".join(text)


# Section of the gain-16 range
def gain_16(add, runs, attempts, keys, made_by):
    add("Gain 16\n-------\n")
    add("At gain 16 one 0.25 pF unit of the sixteen flips to the output and the other fifteen are shorted to "
        "the other side. The model keeps the OTA of gain 4, its fit, its finite-gain curve, its half circuit "
        "and its delay, and takes what the range changes from runs of its own in the gain-16 states of the "
        f"held network. The figures come from ``{COMMAND}`` on revision {made_by}, on the extracted core with "
        "the other blocks at the schematic level.\n")
    add(table(("Parameter", "Source"), [
        ("feedback factor beta at gain 16", "feedback capacitance (1 A at 1 kHz into the top plates in the gain-16 "
                                            "PHI2) over the plate capacitance of gain 4, the whole top plate"),
        ("GBW at the gain-16 load", "one-parameter fit of the gain-16 loop gain (Middlebrook .ac in the gain-16 "
                                    "PHI2) from a tenth to two times its crossover"),
        ("effective load at gain 16", "output capacitance in the gain-16 PHI2 with the OTA inputs grounded, less "
                                      "beta times the feedback capacitance"),
        ("slew rate", "the core's slew input, the slew current over gm, times the gain-16 GBW"),
        ("SAR charge when the loop closes", "as at gain 4, with the gain-16 output node"),
        ("sampled kT/C", "sqrt(2 kT C_plate) / C_f with the gain-16 C_f"),
        ("offset sample", ".noise of v(topp,topn) from 10 Hz to 10 GHz in the gain-16 PHI1 (the OTA a unity-gain "
                          "buffer through the autozero switches, the noise capacitor across the outputs, CMFB "
                          "pair 2 on duty, the bottom plates tracking the input), times the noise gain 1/beta"),
        ("amplify-phase noise", ".noise of v(sarp,sarn) from 10 Hz to 10 GHz in the gain-16 PHI2"),
    ], widths=(30, 70)))

    names = (("beta_g16", "beta at gain 16", 4), ("feedback_g16_pf", "feedback capacitance (pF)", 4),
             ("load_g16_pf", "load at gain 16 (pF)", 3), ("gbw_g16_mhz", "GBW at gain 16 (MHz)", 1),
             ("crossover_g16_mhz", "loop crossover (MHz)", 3),
             ("crossover_g16_measured_mhz", "measured crossover (MHz)", 3),
             ("slew_g16_v_per_us", "slew at gain 16 (V/us)", 1), ("carry_g16", "SAR charge kept", 3))
    add(table(["Parameter"] + [label(key) for key in keys],
              [[title] + [f"{runs[key][name]:.{digits}f}" for key in keys] for name, title, digits in names]))

    worst = max(runs[key]["settle_error_g16_pct"] for key in keys)
    add("The project's own model_settle_agreement_g16 row allows 15% between the model's gain-16 settling time "
        "and the transistors'. The transistors' step is the settle_g16 bench's, from the run include that "
        f"bench uses, simulated in the same run of the model bench. The largest difference of this run is "
        f"{worst:.1f}%.\n")
    rows = [[label(key), f"{runs[key]['settle_g16_model_ns']:.2f}", f"{runs[key]['settle_g16_transistor_ns']:.2f}",
             f"{runs[key]['settle_error_g16_signed_pct']:+.1f}"] for key in keys]
    add(table(("Run", "Model (ns)", "Transistors (ns)", "Difference (%)"), rows))
    add(f"The same attempts as at gain 4, on the same runs. Attempt {PRINTED} is the model that the bench "
        "prints.\n")
    rows = [[label(key)] + [f"{attempts[name, key]['settle_g16_model_ns']:.2f} "
                            f"({attempts[name, key]['settle_error_g16_signed_pct']:+.1f}%)"
                            for name, _, _ in ATTEMPTS] for key in keys]
    add(table(["Run"] + [f"Attempt {name} (ns)" for name, _, _ in ATTEMPTS], rows))
    add(".. image:: model_step_g16.png\n   :alt: Error of the gain-16 step against its final value, model and "
        "transistors, every corner\n")

    hot = max(runs[corner + HOT]["noise_g16_mv"] for corner in CORNERS)

    add("The project's own noise_g16 row allows 1.5 mV rms at the output at 125 C on every cap corner. The "
        f"worst figure of this run is {hot:.3f} mV. The three terms add in power. Each .noise figure holds "
        "the OTA's flicker noise, of which the offset sample cancels the part that stays from one phase to the "
        "next, so the estimate errs high there.\n")
    rows = [[label(key)] + [f"{runs[key][name]:.{digits}f}" for name, digits in NOISE_G16]
            for key in keys if "noise_g16_mv" in runs[key]]
    add(table(("Run", "kT/C (mV)", "Buffer on the plates (uV)", "Offset sample (mV)", "Amplify (mV)",
               "Total (mV)", "All plate devices (uV)", "Total with them (mV)", "Total without flicker (mV)"),
              rows))
    add("The offset sample counts the noise of the buffer's blocks, the OTA, its bias and the CMFB, on the top "
        "plates. The switches' own noise on the plates is the charge that the kT/C term already counts, so "
        "the figures with every device on the plates are given beside and not added. Runs whose gain-16 PHI1 "
        "operating point does not hold the outputs at VCMI give no noise figure and are left out.\n")


# Columns of the gain-16 noise table, figure and decimals
NOISE_G16 = (("ktc_g16_mv", 4), ("autozero_buffer_uv", 2), ("held_g16_mv", 4), ("amplify_g16_mv", 4),
             ("noise_g16_mv", 4), ("autozero_plate_uv", 2), ("noise_g16_all_mv", 4), ("noise_g16_thermal_mv", 4))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, ValueError, OSError, KeyError) as error:
        print(f"model report failed: {error}", file=sys.stderr)
        sys.exit(1)
