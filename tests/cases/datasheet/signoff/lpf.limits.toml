# lpf: a small low-pass for the datasheet's tests, 1 kHz, Q 0.707, three corners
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
cell = "lpf"
max = 100
unit = "nA"
about = "current drawn from vdd plus the bias reference current"

[[spec]]
name = "fc"
figure = "ac.fc_hz"
cell = "lpf"
min = 850
max = 1150
unit = "Hz"
about = "-3 dB frequency"

[[spec]]
name = "thd"
figure = "thd.thd_db"
cell = "lpf"
max = -40
unit = "dB"
about = "20 mVpp sine at 100 Hz"

[[spec]]
name = "thd_limit"
figure = "thd.thd_limit_mvpk"
cell = "lpf"
min = 50
unit = "mV"
about = "largest input amplitude at 100 Hz with THD under 1 %"

[[spec]]
name = "noise"
figure = "noise.onoise_uvrms"
cell = "lpf"
max = 150
unit = "uVrms"
about = "output noise integrated from 1 Hz to 10 kHz"

[[spec]]
name = "area"
figure = "lpf.area_um2"
max = 20000
unit = "um2"
about = "layout area"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
cell = "lpf"
min = -5
max = 5
unit = "mV"
samples = 5
statistic = "3sigma"
stretch = true
about = "output minus input at dc, mean and 3 sigma over mismatch"

[[spec]]
name = "q"
figure = "ac.q"
cell = "lpf"
min = 0.64
max = 0.78
stretch = true
about = "pole quality factor"
