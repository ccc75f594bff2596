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
