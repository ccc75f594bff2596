"""Booster placement bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import third_order  # noqa: E402

# Fit band
# Poles of the booster internals sit above 1 GHz and are left out of the third-order form.
FIT_MAX_HZ = 1e9

OPEN_LOOP_DECK = """* Open loop and PMOS test currents
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice

* Supplies and references
vdda vdda 0 {{vdd}}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {{vdd/2}}

* Differential servo
eservo sdiff 0 vol='v(outp)-v(outn)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
einp inp vcmi vol='-v(sfilt)/2'
einn inn vcmi vol='v(sfilt)/2'
vacp inpa inp dc 0 ac 0.5
vacn inna inn dc 0 ac -0.5

* Common-mode servo
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectrl ctrl 0 vol='1.0+100*v(cmfilt)'

* Device under test
xdut inpa inna outp outn ctrl spp spn ibias vdda 0 core_fixture
itestp spp 0 dc 0 ac 0
itestn spn 0 dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 10 3g
let response = v(outp)-v(outn)
wrdata open_loop.txt response

* Antiphase test currents
alter vacp ac = 0
alter vacn ac = 0
alter itestp ac = 1
alter itestn ac = -1
ac dec 40 10 3g
let response = v(outp)-v(outn)
wrdata impedance.txt response
.endc
.end
"""

BETA_DECK = """* Feedback factor of the array
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice

* Supplies and references
vdda vdda 0 {{vdd}}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {{vdd/2}}

* Switches held in PHI2
vs1 s1 0 0
vs1b s1b 0 {{vdd}}
vs1e s1e 0 0
vs2 s2 0 {{vdd}}
vs2b s2b 0 0
vs2g1 s2g1 0 {{vdd}}
vs2g1b s2g1b 0 0
vs2g4 s2g4 0 0
vs2g4b s2g4b 0 {{vdd}}

* Outputs driven, top plates tied to their PHI1 level
voutp outp vocm dc 0 ac 0.5
voutn outn vocm dc 0 ac -0.5
rtopp topp vcmi 1e12
rtopn topn vcmi 1e12
rgain bottom vocm 1e12
xarray vocm vocm topp topn outp outn vcmi s1 s1b s1e s2 s2b s2g1 s2g1b s2g4 s2g4b vdda 0 sc_array
xwtp topp 0 cparasitic c=20f
xwtn topn 0 cparasitic c=20f
xdut topn topp load_p load_n ctrl spp spn ibias vdda 0 core_fixture
vloadp load_p vocm 0
vloadn load_n vocm 0
vctrl ctrl 0 1.07

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let beta = mag((v(topp)-v(topn))/(v(outp)-v(outn)))
echo "beta_g1 = $&beta"
alter vs2g1 dc = 0
alter vs2g1b dc = {{vdd}}
alter vs2g4 dc = {{vdd}}
alter vs2g4b dc = 0
op
ac lin 1 1meg 1meg
let beta = mag((v(topp)-v(topn))/(v(outp)-v(outn)))
echo "beta_g4 = $&beta"
.endc
.end
"""


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    return result.stdout


def read_figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            value = float(line.split("=")[1])
            if value > 0:
                return value
    raise RuntimeError(f"no positive value for {name} in the ngspice output")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)

    # Feedback factors
    output = run_deck("beta", BETA_DECK.format(**fields), folder)
    beta_g1 = read_figure(output, "beta_g1")
    beta_g4 = read_figure(output, "beta_g4")
    print(f"beta_g1 = {beta_g1:.4f}")
    print(f"beta_g4 = {beta_g4:.4f}")

    # Open loop and output impedance
    run_deck("open_loop", OPEN_LOOP_DECK.format(**fields), folder)

    # NMOS pair from the open loop
    frequency, response = third_order.read_ac(folder / "open_loop.txt")
    loop = third_order.fit(frequency, response, max_hz=FIT_MAX_HZ)
    crossover_g1 = third_order.crossover(loop, beta_g1)
    crossover_g4 = third_order.crossover(loop, beta_g4)
    print(f"a0_db = {20 * math.log10(loop.A0):.2f}")
    print(f"crossover_g1_mhz = {crossover_g1 / (2e6 * math.pi):.2f}")
    print(f"crossover_g4_mhz = {crossover_g4 / (2e6 * math.pi):.2f}")

    # PMOS pair from the test currents
    frequency, response = third_order.read_ac(folder / "impedance.txt")
    impedance = third_order.fit(frequency, response, max_hz=FIT_MAX_HZ)

    # Placement against the loop crossovers
    for prefix, pair in (("n", loop), ("p", impedance)):
        print(f"{prefix}_damping = {pair.zeta:.4f}")
        print(f"{prefix}_real_g1 = {pair.Re / crossover_g1:.4f}")
        print(f"{prefix}_zero_g1 = {pair.z1 / crossover_g1:.4f}")
        print(f"{prefix}_real_g4 = {pair.Re / crossover_g4:.4f}")
        print(f"{prefix}_residual = {pair.residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pole_zero failed: {error}", file=sys.stderr)
        sys.exit(1)
