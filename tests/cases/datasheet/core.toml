# Drawn core of the datasheet test case
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["core"]
layout = "build/layout/{cell}.gds"
schematic = ["cells/core.spice", "cells/main.spice"]

[[corner]]
name = "tt_3v3_27"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_3v0_125"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
params = {vddd = 1.08}

[[bench]]
name = "gain_alone"
deck = "benches/alone.sp"

[[bench]]
name = "coupling"
command = "python3 coupling.py"
cell = ["core"]
no_corners = "a capacitance of the extracted wiring bears on no analog corner"

[[spec]]
name = "core_gain"
figure = "gain_alone.gain_db"
min = 80
unit = "dB"
about = "gain of the drawn core alone"

[[spec]]
name = "coupling_mismatch"
figure = "coupling.mismatch_ff"
max = 0.02
unit = "fF"
corners = ["tt_3v3_27"]
reason = "a capacitance of the extracted wiring bears on no analog corner"
