"""Booster placement bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import third_order  # noqa: E402

# ngspice error lines
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)

# Fit band
# Five gain-1 crossovers hold the pair and the zero with room. Above that the booster internal
# poles and the Cgd feedforward bend the response away from the third-order form.
FIT_BAND_CROSSOVERS = 5.0

# Core response
# One deck serves both fits. The open loop drives the inputs, and the impedance drives antiphase
# test currents into the PMOS cascode sources.
CORE_DECK = """* Core response, {name}
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice
.param input_ac={input_ac} current_ac={current_ac} servo_limit=10
.include {root}/benches/include/open_loop_network.spice

.control
set num_threads=1
op
ac dec 40 10 3g
let response = v(outp)-v(outn)
wrdata {name}.txt response
.endc
.end
"""

LOOP_DECK = """* Loop gain, {name}
.include {header}
.include {netlist}
.param gain4={gain4} gain16=0 sample=0
.include {root}/benches/include/loop_network.spice
.end
"""


def core_deck(name, input_ac, current_ac, fields):
    return CORE_DECK.format(name=name, input_ac=input_ac, current_ac=current_ac, **fields)


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")

    # ngspice reports most errors on stderr and still exits with 0
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise RuntimeError(f"{name}: {errors[0]} (see {name}.log)")
    return result.stdout


# Both pairs against the measured crossovers, as figures in print order
def place(folder, fields):
    figures = {}

    # Loop crossovers in both ranges, read from the measured loop gain
    crossovers = {}
    for name, gain4 in (("g1", 0), ("g4", 1)):
        run_deck(f"loop_{name}", LOOP_DECK.format(gain4=gain4, name=name, **fields), folder)
        (folder / "loop.txt").replace(folder / f"loop_{name}.txt")
        frequency, response = third_order.read_ac(folder / f"loop_{name}.txt")
        crossovers[name] = third_order.measured_crossover(frequency, response)
    crossover_g1 = crossovers["g1"]
    crossover_g4 = crossovers["g4"]
    figures["crossover_g1_mhz"] = crossover_g1 / (2e6 * math.pi)
    figures["crossover_g4_mhz"] = crossover_g4 / (2e6 * math.pi)
    fit_max_hz = FIT_BAND_CROSSOVERS * crossover_g1 / (2 * math.pi)

    # NMOS pair from the open loop
    run_deck("open_loop", core_deck("open_loop", 0.5, 0, fields), folder)
    frequency, response = third_order.read_ac(folder / "open_loop.txt")
    open_loop = third_order.fit(frequency, response, max_hz=fit_max_hz)
    figures["a0_db"] = 20 * math.log10(open_loop.A0)

    # PMOS pair from the test currents
    run_deck("impedance", core_deck("impedance", 0, 1, fields), folder)
    frequency, response = third_order.read_ac(folder / "impedance.txt")

    # Scale the transimpedance to a DC value near an amplifier gain before fitting. The fit's start
    # grid is built for gains of that order, and a constant scale moves no pole or zero.
    scaled = response * (1e6 / abs(response[0]))
    impedance = third_order.fit(frequency, scaled, max_hz=fit_max_hz)

    # Placement against the loop crossovers
    for prefix, pair in (("n", open_loop), ("p", impedance)):
        figures[f"{prefix}_damping"] = pair.zeta
        figures[f"{prefix}_real_g1"] = pair.Re / crossover_g1
        figures[f"{prefix}_zero_g1"] = pair.z1 / crossover_g1
        figures[f"{prefix}_real_g4"] = pair.Re / crossover_g4
        figures[f"{prefix}_real_mhz"] = pair.Re / (2e6 * math.pi)
        figures[f"{prefix}_zero_mhz"] = pair.z1 / (2e6 * math.pi)
        figures[f"{prefix}_residual"] = pair.residual
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    for name, value in place(folder, fields).items():
        decimals = 2 if name.endswith("_mhz") or name == "a0_db" else 4
        print(f"{name} = {value:.{decimals}f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pole_zero failed: {error}", file=sys.stderr)
        sys.exit(1)
