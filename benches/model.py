"""Settling and noise model bench"""

import dataclasses
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pga_model  # noqa: E402
import pole_zero  # noqa: E402
import third_order  # noqa: E402

STIMULUS = ROOT / "benches" / "include" / "settle_g4_stimulus.spice"
STIMULUS_G16 = ROOT / "benches" / "include" / "settle_g16_stimulus.spice"
SETTLE_FRACTION = 1.2e-4
GAIN = 4
GAIN_G16 = 16

# Output points of the finite-gain curve, over the open_loop bench's range
GAIN_POINTS_V = (-1.1, -0.5, 0.0, 0.5, 1.1)

# Slew step
# Half a volt on each input steers the pair fully, and the slope is read where the gain-4 step
# passes.
SLEW_INPUT_V = 0.5
SLEW_LEVELS_V = (0.2, 0.8)

# Fit bands
# The open-loop fit runs to 20 gain-4 crossovers, about the five gain-1 crossovers of pole_zero,
# which hold the pair and the zero with room. The gain-bandwidth fit covers the loop's crossover.
# It ends at two crossovers, because the sixteen-unit array gives the gain-4 loop a phase lead
# above that, 6.8 degrees at three crossovers, which the third-order form does not hold.
OPEN_LOOP_BAND_CROSSOVERS = 20.0
LOOP_BAND_CROSSOVERS = (0.1, 2.0)

# SAR stand-in, as in the fixtures
SAR_SIDE_UM = 36.45

# Amplify window at 1 MS/s
# PHI2 rises at 490 ns and the SAR may stop tracking 3 ns before PHI2 falls at 995 ns.
AMPLIFY_WINDOW_S = 992e-9 - 490.5e-9

# Coherent record
RECORD_SAMPLES = 4096
RECORD_CYCLES = 1021
FULL_SCALE_V = 1.0
RECORD_STEP_S = 0.1e-9

# Array units
UNIT_SIDE_UM = 25.75
UNITS = 4

# Devices whose thermal noise must show
# Each switch that conducts in its phase is named by its instance, and each of its transistors
# must give channel noise at the output of that phase's run. The CMFB switches that meet only the
# control node carry common-mode noise, which no differential output sees, so they are not held to
# it. Both rppd resistors are read at the booster set points on bias_gen alone, because in the PGA
# their noise is common mode too.
NOISY = {
    "amplify": ("xarray.xf0p", "xarray.xf0n", "xarray.xg4", "xsarswp", "xsarswn"),
    "sample": ("xarray.xtp", "xarray.xtn", "xarray.xs0p", "xarray.xs1p", "xarray.xs0n", "xarray.xs1n"),
    "bias": ("xbias.xrrefn", "xbias.xrrefp"),
    "amplify_g16": ("xarray.xf0p", "xarray.xf0n", "xarray.xg4", "xarray.xsb", "xsarswp", "xsarswn"),
    "autozero": ("xarray.xazp", "xarray.xazn", "xarray.xnhp", "xarray.xnhn", "xarray.xs0p", "xarray.xs0n"),
}
THERMAL_PARTS = {"nsg13_hv_nmos": "idid", "nsg13_hv_pmos": "idid", "nr1": "body thermal noise"}
SAR_SWITCHES = ("xsarswp", "xsarswn")

# Blocks of the unity-gain buffer in the gain-16 PHI1
# Its outputs and the top plates must sit within AUTOZERO_LEVEL_V of VCMI there.
BUFFER = ("xcore", "xbias", "xcmfb")
AUTOZERO_LEVEL_V = 0.05

# Flicker parts of the kit's devices in the noise summary
FLICKER = ("flicker", "body 1/f noise", "1overf")

# Open-loop response, gain across the output range and systematic offset
# The response starts at 1 Hz, so its first point is the gain at the middle of the range.
OPEN_LOOP_DECK = """* Open-loop response, model
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice
.param input_ac=0.5 current_ac=0 servo_limit=10
.include {root}/benches/include/open_loop_network.spice

.control
set num_threads=1
op
let offset = v(inpa)-v(inna)
echo "model_offset_v $&offset"
ac dec 40 1 3g
let response = v(outp)-v(outn)
wrdata open_loop.txt response
setplot const

* Gain at the other output points
foreach target {points}
  alter vtarget dc = $target
  op
  if abs(v(outp)-v(outn)-$target) > 1e-3
    echo "error = servo missed the output point $target"
    quit 1
  end
  ac lin 1 1 1
  let gain = db(v(outp)-v(outn))
  echo "model_gain_point $target $&gain"
  setplot const
end
.endc
.end
"""

# Booster loop of the P output's NMOS cascode
# The outputs are held at AC ground through 1 F, which leaves the operating point alone. A test
# current into the folding node gives the booster's transfer, the folding node's voltage and the
# current that the cascode passes to the output. The .dc sweep then forces the folding node through
# a stiff source to find the levels that the booster output reaches. The operating point prints the
# drain current of every finger of the input pair, the NMOS cascodes and the sinks.
BOOSTER_DECK = """* Booster loop, model
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice
.param input_ac=0 current_ac=0 servo_limit=10
.include {root}/benches/include/open_loop_network.spice

* Outputs at AC ground, with a probe of the P output's current
vholdp outp holdp 0
choldp holdp 0 1
choldn outn 0 1

* Folding-node test current and forcing source
itest 0 xdut.xcore.snp dc 0 ac 1
vforce force 0 0.6
rforce force xdut.xcore.snp 1e12

.control
set num_threads=1
op
let fold = v(xdut.xcore.snp)
let gate = v(xdut.xcore.gnp)
echo "model_booster_rest $&fold $&gate"
{fingers}

ac dec 40 100 3g
let booster = v(xdut.xcore.gnp)/v(xdut.xcore.snp)
let fold = v(xdut.xcore.snp)
let output = i(vholdp)
wrdata booster.txt booster fold output

alter rforce = 1e-3
dc vforce {sweep}
wrdata booster_dc.txt v(xdut.xcore.gnp) i(vforce)
.endc
.end
"""
BOOSTER_SWEEP = "0.2 1.4 0.01"

# Fingers whose drain currents the booster deck prints
# The extracted core names its devices by number, so each group is found by the pins it meets: the
# pair by its gate on an input and a drain on the folding node, the cascode by its gate and both
# ends, the sinks by the folding node and VSSA, the P booster's input by its gate on the folding
# node, and its reference input by its gate on VREFN and the tail it shares with that input. The
# deck prints the gm of the booster's input as well.
FINGER_GROUPS = {
    "pair_p": dict(gate=("INN",), ends={"SNP"}),
    "pair_n": dict(gate=("INP",), ends={"SNN"}),
    "cascode_p": dict(gate=("GNP",), ends={"OUTP", "SNP"}),
    "cascode_n": dict(gate=("GNN",), ends={"OUTN", "SNN"}),
    "sink_p": dict(gate=("VBN", "CTRL"), ends={"SNP", "VSSA"}),
    "sink_n": dict(gate=("VBN", "CTRL"), ends={"SNN", "VSSA"}),
    "booster_input": dict(gate=("SNP",), ends=set()),
    "booster_reference": dict(gate=("VREFN",), ends=set()),
}
TRANSCONDUCTANCE_GROUPS = ("booster_input",)
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def fingers(netlist, instance="xdut.xcore.xcore"):
    found = {group: [] for group in FINGER_GROUPS}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "ota_core"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in DEVICES:
            continue
        drain, gate, source = fields[1:4]
        for group, rule in FINGER_GROUPS.items():
            if gate in rule["gate"] and rule["ends"] <= {drain, source} and len(rule["ends"] | {drain, source}) == 2:
                found[group].append((f"n.{instance}.{fields[0].lower()}.n{fields[5]}", {drain, source}))

    # Reference input on the same tail as the P booster's input
    tails = set.intersection(*(ends for _, ends in found["booster_input"])) if found["booster_input"] else set()
    found["booster_reference"] = [(name, ends) for name, ends in found["booster_reference"] if ends & tails]
    empty = [group for group, names in found.items() if not names]
    if empty:
        raise BenchError(f"{netlist}: no ota_core finger for " + ", ".join(empty))
    lines = []
    for group, names in found.items():
        for name, _ in names:
            lines += [f"let finger = @{name}[ids]", f'echo "model_finger {group} $&finger"']
            if group in TRANSCONDUCTANCE_GROUPS:
                lines += [f"let finger = @{name}[gm]", f'echo "model_finger {group}_gm $&finger"']
    return {group: [name for name, _ in names] for group, names in found.items()}, "\n".join(lines)


# Drain current of each group, the sum over its fingers
def finger_currents(path):
    names = list(FINGER_GROUPS) + [f"{group}_gm" for group in TRANSCONDUCTANCE_GROUPS]
    currents = {name: 0.0 for name in names}
    counts = {name: 0 for name in names}
    for line, fields in tagged_lines(path, "model_finger"):
        if len(fields) != 2 or fields[0] not in currents:
            raise BenchError(f"{path}: cannot parse '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}: cannot parse '{line}'") from None
        currents[fields[0]] += abs(value)
        counts[fields[0]] += 1
    missing = [group for group, count in counts.items() if count == 0]
    if missing:
        raise BenchError(f"{path}: no finger current for " + ", ".join(missing))
    return currents


# Large step on the core, and its release
# The inputs step from the balanced state, as the array's inputs do when PHI2 begins, with the
# open loop's polarity, so that the output rises. They return to balance after the release time.
# The linear loop takes its slew limit from this step, and the half circuit its own from the
# currents.
SLEW_DECK = """* Slew, model
.include {header}
.include {netlist}
.include {root}/benches/include/core_fixture.spice
.param input_ac=0 current_ac=0 servo_limit=10
.include {root}/benches/include/open_loop_network.spice
.save v(outp) v(outn)

.control
set num_threads=1
alter @vacp[pwl] = [ 0 0 1n 0 1.1n {step} 12n {step} 12.1n 0 ]
alter @vacn[pwl] = [ 0 0 1n 0 1.1n {negative} 12n {negative} 12.1n 0 ]
tran 0.02n 35n
let output = v(outp)-v(outn)
wrdata slew.txt output
.endc
.end
"""
SLEW_RELEASE_S = 12.05e-9

# Delay from the PHI2 pin to the amplify switch lines
# The switch lines carry every gate they drive in the array, with all other nodes held at their
# amplify-phase levels. The supplies ramp from zero, because the latches in the level shifters and
# the range register give the operating point no unique answer. The CMFB switches are left off the
# lines, because their floating refresh capacitors stalled the ramp at 125 C, and their gates are
# under 2% of the load.
DELAY_DECK = """* Switch delay, model
.include {header}
.include {netlist}

* Supplies and levels
vdda vdda 0 pwl(0 0 5n {{vdd}})
vddd vddd 0 pwl(0 0 5n {{vddd}})
vhigh high 0 pwl(0 0 5n {{vdd}})
vocm vocm 0 {{vdd/2}}
vcmi vcmi 0 1.0
vlow low 0 0

* Pins through the fixture's 100 ohm, with its 1 ns edges
vrstn rstn_src 0 pwl(0 0 8n 0 9n {{vddd}})
vrange range_src 0 pwl(0 0 5n {{vddd}})
vrange16 range16_src 0 0
vphi1 phi1_src 0 pwl(0 0 10n 0 11n {{vddd}} 20n {{vddd}} 21n 0)
vphi1e phi1e_src 0 pwl(0 0 10n 0 11n {{vddd}} 17n {{vddd}} 18n 0)
vphi2 phi2_src 0 pwl(0 0 25n 0 26n {{vddd}})
rrstn rstn_src rst_n 100
rrange range_src range 100
rrange16 range16_src range16 100
rphi1 phi1_src phi1 100
rphi1e phi1e_src phi1e 100
rphi2 phi2_src phi2 100

* Logic and drivers as in the top level
xctrl phi1 phi1e phi2 range range16 rst_n logic_sample logic_early logic_amplify logic_g1 logic_g4
+ logic_flip_b logic_short_b logic_autozero logic_hold logic_select logic_reset logic_preset vddd 0 pga_ctrl
xlsa logic_amplify s2 s2b vddd vdda 0 level_shift
xls4 logic_g4 s2g4 s2g4b vddd vdda 0 level_shift
xlsfb logic_flip_b s2fb s2fbb vddd vdda 0 level_shift
xws2 s2 0 cparasitic c=30f
xws2b s2b 0 cparasitic c=30f
xws2fb s2fb 0 cparasitic c=30f
xws2fbb s2fbb 0 cparasitic c=30f

* Gate loads
xarray vocm vocm vcmi vcmi bp1 bn1 bpb bnb vocm vocm vcmi low high low s2 s2b low high s2g4 s2g4b
+ s2fb s2fbb low high low low high low high vdda 0 sc_array
.save v(phi2) v(s2) v(vddd) v(vdda)

.control
set num_threads=1
tran 0.05n 30n 0 0.05n uic
wrdata delay.txt v(phi2) v(s2) v(vddd) v(vdda)
.endc
.end
"""

# Noise of the sampling switches and the bias resistors, and the reset and SAR switch resistance
# The sampling switches are checked at the top plates in PHI1 on the array alone, and both rppd
# resistors at the two booster set points on bias_gen alone, because their noise is common mode
# in the PGA and a differential output sees next to nothing of it.
DEVICE_NOISE_DECK = """* Switch and resistor noise, model
.include {header}
.include {netlist}

* Supplies, references and PHI1 switch levels
vdda vdda 0 {{vdd}}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 dc {{vdd/2}} ac 0
vhigh high 0 {{vdd}}
vlow low 0 0

* Array in PHI1 and bias generator
xarray vocm vocm topp topn bp1 bn1 bpb bnb outp outn vcmi high low high low high low high low high
+ low high low high low low high high low vdda 0 sc_array
xbias ibias vbn vbp vcn vcp vrefn vrefp vdda 0 bias_gen
rtiep outp vocm 1e12
rtien outn vocm 1e12

* Reset and SAR switch resistance probes
xsarswitch vocm sarswitch high low vdda 0 tgate wn=20u wp=40u
isarswitch 0 sarswitch dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* Die temperature in kelvin
btemperature kelvin 0 v=temper+273.15

.control
set num_threads=1
op
let kelvin_value = v(kelvin)
echo "model_kelvin $&kelvin_value"

noise v(topp,topn) vocm dec 10 1k 10g 1
print all > sample_noise.txt

noise v(vrefn,vrefp) vocm dec 10 1k 10g 1
print all > bias_noise.txt

* Reset switch between the outputs, and the SAR stand-in's switch
alter ioutp ac = 0.5
alter ioutn ac = -0.5
alter isarswitch ac = 1
ac lin 1 1meg 1meg
let reset = 2*abs(v(outp)-v(outn))
let sar_switch = abs(v(sarswitch))
echo "model_reset_ohm $&reset"
echo "model_sar_switch_ohm $&sar_switch"
.endc
.end
"""

# Capacitances and noise with the switches held
# The output capacitance run grounds both OTA inputs through 1 F, which is open at DC and takes the
# OTA out of the loop, so the outputs see their load with the top plates held.
HELD_DECK = """* Held network, model
.include {header}
.include {netlist}
.param sample=1 gain4=1 gain16=0
.include {root}/benches/include/held_network.spice

* Output and SAR probes
cgroundp gatep 0 1e-30
cgroundn gaten 0 1e-30
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
xsarprobe sarprobe 0 cap_cmim w={sar_side}u l={sar_side}u
isarprobe 0 sarprobe dc 0 ac 1
rsarprobe sarprobe 0 1e12

* No .save line, because .noise gives no output with one.
.control
set num_threads=1

* Plate capacitance at the sampling instant
* The top-plate switches open while the bottom plates still hold the input, so the charge on each
* top plate freezes with kT/C of everything on that node.
alter vs1e dc = 0
alter iz_inp ac = 0.5
alter iz_inn ac = -0.5
ac lin 1 1meg 1meg
let plate = v(junction_inp)-v(junction_inn)
let plate_f = 1/(2*pi*1e6*abs(plate))
let sar_f = 1/(2*pi*1e6*abs(v(sarprobe)))
echo "model_plate_f $&plate_f"
echo "model_sar_f $&sar_f"

* Feedback capacitance at gain 4
* Charge put on the plates ends on the feedback capacitors, so 1 A at 1 kHz gives 1/(w Cf).
alterparam sample = 0
reset
alter iz_inp ac = 0.5
alter iz_inn ac = -0.5
ac lin 1 1k 1k
let feedback = v(sarp)-v(sarn)
let feedback_f = 1/(2*pi*1e3*abs(feedback))
echo "model_feedback_f $&feedback_f"

* Output capacitance with the top plates held
alter iz_inp ac = 0
alter iz_inn ac = 0
alter cgroundp = 1
alter cgroundn = 1
alter ioutp ac = 0.5
alter ioutn ac = -0.5
ac lin 1 1meg 1meg
let output = v(outp)-v(outn)
let output_f = 1/(2*pi*1e6*abs(output))
echo "model_output_f $&output_f"
alter cgroundp = 1e-30
alter cgroundn = 1e-30
alter ioutp ac = 0
alter ioutn ac = 0

* Amplify-phase noise at the SAR capacitors
noise v(sarp,sarn) vz_inp dec 20 10 10g 1
print all > amplify_noise.txt
.endc
.end
"""

# Gain-4 step of the whole PGA
# The settle_g4 bench's own run, included from the file that bench includes, so both simulate the
# same step. It writes settle.txt.
STEP_DECK = """* Gain-4 step, model
.include {header}
.include {netlist}
.include {root}/cells/pga.spice
.include {root}/benches/include/pga_fixture.spice
.include {root}/benches/include/settle_g4_stimulus.spice
.include {root}/benches/include/settle_g4_run.spice
.end
"""

# Loop gain at gain 16
# The Middlebrook deck of the gain-4 loop, with the switches held in the gain-16 PHI2
LOOP_G16_DECK = """* Loop gain at gain 16, model
.include {header}
.include {netlist}
.param sample=0 gain4=0 gain16=1
.include {root}/benches/include/loop_network.spice
.end
"""

# Capacitances and noise at gain 16
# The gain-16 PHI2 gives the feedback capacitance, the output capacitance and the amplify-phase
# noise as the held deck does at gain 4. The gain-16 PHI1 then gives the noise that the offset
# sample holds: the OTA runs as a unity-gain buffer through the autozero switches, the noise
# capacitor lies across the outputs, CMFB pair 2 is on duty and the bottom plates track the input.
HELD_G16_DECK = """* Held network at gain 16, model
.include {header}
.include {netlist}
.param sample=0 gain4=0 gain16=1
.include {root}/benches/include/held_network.spice

* Output probes
cgroundp gatep 0 1e-30
cgroundn gaten 0 1e-30
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* No .save line, because .noise gives no output with one.
.control
set num_threads=1

* Feedback capacitance at gain 16
* Charge put on the plates ends on the one flipped unit, so 1 A at 1 kHz gives 1/(w Cf).
alter iz_inp ac = 0.5
alter iz_inn ac = -0.5
ac lin 1 1k 1k
let feedback = v(sarp)-v(sarn)
let feedback_f = 1/(2*pi*1e3*abs(feedback))
echo "model_feedback_g16_f $&feedback_f"

* Output capacitance with the top plates held
alter iz_inp ac = 0
alter iz_inn ac = 0
alter cgroundp = 1
alter cgroundn = 1
alter ioutp ac = 0.5
alter ioutn ac = -0.5
ac lin 1 1meg 1meg
let output = v(outp)-v(outn)
let output_f = 1/(2*pi*1e6*abs(output))
echo "model_output_g16_f $&output_f"
alter cgroundp = 1e-30
alter cgroundn = 1e-30
alter ioutp ac = 0
alter ioutn ac = 0

* Amplify-phase noise at the SAR capacitors
noise v(sarp,sarn) vz_inp dec 20 10 10g 1
print all > amplify_g16_noise.txt

* Offset sample, the differential top-plate noise of the gain-16 PHI1
* The held network's CMFB servo aims at VOCM in every state, so VOCM is set to VCMI's 1.0 V for
* this run. That moves only the common mode of the tracking bottom plates, which carries none of
* the buffer's differential noise. The operating point gives the common mode of the outputs and the
* plates, which must sit at VCMI.
alterparam sample = 1
reset
alter vocm dc = 1.0
op
let levels = ((v(outp)+v(outn))/2-v(vcmi))
let plates = ((v(topp)+v(topn))/2-v(vcmi))
echo "model_autozero_levels $&levels $&plates"
noise v(topp,topn) vz_inp dec 20 10 10g 1
print all > autozero_noise.txt
.endc
.end
"""

# Gain-16 step of the whole PGA
# The settle_g16 bench's own run, included from the file that bench includes, so both simulate the
# same step.
STEP_G16_DECK = """* Gain-16 step, model
.include {header}
.include {netlist}
.include {root}/cells/pga.spice
.include {root}/benches/include/pga_fixture.spice
.include {root}/benches/include/settle_g16_stimulus.spice
.include {root}/benches/include/settle_g16_run.spice
.end
"""

# Decks of the gain-16 range, the short ones and the steps
G16_DECKS = ("loop_g16", "held_g16")
STEPS = ("step", "step_g16")


class BenchError(RuntimeError):
    pass


# Deck runner with a clock
def run(name, text, folder, clock):
    started = time.monotonic()
    pole_zero.run_deck(name, text, folder)
    clock[name] = time.monotonic() - started
    print(f"{name} took {clock[name]:.1f} s", file=sys.stderr, flush=True)


# Lines of a deck's log that begin with a tag, as the line and its other fields
def tagged_lines(path, tag):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    return [(line.strip(), line.split()[1:]) for line in text.splitlines() if line.split()[:1] == [tag]]


# Numbers of the tagged lines of a deck's log
def tagged(path, tag, count):
    rows = []
    for line, fields in tagged_lines(path, tag):
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: cannot parse '{line}'") from None
    if len(rows) != count:
        raise BenchError(f"{path}: {len(rows)} lines of {tag}, expected {count}")
    return rows


def single(path, tag):
    return tagged(path, tag, 1)[0][0]


# Interpolated crossing of a level
def crossing(time_s, value, level, rising=True, after=None):
    if rising:
        found = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        found = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    if after is not None:
        found = found[time_s[found] >= after]
    if not len(found):
        raise BenchError(f"the record never {'rises' if rising else 'falls'} through {level:g} V")
    k = found[0]
    return time_s[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time_s[k + 1] - time_s[k])


# Differential input levels of the gain-4 step, before and after
def stimulus_levels(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("vinp "):
            levels = [float(value) for value in re.findall(r"\{vdd/2\+\(([-+0-9.eE]+)\)\}", line)]
            if len(levels) >= 2 and len(set(levels)) == 2 and levels[0] != levels[-1]:
                return 2 * levels[0], 2 * levels[-1]
    raise BenchError(f"{path}: no vinp line with two input levels")


def simulate(folder, fields):
    clock = {}

    # Loop gain at gain 4
    run("loop_g4", pole_zero.LOOP_DECK.format(gain4=1, name="g4", **fields), folder, clock)
    (folder / "loop.txt").replace(folder / "loop_g4.txt")

    # Open loop, with the slew step polarised to raise the output
    points = " ".join(f"{point:g}" for point in GAIN_POINTS_V if point != 0)
    run("open_loop", OPEN_LOOP_DECK.format(points=points, **fields), folder, clock)
    _, groups = fingers(fields["netlist"])
    run("booster", BOOSTER_DECK.format(fingers=groups, sweep=BOOSTER_SWEEP, **fields), folder, clock)
    _, response = third_order.read_ac(folder / "open_loop.txt")
    polarity = 1 if response[0].real > 0 else -1
    run("slew", SLEW_DECK.format(step=polarity * SLEW_INPUT_V, negative=-polarity * SLEW_INPUT_V, **fields),
        folder, clock)

    # Switches, noise and capacitances
    run("delay", DELAY_DECK.format(**fields), folder, clock)
    run("device_noise", DEVICE_NOISE_DECK.format(**fields), folder, clock)
    run("held", HELD_DECK.format(sar_side=SAR_SIDE_UM, **fields), folder, clock)

    # Gain 16
    run("loop_g16", LOOP_G16_DECK.format(**fields), folder, clock)
    (folder / "loop.txt").replace(folder / "loop_g16.txt")
    run("held_g16", HELD_G16_DECK.format(**fields), folder, clock)

    # Whole PGA in both ranges
    run("step_g16", STEP_G16_DECK.format(**fields), folder, clock)
    (folder / "settle.txt").replace(folder / "settle_g16.txt")
    run("step", STEP_DECK.format(**fields), folder, clock)
    (folder / "clock.json").write_text(json.dumps(clock, indent=1))
    return clock


# Booster loop's .ac, its .dc sweep and its operating point
def read_booster(folder):
    folder = Path(folder)
    return dict(booster=[third_order.read_ac(folder / "booster.txt", vector) for vector in range(3)],
                booster_dc=measure.read_waveforms(folder / "booster_dc.txt", 2),
                booster_rest=tagged(folder / "booster.log", "model_booster_rest", 1)[0],
                fingers=finger_currents(folder / "booster.log"))


# Every reading of a finished run, from its files
def read_run(folder):
    folder = Path(folder)
    data = {}
    data["open_loop"] = third_order.read_ac(folder / "open_loop.txt")
    data["loop_g4"] = third_order.read_ac(folder / "loop_g4.txt")
    data["gain_points"] = tagged(folder / "open_loop.log", "model_gain_point", len(GAIN_POINTS_V) - 1)
    data["offset_v"] = single(folder / "open_loop.log", "model_offset_v")
    data.update(read_booster(folder))
    data["slew"] = measure.read_waveforms(folder / "slew.txt", 1)
    data["delay"] = measure.read_waveforms(folder / "delay.txt", 4)
    data["kelvin"] = single(folder / "device_noise.log", "model_kelvin")
    for tag in ("reset_ohm", "sar_switch_ohm"):
        data[tag] = single(folder / "device_noise.log", f"model_{tag}")
    for tag in ("plate_f", "sar_f", "feedback_f", "output_f"):
        data[tag] = single(folder / "held.log", f"model_{tag}")
    for name in NOISY:
        data[f"noise_{name}"] = pga_model.read_noise(folder / f"{name}_noise.txt")
    data["step"] = measure.read_waveforms(folder / "settle.txt", 1)

    # Gain 16
    data["loop_g16"] = third_order.read_ac(folder / "loop_g16.txt")
    for tag in ("feedback_g16_f", "output_g16_f"):
        data[tag] = single(folder / "held_g16.log", f"model_{tag}")
    data["autozero_levels_v"] = tagged(folder / "held_g16.log", "model_autozero_levels", 1)[0]
    data["step_g16"] = measure.read_waveforms(folder / "settle_g16.txt", 1)
    return data


# Thermal part of every device that must be noisy, in V rms at the run's output
def thermal_noise(devices, instances):
    found = {}
    for instance in instances:
        prefix = f"n.{instance}."
        mine = {name: parts for name, parts in devices.items() if name.startswith(prefix)}
        if not mine:
            raise BenchError(f"no noise figure for any device of {instance}")
        for name, parts in mine.items():
            kind = name.rsplit(".", 1)[-1]
            if kind not in THERMAL_PARTS or THERMAL_PARTS[kind] not in parts:
                raise BenchError(f"{name}: no {THERMAL_PARTS.get(kind, 'thermal')} part in the noise summary")
            found[name] = parts[THERMAL_PARTS[kind]]
    silent = [name for name, value in found.items() if not (math.isfinite(value) and value > 0)]
    if silent:
        raise BenchError("no thermal noise from " + ", ".join(f"{name} ({found[name]:g} V)" for name in silent))
    return found


# Half circuit of the run
# The booster is fitted up to five times its unity-gain frequency, where its own internal poles
# start, and down to a thousandth of it, below which the folding node's part is lost in its gain.
BOOSTER_BAND_UNITY = (1e-3, 5.0)
SINK_BALANCE = 0.05


def half_circuit(data, load, clamp=True, slewing=False, swept=False):
    (frequency, transfer), (_, fold), (_, output) = data["booster"]
    unity = third_order.measured_crossover(frequency, transfer) / (2 * math.pi)
    band = tuple(ratio * unity for ratio in BOOSTER_BAND_UNITY)
    fitted = pga_model.fit_booster(frequency, transfer, fold, output, band)
    fold_rest, gate_rest = data["booster_rest"]
    sweep, (gate, force) = data["booster_dc"]
    low, high = pga_model.booster_range(sweep, gate, gate_rest)

    # Currents, with the sinks as the check of both
    currents = data["fingers"]
    tail = currents["pair_p"] + currents["pair_n"]
    branch = (currents["cascode_p"] + currents["cascode_n"]) / 2
    sink = (currents["sink_p"] + currents["sink_n"]) / 2
    if abs(sink - tail / 2 - branch) > SINK_BALANCE * sink:
        raise BenchError(f"the sinks carry {sink * 1e6:.4g} uA, not the half tail and the branch, "
                         f"{(tail / 2 + branch) * 1e6:.4g} uA")
    levels = dict(gate_low=low, gate_high=high) if clamp else {}

    # Booster's own pair, tail over gm, and the folding node's leak with the cascode off
    if slewing:
        levels["booster_range"] = (currents["booster_input"] + currents["booster_reference"]) / currents["booster_input_gm"]
    leak = pga_model.swept_leak(sweep, gate, force, low, fold_rest) if swept else fitted["leak"]
    return pga_model.HalfCircuit(tail=tail, branch=branch, load=load, fold=fitted["fold"], leak=leak,
                                 cascode=fitted["cascode"], cascode_output=fitted["cascode_output"],
                                 booster_gain=fitted["booster_gain"], booster_unity=fitted["booster_unity"],
                                 fold_rest=fold_rest, gate_rest=gate_rest, **levels)


# Charge of the SAR capacitor on the outputs when the loop closes
# The SAR switch closes at the PHI2 pin while the reset switch still shorts the outputs, so the
# shared charge decays through both switches until the reset opens with the switch lines.
def sar_carry(data, output_f, feedback_f, load, delay, discharge):
    node = output_f - data["sar_f"] - feedback_f
    if not discharge:
        return data["sar_f"] / load
    resistance = data["reset_ohm"] / 2 + data["sar_switch_ohm"]
    return data["sar_f"] / (data["sar_f"] + node) * math.exp(-delay / (resistance * (data["sar_f"] + node)))


# Settling of the step of a stimulus, transistors and model over the same window
def compare_step(loop, record, stimulus, gain):
    start, final = measure.last_window(measure.read_timing(stimulus), stimulus)
    time_s, (output,) = record
    transistor = measure.settle_time(time_s, output, start, final, SETTLE_FRACTION)
    before, after = stimulus_levels(stimulus)
    model, times, trajectory = pga_model.settle(loop, gain * before, gain * after, final - start, SETTLE_FRACTION)
    return model, transistor, (times, trajectory, time_s - start, output)


# Gain-16 loop of the run
# The OTA, its finite-gain curve, the half circuit and the delay are those of gain 4. The feedback
# factor is one unit over the whole top plate, the load is the gain-16 output's less beta Cf, and
# the gain-bandwidth at that load comes from the gain-16 loop gain. The slew input, the slew
# current over gm, does not depend on the load.
def predict_g16(data, fitted, static, circuit, slew_input, delay, law, discharge, half):
    figures = {}
    megahertz = 2e6 * math.pi

    # Feedback factor, load and gain-bandwidth
    beta = pga_model.feedback_factor(data["feedback_g16_f"], data["plate_f"])
    load = pga_model.effective_load(data["output_g16_f"], data["feedback_g16_f"], beta)
    frequency, response = data["loop_g16"]
    crossover = third_order.measured_crossover(frequency, response)
    band = tuple(ratio * crossover / (2 * math.pi) for ratio in LOOP_BAND_CROSSOVERS)
    gain_bandwidth, residual = pga_model.fit_gain_bandwidth(frequency, response, fitted, beta, band)
    amplifier = dataclasses.replace(fitted, GBW=gain_bandwidth)
    carry = sar_carry(data, data["output_g16_f"], data["feedback_g16_f"], load, delay, discharge)
    loop = pga_model.Loop(amplifier, beta, slew_input * gain_bandwidth, delay=delay, carry=carry, static=static,
                          law=law, half=dataclasses.replace(circuit, load=load) if half else None)
    figures.update(beta_g16=beta, load_g16_pf=load * 1e12, feedback_g16_pf=data["feedback_g16_f"] * 1e12,
                   gbw_g16_mhz=gain_bandwidth / megahertz, loop_g16_residual=residual,
                   crossover_g16_mhz=loop.crossover() / megahertz, crossover_g16_measured_mhz=crossover / megahertz,
                   slew_g16_v_per_us=loop.slew * 1e-6, carry_g16=carry)

    # Gain-16 step, transistors and model over the same window
    model, transistor, trace = compare_step(loop, data["step_g16"], STIMULUS_G16, GAIN_G16)
    figures.update(settle_g16_model_ns=model * 1e9, settle_g16_transistor_ns=transistor * 1e9,
                   settle_error_g16_pct=100 * abs(model - transistor) / transistor,
                   settle_error_g16_signed_pct=100 * (model - transistor) / transistor)

    # Noise at gain 16
    # Sampled kT/C of the whole top plate on one unit, the offset sample's plate noise times the
    # noise gain, and the amplify phase at the SAR capacitors. The offset sample holds the buffer's
    # noise, that of the OTA, its bias and the CMFB. The switches' thermal noise on the plates is the
    # charge that kT/C already counts, so the figure with it is printed beside, not added.
    # An operating point of the gain-16 PHI1 away from VCMI leaves the noise unmeasured, and the
    # rows that need it fail for want of their figure, while the rest of the run stands.
    if max(abs(level) for level in data["autozero_levels_v"]) > AUTOZERO_LEVEL_V:
        print("gain-16 noise not given: in the gain-16 PHI1 the outputs and plates sit {:.3g} and {:.3g} V "
              "from VCMI".format(*data["autozero_levels_v"]), file=sys.stderr)
        return figures, trace
    ktc = pga_model.sampled_noise(data["kelvin"], data["plate_f"], data["feedback_g16_f"])
    plate_noise, devices = data["noise_autozero"]
    buffer = pga_model.instance_noise(devices, BUFFER)
    held = pga_model.held_noise(buffer, beta)
    held_all = pga_model.held_noise(plate_noise, beta)
    amplify, amplify_devices = data["noise_amplify_g16"]
    figures.update(ktc_g16_mv=ktc * 1e3, autozero_plate_uv=plate_noise * 1e6, autozero_buffer_uv=buffer * 1e6,
                   held_g16_mv=held * 1e3, held_g16_all_mv=held_all * 1e3, amplify_g16_mv=amplify * 1e3,
                   noise_g16_mv=pga_model.total_noise(ktc, held, amplify) * 1e3,
                   noise_g16_all_mv=pga_model.total_noise(ktc, held_all, amplify) * 1e3)

    # The same without the flicker parts, which the offset sample cancels in part
    held_thermal = pga_model.held_noise(pga_model.instance_noise(devices, BUFFER, FLICKER), beta)
    amplify_thermal = pga_model.instance_noise(amplify_devices, skip=FLICKER)
    figures.update(held_g16_thermal_mv=held_thermal * 1e3, amplify_g16_thermal_mv=amplify_thermal * 1e3,
                   noise_g16_thermal_mv=pga_model.total_noise(ktc, held_thermal, amplify_thermal) * 1e3)
    return figures, trace


# Model of the run
def predict(data, law="tanh", discharge=True, half=True, clamp=True, matched=False, slewing=False, swept=False,
            record=True):
    figures = {}
    megahertz = 2e6 * math.pi

    # Gain-4 crossover, measured, and the open-loop fit over its band
    frequency_g4, loop_g4 = data["loop_g4"]
    crossover = third_order.measured_crossover(frequency_g4, loop_g4)
    frequency, response = data["open_loop"]
    amplifier = third_order.fit(frequency, response, max_hz=OPEN_LOOP_BAND_CROSSOVERS * crossover / (2 * math.pi))
    figures.update(a0_db=20 * math.log10(amplifier.A0), gbw_mhz=amplifier.GBW / megahertz,
                   z1_mhz=amplifier.z1 / megahertz, real_mhz=amplifier.Re / megahertz, damping=amplifier.zeta,
                   fit_residual=amplifier.residual)

    # Feedback factor from the capacitances, gain-bandwidth at the gain-4 load from the loop gain
    beta = pga_model.feedback_factor(data["feedback_f"], data["plate_f"])
    band = tuple(ratio * crossover / (2 * math.pi) for ratio in LOOP_BAND_CROSSOVERS)
    gbw_g4, loop_residual = pga_model.fit_gain_bandwidth(frequency_g4, loop_g4, amplifier, beta, band)
    load_g4 = pga_model.effective_load(data["output_f"], data["feedback_f"], beta)
    figures.update(beta_g4=beta, gbw_g4_mhz=gbw_g4 / megahertz, loop_residual=loop_residual,
                   crossover_g4_measured_mhz=crossover / megahertz, load_g4_pf=load_g4 * 1e12,
                   plate_pf=data["plate_f"] * 1e12, feedback_pf=data["feedback_f"] * 1e12,
                   sar_pf=data["sar_f"] * 1e12)

    # Slew of the core, carried to the gain-4 load
    # The slew current over gm is the input at which the stage saturates, and it does not depend on
    # the load, so the gain-4 slew is that input times GBW4.
    time_s, (output,) = data["slew"]
    low, high = SLEW_LEVELS_V
    if crossing(time_s, output, high) > SLEW_RELEASE_S:
        raise BenchError("the slew step was released before the output reached its upper level")
    slew_core = (high - low) / (crossing(time_s, output, high) - crossing(time_s, output, low))
    slew_g4 = slew_core / amplifier.GBW * gbw_g4
    figures.update(slew_core_v_per_us=slew_core * 1e-6, slew_v_per_us=slew_g4 * 1e-6)

    # Delay from the PHI2 pin to the amplify switch lines at mid-rail
    # The switch lines may pass mid-rail while the supplies ramp, so only a crossing after the pin's counts.
    time_s, (phi2, line, vddd, vdda) = data["delay"]
    pin = crossing(time_s, phi2, vddd[-1] / 2)
    delay = crossing(time_s, line, vdda[-1] / 2, after=pin) - pin
    figures["delay_ns"] = delay * 1e9

    # Charge of the SAR capacitor on the outputs when the loop closes
    carry = sar_carry(data, data["output_f"], data["feedback_f"], load_g4, delay, discharge)
    figures["carry"] = carry

    # Finite gain across the output range
    points = {round(level, 6): 10 ** (gain / 20) for level, gain in data["gain_points"]}
    points[0.0] = abs(response[0])
    levels = sorted(points)
    static = pga_model.static_curve(levels, [points[level] for level in levels])

    # Half circuit from the booster loop, its sweep and the operating point
    circuit = half_circuit(data, load_g4, clamp, slewing, swept)
    equivalent = circuit.third_order(gbw_g4, amplifier.A0)
    currents = data["fingers"]
    figures.update(tail_ua=circuit.tail * 1e6, branch_ua=circuit.branch * 1e6,
                   sink_ua=(currents["sink_p"] + currents["sink_n"]) / 2 * 1e6, fold_pf=circuit.fold * 1e12,
                   fold_leak_us=circuit.leak * 1e6, cascode_ms=circuit.cascode * 1e3,
                   cascode_output_us=circuit.cascode_output * 1e6, booster_gain_db=20 * math.log10(circuit.booster_gain),
                   booster_unity_mhz=circuit.booster_unity / megahertz, gate_low_v=circuit.gate_low,
                   gate_rest_v=circuit.gate_rest, gate_high_v=circuit.gate_high, fold_rest_v=circuit.fold_rest,
                   booster_range_v=circuit.booster_range if slewing else 0.0,
                   half_z1_mhz=equivalent.z1 / megahertz, half_real_mhz=equivalent.Re / megahertz,
                   half_damping=equivalent.zeta, half_slew_v_per_us=circuit.sink / circuit.load * 1e-6)

    fitted = third_order.ThirdOrder(amplifier.A0, gbw_g4, amplifier.z1, amplifier.Re, amplifier.zeta)
    if matched:
        circuit = pga_model.matched_half(circuit, fitted)
    loop = pga_model.Loop(fitted, beta, slew_g4, delay=delay, carry=carry, static=static, law=law,
                          half=circuit if half else None)
    figures["crossover_g4_mhz"] = loop.crossover() / megahertz

    # Gain-4 step, transistors and model over the same window
    model, transistor, trace = compare_step(loop, data["step"], STIMULUS, GAIN)
    figures.update(settle_model_ns=model * 1e9, settle_transistor_ns=transistor * 1e9,
                   settle_error_pct=100 * abs(model - transistor) / transistor,
                   settle_error_signed_pct=100 * (model - transistor) / transistor)

    # Gain-16 loop, step and noise
    figures_g16, trace_g16 = predict_g16(data, fitted, static, circuit, slew_core / amplifier.GBW, delay, law,
                                         discharge, half)
    figures.update(figures_g16)

    # Noise at the SAR capacitors
    ktc = pga_model.sampled_noise(data["kelvin"], data["plate_f"], data["feedback_f"])
    amplify, devices = data["noise_amplify"]
    sar_switch = math.sqrt(sum(pga_model.device_noise(parts) ** 2 for name, parts in devices.items()
                               if any(name.startswith(f"n.{switch}.") for switch in SAR_SWITCHES)))
    figures.update(kelvin=data["kelvin"], ktc_mv=ktc * 1e3, amplify_mv=amplify * 1e3,
                   amplify_sar_switch_mv=sar_switch * 1e3, noise_g4_mv=pga_model.total_noise(ktc, amplify) * 1e3)

    # Gain error from capacitor mismatch, and the systematic offset
    figures["gain_sigma_pct"] = 100 * pga_model.gain_sigma(UNIT_SIDE_UM**2, UNITS)
    figures["offset_systematic_mv"] = 1e3 * data["offset_v"] / beta

    # Long coherent record at full scale
    if record:
        targets = pga_model.coherent_sine(RECORD_SAMPLES, RECORD_CYCLES, FULL_SCALE_V)
        samples = pga_model.record(loop, targets, AMPLIFY_WINDOW_S, RECORD_STEP_S)
        figures["sfdr_g4_db"] = pga_model.sfdr_db(samples, RECORD_CYCLES)
    return figures, loop, dict(g4=trace, g16=trace_g16)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    clock = simulate(folder, fields)
    data = read_run(folder)

    # Noisy devices
    least = {}
    for name, instances in NOISY.items():
        _, devices = data[f"noise_{name}"]
        thermal = thermal_noise(devices, instances)
        least[name] = min(thermal.values())
        for device, value in sorted(thermal.items()):
            print(f"{name} run: {device} thermal {value * 1e6:.4g} uV rms", file=sys.stderr)

    # Contributions to the amplify-phase noise
    total, devices = data["noise_amplify"]
    ranked = sorted(((pga_model.device_noise(parts), name) for name, parts in devices.items()), reverse=True)
    with open(folder / "noise_devices.txt", "w") as table:
        table.write(f"# amplify-phase noise at the SAR capacitors, total {total * 1e6:.4g} uV rms\n")
        for value, name in ranked:
            table.write(f"{name} {value * 1e6:.6g}\n")

    started = time.monotonic()
    # Attempt 3 of the design notes, the best of the recorded attempts at every corner
    figures, loop, traces = predict(data, slewing=True)
    clock["model"] = time.monotonic() - started
    print(f"model took {clock['model']:.1f} s", file=sys.stderr)

    # Both steps of each range for the plot
    for name, suffix in (("g4", ""), ("g16", "_g16")):
        times, trajectory, step_time, step_output = traces[name]
        keep = (step_time >= 0) & (step_time <= times[-1])
        np.savetxt(folder / f"model_step{suffix}.txt", np.column_stack([times, trajectory]), fmt="%.6e",
                   header="time_s model_v, from the PHI2 pin edge")
        np.savetxt(folder / f"transistor_step{suffix}.txt", np.column_stack([step_time[keep], step_output[keep]]),
                   fmt="%.6e", header="time_s transistor_v, from the PHI2 pin edge")

    figures["switch_noise_min_uv"] = min(least["amplify"], least["sample"]) * 1e6
    figures["switch_noise_min_g16_uv"] = min(least["amplify_g16"], least["autozero"]) * 1e6
    figures["rppd_noise_min_uv"] = least["bias"] * 1e6
    figures["deck_seconds"] = sum(value for key, value in clock.items() if key not in STEPS + ("model",))
    figures["step_seconds"] = clock["step"]
    figures["step_g16_seconds"] = clock["step_g16"]
    figures["g16_deck_seconds"] = sum(clock[key] for key in G16_DECKS)
    figures["model_seconds"] = clock["model"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
