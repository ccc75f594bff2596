# Drawn core of the datasheet test case
include = "core.limits.toml"

[library]
cells = ["core"]
layout = "build/layout/{cell}.gds"
schematic = ["cells/core.spice", "cells/main.spice"]

[[bench]]
name = "gain_alone"
deck = "benches/alone.sp"

[[bench]]
name = "coupling"
command = "python3 coupling.py"
cell = ["core"]
no_corners = "a capacitance of the extracted wiring bears on no analog corner"

# The project's own row
[[spec]]
name = "coupling_mismatch"
figure = "coupling.mismatch_ff"
max = 0.02
unit = "fF"
corners = ["tt_3v3_27"]
reason = "a capacitance of the extracted wiring bears on no analog corner"
