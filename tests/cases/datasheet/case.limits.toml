# Limits of the datasheet test case
kind = "models"
kit = "ihp-sg13g2"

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

[[corner]]
name = "ff_3v6_m40"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
params = {vddd = 1.32}

[[spec]]
name = "delay"
figure = "whole.delay_ns"
max = 10
unit = "ns"
about = "delay, worst in the middle of the file"

[[spec]]
name = "delay_reversed"
figure = "whole.delay_ns"
max = 10
unit = "ns"
about = "delay, the same figures in the other order"

[[spec]]
name = "gain"
figure = "fit.gain_db"
min = 80
unit = "dB"
about = "gain, worst first"

[[spec]]
name = "gain_reversed"
figure = "fit.gain_db"
min = 80
unit = "dB"
about = "gain, worst last"

[[spec]]
name = "window"
figure = "probe.ratio"
min = 1.0
max = 2.0

[[spec]]
name = "spread"
figure = "partial.error_pct"
min = -0.1
max = 0.1
unit = "%"
samples = 4
statistic = "3sigma"
corners = ["tt_3v3_27"]

[[spec]]
name = "noise"
figure = "model.noise_mv"
max = 0.35
unit = "mV rms"
at = {temp = 125}

[[spec]]
name = "violations"
figure = "rules.violations"
max = 0
corners = ["tt_3v3_27"]
reason = "a layout measurement bears on no analog corner"

[[spec]]
name = "flow_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt_3v3_27"]
reason = "the flow has its own corners"

[[spec]]
name = "settle_g4"
figure = "whole.settle_g4_ns"
max = 250
unit = "ns"
about = "settling at gain 4"
