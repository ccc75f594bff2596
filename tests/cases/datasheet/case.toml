include = "case.limits.toml"

# Blocks
[library]
cells = ["core", "main", "other"]
schematic = "cells/{cell}.spice"

# Drawn core
[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = ["cells/core.spice", "cells/main.spice"]

[[bench]]
name = "whole"
deck = "benches/whole.sp"

[[bench]]
name = "probe"
deck = "benches/probe.sp"

[[bench]]
name = "alone"
deck = "benches/alone.sp"

[[bench]]
name = "fit"
command = "python3 fit.py"
cell = ["core", "main", "other"]

[[bench]]
name = "partial"
command = "python3 partial.py"
cell = ["main", "other"]

[[bench]]
name = "rules"
command = "python3 rules.py build/layout/core.gds --cell core"
no_corners = "a layout measurement bears on no analog corner"

[[bench]]
name = "model"
command = "python3 model.py"
cell = ["core", "other"]

[[bench]]
name = "logic"
command = "make logic"
no_corners = "the logic has no analog corner"

# The project's own rows
# Written for the datasheet tests. They stand in the top file beside the included limits, as the
# gain-16 rows and the first release's own rows do in signoff/lipfold.toml.
[[spec]]
name = "supply_step"
figure = "whole.supply_step_lsb"
max = 0.05
unit = "LSB"
about = "change of the held sample after a supply step, a project row of the first release"

[[spec]]
name = "settle_g16"
figure = "whole.settle_g16_ns"
max = 480
unit = "ns"
about = "settling at gain 16, project row"

[[spec]]
name = "gap_excursion_g16"
figure = "whole.gap_excursion_v"
max = 0.1
unit = "V"
about = "output excursion before the amplify phase at gain 16, project row"

[[spec]]
name = "offset_g16"
figure = "partial.offset_g16_mv"
min = -3
max = 3
unit = "mV"
samples = 4
statistic = "3sigma"
corners = ["tt_3v3_27"]
reason = "the mismatch run of the spread row"
about = "gain-16 output offset, mean plus and minus 3 sigma, project row"

[[spec]]
name = "uncancelled_offset_g16"
figure = "partial.uncancelled_offset_g16_mv"
stretch = true
unit = "mV"
samples = 4
corners = ["tt_3v3_27"]
reason = "recorded beside offset_g16"
about = "offset that the gain-16 offset sample takes away, binding nothing"

[[spec]]
name = "noise_g16"
figure = "model.noise_g16_mv"
max = 1.5
unit = "mV rms"
at = {temp = 125}
about = "output-referred noise at gain 16, project row"

[[spec]]
name = "range_glitches"
figure = "whole.range_glitches"
max = 0
about = "pulses on any switch line through a gain 4, 16, 1, 16, 4 sequence, project row"

[[spec]]
name = "az_phase_margin"
figure = "whole.az_phase_margin_deg"
min = 60
unit = "deg"
about = "phase margin of the autozero loop in the gain-16 PHI1, project row, with no figure in the case"
