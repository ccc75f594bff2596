# Limits of the drawn core of the datasheet test case
kind = "analog"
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

[[spec]]
name = "core_gain"
figure = "gain_alone.gain_db"
min = 80
unit = "dB"
about = "gain of the drawn core alone"
