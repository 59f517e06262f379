# bias: a small PTAT reference for the datasheet's tests, 5 nA at 27 C, trim code 6 nominal
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "supply_current"
figure = "op.itotal_na"
max = 30
unit = "nA"
about = "current drawn from vdd"

[[spec]]
name = "iout"
figure = "op.iout_na"
min = 3.5
max = 6.5
unit = "nA"
about = "output current"

[[spec]]
name = "ptat_ratio"
figure = "ptat.ratio"
min = 1.46
max = 1.61
about = "output at 85 C over output at -40 C"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 2000
unit = "us"
about = "the longer of the two starts"

[[spec]]
name = "trim_low"
figure = "trim.ratio_min"
max = 0.70
about = "lowest code over the nominal code"

[[spec]]
name = "trim_high"
figure = "trim.ratio_max"
min = 1.40
about = "highest code over the nominal code"

[[spec]]
name = "iout_mismatch"
figure = "op.iout_na"
max = 0.02
samples = 4
statistic = "sigma/mean"
about = "output spread over mismatch"

[[spec]]
name = "area"
figure = "bias.area_um2"
max = 8000
unit = "um2"
about = "layout area"
