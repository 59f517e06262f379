# signoff/gmc_lpf.limits.toml with its THD tone at 500 kHz, five times the top of the ac sweep
# Supply 1.62 V to 1.98 V (1.8 V nominal), -40 C to 85 C, input common mode vdd/2.
# Every bench feeds the block the bias current that the sizing tool gives for the corner.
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
cell = "gmc_lpf"
max = 100
unit = "nA"
about = "current drawn from vdd plus the bias reference current"

[[spec]]
name = "fc"
figure = "ac.fc_hz"
cell = "gmc_lpf"
min = 850
max = 1150
unit = "Hz"
about = "-3 dB frequency relative to the gain at 10 Hz"

[[spec]]
name = "thd"
figure = "thd.thd_db"
cell = "gmc_lpf"
max = -40
unit = "dB"
about = "20 mVpp sine at 500000 Hz"

[[spec]]
name = "noise"
figure = "noise.onoise_uvrms"
cell = "gmc_lpf"
max = 150
unit = "uVrms"
about = "output noise integrated from 1 Hz to 10 kHz"

[[spec]]
name = "area"
figure = "gmc_lpf.area_um2"
max = 20000
unit = "um2"
about = "layout area, 0.02 mm2"

[[spec]]
name = "fc_prediction"
figure = "ac.fc_error_pct"
cell = "gmc_lpf"
max = 10
unit = "%"
about = "|fc simulated / fc predicted by the sizing tool - 1|"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
cell = "gmc_lpf"
min = -5
max = 5
unit = "mV"
samples = 40
statistic = "3sigma"
stretch = true
about = "output minus input at dc, mean and 3 sigma over mismatch"

[[spec]]
name = "q"
figure = "ac.q"
cell = "gmc_lpf"
min = 0.64
max = 0.78
stretch = true
about = "pole quality factor, 0.707 nominal"

[[spec]]
name = "fc_prediction_goal"
figure = "ac.fc_error_pct"
cell = "gmc_lpf"
max = 2
unit = "%"
stretch = true
about = "|fc simulated / fc predicted by the sizing tool - 1|, the tool's own goal"
